# lock_corners, attempt 7

Row: lock wander of every output in the twelve-cycle transistor run at most 10 degrees at every
corner. This record also holds loop_start, loop_held and model_agreement, which the same run
gives.

## What was changed

sspd is drawn and the loop bench simulates its extraction, with the refbuf's track drivers
doubled (sampling_skew attempt 6). In the fourth CI run the bench stopped at tt before its
transistor run: both probe runs sampled within 8 degrees of the held zero, too little spread to
fit the held gain and the lag together. The bench now takes the lag from the sampler runs' held
slope when that happens (tests/test_loop_start.py), which changes nothing where the probes spread.

## Figures

Loop bench, extracted sspd, every other block schematic:

| Corner | lock_wander, deg | start error, deg | held peak, mV | model error, % | Power with the clock outputs unloaded, mW | Run |
|---|---|---|---|---|---|---|
| tt | 6.00 | 0.33 | 14.2 | 2.52 | 17.75 | single-bench run of the final bench (loopfix/build/loop_tt) |
| ss | 4.23 | 7.12 (missed) | 24.3 | 7.03 | 14.80 | fourth CI run |
| ff | no figure | | | | | fourth CI run |

The schematic gave 4.75, 5.03 and 3.38 degrees of wander (third CI run). At ff the transistor run
stops at its first time step with "timestep too small" on the start-hold source of the DLL's
xt16.mid node, after both probe runs went through from the same kind of start. The cause is not
traced yet.

The fifth CI run of 22 December (clean clone, commit e6bb589, with the divider's swing reference)
went through at every corner: lock_wander 6.28, 4.24 and 2.17 degrees, start error 0.33, 7.13
and 0.17 degrees, held peak 14.3, 24.1 and 11.5 mV, model error 2.52, 7.03 and 4.30 % at tt, ss
and ff. lock_corners, loop_held and model_agreement are met at every corner, and loop_start
stays missed at ss.
