# vco_tuning_curve, attempt 1

Row: the oscillator's local gain at 3.2 GHz within 100 to 150 MHz/V, or within the 1.8 times
spread, at tt, ss and ff, with a fine range of at least 110 MHz in every band at every corner.

## What was changed

Two candidate oscillators were built and run in a scratch copy of the tree. The oscillator in
blocks/vco.spice is unchanged. In both, the varactor gates are AC-coupled from the tank through
MIM capacitors and biased through 42 kohm res_high_po, and the varactors are split into two
slices with staggered gate bias. The low slice sits at 3/5 of vdd from a resistor ladder, which
puts its C-V step near vctrl 0.45 V at tt. The high slice is held at vdd, which puts its step near
1.15 V at tt and 0.85 V at slow-cold. Three equal slices were tried first. Each slice tunes over
about 0.6 V of vctrl, and a fit to single-slice runs put the best third slice on top of the low
one, because the top of the range is limited by the gate bias reaching vdd. The
varactor sources sit on a node fed from vctrl through about 2 kohm and decoupled with 1 pF, so
the pole lies near 80 MHz. The fixed tank capacitor was trimmed to keep the bands centred.

| | low slice | high slice | coupling, each gate | fixed, each side |
|---|---|---|---|---|
| candidate 1 | m=9 | m=12 | 22 x 22 um | 25.7 x 25.7 um |
| candidate 2 | m=11 | m=15 | 24.5 x 24.5 um | 25.1 x 25.1 um |

The vco bench now runs five control voltages (0.35, 0.625, 0.90, 1.175 and 1.45 V) and prints
each band's gain at its 3.2 GHz point, the spread of those gains (`gain_spread`) and the peak to
peak of vctrl in the measuring window. A corner takes about 145 s.

## Runs

`signoff sim signoff/leanlock.toml vco --corner C` and `signoff sim crossings/crossings.toml vco
--corner C` from the scratch copy, schematic, outputs under build/work/vco/ (v1_C for candidate 1,
v2_C for candidate 2, base5_C for the present oscillator on the five-point bench). Every band row
was met by both candidates at all seven corners. Least fine range in MHz, then the gain at 3.2 GHz
in MHz/V with its spread:

| Corner | present | candidate 1 | candidate 2 |
|---|---|---|---|
| tt | 136.4, 66 to 280 (4.24) | 113.1, 99 to 136 (1.37) | 140.4, 123 to 170 (1.38) |
| ss | not run | 100.9, 89 to 134 (1.52) | 125.8, 110 to 169 (1.54) |
| ff | not run | 119.9, 98 to 133 (1.35) | 148.2, 121 to 165 (1.36) |
| slow_cold | 54 | 90.4, 39 to 147 (3.74) | 112.8, 46 to 185 (3.99) |
| fast_hot_low | 173.0, 119 to 271 (2.27) | 120.2, 103 to 135 (1.31) | 148.8, 125 to 169 (1.35) |
| slow_low_passives | 152 | 118.2, 86 to 130 (1.51) | 146.7, 106 to 162 (1.53) |
| fast_high_passives | 126 | 105.4, 101 to 137 (1.35) | 130.7, 124 to 172 (1.39) |

The present oscillator's slow_cold and passives figures are from an earlier crossings run on
the three-point bench, which gives no gain at 3.2 GHz. Band rows of candidate 2: bottom 2.943, 2.802 and 3.082 GHz, top 3.476,
3.338 and 3.607 GHz, overlap 119.5, 104.3 and 128.3 MHz at tt, ss and ff. Power is 7.27 mW at tt
for both (7.24 mW present). vctrl moves by 0.8 to 3.9 mV peak to peak over all runs, against
51.9 mV at tt and 36.8 mV at fast_hot_low for the present oscillator.

## Why it was not taken in

Both candidates keep the gain at 3.2 GHz within a 1.54 spread at tt, ss and ff, but neither
reaches the present oscillator's least fine range at fast_hot_low (173 MHz) and
slow_low_passives (152 MHz). There the present fine range comes from gains of 138 to 204 MHz/V,
above the plan's window. A straight curve inside 100 to 150 MHz/V covers at most 165 MHz over
the 1.1 V control range, so matching 173 MHz would need the gain above the window again.
Candidate 1 stays inside the window but falls below 110 MHz at ss, slow_cold and
fast_high_passives. Candidate 2 meets 110 MHz everywhere but its gain at 3.2 GHz reaches 170 MHz/V.

At slow_cold the top step of vctrl stays near 40 MHz/V in both, because the high slice's gate
cannot be biased above vdd and its step sits near 0.85 V there. Only one band at slow_cold holds
3.2 GHz on that step.

## Next

Decide whether the fast crossings' fine range is judged against 110 MHz rather than the present
oscillator, in which case candidate 2 can go in as it is. A varactor slice whose step sits higher
at slow-cold needs a lower threshold or a gate bias above vdd, and neither was tried.
