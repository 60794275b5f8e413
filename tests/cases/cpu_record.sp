CPU record of a deck that runs a second or two
* The test puts the project's root in place of $ROOT, as signoff does, and runs it with ngspice -b.
v1 in 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 0.6u
shell python3 $ROOT/meas/cpu.py record
.endc
.end
