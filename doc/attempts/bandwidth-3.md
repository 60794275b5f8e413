# bandwidth, attempt 3

Row: closed-loop bandwidth of every band that reaches 3.2 GHz within 1 to 4 MHz (model).

## What was changed

Attempt 2 left the ff bandwidth at 4.06 MHz with gains of 175 to 188 MHz/V there. The plan's
nominal loop puts the gain at 130 MHz/V, and the model's bandwidth for each MHz/V of gain
(0.0123 MHz at ss, 0.0175 at tt and 0.0216 at ff) puts a flat 100 to 150 MHz/V inside 1 to
4 MHz at every corner. The two-slice oscillator of attempt 2 was scaled to 11 and 10 fingers in its low and
high slices, with the fixed capacitor at 25.4 um square to keep the bands centred. Run alone in
band 7 at tt (with a 25.7 um fixed capacitor) it tunes at 132 to 139 MHz/V from vctrl 0.4 to
1.0 V, falling to 60 MHz/V at 1.45 V, over 137 MHz from 0.35 to 1.45 V.

## Figures

Model bench, schematic blocks, in the scratch copy of attempt 2 (run folders
build/work/vco4/m6_C):

| Figure | tt | ss |
|---|---|---|
| bands that reach 3.2 GHz | 5 to 10 | 11 to 15 |
| gain at 3.2 GHz, MHz/V | 88 to 144 | 114 to 151 |
| bandwidth, MHz | 1.51 | 1.40 |
| phase margin, deg | 58.4 | 60.4 |
| jitter, ps | 0.16 | 0.46 |
| acquisition, us | 36.1 | 51.6 |
| uncorrected starts | 2 | 0 |
| CPU time of the bench, s | 559 | 505 |

The ff corner was not run, since tt and ss had already missed.

The candidate of attempt 1 (14 and 19 fingers), rerun in the same copy of the present tree
(build/work/vco4/m3_C), gave the same bands and bandwidths as in attempt 1 (3.92 MHz at tt,
4.50 at ff) but 30.2 us of acquisition at tt, against 18.7 us in attempt 1's copy, which was
taken from an earlier tree. Its slowest start walks from code 0 through 7 one code at a time. Its
ff run, which stopped early in attempt 1, finished here with 19.3 us of acquisition, 0.13 ps of
jitter and no uncorrected start.

## Why it missed

The bandwidth is inside 1 to 4 MHz at tt and ss, but the acquisition gets much longer and two
starts at tt (codes 14 and 15) end in cal_fail. At ss the slowest starts walk up one code at a
time through every code from 0 or 1 to 14, with 192 to 224 preset cycles and 3.7 us a code, so
each code ended in a sweep with no stop or a pull-in that did not lock. The single-slice oscillator acquires in 11 to 14 us, and its gain at
3.2 GHz is 255 to 287 MHz/V in the bands that lock below vctrl 0.66 V and 111 MHz/V at 0.92 V
(tt), so the pull-in on the next code, lower on the curve, meets a higher gain. The two-slice
oscillators, flat near 140 (this attempt) and 190 MHz/V (attempt 2), and 160 to 228 MHz/V (the
candidate of attempt 1), took 36 to 52, 19 to 29 and 30 us at the corners run on the present
tree. The acquisition sequence as it stands wants a high gain and the ff bandwidth a low one, so
we found no tuning curve that meets both. The candidate was not taken in.

Next: a pull-in from the sweep stop that locks at 150 to 200 MHz/V (a stop nearer the harmonic
or a stronger acquisition gear, in the logic and the detector), and narrow the spread of the held slope over the corners (0.79 of the buffer swing
at ss, 1.0 at tt, 1.2 at ff), which is outside the oscillator.
