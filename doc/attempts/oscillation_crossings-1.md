# oscillation_crossings, attempt 1

Row: runs of the vco bench (sixteen codes at five control voltages, bias from the bias cell) whose
tank does not keep its swing from a 0.2 V kick, at most 0, at ss with 1.71 V and -40 C.

Before any change the row read 17 (codes 0 to 2 at every control voltage, code 3 at 0.35 and
0.625 V; vco bench, schematic, signoff sim of 22 December). The bias cell gives 13.4 uA there.

## What was changed

The core tail went from 90 to 104 times ibias on every code, with a second segment of 32 times
that band3 low switched in, so codes 0 to 7 ran at 136 times. An earlier variant with 136 times
on every code lowered the top band at ss to 3.288 GHz and was set aside, and 120 times on every
code gave 3.302 GHz at ss.

## Figures

vco bench, schematic, signoff sim of 22 December (lead's scratch configuration build/diag/vA):
0 of 80 runs stopped at slow-cold, smallest tank swing 0.78 V. Bands 2.928 to 3.447 GHz at tt,
2.796 to 3.316 at ss and 3.053 to 3.583 at ff, least overlap 88.4 MHz.

Model bench on the same tree (schematic with the extracted sspd, signoff sim, the lead's build
folders, since overwritten): 4 false locks at ss against 0 before, and at ff the jitter estimate
rose to 3.81 ps (row at most 1.5), with the kick deck's impulse sensitivity mean at -1.63e11 rad/C.
The loop bench at tt stopped in its band search, because code 7's curve no longer reached
3.2 GHz (3.1921 GHz at 1.45 V).

The row was met, but rows held before were lost, so the change was not kept.
