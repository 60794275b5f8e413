# Design failures

Each entry gives what failed, the cause and the fix. Figures are from schematic runs unless
stated otherwise.

## Oscillator

- **Starved reference.** The first swing reference (an nfet and a pfet diode in series) had no
  headroom, because the pfet threshold is about 1 V, and the buffer current came out 10 % off.
  It now uses wide pfets with an amplifier driving a pfet reference device, within 9 mV.
- **Sampler buffer common mode.** It sat at 1.06 V, above the 0.8 to 1.0 V window of the track
  switches. A common-mode drop resistor brings it to 0.86 to 0.95 V.
- **Slow control settling in the bench.** A 6 kohm vctrl source with 2.2 pF settled in about
  13 ns and moved the frequency 1 to 3 MHz inside the measuring window. The bench drives vctrl
  through 1 kohm.
- **Decaying ring read as oscillation.** With ibias missing, the ring from the initial kick
  still crossed zero and passed the frequency measurement. The bench now also requires a tank
  amplitude above 0.1 V.
- **Bent tuning curve (open).** With the varactor gate on the tank and its body at vss, the
  device inverts only near the tank peaks, so most of the tuning happens between 0.35 and about
  1.0 V. The local gain at 3.2 GHz is 95 to 270 MHz/V depending on the code, against the plan's
  130 MHz/V. Not fixed yet; an AC-coupled varactor gate with its own bias is the likely fix.
  On the five-point vco bench the present oscillator's gain at 3.2 GHz runs from 66 to
  280 MHz/V at tt (spread 4.24) and 119 to 271 MHz/V at fast_hot_low, and vctrl carries 52 mV
  peak to peak (schematic, `signoff sim` vco bench). We built the fix in a scratch copy: gates
  AC-coupled through MIM, two slices biased at 3/5 vdd and at vdd, and the varactor sources fed
  through 2 kohm to a node decoupled with 1 pF. The larger of the two candidates keeps the gain at
  3.2 GHz within a 1.54 spread at tt, ss and ff (110 to 170 MHz/V), meets 110 MHz of fine range
  at every corner and crossing, and keeps vctrl within 3.9 mV. It was not taken in, because its
  fine range at fast_hot_low (149 MHz) and slow_low_passives (147 MHz) is below the present 173
  and 152 MHz, which come from gains above the plan's window. At slow_cold the top vctrl step
  stays near 40 MHz/V, since the high slice cannot be biased above vdd. Runs and figures are in
  the record vco_tuning_curve, attempt 1.
- **Two-slice oscillator drifting after its start.** The AC-coupled two-slice oscillator went
  into the tree, and the whole-deck lock run then lost lock at every corner (tt 112.8, ss 133.7,
  ff 135.3 degrees). Run alone from its operating point at code 6 and a fixed vctrl, it rose from
  3.127 to 3.143 GHz over the first 150 ns, because the gate bias of each slice settles through
  42 kohm into its coupling capacitor, while the single-slice oscillator settled within about
  60 ns. The single-slice oscillator is back in until the bias settles faster (record
  vco_tuning_curve, attempt 2).
- **Start common mode pushed onto the varactor gates.** The drift above came mostly from the
  benches' start. The tank was started at 1.0 and 0.8 V (0.9 V common mode) while it runs near
  0.64 vdd, so the coupling capacitors carried a 0.24 V step onto the gates, which then leaked
  away through 42 kohm and the 95 kohm ladder in about 80 ns. Started at its running common mode,
  the same oscillator stayed within 0.25 MHz from 20 ns on. A candidate with 1.35 and 4.9 kohm
  ladder and gate resistors clears such charge within about 10 ns, and with the tank started at
  0.64 vdd plus and minus 0.1 V it stays within 0.9 MHz from 20 ns on at tt, ss and ff (record
  vco_tuning_curve, attempt 3).
- **Kick-based flicker estimate read the start drift.** The model bench's charge kicks begin
  10 ns after its start at 1.0 and 0.8 V. With the two-slice oscillator still drifting there, the
  mean of the impulse sensitivity came out at -1.85e11 rad/C at tt and the jitter estimate at
  1.85 ps. The same kick deck started at the running common mode gave a mean of 2.3e9 rad/C and a
  clean sinusoid (scratch run, schematic).
- **Straight curve slowed the band search.** With attempt 2's slice sizes (110 to 180 MHz/V at
  3.2 GHz) the acquisition run at ss took 30.2 us against 14.3 us with the single-slice
  oscillator, with sweeps that passed the 2.9 GHz harmonic and ran out. Swapping only the tuning
  curves between the two parameter sets moved the time with the curves. With both slices 1.27
  times larger the runs took 18.0 us at ss and 18.7 us at tt (model bench's start moved to the
  running common mode, scratch copy).
- **Whole-deck start off by about 1 MHz at ff (open).** The loop bench's oscillator search still
  starts the tank at 1.0 and 0.8 V and reads the two-slice oscillator about 20 MHz low, so the
  probe pulled the start down 120 mV with the search's gain. The residual left the run at ff
  ramping 1.4 to 3.5 degrees a cycle and the held voltage at 181 mV, over the 150 mV row, so the
  candidate was not taken in and the single-slice oscillator stays.
- **Flat tuning curve, band search walking one code at a time (open).** Sizing the two slices
  16 and 15 fingers made the gain at 3.2 GHz flat (175 to 188 MHz/V at ff), and the model's ff
  bandwidth fell to 4.06 MHz, but the acquisition run then took 24.8 us at tt and 29.2 us at ff.
  Scaled to 11 and 10 fingers (88 to 151 MHz/V) it took 36.1 us at tt, with two cal_fail
  starts, and 51.6 us at ss. The slow starts move up one code after another, which the logic
  does after a sweep with no stop or a pull-in that does not lock (3.1 us a code at tt, less
  than a full sweep). The pull-in rule counts on a higher gain lower on the next code's curve,
  which the single-slice oscillator has (255 to 287 MHz/V near the bottom of vctrl at tt, and
  11 to 14 us of acquisition) and a flat curve does not.
  Neither candidate was taken in (records bandwidth, attempts 2 and 3).
- **Held slope read from eight phases.** The model bench's sampler run puts the oscillator
  12.5 MHz above 3.2 GHz, so its 24 samples fall on eight phases, three at a time. At ff the held
  curve is flat near plus and minus 243 mV and steep at the crossing, and the three-harmonic fit
  gave 369, 382 and 406 mV/rad for oscillators whose buffer swing differed by under 0.2 %. The
  406 mV/rad run stopped on the track gain check (1.277 against at most 1.2), and so did the ff
  run with the main hold on tap0 (1.208). The sampler run now sits 13.75 MHz above 3.2 GHz, so
  the 24 samples fall on 24 phases, and the same ff tree read 356 mV/rad, a track gain of 1.092
  (model bench, schematic, run build/work/lead/m_ff).
- **Low codes stop at slow-cold.** The vco bench fed an ideal 20 uA, while the bias cell gives
  13.4 uA at ss, 1.71 V and -40 C with high passives (its constant-gm current falls with the
  higher mobility of the cold die and with the high resistor corner). With the bias cell feeding
  the bench, 17 of its 80 runs lost their swing there: codes 0 to 2 at every control voltage and
  code 3 at the two lowest (vco bench, schematic, signoff sim of 22 December). Cause: at that
  corner a pfet and a standard nfet threshold in series use up the supply. At rest the tank sits
  at 0.79 V, 0.92 V below the supply, and the tail is at 14 to 25 mV, so the oscillator draws 0.71
  to 0.76 mA for any ibias from 10 to 30 uA. Code 0 then did not start from a 1 fC kick at its
  operating point even with an ideal 20 or 30 uA (scratch deck, signoff sim of 23 December), so a
  larger bias current would only have hidden the fault behind the bench's 0.2 V kick. Fix: a third
  of the pair (four fingers of twelve a side) is nfet_01v8_lvt, and the fixed tank capacitors went
  from 25.5 to 25.47 um to take back the bands' shift of about 3 MHz. An all-low-threshold pair
  shifted the bands by up to 8 MHz, unevenly across corners, which broke model rows through the
  bent tuning curve (oscillation_crossings attempts 1 to 4). A first trim to 25.45 um left the ss
  bands 1.5 MHz high, which moved the settle bench's code choice at ss, a near tie between bands
  11 and 12, to band 11 on its flat top, where settle_phase missed (4.26 degrees); at 25.47 um
  codes 10 to 15 at ss are back within 0.5 MHz (attempt 5). The new vco start bench checks that
  codes 0 and 15 start from rest after a 1 fC kick, at every corner and at slow-cold.

## Divider

- **Edge skipped by the bench.** At ss the divider read 1.28 GHz because a measurement started
  1 ps before a crossing. The bench now starts 50 ps clear and takes the period from the first
  crossing.
- **Latch offsets pulling the timing.** A hold pair of W = 8 was too weak for full switching,
  giving about 4.7 degrees of quadrature error. The hold pair is W = 16.
- **Converter bias not settled.** A 30 kohm converter feedback had not settled by 8 ns, leaving
  0.37 degrees. It is 10 kohm now, and the start-up kick is 100 mV.
- **Mismatch in small first stages.** Small self-biased or OTA converter stages ran at low
  overdrive on slow edges and gave 5 to 28 degrees under mismatch. One large self-biased inverter
  drives the output stage directly now.
- **CK sharing a stage.** CK shared a stage whose loads differed between the I and Q sides,
  giving 0.76 degrees. CK is tapped off the DQS outputs, with dummy inputs on the Q side.
- **Converters in subthreshold at slow-cold.** The crossings run at ss, 1.71 V and -40 C with
  high passives gave 1.38 to 5.13 degrees, 5 of 10 samples over 3 (schematic,
  `signoff sim crossings/crossings.toml divider --corner slow_cold --samples 10`). The bench was
  not at fault. It took the same rising edges in every sample, and the 0.7 ns spread of t0 in the
  log only spans the four measured periods of each run, while the start moved by 7 ps between
  samples. At that corner the nfet_01v8 and pfet_01v8 thresholds at L = 0.15 are 0.79 and 0.93 V,
  which together reach the supply, so the self-biased converters sat in subthreshold at their
  bias point. Their outputs rose only to 1.49 V, and their timing followed the latch swing and
  their own thresholds. A 5 mV step on one latch tail, without mismatch, moved a spacing by
  4.3 degrees against 0.8 at tt, nearly all of it after the latch. The converter pfet is now
  pfet_01v8_lvt at L = 0.35, whose trip point stays near half supply at every corner. That change
  alone gave 0.76 to 3.65 degrees at slow-cold. The remaining error came mostly from the clock
  pairs, the converter nfets and the driver pfets, so those were given area (clock pairs
  W = 40 and L = 0.2 behind 0.5 pF coupling, converter nfet L = 0.3, driver pfet pfet_01v8_lvt),
  along with the tails, loads and data pairs. The clock re-bias is 3.9 kohm so that the larger
  coupling settles by 8 ns. Larger clock pairs (W = 64, L = 0.25 behind 1 pF) gave 2.68 degrees
  at slow-cold but loaded each divider input with about 100 fF, so they were not kept. The
  input is now about 56 fF a side at tt (small signal), against 22 fF before and the 55 fF
  that the loop benches assume. Divider power at tt went from 12.2 to 14.0 mW, on its budget.
  After the change the schematic runs (10 samples each, `--samples 10 -j 1`) gave tt 2.11,
  ss 1.92 and ff 1.77 degrees, and at the crossings slow_cold 2.92, fast_hot_low 2.10,
  slow_low_passives 2.25 and fast_high_passives 1.79 degrees. The row quadrature_crossings keeps
  ss and ff at 1.71 V, -40 and 125 C in CI. Slow-cold is the closest to the limit.

- **Bench clock stronger than the oscillator's.** The divider bench drove its clock from 100 ohm a
  side, while the oscillator's divider buffer has kit resistor loads of about 850 ohm. The bench
  now copies those loads and steers the buffer's 0.56 mA tail between them as a sine. The worst
  quadrature error went from 2.11, 1.92 and 1.77 degrees to 2.44, 2.00 and 2.71 at tt, ss and ff
  (divider bench, schematic, 10 mismatch samples), still inside 3.

- **Latch swing followed the bias cell's current.** The latch tails were 30 times ibias, and the
  bias cell gives 13.4 uA at slow-cold against 19.9 at tt, so the swing there fell from 0.73 to
  0.58 V and the worst of 10 samples read 3.12 degrees (divider bench with the bias cell feeding
  it, schematic, 22 December). The bench had fed an ideal 20 uA. The tails now mirror a swing
  reference inside the divider, vdd/4 held across a res_high_po as wide as the loads, so the swing
  follows the supply and a resistor ratio (0.76 V at tt, 0.77 V at slow-cold). Set for 600 uA of
  tail at tt, slow-cold still read 3.01 degrees, and larger tails gained little (2.94 at about
  660 uA), so the reference is set for 640 uA. The same bench now gives 1.97, 2.53 and 1.98
  degrees at tt, ss and ff and 2.96 at slow-cold, the closest to the limit. The reference sits
  after the ring in the netlist, because placing it first changed every ring device's mismatch
  draw and made the before and after figures incomparable.

## Logic and tables

- **Ambiguous decoder table.** Over the plan's spread (skew +-30 ps, tap error +-12 ps,
  255 to 345 mV, thresholds +-150 +-15 mV), the i = +4 samples near +-90 degrees can all fall
  inside the zero window, and a pattern with no high code reads as true lock. The shipped table
  holds the skew to +-26 ps, where the generator finds no ambiguity. The skew bench that must hold
  that budget is not built yet.
- **Double clocking through the bridge.** An adc_bridge with a gap between its two thresholds
  outputs X on every clock edge, and Icarus counted 0 to X to 1 as two rising edges, so the logic
  ran at twice the rate. Both thresholds are vdd/2.
- **Lock reported at the half harmonic.** At 3.15 GHz the loop parks with its samples on
  alternate zero crossings, so lock_threshold zero codes arrive and `locked` rose before the read.
  The read itself could also pass: with the taps eight cycles apart, every tap sat on the same
  side of the sine, and that one-sided pattern decodes as true lock. `locked` now rises only
  when a read decodes i = 0 (or at once under bank override), and the taps are read nine cycles
  apart (ARM_WAIT 5), so neighbouring taps at a half harmonic show opposite codes. The logic
  bench parks the plant at 3.15 and 3.175 GHz from a cold and a warm start.
- **Pull-in cut short at lock_threshold 255.** Around the plant (logic bench, typical figures)
  calibration from codes 4 and 12 ended in cal_fail: the pull-in limit counted from the sweep
  stop, so a loop that locked late never finished its 255 zero codes. The limit now lets a run of
  zero codes under way finish.
- **Loop held at the floor of the control range.** Where a band's floor sits on the harmonic,
  the loop pulls vctrl against the bottom and the phase stands still, so every resumed sweep
  stopped again at once (54 to 77 us in a model run with a band floor on 3.2 GHz). A sweep that
  resumes after a failed pull-in now ignores stops for 32 cycles.
- **DLL wait shorter than the DLL.** The wait was 32 cycles while the DLL took 46 at tt. It is 128
  cycles, against the dll row's limit of 96 at every corner.
- **Sweep stopping past the harmonic.** Around the plant with the typical figures typed into the
  logic bench, 9 of 512 calibrations (every code, 32 phases) took over 20 us, worst 37.0 us. At
  full rate (about 0.6 MHz a cycle) the six-code stop came 4 to 9 MHz past the harmonic, and from
  there the gear often failed to pull in within 2 us, so each miss cost a sweep to the band top.
  Once three equal codes show the beat has slowed, the sweep current now flows one cycle in four.
  With that, all 512 runs end in true lock within 9.5 us. Runs with the README's ss and ff block
  figures in place of tt end within 15.6 and 11.2 us. These are model runs of the RTL around the
  plant with the plan's filter and straight tuning curves, not the fitted model.
- **Slow sweep dropped at every break of a run.** Around the fitted plant at tt with the clipped
  pump, the sweep went back to its full rate (about 1.2 MHz a cycle at 280 MHz/V) whenever a run
  of equal codes broke, which near the harmonic is every two or three cycles. It crossed 3.3 GHz
  and stopped 9 to 11 MHz past it, where the acquisition gear never pulled in. The slow rate now
  holds until two opposite codes follow each other, a beat above about 17 MHz.
- **Pull-in parked where the curve flattens.** The tuning curve falls from about 280 MHz/V at
  0.35 V to under 20 MHz/V above 1.2 V. A decode that put 3.2 GHz at 0.92 V on code 6 (about
  60 MHz/V) left the loop parked 0.5 to 6 MHz above the harmonic after each pull-in, and each
  resumed sweep moved it further up. A failed pull-in from a sweep stop now moves the code up one
  and presets. Worst acquisition at tt went from 27.49 to 14.07 us with both changes (model
  bench, build/work/acq/main_model_tt).

## Loop bench

- **Whole transistor deck too slow.** The top level flattens to 9,196 equations and took 38 ms a
  time point at tt, so the settling run (about 260 reference cycles at 50 points an oscillator
  period) would take about five hours a corner. The bench uses the two-run form: a settling run
  with the oscillator and divider fitted to behavioural models and the DLL and aux as a Verilog
  stand-in, then twelve cycles of the whole transistor deck started in lock.
- **Secant search on a bent curve.** The secant search for the 3.2 GHz control voltage stalled
  8 MHz off on the bent tuning curve. It is a bisection limited to seven steps.
- **Trap warping in the behavioural oscillator.** An integrator-pair oscillator ran 0.13 % slow
  at 50 points a period, so its fitted frequency depended on the time step. The phase is now
  integrated as a node voltage, which trap integrates exactly.
- **Buffer loading read as wander.** The sampler buffer's crossings move by about 15 ps while the
  150 fF track capacitors hang on it, which read as 20 degrees of wander on a locked loop. Lock
  is judged on the oscillator's tank or the divider buffer and on the outputs.
- **Kit library expansion.** Including the whole standard-cell library cost 70 s of subcircuit
  expansion a run. The bench takes only the cells the top level adds.
- **Slope read from one time point.** The transistor run's start phase depends on which crossing
  the settling loop holds, taken from the buffer's slope 2 ps either side of the sampling
  instant. Both reads could fall on the same stored point, so at ss the falling crossing was
  chosen and the run started off lock (lock_corners missed at ss and ff, tt met). The start is
  now placed from a probe run of the whole deck: each sample's phase is read from the held
  node's own tracked sinusoid and the held voltage, so no slope is read at a point.
- **Logic outputs at reset in a short transistor run.** Through the logic, the band stayed at the
  reset start code for the whole twelve-cycle run, because warm_start applies only after the
  32-cycle DLL wait, and the oscillator ran 55 MHz off. The transistor run holds the logic's
  lock-state levels instead.
- **Bias cell against an ideal 20 uA.** The oscillator search first used an ideal 20 uA bias and
  found a control voltage 4.5 MHz off what the whole deck needed. The search uses the bias cell.
- **Charge leak with bypass.** With `.options bypass=1` the varactors drew 2.5 to 8 uA of DC out of
  vctrl depending on the time step (0.13 to 0.36 uA without it, the tail of the tank's start),
  because skipped device evaluations break charge conservation on a high-impedance node. In the
  whole deck vctrl fell 170 mV in 40 ns, which no pump in lock can follow, and the oscillator run
  read its 3.2 GHz point 10 mV off through its 1 kohm source. The loop and settle benches run
  without bypass.
- **DLL started armed with nothing to pair.** Set armed at the start, the DLL's detector saw the
  first tap0 edge with no tap16 before it and pumped for a whole period, so vctl swung between
  0.8 and 1.6 V every cycle and the sampling instant, which now rides on tap0, moved with it.
  The runs start with the slow flip-flop set, as if tap16 had just arrived. The short pulse up to
  the first tap0 still moves vctl (18 to 78 mV at tt over the DLL's revisions), which the probe
  measures and the transistor run subtracts from the start.
- **Start kick on vctrl.** The tank's start moves charge from the varactors onto vctrl, about
  19 mV at tt, which then relaxes into vc1 over about 26 ns and moved the phase by about 15
  degrees inside the run. The probe measures the kick and the transistor run starts vctrl that
  much below vc1. At ff the tank starts slower and the kick built to 30 mV over 4 ns, which a
  reading in the first nanosecond missed, so the probe takes the largest 1 ns mean over 8 ns.
- **Detector slope read on a fast walk.** The reference step run first took the held slope from
  samples walking 108 degrees a cycle, fitted with three harmonics: 177 mV/rad at tt, against
  227 mV/rad from samples walking 4 degrees a cycle across the zero. Each hold keeps part of the
  previous sample, so a fast walk reads the slope low, and the model built on it missed the
  transistor step response by 13.7 % at tt. The slope and the pump's charge per held volt now come
  from the slow walk, and the model then misses by 1.6 % (step comparison run on its own at tt,
  schematic, build/work/agree/scratch). The model bench walks 45 degrees a cycle, where the same
  carry-over reads its slope low by a smaller amount, which was not measured.
- **Step times in PWL sources.** A phase step of 3.5 ps on edges 200 ns into the run needs more
  than the six digits the loop decks write; at six digits the edges land on 0.1 ps, a few percent
  of the step. The step run writes its sources with ten.
- **Settling phase read from a disturbed fit.** The settling bench read each sample's phase
  from a sinusoid fitted to the tracked voltage over the two periods before the hold. When the
  logic switched the comparator to the aux sampler, and again at the first tap capture, that fit
  moved by 2 to 4 degrees while the oscillator's phase at the hold and the held voltage did not,
  so the clean-clone spreads of 3.21 degrees at tt and 4.57 at ff read 4.44 and 6.78 on the
  oscillator's phase node. The settled figures now read the behavioural oscillator's phase node.
- **Gear dropped in the middle of the pull-in.** With lock_threshold 16 the gear dropped 17
  cycles into a 30-degree pull-in, with vc1 1.5 to 2.9 mV below its lock value, and the normal
  gear integrates four times slower, so the phase walked 8 to 13 degrees after the drop. The
  logic now holds the acquisition gear 16 cycles after lock (GEAR_HOLD). The tail of the filter
  zero still moves the phase 0.23 degrees a cycle after the drop at tt (settle_phase attempt 2).
- **Bypass charge at each gear change.** The bypass switches left a vc1 step of -0.84 mV when the
  gear rose and +0.73 mV when it dropped (filter alone, tt). Dummies on vc1 gated in antiphase
  take the charge back. Dummies on mid as well made the kick on vctrl five times larger, because
  they switch while the bypass pfet still holds mid and their charge then reaches vctrl.
- **Second probe on the first probe's phase.** With the DLL started settled, the first probe at
  ss sampled 27 degrees from the held zero, so the second probe, aimed at 30 degrees, sampled
  within 2 degrees of it and the sampler's lag could not be fitted. The second probe now aims at
  -30 degrees when the first lands within 30 degrees of the start target.

- **Settle runs voided by their time-out.** With the fifty-cycle run and the DLL pre-run, the
  settle bench at tt and ff did not finish inside its 35-minute wall-time limit while six other
  runs shared the machine (runs build/work/lead/int/settle_tt and settle_ff, on commit 2e17ad5's
  tree), so those runs gave no figure at all. The loop and settle benches now have a 60-minute
  time-out, and in the clean-clone CI run of 21 December the settle bench finished at every
  corner (2,051 to 2,765 s of CPU). Its CPU time is still over the 35-minute aim at tt and ff.
- **Gear hold shorter than the filter zero's tail.** With the gear held 16 cycles after lock, vc1
  was still about 2 mV below its lock value at the drop at tt, because the acquisition gear's
  zero takes about 20 reference cycles, and the phase then walked 0.3 degrees a cycle in the
  normal gear. The logic now holds the gear 24 cycles and the settling run lasts 58 cycles. The
  drop itself still leaves charge on vctrl that advances the phase by about 1.5 degrees at tt
  and 2.6 at ss (settle_phase attempt 3).
- **Bypass in the settling run.** With `.options bypass=1` the settling run took 14 % less time,
  but in the normal gear vc1 fell behind the run without bypass by about 7 uV a cycle and the
  settled spread at tt rose from 3.11 to 3.34 degrees (runs build/work/settle3/run_tree_b and
  run_tree, hold of 16). On the DLL pre-run bypass moved the control by 0.27 mV and the line
  errors by up to 2 ps. Only the settle bench's two probe runs use it.

- **Oscillator settling read as the loop's equilibrium.** Kicked from rest with 0.2 V across
  the tank, the oscillator overshot to 1.5 times its amplitude and its buffers' common-mode nodes
  settled over some 40 ns, which raised its frequency by about 2 MHz at a fixed vctrl (oscillator
  alone at tt). The first probe read 3.2 GHz while this was still going on, so the transistor runs
  of attempt 5 started vc1 1.3 to 2.6 mV off the settled lock voltage, and the loop spent the run
  pulling that in (lock_corners missed at ss and ff). The oscillator now runs alone first, every
  whole-deck run starts from its settled node voltages with the coil carrying the settled peak
  current, and vc1 comes from the second probe near lock (lock_corners attempt 6).

- **A 200-step rerun started from a 50-step lock.** The tt transistor run, rerun at 200 steps an
  oscillator period from the same start, sampled 15 degrees off at its first hold and pulled in
  for the whole twelve cycles (held voltage up to 180 mV, vctrl down 17.6 mV), so it gave no
  lock figure (schematic, build/work/step200). The trapezoidal rule slows a 50-step oscillator by
  about 0.13 %, about 4 MHz at 3.2 GHz, and the start, placed by 50-step probes, carries that
  offset. A run at another step must have its start placed by probes at the same step. Listed as
  pending (loop_timing_step).

## DLL

- **Integrator pump rang.** A variant that pumped into a virtual ground held at mid-supply by
  an integrator amplifier overshot the line by 765 ps after the start-up slew and stayed within
  10 ps only after about 90 reference cycles at tt (dll bench), against 46 cycles for the plain
  pump into the loop capacitor. The amplifier's 10 uA tail is below the 20 uA pump current,
  which is the likely cause. The plain pump is kept.
- **tap0 heavier than the other taps.** With the refbuf replica inverter on tap0 and the aux
  inputs on every tap, taps 1 to 15 came 13 to 20 ps early against tap0 at tt (tap error 19.8 ps,
  limit 12). Every tap now carries a dummy capacitor for the difference, and tap16's dummy
  matches tap0's outside load; the worst tap error at tt is then 7.5 ps.
- **PFD balance moved by tap loads.** The flip-flops were clocked by tap0 and tap16 directly, so
  the clock edge shape set their balance, and equalising the tap loads moved the locked line
  error from -0.9 to +10 ps. Both clocks now go through equal buffers.
- **PFD offset over the corners.** With equal PFD clocks the line settled 7 to 23 ps long at
  tt, in a slow swing, but locked at ss and ff. A dummy inverter on the slow clock locked tt
  (-2.6 ps) but left the line 14 to 18 ps short at ss and ff. Most of that movement came from
  the bench's 50 ps step (below). The inverter is out, and tap16 carries copies of tap0's outside
  gates instead of a capacitor, so the two PFD clocks match at every corner.
- **Tap error read from a counting vector.** `vector(16)` holds 0 to 15, not zeros, so the
  worst-tap search kept the index wherever the error was smaller and printed 15 ps. The
  vectors start at zero now.
- **Whole aux block in the bench.** Instantiating aux on the taps took the dll bench past
  15 minutes at tt. The bench loads the taps with the input capacitance of the aux and refbuf
  tap cells, measured on the kit cells at the start of the same run.
- **ngspice control traps.** `e` is a constant in the control language, so a vector named `e`
  printed nothing; and a vector made after one `tran` is gone after the next, so results that
  must outlive a run are made before the first one and written by index.
- **Line error set by the time step.** ngspice's charge tolerance (chgtol, 1e-14 C by default)
  is far above the few fC on the detector and pump nodes, so the step limit alone sets their
  accuracy. With the tap0 load back, the same DLL at tt read a line error alternating between
  -2 and +14 ps at a 50 ps step, -1.5 ps at 20 ps, -7.7 ps at 10 ps and -8.7 ps at 5 ps (dll
  bench, schematic). The cycle-to-cycle alternation at ss and ff in the earlier attempts and
  the slow-clock trim sized from them came from the 50 ps step. The bench now steps at most
  10 ps. A tighter chgtol (1e-16) at 50 ps read the same -8.8 ps but ran past 15 minutes at ff.
- **nfet source switches.** Steering the source with nfets through the sink's own inverter
  chain, so both pulses pass equal gates, set the line 25.8 ps short at tt: the channel charge
  of both nfets now moves vctl the same way, where the nfet and pfet pair cancel. The
  complementary pair is kept.
- **MIM tap dummies against gate loads.** At ss taps 1 to 15 came about 3 ps late against tap0
  on top of the line error (tap error 12.4 ps, limit 12): their dummies are MIM capacitors,
  11.5 % heavier at the ss corner, while tap0's extra load is gates. The dummies are gate copies
  now (an idle einvp_2 and a buf_2), and tap 1 sits 0.7 ps off at ss (tap error 10.1 ps, dll
  bench, schematic, run build/work/dll4/A_ss).

- **DLL offset at the crossings (open).** At fast_hot_low, slow_low_passives and fast_high_passives
  the line settles steadily +16.8, +15.0 and -10.5 ps off one reference period (positive when
  long), outside the bench's 10 ps lock window, so the dll bench reports no lock there
  (schematic, crossings runs after the CI run of 20 December, and again with the gate-copy tap
  dummies). The offset changes sign between crossings, so it is the
  detector and pump's static offset moving with corner and temperature, not a fixed error that a
  trim could take out. Listed under the crossings row until the detector is mended.
- **Pump offset that follows vctl.** In a scratch deck of the pump alone, with equal detector
  pulses and vctl held, the charge per cycle amounts to +1.6, +6.7 and +18.1 ps of line offset
  at 0.4, 0.89 and 1.2 V at tt (schematic, build/work/dll4/pump). Each vctl switch leads its idle
  switch by one inverter, so a pair is make-before-break as a pulse starts and break-before-make
  as it ends, and the current divides over those intervals by the switches' overdrive against pu
  or pd. Smaller switches left the offset within 2 ps, wider ones or a doubled current made it
  worse, and drives that make both edges alike flattened it over vctl but added a constant 28 to
  45 ps (open, see the fourth dll_tap_error attempt).

## Model

- **Buffer peaks carry the track kicks.** In the sampler run the buffer's peak read 336 to 378 mV
  against 309 mV in the tuning run, because the track switches kick it, which would have put the
  track gain 8 to 20 % low. The held swing is taken against the tuning run's amplitude of the same
  band.
- **Pump current limit.** At a held voltage of 200 mV the pump gives about 3.0 uA against 5.1 uA
  from the small-signal Gm, since the Gm cell runs out of tail current, and the per-cycle plant
  multiplied the held voltage by Gm at any amplitude. The model bench now sweeps the held voltage
  from -500 to +500 mV in both gears (DC, transistors), and the plant takes the pump current from
  that curve. At ss it saturates at about 3 uA in the normal gear and 11 to 12 uA in the
  acquisition gear. The slower pull-in costs acquisition time: 31.86 us at ss and 44.85 us at tt
  with 0 uncorrected starts (model, model bench, runs build/work/plant2/ss and build/work/plant2/tt),
  against 17.42 and 9.94 us before. On the ss run's own parameters with the curve left out the
  acquisition run gives 17.1 us, so the curve, not the new window, makes the difference (open, see
  the acquisition attempts record).
- **Oscillator input in the filter fit.** With the first oscillator on vctrl the filter fit gave
  C2 = 2.85 pF against 2.2 pF of MIM. The oscillator now feeds its varactors through a series
  resistor to a decoupled node, which adds a pole that R with C1 across C2 cannot fit, and the
  fit stopped the bench. The filter is fitted on lpf alone, so the model leaves the oscillator's
  input network out.
- **Held voltage is not a sine.** The sampler run first fitted a sine at a fixed phase step. At
  ss and ff the oscillator drifted 8 MHz during the run and the fit failed; at ff the held curve
  is bent as well (12 % misfit). The held samples are now fitted against the buffer's own phase
  at each sample, with three harmonics, and the detector gain is the slope at the held curve's
  rising zero crossing. At tt that slope is about 25 % above the fundamental's amplitude, since
  the held curve flattens at its peaks.
- **Whole-DLL sweep for its switching point.** Sweeping dll_ref through the whole DLL dragged the
  arming flip-flop's clock through mid-rail, and every DC point needed gmin stepping (no result in
  over two minutes). Taken through the tap buffer as well, the gain was so high that no 1 mV step
  fell inside the linear range, and the input-referred noise read 390 ps of jitter. The noise run
  now drives a copy of the lead-in's starved inverter, biased from the DLL's own vp and vn.
- **Kick outliers and a slow tail in the impulse sensitivity.** Kicks near 2.4 to 2.8 rad after
  the rising crossing gave steps several times the rest, and the step grows with the settling
  time left after the kick, because the bench's 1 kohm control feed lets vctrl recover slowly
  through the varactors. The sensitivity is a Fourier fit that drops the outliers, taken four
  periods after each kick. Its mean sets the oscillator's flicker share, which is the least
  certain term of the jitter estimate.
- **Filter fault stopped the model at ss.** With the filter fault applied, the fitted C2 at ss was
  21.0 pF, and the model's range check (0.1 to 20 pF) stopped the bench, so the fault gave no
  figure there and was not counted as caught. The range was set around the designed 2.2 pF rather
  than around what a filter node can physically hold, and it is now 0.1 to 200 pF like C1's.
- **Aux latches slowed the pump sweeps.** The model bench kept the aux block in the deck of the
  pump's DC sweeps, for its ladder alone. Its latches sent every sweep point into gmin stepping,
  which took 9.5 of the bench's 20 minutes at ff. The ladder now has an operating-point run of
  its own, and the sweeps run in seconds.
- **Trip point sweeps at ff.** The reference buffer's trip point came from a 1 mV sweep over the
  whole supply, and at ff (-40 C) every one of its 1,891 points fell back on gmin stepping, 144 s
  of the bench in the clean-clone CI run; the DLL lead-in's 0.5 mV sweep did the same on 1,391 of
  its points. Both now find the crossing on a 10 mV grid and then sweep only the 30 mV around it on
  the original grid. At ff every figure the bench prints and both noise spectra came out as in
  the CI run, and the reference run took 21 s (model bench on the committed blocks, run
  build/work/citime/private_model_ff); the tt trip points are unchanged as well (run
  build/work/citime/final_model).
- **Model bench time.** In the clean-clone CI run of 21 December the model bench took 445 to
  495 s of CPU a corner. At tt its tuning runs took 157 s, the sampler run 160 s, the DLL line
  runs 68 s, the kicks 48 s, the acquisition run 48 s and the rest 27 s (run
  build/work/model4/base). The DLL line now runs outward from the middle control and stops once
  two runs bracket one reference period, since only those two enter the interpolation (two or
  three runs of five). Each tuning run after a band's first stops just past the 45th crossing it
  measures, and the acquisition run interpolates on plain lists and writes the comparator result
  at once instead of in a read-write phase. Every line the bench prints, apart from its CPU time,
  is as in the CI run at tt, ss and ff (runs build/work/model4/final_tt, final_ss and final_ff).
  Run beside the committed bench at ff, under the same load, it took 381 s against 434 s (runs
  build/work/model4/ab_new_ff and ab_base_ff). The sampler, kick and tuning runs keep 280 s of it,
  and none of them can be shortened without moving a figure, as the next two notes show.
- **Tuning curves read during the start drift (open).** The tuning runs start the tank at 1.0 and
  0.8 V and read it 8 to 16 ns later, while it still settles (see the start common mode under
  Oscillator). Read instead in one swept run after 3 ns at each point, the sixteen bands at tt
  came out up to 6.6 MHz higher and about 3.5 % lower in buffer amplitude, and the jitter estimate
  fell from 0.661 to 0.478 ps with band 6's gain (scratch run, schematic). That run takes about
  half the tuning time but moves the figures, so the per-point runs stay until the start moves to
  the running common mode. The kick run is tied to its start as well: leaving out a single one of
  its 24 kicks moves the mean of the impulse sensitivity, which sets the flicker share, by as much
  as 60 %, so its kick times and lead-in stay.
- **Acquisition time jumps with small changes.** A sampler lead-in of two cycles instead of five
  moved the held slope by 0.4 to 1.0 % and bandwidth, phase margin and jitter by under 0.9 %, but
  the acquisition time at ss went from 11.21 to 12.04 us (tt 13.74 to 13.85 us, ff 10.54 to
  10.53 us), since it is the worst of 512 calibrations (runs build/work/model4/new1_tt, new1_ss and
  new1_ff). The lead-in stays at five cycles.
- **Oscillator runs read from a settled start (open, not taken in).** In a private copy the
  tuning, kick and sampler runs were started from the settled node voltages of a 60 ns pre-run of
  the oscillator alone, as the loop bench does (band 8 at 0.9 V for the tuning runs, leaving the
  switched bank's nodes to each band's operating point, and the lock band at its lock voltage for
  the kick and sampler runs), with each tuning point read over its 10th to 30th rising crossing.
  At six points from band 0 to band 15 at tt that reading came within 0.23 MHz and 0.5 % in
  amplitude of one taken 62 to 69 ns after the old kick, where the old reading was up to 6.6 MHz
  low and 3 to 4 % high (scratch check, schematic). All 24 kicks then fell on the fitted
  sensitivity, and the oscillator's flicker share of the jitter fell from 94 % to 0.4 % at tt.
  The model bench gave bandwidth 4.88/0.99/6.20 MHz, phase margin 55.98/56.07/56.32 deg, jitter
  0.188/0.264/0.365 ps and acquisition 13.57/9.09/9.76 us at tt, ss and ff (model, runs
  build/work/model5/runs/a_tt, a_ss and b_ff), and the filter fault still failed the phase margin
  at tt (16.86 deg). It is not taken in, because at ff the sampler run then sits 9.7 MHz above
  3.2 GHz instead of 17.4 MHz, and its held slope read 386 mV/rad against a tuning amplitude of
  316 mV, a track gain of 1.224, which stops the bench on the model's range check of at most 1.2.
  A passive track-and-hold should not hold more than its input, so we keep the check and treat
  the ff slope as a fit that is still wrong: the held curve at ff is flat near plus and minus
  240 mV, and the three-harmonic fit moves with the walk rate (about 425 mV/rad at 14.2 MHz above
  3.2 GHz in a scratch run). The model bench keeps its old start until the held slope at ff is
  read without that dependence.

## Reference buffer and sampling skew

- **Samplers a tap apart.** The main track window ended at the reference edge while the aux
  sample at tap 0 came after the DLL lead-in and the aux sampler clock, about one tap later.
  The window now ends on tap0 through a copy of the aux tap path (einvp_2 onto a bus, nand2_4),
  and reopens on tap12 alone, so a 45 % duty reference no longer shortens the hold.
- **Replica with the whole aux bus load.** With all 15 idle tri-state outputs on the replica bus
  the skew bench measured +111 ps at tt: the main switch turns off through its bootstrap about
  60 ps after trk_n, while the aux pfets turn off early in the sampler clock's edge and the aux
  sample lies 60 to 80 ps before its inv_8 output crosses mid-rail. The replica bus carries 5 idle
  outputs, which gives -13.1 ps at tt and +15.7 ps at ff but -79.7 ps at ss, because the lighter
  bus saves a gate delay that scales with the corner while the offset it cancels does not. Once
  the sampler was drawn, its clock wiring made the copy's drivers too weak; doubling them (see
  Drawn detector) also met ss.
- **Bootstrap uncharged at the start.** The first skew runs began inside the main track window
  from the operating point, where the bootstrap capacitor had never been charged; the held swing
  was 0.43 of the buffer's. The bench now starts in the main hold.
- **Unloaded gap after the hold.** The antiphase dummy first copied the main bootstrap exactly
  and turned on 0.24 ns after the main switch turned off, and the buffer's crossing before tap 1
  moved 11.5 ps. Its pass and control gates are four times wider, and the gap is 0.11 ns. Its
  turn-on still kicks the buffer about 0.1 ns after the main hold, while the aux switch is
  turning off, so the tap-0 aux sample carries part of the kick (open, see the skew attempts).
- **DLL pumping at the start.** Started from rest with the detector armed, the first tap0 found
  no tap16 edge and the pump ran until one came, moving the control 60 mV. The skew bench starts
  with the previous pulse in flight and places its first reference edge so the two meet.
- **Line search against the skew run.** At the control found by the bench's line search (DLL
  alone, control held), the skew run's line measured 10.012 to 10.027 ns over the corners, which
  puts 1 to 1.7 ps a tap of slope on the tap instants (tap_instant missed, see its attempts
  record). Loading the search's taps with their real inputs closed only part of the gap. The
  rest was the search's start: from rest the first pulse crosses the line about 17 ps faster
  than one that follows another, while the starving bias settles under the line's edges. The
  fine search now starts with a pulse in flight, as the skew run does, and the skew run's line
  is within 1.1 to 4.2 ps of 10 ns.
- **Held swing read as the tracked swing.** The held voltage is about 0.78 of the hold node's
  tracked swing at tt (held gain 177 to 216 mV against 246 mV tracked), so reading the phase as
  the arcsine of held over tracked put a sample at -43 degrees that was at -81. The start is now
  placed in two probes: the first sets vctrl and a rough phase, and the second, started there,
  gives with the first a fit of held = gain sin(tracked phase - lag) over samples 40 degrees or
  more apart. Each sample's phase is its tracked phase less that lag.
- **DLL ringing in the whole deck (open).** Started at the control where the probe's line error
  says it holds still, the DLL's vctl still went from 0.930 to 0.962 V and back to 0.914 V in
  ten cycles at tt, and tap0 moved 49 ps later. The main track window ends on tap0, so the loop
  carried the oscillator about 45 degrees against the reference grid (lock_wander 32.3 degrees)
  while every sample stayed inside the zero window. The settling run shows the same ringing,
  settled by about cycle 30. With the DLL pre-run below, the loop bench's DLL control moved
  -0.06, +1.37 and +0.05 mV at tt, ss and ff (record sampling_skew, attempt 3).
- **Slow integral path in the settling run (open).** After the acquisition gear drops, vc1
  charges through the 12 kohm zero resistor into 33 pF (about 400 ns), and the phase still moved
  0.6 degrees a cycle 150 ns later, so the settling run's last ten samples span 4.9 degrees.
- **locked after the tap read.** The logic now raises locked only after the sixteen-tap read
  decodes true lock, about 150 cycles after the pull-in. The settling bench takes the lock
  detector's decision from the pins instead: the acquisition gear dropping and mode rising.
- **Hold on tap0 follows an unsettled DLL.** With the main track window ending on tap0, the
  whole-deck lock run at tt showed 32.3 degrees of wander: the DLL's control moved 29 mV in the
  twelve cycles and tap0 moved with it, and the main hold with tap0. The replica chain is now
  driven from the restored reference, so the hold ends on the reference edge through the same
  gates, and the skew is back to about one tap (tt -563 ps, record sampling_skew, attempt 2).
  The loop and settle benches now start the DLL from a pre-run of its own (bias, refbuf and tap
  loads, 20 cycles from the bisected control with a pulse in flight), every node of it carried
  into the whole-deck runs, and the hold is on tap0 again (record sampling_skew, attempt 3).
- **Crossing read too strict.** The ff skew run stopped with "no rising crossing within a period
  before" the tap-0 instant: the main switch and the dummy had stretched that buffer cycle to
  325 ps, so the crossing before the instant lay more than 312.5 ps back. The read now accepts
  1.5 spacings, which a missing crossing still exceeds.
- **Buffer kick read a cycle on.** With the hold on tap0 the ff run read tap 13 17 ps off: its
  instant fell just before an on-grid crossing, and the rising crossing a cycle earlier had been
  kicked by the main window opening at tap 12. The buffer's phase is now read from the last
  crossing of either kind, at most half a cycle back, with the falling crossings' duty offset
  removed.
- **Arming flop lost at the skew run's start.** At ss the quadrature run's vctl fell 736 mV in
  4.7 ns: only the slave latch of the arming flip-flop was set, its master came up low and the
  start switch emptied vctl. Both latches are now set.

## Aux sampler and comparator

- **Expected patterns from an assumed delay.** The first aux bench put the 3.1 and 3.3 GHz zero
  crossings 300 ps after the reference edge, taken as the sample delay, and counted all sixteen
  taps wrong once the fitted phase at tap 0 lay more than 90 degrees off. It read 16 of 16 wrong
  at both harmonics whatever the block did. The bench now takes each read's expected code from
  the sine at that read's own measured hold instant, with the held gain and lag measured at
  tap 15 and the thresholds from a staircase, all in the same corner run. With the nand2_4 and
  inv_8 sampler clock the hold is 456 ps after the tap pin at tt (schematic).
- **Held amplitude read with coarse steps.** With a 50 to 100 ps step limit the sampler node got
  three or four time points a 3 GHz period before the hold, so the held values (213 mV in the
  first bench) were numerical. The bench forces a 2 ps step from 250 ps before every hold that it
  reads; the step limit elsewhere does not matter, because tracking overwrites it.
- **Segmented source built in reverse.** The nested time conditions of the bench's segmented sine
  were built from the last segment, so every run kept its first frequency. The reads then all
  held the same 3.2 GHz phase. The conditions now run from the first segment.
- **Charge injection gain and a wide window (open).** At the hold, the 6 um switches inject
  charge that depends on the input level into 5 fF and the latch gates, so a DC differential of
  150 mV is held as 212 mV, and the ladder's 161 mV as 224 mV (tt, schematic, aux bench
  staircase). The replica reference sampler cancels that gain, but the latches add 28 mV of held
  offset, so the input-referred window is about +-181 mV against the specified +-150 mV. A
  161 mV ladder that was meant to take up the latch offset widened it by 11 mV, because the
  offset has the same sign as the ladder; the ladder is back at 150 mV. With the sampler change
  below, the staircase gives +-223 mV held and about +-167 mV input-referred (tt, schematic, aux
  bench). Not fixed in this landing; the row is pending with its attempts records.
- **Held common mode falling with the input's slew (open).** In the reads the comparator stayed
  at zero where the held sample reached +-300 mV. Short decks of the block alone showed that the
  arm synchroniser and result latches worked and the StrongARMs decided zero. A sample taken on
  the sine's slope held a common mode 134 mV below the reference sampler's, so the input pair had
  too little overdrive against the reference pair. The sampler's pfets open first, and the
  standard nfet cut off near 1 V, so the rising side was held early and low. The nfets are now
  low-threshold and the latches follow the held sample (29 wrong codes at tt against 34, aux
  bench, schematic). The held sample still does not follow the sine fitted at tap 15 (at 3.2 GHz
  -164 mV held where -27 mV is expected), and the sampling instant moved 24 ps later, which the
  skew bench has not seen yet.
- **Kit cells under signoff.** The bench's own capture flops were not in the netlist that signoff
  writes (unknown subckt sky130_fd_sc_hd__dfxtp_1). The bench copies the cells it adds from the
  kit's library.
- **Bench run time.** The block flattens to about 5,800 equations and costs 20 to 30 ms a time
  point, and every tap edge adds points, so the bench runs only the tap being read, its
  neighbours and the tap read before it, and four logic cycles a read. It still took 28.6 CPU
  minutes at tt against the 15 aimed at.
- **Fine steps half a period away from the holds.** The read run placed its fine time steps from
  the median of the tap-15 pin times of four characterisation cycles, and with an even count the
  median fell between two cycles, 5 ns off. None of the 48 evaluated holds had fine steps (the
  attempt-2 run stepped 70 to 85 ps across them), so the held values in the reads were numerical.
  Most of the wrong codes of attempts 1 and 2 came from this, and so did the finding that the
  held values did not follow one sine. The delays are now taken per cycle, and the bench fails
  when an evaluated hold lies outside its fine steps. With that, 3.2 GHz read 0 wrong codes of 16
  at tt (aux bench, schematic).
- **Threshold staircase on coarse steps.** The staircase holds had no fine steps either, which
  put the held levels about 15 % high: a DC gain of 1.31 instead of 1.14 and a held reference of
  199 mV instead of 172 mV (tt, short decks of the block alone, 16 phases a harmonic). The
  charge-injection gain of 1.42 and the +-167 mV input-referred window reported earlier came from
  this. The staircase now runs at the end of the read run on tap 0, where the hold times are
  known, with the same fine steps as the reads.
- **Window wider than the tables assume (open).** With fine steps the staircase gives held
  thresholds of +208.2 and -181.1 mV against a held reference of 166.7 mV and a DC gain of 1.08,
  a window of about +-180 mV input-referred (tt, schematic, aux bench, build/work/aux3/tt). The
  StrongARM threshold sits 10 to 25 % above the held reference, probably because the reference
  pair's held common mode is about 15 mV higher than the input pair's. At ff the difference is
  about 27 mV and neither latch switches up to +-226 mV held, so the bench stops without a figure. A ladder of about 130 mV would bring the aux window
  to +-150 mV, but the same ladder sets the main-mode window, where the comparator sees the bare
  ladder and would then read +-130 mV. The ladder stays at 150 mV, and the held common modes of
  the two samplers must be matched instead.
- **Threshold that moves with the held common mode (open).** The held sample's common mode
  moves between 759 and 800 mV with the input's phase at the hold, so the held sample departs
  from one sine by up to 16 mV (mostly second harmonic) and the comparator's threshold moves with
  it. Both exceed the bench's 10 mV guard near the thresholds: 8 wrong codes remain at tt (4 at
  3.1 GHz, 4 at 3.3 GHz) and 32 at ss, where the held amplitude at 3.1 to 3.3 GHz is only 217 to
  221 mV.
- **Held amplitude too low for the decoder tables (open).** The sampler's track bandwidth keeps
  about 0.85 of the DC gain at 3.2 GHz at tt and 0.59 at ss. On the scale of the window, the
  held amplitude is about 231 mV at 2.8 GHz and 207 mV at 3.6 GHz at tt (166 mV at ss), while the table generator already reports
  ambiguous 3.6 GHz rows with a lower bound of 250 mV. Even with a +-150 mV window the 3.6 GHz
  figure would be about 250 mV at tt. The sampler needs a wider track bandwidth before the tables can
  be generated over the held amplitude.
- **Bench run time, second pass.** Most of the time went into the fine windows, since ngspice
  cuts the step to a tenth after every breakpoint and a 2 ps grid cost five points each. A 3 ps
  grid (steps of at most 1.2 ps), windows only at the holds that can be evaluated, a 500 ps step
  limit elsewhere and two running taps in the read run took the bench from 28.4 to 19.2 CPU
  minutes at tt and ss, with the staircase now inside the read run and the machine fully loaded.

## Drawn detector

- **KLayout deck that checks nothing.** The kit's KLayout deck runs neither its front-end nor its
  back-end rules unless `feol` and `beol` are set, so a run with only the input and report
  passed a layout with a 0.1 um metal sliver. `make layout` sets feol, beol and offgrid, and the
  slip was shown caught with them.
- **Resistor lost after a full-rules DRC.** After `drc style drc(full)` in the same Magic
  session, the extraction dropped the high-resistance poly resistor (and every device of a test
  cell). `make layout` extracts and checks DRC in separate Magic sessions.
- **Resistor name.** Magic extracts the core resistor as six `sky130_fd_pr__res_high_po_0p69`
  segments, which netgen does not match to a plain `sky130_fd_pr__res_high_po`. The schematic now
  names the 0.69 um device, which in the kit calls the plain model with the same w and l.
- **Extraction units.** With `extract style ngspice(si)` the extracted w and l came out in metres
  and netgen reported 200 % property errors. The default style is used.
- **Track clocks coupled to one held node each.** In the first drawn sampler the hold pins sat
  beside the track pins, hold_p next to trk_p and hold_n next to trk_n, and their channel tracks
  ran side by side. Each held node took 4 to 5 fF from the clock beside it, and the two clocks
  switch in opposite directions (extracted layout, part extraction). vss shield lanes and hold
  lanes away from the clock lanes made the couplings equal on both sides (difference under
  0.1 fF in the part).
- **Track clocks loaded 14 times the estimate.** The first drawn sspd put about 70 fF of wiring
  on each of trk_p and trk_n, 22 fF of it between the two, against the schematic's 5 fF. The
  main hold came 128 ps later (hold edge 486.6 ps after tap0 against 358.5 ps), sampling_skew
  read +132.8 ps and the track gain fell from 0.938 to 0.782 (extracted layout, model bench at
  tt, build/x14/model_tt). The clock lanes now run 2.5 um apart with a vss lane between them and
  the ports sit on the nets inside the block instead of at its edge, which brought each net to
  about 44 fF with 2 fF between them.
- **Pump clocks on the mirror gates.** The first drawn Gm part ran pump_n, pump_t and pump_en
  beside the mirror gate nodes (mirror_b 2.4 fF to pump_n, sink_diode 3.2 fF to pump_t). Every
  pump edge kicked the mirrors, so the pump delivered charge at zero held voltage: held offset
  -127 mV against -2.9 mV, spur -76.9 against -105.4 dBc (extracted layout, detector bench at tt,
  build/x14/det_tt), and the loop bench stopped because the pump's zero charge lay outside the
  held swing. Runs of the same deck with parts of the wiring capacitance removed placed the cause
  in the pump and mirror nets (build/diag): without the 13 capacitors between the pump clocks and
  the mirror and steering nets the held offset was -2.97 mV. The pump devices now sit together at
  one end of the Gm part's top rows and the mirrors at the other, with no clock track over a
  mirror (coupling under 0.05 fF), and the detector bench read +5.39 mV and -96.96 dBc at tt.
- **Track drivers too weak for the drawn clock wiring.** With 44 fF of wiring a clock the main
  hold still came 93 ps late at tt (sampling_skew +93.4 ps). Taking the idle outputs off the
  copy's bus met tt but moved ss to -56 ps and ff to +63 ps. Doubling the nand2 and inverter
  that drive trk_n and trk_p put the skew at +8.9, -7.6 and +24.9 ps (model bench, extracted
  sspd, single-bench runs; sampling_skew attempt 6).

- **Probe samples too close together.** On the extracted sspd at tt both probe runs of the loop
  bench sampled within 8 degrees of the held zero (the first started only -3.5 mV from it), so
  the fit of held gain and lag had no spread and the bench stopped (fourth CI run). The lag now
  comes from the sampler runs' held slope in that case, and the tt run locked with 6.00 degrees
  of wander (single-bench run of the final bench).
- **Whole-deck run stopped at ff.** On the extracted sspd the ff transistor run stops at its first
  time step ("timestep too small", on the start-hold source of the DLL's xt16.mid), although both
  probe runs started the same way went through (fourth CI run). In the fifth CI run, with the
  divider's swing reference in the deck, the ff run went through and locked (2.17 degrees of
  wander). The stop was never traced, so which change removed it is not known.

## Run time

- **Benches past their time-outs on a slower machine.** On the 2.0 GHz, 8-core machine of 21
  December the unchanged benches at tt under eight to ten parallel runs took: settle 4,708 s of
  CPU, model 1,011 s, detector 1,243 s, the loop bench past its 60 minutes and the aux bench past
  its 45, the skew bench past its 15 and the dll bench past its 20 (schematic, build/base). Every
  figure was unchanged from the landing machine, where the same benches took about half. The
  cause is the benches' size, not the machine: CI must fit the slowest machine of the kind.
- **ngspice tightens the truncation tolerance with XSPICE parts.** A deck that holds any XSPICE
  device (here the logic's bridges and d_cosim) runs with trtol 1 instead of 7, which cut the
  settling run's steps on the DLL line below what its own pre-run takes. The settle deck sets
  `xtrtol=7` and a 20 ps step. At tt the settle bench went from 4,708 to 2,919 s of CPU with
  settle_start 86.4 mV, settle_phase 1.23 degrees and lock at cycle 22 (86.1 mV, 1.29 degrees and
  22 in the landing run).
- **Start voltages through .ic cost minutes.** ngspice enforces every .ic node in every
  operating-point iteration with a search over the whole matrix, about 0.4 s an iteration with
  the whole deck's 326 start voltages. The DLL and whole-deck runs now hold their start voltages
  through sources that act only at time zero (switched sources in the loop bench, conductances
  gated by time in the settle bench), which takes seconds. The oscillator's phase node keeps its
  .ic, since its integrator would drive tens of gigaamperes into a holding source.
- **Skew run costs what a bench may take.** Moved into the model bench, the skew deck alone is
  about 680 s a corner (two runs at 1.5625 ps, some 2,000 devices), and the model bench 1,700 to
  1,900 s. Breakpoints at the fine step only in one hold window, with 6.25 ps elsewhere, halved
  the skew run and kept tt within 0.03 ps, but moved the worst tap by 0.28 ps at ss and 0.29 ps
  at ff, so it was not taken. The line search and skew run now run in a thread beside the
  oscillator runs, which cuts the model bench's wall time but not its CPU.
- **Measured skew breaks calibration at ss.** With the skew run's -74.7 ps in place of the
  budget's +26 ps, start codes 0 to 5 end in cal_fail at ss (acquisition 54.25 us, model). The
  cause is the skew (sampling_skew, pending), not the plant; the aux sampler rebuild is the fix.
- **Breakpoints move held voltages.** ngspice takes a backward Euler step after every
  breakpoint, so fine-step windows made of PWL corners moved the detector's held voltage by 0.2
  to 0.5 %. The detector deck now paces its step with a 240 GHz sine on two capacitors, switched
  on only in windows around the holds, pump edges and reads, and lets the truncation-error
  control set the step (1.4 ps inside, up to 25 ps outside). The spur came within 0.05 dB of the
  even-step run, and nearer an even 0.78 ps run (schematic, detector work p3_tt, p3_ss, p3_ff).
- **Aux thresholds depend on the run's history.** A staircase on tap 0 from a fresh ring reset
  gave thresholds of +193.7 and -193.7 mV at tt, where the same staircase after the 48 reads gives
  +208.2 and -181.1 mV, and a stricter run a third pair (+200.6 and -186.7 mV). The held samples
  move by up to 4 mV with what came before, and both thresholds lie within that of a staircase
  level, so each moves by a whole 12 mV step (schematic, aux work build/dev). The thresholds are
  therefore known to about one staircase step; the comparator rebuild must hold the held sample
  and the threshold apart from the sampler's history.
- **CPU record test on a fast machine.** The test that compares the deck's recorded CPU with the
  children's process time failed on the idle 8-core EPYC machine: its deck ran 0.61 s in ngspice,
  and the recorder's own Python start-up (about 0.14 s) made up a fifth of the children's time
  against the test's 15 %. The deck now runs 0.6 us of transient, about 1.8 s there, and the test
  passed three times in a row and in the sixth CI run.
