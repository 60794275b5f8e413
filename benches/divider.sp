divider bench: quadrature, CK duty and skew, power

* supply, and the bias cell as the top level wires it, with the other blocks' diodes; the bias
* cell has a supply source of its own so that the power figure is the divider's
vsupply vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vdd_bias ib_sspd ib_vco ib_dll ib_aux ibias vpreset bias
xload_sspd ib_sspd ib_sspd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dll ib_dll ib_dll 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_aux ib_aux ib_aux 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpreset vpreset 0 1p

* 3.2 GHz clock from the oscillator's divider buffer: its own load and common-mode resistors,
* with the 0.56 mA tail steered between the sides as a sine in place of the pair
xrd_cm1 vdd dcm 0 sky130_fd_pr__res_high_po w=2 l=4 m=3
xrd_cm2 dcm dtop 0 sky130_fd_pr__res_high_po w=2 l=4 m=8
xrd_p dtop vdiv_p 0 sky130_fd_pr__res_high_po w=2 l=4
xrd_n dtop vdiv_n 0 sky130_fd_pr__res_high_po w=2 l=4
iclock_p vdiv_p 0 sin(0.28m 0.28m 3.2g 0 0 0)
iclock_n vdiv_n 0 sin(0.28m -0.28m 3.2g 0 0 0)
cwire_dp vdiv_p 0 5f $ estimated wire load
cwire_dn vdiv_n 0 5f $ estimated wire load

xdiv vdiv_p vdiv_n ck_t ck_c dqs_0 dqs_90 dqs_180 dqs_270 ibias vdd 0 divider

* next-stage loads
cload_ck_t ck_t 0 150f
cload_ck_c ck_c 0 150f
cload_dqs_0 dqs_0 0 150f
cload_dqs_90 dqs_90 0 150f
cload_dqs_180 dqs_180 0 150f
cload_dqs_270 dqs_270 0 150f

* The ring has a metastable DC point and the transient is noiseless, so one latch starts unbalanced.
.ic v(xdiv.latch1_p)=1.6 v(xdiv.latch1_n)=1.5

* vectors read below, not every node
.save v(vdd) v(dqs_0) v(dqs_90) v(dqs_180) v(dqs_270) v(ck_t) v(ck_c) i(vsupply)

.options klu
.control
tran 1.5625p 12n 0 1.5625p

let failed = 0
let settle = 8e-9
let periods = 4

let supply = -1
meas tran supply avg v(vdd) from=1n to=2n
if supply < 0
  let failed = 1
  let supply = 1.8
end
let half = supply / 2

* rising crossings, one period at a time
let start = -1
meas tran start when v(dqs_0)=$&half rise=1 td=$&settle
if start < 0
  let failed = 1
  let start = settle
end
let sum1 = 0
let sum2 = 0
let sum3 = 0
let sum4 = 0
let from = start
let n = 0
while n < periods
  let t0 = -1
  let t90 = -1
  let t180 = -1
  let t270 = -1
  let next = -1
  let probe = from - 50e-12
  meas tran t0 when v(dqs_0)=$&half rise=1 td=$&probe
  meas tran t90 when v(dqs_90)=$&half rise=1 td=$&t0
  meas tran t180 when v(dqs_180)=$&half rise=1 td=$&t90
  meas tran t270 when v(dqs_270)=$&half rise=1 td=$&t180
  meas tran next when v(dqs_0)=$&half rise=1 td=$&t270
  if t0 < 0 | t90 < 0 | t180 < 0 | t270 < 0 | next < 0
    let failed = 1
    let next = from + 625e-12
  end
  let sum1 = sum1 + t90 - t0
  let sum2 = sum2 + t180 - t90
  let sum3 = sum3 + t270 - t180
  let sum4 = sum4 + next - t270
  if n = 0
    let first = t0
  end
  let from = next
  let n = n + 1
end
let stop = from
let period = (stop - first) / periods
let error1 = abs(sum1 / periods / period * 360 - 90)
let error2 = abs(sum2 / periods / period * 360 - 90)
let error3 = abs(sum3 / periods / period * 360 - 90)
let error4 = abs(sum4 / periods / period * 360 - 90)
let quadrature = error1
if error2 > quadrature
  let quadrature = error2
end
if error3 > quadrature
  let quadrature = error3
end
if error4 > quadrature
  let quadrature = error4
end

* CK duty and skew
let ck_rise = -1
let ck_fall = -1
let ck_next = -1
let ckc_fall = -1
meas tran ck_rise when v(ck_t)=$&half rise=1 td=$&first
meas tran ck_fall when v(ck_t)=$&half fall=1 td=$&ck_rise
meas tran ck_next when v(ck_t)=$&half rise=1 td=$&ck_fall
let window = ck_rise - period / 4
meas tran ckc_fall when v(ck_c)=$&half fall=1 td=$&window
if ck_rise < 0 | ck_fall < 0 | ck_next < 0 | ckc_fall < 0
  let failed = 1
end
let duty_error = abs((ck_fall - ck_rise) / (ck_next - ck_rise) * 100 - 50)
let skew = abs(ckc_fall - ck_rise)

* supply power over the same periods
let current = 0
meas tran current avg i(vsupply) from=$&first to=$&stop
let power = -current * supply * 1000
if power <= 0
  let failed = 1
end

let skew_ps = skew * 1e12
let frequency = 1e-9 / period
let spacing1 = sum1 / periods / period * 360
let spacing2 = sum2 / periods / period * 360
let spacing3 = sum3 / periods / period * 360
let spacing4 = sum4 / periods / period * 360

* A ring that skips clock edges gives spacings that mean nothing.
let divided = 1
if abs(frequency / 1.6 - 1) > 0.002
  let divided = 0
end

if failed > 0
  echo "divider bench: a measurement failed, no figures"
else
  if divided > 0
    echo "quadrature_error_deg = $&quadrature"
  else
    echo "divider bench: output is not the input over two, no quadrature figure"
  end
  echo "ck_duty_error_pct = $&duty_error"
  echo "ck_skew_ps = $&skew_ps"
  echo "divider_power_mw = $&power"
  echo "divider_freq_ghz = $&frequency"
  echo "spacings in degrees: $&spacing1 $&spacing2 $&spacing3 $&spacing4"
end

* CPU of this run, read by meas.cpu
shell python3 $ROOT/meas/cpu.py record
.endc
.end
