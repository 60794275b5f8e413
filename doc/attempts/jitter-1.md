# jitter, attempt 1

Row: integrated jitter from 10 kHz to 50 MHz, estimated from .noise and device noise, at most
1.5 ps rms (model).

Run: `make model CORNER=tt` (the model bench through `signoff sim`, run folder
build/signoff/model/tt) and the same bench at ss and ff, the model fitted to the schematic block runs of
that corner. The worst band is the one with the lowest bandwidth.

| Source | tt, fs rms | ss, fs rms | ff, fs rms |
|---|---|---|---|
| oscillator, white | 125.7 | 138.1 | 127.9 |
| oscillator, flicker | 3981.5 | 2402.4 | 6607.1 |
| total, worst band | 3985 | 2413 | 6609 |

The reference buffer, DLL lead-in, sampler kT/C, Gm pump and filter resistor give 17.5, 9.4,
8.5, 73.6 and 95.3 fs at tt.

What was tried: the oscillator's impulse sensitivity h(theta) comes from 24 charge kicks of 5 fC
in one transient, its white noise from .noise at 16 bias points over the cycle with the tank held
by a source, and its flicker from the mean of h times the mean low-frequency excess of those
points. Every other source is within its share of the budget.

Why it missed: the mean of h came out at -4.1e11 rad/C against an rms of 7.5e11 rad/C with the
oscillator that feeds its varactors from a decoupled node, and that mean sets the flicker share.
A slow differential current flows through the coil and should move the phase very little, so a
mean of this size points at the measurement: the phase step after a kick still grows with the
settling time allowed (seen on the first oscillator, 4 to 16 periods), so part of each step is a
slow recovery of the tank's bias and control nodes, not the kick's final phase. The white part
and the other sources give about 0.2 ps.

Next: measure the flicker path directly, by the frequency's sensitivity to the tail and bias
currents and to the varactor node against the .noise of those nodes, and take the kick steps only
once the step has stopped growing.
