# Corner crossings

CI signs off at tt (1.8 V, 27 C), ss (1.71 V, 125 C, high passives) and ff (1.89 V, -40 C, low
passives). The specification's ranges also allow the crossings below, which `make crossings`
runs once outside CI through `crossings/crossings.toml`. Every figure here is from the schematic.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 C | high |
| fast_hot_low | ff | 1.71 V | 125 C | low |
| slow_low_passives | ss | 1.71 V | 125 C | low |
| fast_high_passives | ff | 1.89 V | -40 C | high |

## Oscillator

vco bench (`signoff sim crossings/crossings.toml vco --corner C`, runs of 23 December), the
oscillator with its partly low-threshold pair fed by the bias cell, five control voltages from
0.35 to 1.45 V, gain fitted over that span; start time from the vco start bench
(`signoff sim crossings/crossings.toml vco_start --corner C`, same day), the latest of codes 0
and 15 at both ends of vctrl to reach 0.2 V of tank swing after a 1 fC kick at the operating
point.

| Crossing | ibias, uA | Runs that lose their swing | Start, ns | Band union, GHz | Least overlap, MHz | Least fine range, MHz | Gain, MHz/V | Buffer amplitude, mV |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 13.4 | 0 of 80 | 39.4 | 2.882 to 3.379 | 7.1 | 30 | 23 to 76 | 182 to 290 |
| fast_hot_low | 21.8 | 0 of 80 | 5.4 | 3.018 to 3.547 | 148.7 | 167 | 157 to 197 | 267 to 270 |
| slow_low_passives | 20.9 | 0 of 80 | 5.1 | 3.053 to 3.557 | 130.8 | 150 | 137 to 171 | 293 to 296 |
| fast_high_passives | 12.5 | 0 of 80 | 6.9 | 2.795 to 3.389 | 107.6 | 129 | 107 to 178 | 282 to 292 |

At slow-cold a pfet and a standard nfet threshold in series use up the 1.71 V supply. Four of
the pair's twelve fingers a side are low-threshold, so that every code starts there from rest. A
scratch copy of the vco start bench ran all sixteen codes at both ends of vctrl at slow_cold (23
December, schematic), and the latest start was code 0's 39.4 ns, as in the bench's own four runs.
The oscillator runs at every crossing, but at slow-cold its bands tune over only 30 to 46 MHz in
codes 0 to 5 and overlap by 7.1 MHz. The tank's common mode in oscillation is 0.82 V there against 1.14 V at
tt (code 0, vctrl 0.9 V, ibias from an ideal source at the bias cell's 13.4 and 19.9 uA, scratch
deck of 23 December, schematic), so most of the control
range sits on the flat part of the varactors' curve (pending row `vco_tuning_curve`). The CI rows at slow-cold are `oscillation_crossings` and
`oscillation_start_crossings` (ss at 1.71 V and -40 C).

## Divider

divider bench, 10 mismatch samples each (`signoff sim crossings/crossings.toml divider --corner C`,
runs of 22 December), ibias from the bias cell, with the clock coming from a copy of the
oscillator's divider buffer loads (kit resistors, about 850 ohm a side at tt) and its 0.56 mA tail
steered as a sine.

| Crossing | Worst quadrature error, degrees (limit 3) |
|---|---|
| slow_cold | 2.96 |
| fast_hot_low | 1.97 |
| slow_low_passives | 2.17 |
| fast_high_passives | 1.82 |

The latch tails mirror a swing reference inside the divider (vdd/4 across a resistor as wide as
the latch loads), so the latch swing holds at slow-cold, where the bias cell's current is lowest.
The converter pfets are low-threshold, because with both thresholds high and the supply low the
self-biased converters sat in subthreshold. Slow-cold is the closest to the limit, and it is kept
in CI as the row `quadrature_crossings` (ss and ff at 1.71 V, -40 and 125 C).

## DLL, detector and reference buffer

dll, detector and refbuf benches, one run each (`signoff sim crossings/crossings.toml BENCH --corner C`),
run after the CI run of 20 December on commit c88b8a3's blocks. The dll bench at fast_hot_low,
slow_low_passives and fast_high_passives was run again with the gate-copy tap dummies of the
fourth dll_tap_error attempt (runs build/work/dll4/X_fast_hot_low, X_slow_low_passives and
X_fast_high_passives) and read the same line errors. The line error is signed as the bench prints
it, positive when the line is long.

| Crossing | DLL lock, cycles (limit 96) | DLL settled line error, ps | Worst tap error, ps (limit 12) | Reference spur, dBc (limit -40) | duty_hold, ns (limit 0) |
|---|---|---|---|---|---|
| slow_cold | 74.2 | -7.7 | 4 | -97.6 | 2.63 |
| fast_hot_low | no lock | +16.8 | no figure | -102.2 | 2.43 |
| slow_low_passives | no lock | +15.0 | no figure | -100.8 | 2.65 |
| fast_high_passives | no lock | -10.5 | no figure | -104.9 | 2.34 |

The detector and the reference buffer hold at every crossing. The DLL does not: at three
crossings its line settles steadily 10.5 to 16.8 ps away from one reference period, outside the
bench's 10 ps lock window, so the bench reports no lock. The offset changes sign between the
fast-hot and the fast cold crossing with high passives, so it is not one trim. It is the same
static detector and pump offset that leaves the line 9.5 ps long at ss. A scratch deck of the pump
alone puts it in the switch edges, where it follows vctl (fourth dll_tap_error attempt). It is
listed under the pending row `crossings` until the DLL is mended.

## Not run yet

The aux, skew, loop and settle benches have not been run at the crossings; the pending row
`crossings` says so.
