# vco_tuning_curve, attempt 3

Row: the oscillator's local gain at 3.2 GHz within 100 to 150 MHz/V, or within the 1.8 times
spread, at tt, ss and ff, with a fine range of at least 110 MHz in every band at every corner.

## Why the two-slice oscillator drifted

The drift of attempt 2 came mostly from the start state, not from the 42 kohm gate resistors
alone. The loop and model benches start the tank with `.ic` at 1.0 and 0.8 V, a common mode of
0.9 V, while the running tank sits near 0.64 vdd (1.14 V at tt, 1.12 V at ss, 1.20 V at ff). The
coupling capacitors carry that 0.24 V step onto the varactor gates, and the charge then leaves
through 42 kohm and the 95 kohm bias ladder into about 3 pF, with a time constant near 80 ns.
Run alone at code 6 and 0.915 V (tt), attempt 2's oscillator gave these frequencies in GHz over
successive 20 ns windows:

| Start | 0-20 ns | 20-40 ns | 60-80 ns | 180-200 ns |
|---|---|---|---|---|
| tank at 1.0 / 0.8 V | 3.1256 | 3.1316 | 3.1371 | 3.1461 |
| tank at 1.24 / 1.04 V | 3.1504 | 3.1522 | 3.1521 | 3.1520 |
| same, 4.9 kohm gates, 1.35 kohm ladder units, tank at 1.0 / 0.8 V | 3.1386 | 3.1521 | 3.1553 | 3.1554 |

## What was changed

- Bias ladder units from res_high_po w=1 l=60 to l=3 (1.35 kohm each, 1.6 kohm at the low tap,
  267 uA), the high slice's feed likewise, and the gate resistors from w=0.35 l=40 (42 kohm) to
  l=4 (4.9 kohm). Charge moved onto the gates now leaves within about 10 ns. The tank amplitude
  drops about 4 %.
- Both slices enlarged by 1.27 (m=14 and 19, coupling capacitors 27.6 um square) and the fixed
  capacitor cut to 24.2 um square. With attempt 2's sizes the acquisition run at ss took 30.2 us
  against 14.3 us with the single-slice oscillator. The acquisition run on the ss parameters with
  the tuning curves swapped gave 24.4 us (single-slice parameters, two-slice curves) and 13.1 us
  (the reverse), and scaling the two-slice curves' slope by 1.2 gave 13.8 us, so the gain was
  raised.
- The vco bench and the loop bench's whole-deck run were started with the tank at 0.64 vdd plus
  and minus 0.1 V, its running common mode.

## Figures

vco bench, schematic, `signoff sim signoff/leanlock.toml vco --corner C` from a scratch copy of
the tree (run folders build/work/vco3/k1_C):

| Figure | tt | ss | ff |
|---|---|---|---|
| band_bottom, GHz | 2.936 | 2.797 | 3.074 |
| band_top, GHz | 3.530 | 3.389 | 3.665 |
| band_overlap, MHz | 162.5 | 142.7 | 177.2 |
| least fine range, MHz | 183.5 | 164.2 | 197.2 |
| gain at 3.2 GHz, MHz/V | 154 to 224 | 141 to 221 | 166 to 217 |
| gain_spread | 1.46 | 1.56 | 1.30 |
| oscillator power, mW | 7.70 | 6.48 | 9.24 |

The bank fault (tests/faults/bank_top_bit_short.patch, line numbers brought up to date) applied
to a copy gives band_bottom 3.165 GHz at ff, so it is still caught (build/work/vco3/k1fault_ff).

Oscillator alone at its 3.2 GHz point, started as the benches now start it (scratch deck
build/work/vco3/exp/drift.py, 6.25 ps steps, schematic), frequency in GHz:

| Corner, code, vctrl | 0-20 ns | 60-80 ns | 180-200 ns |
|---|---|---|---|
| tt, 7, 0.938 V | 3.19675 | 3.19693 | 3.19691 |
| ss, 12, 0.936 V | 3.19714 | 3.19989 | 3.20002 |
| ff, 2, 0.861 V | 3.19539 | 3.19658 | 3.19657 |

From 20 ns on the frequency stays within 0.9 MHz at ss and 0.05 MHz at tt and ff. Started at
1.0 and 0.8 V, the same oscillator reads 3.1744 GHz over the first 20 ns at tt and settles by
60 ns.

Model bench, schematic blocks, in a scratch copy whose model bench starts the tank at 0.64 vdd
plus and minus 0.1 V (run folders build/work/vco3/km_C). The ff run stopped at signoff's 30-minute
limit under a machine load near 9, after its band table and before the jitter and acquisition
steps. The bandwidth row is recorded in bandwidth attempt 1.

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth, MHz | 3.92 | 2.84 | 4.50 |
| phase margin, deg | 58.2 | 58.9 | 59.0 |
| jitter, ps | 0.18 | 0.45 | not reached |
| acquisition, us | 18.7 | 18.0 | not reached |
| uncorrected starts | 0 | 0 | not reached |

With the model bench as it stands (tank started at 1.0 and 0.8 V, kicks from 10 ns) and attempt
2's slice sizes, the jitter estimate read 1.85 ps at tt and 2.86 ps at ss, because the kicks fall
in the start drift (build/work/vco3/m1_C).

Loop bench, whole-deck transistor run of eighteen cycles, schematic, from a scratch copy of the
committed tree with the two-slice oscillator and the whole-deck start at the running common mode
(run folders build/work/vco3/L_C):

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_wander_deg | 4.55 | 10.23 | 22.54 |
| start_error_deg | 0.56 | 1.44 | 0.10 |
| held_peak_mv | 51.9 | 65.9 | 181.3 |
| samples outside the window | 0 | 0 | 5 |
| power_mw, clock outputs unloaded | 18.07 | 15.03 | 24.54 |
| loop bench CPU time, s | 1549 | 1502 | 1671 |

With the single-slice oscillator these were 1.79, 11.7 and 19.3 degrees and 69, 38.5 and 141 mV.
At ss the phase went out to -22 degrees and came back to -12 over the run. At ff it ran away
steadily, 3.5 degrees a cycle at first and 1.4 at the end, so the run started about 1 MHz off.
The loop bench's oscillator search still starts the tank at 1.0 and 0.8 V and reads its
frequency 8 to 14 ns later, about 20 MHz low with this oscillator (3.2 GHz found at 0.871 V at ff,
3.2216 GHz seen there in the first probe). The start is then pulled down 120 mV with the
search's local gain, and the error of that gain leaves the residual offset. The settle bench,
started at tt and ss from the same copy, stopped at signoff's 35-minute limit under the same
machine load, and its ff run was stopped to free a slot, so no settle figure was measured with
the candidate (build/work/vco3/S_C).

## Result

Not taken in. The two-slice oscillator meets this row at tt, ss and ff and settles within
1 MHz from 20 ns after its start, but the loop bench's held voltage reached 181 mV at ff (row
loop_held, at most 150 mV, met before at 141 mV), so a met row broke. The single-slice
oscillator, its vco bench start and the bank fault patch are back as committed, and the loop
bench's whole-deck start is back at 1.0 and 0.8 V. The candidate is kept in
build/work/vco3/candidate3 (oscillator, vco bench and the fault patch brought up to its line
numbers, caught at ff with band_bottom 3.165 GHz).

Next: start the loop bench's oscillator search and the model bench's tuning, sampler and kick
decks at the running common mode as well, so that the whole-deck start needs no large
correction, then rerun the loop bench at ff and the model bench at ff with the candidate. The
bandwidth at ff (4.50 MHz) needs a gain that is lower at ff than at ss, see bandwidth attempt 1.
The crossings have not been run with the candidate.
