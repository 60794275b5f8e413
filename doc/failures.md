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

## Logic and tables

- **Ambiguous decoder table.** Over the plan's spread (skew +-30 ps, tap error +-12 ps,
  255 to 345 mV, thresholds +-150 +-15 mV), the i = +4 samples near +-90 degrees can all fall
  inside the zero window, and a pattern with no high code reads as true lock. The shipped table
  holds the skew to +-26 ps, where the generator finds no ambiguity. The skew bench that must hold
  that budget is not built yet.
- **Double clocking through the bridge.** An adc_bridge with a gap between its two thresholds
  outputs X on every clock edge, and Icarus counted 0 to X to 1 as two rising edges, so the logic
  ran at twice the rate. Both thresholds are vdd/2.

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
  chosen and the run started off lock (lock_corners missed at ss and ff, tt met). Not fixed in
  this landing; the fix is an interpolated slope over a wider span.
- **Logic outputs at reset in a short transistor run.** Through the logic, the band stayed at the
  reset start code for the whole twelve-cycle run, because warm_start applies only after the
  32-cycle DLL wait, and the oscillator ran 55 MHz off. The transistor run holds the logic's
  lock-state levels instead.
- **Bias cell against an ideal 20 uA.** The oscillator search first used an ideal 20 uA bias and
  found a control voltage 4.5 MHz off what the whole deck needed. The search uses the bias cell.
