# vco_tuning_curve, attempt 2

Row: the oscillator's local gain at 3.2 GHz within 100 to 150 MHz/V, or within the 1.8 times
spread, at tt, ss and ff, with a fine range of at least 110 MHz in every band at every corner.

## What was changed

The larger candidate of attempt 1 (two AC-coupled varactor slices, gates biased through 42 kohm
from a ladder at 3/5 vdd and from vdd, varactor sources behind about 2 kohm and 1 pF) was put into
blocks/vco.spice, since it keeps the gain at 3.2 GHz within a 1.54 spread at tt, ss and ff and
110 MHz of fine range at every corner and crossing.

## Figures

| Run | Figure |
|---|---|
| vco bench, ff, with the bank fault applied (schematic) | band_bottom 3.172 GHz, so the fault is still caught |
| loop bench, tt, whole-deck transistor run (schematic, refbuf holding on the reference edge) | lock_wander_deg 112.8, the held voltage from -128 to +173 mV over eleven samples |
| loop bench, ss and ff (schematic, refbuf holding on tap0) | lock_wander_deg 133.7 and 135.3 |
| oscillator alone at code 6, vctrl 0.915 V held through 1 kohm, started from its operating point (schematic) | 3.1273 GHz over 6 to 16 ns, 3.1365 GHz over 64 to 74 ns, 3.1434 GHz over 143 to 154 ns |
| the single-slice oscillator in the same deck | 3.1982, 3.2021 and 3.2021 GHz |

## Why it missed

The gate bias of each slice settles through 42 kohm into the coupling capacitor and varactor
(about 60 ns), and the bias ladder and tuning node add more, so after the tank starts the
frequency keeps rising by about 16 MHz over the first 150 ns. The whole-deck run lasts twelve
reference cycles from the operating point, and a loop of 2 MHz bandwidth cannot follow that ramp,
so the phase ran away at every corner. The single-slice oscillator settles within about 60 ns.

## Next

Shorten the gate-bias settling (smaller bias resistors with the tank loading checked, or a
bias that is not disturbed by the tank's start), or start the whole-deck run after the
oscillator has settled, then rerun the loop bench at all three corners before the oscillator is
taken in again. The single-slice oscillator is back in blocks/vco.spice.
