# dll_lock, attempt 1

Row: reference cycles from dll_start until tap16 stays within 10 ps of the next tap0 edge for
the rest of a 1 us run (at least 16 cycles), at most 96 cycles.

Run: `signoff sim signoff/leanlock.toml dll` at each corner, one core, schematic. The DLL had
dummy capacitors on taps 1 to 15 for tap0's extra load, a 6.4 fF dummy on tap16, and its PFD
flip-flops clocked through equal buf_2 cells with one dummy inv_1 on the slow clock.

| Corner | Lock, cycles | Settled line error, ps | Worst tap error, ps |
|---|---|---|---|
| tt | 45.2 | -2.6 (last cycle), -1.5 to -8.5 over the last 40 | 7.5 |
| ss | none | -14.2, steady | 15.1 |
| ff | none | -4 to -24, alternating cycle to cycle | 20.3 |

The bench prints no figure when the line does not lock, so the ss and ff tap errors were read
from the measured edge times in the run's log. The tt tap error was read there too: the printed
figure (15) came from a worst-tap search that started from a counting vector, fixed since.

Why it missed: the dummy inverter was sized from one tt run without it (+10 ps), and it holds
the slow clock back by more than the pump's own offset at ss and ff, so the line settles 14 to
18 ps short there. At ff the line error also alternates by about 8 ps from cycle to cycle.

Next: take the dummy inverter out (attempt 2).
