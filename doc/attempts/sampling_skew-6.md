# sampling_skew, attempt 6

Row: main sampling instant minus the aux tap-0 instant, modulo the reference period, each with
its track path's phase at 3.2 GHz, within -26 to +26 ps at every corner.

## What was changed

The refbuf's two track drivers were doubled: the copy's sampler clock gate is a nand2_8 (was the
aux path's nand2_4) and the inverter onto trk_p an inv_16 (was inv_8). The copy's bus keeps its
5 idle outputs. The stronger drivers take the drawn sampler's 44 fF of clock wiring a net with
less delay, and their delay scales less with the corner than the bus's gate delay does.

A second variant, tried beside it, kept the aux sizes and took all 5 idle outputs off the copy's
bus. It met tt (+14.23 ps, tap_instant 11.65 ps) but read -56.15 ps at ss and +63.00 ps at ff,
so it was not taken.

## Figures

Model bench, skew run, extracted sspd (rerouted sampler, attempt 5), lead's single-bench runs
of 22 December in two private copies of the tree (drivers doubled: skewB/build/m_CORNER; no
idle outputs: skewA/build/m_CORNER):

| Corner | Doubled drivers: main hold after tap0, ps | Skew, ps | tap_instant, ps | No idle outputs: skew, ps | tap_instant, ps |
|---|---|---|---|---|---|
| tt | 379.7 | +8.92 | 13.04 | +14.23 | 11.65 |
| ss | 535.2 | -7.62 | 22.20 | -56.15 | 19.86 |
| ff | 291.9 | +24.94 | 10.59 | +63.00 | 12.87 |

With doubled drivers the row is met at all three corners, at ss for the first time. The
tap_instant row misses at tt and ss (its own attempts record).
