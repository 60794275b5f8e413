# tap_instant, attempt 4

Row: worst aux sampling instant of taps 1 to 15 against tap 0 plus k times 625 ps, with the
buffer's phase at each instant, at most 12 ps.

## What was changed

sspd was drawn and the benches simulate its extraction. The first drawn version (about 70 fF of
wiring on each track clock) read 21.15 ps at tt, and the rerouted one (44 fF a clock, 2 fF
between them) 22.51 ps (model bench, skew run, lead's single-bench runs build/x14/model_tt and
build/x14/model3_tt), against 8.08 ps on the schematic.
