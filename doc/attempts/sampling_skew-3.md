# sampling_skew, attempt 3

Row: main sampling instant minus the aux tap-0 instant, modulo the reference period, each with
its track path's phase at 3.2 GHz, within -26 to +26 ps at every corner.

## What was changed

The main track window ends on tap0 again, through the copy of the aux tap path of attempt 1
(tri-state inverter onto a bus with 5 idle outputs, then the nand2_4 sampler clock gate). The
selected inverter of that copy replaces the tap0 dummy, so tap0 carries the same gates as before.

Attempt 1 was set aside because the loop bench's whole-deck run started the DLL at its bisected
control, from rest, and its control then moved 29 to 32 mV in the run and took the hold with it.
The loop and settle benches now run the DLL first alone, with the bias block, the refbuf and an
aux tri-state inverter on every tap, from the bisected control with a pulse already in the line,
for 20 reference cycles. Every node of the DLL at the end of that run, with the taps and its bias
input, is the start of the whole-deck runs, taken at the instant that matches each run's own
reference delay.

## Figures

Skew bench, schematic, hold on tap0 with 5 idle outputs on the copy's bus.

| Corner | Main hold after tap0, ps | Main instant from it, ps | Aux hold after tap0, ps | Aux instant from it, ps | Skew, ps | Run folder |
|---|---|---|---|---|---|---|
| tt | 358.5 | +15.3 | 460.4 | -66.7 | -19.9 | build/work/skew2/run_a3_tt/spec/skew/tt |
| ss | 499.4 | +26.8 | 672.1 | -71.4 | -74.5 | build/work/skew2/run_a3_ss/spec/skew/ss |
| ff | 282.7 | -0.3 | 328.2 | -47.7 | +1.9 | build/work/skew2/run_a3_ff/spec/skew/ff |

With 7 idle outputs the ss run gave -13.2 ps (main hold 547.7 ps after tap0,
build/work/skew2/run_a3c_ss/spec/skew/ss) and with 8 it gave +30.6 ps (571.2 ps,
build/work/skew2/run_a3b_ss/spec/skew/ss). Each idle output moves the main hold about 24 ps at
ss, 12 ps at tt and 5 to 8 ps at ff, and the aux instant moves with it once the main switch turns
off within some 35 ps of the aux sample, because the main switch's kick on the buffer then falls
inside the aux track. The copy's bus therefore cannot hold all three corners: 5 outputs miss ss,
and 7 outputs, which meet ss, put the main hold at tt where 8 put it at ss.

A whole-deck loop run at tt in a private copy of the tree, with the DLL pre-run, held the DLL's
control within 0.1 mV over its 18 cycles and tap0 within 0.1 ps, against 5.7 mV at tt in the
clean-clone CI run with the old start (build/work/skew2/run_loop_tt/spec/loop/tt, transistor run
only). Its start placement was wrong, because the probe's line error still paired each tap16 edge
with the tap0 edge after it, which the pulse in flight shifts by one; the pairing now takes the
nearest tap0 edge.

Loop bench, schematic, hold on tap0, DLL pre-run of 20 cycles at a 10 ps step (runs
build/work/skew2/final_loop_CORNER/spec/loop/CORNER, on the work tree before the DLL block's
latest change):

| Corner | lock_wander, deg | Start error, deg | Held peak, mV | DLL control moved, mV | Power with the clock outputs unloaded, mW | CPU, s |
|---|---|---|---|---|---|---|
| tt | 5.94 | 1.81 | 64.6 | -0.06 | 17.62 | 1867 |
| ss | 11.05 | 0.15 | 33.6 | +1.37 | 14.70 | 1758 |
| ff | 11.78 | 2.38 | 65.2 | +0.05 | 21.90 | 2101 |

The clean-clone CI run, with the hold on the reference edge and the old DLL start, gave 1.79, 11.68
and 19.20 degrees, and its DLL control moved 5.7, 25.9 and 20.5 mV. The loop rows that were met
stay met: lock_typical at tt, loop_start and loop_held at every corner, power at tt. The wander
at tt grew because that run's first sample came 45 mV from zero and the loop was still moving to
its own equilibrium (-65 mV held) in the last ten cycles. At ss the pre-run ended 15.8 mV short of
its lock, because the bisection's ideal bias current puts the control about 50 mV off there. The
pre-run is now 28 cycles at a 20 ps step, which settled a DLL-only run at ss to within 1 mV and
costs less than the 20 cycles at 10 ps (checked on the pre-run alone at tt and ss, not yet in a
whole loop run). The settle bench was not run with these changes.

## Why it missed

The match of the two paths holds at tt and ff but not at ss, where the gates of the two paths
scale differently: the copy's bus carries 10 fewer idle outputs than the aux bus, and that
difference is a gate delay, while the offset it cancels (the main switch turning off through its
bootstrap after trk_n, against the aux pfets turning off early in their clock edge) is not.

## Next

Remove the offset where it arises, so the copy can carry the aux bus's full load: turn the main
switch off from the nand2_4 edge as directly as the aux pfets are (sspd), or generate the decoder
table for each corner's measured skew.
