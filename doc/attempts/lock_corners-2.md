# lock_corners, attempt 2

Row: lock at every corner, peak-to-peak phase of every output crossing against the 3.2 GHz grid
of the reference over the last ten reference cycles, at most 10 degrees.

Run: `signoff sim signoff/leanlock.toml loop --corner tt`, loop bench, transistor run, schematic,
with the refbuf whose track window ends on tap0. The probe ran inside the bench; its transistor
run was stopped and run again by hand from the start the corrected probe analysis gave (the
analysis now in the bench), so the figures below come from that deck.

| Figure | tt |
|---|---|
| lock_wander_deg | 32.2 |
| start_error_deg | 8.0 |
| held voltage of the eleven samples, mV | 3.9 to 35.9 |
| tap0 after the reference edge, first and last cycle, ps | 649, 667 |
| DLL vctl, first and last cycle, V | 0.893, 0.917 |

What was changed: the start is placed from a probe run of the whole deck. Each sample's phase
is read from the held node's tracked sinusoid and the held voltage, vctrl is trimmed from the
probe's last cycle to 3.2 GHz, and the phase is carried over to the trimmed vctrl through the
probe's vctrl waveform. The DLL starts armed with its slow flip-flop set, and the start kicks on
vctrl and on the DLL's vctl are measured in the probe and taken off the start. `.options
bypass=1` was dropped, because it leaked several uA out of vctrl.

Why it missed: the samples stayed within 8 degrees of the held zero, so the main loop was in
lock, but the DLL was not. It started at the control bisected with estimated tap loads, its
line was short in the whole deck, and its vctl rose by about 2.5 mV a cycle. tap0 moved 18 ps
later over the run, the main track window ends on tap0, and the loop carried the oscillator
with it, 46 degrees against the reference grid.

Next: start the DLL where it holds still in the whole deck, from the probe's own line error
(tap16 against the next tap0) and the line's slope from the DLL line run.
