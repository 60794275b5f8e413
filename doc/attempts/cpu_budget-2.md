# cpu_budget, attempt 2

Budget: every bench and fault of CI together at most 12,000 s of CPU, and no bench over 25 minutes
(1,500 s) of CPU a corner, in a clean-clone CI run on the machine that lands the work. Attempt 1
brought the settle, loop and deck benches down and moved the skew runs into the model bench; this
attempt goes after the detector deck, the model bench (which CI runs six times) and the dll deck.

## What was changed

- **Detector bench.** The Gm, zero-crossing and spur runs take fine steps only in windows that
  repeat every reference period: the track start, the last 300 ps of tracking through the hold
  and the 8 ns read, both pump edges and the 19.4 ns read. Elsewhere the step may grow to 25 ps.
  The windows are set by a step pacer, a 240 GHz sine and cosine on two 1 pF capacitors that is
  switched on only inside them, so ngspice's own truncation-error control holds the step near
  1.4 ps there. Breakpoints were not used because ngspice restarts each one with a backward Euler
  step, which moved the held voltage by 0.2 to 0.5 %. The sweep, preset and oscillator runs keep
  their even steps. The spur run went from 83,517 to 22,171 time points.
- **Model bench.** The DLL line search's coarse walk takes a 20 ps step in place of 10 ps (it only
  brackets the fine runs, which stay at 5 ps). The quadrature part of the skew run pauses once
  both samplers have held, runs 0.45 ns more and stops, in place of running to 4.7 ns. The skew
  deck's operating points skip the plain Newton attempt (`noopiter`), which failed at every
  corner and handed over to gmin stepping anyway.
- **DLL bench.** The measured tap pin capacitances go into the tap capacitors with `alter`, so the
  main run no longer builds the circuit a second time (about 15 s a corner).
- **Scheduling.** `make check` ran signoff with one job a core in the third CI run, so that each
  bench's wall time stays near its CPU and under half its time-out. Since signoff shares its jobs
  among the three planted faults, the filter fault then ran the model bench two corners at a
  time, so `make check` now runs one job more than the cores (not yet timed in a whole run).

## Figures

Single `signoff sim` runs at one corner on this machine (2.0 GHz, 8 cores) with five to seven
other runs sharing it, schematic. Before-figures are attempt 1's final runs.

| Bench | Corner | CPU before, s | CPU after, s | Figures after (before) | Runs |
|---|---|---|---|---|---|
| detector | tt | 1,174 | 394 | spur -105.42 dBc (-105.38), every Gm figure within 0.05 % | p3_tt of the detector work |
| detector | ss | 1,134 | 465 | spur -97.80 dBc (-97.79) | p3_ss |
| detector | ff | 1,124 | 410 | spur -105.35 dBc (-105.35) | p3_ff |
| model | tt | 1,737 | 1,312 | skew -19.949 ps (-19.950), worst tap 8.082 ps (8.094), loop and calibration figures identical | tt2 of the model work |
| model | ss | 1,898 | 1,477 | skew -74.737 ps, worst tap 10.964 ps, both identical | ss2 |
| dll | tt | 2,136 | 1,720 | every figure and all 98 line errors identical | alter_tt of the dll work |
| dll | ss | 2,034 | 1,710 | identical | alter_ss |

The before and after runs of the model and dll benches ran under different loads, so only part
of their difference is the change: the model bench's changed runs took 98 s (line search)
against 200 s and 542 s (skew run) against 680 s, and the dll change is about 15 s a corner.

Accuracy of the changed runs against stricter ones (plain ngspice on copies of the decks):
- Detector spur run alone: 8.283 uV and -105.387 dBc at the even 1.5625 ps step, 8.442 uV and
  -105.222 dBc with the windows, 8.454 uV and -105.210 dBc at an even 0.78 ps step. The windowed
  run is the nearer. The held offset and vctrl leak, which are differences of two charges, moved
  0.35 to 0.55 %, toward the halved-step value at tt and ss and 0.5 % away from it at ff, against
  a step error of about 6 % in the even-step run itself. No row judges them.
- Model line search: at tt the new control is 0.89576 V against 0.89574 V before, and a 2.5 ps
  run gives 0.895755 V, so the skew figures at tt moved toward the finer result; at ss the
  control and both skew figures are unchanged.
- DLL deck: a 5 ps run gives lock 45.1687 cycles, tap error 5.5 ps, line error 4.7 ps and vctl
  0.892151 V against 45.1687, 5.6, 4.7 and 0.892104 at 10 ps, so the 10 ps deck is within 0.1 ps
  and 0.05 mV of a run at half its step.

The third CI run (clean clone, empty HOME, 21 December at 23:24, commit c318f3c, one signoff job
a core) took about 36,300 s of CPU in all: about 31,950 s for the benches and 4,330 s for the
faults, with the detector at 442 to 449 s a corner and the model bench at 1,295 to 1,497 s. Its
table by bench and corner is in the README. The earlier runs used one and a half jobs a core,
which shared each core between runs and raised every bench's CPU (the loop bench took 2,720 s at
tt there against 2,186 s here), so attempt 1's figures and these differ by more than the changes.

## Tried and not taken

- **DLL bench step.** ngspice's error control with a tighter charge tolerance gave the same
  accuracy for the same number of points as the fixed 10 ps step or cost more (62 ns runs: chgtol
  1e-16 with a 40 ps limit 5,070 points and 6 ps off at cycle 1, 1e-18 9,778 points, gear
  17,148). Fixed 12.5 and 14 ps steps moved the tap and line errors by 1.2 to 2 ps, and 14 ps moved
  the lock by eight cycles, for 13 to 17 % less CPU. bypass=1 moved vctl by 3 mV at 55 ns. The
  error spreads over the slow starved edges of the whole line, the lock margin at the lock cycle
  is 0.8 ps and the overshoot after lock peaks at 8.8 ps against the 10 ps bound, so no part of
  the run can take a coarser step.
- **Aux thresholds in a run of their own.** A threshold run before the reads, from a ring reset
  and fifteen steps down to tap 0, would let the bench stop at ff before its read run (about
  1,450 s there). Its thresholds at tt came out +193.7 and -193.7 mV against +208.2 and -181.1 mV
  from the staircase after the reads, and a run with finer steps and tighter tolerances gave
  +200.6 and -186.7 mV, nearer the one on the hi latch and the other on the lo latch. The held
  samples differ by up to 4 mV with the run's history, which moves each threshold by a whole
  staircase step. Kept as a stop check it would simulate the staircase twice at tt and ss, so it
  was not taken either.
- **Model bench.** A restart of the skew run from a cheap coarse start (the kit's transistors
  have about 6,000 internal nodes that .ic cannot set), bypass=1 (held voltages moved 1.6 and
  3 mV), a stop of the quadrature run on time (its breakpoint changed every later step), and
  10 or 7 ps fine line runs (control 0.053 and 0.01 mV farther from the 2.5 ps run).

## Why it still misses

What is left costs per time point, not in points that are not needed: the loop bench's
twelve-cycle whole-deck run (about 1,300 s at 50 steps an oscillator period), the settling run
with the DLL and aux on transistors (about 2,100 s), the dll deck (100,000 points at 10 ps, about
3.5 ms an iteration and 3.4 iterations a point), the aux read run, and the model bench's skew
and sampler runs, six times over with the filter fault. Each of these holds the transistors its
rows name and runs at the step its figures were shown to need, so the remaining gap of three
times is not closed by run settings.
