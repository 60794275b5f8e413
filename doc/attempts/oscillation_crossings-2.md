# oscillation_crossings, attempt 2

Row as in attempt 1.

## What was changed

The core tail stayed at 90 times ibias, and a second segment of 30 times was switched in only
while band3 and band2 were both low, so codes 0 to 3 ran at 120 times and the codes that hold
3.2 GHz at tt and ss ran as before.

## Figures

vco bench, schematic, signoff sim of 22 December: 0 of 80 runs stopped at slow-cold, smallest tank
swing 0.49 V (code 4 at 0.35 V), and 0 at every crossing of `make crossings`. Bands 2.933 to
3.466 GHz at tt, 2.797 to 3.330 at ss and 3.060 to 3.606 at ff.

Model bench at ff (schematic with the extracted sspd, signoff sim, build/model_ff): band 0 no
longer reached 3.2 GHz and band 1 not the sampler run's 3.214 GHz, so the sampler run moved to
band 2 and read a track gain of 0.861 against 0.817. The bandwidth came to 4.096 MHz against at
most 4 (3.943 with the unchanged oscillator, build/diag/base0/m_ff), and the jitter estimate to
1.47 ps on band 1 against 0.58 ps. The kick deck at code 2 showed the pass switches' noise on the
segment's gate (device noise 3.08e-22 against 2.22e-22 A^2/Hz). At ss the phase margin read
49.7 degrees (limit 50). Rows held before were lost again, so the change was not kept.

An operating point of the oscillator alone at slow-cold then showed why the tail current helps so
little: the supply current was 0.72 mA with 13.4 uA into ibias and 0.74 mA with 20 uA, and the
tail sat at 20 mV. The pair's two thresholds, not the tail, set the current there (attempt 3).
