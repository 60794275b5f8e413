# aux_wrong_codes, attempt 1

Row: window codes of the aux sampler and comparator that differ from the sine at each read's own
sampling instant against the measured thresholds, all sixteen taps at 3.1, 3.2 and 3.3 GHz with
the step and arm timing swept, at most 0.

Run: `signoff sim signoff/leanlock.toml aux --corner tt -j 1`, aux bench, schematic, 28.6 CPU
minutes. The ss and ff corners were not run.

| Figure | tt |
|---|---|
| wrong_codes (3.2, 3.1, 3.3 GHz) | 34 (2, 16, 16) |
| Staircase thresholds, held mV | +252.7, -236.8 |
| Held reference, mV (ladder 161 mV) | 224.1 |
| Held amplitude at 2.8, 3.1, 3.2, 3.3, 3.6 GHz, mV | 255.6, 231.9, 229.1, 229.9, 238.5 |
| Hold instant after the tap pin, ps | 456 (sampling instant 426) |
| Step and arm latency, cycles | 2.01, 1.96 |
| Power, mW | 0.14 |

What was tried: the bench was rewritten so that each read's expected code comes from first
principles, the sine at the read's own hold instant with the held gain and lag measured at tap 15
and the thresholds from a DC staircase, all in the same run. It showed that the first bench's
16 of 16 wrong codes at each harmonic came from its assumed 300 ps sample delay.

Why it missed: two things in the block. At the hold the switches inject charge that depends on
the input, so a DC differential is held about 1.42 times larger, and the reference sampler with
it. The latches then add 28 mV of held offset, so the window is about +-181 mV input-referred,
against the specified +-150 mV, and the held 3 GHz amplitude barely clears it. In the reads the
comparator stayed at zero even where the held sample, taken 150 ps before the latch clock, was
+-300 to +-350 mV, well past the staircase's 253 mV. Why the reads and the staircase differ is
not yet known. The tap delays of the 48 reads spread over 20 ps, and the two wrong reads at
3.2 GHz are taps 15 and 8.

Next: compare the latch inputs around the decision in a read and in a staircase step; reduce the
switches' injection into the 5 fF (smaller switches with a matched slower turn-off, or a larger
hold capacitor with the track bandwidth rechecked) and bring the window to +-150 mV
input-referred; then rerun at tt, ss and ff.
