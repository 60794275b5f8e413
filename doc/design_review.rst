Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete
cases through it by arithmetic and per-cycle phase scripts. Nothing was simulated for the review
itself. The table keeps each finding, its severity, the fix taken into the plan, and the test or
run that covers it now. Where that test is not built yet, the row says so and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At 3.15 GHz the samples alternate in sign, so six zero codes can stop the sweep 48 MHz
       off any harmonic and the loop sits there; one run declared lock at 3.1499 GHz.
     - high
     - The sweep stops only on six equal non-zero codes, a stop with no lock within 2 us resumes
       the sweep, and every sequencer state has a cycle limit ending in cal_done or cal_fail.
     - Model bench: acquisition and false locks from all sixteen codes at 32 start phases each
       (rows ``acquisition`` and ``false_locks``). Logic bench cases parked at 3.15 and 3.175 GHz
       and with a plant that never locks.
   * - R2
     - Pull-in took 1 to 14 us from the sweep stop, so three attempts took 20 to 40 us.
     - high
     - Acquisition gear (four Gm cells, half the filter resistor) until lock; corrections aim
       below 3.2 GHz and sweep up.
     - The gear is in sspd and lpf, and the detector bench prints the Gm ratio. The model bench
       runs acquisition at every corner with the pump's measured large-signal current (row
       ``acquisition``, 14.1, 11.0 and 10.9 us at tt, ss and ff with the band search of D4).
       The settling run from a 7 MHz offset is not built; the settle bench starts inside the
       zero window.
   * - R3
     - The loop assumed 0.5 V/rad while the comparator assumed 200 to 350 mV; at 0.2 V/rad the
       bandwidth and phase margin rows fail.
     - high
     - One regulated amplitude of 300 mV at both samplers, Gm 25 uS, product of amplitude, Gm
       and gain within 1.8 times either way.
     - VCO bench prints the buffer amplitude of every band at every corner; the model's
       ``bandwidth`` and ``phase_margin`` rows use the measured amplitude and each band's gain.
   * - R4
     - With the sweep entering vctrl, vctrl fell 158 mV at the stop, 16 to 24 MHz away from
       the harmonic just found.
     - high
     - The sweep current enters the C1 node only.
     - Detector bench, ``sweep_step_mv`` under 15 mV.
   * - R5
     - The typical band union moved 4.5 % misses 3.12 GHz at ff and 3.28 GHz at ss, and small
       MIM capacitors move +17 %/-15 %.
     - high
     - Typical union 2.95 to 3.47 GHz, bank step about 25 MHz, tables for i from -4 to +4.
     - VCO bench band rows at tt, ss and ff, and at the four crossings of ``make crossings``.
   * - R6
     - Skew of +22 ps at 350 mV puts the locked tap-0 sample on the threshold, so 64 equal codes
       never come; tap error mixes zero and high codes in true lock.
     - medium to high
     - Lock judged on the main held voltage; i = 0 for any pattern without both high and low
       codes; skew budget +-30 ps; tables over the whole spread, ambiguity fails the generator.
     - pytest on the table generator's ambiguity check; logic bench case at +-26 ps of skew and
       +-12 ps of tap error with the tap-0 sample on the window edge; skew bench rows
       ``sampling_skew`` and ``tap_instant`` (pending).
   * - R7
     - A select change 0.5 ns after the reference edge samples tap 0 216 degrees off; for taps 8
       and above the next evaluation overwrites the result before it is captured.
     - high
     - The select advances on the falling edge of the selected tap; the logic arms one
       evaluation at a time and the result is held until captured.
     - aux bench on transistors, row ``aux_wrong_codes`` (pending); logic bench case with a
       different code on every tap.
   * - R8
     - Loss of lock restarted acquisition with a preset while the PHY runs.
     - medium
     - Loss of lock relocks from the present code and vctrl with no preset; only a failed
       recheck restarts acquisition.
     - Logic bench case with a frequency step after lock, which relocks with no preset.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The tap select ring had no reset and nothing aligned it with the logic's tap count; a
       ring started eight taps off reads 3.3 GHz as 3.1 GHz.
     - high
     - aux has ring_rst, which sets the ring to tap 15 alone; the logic asserts it before every
       pattern read.
     - Logic tests check step and arm low during ring_rst; the aux bench resets the ring before
       its reads; logic bench case with a read started from a ring left mid-count.
   * - S2
     - A one-cycle step level spans two falling edges of the selected taps, so one tap is
       skipped in every pass round the ring.
     - high
     - step is a toggle, synchronised in aux by two flip-flops on the selected tap's falling
       edge, one advance per change; the logic arms only after that latency.
     - The aux bench reads all sixteen taps with the logic clock phase swept (row
       ``aux_wrong_codes``, pending).
   * - S3
     - Calibration accepts a lock with vctrl at the edge of the control range, and a small
       drift loses it.
     - medium
     - Not built yet: a vctrl window comparator read by the logic.
     - Pending.
   * - S4
     - The comparator reads the held voltage at tap 8, but a reference with 45 % duty reopens
       tracking at 4.5 ns.
     - high
     - refbuf tracks only while tap 12 is high and the reference is low, so the hold lasts
       to 7.5 ns whatever the duty cycle.
     - refbuf bench with a 45 % duty reference, row ``duty_hold`` (2.49 ns of margin at tt).
   * - S5
     - With lock_threshold at 200 or more, the 2 us pull-in limit restarts the sweep before the
       count completes, so calibration never succeeds.
     - medium
     - The pull-in limit is 2 us plus lock_threshold cycles.
     - The cocotb case ``highest_lock_threshold_still_calibrates`` runs calibration at a
       threshold of 255; it fails on the old 2 us limit.

Found during design
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Over the planned spread (skew +-30 ps, tap error +-12 ps, 255 to 345 mV, thresholds
       +-150 +-15 mV) the i = +4 samples near +-90 degrees can all fall in the zero window; the
       pattern then has no high code and reads as true lock.
     - high
     - The main-to-tap0 skew budget is held to +-26 ps, where the table generator finds no
       pattern that maps to two harmonics.
     - pytest on the generator and the shipped package; ``make afc-table`` fails on ambiguity;
       skew bench row ``sampling_skew`` (pending).
   * - D2
     - The whole transistor loop flattens to about 9,200 equations and runs at 38 ms a time point
       at tt, so settling and a pattern read on it would take about five hours a corner.
     - medium
     - The loop bench uses the specification's two-run form at every corner.
     - Loop bench; each figure names its run.
   * - D3
     - With taps read eight reference cycles apart, a loop parked at 3.15 GHz reads every tap on
       one side of the sine, a one-sided pattern that decodes as true lock.
     - high
     - Taps are read nine cycles apart (an odd spacing), and locked rises only after a read
       decodes i = 0.
     - Logic bench cases at 3.15 GHz, fixed and after a warm start; the planted logic fault
       (eight-cycle spacing) is caught by them.
   * - D4
     - At full rate the sweep stopped 4 to 9 MHz past the harmonic, where the gear often could
       not pull in; the worst acquisition was 37 us.
     - high
     - Once three equal codes arrive the sweep current flows one cycle in four, and stays so
       through zero codes until two opposite codes follow each other; a pull-in from a sweep
       stop that does not lock moves the code up one with a preset, where resuming the sweep
       left the loop parked a few MHz off the harmonic on the flat part of the curve.
     - Model bench acquisition rows; logic bench cases from every start code; one RTL test case
       for each of the two changes, both failing on the earlier RTL.
   * - D5
     - The Gm pump delivers 2.7 to 2.9 uA at 200 mV held against 4.4 uA from its small-signal
       Gm, so pull-in from the sweep stop is slower than the linear plant showed.
     - high
     - The plant takes the pump current from a swept large-signal curve in each gear. The
       circuit is not changed; the band search of D4 brings acquisition under 20 us with it.
     - Model bench row ``acquisition`` (attempts 1 and 2).
   * - D6
     - ``.options bypass=1`` makes the varactors draw 2.5 to 8 uA out of vctrl in the whole deck.
     - medium
     - The loop bench and the settling run run without bypass; only the settle bench's two probe runs use it.
     - Loop bench log (vctrl change over the run).
   * - D7
     - The two-slice oscillator's gate bias settles through 42 kohm, and its frequency rises
       16 MHz over the first 150 ns from the operating point.
     - high
     - Most of the drift came from the benches starting the tank at 1.0 and 0.8 V, where it runs
       near 0.64 vdd. A third candidate with a faster gate bias and the benches' start at the
       running level holds within 0.9 MHz from 20 ns on, but the loop bench's held voltage at ff
       then reached 181 mV, so it is not taken in (V5).
     - Oscillator run alone and loop bench at three corners, attempts 2 and 3 of
       ``vco_tuning_curve``.
   * - D8
     - The DLL's line error alternated by up to 16 ps from cycle to cycle and moved about 20 ps
       over the corners, which a fixed trim in the detector could not hold.
     - medium
     - The alternation came from the dll bench's 50 ps step limit, since ngspice's charge
       tolerance is far above the few fC on the detector and pump nodes. The bench steps at
       most 10 ps, and the trim inverter is out.
     - dll bench at 50, 20, 10 and 5 ps steps at tt (attempt 3 of ``dll_tap_error``).
   * - D9
     - The aux bench placed its read windows from a median of tap-15 times taken in four cycles,
       5 ns off, so no evaluated hold got fine steps and most wrong codes came from the bench.
     - high
     - Delays are taken per cycle from a probe run, and the bench stops if a hold lies outside
       its fine steps.
     - aux bench, pytest on its window placement (attempt 3 of ``aux_wrong_codes``).
   * - D10
     - With the filter fault applied, the fitted C2 at ss (21 pF) fell outside the model's
       range check, so the fault gave no figure at ss and was not counted as caught.
     - medium
     - The C2 range is 0.1 to 200 pF like C1's, set by what a filter node can hold rather than
       by the designed value.
     - Fault ``filter_units_on_vctrl`` in the sign-off run (phase margin 14 degrees at ss).

Review of the first loop
------------------------

The first transistor loop was read as a designer reads it: block netlists, the loop bench, the
pending list and the waveforms of one sign-off run at three corners. The dll and aux benches were
run once at tt outside the configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The main sample was taken at the reference edge (217 to 347 ps after the pin) and the aux
       tap-0 sample after the DLL lead-in and the multiplexer, about one tap apart against the
       +-26 ps that the decoder table allows. Only the true-lock pattern was read in a loop, and
       it decodes as i = 0 at any skew.
     - high
     - refbuf ends the main track window on tap0 through a copy of the aux tap path (tri-state inverter onto a bus with five idle outputs, then a sampler clock nand2_8 and inv_16, twice the aux sizes for the drawn sampler's clock wiring). The main hold then follows the DLL, so the loop and settle benches start the DLL from a pre-run of its own with its real tap loads, which holds its control within 1.4 mV over the whole-deck run.
     - Row ``sampling_skew`` in the model bench's skew run at every corner: on the extracted sspd with the doubled track drivers +8.92, -7.62 and +24.94 ps, met at all three corners (fourth CI run); on the schematic it had missed ss at -74.74 ps (attempts 1 to 6). The model's calibration run takes the skew measured at its own corner.
   * - V2
     - The calibration path was signed off nowhere on transistors. The aux bench failed under
       signoff (kit cells missing from the netlist) and, run outside it at tt, read 16 of 16 taps
       wrong at 3.1 and 3.3 GHz; the dll bench was not in the configuration.
     - high
     - The aux bench carries the kit cells it uses and reads its expected codes from the same run's measured hold instants, gain and thresholds; the aux sampler's nfets are low-threshold, so a moving input is held at the right common mode. The dll bench loads every tap with the measured input capacitance of its aux cells and the real refbuf.
     - Rows ``aux_wrong_codes``, ``dll_tap_error`` and ``dll_lock`` at every corner. ``dll_lock`` is met (44, 61 and 38 cycles at tt, ss and ff). ``dll_tap_error`` is met at every corner since the dummies on taps 1 to 15 are gate copies, and ``aux_wrong_codes`` gives 8 at tt and 32 at ss with no figure at ff, because the held common mode moves with the input phase (both pending with three attempts).
   * - V3
     - The transistor run was not in lock: at tt the held voltage sat at +53 to +85 mV and was
       still pulling in, and at ss and ff the run started on the falling crossing.
     - high
     - The loop bench starts the whole deck from a settled oscillator (a 60 ns pre-run of the oscillator alone) and a settled DLL, places the start from two probe runs (held voltage against the sampler's tracked phase, and the vctrl of 3.2 GHz from the second probe's last cycle) at the held voltage where the pump nets zero charge, prints every cycle's held voltage, and runs twelve cycles, the last ten of which are measured.
     - Rows ``loop_start`` (start within 5 degrees), ``loop_held`` (held voltage inside +-150 mV), ``lock_typical`` and ``lock_corners``. On the extracted sspd (fifth CI run, commit e6bb589) the wander is 6.28, 4.24 and 2.17 degrees at tt, ss and ff and the held peak at most 24.1 mV, all met; the start error is 0.33, 7.13 and 0.17 degrees, missed at ss and pending (lock_corners attempt 7). The whole-deck runs use 50 steps an oscillator period, and lock_wander at 200 steps is pending.
   * - V4
     - The logic waited 32 cycles for the DLL, which took 46 at tt; with V1's fix the main
       sampling instant rides on the DLL.
     - medium
     - The logic waits 128 cycles for the DLL (DLL_WAIT).
     - dll bench row ``dll_lock`` at most 96 cycles at every corner (44, 61 and 38 at tt, ss and ff); logic bench case with a DLL slower than the wait.
   * - V5
     - The oscillator's local gain at 3.2 GHz ran from 95 to 270 MHz/V with code and corner, one
       band's fine range fell to 54 MHz at slow-cold, and the varactor node put 8 mV at 6.4 GHz
       onto vctrl.
     - medium
     - Built and run: AC-coupled varactor gates in two biased slices behind a decoupled tuning node, with a fast gate bias. Sized flat at 190 MHz/V (spread 1.56, 1.76 and 1.05 at tt, ss and ff) it meets the tuning-curve row, but the ff bandwidth stays over 4 MHz and the band search walks one code at a time, so acquisition passes 20 us; sized at 140 MHz/V acquisition takes 36 to 52 us. Not taken in (bandwidth attempts 2 and 3).
     - vco bench prints each band's gain at its 3.2 GHz point and ``gain_spread``; the model's ``bandwidth`` and ``phase_margin`` rows at every band that holds 3.2 GHz; pending row ``vco_tuning_curve``.
   * - V6
     - The settling run's DLL and aux were an unfitted Verilog stand-in whose sixteen reads at
       3.2 GHz were all low.
     - high
     - The settle bench carries the DLL and aux on transistors, started settled from the DLL pre-run; the stand-in is removed.
     - settle bench at every corner, rows ``settle_start``, ``settle_phase`` and ``settle_lock``; its log prints the CPU time and each block's netlist.
   * - V7
     - This table said S5 was not built while the logic already had the longer pull-in limit.
     - low
     - S5 brought up to date.
     - Reading the table.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - With the DLL and aux as a stand-in the settling run stays pending; on transistors a full
       settling run with a 64-cycle lock count takes about 62 minutes a corner.
     - high
     - The settle bench starts inside the zero window with lock_threshold 16 and the DLL settled, and runs 58 cycles as a bench of its own. The logic keeps the acquisition gear 24 cycles after lock, so the filter zero's tail has settled when the gear drops, and dummy switches on vc1 take back the bypass charge at the gear change.
     - settle bench CPU time at every corner (README, sign-off run).
   * - W2
     - The main track-and-hold loaded the shared buffer only from tap 12 to the reference edge,
       moving its crossings by about 15 ps for taps 12 to 15.
     - high
     - An antiphase dummy track-and-hold in sspd, four times wider, holds the buffer's load while the main one holds.
     - Skew bench: every tap's instant with sspd and aux on one buffer, row ``tap_instant`` at every corner (met since the line search starts with a pulse in the line, as the skew run does).
   * - W3
     - The tables took the comparator's amplitude as the buffer's 255 to 345 mV, while the aux
       bench measured 213 mV held from a 300 mV source.
     - medium
     - The aux bench prints the held amplitude at 2.8 to 3.6 GHz, and the table generator takes it (``--amplitude-mv``). On the window's scale it is 231 to 207 mV at tt and 166 mV at 3.6 GHz at ss, below what unambiguous 3.6 GHz rows need, so the tables are not regenerated until the sampler's track bandwidth is wider.
     - aux bench; pending row ``aux_tables_amplitude``.
   * - W4
     - A read started from a ring left mid-count (already handled by ring_rst).
     - low
     - None needed: aux has ring_rst, asserted before every read.
     - Logic bench case with a read started from a ring left mid-count.
   * - W5
     - Extra loads on taps 0, 2, 4 and 12 could slow their line stages (already handled in part:
       every tap has its own buffer).
     - low
     - Every tap carries its real load in the dll bench. tap0 drives the replica's selected tri-state inverter in refbuf, taps 1 to 15 carry gate copies of tap0's outside load, and tap16 copies of tap0's gates, so the two detector clocks see the same load.
     - dll bench: every tap's error with its measured load, row ``dll_tap_error``.

Review of the corners run
-------------------------

The second landing was read from its netlists, logic, model and the logs of one clean-clone
sign-off run at three corners; nothing was simulated for the review. Most of the fixes rebuild
the window comparator and the aux sampler, which is the next piece of work. Until then each such
row says "not built" and names its pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - At ss the aux bench read every tap as zero at 3.1 and 3.3 GHz, which the table decodes as
       i = 0, so a false lock there would end in cal_done at the wrong frequency. At ff neither
       latch switched on a +-210 mV staircase. The aux hold has 5 fF of MIM against about 30 fF
       of latch gates, and the reference pair sits at the buffer's DC common mode while the held
       common mode moves with phase. The same latches make the main-mode zero window.
     - high
     - Not built. The comparator is to be rebuilt with linear hold capacitors, a preamplifier of
       fixed output common mode, a differential offset at the signal's own common mode and a
       threshold that follows the held amplitude.
     - Pending rows ``aux_wrong_codes``, ``comparator_thresholds`` (staircase on the latch
       inputs in both modes, threshold ratios) and ``lock_off_window`` (a run that starts outside
       the zero window and must not declare lock early).
   * - X2
     - The model took the comparator window from the ladder's operating point, the skew and tap
       errors from the budget (+26 ps, +-12 ps) and the aux amplitude from the main sampler's
       track gain, so false_locks and acquisition at ss described a comparator and skew that ss
       does not have.
     - high
     - Skew part built: the model bench measures the main-to-tap-0 skew and every tap's sampling
       instant in a short run of its own, and the plant takes them. The thresholds and the aux
       held amplitude are still not measured there (the window is the ladder's, the aux amplitude
       the main track gain times the band's), and the bench log says so.
     - Model bench: rows ``sampling_skew``, ``tap_instant``, ``false_locks`` and
       ``acquisition`` at every corner with the measured skew. Pending row
       ``model_comparator_inputs`` for the thresholds and aux amplitude.
   * - X3
     - Bandwidth 0.85 MHz at ss and 5.6 MHz at ff. The tuning gain at 3.2 GHz spreads 4.2 times
       over the bands at tt, and calibration may end in any band that reaches 3.2 GHz.
     - high
     - Not built. A vctrl window (about 0.55 to 1.0 V) lets calibration end only in bands whose
       3.2 GHz point lies mid-range, with Gm lowered by about a third.
     - Pending rows ``bandwidth`` and ``vctrl_window``.
   * - X4
     - sampling_skew -74.7 ps at ss, because the aux sampler's lag after the tap grows from 442 ps
       at tt to 663 ps at ss while the main bootstrapped sampler's moves less. No trim of the
       replica held all corners.
     - medium
     - Not built. The aux sampler becomes a scaled copy of the main track-and-hold, so the two
       lags match by construction.
     - Row ``sampling_skew`` from the model bench at every corner (pending at ss), and at the
       slow-cold and fast-hot crossings once ``make crossings`` runs the model bench's skew run.
   * - X5
     - CI took about 25,000 s of CPU, and on a slower machine of the same kind four benches ran
       past their time-outs and the run passed 120 minutes.
     - high
     - Partly built. Each figure is simulated once a corner (the skew runs moved into the model
       bench), and the settle, loop and deck benches take less CPU with their figures unchanged
       or within a stated difference (the settling run's step and truncation tolerance, start
       voltages held without .ic, a shorter band and DLL search, KLU and save lists). In a
       second attempt the detector deck takes fine steps only around its holds and pump edges
       (about a third of its CPU), the model bench's line search and skew run are shorter, and
       signoff runs one job a core so that every bench stays under half its time-out. Four
       benches still take more than 1,500 s a corner on this machine.
     - The README's table of CPU by bench and corner from the clean-clone CI run; pending row
       ``ci_budget`` with the two attempt records.
   * - X6
     - The DLL does not lock at three crossings, where its line settles 10.5 to 16.8 ps off one
       period.
     - medium
     - Not built. The line's control range must reach one period at every crossing with 15 % to
       spare.
     - Pending row ``crossings``; ``make crossings`` runs the dll bench at every crossing.
   * - X7
     - The decoder tables stay on the buffer's 255 to 345 mV while the aux held amplitude is 166 to
       300 mV.
     - medium
     - Not built. With the aux sampler rebuilt the tables are generated over the measured
       amplitudes and thresholds of all three corners.
     - Pending row ``aux_tables_amplitude``.
   * - X8
     - lock_wander is a 50-step figure. A 200-step rerun from the 50-step start ran about 4 MHz
       faster and did not lock in twelve cycles.
     - low
     - Not built. Timing figures come from a run whose probes use the same step, as a make target
       if CI cannot hold it.
     - Pending row ``loop_timing_step``.
   * - X9
     - aux_wrong_codes counts reads on the wrong side of the staircase's thresholds, while
       calibration needs the decoded offset. The tt patterns carry 8 wrong codes and still decode
       right; the ss patterns decode as i = 0 at both false locks.
     - medium
     - Not built. A row for the decoded offset beside aux_wrong_codes.
     - Pending row ``aux_decoded``.
   * - Y1
     - Moving the code down when vctrl is high sends a refused lock past the pump's compliance.
     - high
     - Not built. Up when vctrl is high, down when low, and the retry counts as an attempt.
     - Pending row ``vctrl_window`` (logic cases at each window edge, acquisition with the window
       in the RTL).
   * - Y2
     - A full-size aux sampler copy tracking only in aux mode loads the shared buffer for half the
       taps, a step of about 15 ps.
     - high
     - Not built. A preamplifier isolates the latches, the aux copy is scaled down, and its load
       is constant in both modes or counted in the tap error.
     - Row ``tap_instant`` from the model bench's skew run, with both modes' loads once the copy
       is built (pending row ``comparator_thresholds``).
   * - Y3
     - The settle run alone needed about 2,100 s a corner, so three corners of the whole deck,
       aux and dll benches already passed 12,000 s.
     - high
     - As X5. The skew runs moved into the model bench, which stays one bench because the locked
       rows name all its figures as the model bench's. The settling run takes a 20 ps step limit
       with the usual truncation tolerance, about 2,900 s at tt here against 4,700 before.
     - The README's CPU table; pending row ``ci_budget``.
   * - Y4
     - In lock, a window bit held over a recheck would move the code and drop lock while the PHY
       runs.
     - medium
     - Not built. After cal_done a window bit is only reported in status.
     - Pending row ``vctrl_window`` (logic case with vctrl drifting past an edge after cal_done).
   * - Y5
     - A threshold that follows the held amplitude spreads with it 1.78 times, so a fixed band of
       120 to 180 mV cannot hold.
     - medium
     - Not built. Rows as the ratio of threshold to held amplitude of the same mode and corner,
       0.4 to 0.6.
     - Pending row ``comparator_thresholds``.

Findings from later runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - At slow-cold the bias cell gives 13.4 uA; codes 0 to 2 stopped oscillating and
       quadrature read 3.12 degrees.
     - high
     - Divider tails from a swing reference; a third of the oscillator pair low-threshold.
     - Rows quadrature_crossings, oscillation_crossings and oscillation_start_crossings, bias cell
       feeding the benches.
   * - B2
     - false_locks is 0 only with the model's ladder window; the built comparator misses at ss
       and ff. Loop power leaves clock outputs unloaded.
     - medium
     - Both stated in the README; comparator and aux sampler rebuild.
     - Pending row ``false_locks_transistors``; aux bench.
