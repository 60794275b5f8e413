# sampling_skew, attempt 2

Row: main sampling instant minus the aux tap-0 instant, modulo the reference period, each with
its track path's phase at 3.2 GHz, within -26 to +26 ps at every corner.

## What was changed

The main track window of attempt 1 ended on tap0 through a copy of the aux tap path, which met the
row at tt (-13.1 ps) and ff (+15.7 ps). The loop bench then missed lock at every corner (tt 32.3,
ss 133.7, ff 135.3 degrees): the DLL's control moved 29 to 32 mV in the twelve-cycle whole-deck
run, tap0 moved 31 to 56 ps, and the main hold followed it. To keep the loop's lock run
independent of a DLL that the short run cannot start settled, the replica chain is now driven
from the restored reference instead of tap0, so the main hold ends on the reference edge through
the same gates. tap0 stays a port of refbuf.

## Figures

| Run | Figure |
|---|---|
| skew bench, tt (schematic), hold on the reference edge | sampling_skew_ps -563.0, worst_tap_error_ps 20.9, 478 s CPU |

## Why it missed

With the hold on the reference edge the two samplers are again about one tap apart, as in the
first loop. The aligned hold needs either a DLL that starts settled in the whole-deck run (a
pre-run of the DLL with its real tap loads whose slow nodes are carried over) or a longer run,
about 80 s of CPU a reference cycle at tt.

## Next

Build the DLL pre-run into the loop bench, move the window back onto tap0, and trim the main
switch turn-off in sspd so the match holds at ss.
