# sampling_skew, attempt 5

Row: main sampling instant minus the aux tap-0 instant, modulo the reference period, each with
its track path's phase at 3.2 GHz, within -26 to +26 ps at every corner.

## What was changed

The drawn sampler's track clocks were rerouted: trk_p and trk_n run 2.5 um apart with a vss lane
between them, each channel track spans only the devices it reaches, and the ports of trk_p,
trk_n, hold_p and hold_n sit on the nets inside the block instead of at the end of edge tracks.
The top now puts the Gm and bias parts side by side above the sampler. In the whole block's
extraction each trk net carries about 44 fF of wiring, 2.0 fF of it between the two (from 70
and 22 fF).

## Figures

Model bench, skew run at tt, extracted sspd (lead's single-bench run, build/x14/model3_tt):

| Figure | Attempt 4 | This attempt |
|---|---|---|
| Main hold edge after tap0, ps | 486.6 | 451.3 |
| Main instant from it, ps | +28.5 | +24.8 |
| Aux instant from its hold edge, ps | -76.4 | -76.2 |
| sampling_skew, ps | +132.76 | +93.38 |
| worst_tap_error (tap_instant), ps | 21.15 | 22.51 |

Still missed. The remaining 44 fF on each clock is mostly two met2 buses of about 90 um in the
sampler's two channels, because the devices on the clocks sit third to ninth from the outer edge
of each half. Moving them next to the axis left no room for the antiphase hold cap's riser.
