detector: sspd and lpf open loop, reference spur with the oscillator gain

.param phase=0 gear=0 pol=0 vstart=0.9
.param sweep_on=1 sweep_off=2 preset=0 preset_off=1
.param vco_on=0 tune=0.9 b3=1 b2=0 b1=0 b0=0
.param pace=1 pace_freq=240g
.options method=trap

vsupply vdd 0 {vdd}
vsupply_sspd vdd_sspd 0 {vdd}

* oscillator buffer, 300 mV differential peak
vosc_p osc_p 0 sin(0.9 0.15 3.2g 0 0 {phase})
vosc_n osc_n 0 sin(0.9 0.15 3.2g 0 0 {phase+180})
rosc_p osc_p vbuf_p 100
rosc_n osc_n vbuf_n 100

* track, hold and pump pulses from the reference buffer
* The run starts holding, so the gate bootstrap is charged before the first
* track window (5 to 7.5 ns). The pump follows each sample at 8.75 to 10 ns.
vtrack_p track_p_in 0 pulse({vdd} 0 4.975n 50p 50p 2.45n 10n)
vtrack_n track_n_in 0 pulse(0 {vdd} 4.975n 50p 50p 2.45n 10n)
vpump pump_in 0 pulse({vdd} 0 8.725n 50p 50p 1.2n 10n)
xdrive_trk_p track_p_in 0 0 vdd vdd trk_p sky130_fd_sc_hd__inv_4
xdrive_trk_n track_n_in 0 0 vdd vdd trk_n sky130_fd_sc_hd__inv_4
xdrive_pump pump_in 0 0 vdd vdd pump_en sky130_fd_sc_hd__inv_2

* step pacer
* ngspice has no maximum step that varies in time, and a breakpoint restarts the integration
* with a backward Euler step, which moved the held voltage. Two capacitors driven by a fast sine
* in quadrature hold the truncation-error step near 1.4 ps at 240 GHz in
* windows that repeat every reference period. The windows cover the track start, the last 300 ps
* of tracking through the hold edge and the 8 ns read, both pump edges and the 19.4 ns read.
* Elsewhere the run takes its own step up to 25 ps. With pace at 0 the windows move past the
* run, so the sweep, preset and oscillator runs keep their even steps.
vwindow_track window_track 0 pulse(0 1 {4.9n+1u*(1-pace)} 1p 1p 0.4n 10n)
vwindow_hold window_hold 0 pulse(0 1 {7.2n+1u*(1-pace)} 1p 1p 0.85n 10n)
vwindow_pump_on window_pump_on 0 pulse(0 1 {8.7n+1u*(1-pace)} 1p 1p 0.25n 10n)
vwindow_read window_read 0 pulse(0 1 {9.3n+1u*(1-pace)} 1p 1p 0.12n 10n)
vwindow_pump_off window_pump_off 0 pulse(0 1 {9.95n+1u*(1-pace)} 1p 1p 0.25n 10n)
bpace_sin pace_sin 0 v={10 + pace*(v(window_track) + v(window_hold) + v(window_pump_on) + v(window_read) + v(window_pump_off))*sin(2*pi*pace_freq*time)}
bpace_cos pace_cos 0 v={10 + pace*(v(window_track) + v(window_hold) + v(window_pump_on) + v(window_read) + v(window_pump_off))*cos(2*pi*pace_freq*time)}
cpace_sin pace_sin 0 1p
cpace_cos pace_cos 0 1p

* controls from the logic
vpol pol_in 0 {vdd*(1-pol)}
vgear gear_in 0 {vdd*(1-gear)}
vsweep sweep_in 0 pwl(0 {vdd} {sweep_on} {vdd} {sweep_on+50p} 0 {sweep_off} 0 {sweep_off+50p} {vdd})
vpreset preset_in 0 pwl(0 {vdd*(1-preset)} {preset_off} {vdd*(1-preset)} {preset_off+50p} {vdd})
xdrive_pol pol_in 0 0 vdd vdd pol sky130_fd_sc_hd__inv_1
xdrive_gear gear_in 0 0 vdd vdd gear sky130_fd_sc_hd__inv_1
xdrive_sweep sweep_in 0 0 vdd vdd sweep sky130_fd_sc_hd__inv_1
xdrive_preset preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1

* bias cell outputs
ibias vdd ibias 20u
vpreset_level preset_level 0 0.35
rpreset_level preset_level vpreset 500

xsspd vbuf_p vbuf_n trk_p trk_n pump_en pol gear sweep preset vpreset hold_p hold_n vctrl_pin vc1_pin ibias vdd_sspd 0 sspd
vmeter_vctrl vctrl_pin vctrl 0
vmeter_vc1 vc1_pin vc1 0
xlpf vctrl vc1 gear vdd 0 lpf

* loads
cvaractor vctrl 0 10f
caux_p hold_p 0 10f
caux_n hold_n 0 10f

* oscillator for its gain near 3.2 GHz, unpowered outside its own runs
vsupply_vco vdd_vco 0 {vdd*vco_on}
ibias_vco vdd_vco ibias_vco {20u*vco_on}
vtune tune_source 0 {tune}
rtune tune_source tune 1k
ctune tune 0 2.2p
vband3 band3_source 0 {vdd*vco_on*b3}
vband2 band2_source 0 {vdd*vco_on*b2}
vband1 band1_source 0 {vdd*vco_on*b1}
vband0 band0_source 0 {vdd*vco_on*b0}
rband3 band3_source band3 1k
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
xvco tune band3 band2 band1 band0 coil_p coil_n vbuf_vco_p vbuf_vco_n vdiv_p vdiv_n ibias_vco vdd_vco 0 vco
xcoil coil_p coil_n 0 coil
cbuf_vco_p vbuf_vco_p 0 155f
cbuf_vco_n vbuf_vco_n 0 155f
cdiv_p vdiv_p 0 20f
cdiv_n vdiv_n 0 20f

.ic v(vctrl)={vstart} v(vc1)={vstart} v(hold_p)=0.83 v(hold_n)=0.83
.ic v(xvco.tank_p)={0.9+0.3*vco_on} v(xvco.tank_n)={0.9-0.1*vco_on}

* vectors read below, not every node
.save v(hold_p) v(hold_n) v(trk_n) v(vdd_sspd) i(vsupply_sspd) i(vmeter_vctrl) i(vmeter_vc1)
.save v(vctrl) v(vc1) v(sweep) v(coil_p) v(coil_n)

.control
set num_threads=1

* results kept across runs
let failures = 0
let quadrature = vector(2)
let held_run = vector(10)
let charge_run = vector(10)
let supply_run = vector(10)
let zero_rad = 0
let delta_rad = 0
let sample_edge = 0
let stop_level = 0
let settled_level = 0
let ramp_begin = 0
let ramp_end = 0
let ramp_charge_vc1 = 0
let ramp_charge_vctrl = 0
let preset_vctrl = 0
let preset_vc1 = 0
let pi = 3.14159265358979
let target = 3.2e9
let code = 8
let code_before = -1
let f_before = 0
let f_middle = 0
let tune_now = 0.9
let tune_secant = 0.9
let tune_lock = 0.9
let f_low = 0
let f_high = 0
let searches = 0
let stage = 0
let kvco = 0

* Gm runs, by column: gear, above the zero crossing, start of vctrl, pol
compose run_gear values 0 0 1 1 1 1 1 1 0 0
compose run_above values 0 1 0 1 0 1 0 1 0 1
compose run_start values 0.9 0.9 0.9 0.9 0.35 0.35 1.45 1.45 0.9 0.9
compose run_pol values 0 0 0 0 0 0 0 0 1 1

* zero crossing
* Two samples in quadrature locate the zero crossing of the held voltage, so
* the Gm runs sit on it whatever the track delay at this corner.
foreach k 0 1
  alterparam phase = {90*$k}
  reset
  tran 1.5625p 8.5n 0 25p
  let held = v(hold_p) - v(hold_n)
  let sample = -1e30
  let edge = -1e30
  meas tran sample find held at=8n
  meas tran edge when v(trk_n)=0.9 rise=1
  if sample < -1e29
    let failures[0] = 1
  end
  if edge < -1e29
    let failures[0] = 1
  end
  let quadrature[$k] = sample
  let sample_edge[0] = edge
end
let zero_rad[0] = -atan(quadrature[0]/quadrature[1])
if quadrature[1] < 0
  let zero_rad[0] = zero_rad + pi
end
let delta_rad[0] = 0.03/sqrt(quadrature[0]^2 + quadrature[1]^2)

* Gm runs
* The second pump pulse is measured, as the Gm inputs start from zero and the
* first pulse comes only 1.25 ns after the first sample.
foreach k 0 1 2 3 4 5 6 7 8 9
  let setting = run_gear[$k]
  alterparam gear = $&setting
  let setting = run_pol[$k]
  alterparam pol = $&setting
  let setting = run_start[$k]
  alterparam vstart = $&setting
  let setting = (zero_rad + (2*run_above[$k] - 1)*delta_rad)*180/pi
  alterparam phase = $&setting
  reset
  tran 1.5625p 27.5n 0 25p
  let held = v(hold_p) - v(hold_n)
  let drawn = -v(vdd_sspd)*i(vsupply_sspd)
  let sample = -1e30
  let charge = -1e30
  let supply = -1e30
  meas tran sample find held at=19.4n
  meas tran charge integ i(vmeter_vctrl) from=17.5n to=27.5n
  meas tran supply avg drawn from=17.5n to=27.5n
  if sample < -1e29
    let failures[0] = 1
  end
  if charge < -1e29
    let failures[0] = 1
  end
  if supply < -1e29
    let failures[0] = 1
  end
  let held_run[$k] = sample
  let charge_run[$k] = charge
  let supply_run[$k] = supply
end

* sweep stop
* Gear low is the worst case for the step, as the full 12 kohm separates vc1
* from vctrl. This run and the preset run measure levels, not timing, so they
* take the coarser step of 50 points an oscillator period. Both keep that even step, as the
* paced windows moved the ff preset and sweep-stop levels by 6 uV from the halved-step values.
alterparam pace = 0
alterparam gear = 0
alterparam pol = 0
alterparam vstart = 0.87
let setting = zero_rad*180/pi
alterparam phase = $&setting
alterparam sweep_on = 5n
alterparam sweep_off = 165n
reset
tran 6.25p 192n
let stop_time = -1e30
let level = -1e30
let settled = -1e30
let ramp_start = -1e30
let ramp_stop = -1e30
let charge_vc1 = -1e30
let charge_vctrl = -1e30
meas tran stop_time when v(sweep)=0.9 fall=1
meas tran ramp_start find v(vctrl) at=105n
meas tran ramp_stop find v(vctrl) at=155n
meas tran charge_vc1 integ i(vmeter_vc1) from=105n to=155n
meas tran charge_vctrl integ i(vmeter_vctrl) from=105n to=155n
if stop_time > 0
  meas tran level find v(vctrl) at=$&stop_time
  let settle_time = stop_time + 25n
  meas tran settled find v(vctrl) at=$&settle_time
end
if level < 0.9
  echo "Error: vctrl did not reach mid range before the sweep stopped"
  let failures[0] = 1
end
if ramp_start < -1e29
  let failures[0] = 1
end
if ramp_stop < -1e29
  let failures[0] = 1
end
if charge_vc1 < -1e29
  let failures[0] = 1
end
if charge_vctrl < -1e29
  let failures[0] = 1
end
if settled < -1e29
  let failures[0] = 1
end
let stop_level[0] = level
let settled_level[0] = settled
let ramp_begin[0] = ramp_start
let ramp_end[0] = ramp_stop
let ramp_charge_vc1[0] = charge_vc1
let ramp_charge_vctrl[0] = charge_vctrl

* preset from the top of the range, 16 reference cycles
alterparam vstart = 1.45
alterparam sweep_on = 1
alterparam sweep_off = 2
alterparam preset = 1
alterparam preset_off = 160n
reset
tran 6.25p 161n
let level_vctrl = -1e30
let level_vc1 = -1e30
meas tran level_vctrl find v(vctrl) at=160n
meas tran level_vc1 find v(vc1) at=160n
if level_vctrl < -1e29
  let failures[0] = 1
end
if level_vc1 < -1e29
  let failures[0] = 1
end
let preset_vctrl[0] = level_vctrl
let preset_vc1[0] = level_vc1

* oscillator gain near 3.2 GHz
* Newton steps on the band code at 0.9 V (the measured code step once two codes are known),
* a secant step on vctrl in that band, then one run either side of 3.2 GHz.
alterparam vco_on = 1
alterparam preset = 0
alterparam preset_off = 1
while stage < 4
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  alterparam tune = $&tune_now
  reset
  * 20 periods from 12 ns end by 19.5 ns in the lowest band at 2.79 GHz
  tran 5p 20n 0 5p
  let vtank = v(coil_p) - v(coil_n)
  let t_first = -1
  let t_last = -1
  let tank_high = -1
  meas tran t_first when vtank=0 rise=1 td=12n
  meas tran t_last when vtank=0 rise=21 td=12n
  meas tran tank_high max vtank from=12n to=20n
  * A decaying ring from the kick still crosses zero, so the tank amplitude is checked too.
  if t_first < 0 or t_last <= t_first or tank_high < 0.1
    echo "Error: no oscillation at code $&code, vctrl $&tune_now"
    let failures[0] = 1
    let t_last = t_first + 1
  end
  let f_run = 20/(t_last - t_first)
  echo "oscillator run: code $&code, vctrl $&tune_now V, $&f_run Hz"

  if stage = 0
    let code_step = 25e6
    if code_before >= 0
      let code_step = (f_run - f_before)/(code - code_before)
    end
    if code_step <= 0
      echo "Error: oscillator frequency does not rise with the band code"
      let failures[0] = 1
      let code_step = 25e6
    end
    let next = code + floor((target - f_run)/code_step + 0.5)
    if next < 0
      let next = 0
    end
    if next > 15
      let next = 15
    end
    let searches[0] = searches + 1
    if next = code or searches = 5
      let f_middle[0] = f_run
      let stage[0] = 1
      let tune_secant[0] = 1.0
      if f_run > target
        let tune_secant[0] = 0.8
      end
      let tune_now[0] = tune_secant
    else
      let code_before[0] = code
      let f_before[0] = f_run
      let code[0] = next
    end
  else
    if stage = 1
      let slope = (f_run - f_middle)/(tune_secant - 0.9)
      if slope <= 0
        echo "Error: oscillator frequency does not rise with vctrl"
        let failures[0] = 1
        let slope = 1e8
      end
      let tune_lock[0] = 0.9 + (target - f_middle)/slope
      if tune_lock < 0.4
        let tune_lock[0] = 0.4
      end
      if tune_lock > 1.4
        let tune_lock[0] = 1.4
      end
      let tune_now[0] = tune_lock - 0.05
      let stage[0] = 2
    else
      if stage = 2
        let f_low[0] = f_run
        let tune_now[0] = tune_lock + 0.05
        let stage[0] = 3
      else
        let f_high[0] = f_run
        let stage[0] = 4
      end
    end
  end
end
let kvco[0] = (f_high - f_low)/0.1
if kvco <= 0
  echo "Error: oscillator gain is not positive"
  let failures[0] = 1
end

* reference spur
* In lock the pump's net charge is zero, so the held voltage sits at the drift offset. The
* sample is placed there, vctrl starts at the oscillator's 3.2 GHz point, and the 100 MHz
* part of vctrl is taken over eight reference periods after removing the straight-line drift.
let lock_gm = (charge_run[1] - charge_run[0])/(held_run[1] - held_run[0])/1.25n
let lock_held = -(charge_run[0] - held_run[0]*lock_gm*1.25n)/(lock_gm*1.25n)
let lock_gain = (held_run[1] - held_run[0])/(2*delta_rad)
let setting = (zero_rad + lock_held/lock_gain)*180/pi
alterparam phase = $&setting
alterparam vstart = $&tune_lock
alterparam vco_on = 0
alterparam pace = 1
alterparam gear = 0
alterparam pol = 0
alterparam sweep_on = 1
alterparam sweep_off = 2
reset
tran 1.5625p 130n 0 25p
let ripple_begin = -1e30
let ripple_end = -1e30
meas tran ripple_begin find v(vctrl) at=50n
meas tran ripple_end find v(vctrl) at=130n
if ripple_begin < -1e29
  let failures[0] = 1
end
if ripple_end < -1e29
  let failures[0] = 1
end
let ripple = v(vctrl) - ripple_begin - (ripple_end - ripple_begin)*(time - 50n)/80n
let ripple_cos = ripple*cos(2*pi*100e6*time)
let ripple_sin = ripple*sin(2*pi*100e6*time)
let part_cos = -1e30
let part_sin = -1e30
meas tran part_cos integ ripple_cos from=50n to=130n
meas tran part_sin integ ripple_sin from=50n to=130n
if part_cos < -1e29
  let failures[0] = 1
end
if part_sin < -1e29
  let failures[0] = 1
end
let ripple_100m = 2/80n*sqrt(part_cos^2 + part_sin^2)
let ripple_span = -1
meas tran ripple_span pp ripple from=50n to=130n
let drift_lock = (ripple_end - ripple_begin)/80n
if ripple_100m <= 0
  echo "Error: no 100 MHz ripple measured on vctrl"
  let failures[0] = 1
  let ripple_100m = 1e-12
end
let spur = 20*log10(kvco*ripple_100m/(2*100e6))

* figures
let pump_time = 1.25n
let gm = (charge_run[1] - charge_run[0])/(held_run[1] - held_run[0])/pump_time
let gm_acquisition = (charge_run[3] - charge_run[2])/(held_run[3] - held_run[2])/pump_time
let gm_acquisition_bottom = (charge_run[5] - charge_run[4])/(held_run[5] - held_run[4])/pump_time
let gm_acquisition_top = (charge_run[7] - charge_run[6])/(held_run[7] - held_run[6])/pump_time
* The drift at zero held voltage comes from the gear-low pair, interpolated to zero.
let charge_zero = charge_run[0] - held_run[0]*gm*pump_time
let gm_pol = (charge_run[9] - charge_run[8])/(held_run[9] - held_run[8])/pump_time
let held_offset = -charge_zero/(gm*pump_time)
let total_capacitance = (ramp_charge_vc1 + ramp_charge_vctrl)/(ramp_end - ramp_begin)
let vctrl_leak = abs(charge_zero)/10n/total_capacitance
let sweep_rate = (ramp_end - ramp_begin)/50n
let sweep_current = ramp_charge_vc1/50n
let sweep_step = abs(settled_level - stop_level)
let sampler_gain = (held_run[1] - held_run[0])/(2*delta_rad)
let oscillator_period = 1/3.2e9
let sample_delay = -zero_rad/(2*pi)*oscillator_period - sample_edge
let sample_delay = sample_delay - oscillator_period*floor(sample_delay/oscillator_period + 0.25)
let preset_error = max(abs(preset_vctrl - 0.35), abs(preset_vc1 - 0.35))
let power = 0.5*(supply_run[2] + supply_run[3])
if held_run[1] - held_run[0] < 0.03
  echo "Error: held voltage does not follow the oscillator phase"
  let failures[0] = 1
end

let gm_us = gm*1e6
let gm_acquisition_us = gm_acquisition*1e6
let gm_gear_ratio = gm_acquisition/gm
let gm_acquisition_bottom_us = gm_acquisition_bottom*1e6
let gm_acquisition_top_us = gm_acquisition_top*1e6
let gm_pol_us = gm_pol*1e6
let sampler_gain_v_per_rad = sampler_gain
let sample_delay_ps = sample_delay*1e12
let held_offset_mv = held_offset*1e3
let vctrl_leak_mv_per_us = vctrl_leak*1e-3
let sweep_rate_v_per_us = sweep_rate*1e-6
let sweep_current_ua = sweep_current*1e6
let sweep_step_mv = sweep_step*1e3
let filter_capacitance_pf = total_capacitance*1e12
let preset_error_mv = preset_error*1e3
let power_uw = power*1e6

if failures = 0
  echo "gm_us = $&gm_us"
  echo "gm_acquisition_us = $&gm_acquisition_us"
  echo "gm_gear_ratio = $&gm_gear_ratio"
  echo "gm_acquisition_bottom_us = $&gm_acquisition_bottom_us"
  echo "gm_acquisition_top_us = $&gm_acquisition_top_us"
  echo "gm_pol_us = $&gm_pol_us"
  echo "sampler_gain_v_per_rad = $&sampler_gain_v_per_rad"
  echo "sample_delay_ps = $&sample_delay_ps"
  echo "held_offset_mv = $&held_offset_mv"
  echo "vctrl_leak_mv_per_us = $&vctrl_leak_mv_per_us"
  echo "sweep_rate_v_per_us = $&sweep_rate_v_per_us"
  echo "sweep_current_ua = $&sweep_current_ua"
  echo "sweep_step_mv = $&sweep_step_mv"
  echo "filter_capacitance_pf = $&filter_capacitance_pf"
  echo "preset_error_mv = $&preset_error_mv"
  echo "power_uw = $&power_uw"
  let kvco_mhz_per_v = kvco*1e-6
  let vco_code = code
  let vco_tune_v = tune_lock
  let ripple_100m_uv = ripple_100m*1e6
  let lock_drift_mv_per_us = drift_lock*1e-3
  echo "vco_code = $&vco_code"
  echo "vco_tune_v = $&vco_tune_v"
  echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
  echo "ripple_100m_uv = $&ripple_100m_uv"
  let ripple_span_uv = ripple_span*1e6
  echo "ripple_pp_uv = $&ripple_span_uv"
  echo "lock_drift_mv_per_us = $&lock_drift_mv_per_us"
  echo "spur_dbc = $&spur"
else
  echo "Error: detector bench failed, no figures"
end

* CPU of this run, read by meas.cpu
shell python3 $ROOT/meas/cpu.py record
.endc
.end
