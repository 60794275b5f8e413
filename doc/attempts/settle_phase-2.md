# settle_phase, attempt 2

Row: spread of the last ten main samples' phase in the settling run, at most 2 degrees at tt,
ss and ff.

Runs: `signoff sim signoff/leanlock.toml settle --corner CORNER -j 1`, schematic. The tt and ff
runs were made in a private copy of the tree (build/work/settle2/a2_tt and a2_ff), the ss run in
the shared tree with the other blocks' changes of the same hour (build/work/settle2/main_settle_ss2).

## What was changed

- Logic: the acquisition gear is held 16 cycles after lock (GEAR_HOLD = 16), so it drops at
  cycle 38 of the run.
- Filter: the dummies of attempt 1 leave mid. Full-size dummies sit on vc1 only, gated in
  antiphase to the bypass (nfet dummy on gear_n, pfet dummy on gear). A scratch run of the filter
  alone at tt (build/work/settle2/lpfcheck) gave these steps at the gear drop:

| Filter | vc1 step, mV | integral of vctrl - vc1, V s |
|---|---|---|
| no dummies | +0.73 | 2.3e-11 |
| attempt 1, dummies on mid and vc1 | 0.00 | 1.1e-10 |
| attempt 2, dummies on vc1 | 0.00 | 4.0e-11 |

- Bench: 50 cycles, 12 after the gear drop. The settled figures read the oscillator's phase
  node, as in attempt 1.

## Figures

| Figure | tt | ss | ff |
|---|---|---|---|
| settled_error_deg | 2.11 | 2.09 | 1.79 |
| start_held_mv | 54.6 | 77.5 | 95.4 |
| lock_detected_cycle | 22 | 22 | 22 |
| settle_cpu_s | 1739 | 1616 | 1844 |

The ff run took just under the bench's 35-minute time-out on a loaded machine.

## Why tt and ss missed

The gear drop itself now moves the phase by only 0.3 degrees at tt. Before the drop the phase
had held within 0.3 degrees for five cycles, but vc1 was still 1.3 mV below its lock value and
rising 0.05 mV a cycle. The acquisition gear held vctrl on frequency with a proportional term
of 1.1 mV (held voltage -16.7 mV). The normal gear halves that term, so vctrl fell 0.35 mV below
lock and the phase walked down 0.23 degrees a cycle for the rest of the run. This is the slow
tail of the filter zero after the 30-degree pull-in, which the 16 cycles of extra gear do not
remove at the lowest-gain band of tt (106 MHz/V). At ss the phase held within 0.1 degree for
four cycles after the drop and then walked down 0.3 degrees a cycle in the same way.

## Next

Make the drop bumpless for the proportional term: at the drop, move vc1 up by half of the
average vctrl - vc1 of the acquisition gear, so vctrl keeps its value. A longer gear hold also
works in the scratch loop calculation, but the run would pass the 35-minute time-out at ff.

## The ss run

The first ss run in the shared tree (build/work/settle2/main_settle_ss) stopped after the probes.
With the DLL now started settled, the first probe sampled 27 degrees from the held zero and the
second probe, aimed at 30 degrees, sampled within 2 degrees of it, so the sampler's lag could
not be fitted. The second probe now aims at -30 degrees in that case, and the ss run was
repeated (build/work/settle2/main_settle_ss2). That run is the one in the table.
