# vco_tuning_curve, attempt 4

Row: the oscillator's local gain at 3.2 GHz within 100 to 150 MHz/V, or within the 1.8 times
spread, at tt, ss and ff, with a fine range of at least 110 MHz in every band at every corner.

## What was changed

The two-slice oscillator of attempt 3 was run alone in one band with either slice cut to one
finger (scratch decks build/work/vco4/exp, tank started at 0.64 vdd plus and minus 0.1 V,
frequency over 30 cycles after 12 ns, vctrl in 50 mV steps). At tt the low slice alone tunes at
156 to 172 MHz/V from 0.3 to 0.55 V and falls to 42 MHz/V at 1.0 V, and the high slice alone
rises from 48 MHz/V at 0.6 V to 223 MHz/V at 1.05 V. With 14 and 19 fingers the two steps add to
a peak of 229 MHz/V near 1.0 V against 173 MHz/V at 0.5 V. With 16 fingers in the low slice and
15 in the high one the sum is flat within 8 % from 0.4 to 1.1 V (181 to 195 MHz/V at tt). The
fixed capacitor went from 24.2 to 24.5 um square, which keeps the bands' middle within 6 MHz of
attempt 3. The vco bench starts the tank at 0.64 vdd plus and minus 0.1 V as in attempt 3.

## Figures

vco bench, schematic, `signoff sim signoff/leanlock.toml vco --corner C` in a scratch copy of the
tree (run folders build/work/vco4/v4_C):

| Figure | tt | ss | ff |
|---|---|---|---|
| band_bottom, GHz | 2.937 | 2.797 | 3.076 |
| band_top, GHz | 3.516 | 3.374 | 3.653 |
| band_overlap, MHz | 150.1 | 131.1 | 165.8 |
| least fine range, MHz | 171.1 | 152.6 | 185.8 |
| gain at 3.2 GHz, MHz/V | 128 to 199 | 119 to 209 | 178 to 187 |
| gain_spread | 1.56 | 1.76 | 1.05 |
| oscillator power, mW | 7.69 | 6.48 | 9.23 |

The bench reads each band's gain from a five-point curve, so the bands that reach 3.2 GHz near
the top of vctrl read low (128 MHz/V at tt, 119 at ss). The model bench's finer tuning runs give
110 to 197, 148 to 206 and 175 to 188 MHz/V at tt, ss and ff (bandwidth attempt 2). The bank
fault (tests/faults/bank_top_bit_short.patch, hunk moved to this file's line numbers) applied to
a copy gives band_bottom 3.167 GHz at ff, so it is still caught (build/work/vco4/v4fault_ff).
The crossings were not run.

## Result

The row is met at tt, ss and ff. The oscillator was not taken in, because with it the model
bench's acquisition row, met with the single-slice oscillator, reads 24.8 us at tt and 29.2 us
at ff (see bandwidth attempts 2 and 3). The single-slice oscillator stays in blocks/vco.spice,
and this candidate is kept in build/work/vco4/candidate4 with its vco bench and fault patch.
