# bandwidth, attempt 2

Row: closed-loop bandwidth of every band that reaches 3.2 GHz within 1 to 4 MHz (model).

## What was changed

The two-slice oscillator of vco_tuning_curve attempt 3 (gates AC-coupled and biased through
4.9 kohm, low slice at 3/5 vdd, high slice at vdd) was resized in a scratch copy of the tree.
Run alone in one band, with either slice cut to one finger, the low slice gave a plateau
near 170 MHz/V from vctrl 0.45 to 0.7 V and the high slice a peak of 222 MHz/V near 1.05 V at tt.
Their sum, with 14 and 19 fingers, peaked at 229 MHz/V near 1.0 V. With 16 fingers in the low
slice and 15 in the high one the curve is flat within 8 % from 0.4 to 1.1 V at tt (181 to
195 MHz/V) and at ff. The fixed capacitor went from 24.2 to 24.5 um square to keep the bands
centred. The model bench's three oscillator decks and the vco bench start the tank at 0.64 vdd
plus and minus 0.1 V, its running common mode.

## Figures

Model bench, schematic blocks, `signoff sim signoff/leanlock.toml model --corner C` in the
scratch copy (run folders build/work/vco4/m4_C):

| Figure | tt | ss | ff |
|---|---|---|---|
| bands that reach 3.2 GHz | 4 to 11 | 10 to 15 | 0 to 6 |
| gain at 3.2 GHz, MHz/V | 110 to 197 | 148 to 206 | 175 to 188 |
| held slope, mV/rad | 309 | 215 | 382 |
| bandwidth, MHz | 3.44 | 2.54 | 4.06 |
| phase margin, deg | 59.3 | 59.8 | 59.6 |
| jitter, ps | 0.17 | 0.44 | 0.14 |
| acquisition, us | 24.8 | 19.2 | 29.2 |
| uncorrected starts | 0 | 0 | 0 |
| CPU time of the bench, s | 509 | 624 | 676 |

vco bench, same copy (build/work/vco4/v4_C): least fine range 171, 153 and 186 MHz, gain spread
at 3.2 GHz 1.56, 1.76 and 1.05 at tt, ss and ff, oscillator power 7.69 mW at tt and 9.23 mW at ff.

The same oscillator with 4.85 um varactor fingers (about 3 % less gain) stopped the model bench at
ff, because the sampler run's track gain came out at 1.277, above the parameter check's 1.2
(build/work/vco4/m5_ff). Its ss run gave 2.50 MHz (build/work/vco4/m5_ss).

## Why it missed

The bandwidth is met at tt and ss and missed at ff by 1.5 %, and the acquisition row, met with
the single-slice oscillator (14.1, 11.0 and 10.9 us), is missed at tt and ff, so the candidate was
not taken in. The slow starts walk the band up one code at a time: from code 0 at tt through
codes 1 to 5, then 8 and 9, with 112 preset cycles, and from code 0 at ff through codes 1 to 8
and back to 3. The logic moves the code up one, with a preset, after a 4 us sweep with no stop
and after a pull-in from a sweep stop that does not lock. The walk at tt took 3.1 us a code,
less than a full sweep and its preset, so at least part of those moves came from failed
pull-ins. The pull-in rule counts on the next code's curve meeting the harmonic where the gain
is higher, as it is for the single-slice oscillator (255 to 287 MHz/V near the bottom of vctrl at
tt), and a flat curve gives no more gain there. The held slope spreads 1.78 times from ss to
ff, which on its own uses the plan's whole 1.8 times budget for the product of amplitude, Gm and
oscillator gain, so the ff bandwidth needs a lower gain than the tt and ff acquisition runs
tolerate with these curves.

The sampler run places the oscillator 12.5 MHz above 3.2 GHz, so its 24 samples fall on eight
phases, three at a time, and the held curve at ff is far from a sine (flat near plus and minus
243 mV, steep at the crossing). The three-harmonic fit of the slope is then nearly determined by
eight points, and the held slope read 369, 382 and 406 mV/rad at ff for three oscillators whose
buffer swing differed by less than 0.2 %.

Next: a lower gain inside the plan's window of 100 to 150 MHz/V (attempt 3).
