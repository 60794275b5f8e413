# tap_instant, attempt 3

Row: worst aux sampling instant of taps 1 to 15 against tap 0 plus k times 625 ps, with the
buffer's phase at each instant, at most 12 ps.

## What was changed

Attempt 2 met tt and ss and missed ff at 15.2 ps, where one buffer cycle around the main hold was
stretched and every tap was read against it. With the hold on tap0 (sampling_skew, attempt 3) the
ff run read 16.8 ps on tap 13 alone (buffer -17.0 ps). Tap 13's instant fell 6 ps before a rising
buffer crossing that lay on the grid, and the read took the rising crossing one cycle earlier,
which the main window's opening at tap 12 had kicked 17 ps early. That is the read's fault, not
the buffer's phase at the instant.

The buffer's phase is now read from the last crossing of either kind before each instant, rising
or falling, which is never more than half a cycle back. The falling crossings' median offset from
the rising ones is removed, so a duty error of the buffer cannot enter as a tap error. The rule
that the crossing before the instant counts, never the one after it, stays.

## Figures

Skew bench, schematic, hold on tap0. The waveforms are those of the runs of sampling_skew
attempt 3, read by the bench code before and after the change.

| Corner | Rising crossings only, ps | Both kinds, ps | Worst tap | Run folder |
|---|---|---|---|---|
| tt | 8.1 | 6.7 | 1 | build/work/skew2/run_a3_tt/spec/skew/tt |
| ss | 7.2 | 7.2 | 1 | build/work/skew2/run_a3_ss/spec/skew/ss |
| ff | 16.8 | 9.7 | 1 | build/work/skew2/run_a3_ff/spec/skew/ff |

The same read of attempt 2's runs (hold on the reference edge) gives 7.4, 7.9 and 10.5 ps. The
worst tap is now tap 1 at every corner, whose pin runs 5 to 7 ps early, so tap0 is late by about
that much against the rest of the line.

The skew bench with the changed read, on the work tree after the DLL block's latest change, gave
these figures (schematic, hold on tap0):

| Corner | Worst tap | Worst error, ps | Line, ns | CPU, s | Run folder |
|---|---|---|---|---|---|
| tt | 1 | 8.1 | 10.0023 | 528 | build/work/skew2/final_skew_tt/spec/skew/tt |
| ss | 1 | 11.0 | 10.0012 | 514 | build/work/skew2/final_skew_ss/spec/skew/ss |
| ff | 1 | 9.7 | 10.0042 | 592 | build/work/skew2/final_skew_ff/spec/skew/ff |

The row is met at every corner. Tap 1's pin runs 6.6 to 7.2 ps early in these runs, against 3.4
to 6.7 ps before that DLL change, and it sets the margin at ss.

