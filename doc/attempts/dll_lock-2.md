# dll_lock, attempt 2

Row and run as in attempt 1. The dummy inv_1 on the slow PFD clock was taken out, leaving the
two buf_2 clocks equal; everything else as in attempt 1.

| Corner | Lock, cycles | Settled line error, ps | Worst tap error, ps |
|---|---|---|---|
| tt | none | +7 to +23, swinging with a period of about 18 cycles | 20.2 |
| ss | 60.2 | -5.3 and -9.1 in alternate cycles | 10.0 |
| ff | 52.2 | about -6 and +9 in alternate cycles | 6.1 |

Run folders: build/work/dll/G_tt, G_ss and G_ff. The tt tap error was read from the edge times
in the log, since the bench prints no figure without lock.

Why it missed: the PFD and pump offset moves by about 20 ps between tt and the ss and ff
corners, more than the 10 ps lock window allows with one fixed trim. Attempt 1's trim is back in,
because tt feeds the loop bench and there the untrimmed line swings slowly.

Next: find the source of the offset (the pump's switch edges against the reset pulse) and make
it track the corners, for example by matching the source and sink switch drivers, rather than
trimming a delay.
