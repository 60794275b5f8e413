vco start bench: the oscillator starting from its operating point after a 1 fC kick

xvco vctrl band3 band2 band1 band0 coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n ibias vdd 0 vco
xcoil coil_p coil_n 0 coil

* supply, and the bias cell as the top level wires it, with the other blocks' diodes (as in the
* vco bench)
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

* sampler and divider loads as in the vco bench
cbuf_p vbuf_p 0 155f
cbuf_n vbuf_n 0 155f
cdiv_p vdiv_p 0 20f
cdiv_n vdiv_n 0 20f

* 1 fC into one side of the tank at 1 ns, about fifteen times the thermal noise charge of 1 pF
ikick 0 xvco.tank_p pulse(0 10u 1n 10p 10p 90p 1)

.options method=trap klu

.control
set num_threads=1
save coil_p coil_n

let supply = @vdd[dc]
* codes 0 (every bank unit on, lowest tank Q) and 15, each at both ends of vctrl
let code_list = vector(4)
let code_list[0] = 0
let code_list[1] = 0
let code_list[2] = 15
let code_list[3] = 15
let vctrl_list = vector(4)
let vctrl_list[0] = 0.35
let vctrl_list[1] = 1.45
let vctrl_list[2] = 0.35
let vctrl_list[3] = 1.45
let start_ns = 0

let run = 0
while run < 4
  let code = code_list[run]
  let vc = vctrl_list[run]
  let bit = floor(code/8)
  alter vband3 dc = supply*bit
  let bit = floor(code/4) - 2*floor(code/8)
  alter vband2 dc = supply*bit
  let bit = floor(code/2) - 2*floor(code/4)
  alter vband1 dc = supply*bit
  let bit = code - 2*floor(code/2)
  alter vband0 dc = supply*bit
  alter vctrl dc = vc

  * 120 ns from the operating point; the tank has started once its swing first reaches 0.2 V,
  * under half the least settled swing of the vco bench
  tran 5p 120n 0 5p
  let vtank = v(coil_p) - v(coil_n)
  let t_start = -1
  meas tran t_start when vtank=0.2 cross=1
  if t_start < 0
    echo "code $&code at vctrl $&vc has not started by 120 ns"
    let t_run = 120
  else
    let t_run = t_start*1e9
  end
  if t_run > start_ns
    let start_ns = t_run
  end
  destroy all
  let run = run + 1
end

* figure: latest start of the four runs, in ns from the kick's time origin; 120 means no start
echo "start_ns = $&start_ns"

* CPU of this run, read by meas.cpu
shell python3 $ROOT/meas/cpu.py record
.endc
.end
