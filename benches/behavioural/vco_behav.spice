* Behavioural oscillator and divider load for the settling bench
* The phase is integrated as a node voltage, which trap integrates exactly whatever the step,
* so the fitted frequency holds at any time step. Never part of the IP.

.subckt vco_behav vctrl band3 band2 band1 band0 coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n ibias vdd vss
+ f_lock=3.2e9 gain=130e6 v_lock=0.9 amp=0.15 cm=0.9

* phase integrator, radians as volts
cphase phase vss 1
bphase vss phase i = 6.283185307 * ({f_lock} + {gain} * (v(vctrl, vss) - {v_lock}))

* varactor gates on vctrl, estimated
cvctrl vctrl vss 200f

* sampler buffer, 100 ohm out
bbuf_p vbuf_p_int vss v = {cm} + {amp} * sin(v(phase, vss))
bbuf_n vbuf_n_int vss v = {cm} - {amp} * sin(v(phase, vss))
rbuf_p vbuf_p_int vbuf_p 100
rbuf_n vbuf_n_int vbuf_n 100

* divider buffer, 100 ohm out
bdiv_p vdiv_p_int vss v = 1.35 + 0.25 * sin(v(phase, vss))
bdiv_n vdiv_n_int vss v = 1.35 - 0.25 * sin(v(phase, vss))
rdiv_p vdiv_p_int vdiv_p 100
rdiv_n vdiv_n_int vdiv_n 100

* tank pins and unused inputs
rcoil_p coil_p vss 1meg
rcoil_n coil_n vss 1meg
rib ibias vss 50k
.ends vco_behav

* Divider load only: input capacitance, outputs held low.
.subckt divider_behav vdiv_p vdiv_n ck_t ck_c dqs_0 dqs_90 dqs_180 dqs_270 ibias vdd vss
cin_p vdiv_p vss 20f
cin_n vdiv_n vss 20f
rck_t ck_t vss 1k
rck_c ck_c vss 1k
rdqs_0 dqs_0 vss 1k
rdqs_90 dqs_90 vss 1k
rdqs_180 dqs_180 vss 1k
rdqs_270 dqs_270 vss 1k
rib ibias vss 50k
.ends divider_behav
