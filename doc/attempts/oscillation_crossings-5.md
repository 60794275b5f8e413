# oscillation_crossings, attempt 5

Row as in attempt 1.

## Why attempts 1 to 4 moved the model rows

At ss, 1.71 V and -40 C the oscillator at rest sits with its tank at 0.78 to 0.79 V, 0.92 V below
the supply, and its tail at 14 to 25 mV, drawing 0.71 to 0.76 mA for any ibias from 10 to 30 uA (operating
point of the oscillator alone, scratch deck build/diag/ib, signoff sim of 23 December). From a 1
fC kick at that operating point code 0 did not start with 13.4, 20 or 30 uA (150 ns run), while
code 15 started; with all twelve pair fingers low-threshold both started within 20 ns. So the
cause is the stack's headroom, and more bias current would only have helped the bench's 0.2 V
kick, not a start from rest.

The all-low-threshold pair of attempt 3 shifted the bands by -1.6 to -6.9 MHz at tt, +2.5 to -4.9
MHz at ss and -4.7 to -7.9 MHz at ff (vco bench, build/diag/vL against the landed oscillator rerun
in build/diag/base, 23 December), a shift that differs by corner and by code, so one fixed-
capacitor trim could not take it back everywhere (attempt 4).

## What was changed

Four of the twelve pair fingers a side became nfet_01v8_lvt (eight stay nfet_01v8), and the fixed
tank capacitors went from 25.5 to 25.47 um a side. From the 1 fC kick at slow-cold, code 0 at
vctrl 0.35 V reached 3 mV at 20 ns and 0.48 V by 95 ns with three low-threshold fingers, 19 mV and
0.49 V with four, and 0.31 V and 0.51 V with six (scratch deck, 13.4 uA). Four was taken: it keeps
the start well inside the new 100 ns row (39 ns, below), and six moved the bands more (-2.0 to
-4.9 MHz at tt). With four the bands moved -1.8 to -3.7 MHz at tt, -0.4 to -2.6 MHz at ss and -2.6
to -3.9 MHz at ff, nearly a fixed capacitance, which the trim takes back.

A first trim to 25.45 um (build/diag/c1) left the bands within 0.8 MHz at tt and ff but 1.2 to 2.2
MHz high at ss. Every model row held there (acquisition 15.23, 32.04 and 14.70 us at tt, ss and
ff), and so did the loop bench's, but the settle bench missed settle_phase at ss: 4.26 degrees
against at most 2 (1.88 in the sixth CI run). The settle bench takes the code whose frequency at 0.9 V
is nearest 3.2 GHz. At ss the landed oscillator's band 11 sat 14.6 MHz below and band 12 13.6 MHz
above at 0.9 V, so a rise of 0.5 MHz flips the choice, and 1.5 MHz moved the choice to band 11, which reaches 3.2 GHz at 1.05 V on the flat
top of its curve (58 MHz/V, against 180 MHz/V for band 12), and the loop there had not settled by
the run's end. The trim went on to 25.47 um, which puts codes 10 to 15 at ss within -0.25 to +0.43
MHz of the landed bands, for 0.3 to 1.8 MHz low at tt and ff.

## Figures

All on the schematic with the extracted sspd, signoff sim of 23 December, on the netlist committed
with this attempt: vco, model, loop and settle benches in build/diag/c2, vco start bench in
build/st23, crossings in build/x23. The landed oscillator was rerun the same day as the baseline
(build/diag/base); its loop figures are from the fifth CI run.

vco bench, bias from the bias cell: 0 of 80 runs stopped at ss with 1.71 V and -40 C (and at tt
and ff with the same supply and temperature). Against the landed oscillator the bands moved by
-0.3 to -1.6 MHz at tt, -0.3 to +1.2 MHz at ss (-0.25 to +0.43 in codes 10 to 15) and -1.1 to -1.8
MHz at ff. Bands 2.937 to 3.466 GHz at tt, 2.791 to 3.331 at ss and 3.070 to 3.606 at ff, least
overlap 101.8 MHz; gain spread at 3.2 GHz 4.32, 3.66 and 1.24. At the crossings: see Corner crossings,
Oscillator.

vco start bench (new: codes 0 and 15 at vctrl 0.35 and 1.45 V, 1 fC kick at the operating point,
time to 0.2 V of tank swing): the landed oscillator did not start code 0 by 120 ns at ss with 1.71
V and -40 C (build/diag/st); this one starts every run there. A scratch copy of the bench with all
sixteen codes at both ends of vctrl started every run at slow_cold, the latest code 0 at 39.4 ns
(build/diag/allst).

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth, MHz (model) | 3.471 (3.479) | 0.680 (0.675) | 3.823 (3.943) |
| phase margin, degrees (model) | 57.2 (57.9) | 50.9 (50.7) | 59.2 (59.6) |
| jitter, ps (model) | 0.68 (0.81) | 0.83 (0.80) | 0.55 (0.58) |
| acquisition, us (model) | 16.84 (22.34) | 27.13 (24.21) | 19.09 (18.28) |
| uncorrected starts (model) | 0 (0) | 0 (0) | 0 (0) |
| tap_instant, ps (model bench, skew run) | 13.12 (13.04) | 22.22 (22.20) | 10.59 (10.59) |
| lock_corners, degrees (loop bench, transistor run) | 5.67 (6.28) | 4.07 (4.24) | 1.98 (2.17) |
| loop_start, degrees (loop bench) | 0.21 (0.33) | 7.15 (7.13) | 0.23 (0.17) |
| loop_held, mV (loop bench) | 11.4 (14.3) | 23.0 (24.1) | 11.1 (11.5) |
| model_agreement, % (loop bench) | 2.38 (2.52) | 7.03 (7.03) | 4.23 (4.30) |
| settle_phase, degrees (settle bench) | 1.82 | 1.84 | 0.58 |

Landed figures in brackets: model bench rerun of 23 December, loop bench of the fifth CI run. The
settle bench's landed figures were not rerun on this tree. Every row met before is still met:
acquisition is now met at tt too and stays missed at ss, and bandwidth at ss, tap_instant at tt
and ss and loop_start at ss stay missed. The row oscillation_crossings is met.
