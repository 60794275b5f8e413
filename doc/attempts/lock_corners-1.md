# lock_corners, attempt 1

Row: lock at every corner, peak-to-peak phase of every output crossing against the 3.2 GHz grid
of the reference over the last ten reference cycles, at most 10 degrees.

Run: `signoff run signoff/leanlock.toml` in a clean clone (the run `.ci/run` makes), loop bench,
transistor run of the two-run form, schematic.

| Corner | Figure, degrees | Held error after the probe, mV | vctrl moved as the settling loop did |
|---|---|---|---|
| tt | 7.9 | 77.7 | yes |
| ss | 21.6 | -59.2 | no |
| ff | 81.8 | -132.2 | no |

What was tried: the settling run (fitted oscillator, transistor refbuf, sspd, lpf and bias)
locked at every corner and read sixteen taps. The transistor run started at the settled vctrl
with the reference edge placed from the oscillator run's crossing time, then a four-cycle probe
moved the edge by the held voltage it saw.

Why it missed: the bench decides which crossing the loop holds from the slope of the sampler
buffer at the sampling instant, and reads that slope from the nearest stored time points 2 ps
either side. With 12.5 ps between points both reads can land on one point, so the slope sign is
noise. At ss it chose the falling crossing, so the probe moved the edge the wrong way and the run
started further off lock; at ff the start was 30 to 40 degrees off and the loop was still pulling
in over the ten cycles. The loop itself corrected in the right direction at tt.

Next: interpolate the slope over 25 ps, and place the transistor run's edge from the phase that
the settling run holds at the sampling instant rather than from the crossing alone.
