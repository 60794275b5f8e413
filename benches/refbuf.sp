refbuf bench: track window, pump pulse and sampling delay

* supplies
vdd vdd 0 {vdd}
vrb vrb 0 {vdd}

* reference: CMOS source through 50 ohm, 0.3 ns edges
vsrc src 0 pulse(0 {vdd} 1n 0.3n 0.3n 4.7n 10n)
rsrc src ref 50

* DLL taps 2, 4 and 12 with real edges through kit inverters
* Taps follow the reference by 0.67 ns plus k x 625 ps, as the DLL bench measures at typical.
vt2 t2_b 0 pulse({vdd} 0 3.02n 0.1n 0.1n 4.9n 10n)
vt4 t4_b 0 pulse({vdd} 0 4.27n 0.1n 0.1n 4.9n 10n)
vt12 t12_b 0 pulse({vdd} 0 9.27n 0.1n 0.1n 4.9n 10n)
xi2 t2_b 0 0 vdd vdd tap2 sky130_fd_sc_hd__inv_1
xi4 t4_b 0 0 vdd vdd tap4 sky130_fd_sc_hd__inv_1
xi12 t12_b 0 0 vdd vdd tap12 sky130_fd_sc_hd__inv_1
ctap2 tap2 0 10f
ctap4 tap4 0 10f
ctap12 tap12 0 10f

* block
xdut ref tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vrb 0 refbuf

* loads: four 10 fF switch gates on each track phase, the pump gates, the logic clock pins
ctrk_p trk_p 0 40f
ctrk_n trk_n 0 40f
cpump pump_en 0 20f
cclk clk 0 30f
* DLL lead-in inverter
xlead_n lead dll_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead_p lead dll_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=trap
.control
set num_threads=1
tran 5p 50n 0 5p

* fourth reference edge; the track window that it closes opened in the period before
let vh = v(vdd)[0]/2
let bad = 0
let tref = -1
let tpf = -1
let tpr = -1
let tnr = -1
let tpe = -1
let tpx = -1
let tck = -1
let tdr = -1
let iavg = 0
meas tran tref when v(ref)=vh rise=4
meas tran tpf when v(trk_p)=vh fall=3
meas tran tpr when v(trk_p)=vh rise=3
meas tran tnr when v(trk_n)=vh rise=3
meas tran tpe when v(pump_en)=vh rise=4
meas tran tpx when v(pump_en)=vh fall=4
meas tran tck when v(clk)=vh rise=4
meas tran tdr when v(dll_ref)=vh rise=4
meas tran iavg avg i(vrb) from=21n to=41n
if tref < 0 or tpf < 0 or tpr < 0 or tnr < 0 or tpe < 0 or tpx < 0 or tck < 0 or tdr < 0 or iavg >= 0
  let bad = 1
end

* track opens on tap12 and closes on the next reference edge
let window = (tpf - tpr)*1e9
let delay = (tpf - tref)*1e12
let skew = (tnr - tpf)*1e12
let pulse = (tpx - tpe)*1e9
let power = -iavg*v(vdd)[0]*1e3
let clkdelay = (tck - tref)*1e12
let refdelay = (tdr - tref)*1e12
if window < 0 or window > 10 or pulse < 0 or pulse > 10
  let bad = 1
end

if bad = 0
  echo "trk_window_ns = $&window"
  echo "pump_width_ns = $&pulse"
  echo "refbuf_power_mw = $&power"
  echo "trk_delay_ps = $&delay"
  echo "trk_skew_ps = $&skew"
  echo "clk_delay_ps = $&clkdelay"
  echo "dll_ref_delay_ps = $&refdelay"
else
  echo "refbuf bench: a measurement failed"
end
.endc
.end
