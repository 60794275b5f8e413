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
     - Not built yet: model acquisition from all codes and start phases, and logic bench cases
       parked at 3.15 and 3.175 GHz and with a plant that never locks.
   * - R2
     - Pull-in took 1 to 14 us from the sweep stop, so three attempts took 20 to 40 us.
     - high
     - Acquisition gear (four Gm cells, half the filter resistor) until lock; corrections aim
       below 3.2 GHz and sweep up.
     - The gear is in sspd and lpf, and the detector bench prints the Gm ratio. The model run at
       the lowest-gain fit and the loop settling run from a 7 MHz offset are not built yet.
   * - R3
     - The loop assumed 0.5 V/rad while the comparator assumed 200 to 350 mV; at 0.2 V/rad the
       bandwidth and phase margin rows fail.
     - high
     - One regulated amplitude of 300 mV at both samplers, Gm 25 uS, product of amplitude, Gm
       and gain within 1.8 times either way.
     - VCO bench prints the buffer amplitude of every band at every corner. The model rows are
       not built yet.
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
     - VCO bench band rows at tt, ss and ff. The crossings run is not done yet.
   * - R6
     - Skew of +22 ps at 350 mV puts the locked tap-0 sample on the threshold, so 64 equal codes
       never come; tap error mixes zero and high codes in true lock.
     - medium to high
     - Lock judged on the main held voltage; i = 0 for any pattern without both high and low
       codes; skew budget +-30 ps; tables over the whole spread, ambiguity fails the generator.
     - pytest on the table generator's ambiguity check. Logic bench cases at the skew and tap
       error limits and the skew bench are not built yet.
   * - R7
     - A select change 0.5 ns after the reference edge samples tap 0 216 degrees off; for taps 8
       and above the next evaluation overwrites the result before it is captured.
     - high
     - The select advances on the falling edge of the selected tap; the logic arms one
       evaluation at a time and the result is held until captured.
     - The aux bench on transistors (stepping all sixteen taps at 3.1, 3.2 and 3.3 GHz with the
       select timing swept) is written but not yet in the sign-off configuration; the loop
       bench's settling run reads all sixteen taps through the Verilog stand-in of the aux block.
   * - R8
     - Loss of lock restarted acquisition with a preset while the PHY runs.
     - medium
     - Loss of lock relocks from the present code and vctrl with no preset; only a failed
       recheck restarts acquisition.
     - In the logic; the logic bench case with a frequency step after lock is not built yet.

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
     - Logic tests check step and arm low during ring_rst; the loop bench's settling run reads
       sixteen taps after it through the aux stand-in. The aux bench is not yet in sign-off.
   * - S2
     - A one-cycle step level spans two falling edges of the selected taps, so one tap is
       skipped in every pass round the ring.
     - high
     - step is a toggle, synchronised in aux by two flip-flops on the selected tap's falling
       edge, one advance per change; the logic arms only after that latency.
     - The aux block synchronises step with two flip-flops on the selected tap's falling edge; the
       aux bench that sweeps the step timing is not yet in sign-off.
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
     - refbuf tracks on tap12 and the low reference; the bench case with a 45 % duty reference is
       not built yet (pending).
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
     - pytest on the generator and the shipped package; ``make afc-table`` fails on ambiguity.
       The skew bench that holds the budget is not built yet.
   * - D2
     - The whole transistor loop flattens to about 9,200 equations and runs at 38 ms a time point
       at tt, so settling and a pattern read on it would take about five hours a corner.
     - medium
     - The loop bench uses the specification's two-run form at every corner.
     - Loop bench; each figure names its run.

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
     - @V1_FIX@
     - @V1_TEST@
   * - V2
     - The calibration path was signed off nowhere on transistors. The aux bench failed under
       signoff (kit cells missing from the netlist) and, run outside it at tt, read 16 of 16 taps
       wrong at 3.1 and 3.3 GHz; the dll bench was not in the configuration.
     - high
     - @V2_FIX@
     - @V2_TEST@
   * - V3
     - The transistor run was not in lock: at tt the held voltage sat at +53 to +85 mV and was
       still pulling in, and at ss and ff the run started on the falling crossing.
     - high
     - @V3_FIX@
     - @V3_TEST@
   * - V4
     - The logic waited 32 cycles for the DLL, which took 46 at tt; with V1's fix the main
       sampling instant rides on the DLL.
     - medium
     - @V4_FIX@
     - @V4_TEST@
   * - V5
     - The oscillator's local gain at 3.2 GHz ran from 95 to 270 MHz/V with code and corner, one
       band's fine range fell to 54 MHz at slow-cold, and the varactor node put 8 mV at 6.4 GHz
       onto vctrl.
     - medium
     - @V5_FIX@
     - @V5_TEST@
   * - V6
     - The settling run's DLL and aux were an unfitted Verilog stand-in whose sixteen reads at
       3.2 GHz were all low.
     - high
     - @V6_FIX@
     - @V6_TEST@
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
     - @W1_FIX@
     - @W1_TEST@
   * - W2
     - The main track-and-hold loaded the shared buffer only from tap 12 to the reference edge,
       moving its crossings by about 15 ps for taps 12 to 15.
     - high
     - @W2_FIX@
     - @W2_TEST@
   * - W3
     - The tables took the comparator's amplitude as the buffer's 255 to 345 mV, while the aux
       bench measured 213 mV held from a 300 mV source.
     - medium
     - @W3_FIX@
     - @W3_TEST@
   * - W4
     - A read started from a ring left mid-count (already handled by ring_rst).
     - low
     - None needed: aux has ring_rst, asserted before every read.
     - @W4_TEST@
   * - W5
     - Extra loads on taps 0, 2, 4 and 12 could slow their line stages (already handled in part:
       every tap has its own buffer).
     - low
     - Every tap carries its real load in the dll bench, now with the tap-0 replica path.
     - @W5_TEST@
