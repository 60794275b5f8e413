* leanlock top level: analog blocks, coil pins and the control logic
* The coil stays outside (pi model, never drawn). The logic joins through d_cosim; the
* deck defines the model leanlock_logic, which points at the compiled RTL.

.subckt leanlock vdd vdd_aux vss ref rst_n
+ reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_we
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
+ ck_t ck_c dqs_0 dqs_90 dqs_180 dqs_270 locked cal_done cal_fail coil_p coil_n

* reference path
xrefbuf ref tap0 tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vdd vss refbuf

* detector and filter
xsspd vbuf_p vbuf_n trk_p trk_n pump_en pol_a gear_a sweep_a preset_a vpreset
+ hold_p hold_n vctrl vc1 ib_sspd vdd vss sspd
xlpf vctrl vc1 gear_a vdd vss lpf

* oscillator
xvco vctrl band3_a band2_a band1_a band0_a coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n
+ ib_vco vdd vss vco

* calibration path, on its own supply pin
xdll dll_ref dll_start_a tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 ib_dll vdd_aux vss dll
xaux vbuf_p vbuf_n hold_p hold_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 step_a arm_a mode_a ring_rst_a hi lo ib_aux vdd_aux vss aux

* outputs
xdivider vdiv_p vdiv_n ck_t ck_c dqs_0 dqs_90 dqs_180 dqs_270 ib_div vdd vss divider

* bias
xbias vdd vss vdd ib_sspd ib_vco ib_dll ib_aux ib_div vpreset bias

* logic inputs
aadc [clk rst_n hi lo reg_we reg_addr2 reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5
+ reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [clk_d rst_n_d hi_d lo_d reg_we_d reg_addr2_d reg_addr1_d reg_addr0_d reg_wdata7_d reg_wdata6_d
+ reg_wdata5_d reg_wdata4_d reg_wdata3_d reg_wdata2_d reg_wdata1_d reg_wdata0_d] to_logic

* logic
alogic [clk_d rst_n_d hi_d lo_d reg_we_d reg_addr2_d reg_addr1_d reg_addr0_d reg_wdata7_d
+ reg_wdata6_d reg_wdata5_d reg_wdata4_d reg_wdata3_d reg_wdata2_d reg_wdata1_d reg_wdata0_d]
+ [band3_d band2_d band1_d band0_d step_d arm_d mode_d ring_rst_d sweep_d preset_d gear_d pol_d
+ dll_start_d locked_d cal_done_d cal_fail_d reg_rdata7_d reg_rdata6_d reg_rdata5_d
+ reg_rdata4_d reg_rdata3_d reg_rdata2_d reg_rdata1_d reg_rdata0_d] leanlock_logic

* logic outputs
adac [band3_d band2_d band1_d band0_d step_d arm_d mode_d ring_rst_d sweep_d preset_d gear_d
+ pol_d dll_start_d locked_d cal_done_d cal_fail_d reg_rdata7_d reg_rdata6_d reg_rdata5_d
+ reg_rdata4_d reg_rdata3_d reg_rdata2_d reg_rdata1_d reg_rdata0_d]
+ [band3_l band2_l band1_l band0_l step_l arm_l mode_l ring_rst_l sweep_l preset_l gear_l
+ pol_l dll_start_l locked_l cal_done_l cal_fail_l reg_rdata7_l reg_rdata6_l reg_rdata5_l
+ reg_rdata4_l reg_rdata3_l reg_rdata2_l reg_rdata1_l reg_rdata0_l] from_logic

* output drivers of the logic
* The bridge levels are ideal, so every logic output reaches the analog side through a kit
* buffer, which gives it real edges and drive.
xbuf_band3 band3_l vss vss vdd vdd band3_a sky130_fd_sc_hd__buf_2
xbuf_band2 band2_l vss vss vdd vdd band2_a sky130_fd_sc_hd__buf_2
xbuf_band1 band1_l vss vss vdd vdd band1_a sky130_fd_sc_hd__buf_2
xbuf_band0 band0_l vss vss vdd vdd band0_a sky130_fd_sc_hd__buf_2
xbuf_step step_l vss vss vdd_aux vdd_aux step_a sky130_fd_sc_hd__buf_2
xbuf_arm arm_l vss vss vdd_aux vdd_aux arm_a sky130_fd_sc_hd__buf_2
xbuf_mode mode_l vss vss vdd_aux vdd_aux mode_a sky130_fd_sc_hd__buf_2
xbuf_ring ring_rst_l vss vss vdd_aux vdd_aux ring_rst_a sky130_fd_sc_hd__buf_2
xbuf_sweep sweep_l vss vss vdd vdd sweep_a sky130_fd_sc_hd__buf_2
xbuf_preset preset_l vss vss vdd vdd preset_a sky130_fd_sc_hd__buf_2
xbuf_gear gear_l vss vss vdd vdd gear_a sky130_fd_sc_hd__buf_2
xbuf_pol pol_l vss vss vdd vdd pol_a sky130_fd_sc_hd__buf_2
xbuf_dll dll_start_l vss vss vdd_aux vdd_aux dll_start_a sky130_fd_sc_hd__buf_2
xbuf_locked locked_l vss vss vdd vdd locked sky130_fd_sc_hd__buf_2
xbuf_done cal_done_l vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
xbuf_fail cal_fail_l vss vss vdd vdd cal_fail sky130_fd_sc_hd__buf_2
xbuf_rd7 reg_rdata7_l vss vss vdd vdd reg_rdata7 sky130_fd_sc_hd__buf_2
xbuf_rd6 reg_rdata6_l vss vss vdd vdd reg_rdata6 sky130_fd_sc_hd__buf_2
xbuf_rd5 reg_rdata5_l vss vss vdd vdd reg_rdata5 sky130_fd_sc_hd__buf_2
xbuf_rd4 reg_rdata4_l vss vss vdd vdd reg_rdata4 sky130_fd_sc_hd__buf_2
xbuf_rd3 reg_rdata3_l vss vss vdd vdd reg_rdata3 sky130_fd_sc_hd__buf_2
xbuf_rd2 reg_rdata2_l vss vss vdd vdd reg_rdata2 sky130_fd_sc_hd__buf_2
xbuf_rd1 reg_rdata1_l vss vss vdd vdd reg_rdata1 sky130_fd_sc_hd__buf_2
xbuf_rd0 reg_rdata0_l vss vss vdd vdd reg_rdata0 sky130_fd_sc_hd__buf_2

* bridge models
* Bridge delays default to 1 ns; 10 ps keeps the logic's own timing in charge.
* One threshold for both levels: a gap between them makes X on each edge, which Icarus counts
* as a second rising edge.
.model to_logic adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

.ends leanlock
