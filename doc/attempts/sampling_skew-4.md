# sampling_skew, attempt 4

Row: main sampling instant minus the aux tap-0 instant, modulo the reference period, each with
its track path's phase at 3.2 GHz, within -26 to +26 ps at every corner.

## What was changed

sspd was drawn and every bench now simulates its extraction (capacitance only). Nothing else
moved: the main window still ends on tap0 through the copy of the aux tap path with 5 idle
outputs on its bus (attempt 3). This is the first figure on the extracted layout.

## Figures

Model bench, skew run at tt, extracted sspd (first drawn version), every other block schematic
(lead's single-bench run, build/x14/model_tt):

| Figure | Schematic (third CI run) | Extracted layout |
|---|---|---|
| Main hold edge after tap0, ps | 358.5 | 486.6 |
| Main instant from it, ps | +15.3 | +28.5 |
| Aux hold edge after tap0, ps | 460.5 | 458.7 |
| Aux instant from it, ps | -66.7 | -76.4 |
| sampling_skew, ps | -19.95 | +132.76 |
| Main held amplitude, mV (buffer peak) | 205.7 (298.0) | 154.5 (317.0) |

The drawn block put about 70 fF of wiring on each of trk_p and trk_n, 22 fF of it between the
two, which switch in opposite directions; the schematic estimated 5 fF on each. The refbuf's
nand2_4 and inv_8 drive that load, so the main switch turned off 128 ps later.
