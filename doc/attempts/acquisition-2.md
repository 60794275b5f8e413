# acquisition, attempt 2

Row: time from a cold start to true lock at 3.2 GHz, worst over every start code and 32 start phases
each, at most 20 us (model).

Runs: the model bench through `signoff sim signoff/leanlock.toml model --corner CORNER`, the RTL in
Icarus around the per-cycle plant fitted to the schematic block runs of that corner, with the pump's
measured large-signal current. The traces below come from the acquisition run alone, repeated on the
parameters that the tt bench run wrote into its acquisition folder.

| Corner | before, us | after, us | uncorrected starts | false_locks | run folder |
|---|---|---|---|---|---|
| tt | 27.49 | 14.07 | 0 | 0 | build/work/acq/main_model_tt |
| ss | 14.27 | 11.01 | 0 | 0 | build/work/acq/main_model_ss |
| ff | 16.55 | 10.86 | 0 | 0 | build/work/acq/main_model_ff |

The figures before are the bench runs in build/work/lead/model_tt, model_ss and model_ff2. The
bandwidth, phase margin and jitter figures of the model bench did not change (tt 4.665 MHz, 56.15
degrees, 0.662 ps; ss 0.844 MHz, 54.82 degrees, 0.657 ps; ff 5.372 MHz, 57.46 degrees, 0.478 ps).
The bench took 595 s of CPU time at tt, 564 at ss and 781 at ff.

## What the trace showed

Far below the lock band was no longer the problem at tt: the worst run started at code 12 and the
next ones at code 15. Two things lost the time.

The sweep went through the harmonic. The slow rate (one cycle in four) held only while a run of
equal codes lasted, so near the harmonic, where runs of two or three codes are broken by zeros, the
sweep ran mostly at its full rate of about 1.2 MHz a cycle (the oscillator gain at the bottom of the
control range is 270 to 290 MHz/V at tt, about twice the plan's). The loop passed 3.3 GHz and the
stop came 9 to 11 MHz above it. From there the acquisition gear, whose pump clips at about 11 uA,
did not pull in within the 200-cycle limit, and the resumed sweep climbed the flat top of the curve
to the band's end (300 cycles).

The pull-in failed where the curve flattens. After a decode from code 15 at 3.4 GHz the code moved
to 6, where 3.2 GHz lies at 0.92 V and the gain is about 60 MHz/V. The proportional kick of the
clipped pump is then worth well under 1 MHz, so the loop overshot the harmonic, parked 0.5 to 6 MHz
above it, and each resumed sweep took it further up. On code 13 near 1.25 V, where the gain is under
20 MHz/V, the loop passed 64 zero codes on a beat of 0.3 MHz, read the taps off lock and decoded
nothing, and then retried the same place for 770 cycles. That run, from code 12, was the worst at
27.49 us.

## What was changed

Both changes are in the logic's band search (rtl/leanlock_ctrl.sv).

1. Once three equal codes set the slow rate, it holds through zero codes and breaks of the run until
   two opposite codes follow each other (a beat above about 17 MHz), and it ends with the sweep. The
   loop then slides across the harmonic slowly enough that the six-code stop falls on it. At tt this
   alone gave 20.18 us (model bench, build/work/acq/model_tt0).
2. A pull-in that follows a sweep stop and does not lock within the limit moves the code up one and
   presets, so the harmonic is met again lower on the next code's curve, where the gain is higher.
   At code 15, under the bank override, and for a relock after loss or a warm start, the sweep
   resumes as before.

Every logic bench case passes (logic_bench 0, logic_reset 0, build/work/acq/main_logic_tt), and the
arm-wait fault applied to a copy still fails two cases (build/work/acq/logic_fault1). Two new unit
cases cover the held slow rate and the code step after a failed pull-in; both fail on the RTL before
the change.

## Result

Met at tt, ss and ff with 0 uncorrected starts and no false lock. The worst run at tt now starts at
code 15 (codes 15, 6, 7, 10): its first stop comes 9 MHz above 3.3 GHz, where the sweep has had no
room to slow, and at the top code a failed pull-in resumes the sweep, which locks at 3.4 GHz and
decodes i = +2. Code 6 then fails its pull-in at 3.2 GHz and moves to code 7 with a preset, which
locks at 3.1 GHz and decodes i = -1, and code 10 ends in true lock. In the acquisition run alone on
the same tt parameters (build/work/acq/sum_final_tt0_params), 8 of the 512 runs take over 10 us and
none over 15 us. The settle bench, which runs the changed RTL from a warm start, kept settle_lock at
cycle 22 and settle_start at 55.8 mV at tt (schematic, build/work/acq/main_settle_tt, 1329 s of CPU
time). Its settle_phase, pending before, read 3.17 degrees in that run against 2.39 in
build/work/lead/settle_tt; a warm start enters the pull-in directly, so neither change acts in that
run, and the blocks changed between the two runs. At ss and ff the settle bench gave settle_lock 22
at both, settle_start 48.0 and 95.4 mV, and settle_phase 1.86 and 4.10 degrees
(build/work/acq/main_settle_ss and main_settle_ff, 1297 and 1505 s of CPU time).
