* Behavioural oscillator for the settling run of the two-run loop form, fitted per corner
* Quadrature integrator pair with amplitude control: dx/dt = -w y + k (1 - r^2) x, dy/dt = w x + k (1 - r^2) y.
* The bench sets f_lock, gain and v_lock from that corner's oscillator run; it is never part of the IP.

.subckt vco_behav vctrl band3 band2 band1 band0 coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n ibias vdd vss
+ f_lock=3.2e9 gain=130e6 v_lock=0.9 amp=0.15 cm=0.9

* integrators
cx x vss 1p
cy y vss 1p
bx vss x i = 1p * (-6.283185307 * ({f_lock} + {gain} * (v(vctrl, vss) - {v_lock})) * v(y, vss)
+ + 2e9 * (1 - v(x, vss) * v(x, vss) - v(y, vss) * v(y, vss)) * v(x, vss))
by vss y i = 1p * (6.283185307 * ({f_lock} + {gain} * (v(vctrl, vss) - {v_lock})) * v(x, vss)
+ + 2e9 * (1 - v(x, vss) * v(x, vss) - v(y, vss) * v(y, vss)) * v(y, vss))
.ic v(x)=1 v(y)=0

* varactor gates on vctrl, estimated
cvctrl vctrl vss 200f

* sampler buffer, 100 ohm out
bbuf_p vbuf_p_int vss v = {cm} + {amp} * v(x, vss)
bbuf_n vbuf_n_int vss v = {cm} - {amp} * v(x, vss)
rbuf_p vbuf_p_int vbuf_p 100
rbuf_n vbuf_n_int vbuf_n 100

* divider buffer, 100 ohm out
bdiv_p vdiv_p_int vss v = 1.35 + 0.25 * v(x, vss)
bdiv_n vdiv_n_int vss v = 1.35 - 0.25 * v(x, vss)
rdiv_p vdiv_p_int vdiv_p 100
rdiv_n vdiv_n_int vdiv_n 100

* tank pins and unused inputs
rcoil_p coil_p vss 1meg
rcoil_n coil_n vss 1meg
rib ibias vss 50k
.ends vco_behav

* Behavioural divider load for the settling run: input capacitance only, outputs held low.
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
