# leanlock

leanlock is a 3.2 GHz sub-sampling PLL for the DDR4-3200 PHY on SKY130 at 1.8 V. An LC
oscillator with a four-bit switched MIM bank locks to a 100 MHz reference with no feedback
divider, at an effective ratio of 32. A differential track-and-hold samples the oscillator at
each reference edge, and a pulsed transconductor turns the held voltage into charge for a passive
filter. Frequency is found by a divider-less calibration: an auxiliary sampler steps backwards
through sixteen DLL phases of the reference, a window comparator turns each sample into high,
zero or low, and a look-up decoder maps the pattern to the harmonic offset, following Kurth et
al., "A Divider-less Automatic Frequency Calibration for Millimeter-Wave Sub-Sampling
Phase-Locked Loops" (IEEE MWSCAS 2021), Sections II and III. A CML divide-by-two gives the 1.6 GHz
CK pair and four quadrature phases.

```
 ref ─► refbuf ──trk──► sspd (T&H, dummy T&H, Gm pump) ──► lpf ──vctrl──► vco ◄── coil (pi, Q 10)
          │  └─pump_en◄── taps 2,4,12    │ hold_p/n          ▲      │ band[3:0]
          └──► dll (16 taps) ──► aux (mux, sampler, window comparator) ◄── vbuf (300 mV)
                                        │ hi, lo                      └──► divider ──► ck_t ck_c dqs_0..270
                                        ▼
                     leanlock_ctrl (SystemVerilog, 100 MHz) ──► band, step, arm, mode, ring_rst,
                                                                 sweep, preset, gear, pol, dll_start
 bias ──► every block
```

The main track window ends on DLL tap 0 through a copy of the aux tap path (the aux
multiplexer's tri-state inverter, its bus and the sampler clock gate), so both samplers hold on
the same edge through matched gates, and an antiphase dummy track-and-hold keeps the oscillator
buffer's load the same at every tap. The main sampling instant therefore rides on the DLL, and
the loop and settle benches start the DLL settled from a pre-run of its own.

## Results

Unless the last column names another run, every figure in this table comes from one clean-clone
run of `.ci/run` with an empty HOME, started at 03:03 on 23 December on commit 2c1b995 (the
"seventh CI run"), on the schematic blocks with the extracted sspd (transistors with estimated
wire loads, the detector from its drawn layout), or on the model fitted to those block runs. The
corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high passives) and ff (1.89 V, -40 C, low
passives).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_bottom | at most 3.12 GHz | 2.937 | 2.791 | 3.070 | vco bench, bias from the bias cell |
| band_top | at least 3.28 GHz | 3.466 | 3.331 | 3.606 | as band_bottom |
| band_overlap | at least 0 MHz | 115.3 | 101.8 | 137.5 | as band_bottom |
| oscillation_crossings (own row) | 0 runs losing their swing | | 0 at 1.71 V and -40 C | | as band_bottom, 80 runs from a 0.2 V kick |
| oscillation_start (own row) | at most 100 ns | 4.9 | 8.3 | 3.4 | vco start bench, codes 0 and 15 at both ends of vctrl from the operating point after a 1 fC kick |
| oscillation_start_crossings (own row) | at most 100 ns | | 39.4 at 1.71 V and -40 C | | as oscillation_start |
| quadrature | at most 3 degrees | 1.97 | 2.53 | 1.98 | divider bench, worst of 10 mismatch samples, bias from the bias cell, clock from a copy of the oscillator's divider buffer loads |
| quadrature_crossings (own row) | at most 3 degrees | | 2.96 at -40 C, 2.53 at 125 C | 2.12 at -40 C, 1.97 at 125 C | divider bench at 1.71 V, 10 samples, as quadrature |
| reference_spur | at most -40 dBc | -85.4 | -84.5 | -81.1 | detector bench, oscillator gain from the same run |
| power | at most 36 mW at tt | 17.96 | | | loop bench, transistor run, with ck_t, ck_c and dqs_0 to dqs_270 unloaded (the specification has each output buffer drive 150 fF), so the output loads' switching power is not in it |
| aux_power_stretch | at most 1.5 mW (stretch) | 0.525 | | | loop bench, transistor run |
| lock_typical | at most 10 degrees | 5.67 | | | loop bench, twelve-cycle transistor run |
| lock_corners | at most 10 degrees | 5.67 | 4.07 | 1.98 | loop bench, twelve-cycle transistor run |
| loop_start (own row) | at most 5 degrees | 0.21 | 7.15 (missed) | 0.23 | loop bench, transistor run |
| loop_held (own row) | at most 150 mV | 11.4 | 23.0 | 11.1 | loop bench, twelve-cycle transistor run |
| model_agreement | at most 20 % | 2.38 | 7.03 | 4.23 | loop bench, reference step run against the model at 25 steps an oscillator period |
| settle_start (own row) | at most 150 mV | 75.5 | 68.5 | 75.2 | settle bench |
| settle_phase (own row) | at most 2 degrees | 1.82 | 1.84 | 0.58 | settle bench, last ten of 58 samples on the oscillator's phase node |
| settle_lock (own row) | cycle 1 to 30 | 22 | 22 | 22 | settle bench |
| bandwidth | 1 to 4 MHz, every band | 3.47 | 0.68 (missed) | 3.82 | model bench, worst band |
| phase_margin | at least 50 degrees | 57.2 | 50.9 | 59.2 | model bench, worst band |
| jitter | at most 1.5 ps (stretch 1.2) | 0.68 | 0.83 | 0.55 | model bench, an estimate from .noise and the impulse sensitivity |
| acquisition | at most 20 us | 16.84 | 27.13 (missed) | 19.09 | model bench, RTL around the plant with the measured skew; model with the ladder's window; missed on transistors at ss and ff (aux bench) |
| false_locks | 0 | 0 | 0 | 0 | model bench, RTL around the plant with the measured skew, 16 codes x 32 phases; model with the ladder's window; missed on transistors at ss and ff (aux bench) |
| logic_bench | 0 | 0 | | | logic bench, RTL around the plant |
| logic_reset | 0 | 0 | | | logic bench, reset test in Icarus |
| dll_tap_error (own row) | at most 12 ps | 5.6 | 9.8 | 3.6 | dll bench |
| dll_lock (own row) | at most 96 cycles | 45.2 | 60.2 | 37.2 | dll bench |
| aux_wrong_codes (own row) | 0 | 8 (missed) | 32 (missed) | no figure (missed) | aux bench |
| sampling_skew (own row) | -26 to 26 ps | +8.75 | -7.81 | +24.95 | model bench, its skew run |
| tap_instant (own row) | at most 12 ps | 13.12 (missed) | 22.22 (missed) | 10.59 | model bench, its skew run |
| duty_hold (own row) | at least 0 ns | 2.36 | 2.49 | 2.26 | refbuf bench with a 45 % duty reference |
| flow_setup, flow_hold, flow_violations | | not built | | | |

The model rows (bandwidth to false_locks) rest on two inputs that are not measured yet. The
window comparator's thresholds are the aux ladder's operating point (+-150 mV at 1.8 V), not the
latches' decision levels, and the aux held amplitude is the main sampler's track gain times the
band amplitude, not the aux sampler's own. The skew and the tap errors are measured, in the model
bench's skew run at the same corner.

Every missed row stands in `signoff/pending` with its reason, and its attempts are in
`doc/attempts/`. The seventh CI run caught all three planted faults of this configuration: the
bank fault (band_bottom over 3.12 GHz at ff, vco bench; 3.159 GHz in a single-bench run of the
patched copy on 23 December), the filter fault (phase margin, model bench) and the logic fault
(logic bench).

Further figures (schematic, third CI run unless the row says otherwise):

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| oscillator gain spread at 3.2 GHz over the bands that reach it | 4.32 | 3.66 | 1.24 | vco bench, bias from the bias cell, single-bench runs of 23 December |
| held amplitude at the aux comparator, 2.8 to 3.6 GHz, mV | 299 to 269 | 229 to 211 | | aux bench |
| aux comparator thresholds, held mV | +208, -181 | +197, -183 | | aux bench |

## Drawn detector

The track-and-hold detector and its transconductor pump (`sspd`) are the one drawn block. Magic
draws them from the kit's own device generators, placed and wired by hand-written coordinates in
`layout/sspd.tcl`, which sources one script a part: the sampler (main and antiphase track and hold
with their gate bootstraps, `layout/sspd_sampler.tcl`), the Gm part (isolation and polarity
switches, four Gm cells, output mirrors and pump steering, `layout/sspd_gm.tcl`) and the bias
part (constant-gm core, follower, sweep and preset, `layout/sspd_bias.tcl`). The sampler is
mirrored about its vertical axis with the hold capacitors of both phases in one row, and each
of its nfets sits in a ptap guard ring. The Gm inputs are interleaved ABBA ABBA. The Gm and bias
parts sit side by side above the sampler, the bias part upside down so that its vctrl, replica
and tail_bias pins face the Gm part's.

![sspd layout](doc/img/sspd_layout.png)

`make layout` draws the block, runs Magic's full DRC and the kit's KLayout deck (front end, back
end and grid), extracts capacitance only, compares the extraction with `blocks/sspd.spice` in
netgen, prints the area and redraws the picture above (`layout/sspd_png.py` writes it from the
GDS). The block is 123.2 x 122.7 um, 15,117 um2, with no DRC error in either deck and an LVS
match. The schematic lost its estimated wire loads. Every bench in `signoff/leanlock.toml` and
the detector bench in `signoff/sspd.toml` simulate the extracted netlist.

The extraction (extracted layout, `make layout` on the committed scripts, 22 December) carries
about 960 fF of wiring capacitance in all. The nets that matter most:

| Net | Wiring, fF (extracted layout) | Schematic estimate, fF |
|---|---|---|
| trk_p, trk_n | 44.8, 43.2 (2.0 between them) | 5 each, in refbuf |
| hold_p, hold_n | 31.3, 27.9 | 4 each |
| vctrl | 31.2 | 3 |

Three findings of the drawing changed the design (doc/failures.md, "Drawn detector"). The pump
clocks first ran beside the mirror gates and put the held offset at -127 mV, so the pump devices
and the mirrors now sit at opposite ends of the Gm part's top rows. The hold and track clock
lanes are now apart and shielded, so that each clock couples alike to both held nodes. The track
clock wiring made the main hold late by 93 ps at tt, so the refbuf's two track drivers are now
twice the aux path's sizes (sampling_skew attempt 6).

What the extraction moved, at tt unless the column says otherwise (schematic: third CI run of 21
December; extracted layout: fourth CI run, started 05:43 on 22 December, with the refbuf's
doubled track drivers):

| Figure | Schematic | Extracted layout | Run |
|---|---|---|---|
| held slope at the crossing, mV/rad | 289.9 | 227.7 | model bench, sampler run, band 6 |
| track gain | 0.938 | 0.737 | model bench, sampler run |
| Gm, uS (tt / ss / ff) | 25.7 / 22.4 / 29.5 | 22.4 / 18.8 / 26.4 | detector bench |
| held offset, mV (tt / ss / ff) | -2.9 / +1.5 / -6.6 | +10.0 / +16.8 / +8.6 | detector bench |
| reference spur, dBc (tt / ss / ff) | -105.4 / -97.8 / -105.3 | -85.0 / -84.4 / -81.1 | detector bench |
| bandwidth, MHz (tt / ss / ff) | 4.63 / 0.85 / 5.60 | 3.48 / 0.68 / 3.94 | model bench, worst band |
| phase margin, degrees (tt / ss / ff) | 56.7 / 55.1 / 57.6 | 57.9 / 50.7 / 59.6 | model bench, worst band |
| sampling_skew, ps (tt / ss / ff) | -19.95 / -74.74 / +1.92 | +8.92 / -7.62 / +24.94 | model bench, skew run |
| tap_instant, ps (tt / ss / ff) | 8.08 / 10.96 / 9.67 | 13.04 / 22.20 / 10.59 | model bench, skew run |
| lock_wander, degrees (tt / ss / ff) | 4.75 / 5.03 / 3.38 | 6.28 / 4.24 / 2.17 | loop bench, transistor run (extracted layout: fifth CI run) |
| settled phase spread, degrees (tt / ss / ff) | 1.23 / 1.87 / 1.15 | 1.64 / 1.88 / 0.59 | settle bench |

The rows that the extraction leaves missed (tap_instant at tt and ss, acquisition at ss, loop_start
at ss) stand in `signoff/pending` with their attempt records. Acquisition at tt, missed in the
fourth CI run, is met since the oscillator change of 23 December (16.84 us, seventh CI run). The whole-deck run at ff,
which stopped at its first time step in the fourth CI run, went through in the fifth.

## How the loop is simulated

The whole transistor loop flattens to about 9,200 equations and costs 38 to 43 ms a time point
at tt (schematic, the loop bench's transistor runs of the first loop), so settling, declaring lock and reading sixteen taps on it would take hours a corner. The
specification's two-run form is used at every corner, as two benches that share the cores:

1. The `loop` bench runs the whole deck on transistors. Oscillator runs find the bank code by
   halving the sixteen codes and vctrl for 3.2 GHz by bisection, DLL line runs on the pre-run's own circuit with vctl forced find the
   DLL control for one reference period, a
   pre-run of the DLL with its bias, refbuf and tap loads settles the line from that control
   (its end state starts every later run, so tap 0 and the main hold stand still), and a 60 ns
   pre-run of the oscillator alone settles its amplitude and its buffers' common mode, which
   move its frequency by about 2 MHz over the first 40 ns after a kick from rest. Two probe
   runs then place the start from the waveforms themselves: the held voltage against the
   tracked phase of the sampler gives the sampler's lag, and the second probe's last cycle gives
   the vctrl of 3.2 GHz. The start phase is the one at which the pump nets zero charge, from the
   sampler walk of the step comparison. Twelve reference cycles then run with the logic's
   lock-state levels held by the bench, and the last ten are measured. The bench prints
   the start error, every cycle's held voltage, the cycle count, the sign of the vctrl change,
   `lock_wander_deg` (peak-to-peak phase of every output crossing against the 3.2 GHz grid of
   the reference over the last ten cycles) and the power. The whole-deck runs use 50 steps an
   oscillator period (6.25 ps) and read crossings by interpolation. The plan asks 200 steps for
   timing figures. The twelve-cycle run at tt, rerun at 200 steps from the same start (43 minutes
   of CPU, build/work/step200, schematic), ran about 4 MHz faster, since the trapezoidal
   rule slows a 50-step oscillator by about 0.13 %, so it pulled in from 15 degrees and did not
   lock inside twelve cycles. The start must therefore be placed by probes at the same step, and
   lock_wander at 200 steps has not been measured yet (pending). The DLL and whole-deck runs
   hold their start voltages through sources that switch off 10 fs into the run, because ngspice
   enforces every .ic node in every operating-point iteration, which cost about 200 s an
   operating point with the whole deck's 326 start voltages.
2. The `settle` bench keeps refbuf, sspd, lpf, bias, the DLL and aux on transistors and the logic
   in Icarus through d_cosim; only the oscillator (a phase integrator fitted to that corner's
   oscillator run) and the divider (its input load) are behavioural. It starts about 30 degrees
   off lock inside the comparator's zero window, with the DLL at its settled control and
   lock_threshold written to 16 through the register port, and runs 58 cycles at a 20 ps step
   limit, which the phase node allows because the oscillator's frequency does not rest on the
   step. The deck sets ngspice's truncation tolerance back to 7, because any XSPICE device
   lowers it to 1, which had cut the steps on the DLL line below what its own pre-run takes. Lock is declared
   at cycle 22, the logic holds the acquisition gear 24 cycles more, and the run ends 13 cycles
   after the gear drops, so the last ten samples are in the normal gear. The settled
   phase is read from the behavioural oscillator's phase node. The logic's
   DLL wait is cut to 3 cycles in the bench's own compile of the RTL (`iverilog -P`), because
   the DLL starts settled; the product keeps its 128 cycles.

The loop bench ends with a reference phase step of 4 degrees of the output, applied both ways
in a short run with the behavioural oscillator and divider load, refbuf, sspd, lpf and bias on
transistors, and the taps that refbuf uses driven by bench sources through 200 ohm. Half the
difference of the two runs, sampled once a reference cycle for 20 cycles, is compared with the
model's closed-loop step response (`model/loop.py`), whose detector slope, pump charge and filter
come from the bench's own block runs at that corner. `model_error_pct` is the largest difference
of the two normalised responses, in percent of the step. These runs use 25 steps an oscillator
period, since the behavioural oscillator's phase is a node. Against 50 steps at tt the model error
moved from 1.624 to 1.607 % and every held voltage by 0.2 mV or less, at half the CPU (schematic,
the step runs alone and the loop bench's runs of 21 December).

`.options bypass=1` is used only in the settle bench's two probe runs (1.6 cycles each), which place the start. In
the whole deck it made the varactors draw a false 2.5 to 8 uA out of vctrl, and in the settling run
it moved vc1 by about 7 uV a cycle. Because the probes and the settling run differ in this option,
the settling run at ss starts 29.5 degrees off lock where the probes aim at 30 (third CI run;
settle_phase, attempt 3).

## How calibration is proven

The calibration path is proven in parts that together cover it:

| Part | Bench | What it shows |
|---|---|---|
| aux block on transistors | `aux` | reads of all sixteen taps at 3.1, 3.2 and 3.3 GHz with the logic clock phase swept, each read's expected code worked from the same run's measured hold instant, gain and thresholds; held amplitude at 2.8 to 3.6 GHz |
| DLL with its real tap loads | `dll` | lock time from dll_start, every tap's error, tap-0 delay, power |
| sampling skew | `model` (its skew run) | main-to-tap-0 skew with each track path's phase at 3.2 GHz, and every tap's sampling instant, both samplers on one buffer |
| calibration around the model | `model` | the RTL in cocotb around the per-cycle plant fitted to that corner's block runs, with the skew and tap errors of the same bench's skew run, from all sixteen start codes and 32 start phases each |
| model against transistors | `loop` | the response to a reference phase step on transistors against the model's, row `model_agreement` |
| logic around the plant | `logic` | twelve self-checking cases around the plant with typical figures, and the reset test |

The model's comparator is not yet the transistors'. The plant takes the window from the
ladder's operating point (+-150 mV at 1.8 V), not from the latches' decision levels, and the aux
held amplitude as the main sampler's track gain times the band amplitude, not from the aux
sampler. Only the skew and the tap errors are measured at the model's own corner. The aux bench
shows why this matters (schematic, third CI run). At tt the reads switch
about 20 mV away from the staircase's thresholds, and 8 codes come out wrong, yet the design
review of the corners run decoded that run's 3.1, 3.2 and 3.3 GHz patterns by the landed table as
i = -1, 0 and +1, which is right. At ss every tap read zero at both 3.1 and 3.3 GHz (the 32 wrong
codes). The decoder table maps a pattern with no high and no low code to i = 0, so on
transistors a false lock at 3.1 or 3.3 GHz at ss would end in cal_done at the wrong frequency.
At ff neither latch switches on the staircase, so the aux bench stops there with no figure. This
holds until the window comparator
and the aux sampler are rebuilt (pending rows `aux_wrong_codes`, `comparator_thresholds`,
`model_comparator_inputs` and `aux_decoded`).

With the measured skew the model now misses calibration at ss: the skew run gives -74.7 ps
there, against the +-26 ps that the decoder table holds, and start codes 0 to 5 end in cal_fail
(rows `acquisition` and `false_locks`, pending). The same ss plant with the budget's +26 ps locked
from every start within 11.2 us, so the miss comes from the measured skew alone.

## Using it

Two commands do all the set-up on a fresh machine with the kit under `PDK_ROOT`:

| Command | What it does |
|---|---|
| `make loop [CORNER=tt]` | the `loop` and `settle` benches at one corner (tt, ss or ff) |
| `make check` | the tests: `make layout`, pytest, then `signoff run` on every configuration in `signoff/`, then the pending list |

| Other target | What it does |
|---|---|
| `make model CORNER=ff` | fits the model to that corner's block runs and prints bandwidth, phase margin, jitter and acquisition time; writes `doc/img/phase_noise_CORNER.png` |
| `make sim BENCH=vco CORNER=ss` | one bench at one corner |
| `make layout` | draws sspd in Magic, runs both DRC decks, extraction and netgen LVS, prints the area and redraws `doc/img/sspd_layout.png`; fails with the count and first items of any DRC error or mismatch |
| `make logic` | the logic bench |
| `make crossings` | the vco, vco start, divider, dll, detector and refbuf benches at slow-cold, fast-hot at 1.71 V and passives against transistors (`crossings/crossings.toml`), outside CI |
| `make afc-table N=32 RANGE=0.05` | applies the sampler-count criterion and writes decoder tables for both edge polarities under `build/afc/` |
| `make rtl` | compiles the logic for ngspice's d_cosim |

## Sign-off

The project needs the machine's `signoff` command, which runs the benches at the typical, slow
and fast corners of process, supply and temperature and holds each figure to the
specification's limits (copies of the locked limits are in `signoff/leanlock.limits.toml` and
`signoff/sspd.limits.toml`). For the drawn detector it also requires zero DRC errors and an LVS
match. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, the list of rows, cells and faults not
yet met or built, each with its reason; `make check` prints it.

### Run time

CI's budget is 12,000 s of CPU for every bench and fault together, and at most 25 minutes a bench
a corner, so that a 2-core machine still finishes within two hours. Neither is met (pending row
`ci_budget`, attempt records `doc/attempts/cpu_budget-1.md` and `cpu_budget-2.md`). The table
gives CPU seconds by bench and corner from the eighth CI run (clean clone, empty HOME, started at
04:07 on 23 December on commit 7a35b02, an 8-core AMD EPYC machine, nine signoff jobs), which
took 3,757 s of wall time in all. Each command bench prints its own CPU (`loop_cpu_s`,
`settle_cpu_s`, the model bench's closing line, the aux bench's `cpu_minutes`), and each deck
bench prints `cpu_s`, read by `meas.cpu` from the ngspice process's own counters at the deck's
end. Wall times are from the first and last file of each run folder.

| Bench | tt | ss | ff | Wall time a corner | Time-out |
|---|---|---|---|---|---|
| settle | 1,397 | 1,391 | 1,582 | 26.7 to 29.8 minutes | 120 minutes |
| loop | 1,356 | 1,306 | 1,457 | 25.3 to 28.0 minutes | 120 minutes |
| dll | 746 | 788 | 851 | 13.3 to 14.8 minutes | 120 minutes |
| aux | 860 | 816 | about 1,030 (wall time: the bench stops at ff before it prints its CPU) | 15.2 to 17.2 minutes | 120 minutes |
| model, with its skew run | 853 | 883 | 935 | 11.6 to 12.3 minutes (two threads for about half of it) | 90 minutes |
| detector (leanlock) | 401 | 398 | 407 | 9.8 to 10.0 minutes | 60 minutes |
| detector (sspd, kind analog) | 348 | 348 | 382 | about 6 minutes | 60 minutes |
| vco | 179 | 184, and 161 at 1.71 V and -40 C (oscillation_crossings) | 186 | 3.0 to 5.0 minutes | 30 minutes |
| vco start | 46 | 45, and 39 at 1.71 V and -40 C (oscillation_start_crossings) | 41 | under a minute | 30 minutes |
| divider, 10 mismatch samples and quadrature_crossings | | 340 in all | | under a minute a run | 30 minutes |
| refbuf | 17 | 17 | 16 | under a minute | 30 minutes |
| logic, no corners | about 6 (wall time) | | | 6 seconds | 30 minutes |

The benches above come to about 18,700 s of CPU, the sspd configuration's detector runs to
1,078 s and the planted faults to about 3,270 s more (the bank fault's vco runs 546 s, the filter
fault's model runs 2,710 s), some 23,000 s against the budget of 12,000. The settle bench took 27
to 30 minutes a corner and the loop bench 25 to 28, over the 25-minute limit. Every time-out is at
least twice its bench's wall time. The seventh CI run, on the same machine an hour earlier with
the same circuits (commit 2c1b995), took about 20,700 s and 3,347 s of wall time, so the figures
move with the machine's state by a tenth or more. The fourth CI run, on another 8-core machine of
the same kind, took 2.1 to 2.6 times the seventh run's CPU. The eighth CI run caught all four
planted faults (three in leanlock, the layout fault in sspd by LVS), and both configurations ended
SIGNOFF OPEN.

Every run keeps its own single thread. Signoff shares its jobs among the planted faults of a
configuration, and `make check` runs one job a core and one more (`SIGNOFF_JOBS`, nine on eight
cores), so the filter fault reruns the model bench's three corners at once. The model bench runs
its DLL line search and skew run in a thread beside the oscillator runs, so it takes two cores
for about half its wall time.

## Layout of the project

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, and the top level `leanlock` |
| `layout/` | the Magic Tcl scripts that draw sspd, and the script that draws its picture |
| `benches/` | ngspice decks and bench scripts (loop, settle, model, aux, logic) |
| `rtl/` | `leanlock_ctrl`, the generated decoder table package and the d_cosim wrapper |
| `model/` | the phase-domain model, the per-cycle acquisition plant, the decoder table generator |
| `meas/` | measurement scripts used by the benches |
| `tests/` | pytest tests, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |
| `signoff/` | the configurations (`leanlock.toml` for the PLL, `sspd.toml` for the drawn detector), the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings that CI does not run |
| `doc/` | block interfaces, design review table, design failures, crossings, attempts at missed limits |

Tools used: ngspice 45 with d_cosim and Icarus Verilog 13, Magic, netgen and KLayout (with its
Python module) for the drawn block, Python 3 with NumPy, SciPy, matplotlib, pytest and cocotb
(installed by `.ci/run` into `build/venv`), and `signoff`.
