vco bench: sixteen bands at five control voltages, buffer swing, supply power and control ripple

xvco vctrl band3 band2 band1 band0 coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n ibias vdd 0 vco
xcoil coil_p coil_n 0 coil

* supply, and the bias cell as the top level wires it, with the other blocks' diodes; the bias
* cell has a supply source of its own so that the power figure is the oscillator's
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vdd_bias ib_sspd ib_vco ib_dll ib_aux ib_div vpreset bias
vib_vco ib_vco ibias 0
xload_sspd ib_sspd ib_sspd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dll ib_dll ib_dll 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_aux ib_aux ib_aux 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpreset vpreset 0 1p

* control voltage through 1 kohm, with the filter's C2
vctrl vctrl_source 0 0.35
rctrl vctrl_source vctrl 1k
cctrl vctrl 0 2.2p

* band code from logic, 1 kohm driver
vband3 band3_source 0 0
vband2 band2_source 0 0
vband1 band1_source 0 0
vband0 band0_source 0 0
rband3 band3_source band3 1k
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k

* sampler load: track switch and 150 fF hold capacitor, plus the aux sampler
cbuf_p vbuf_p 0 155f
cbuf_n vbuf_n 0 155f

* divider input
cdiv_p vdiv_p 0 20f
cdiv_n vdiv_n 0 20f

.ic v(xvco.tank_p)=1.2 v(xvco.tank_n)=1.0
.options method=trap klu

.control
set num_threads=1
save coil_p coil_n vbuf_p vbuf_n vctrl vdd#branch vib_vco#branch

let supply = @vdd[dc]
let vctrl_list = vector(5)
let vctrl_list[0] = 0.35
let vctrl_list[1] = 0.625
let vctrl_list[2] = 0.90
let vctrl_list[3] = 1.175
let vctrl_list[4] = 1.45
let freq = vector(80)
let amplitude = vector(80)
let power = vector(80)
let ripple = vector(80)
let vco_bias_ua = 0

* sweep
let code = 0
while code < 16
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vband3 dc = supply*bit3
  alter vband2 dc = supply*bit2
  alter vband1 dc = supply*bit1
  alter vband0 dc = supply*bit0
  let k = 0
  while k < 5
    let vc = vctrl_list[k]
    alter vctrl dc = vc

    * 12 ns to settle, then 20 periods, which end by 19.5 ns in the lowest band at 2.79 GHz
    tran 5p 20n 0 5p
    let vtank = v(coil_p) - v(coil_n)
    let vbuf = v(vbuf_p) - v(vbuf_n)
    let t_first = -1
    let t_last = -1
    let vbuf_high = -1
    let vbuf_low = 1
    let supply_current = 1
    let vctrl_swing = -1
    let tank_early = -1
    let tank_late = -1
    meas tran tank_early max vtank from=12n to=14n
    meas tran tank_late max vtank from=18n to=20n
    if tank_early < 0 or tank_late < 0
      echo "error: tank swing measure failed at code $&code vctrl $&vc"
      quit 1
    end

    * The tank keeps its swing if the last 2 ns hold at least 95 % of the swing 6 ns before and
    * 0.1 V or more. A decaying ring from the kick still crosses zero, so it is caught here; an
    * oscillation still growing or settled passes, and 5 % leaves room for the settling overshoot.
    let sustained = 1
    if tank_late < 0.1 or tank_late < 0.95*tank_early
      let sustained = 0
    end
    meas tran t_first when vtank=0 rise=1 td=12n
    meas tran t_last when vtank=0 rise=21 td=12n
    if sustained = 0
      echo "code $&code at vctrl $&vc does not keep its swing: $&tank_early V at 12 to 14 ns, $&tank_late V at 18 to 20 ns"
    else
      if t_first < 0 or t_last <= t_first
        echo "error: no zero crossings at code $&code vctrl $&vc though the tank keeps its swing"
        quit 1
      end
    end
    if t_first < 0 or t_last <= t_first
      let t_first = 12e-9
      let t_last = 20e-9
      let period_count = 0
    else
      let period_count = 20
    end
    meas tran vbuf_high max vbuf from=t_first to=t_last
    meas tran vbuf_low min vbuf from=t_first to=t_last
    meas tran supply_current avg vdd#branch from=t_first to=t_last
    meas tran vctrl_swing pp v(vctrl) from=t_first to=t_last
    if vbuf_high < 0 or vbuf_low > 0 or supply_current > 0 or vctrl_swing < 0
      if sustained = 1
        echo "error: buffer or supply measure failed at code $&code vctrl $&vc"
        quit 1
      end
    end

    let run = 5*code + k
    if run = 0
      let bias_current = 0
      meas tran bias_current avg vib_vco#branch from=12n to=20n
      if bias_current <= 0
        echo "error: bias current measure failed"
        quit 1
      end
      let vco_bias_ua = bias_current*1e6
    end
    let freq[run] = period_count/(t_last - t_first)
    let amplitude[run] = (vbuf_high - vbuf_low)/2
    let power[run] = -supply*supply_current
    let ripple[run] = vctrl_swing
    let f_run = freq[run]
    let a_run = amplitude[run]
    if run = 0
      echo "$&code $&vc $&f_run $&a_run $&sustained" > bands.dat
    else
      echo "$&code $&vc $&f_run $&a_run $&sustained" >> bands.dat
    end
    destroy all
    let k = k + 1
  end
  let code = code + 1
end

* figures
* bias cell current into the oscillator, code 0 at the lowest vctrl
echo "vco_bias_ua = $&vco_bias_ua"
* The band rows, fine range, gain and amplitude come from meas.bands on bands.dat.
* highest supply power of all runs
let vco_power_mw = vecmax(power)*1e3
echo "vco_power_mw = $&vco_power_mw"
* Peak to peak over the measuring window, an upper bound for the 6.4 GHz the varactors put on vctrl.
let vctrl_ripple_mv = vecmax(ripple)*1e3
echo "vctrl_ripple_mv = $&vctrl_ripple_mv"

* CPU of this run, read by meas.cpu
shell python3 $ROOT/meas/cpu.py record
.endc
.end
