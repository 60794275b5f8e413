# oscillation_crossings, attempt 4

Row as in attempt 1.

## What was changed

Attempt 3's low-threshold pair, with the fixed tank capacitors trimmed from 25.5 to 25.35 um a
side to put the bands back where they crossed 3.2 GHz before (a trim of 25.4 um was run too).

## Figures

vco bench, schematic, signoff sim of 22 December (build/diag/vF): 0 of 80 runs stopped at
slow-cold. Bands 2.943 to 3.472 GHz at tt, 2.800 to 3.338 at ss and 3.074 to 3.612 at ff, least
overlap 102.2 MHz. Band 6 now crosses 3.2 GHz at 0.88 V at tt (0.91 V before), and band 11 at 0.99 V at ss (1.09 V before).

Model bench (schematic with the extracted sspd, build/diag/vF/m_CORNER): tt met every row it met
before (bandwidth 3.44 MHz, phase margin 59.7 degrees, jitter 0.42 ps, acquisition 13.38 us). At
ss the phase margin came to 56.7 degrees and the jitter to 0.45 ps, but three start codes (4, 11
and 15) ended in false locks, against none before. At ff the sampler run on band 0 read a held
slope of 282.1 against 266.4 mV/rad, a track gain of 0.865 against 0.817, and the bandwidth came
to 4.19 MHz against at most 4 (3.94 before). Rows held before were lost again, so the change was
not kept.

## What the four attempts show

Each change that keeps every code running at slow-cold moves the bands by a few MHz, and the bent
tuning curve turns that into large changes of the gain at 3.2 GHz on whichever band crosses near
the flat top, and into a different held slope on the model's sampler band. The model rows that
sit near their limits (bandwidth at ff, phase margin and false locks at ss) then flip. The
low-threshold pair is the fix for this row once the tuning curve is straight (pending row
`vco_tuning_curve`), and the row stays pending until then.
