# cpu_budget, attempt 1

Budget: every bench and fault of CI together at most 12,000 s of CPU, and no bench over 25 minutes
(1,500 s) of CPU a corner, in a clean-clone CI run on the machine that lands the work.

## What was changed

- The skew bench is gone. Its two runs are the model bench's skew run, and the model bench's DLL
  line search serves both the skew run and the DLL noise run, so nothing is simulated twice in
  the model bench. The line search and the skew run run in a thread beside the oscillator runs.
- Settle bench: a 20 ps step with ngspice's usual truncation tolerance (XSPICE parts had cut it
  from 7 to 1), a first probe of 1.6 cycles in place of 3, the DLL start held by time-zero
  conductances in place of .ic, the loop bench's DLL search and pre-run, and a save list.
- Loop bench: a band search that halves the bank's codes and reuses its middle point, the DLL
  control found on the pre-run's own circuit with vctl forced, start voltages held through the
  operating point by switched sources, save lists, and the step comparison at 25 steps an
  oscillator period (the behavioural oscillator's phase is a node).
- Deck benches: KLU and save lists in the refbuf, divider and vco decks, the vco and detector
  oscillator runs 20 ns long in place of 22 (the 21st crossing after 12 ns comes by 19.5 ns in
  the lowest band), the refbuf run 42 ns in place of 50.

## Figures

CPU seconds a corner on this machine (2.0 GHz Xeon, 8 cores), schematic, single `signoff sim`
runs with six to ten other runs sharing the cores. Each row figure of every run below matched
the landing run's to its printed digits or within the stated difference.

| Bench | Before, tt | After, tt | After, ss | After, ff | Runs |
|---|---|---|---|---|---|
| settle | 4,718 | 2,926 | 2,836 | stopped | build/runs/base_tt, b_tt and b_ss of the settle work |
| loop | 3,713 (run directly; past its 60-minute time-out under signoff) | 2,509 with an 18-cycle DLL pre-run | | | build/base2_tt, runD_tt of the loop work |
| model with the skew run | 1,011 plus the skew bench (over 15 minutes of wall time) | 1,737 | 1,899 | 1,696 | build/base/model, build/runs/tt2, ss1, ff1 of the model work |
| dll | over 20 minutes of wall time | 2,136 | 2,034 | 1,960 | build/x/dll1 and fin_dll_CORNER of the deck work |
| detector | 1,243 | 1,174 | 1,134 | 1,124 | build/base/detector, build/x/fin_detector_CORNER |
| aux | over 45 minutes of wall time | unchanged | | | build/base/aux |
| vco | 204 | 181 | 182 | 175 | build/base_vco, build/x/vco1 and fin_vco_CORNER |
| divider, 30 runs | 184 | 150 | 154 | 145 | build/base/divider, build/x/div1 and fin_divider_CORNER |
| refbuf | 73 | 41 | 45 | 50 | build/base/refbuf, build/x/refbuf1 and fin_refbuf_CORNER |

The settle figures: settle_start 86.4 and 80.0 mV, settle_phase 1.23 and 1.83 degrees, lock at
cycle 22 at tt and ss (86.1 and 71.4 mV, 1.29 and 1.87 degrees, 22 in the landing run; the ss
start now lands 29.5 degrees off lock where it landed 27.3). The loop figures at tt:
lock_wander 4.76 degrees, start error 0.037 degrees, held peak 15.5 mV, power 17.64 mW (clock outputs unloaded), model
error 1.61 % (4.76, 0.014, 15.2, 17.64 and 1.62 before). The ss and ff runs of the settle and
loop work were stopped before they ended, and the DLL pre-run went back from 18 to 28 cycles
after a 40-cycle DLL run at ss from the forced control settled only by cycle 25. The clean-clone run
of 21 December at 18:48 runs the final code at every corner (README). The model bench's skew figures: -19.95, -74.74 and +1.92 ps and
8.09, 10.96 and 9.68 ps at tt, ss and ff, as the skew bench gave.

## Why it missed

Five benches still take more than 1,500 s a corner here: loop (the twelve-cycle whole-deck run
at 50 steps an oscillator period, about 40 ms a point), settle (58 cycles with the DLL and aux on
transistors, whose edges hold the step near 20 ps), dll (1 us at a 10 ps step, which its tap
error needs: 20 ps moved it from 5.6 to 4.6 ps), model (tuning 260 s, sampler 401 s, skew 680 s)
and aux (its read run). Three corners of these alone come to about 33,000 s, and the filter fault
reruns the model bench at every corner.

Tried and not taken, because a figure moved: KLU in the detector deck (held-voltage figures in
their fifth digit), a 3.125 ps step in the detector's Gm runs (held sample 0.4 %), bypass in the
detector (2.4 %), a 20 ps step in the dll bench, a hold window with a coarse step elsewhere in
the skew run (worst tap 0.28 ps at ss), and fine windows paced by sine-driven capacitors with the
aux input sine only near the holds (aux thresholds moved from +208 and -181 mV to +201 and -200 mV
at tt, and the ss run stopped on a hold outside the fine steps).

## Next

An even 3.125 ps step in the skew run (0.10 ps at ss by hand, not yet run under signoff), the
aux bench's fine windows without moving its thresholds, and a shorter settling run. The aux and
comparator rebuild replaces most of the aux bench anyway.
