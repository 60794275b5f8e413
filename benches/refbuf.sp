refbuf bench: track window, pump pulse and hold edge, at 50 and 45 % reference duty

* supplies
vdd vdd 0 {vdd}
vrb vrb 0 {vdd}
vrc vrc 0 {vdd}

* 50 % reference: CMOS source through 50 ohm, 0.3 ns edges
vsrc src 0 pulse(0 {vdd} 1n 0.3n 0.3n 4.7n 10n)
rsrc src ref 50

* DLL taps 0, 2, 4 and 12 with real edges through kit inverters
* Taps follow the reference by 0.67 ns plus k x 625 ps, as the DLL bench measures at typical.
vt0 t0_b 0 pulse({vdd} 0 1.77n 0.1n 0.1n 4.9n 10n)
vt2 t2_b 0 pulse({vdd} 0 3.02n 0.1n 0.1n 4.9n 10n)
vt4 t4_b 0 pulse({vdd} 0 4.27n 0.1n 0.1n 4.9n 10n)
vt12 t12_b 0 pulse({vdd} 0 9.27n 0.1n 0.1n 4.9n 10n)
xi0 t0_b 0 0 vdd vdd tap0 sky130_fd_sc_hd__inv_1
xi2 t2_b 0 0 vdd vdd tap2 sky130_fd_sc_hd__inv_1
xi4 t4_b 0 0 vdd vdd tap4 sky130_fd_sc_hd__inv_1
xi12 t12_b 0 0 vdd vdd tap12 sky130_fd_sc_hd__inv_1
ctap0 tap0 0 10f
ctap2 tap2 0 10f
ctap4 tap4 0 10f
ctap12 tap12 0 10f

* 45 % reference and its taps, high 0.5 ns shorter
vsrc45 src45 0 pulse(0 {vdd} 1n 0.3n 0.3n 4.2n 10n)
rsrc45 src45 ref45 50
vt0_45 t0_b45 0 pulse({vdd} 0 1.77n 0.1n 0.1n 4.4n 10n)
vt2_45 t2_b45 0 pulse({vdd} 0 3.02n 0.1n 0.1n 4.4n 10n)
vt4_45 t4_b45 0 pulse({vdd} 0 4.27n 0.1n 0.1n 4.4n 10n)
vt12_45 t12_b45 0 pulse({vdd} 0 9.27n 0.1n 0.1n 4.4n 10n)
xi0_45 t0_b45 0 0 vdd vdd tap0_45 sky130_fd_sc_hd__inv_1
xi2_45 t2_b45 0 0 vdd vdd tap2_45 sky130_fd_sc_hd__inv_1
xi4_45 t4_b45 0 0 vdd vdd tap4_45 sky130_fd_sc_hd__inv_1
xi12_45 t12_b45 0 0 vdd vdd tap12_45 sky130_fd_sc_hd__inv_1
ctap0_45 tap0_45 0 10f
ctap2_45 tap2_45 0 10f
ctap4_45 tap4_45 0 10f
ctap12_45 tap12_45 0 10f

* blocks
xdut ref tap0 tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vrb 0 refbuf
xdut45 ref45 tap0_45 tap2_45 tap4_45 tap12_45 trk_p45 trk_n45 pump_en45 clk45 dll_ref45 vrc 0 refbuf

* loads: main and antiphase track switches on each phase, the pump gates, the logic clock pins
ctrk_p trk_p 0 80f
ctrk_n trk_n 0 80f
cpump pump_en 0 20f
cclk clk 0 30f
ctrk_p45 trk_p45 0 80f
ctrk_n45 trk_n45 0 80f
cpump45 pump_en45 0 20f
cclk45 clk45 0 30f
* DLL lead-in inverters
xlead_n lead dll_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead_p lead dll_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlead45_n lead45 dll_ref45 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead45_p lead45 dll_ref45 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vectors read below, not every node
.save v(vdd) v(ref) v(tap0) v(trk_p) v(trk_n) v(pump_en) v(clk) v(dll_ref) i(vrb)
.save v(tap0_45) v(trk_p45)

.option method=trap klu
.control
set num_threads=1

* The last edge read is the 45 % hold near 40 ns, and the power window ends at 41 ns.
tran 5p 42n 0 5p

* the tap0 edge after 30 ns; the track window that it closes opened at tap12 before it
let vh = v(vdd)[0]/2
let bad = 0
let ttap = -1
let tpf = -1
let tpr = -1
let tnr = -1
let tpe = -1
let tpx = -1
let tref = -1
let tck = -1
let tdr = -1
let iavg = 0
let ttap45 = -1
let tpf45 = -1
let tpr45 = -1
meas tran ttap when v(tap0)=vh rise=1 td=30n
meas tran tpf when v(trk_p)=vh fall=1 td=30n
meas tran tpr when v(trk_p)=vh rise=1 td=28n
meas tran tnr when v(trk_n)=vh rise=1 td=30n
meas tran tpe when v(pump_en)=vh rise=1 td=30n
meas tran tpx when v(pump_en)=vh fall=1 td=30n
meas tran tref when v(ref)=vh rise=1 td=30n
meas tran tck when v(clk)=vh rise=1 td=30n
meas tran tdr when v(dll_ref)=vh rise=1 td=30n
meas tran iavg avg i(vrb) from=21n to=41n
meas tran ttap45 when v(tap0_45)=vh rise=1 td=30n
meas tran tpf45 when v(trk_p45)=vh fall=1 td=30n
meas tran tpr45 when v(trk_p45)=vh rise=1 td=32n
if ttap < 0 or tpf < 0 or tpr < 0 or tnr < 0 or tpe < 0 or tpx < 0 or tref < 0 or tck < 0 or tdr < 0 or iavg >= 0
  let bad = 1
end
if ttap45 < 0 or tpf45 < 0 or tpr45 < 0
  let bad = 1
end

* the hold must outlast the tap8 evaluation, which the comparator finishes within 0.5 ns
let window = (tpf - tpr)*1e9
let delay = (tnr - ttap)*1e12
let skew = (tpf - tnr)*1e12
let pulse = (tpx - tpe)*1e9
let power = -iavg*v(vdd)[0]*1e3
let clkdelay = (tck - tref)*1e12
let refdelay = (tdr - tref)*1e12
let margin45 = (tpr45 - ttap45 - 5.5e-9)*1e9
if window < 0 or window > 10 or pulse < 0 or pulse > 10
  let bad = 1
end

if bad = 0
  echo "trk_window_ns = $&window"
  echo "pump_width_ns = $&pulse"
  echo "refbuf_power_mw = $&power"
  echo "hold_delay_ps = $&delay"
  echo "trk_skew_ps = $&skew"
  echo "clk_delay_ps = $&clkdelay"
  echo "dll_ref_delay_ps = $&refdelay"
  echo "duty45_hold_margin_ns = $&margin45"
else
  echo "refbuf bench: a measurement failed"
end

* CPU of this run, read by meas.cpu
shell python3 $ROOT/meas/cpu.py record
.endc
.end
