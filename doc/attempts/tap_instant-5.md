# tap_instant, attempt 5

Row: worst aux sampling instant of taps 1 to 15 against tap 0 plus k times 625 ps, with the
buffer's phase at each instant, at most 12 ps.

## What was changed

The refbuf's track drivers were doubled (nand2_8 and inv_16, sampling_skew attempt 6), which put
the main hold back near the schematic's instant.

## Figures

Model bench, skew run, extracted sspd, lead's single-bench runs of 22 December
(skewB/build/m_CORNER): 13.04 ps at tt, 22.20 at ss and 10.59 at ff. The other variant of that
attempt, with no idle outputs on the copy's bus, read 11.65, 19.86 and 12.87 ps. The row stays
missed at tt and ss; which tap and which buffer kick set the worst error on the drawn layout is
not traced yet.
