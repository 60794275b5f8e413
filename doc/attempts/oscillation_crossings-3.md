# oscillation_crossings, attempt 3

Row as in attempt 1.

## What was changed

The cross-coupled nfets became nfet_01v8_lvt of the same size, with the tail back at 90 times
ibias and no second segment. At slow-cold the stack of a pfet and an nfet threshold used up the
1.71 V supply, so the pair and not the tail set the current. With the lower nfet threshold the
tail sets it again, and the pfets still set the tank common mode, so the varactors' bias stays.

## Figures

vco bench, schematic, signoff sim of 22 December (build/diag/vL): 0 of 80 runs stopped at
slow-cold, smallest tank swing 0.53 V (code 0 at 0.35 V), and 0 at every crossing of `make
crossings`. Bands 2.935 to 3.460 GHz at tt, 2.792 to 3.326 at ss and 3.066 to 3.600 at ff, within
12 MHz of the unchanged oscillator.

That small shift still moved where the bands cross 3.2 GHz. At tt band 6 now crosses at 0.99 V
against 0.91 V, on the flat top of its curve, and at ss band 11 at 1.14 V against 1.09 V (vco bench, build/vR_ss).
Model bench (schematic with the extracted sspd, build/diag/vL/m_CORNER): at ff every row met
(bandwidth 3.937 MHz, phase margin 58.2 degrees, jitter 0.517 ps). At tt the worst band's bandwidth
fell to 1.10 MHz (84.5 MHz/V on band 6), still inside 1 to 4. At ss the phase margin fell to 39.7
degrees (limit 50) and the jitter estimate rose to 1.71 ps (limit 1.5) on band 11 (32 MHz/V), and
one start code ended in a false lock. Rows held before were lost, so the change was not kept.
