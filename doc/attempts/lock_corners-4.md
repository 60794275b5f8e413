# lock_corners, attempt 4

Row: lock at every corner, peak-to-peak phase of every output crossing against the 3.2 GHz grid
of the reference over the last ten reference cycles, at most 10 degrees.

Runs: `signoff sim signoff/leanlock.toml loop --corner CORNER`, loop bench, transistor run,
schematic, with the single-slice oscillator and the main hold on the reference edge. The ss and
ff runs of attempt 3 had the two-slice oscillator, whose frequency drifts after its start.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_wander_deg, twelve-cycle run | 19.3 | 10.5 | not read |
| lock_wander_deg, eighteen-cycle run | 1.79 | 11.7 | 19.3 |
| start_error_deg | 1.86 | 1.65 | 1.28 |
| largest held voltage, mV | 69 | 38.5 | 141 |
| loop bench CPU time, s (eighteen cycles) | 1534 | 1462 | 1722 |

What was changed: the main hold ends on the reference edge, so the unsettled DLL no longer moves
it, and the single-slice oscillator is back. The twelve-cycle run at tt then showed the loop
starting on the held zero and moving within eight cycles to its own equilibrium 15 degrees away,
where the pump's net charge is zero at -66 mV held, and staying there within 0.5 degrees. The run
now lasts eighteen cycles, so the last ten are in lock.

Why it missed: at ss the phase still moves about a degree a cycle at the end of the run, and at
ff the held voltage reaches 141 mV while the loop pulls in, so neither has settled within
eighteen cycles.

Next: start the run at the loop's own equilibrium (the held voltage where the pump nets zero,
from the detector's large-signal curve) instead of the held zero, which would also shorten the
run again.
