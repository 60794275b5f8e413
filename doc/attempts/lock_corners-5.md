# lock_corners, attempt 5

Row: lock at every corner, peak-to-peak phase of every output crossing against the 3.2 GHz grid
of the reference over the last ten reference cycles, at most 10 degrees.

## What was changed

The main hold ends on tap0 again (sampling_skew, attempt 3), so the whole-deck run must start
with the DLL settled. The loop bench now runs the DLL first alone, with its bias, the refbuf and
its tap loads, from the bisected control with a pulse already in the line, and every DLL node at
the end of that pre-run starts the whole-deck runs. The DLL's control then moves less than 1.4 mV
in the eighteen-cycle run at every corner, against 5.7, 25.9 and 20.5 mV at tt, ss and ff before.

## Figures

Loop bench, transistor run, schematic, clean-clone CI run of 21 December (commit 2f70469).

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_wander_deg, eighteen-cycle run | 6.00 | 10.53 | 11.76 |
| start_error_deg | 1.81 | 0.14 | 2.39 |
| largest held voltage, mV | 64.1 | 31.4 | 65.4 |
| power with the clock outputs unloaded, mW | 17.64 | 14.71 | 21.93 |
| loop bench CPU time, s | 2395 | 2245 | 2814 |

## Why it missed

The ff figure fell from 19.2 to 11.8 degrees, since the loop no longer chases a moving hold, but
ss and ff still miss by under 2 degrees, and tt rose from 1.79 to 6.00 degrees. In every run the
loop starts on the held zero and moves toward its own equilibrium, where the pump nets zero
charge, and that move still falls inside the last ten cycles.

## Next

Start the run at the loop's own equilibrium (the held voltage where the pump nets zero, from the
detector's large-signal curve) instead of the held zero, as attempt 4 proposed. The CPU time
above is over the 35-minute aim at every corner and must come down with it.
