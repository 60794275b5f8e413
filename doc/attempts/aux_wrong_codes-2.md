# aux_wrong_codes, attempt 2

Row: window codes of the aux sampler and comparator that differ from the sine at each read's own
sampling instant against the measured thresholds, all sixteen taps at 3.1, 3.2 and 3.3 GHz with
the step and arm timing swept, at most 0.

Run: `signoff sim signoff/leanlock.toml aux --corner tt -j 1`, aux bench, schematic, 28.4 CPU
minutes, with the ladder's middle units at 150 mV and the sampler change below. The ss and ff
corners were not run, and neither was the skew bench.

| Figure | Attempt 1 (tt) | This run (tt) |
|---|---|---|
| wrong_codes (3.2, 3.1, 3.3 GHz) | 34 (2, 16, 16) | 29 (15, 4, 10) |
| Staircase thresholds, held mV | +252.7, -236.8 | +223.4, -223.4 |
| Input-referred window at DC, mV | about +-181 | about +-167 |
| Held reference, mV | 224.1 (ladder 161 mV) | 201.3 (ladder 150 mV) |
| Held amplitude at 2.8, 3.1, 3.2, 3.3, 3.6 GHz, mV | 255.6, 231.9, 229.1, 229.9, 238.5 | 306.6, 291.6, 283.5, 277.8, 265.1 |
| Sampling instant after the tap pin, ps | 426 | 450 |
| Step and arm latency, cycles | 2.01, 1.96 | 2.01, 1.96 |
| Power, mW | 0.14 | 0.14 |

## Why the reads stayed at zero

We ran short decks of the aux block alone (tt, schematic, tap 15, a 3.2125 GHz source, latch,
result-latch, arm-synchroniser and clock nodes saved). The arm synchroniser gave one latch clock
per arm, and the result latches followed the StrongARM outputs every time. The latches themselves
decided zero. A sample taken on the sine's slope was held at +382 mV against a held reference of
192 mV, but its common mode had fallen to 687 mV while the reference sampler's stayed at 821 mV.
The input pair then had much less overdrive than the reference pair, so the window seen by a
slewing sample was far wider than the staircase's. A sample at the crest, where the input barely
moves, was held at +300 mV with a common mode of 772 mV and read correctly, as did the DC
staircase.

The cause is in the sampler. Its pfets open first and the nfets set the sampling instant, but a
standard nfet cuts off near 1 V with its body effect. The rising side of a slewing input was
therefore held on the pfet edge, early and low, while the falling side tracked to the nfet edge.
The reference is DC and never sees this. The bench's read protocol is not the cause. It arms one
cycle after the step where the logic waits three, but at tt the ring has shifted about one cycle
before the latch fires, and a read on the wrong tap would be caught by the bench's tap-delay check.

## What was changed

The sampler's nfets (all aux_gate switches) are now the low-threshold device, so the nfet carries
the whole range once the pfet has opened. The mux and sampler-clock cells are unchanged. In the
same short decks the slope samples were held at +474 and -477 mV with a common mode 70 to 84 mV
below the reference's and read +1 and -1, and the crest samples read +1 and -1 as well.

## Why it still misses

The comparator now follows the held sample, but the held sample no longer follows the sine that
the bench fits at tap 15. At 3.2 GHz every tap was held at -164 mV where the fit expects -27 mV, so
15 reads gave -1 against an expected 0. At 3.3 GHz the held values jump from +199 to -254 mV
between neighbouring taps, a pattern of plateaus rather than a sine. The reads also switch between
164 and 186 mV held, while the staircase gives +-223 mV. The slewing input still moves the held
common mode and the effective sampling instant, and a four-point fit at 90 degrees does not
describe it.

The lower threshold device also moved the sampling instant 24 ps later (the hold edge 43 ps later)
at tt, probably because the sampler-clock inverter now drives more channel charge. The refbuf replica was
trimmed against the old instant, so the main to tap-0 skew has moved by about that much. This has
not been simulated.

## Next

Rerun the skew bench with this sampler. Measure the held response against source phase at 16 or
more phases a harmonic, with the common mode, and shorten or remove the interval in which only the
nfets conduct. Then trim the ladder for the measured gain, since the window is +-167 mV at DC
against +-150 mV, and rerun the aux bench at tt, ss and ff.
