Quadrature run's pause and resume on a small stand-in circuit
* trk_n falls at 1 ns and rises at 3.6 ns (main hold), xaux.sampler_on falls at 3.7 ns (aux hold).
* A 3.2 GHz sine through an RC gives the steps something to follow.
.subckt stand_in clk
vsampler sampler_on 0 pulse(1.8 0 3.7n 30p 30p 10n 20n)
r1 sampler_on clk 1k
c1 clk 0 10f
.ends
vtrk trk_n 0 pulse(1.8 0 1n 30p 30p 2.6n 20n)
xaux clk stand_in
vdrive drive 0 sin(0 1 3.2g 0 0 90)
r1 drive out 100
c1 out 0 0.2p
.control
save v(out) v(trk_n) v(xaux.sampler_on)
STOP_LINES
write quadrature_stop.raw
.endc
.end
