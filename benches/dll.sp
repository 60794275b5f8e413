dll bench: lock from dll_start, tap error and power, with the reference buffer and bias cell

* supplies, one for each block so that the DLL's own power can be read
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vrb vrb 0 {vdd}
vbi vbi 0 {vdd}

* reference: CMOS source through 50 ohm, 0.3 ns edges
vsrc src 0 pulse(0 {vdd} 1n 0.3n 0.3n 4.7n 10n)
rsrc src ref 50

* dll_start from the logic, through a kit buffer
vst st_in 0 pwl(0 0 20n 0 20.1n {vdd})
xst st_in 0 0 vdd vdd dll_start sky130_fd_sc_hd__buf_2

* blocks
xrb ref tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vrb 0 refbuf
xdll dll_ref dll_start tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 ib_dll vdl 0 dll
xbias vbi 0 vbi ib_sspd ib_vco ib_dll_src ib_aux ib_div vpreset bias

* bias current into the DLL and into each other block's diode
vm_dll ib_dll_src ib_dll 0
vm_sspd ib_sspd d_sspd 0
vm_vco ib_vco d_vco 0
vm_aux ib_aux d_aux 0
vm_div ib_div d_div 0
xd_sspd d_sspd d_sspd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_vco d_vco d_vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_aux d_aux d_aux 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_div d_div d_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* preset switches open: their drains and the wire
cpreset vpreset 0 30f

* loads: 10 fF on every tap, the sspd track switches, pump gates and logic clock pins
c0 tap0 0 10f
c1 tap1 0 10f
c2 tap2 0 10f
c3 tap3 0 10f
c4 tap4 0 10f
c5 tap5 0 10f
c6 tap6 0 10f
c7 tap7 0 10f
c8 tap8 0 10f
c9 tap9 0 10f
c10 tap10 0 10f
c11 tap11 0 10f
c12 tap12 0 10f
c13 tap13 0 10f
c14 tap14 0 10f
c15 tap15 0 10f
ctrk_p trk_p 0 40f
ctrk_n trk_n 0 40f
cpump pump_en 0 20f
cclk clk 0 30f

.option method=trap
.control
set num_threads=1
tran 5p 1u 0 20p

let vh = v(vdd)[0]/2
let period = 10n
let tstart = 20.05n
let bad = 0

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

* locked once the error stays within 5 ps of its final value
let final = err[ncycle-1]
let lastout = 0
let n = 1
while n <= ncycle
  if abs(err[n-1] - final) > 5
    let lastout = n
  end
  let n = n + 1
end
let tlock = -1
let k = lastout + 2
meas tran tlock when v(tap0)=vh rise=$&k
if tlock < 0 or lastout >= ncycle - 5
  let bad = 1
end
let lock = (tlock - tstart)*1e9

* taps of the last full period against k x T/16 from tap0
let tref = -1
meas tran tref when v(ref)=vh rise=99
let tap = vector(16)
let tk = -1
meas tran tk when v(tap0)=vh rise=1 td=$&tref
let tap[0] = tk
let tfirst = tk + 1p
let k = 1
while k < 16
  let tk = -1
  meas tran tk when v(tap$&k)=vh rise=1 td=$&tfirst
  if tk < 0
    let bad = 1
  end
  let tap[k] = tk
  let k = k + 1
end
if tap[0] < 0 or tref < 0
  let bad = 1
end
let tap0delay = (tap[0] - tref)*1e12
let worst = 0
let k = 1
while k < 16
  let e = (tap[k] - tap[0] - k*period/16)*1e12
  if abs(e) > abs(worst)
    let worst = e
  end
  let k = k + 1
end
let tap_error = abs(worst)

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

if bad = 0
  echo "dll_lock_ns = $&lock"
  echo "tap_error_ps = $&tap_error"
  echo "dll_power_mw = $&dll_power"
  echo "line_error_ps = $&final"
  echo "tap0_delay_ps = $&tap0delay"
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
  echo "dll bench: a measurement failed or the line did not settle"
end
.endc
.end
