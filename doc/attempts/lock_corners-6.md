# lock_corners, attempt 6

Row: lock at every corner, peak-to-peak phase of every output crossing against the 3.2 GHz grid
of the reference over the last ten reference cycles, at most 10 degrees.

## What was found

The "equilibrium" that attempts 4 and 5 saw the loop move toward, some 25 degrees from the held
zero at tt, was not an offset of the pump. Read cycle by cycle, the clean-clone runs of attempt 5
show two causes. First, the oscillator kicked from rest with 0.2 V across the tank overshoots to
about 1.5 times its amplitude, and its buffers' common-mode nodes settle over some 40 ns. Its
frequency at a fixed vctrl rose by about 2 MHz over the first five cycles, and the first probe
read 3.2 GHz in its last cycle, while the oscillator was still settling. Second, vc1 therefore
started 2.6 mV below the settled lock voltage at tt, and 1.3 and 2.1 mV above it at ss and ff.
The proportional path then held the phase off zero while C1 integrated the error out over some
fifty cycles, so the phase was still moving in the last ten cycles. The pump's own zero charge
lies within 6.3 mV of the held zero at every corner (about 2 degrees), from the step bench's slow
sampler walk.

## What was changed

The whole transistor deck and its held logic levels are unchanged. Only the bench's start moved:

- The oscillator runs alone first, with the bias cell and estimated loads, for 60 ns at the band
  search's code and vctrl. Every run of the whole deck starts from the mean of each of its
  internal nodes over the last 32 periods. The coil's ends start the settled peak drop apart on
  its series resistor, so the operating point passes the settled peak current through the coil,
  at a zero crossing of the tank.
- The second probe starts near lock, and its last reference cycle gives the mean vctrl at which
  the oscillator runs at 3.2 GHz. vc1 starts there, and vctrl the measured start kick below it.
- The start phase is the one at which the pump nets zero charge, from the step bench's sampler
  walk, which now runs before the transistor run. The second probe's first sample is carried
  over to the new vc1 before the reference is moved.
- With the start at equilibrium the runs are shorter: the first probe lasts 2.5 cycles (was 4),
  the second 2 (was 1.6), and the transistor run 12 (was 18), two before the ten that are read.

## Figures

Loop bench, schematic, runs build/work/loop6/run2_tt, run2_ss and run2_ff (the bench as kept,
twelve-cycle transistor run). The runs build/work/loop6/run1_tt, run1_ss and run1_ff had a
thirteen-cycle run and a second probe of 2.6 cycles, with the same start otherwise.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_wander_deg, twelve-cycle run | 4.76 | 4.97 | 3.38 |
| lock_wander_deg, thirteen-cycle run | 3.09 | 2.53 | 3.77 |
| wander of the oscillator alone, twelve-cycle run | 2.42 | 2.98 | 3.38 |
| start_error_deg | 0.01 | 2.35 | 1.49 |
| held_peak_mv | 15.2 | 16.8 | 19.1 |
| vc1 at the start, V | 0.9057 | 0.8229 | 0.8725 |
| power_mw, clock outputs unloaded | 17.64 | 14.70 | 21.93 |
| model_error_pct | 1.62 | 3.13 | 1.68 |
| loop bench CPU time, s | 1905 | 1774 | 2154 |

The row is met at every corner. The samples stay within 2.3, 1.9 and 3.1 degrees of their start
at tt, ss and ff. In the twelve-cycle run the divider outputs read up to 2.3 degrees more than
the oscillator at tt and 2.0 at ss, because the divider is still settling from its own start in
the second cycle, which the thirteen-cycle runs leave out of the window. At ff the phase still
moves about 0.3 degrees a cycle at the end, which points to a vc1 about 0.5 mV below the lock
voltage, read through the band search's gain.

## Run time

| Runs at tt, CPU s | attempt 5, CI | attempt 6 |
|---|---|---|
| DLL pre-run | 185 | 251 |
| first and second probe | 532 | 409 |
| transistor run | 1215 | 749 |
| step comparison | 253 | 245 |
| whole bench | 2395 | 1905 |

The whole deck now takes 98,900 Newton iterations at tt against 141,400 before, 30 % fewer. The
CPU times depend strongly on the load: these runs had seven to nine simulations sharing the
eight cores of the machine, as CI has, and the DLL pre-run, which did the same work in both,
took 36 % longer here than in CI. A whole-deck iteration cost 10.5 ms in the transistor run at tt
and 17 to 22 ms in the probes at ff, where more runs were active. The bench stays over the 30-minute
aim at tt and ff under that load. `.options bypass=1` stays off, since it breaks charge
conservation on vctrl (see the failure notes of the loop bench).

The clean-clone CI run started at 09:56 on 21 December (commit 77d6765) gave the same figures at every corner, with 2,271, 2,017 and 2,442 s of CPU at tt, ss and ff.
