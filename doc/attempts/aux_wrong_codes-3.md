# aux_wrong_codes, attempt 3

Row: window codes of the aux sampler and comparator that differ from the sine at each read's own
sampling instant against the measured thresholds, all sixteen taps at 3.1, 3.2 and 3.3 GHz with
the step and arm timing swept, at most 0.

Runs: `signoff sim signoff/leanlock.toml aux --corner X -j 1 --out build/work/aux3/X` for tt, ss
and ff, aux bench, schematic. The aux block is unchanged from attempt 2. The settle, skew and loop
benches were not rerun, since nothing they simulate changed.

| Figure | tt | ss | ff |
|---|---|---|---|
| wrong_codes (3.2, 3.1, 3.3 GHz) | 8 (0, 4, 4) | 32 (0, 16, 16) | no figure (below) |
| Staircase thresholds, held mV | +208.2, -181.1 | +197.0, -183.3 | beyond +-226.5 |
| Held reference, mV | 166.7 | 173.8 | 170 to 172 |
| DC gain of the sampler | 1.08 | 1.23 | about 1.08 |
| Input-referred window, mV | about +-180 | about +-154 | beyond +-210 |
| Held amplitude at 2.8, 3.2, 3.6 GHz, mV | 299.3, 276.8, 269.2 | 228.6, 218.0, 210.9 | not printed |
| Sampling instant after the tap pin, ps | 442 | 663 | not printed |
| CPU minutes | 19.2 | 19.2 | about 20 |

## What we found

We measured the held response of the block alone against source phase in short decks at tt,
16 phases a harmonic at 3.2 and 3.3 GHz and a DC staircase, with the held common modes. The held
values follow one sine to within 16 mV (rms 9 mV, mostly second harmonic), with 285 mV of
amplitude and 52 ps of lag at 3.2 GHz. A run in which every cycle sampled the same phase gave the
same held value as the sweep at that phase, so the sampler keeps no memory between reads.

The wrong codes of attempts 1 and 2 came mostly from the bench. Its read run placed the fine time
steps from a median of tap-15 pin times taken in four cycles, which fell between two cycles, so
every window sat 5 ns before its hold and the 48 evaluated holds were stepped at 70 to 85 ps. The
threshold staircase had no fine steps at all, which made the DC gain 1.31 instead of 1.14 and the
held reference 199 mV instead of 172 mV. Two changes tried on the sampler in the short decks gave
nothing: driving the nfets from a separate nand2_1 and inv_8 moved the nfet edge 130 ps after the
pfet edge, and a nor2_4 from the mux output 61 ps after it (48 ps before), both with a larger
residual. A tail precharge in the StrongARMs changed the held values by less than 10 mV.

## What was changed

In the bench (benches/aux.py):

- The tap, hold and evaluation delays are taken per cycle, from a probe run of two holds.
- The characterisation windows are placed from the probe, 200 ps before each hold.
- The read windows cover only the holds that the arm synchroniser can evaluate (both candidates
  where arm lands within 1 ns of an evaluation clock).
- The staircase runs at the end of the read run on tap 0, with fine steps, and now spans
  +-60 mV around the nominal threshold.
- The bench fails when an evaluated hold lies outside its fine steps.
- It prints the sampler's DC gain and the input-referred window.

For run time, the fine breakpoints are 3 ps apart, which gives steps of at most 1.2 ps (ngspice
cuts the step after each breakpoint to a tenth and doubles it), and the step limit outside the
windows is 500 ps. Only the tap being read and the one read before it run in the read run.

## Why it still misses

The 16 reads at 3.2 GHz are right at tt and ss, but at 3.1 and 3.3 GHz the reads
near a threshold are not. At tt, three held samples lay 21 to 24 mV from the fitted sine (for
example 177.9 mV held where 154.1 mV is expected), and near the crests the comparator read zero
for held samples up to 226.7 mV against a staircase threshold of 208.2 mV, and +1 for 177.9 mV.
The comparator's threshold in the reads therefore moves by about 20 mV either way from the DC
staircase's. Both effects follow the held common mode, which moves between 759 and 800 mV with the
input's phase at the hold (short decks at tt), while the staircase holds a DC level. Both exceed
the bench's 10 mV guard.

The staircase resolves each threshold only to about 14 mV held (12 mV source steps). An earlier
tt run of the same bench with a 200 ps step limit outside the windows (build/work/aux3/t3) gave
5 wrong codes and an upper threshold of +194.6 mV, bracketed by 187.0 and 202.3 mV, where this
run brackets it by 200.8 and 215.7 mV. Both fit a threshold near 201 mV.

At ss the held amplitude at 3.1 to 3.3 GHz is only 217 to 221 mV, 0.59 of the DC gain, against
thresholds of +197 and -183 mV. The crest reads fall to zero in the same way and the 3.1 and
3.3 GHz patterns fail the single-sine check, which counts each as 16 wrong.

At ff the bench stops with no figure: neither latch switched anywhere on the staircase, which
reached +-226.5 mV held (+-210 mV at the source) against a held reference of about 171 mV. In the
reads the held samples reached +-291 mV and the latches gave +1 and -1 only twice each. The held
common mode of the signal was 753 to 762 mV against 782 to 788 mV for the reference, about twice
the difference at tt, so the input pair has far less overdrive than the reference pair and the
window widens well past the reference. The attempt-2 ff run stopped the same way.

On the tables' scale (window = 150 mV), the held amplitude at 2.8 and 3.6 GHz is 231 and 207 mV
at tt and 180 and 166 mV at ss, below the 255 mV that the table generator needs at 3.6 GHz
(it reports ambiguous rows from 250 mV down), so the tables were not regenerated.

## Next

Make the sampler's turn-off symmetric (or bottom-plate), so the held common mode no longer moves
with the input's phase, and match the held common modes of the signal and reference samplers, so
the aux window equals the ladder's 150 mV. A ladder of about 130 mV would give +-150 mV in aux
mode, but the same ladder sets the main-mode window, which would then be +-130 mV, so the ladder
was left at 150 mV. Widen the track bandwidth so the held amplitude at 3.6 GHz reaches the table
generator's 255 mV on the window's scale.
