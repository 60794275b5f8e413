# lock_corners, attempt 3

Row: lock at every corner, peak-to-peak phase of every output crossing against the 3.2 GHz grid
of the reference over the last ten reference cycles, at most 10 degrees.

Runs: `signoff sim signoff/leanlock.toml loop --corner CORNER`, loop bench, transistor run,
schematic, with the blocks as they stood in the tree during the runs (the DLL was being revised).

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_wander_deg | 32.3 | 133.7 | 135.3 |
| start_error_deg | 1.6 | 1.45 | 0.15 |
| largest held voltage, mV | 133 | 141 | 211 (six samples outside the window) |
| tap0 after the reference edge, first cycle and latest, ps | 645, 694 | 718, 749 | 572, 628 |
| loop bench CPU time, s | 1318 | 1430 | 1556 |

What was changed: a second probe, started from the first probe's placement, gives with the
first a fit of the held voltage against the tracked phase, so the sampler's lag is measured and
not assumed. The DLL starts where the first probe's line error (tap16 against the next tap0)
says it holds still.

Why it missed: the main loop started in lock (1.6 degrees at tt, every held voltage inside the
zero window), but the DLL did not hold still. At tt its vctl went from 0.930 to 0.962 V and back
to 0.914 V, its line error swung from -299 to +615 ps within seven cycles, and tap0 moved 46 ps
later. The main track window ends on tap0, so the loop carried the oscillator with it, about 45
degrees against the reference grid.

At ss the DLL moved tap0 31 ps later over the run, and vctrl started 18 mV above vc1, so the
phase ran 170 degrees away while every held voltage stayed inside the window. At ff the tank
starts slower, and its kick on vctrl built over about 4 ns to 30 mV, where the
first probe had read 16 mV in its first nanosecond. vctrl started that much high, the phase ran
away 160 degrees as the loop pulled it back, and six held voltages left the zero window. The
bench now reads the kick as the largest 1 ns mean over the first 8 ns (42 mV in the ff probe);
that change was not run through the bench at ss or ff.

Next: start the whole deck from a DLL in its periodic steady state (a DLL run of its own with
the top level's tap loads until its line error settles, with its slow nodes carried over), or
lengthen the transistor run until the DLL has settled, which costs about 80 s of CPU a cycle.
