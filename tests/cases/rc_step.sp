RC step for the raw-file reader tests
* 1 V step at 1 ns into 1 kohm and 1 pF, so v(out) = 1 - exp(-(t - 1 ns) / 1 ns).
* The tests run it with ngspice -b and read both files that it writes.
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 0.1n 4n 0 0.1n
write rc_step_binary.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out) i(v1)
.endc
.end
