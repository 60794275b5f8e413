# dll_tap_error, attempt 4

Row and run as in attempt 1, with the change below. Every figure is from the schematic.

Changed: the MIM dummies on taps 1 to 15 are replaced by gate copies of tap0's extra load, an
idle einvp_2 on every tap and a buf_2 on every tap except 2, 4, 8 and 12, where refbuf's
inverter or the aux mux2 input already stands in for the buf_2. tap16 already carried gate
copies since attempt 3. The detector and pump are unchanged.

| Corner | Lock, cycles | Settled line error, ps | tap1 error, ps | Worst tap error, ps | CPU, s |
|---|---|---|---|---|---|
| tt | 44.2 | +5.7 | 0.0 | 6.5 (tap 15) | 827 |
| ss | 61.2 | +9.5 | +0.7 | 10.1 (tap 15) | 844 |
| ff | 38.2 | +2.5 | -0.9 | 4.2 (taps 7 and 8) | 859 |

Run folders: build/work/dll4/A_tt, A_ss and A_ff, run from a copy of the committed tree with
only this DLL changed. The CPU times were taken while six other simulations shared the machine
(attempt 3 took 603 to 719 s).

At ss the step at tap 1 is gone (+3.1 ps in attempt 3, +0.7 ps now), so the worst tap error
there is close to the long line's share, 15/16 of 9.5 ps. tt moved from 6.8 to 6.5 ps and ff
from 3.6 to 4.2 ps. The line itself settles long by the same amount as in attempt 3, because the
detector and pump did not change, and lock takes the same number of cycles.

## Static offset of the detector and pump

A scratch deck (build/work/dll4/pump, gen.py) holds the switch drivers, pump, servo and bias
of the DLL, drives the fast and slow detector outputs through kit buf_1 cells with equal
350 ps pulses, holds vctl with a voltage source, and integrates the charge into vctl over the
last five of twenty periods. The charge divided by the 20 uA pump current is the line offset
at which the closed loop would settle (positive means long). At tt and 0.89 V it reads +6.7 ps
against +5.7 ps in the dll bench, and at ss and 0.86 V +13.6 against +9.5, so the deck
reproduces most of the offset without the line, the taps or the flip-flops.

| Variant (tt unless noted) | vctl 0.4 V | vctl 0.89 V | vctl 1.2 V |
|---|---|---|---|
| As built | +1.6 | +6.7 | +18.1 |
| As built, ss (0.86 V) | | +13.6 | |
| Pump current doubled (40 uA) | | +12.6 | |
| Switches four times wider | -67.8 | -10.5 | +28.7 |
| Switches smaller (pfet 0.42/0.35, nfet 0.42/0.15) | -1.4 | +8.3 | +19.7 |
| Both edges make-before-break (nor2/and2, or2/nand2) | -27.4 | -34.8 | -27.9 |
| Complementary drive, inverter against transmission gate | +33.2 | +35.8 | +42.7 |

The offset follows vctl, about 20 ps a volt as built. That would fit the crossings' signs if the
low passives raise vctl there (the bench prints no vctl without lock, so this was not read), and
slow_cold, whose line settles 7.7 ps short, locks at 0.36 V. Cutting the nfet switches' channel
area three times and the pfets' by a third moved the offset by under 2 ps, so channel charge is
not the cause, while a doubled current or wider switches made it larger. We read it as the
current split at the switch edges. The vctl switch of each pair leads its idle switch by one
inverter, so a pair is make-before-break as a pulse starts and break-before-make as it ends, and
over both intervals the current divides by the switches' overdrive against pu or pd, which sat
0.2 to 0.4 V from vctl wherever the deck read them. That split moves with vctl in opposite senses
for the pfet and the nfet pair, so the two pumps stop cancelling. Both variants that make the two
edges alike flatten the offset over vctl (7 to 10 ps from 0.4 to 1.2 V against 16.5) but add a
constant 28 to 45 ps, because the two pumps' transfer edges then pass different gates. Neither
was put into the DLL.

Met at every corner: 6.5, 10.1 and 4.2 ps at tt, ss and ff against at most 12. The margin at
ss is 1.9 ps and comes from the long line, so the row still rests on the detector and pump
offset. That offset also keeps the DLL from locking at three crossings: with this change the
line still settles +16.8, +15.0 and -10.5 ps off at fast_hot_low, slow_low_passives and
fast_high_passives (runs build/work/dll4/X_fast_hot_low, X_slow_low_passives and
X_fast_high_passives, 825 to 920 CPU s each), as before.

Next: one complementary drive for both pumps whose two outputs cross at mid-rail with equal
slopes (the inverter against transmission gate variant, sized so that its outputs match), so
that each pair transfers its current where the gates cross rather than at a threshold set by
vctl. It should be checked in the scratch deck from 0.3 to 1.3 V at tt, ss, ff and the crossings
before the dll bench.
