# tap_instant, attempt 1

Row: worst aux sampling instant of taps 1 to 15 against tap 0 plus k times 625 ps, with the
buffer's phase at each instant, at most 12 ps.

Run: `signoff sim signoff/leanlock.toml skew --corner tt`, skew bench, schematic, with the refbuf
replica path (5 idle tri-state outputs on its bus) and the antiphase dummy track-and-hold in sspd.

| Tap | Pin against the grid, ps | Buffer phase against tap 0, ps | Sampling instant, ps |
|---|---|---|---|
| 1 | -4.3 | -2.0 | -6.2 |
| 8 | +3.6 | -2.4 | +1.2 |
| 12 | +11.1 | -1.2 | +9.9 |
| 13 | +12.5 | +2.1 | +14.7 |
| 15 | +15.6 | -0.7 | +14.9 |

The same bench gave 22.2 ps at ss (from the waveforms of the ss run, analysed by the corrected
bench code) and 24.5 ps at ff, with lines of 10.0124 and 10.0268 ns. At ss every tap's buffer
phase sits 9 to 12 ps from tap 0's, because the aux tap-0 sample there comes 80 ps after the main
switch turns off and sees the buffer's step; the skew fix removes that too.

The figure is 14.9 ps at tt. The buffer's own share stays within -2.4 to +2.1 ps on every tap,
so the constant load holds. The pins carry a slope of about 1.3 ps a tap: the line from tap0 to
tap16 measured 10.0168 ns in the skew run, at the control that the bench's line search found for
10.000 ns. The line search and the skew run differ in what else the line carries (the search runs
the DLL alone from rest with its control held; the skew run starts with the previous pulse in
flight and the detector armed), and the 17 ps difference is not explained yet.

Earlier runs at tt gave 9.9 ps (aux bus copy with all 15 idle outputs, slower dummy turn-on,
line search on ideal 10 fF tap loads) and 35.6 ps (8 idle outputs). The second read tap 0's buffer
phase from the crossing nearest its instant, which the main switch's own turn-off moves; read from
the crossing before each instant, as the bench does since, the same waveforms give 18.3 ps, of
which 11.5 ps on tap 1 came from the dummy turning on 0.24 ns after the main switch turned off.
The dummy's pass gates were widened for that.

Next: take the line period from the skew run itself (its tap16 edge a period after tap0 is in
the run) and correct the control once before the in-phase run, or start the DLL a few cycles
earlier and let its own detector lock the line.
