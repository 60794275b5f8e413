# bandwidth, attempt 1

Row: closed-loop bandwidth of every band that reaches 3.2 GHz within 1 to 4 MHz (model).

With the single-slice oscillator the row read 4.67, 0.84 and 5.37 MHz at tt, ss and ff, because
its gain at 3.2 GHz ran from about 95 to 287 MHz/V over the bands. The two-slice oscillator of
vco_tuning_curve attempt 3 was tried to straighten the curve. It was not taken in, because the
loop bench's held voltage reached 181 mV at ff, so the row still stands at the single-slice
figures.

Runs: the model bench, `signoff sim signoff/leanlock.toml model --corner C`, in a scratch copy of
the tree with the two-slice oscillator, schematic blocks. In the runs marked "moved start" the
model bench's three oscillator decks (tuning curves, sampler, kicks) start the tank at 0.64 vdd
plus and minus 0.1 V instead of 1.0 and 0.8 V. That change is in the scratch copy only.

| Run | Corner | bandwidth, MHz | phase margin, deg | jitter, ps | acquisition, us | false locks |
|---|---|---|---|---|---|---|
| single-slice oscillator (README figures) | tt | 4.67 | 56.1 | 0.66 | 27.5 | 0 |
| | ss | 0.84 | 54.8 | 0.66 | 14.3 | 0 |
| | ff | 5.37 | 57.5 | 0.48 | 16.6 | 0 |
| two-slice, attempt 2 sizes, 4.9 kohm gates (m1_C) | tt | 2.94 | 59.9 | 1.85 | 37.5 | 0 |
| | ss | 1.71 | 60.8 | 2.86 | 32.1 | 0 |
| same, moved start (m2_ss) | ss | 2.24 | 60.5 | 0.39 | 30.2 | 0 |
| two-slice, slices 1.27 times larger, moved start (km_C) | tt | 3.92 | 58.2 | 0.18 | 18.7 | 0 |
| | ss | 2.84 | 58.9 | 0.45 | 18.0 | 0 |
| | ff | 4.50 | 59.0 | not reached | not reached | not reached |

Run folders are build/work/vco3/ followed by the name in the table. The ff run of km stopped at
signoff's 30-minute limit while the machine carried a load near 9, after its band table was
printed (bands 0 to 6, 160 to 216 MHz/V) and before the jitter and acquisition steps, so jitter,
acquisition and false locks at ff were not measured. Each finished model run took 530 to 700 s
of CPU time.

The row is met at tt and ss and missed at ff, where band 1 (216 MHz/V at 0.98 V) gives
4.50 MHz. The bandwidth per MHz/V is about 1.2 times higher at ff than at tt (held slope 369
against 304 mV/rad), so the 1.27 times larger slices that brought the acquisition at ss back
under 20 us put ff over 4 MHz. Attempt 2's slice sizes gave 2.24 MHz at ss but 30.2 us of
acquisition there. A gain that is lower at ff than at ss, or a filter that tracks the held
slope, is needed to meet both. The start moved in the model bench is also needed before its
jitter estimate can be read for this oscillator.
