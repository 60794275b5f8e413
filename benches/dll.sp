dll bench: lock from dll_start, tap errors and power, every tap loaded by refbuf and aux

* supplies, one for each block so that the DLL's own power can be read
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vrb vrb 0 {vdd}
vbi vbi 0 {vdd}
vax vax 0 {vdd}

* reference: CMOS source through 50 ohm, 0.3 ns edges
vsrc src 0 pulse(0 {vdd} 1n 0.3n 0.3n 4.7n 10n)
rsrc src ref 50

* dll_start from the logic, through a kit buffer
vst st_in 0 pwl(0 0 20n 0 20.1n {vdd})
xst st_in 0 0 vdd vdd dll_start sky130_fd_sc_hd__buf_2

* blocks
xrb ref tap0 tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vrb 0 refbuf
xdll dll_ref dll_start tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 ib_dll vdl 0 dll
xbias vbi 0 vbi ib_sspd ib_vco ib_dll_src ib_aux_src ib_div vpreset bias

* aux tap inputs
* Each tap carries the input of a tri-state inverter and tap8 also a mux2. A tap is sampled
* while its own inverter is selected, and tap0 then sits idle, so taps 1 to 15 carry the
* selected load and tap0 the idle one. The input capacitance is measured first on the
* kit cells themselves, from the charge that one rising edge draws, and loads the taps in the
* main run, because the cells themselves on every tap took the run past its time budget.
.param c_off=3f c_on=3f c_mux=2f
ctap0 tap0 0 {c_off}
ctap1 tap1 0 {c_on}
ctap2 tap2 0 {c_on}
ctap3 tap3 0 {c_on}
ctap4 tap4 0 {c_on}
ctap5 tap5 0 {c_on}
ctap6 tap6 0 {c_on}
ctap7 tap7 0 {c_on}
ctap8 tap8 0 {c_on}
ctap9 tap9 0 {c_on}
ctap10 tap10 0 {c_on}
ctap11 tap11 0 {c_on}
ctap12 tap12 0 {c_on}
ctap13 tap13 0 {c_on}
ctap14 tap14 0 {c_on}
ctap15 tap15 0 {c_on}
cmux8 tap8 0 {c_mux}
vpin_off pin_off 0 pulse(0 {vdd} 1n 50p 50p 1n 4n)
vpin_on pin_on 0 pulse(0 {vdd} 1n 50p 50p 1n 4n)
vpin_mux pin_mux 0 pulse(0 {vdd} 1n 50p 50p 1n 4n)
xpin_off pin_off 0 0 0 vax vax bus_off sky130_fd_sc_hd__einvp_2
xpin_on pin_on vax 0 0 vax vax bus_on sky130_fd_sc_hd__einvp_2
xpin_mux pin_mux 0 0 0 0 vax vax mux_out sky130_fd_sc_hd__mux2_1
xbus_off bus_off 0 0 vax vax bus_off_b sky130_fd_sc_hd__inv_2
xbus_on bus_on 0 0 vax vax bus_on_b sky130_fd_sc_hd__inv_2
cbus_off bus_off 0 10f $ estimated wire load, as the aux bus
cbus_on bus_on 0 10f $ estimated wire load, as the aux bus
cbus_off_b bus_off_b 0 15f $ estimated: sampler clock gate, ring clock and delay gate
cbus_on_b bus_on_b 0 15f $ estimated: sampler clock gate, ring clock and delay gate
cmux_out mux_out 0 10f $ estimated: two flip-flop clocks and a clock gate

* bias current into the DLL and into each other block's diode
vm_dll ib_dll_src ib_dll 0
vm_aux ib_aux_src d_aux 0
vm_sspd ib_sspd d_sspd 0
vm_vco ib_vco d_vco 0
vm_div ib_div d_div 0
xd_sspd d_sspd d_sspd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_vco d_vco d_vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_aux d_aux d_aux 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_div d_div d_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* preset switches open: their drains and the wire
cpreset vpreset 0 30f

* refbuf loads: the sspd track switches, pump gates and logic clock pins
ctrk_p trk_p 0 40f
ctrk_n trk_n 0 40f
cpump pump_en 0 20f
cclk clk 0 30f

* vectors read below, not every node of the 1 us run
.save v(vdd) i(vpin_off) i(vpin_on) i(vpin_mux) v(ref) v(dll_ref) v(dll_start) v(xdll.tap16) v(xdll.vctl)
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11)
.save v(tap12) v(tap13) v(tap14) v(tap15) v(vpreset) i(vdl) i(vbi)
.save i(vm_dll) i(vm_sspd) i(vm_vco) i(vm_aux) i(vm_div)

.option method=trap klu
.control
set num_threads=1

* tap pin capacitance, kept in vectors made before the first run so that they outlive it
let cap_off = 0
let cap_on = 0
let cap_mux = 0
tran 5p 2n
let q_off = 1
let q_on = 1
let q_mux = 1
meas tran q_off integ i(vpin_off) from=0.95n to=1.6n
meas tran q_on integ i(vpin_on) from=0.95n to=1.6n
meas tran q_mux integ i(vpin_mux) from=0.95n to=1.6n
let cap_off[0] = -q_off/v(vdd)[0]
let cap_on[0] = -q_on/v(vdd)[0]
let cap_mux[0] = -q_mux/v(vdd)[0]
if cap_off <= 0.5f or cap_on <= 0.5f or cap_mux <= 0.5f or cap_off > 50f or cap_on > 50f or cap_mux > 50f
  echo "Error: tap pin capacitance out of range"
  quit 1
end
* The measured values go straight into the capacitors, since alterparam needs a reset that
* sets the whole circuit up again (about 15 s).
alter ctap0 = $&cap_off
let k = 1
while k < 16
  alter ctap$&k = $&cap_on
  let k = k + 1
end
alter cmux8 = $&cap_mux

* The pin sources stand still in the main run, since every edge of theirs costs time steps.
alter @vpin_off[pulse] = [ 0 0 2e-6 5e-11 5e-11 1e-9 4e-9 ]
alter @vpin_on[pulse] = [ 0 0 2e-6 5e-11 5e-11 1e-9 4e-9 ]
alter @vpin_mux[pulse] = [ 0 0 2e-6 5e-11 5e-11 1e-9 4e-9 ]

* A fixed 10 ps step. The step error sits in the slow starved edges all along the line, where
* ngspice's own error control sees little: a charge tolerance of 1e-17 added 44 % more points
* and left the line delay where it was, and error control with a 40 ps limit cost as much as
* the fixed step for the same accuracy. At 20 ps the tap error read 1 ps low, at 50 ps the
* line error read 15 ps off and alternated from cycle to cycle.
tran 5p 1u 0 10p

let vh = v(vdd)[0]/2
let period = 10n
let bad = 0
let tstart = -1
meas tran tstart when v(dll_start)=vh rise=1
if tstart < 0
  let bad = 1
end

* line error each cycle: tap16 of one reference edge against tap0 of the next
let ncycle = 98
let err = vector(ncycle)
let n = 1
while n <= ncycle
  let m = n + 1
  let t16 = -1
  let t0 = -1
  meas tran t16 when v(xdll.tap16)=vh rise=$&n
  meas tran t0 when v(tap0)=vh rise=$&m
  if t16 < 0 or t0 < 0
    let bad = 1
  end
  let err[n-1] = (t16 - t0)*1e12
  let n = n + 1
end

* Locked means the line error is within 10 ps from some cycle to the end of the run, and we
* ask for at least 16 such cycles so that a late lock fails rather than passes.
let lastout = 0
let n = 1
while n <= ncycle
  if abs(err[n-1]) > 10
    let lastout = n
  end
  let n = n + 1
end
let tlock = -1
let k = lastout + 2
meas tran tlock when v(tap0)=vh rise=$&k
if tlock < 0 or lastout > ncycle - 16
  let bad = 1
end
let lock_ns = (tlock - tstart)*1e9
let lock_cycles = (tlock - tstart)/period
let line_error = err[ncycle-1]

* every tap against tap0 + k T/16, worst over the last four periods
let tap_worst = 0*vector(16)
let tap_sign = 0*vector(16)
let tdelay = 0
let tpin = 0
let p = 96
while p < 100
  let tref = -1
  let tin = -1
  let tbase = -1
  meas tran tin when v(ref)=vh rise=$&p
  meas tran tref when v(dll_ref)=vh rise=$&p
  meas tran tbase when v(tap0)=vh rise=1 td=$&tref
  if tin < 0 or tref < 0 or tbase < 0
    let bad = 1
  end
  let tdelay = tdelay + (tbase - tref)/4
  let tpin = tpin + (tbase - tin)/4
  let tafter = tbase + 1p
  let k = 1
  while k < 16
    let tk = -1
    meas tran tk when v(tap$&k)=vh rise=1 td=$&tafter
    if tk < 0
      let bad = 1
    end
    let offset = (tk - tbase - k*period/16)*1e12
    if abs(offset) > tap_worst[k]
      let tap_worst[k] = abs(offset)
      let tap_sign[k] = offset
    end
    let k = k + 1
  end
  let p = p + 1
end
let tap_error = vecmax(tap_worst)
let tap0_delay = tdelay*1e12
let tap0_from_pin = tpin*1e12

* locked control voltage, power and bias currents over the last 100 ns
let vctl = 0
let idl = 1
let ibi = 1
let i_dll = -1
let i_sspd = -1
let i_vco = -1
let i_aux = -1
let i_div = -1
let vpre = -1
meas tran vctl avg v(xdll.vctl) from=900n to=1u
meas tran idl avg i(vdl) from=900n to=1u
meas tran ibi avg i(vbi) from=900n to=1u
meas tran i_dll avg i(vm_dll) from=900n to=1u
meas tran i_sspd avg i(vm_sspd) from=900n to=1u
meas tran i_vco avg i(vm_vco) from=900n to=1u
meas tran i_aux avg i(vm_aux) from=900n to=1u
meas tran i_div avg i(vm_div) from=900n to=1u
meas tran vpre avg v(vpreset) from=900n to=1u
if idl >= 0 or ibi >= 0 or vctl <= 0 or vpre <= 0
  let bad = 1
end
if i_dll <= 0 or i_sspd <= 0 or i_vco <= 0 or i_aux <= 0 or i_div <= 0
  let bad = 1
end
let dll_power = -idl*v(vdd)[0]*1e3
let bias_power = -ibi*v(vdd)[0]*1e3
let ib_dll = i_dll*1e6
let ib_sspd = i_sspd*1e6
let ib_vco = i_vco*1e6
let ib_aux = i_aux*1e6
let ib_div = i_div*1e6
let ib = vector(5)
let ib[0] = ib_dll
let ib[1] = ib_sspd
let ib[2] = ib_vco
let ib[3] = ib_aux
let ib[4] = ib_div
let ib_least = vecmin(ib)
let ib_most = vecmax(ib)

* line error of every cycle, for the log
let n = 1
while n <= ncycle
  let offset = err[n-1]
  echo "cycle $&n line error $&offset ps"
  let n = n + 1
end

if bad = 0
  echo "lock_cycles = $&lock_cycles"
  echo "dll_lock_ns = $&lock_ns"
  echo "tap_error_ps = $&tap_error"
  let offset = tap_sign[1]
  echo "tap1_error_ps = $&offset"
  let offset = tap_sign[2]
  echo "tap2_error_ps = $&offset"
  let offset = tap_sign[3]
  echo "tap3_error_ps = $&offset"
  let offset = tap_sign[4]
  echo "tap4_error_ps = $&offset"
  let offset = tap_sign[5]
  echo "tap5_error_ps = $&offset"
  let offset = tap_sign[6]
  echo "tap6_error_ps = $&offset"
  let offset = tap_sign[7]
  echo "tap7_error_ps = $&offset"
  let offset = tap_sign[8]
  echo "tap8_error_ps = $&offset"
  let offset = tap_sign[9]
  echo "tap9_error_ps = $&offset"
  let offset = tap_sign[10]
  echo "tap10_error_ps = $&offset"
  let offset = tap_sign[11]
  echo "tap11_error_ps = $&offset"
  let offset = tap_sign[12]
  echo "tap12_error_ps = $&offset"
  let offset = tap_sign[13]
  echo "tap13_error_ps = $&offset"
  let offset = tap_sign[14]
  echo "tap14_error_ps = $&offset"
  let offset = tap_sign[15]
  echo "tap15_error_ps = $&offset"
  echo "line_error_ps = $&line_error"
  echo "tap0_delay_ps = $&tap0_delay"
  echo "tap0_from_ref_pin_ps = $&tap0_from_pin"
  echo "dll_power_mw = $&dll_power"
  let pin_off_ff = cap_off*1e15
  let pin_on_ff = cap_on*1e15
  let pin_mux_ff = cap_mux*1e15
  echo "tap_pin_idle_ff = $&pin_off_ff"
  echo "tap_pin_selected_ff = $&pin_on_ff"
  echo "tap8_mux_pin_ff = $&pin_mux_ff"
  echo "vctl_locked_v = $&vctl"
  echo "bias_current_ua = $&ib_least"
  echo "bias_current_max_ua = $&ib_most"
  echo "bias_dll_ua = $&ib_dll"
  echo "bias_sspd_ua = $&ib_sspd"
  echo "bias_vco_ua = $&ib_vco"
  echo "bias_aux_ua = $&ib_aux"
  echo "bias_div_ua = $&ib_div"
  echo "bias_power_mw = $&bias_power"
  echo "vpreset_v = $&vpre"
else
  echo "Error: dll bench: a measurement failed or the line did not lock"
end

* CPU of this run, read by meas.cpu
shell python3 $ROOT/meas/cpu.py record
.endc
.end
