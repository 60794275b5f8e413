# tap_instant, attempt 2

Row: worst aux sampling instant of taps 1 to 15 against tap 0 plus k times 625 ps, with the
buffer's phase at each instant, at most 12 ps.

## What was changed

Attempt 1 left a slope of 1 to 1.7 ps a tap on the pins, because the skew run's line was 10.012
to 10.027 ns long at the control that the bench's line search found for 10.000 ns. The cause is
the start of the line search. It ran the DLL alone from rest and timed the first pulse, while the
skew run starts with the previous pulse in flight. Held at one control, the first pulse from rest
crosses the line in 10.000 ns at tt and the following ones in 10.002, 10.012 and 10.020 ns, as
the starving bias settles under the line's edges. A line started with a pulse in flight, as the
skew run is, measured 10.017 ns at once at the same control, against 10.017 ns in the skew run
itself (scratch decks on the clean-clone run's tt header, schematic).

The fine step of the line search now starts the DLL as the skew run does (previous pulse in
flight, reference edge at the same delay) and times the pulse after it. The coarse step still
runs from rest, since it only brackets the control. The arming flip-flop's master latch is now
set in the skew run's start as well. Left free, it came up low at ss in the quadrature run, and
the start switch emptied vctl there (-736 mV in 4.7 ns), which moved that run's taps.

The analysis fault at ff (item below) was fixed in the same bench.

## Figures

Skew bench, schematic, main hold on the reference edge (as in the committed refbuf).

| Corner | Line in the skew run, ns | Worst tap | Worst error, ps | Buffer term, ps | CPU, s | Run folder |
|---|---|---|---|---|---|---|
| tt | 10.0026 | 1 | 7.6 | -2.9 to +2.3 | 532 | build/work/skew2/run_a2_tt/spec/skew/tt |
| ss | 10.0013 | 15 | 7.9 | +0.6 to +5.3 | 493 | build/work/skew2/run_a2_ss/spec/skew/ss |
| ff | 10.0042 | 15 | 15.2 | -3.8 to +13.0 | 486 | build/work/skew2/run_a2_ff/spec/skew/ff |

The pins now lie within -6.6 to +2.9 ps of their grid at every corner. Taps 1 and 2 sit 3 to 7 ps
early at each, so tap0 itself is late by about that much against the rest of the line.

## Why ff missed

At ff the buffer's crossing before the tap-0 instant is 13 ps late against those before taps 1 to
15, because the main switch, which turns off 233 ps before tap0 with the hold on the reference
edge, and the antiphase dummy turning on after it stretch that one buffer cycle to 325 ps. Every
other tap is read against that crossing, so the error grows to 15.2 ps on tap 15.

## Analysis fault at ff

The first ff run of the clean-clone CI stopped in its analysis with "no rising crossing within a
period before 3.503e-09 s". The tap-0 instant fell 3 ps before a buffer crossing, and the crossing
before it lay 325 ps back, more than the 312.5 ps that the read allowed. It was the read, not the
circuit: the cycle is stretched by the samplers' switching and the buffer runs on. The read now
accepts a crossing up to 1.5 periods back, while a missing crossing (two periods) still fails.
The same waveforms then give -519.6 ps of skew and 36.2 ps of tap error (old line search), and
the rerun at ff gave -519.5 ps and 36.3 ps (build/work/skew2/run_ff1/spec/skew/ff, 475 s).
