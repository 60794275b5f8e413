# acquisition, attempt 1

Row: time from a cold start to true lock at 3.2 GHz, worst over every start code and 32 start
phases each, at most 20 us (model).

Run: the model bench through `signoff sim ... model` at ss (run folder build/work/plant2/ss), then at
tt (build/work/plant2/tt), the RTL in Icarus around the per-cycle plant fitted to the schematic block
runs of that corner. ff was not run.

| Corner | before, us | with the pump curve, us | uncorrected starts | runs over 20 us |
|---|---|---|---|---|
| ss | 17.42 | 31.86 | 0 | 30 of 512 |
| tt | 9.94 | 44.85 | 0 | 65 of 512 |

What changed: the plant now takes the pump current from a DC sweep of the held voltage from -500
to +500 mV in each gear, not Gm times the held voltage. At ss the pump gives +2.66 uA at -200 mV
and +2.88 uA at -500 mV in the normal gear, and 10.3 to 12.1 uA in the acquisition gear, against
4.4 and 16.6 uA at 200 mV from Gm. The window from the ladder also moved (ss 142.5 mV against
152.3 mV before, tt 150.0 against 160.3), since the aux block changed between the runs. The
acquisition run alone, on the ss run's parameters with the curve left out, gives 17.1 us, so the
slower time comes from the pump curve.

Why it missed: the worst runs start far below the lock band (codes 0 to 3) and visit five to
eight bands with 64 to 80 presets, where before at most four bands and 32 presets (ss) and two
bands and 16 presets (tt) were visited. With the pump clipped at about a third of its small-signal
current at the held peak, pull-in from the sweep stop is slower, and we take it that more band
attempts end before lock; the logic's trace of a worst run was not read yet.

Next: find which step of the logic's band search times out with the slower pull-in, and whether
a wider tail in the acquisition gear or a longer settle allowance in the logic brings the worst
start back under 20 us. The limit stays.
