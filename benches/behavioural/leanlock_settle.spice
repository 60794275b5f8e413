* Settling-run top level: transistor refbuf, sspd, lpf and bias; fitted behavioural oscillator;
* divider load; DLL and aux as a Verilog stand-in joined with the control logic through d_cosim.
* The deck sets f_fit, gain_fit and v_fit from that corner's oscillator run. Never part of the IP.

.subckt leanlock_settle vdd vdd_aux vss ref rst_n
+ reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_we
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
+ ck_t ck_c dqs_0 dqs_90 dqs_180 dqs_270 locked cal_done cal_fail coil_p coil_n

* transistor blocks
xrefbuf ref tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vdd vss refbuf
xsspd vbuf_p vbuf_n trk_p trk_n pump_en pol_a gear_a sweep_a preset_a vpreset
+ hold_p hold_n vctrl vc1 ib_sspd vdd vss sspd
xlpf vctrl vc1 gear_a vdd vss lpf
xbias vdd vss vdd ib_sspd ib_vco ib_dll ib_aux ib_div vpreset bias

* behavioural oscillator and divider load
xvco vctrl band3_a band2_a band1_a band0_a coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n
+ ib_vco vdd vss vco_behav f_lock={f_fit} gain={gain_fit} v_lock={v_fit}
xdivider vdiv_p vdiv_n ck_t ck_c dqs_0 dqs_90 dqs_180 dqs_270 ib_div vdd vss divider_behav

* unused bias outputs, receiving diodes estimated
rib_dll ib_dll vss 30k
rib_aux ib_aux vss 30k

* sampler and comparator inputs, estimated
chold_p hold_p vss 10f
chold_n hold_n vss 10f
cbuf_p vbuf_p vss 5f
cbuf_n vbuf_n vss 5f
ctap2 tap2 vss 10f
ctap4 tap4 vss 10f
ctap12 tap12 vss 10f

* window comparator decisions, +-150 mV
bwin_aux_hi aux_hi vss v = {vdd} * (0.5 + 0.5 * tanh((v(vbuf_p, vbuf_n) - 0.15) / 0.002))
bwin_aux_lo aux_lo vss v = {vdd} * (0.5 + 0.5 * tanh((-0.15 - v(vbuf_p, vbuf_n)) / 0.002))
bwin_main_hi main_hi vss v = {vdd} * (0.5 + 0.5 * tanh((v(hold_p, hold_n) - 0.15) / 0.002))
bwin_main_lo main_lo vss v = {vdd} * (0.5 + 0.5 * tanh((-0.15 - v(hold_p, hold_n)) / 0.002))

* logic, DLL and aux stand-in
aadc [clk rst_n reg_we reg_addr2 reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5
+ reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 dll_ref aux_hi aux_lo main_hi main_lo]
+ [clk_d rst_n_d reg_we_d reg_addr2_d reg_addr1_d reg_addr0_d reg_wdata7_d reg_wdata6_d
+ reg_wdata5_d reg_wdata4_d reg_wdata3_d reg_wdata2_d reg_wdata1_d reg_wdata0_d dll_ref_d
+ aux_hi_d aux_lo_d main_hi_d main_lo_d] to_logic
alogic [clk_d rst_n_d reg_we_d reg_addr2_d reg_addr1_d reg_addr0_d reg_wdata7_d reg_wdata6_d
+ reg_wdata5_d reg_wdata4_d reg_wdata3_d reg_wdata2_d reg_wdata1_d reg_wdata0_d dll_ref_d
+ aux_hi_d aux_lo_d main_hi_d main_lo_d]
+ [band3_d band2_d band1_d band0_d sweep_d preset_d gear_d pol_d dll_start_d locked_d cal_done_d
+ cal_fail_d reg_rdata7_d reg_rdata6_d reg_rdata5_d reg_rdata4_d reg_rdata3_d reg_rdata2_d
+ reg_rdata1_d reg_rdata0_d tap2_d tap4_d tap12_d step_d arm_d mode_d ring_rst_d hi_d lo_d]
+ leanlock_settle_logic
adac [band3_d band2_d band1_d band0_d sweep_d preset_d gear_d pol_d locked_d cal_done_d
+ cal_fail_d reg_rdata7_d reg_rdata6_d reg_rdata5_d reg_rdata4_d reg_rdata3_d reg_rdata2_d
+ reg_rdata1_d reg_rdata0_d tap2_d tap4_d tap12_d step_d arm_d mode_d ring_rst_d hi_d lo_d]
+ [band3_a band2_a band1_a band0_a sweep_l preset_l gear_l pol_l locked_l cal_done_l
+ cal_fail_l reg_rdata7_l reg_rdata6_l reg_rdata5_l reg_rdata4_l reg_rdata3_l reg_rdata2_l
+ reg_rdata1_l reg_rdata0_l tap2_l tap4_l tap12_l step_a arm_a mode_a ring_rst_a hi lo] from_logic

* drivers into the transistor blocks and pins
xbuf_sweep sweep_l vss vss vdd vdd sweep_a sky130_fd_sc_hd__buf_2
xbuf_preset preset_l vss vss vdd vdd preset_a sky130_fd_sc_hd__buf_2
xbuf_gear gear_l vss vss vdd vdd gear_a sky130_fd_sc_hd__buf_2
xbuf_pol pol_l vss vss vdd vdd pol_a sky130_fd_sc_hd__buf_2
xbuf_tap2 tap2_l vss vss vdd vdd tap2 sky130_fd_sc_hd__buf_2
xbuf_tap4 tap4_l vss vss vdd vdd tap4 sky130_fd_sc_hd__buf_2
xbuf_tap12 tap12_l vss vss vdd vdd tap12 sky130_fd_sc_hd__buf_2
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

.model to_logic adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

.ends leanlock_settle
