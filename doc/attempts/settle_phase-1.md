# settle_phase, attempt 1

Row: spread of the last ten main samples' phase in the settling run (oscillator and divider
behavioural, every other block on transistors, logic in Icarus, lock_threshold 16), at most
2 degrees at tt, ss and ff.

Runs: `signoff sim signoff/leanlock.toml settle --corner CORNER -j 1` in a private copy of the
tree, schematic. Folders build/work/settle2/a1_tt and build/work/settle2/a1_ff.

## What the clean-clone runs showed

The oscillator's own phase at each hold, read from the behavioural oscillator's phase node, has
no step at samples 22 and 34. The steps of up to 4 degrees there came from the tracked-phase fit
over the two periods before the hold, which the aux sampler's mode and tap changes disturb. Read
from the phase node, the spread of those runs was 4.44 degrees at tt, 1.35 at ss and 6.78 at ff.

The loop had not settled when the gear dropped. Lock is declared after 16 zero codes, 17 cycles
into the pull-in from 30 degrees, while vc1 was still 1.5 to 2.9 mV below its lock value. The
normal gear integrates four times slower, so the phase then walked 8 degrees at tt and 13 at ff
in the 16 cycles left. The bypass switches also left a vc1 step of -0.8 mV when the gear rose and
+0.7 mV when it dropped (tt).

## What was changed

- Logic: the acquisition gear is held 20 cycles after lock (GEAR_HOLD), so the pull-in
  transient settles at the faster gear. The tap read is not delayed.
- Filter: half-size dummies on mid and vc1, gated in antiphase to the bypass switches.
- Bench: the settled figures read the oscillator's phase node, with the zero taken from both
  probes' held voltages. The run lasts 54 cycles, so it ends 12 cycles after the gear drop.

## Figures

| Figure | tt | ss | ff |
|---|---|---|---|
| settled_error_deg | 1.74 | not run | no value |
| start_held_mv | 54.6 | | |
| lock_detected_cycle | 22 | | |
| settle_cpu_s | 1917 | | |

At tt the phase held within 0.1 degree over the five cycles before the drop, and the drop then
moved it up by 1.9 degrees in three cycles, which set the spread. The ff run did not finish
inside the bench's 35-minute time-out on a loaded machine.

## Why it is not kept

The mid dummies switch before the bypass pfet has let go of mid, so charge is left on mid and
reaches vctrl through the upper half of the resistor. A scratch run of the filter alone gave an
integral of vctrl - vc1 five times larger at the drop than without dummies (1.1e-10 V s against
2.3e-11 V s), about 4 degrees of open-loop phase at tt. The 54-cycle run is also too long for
the time-out at ff.
