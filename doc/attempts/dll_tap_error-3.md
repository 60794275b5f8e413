# dll_tap_error, attempt 3

Row and run as in attempt 1, with the changes below. Every figure is from the schematic.

Changed:

- refbuf: tap0 again carries a copy of the replica's selected tri-state inverter (einvp_2, with
  10 fF of estimated wire on its output), the load that the DLL's dummies on taps 1 to 15 were
  sized against.
- DLL: tap16's 6.4 fF capacitor is replaced by copies of tap0's outside gates (one selected and
  one idle einvp_2), and the dummy inverter on the slow PFD clock is out, so the two detector
  clocks see the same gates at every corner.
- dll bench: the time step is limited to 10 ps instead of 50 ps, and the tap-pin sources stand
  still during the main run.

The step limit matters because ngspice's charge tolerance (1e-14 C by default) is far above the
few fC on the detector and pump nodes, so the step limit alone sets their accuracy. With only
the tap0 load back, the DLL at tt read a line error alternating between -2 and +14 ps at a 50 ps
step (no lock), -1.5 ps at 20 ps, -7.7 ps at 10 ps and -8.7 ps at 5 ps (lock 48.2 cycles, tap
error 6.8 ps). The cycle-to-cycle alternation at ss and ff in attempts 1 and 2, and the trim
sized from them, came from the 50 ps step. A charge tolerance of 1e-16 at 50 ps read the same
-8.8 ps at tt, but took 12 CPU minutes at tt and ran past the 15-minute time-out at ff.

| Corner | Lock, cycles | Settled line error, ps | Worst tap error, ps | CPU, s |
|---|---|---|---|---|
| tt | 44.2 | +5.7 | 6.8 (tap 15) | 603 |
| ss | 61.2 | +9.6 | 12.4 (tap 15) | 681 |
| ff | 38.2 | +2.5 | 3.6 (tap 8) | 719 |

Run folders: build/work/dll3/tt, ss and ff. The step study is in build/work/dll3/A_tt (50 ps),
S20, S10 and S5 (direct ngspice runs of the same deck), and C1 (charge tolerance 1e-16).

Tried and not kept: the source steered by nfet switches through the sink's own inverter chain,
so that both pulses pass equal gates (the pfet source switch needs one inverter more). The line
settled 25.8 ps short at tt (build/work/dll3/V2_tt, charge tolerance 1e-16), because both nfets'
channel charge then moves vctl the same way, where the nfet and pfet pair cancel.

Met at tt (6.8 ps) and ff (3.6 ps), missed at ss (12.4 ps against at most 12).

Why it missed: the line still settles long, +5.7 ps at tt, +9.6 at ss and +2.5 at ff, and the
tap error grows with the tap number along it. At ss taps 1 to 15 also sit about 3 ps late
against tap0 on top of that (tap 1 already +3.1 ps): their dummies are MIM capacitors, 11.5 %
heavier at the ss corner, while tap0's extra load is gates.

Next: gate copies instead of MIM capacitors for the dummies on taps 1 to 15, as tap16 now has,
and a look at the remaining long offset, which the one extra inverter in the source switch's
driver chain may set.
