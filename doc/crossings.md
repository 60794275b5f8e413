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

vco bench (`signoff sim crossings/crossings.toml vco --corner C`), single-slice oscillator, run
with the bench's earlier three-point form (vctrl 0.35, 0.9 and 1.45 V), gain fitted over that span.

| Crossing | Band union, GHz | Least overlap, MHz | Least fine range, MHz | Gain, MHz/V | Buffer amplitude, mV |
|---|---|---|---|---|---|
| slow_cold | 2.875 to 3.361 | 31.9 | 54 | 49 to 97 | 278 to 312 |
| fast_hot_low | 3.019 to 3.559 | 154.1 | 173 | 157 to 198 | 266 to 267 |
| slow_low_passives | 3.054 to 3.562 | 133.3 | 152 | 138 to 171 | 292 to 293 |
| fast_high_passives | 2.808 to 3.365 | 104.1 | 126 | 114 to 158 | 304 to 307 |

The band rows hold at every crossing. At slow-cold the fine range of band 0 falls to 54 MHz and
the gain to about 50 MHz/V, below the plan's 110 MHz and 100 MHz/V; this is the bent tuning curve
that stays listed as `vco_tuning_curve`.

## Divider

divider bench, 10 mismatch samples each (`signoff sim crossings/crossings.toml divider --corner C`),
with the clock coming from a copy of the oscillator's divider buffer loads (kit resistors, about
850 ohm a side at tt) and its 0.56 mA tail steered as a sine.

| Crossing | Worst quadrature error, degrees (limit 3) |
|---|---|
| slow_cold | 2.60 |
| fast_hot_low | 2.13 |
| slow_low_passives | 2.19 |
| fast_high_passives | 2.42 |

The first divider missed at slow-cold (5.13 degrees, 5 of 10 samples over 3), because its
self-biased CML-to-CMOS converters sat in subthreshold when both thresholds are high and the
supply is low. The converter pfets are low-threshold now, and the clock pairs and converters are
larger. The slow-cold case is kept in CI as the row `quadrature_crossings` (ss at -40 and 125 C,
ff at -40 and 125 C, all at 1.71 V).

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
