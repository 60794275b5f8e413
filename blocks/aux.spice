* aux: tap selector, auxiliary sampler and window comparator

* StrongARM latch with a reference pair beside the input pair
.subckt aux_strongarm clk inp inn refl refr left right vdd vss
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decides in about 0.4 ns
xinl dl inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.8 um2 for 2.5 mV sigma each
xinr dr inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xinl
xrefl dl refl tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ equal to the input pair, so the threshold is the reference
xrefr dr refr tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xrefl
xnl left right dl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xnr right left dr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnl
xpl left right vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xpr right left vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpl
xrsl left clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset within 1 ns
xrsr right clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xrsl
xrdl dl clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xrsl
xrdr dr clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xrsl
cwl left vss 1f $ estimated wire load
cwr right vss 1f $ estimated wire load
.ends aux_strongarm

* Transmission gate; the low-threshold pfet keeps it conducting at mid-supply, where
* the standard pfet is nearly off
* The nfet is low-threshold too. The pfet opens first, and a standard nfet left alone cuts off
* near 1 V, so the upper side of a slewing input was held early and low. The held common mode
* then fell up to 130 mV below the reference sampler's and the latches read zero.
.subckt aux_gate a b on off vdd vss wn=6 wp=6
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ carries the whole range after the pfet opens
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ upper half; shortest lvt model
.ends aux_gate

.subckt aux vbuf_p vbuf_n hold_p hold_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 step arm mode ring_rst hi lo ibias vdd vss

* Bias sink
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the 20 uA; the block needs no bias current

* Control inputs
xrstinv ring_rst vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_4
xmodeinv mode vss vss vdd vdd mode_n sky130_fd_sc_hd__inv_2

* Tap multiplexer
* Every tap drives its own tri-state inverter onto one bus, so all sixteen paths have the
* same delay; a gate tree gives each input pin its own delay.
xsel0 tap0 sel0 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel1 tap1 sel1 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel2 tap2 sel2 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel3 tap3 sel3 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel4 tap4 sel4 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel5 tap5 sel5 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel6 tap6 sel6 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel7 tap7 sel7 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel8 tap8 sel8 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel9 tap9 sel9 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel10 tap10 sel10 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel11 tap11 sel11 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel12 tap12 sel12 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel13 tap13 sel13 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel14 tap14 sel14 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xsel15 tap15 sel15 vss vss vdd vdd mux_n sky130_fd_sc_hd__einvp_2
xmuxinv mux_n vss vss vdd vdd mux sky130_fd_sc_hd__inv_2
cwbus mux_n vss 10f $ estimated wire load
cwmux mux vss 3f $ estimated wire load

* Sampler clock, tracking only in aux mode
* The pfets open first; the nfets open last on the sharper inv_8 edge, which sets the sampling
* instant.
xhld mux_n mode vss vss vdd vdd sampler_off sky130_fd_sc_hd__nand2_4
xtrk sampler_off vss vss vdd vdd sampler_on sky130_fd_sc_hd__inv_8
cwon sampler_on vss 4f $ estimated wire load
cwoff sampler_off vss 4f $ estimated wire load

* Select ring, advanced on the falling edge of the selected tap
* The ring moves backwards, so the next tap fell 625 ps before the clocking edge and stays low
* for 4.4 ns after it. step_sync has a whole tap period to settle before the clock gate takes
* advance, and step_seen closes advance on the same edge that shifts the ring.
xrclk mux vss vss vdd vdd ring_clock sky130_fd_sc_hd__clkinv_1
xstep1 ring_clock step rst_n vss vss vdd vdd step_sync sky130_fd_sc_hd__dfrtp_1
xstep2 ring_clock step_sync rst_n vss vss vdd vdd step_seen sky130_fd_sc_hd__dfrtp_1
xadv step_sync step_seen vss vss vdd vdd advance sky130_fd_sc_hd__xor2_1
xringgate ring_clock advance vss vss vdd vdd ring_gated sky130_fd_sc_hd__dlclkp_1
xringbuf ring_gated vss vss vdd vdd ring_shift sky130_fd_sc_hd__clkbuf_4
xring15 ring_shift sel0 rst_n vss vss vdd vdd sel15 sky130_fd_sc_hd__dfstp_1
xring14 ring_shift sel15 rst_n vss vss vdd vdd sel14 sky130_fd_sc_hd__dfrtp_1
xring13 ring_shift sel14 rst_n vss vss vdd vdd sel13 sky130_fd_sc_hd__dfrtp_1
xring12 ring_shift sel13 rst_n vss vss vdd vdd sel12 sky130_fd_sc_hd__dfrtp_1
xring11 ring_shift sel12 rst_n vss vss vdd vdd sel11 sky130_fd_sc_hd__dfrtp_1
xring10 ring_shift sel11 rst_n vss vss vdd vdd sel10 sky130_fd_sc_hd__dfrtp_1
xring9 ring_shift sel10 rst_n vss vss vdd vdd sel9 sky130_fd_sc_hd__dfrtp_1
xring8 ring_shift sel9 rst_n vss vss vdd vdd sel8 sky130_fd_sc_hd__dfrtp_1
xring7 ring_shift sel8 rst_n vss vss vdd vdd sel7 sky130_fd_sc_hd__dfrtp_1
xring6 ring_shift sel7 rst_n vss vss vdd vdd sel6 sky130_fd_sc_hd__dfrtp_1
xring5 ring_shift sel6 rst_n vss vss vdd vdd sel5 sky130_fd_sc_hd__dfrtp_1
xring4 ring_shift sel5 rst_n vss vss vdd vdd sel4 sky130_fd_sc_hd__dfrtp_1
xring3 ring_shift sel4 rst_n vss vss vdd vdd sel3 sky130_fd_sc_hd__dfrtp_1
xring2 ring_shift sel3 rst_n vss vss vdd vdd sel2 sky130_fd_sc_hd__dfrtp_1
xring1 ring_shift sel2 rst_n vss vss vdd vdd sel1 sky130_fd_sc_hd__dfrtp_1
xring0 ring_shift sel1 rst_n vss vss vdd vdd sel0 sky130_fd_sc_hd__dfrtp_1
cwring ring_shift vss 8f $ estimated wire load

* Auxiliary sampler with cross-coupled dummies, straight into the latches
xsamp vbuf_p comp_p sampler_on sampler_off vdd vss aux_gate $ about 800 ohm at 0.9 V; wider only adds its own capacitance
xsamn vbuf_n comp_n sampler_on sampler_off vdd vss aux_gate
xdump vbuf_n comp_p vss vdd vdd vss aux_gate $ off, cancels the hold-phase feedthrough of xsamn
xdumn vbuf_p comp_n vss vdd vdd vss aux_gate
xcapp comp_p vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 5 fF
xcapn comp_n vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

* Main held voltage in main mode
xmainp hold_p comp_p mode_n mode vdd vss aux_gate wn=1 wp=1
xmainn hold_n comp_n mode_n mode vdd vss aux_gate wn=1 wp=1
cwcp comp_p vss 2f $ estimated wire load
cwcn comp_n vss 2f $ estimated wire load

* Threshold ladder, centred on the buffer common mode
xcmp vbuf_p ladder_mid vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm
xcmn vbuf_n ladder_mid vss sky130_fd_pr__res_high_po w=0.35 l=10
xlt1 vdd lt1 vss sky130_fd_pr__res_high_po w=0.35 l=15 $ 11 units above
xlt2 lt1 lt2 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlt3 lt2 lt3 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlt4 lt3 lt4 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlt5 lt4 lt5 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlt6 lt5 lt6 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlt7 lt6 lt7 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlt8 lt7 lt8 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlt9 lt8 lt9 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlt10 lt9 lt10 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlt11 lt10 ladder_hi vss sky130_fd_pr__res_high_po w=0.35 l=15
xlmh ladder_hi ladder_mid vss sky130_fd_pr__res_high_po w=0.35 l=15 $ one unit each side of the middle
xlml ladder_mid ladder_lo vss sky130_fd_pr__res_high_po w=0.35 l=15
xlb11 ladder_lo lb10 vss sky130_fd_pr__res_high_po w=0.35 l=15 $ 11 units below
xlb10 lb10 lb9 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlb9 lb9 lb8 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlb8 lb8 lb7 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlb7 lb7 lb6 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlb6 lb6 lb5 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlb5 lb5 lb4 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlb4 lb4 lb3 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlb3 lb3 lb2 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlb2 lb2 lb1 vss sky130_fd_pr__res_high_po w=0.35 l=15
xlb1 lb1 vss vss sky130_fd_pr__res_high_po w=0.35 l=15
xdechi ladder_hi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, near the buffer node that feeds the signal side
xdeclo ladder_lo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdecmid ladder_mid vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ filters the buffer's common-mode ripple

* Reference sampler, a replica of the signal path so that both see the same charge
* injection and latch kickback
xrsa ladder_hi comp_hi sampler_on sampler_off vdd vss aux_gate
xrsb ladder_lo comp_lo sampler_on sampler_off vdd vss aux_gate
xrda ladder_lo comp_hi vss vdd vdd vss aux_gate
xrdb ladder_hi comp_lo vss vdd vdd vss aux_gate
xcapra comp_hi vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xcaprb comp_lo vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xrma ladder_hi comp_hi mode_n mode vdd vss aux_gate wn=1 wp=1
xrmb ladder_lo comp_lo mode_n mode vdd vss aux_gate wn=1 wp=1
cwch comp_hi vss 2f $ estimated wire load
cwcl comp_lo vss 2f $ estimated wire load

* Evaluation clock and arm synchroniser
* Main mode fires the latches on every rising edge of tap8, aux mode once per rising edge of arm.
* tap8 carries this mux2 beside its tri-state inverter, about 2 fF more than the other taps.
xevdly mux vss vss vdd vdd mux_late sky130_fd_sc_hd__dlygate4sd1_1
xevsel tap8 mux_late mode vss vss vdd vdd eval_clock sky130_fd_sc_hd__mux2_1
xarm1 eval_clock arm rst_n vss vss vdd vdd arm_sync sky130_fd_sc_hd__dfrtp_1
xarm2 eval_clock arm_sync rst_n vss vss vdd vdd arm_seen sky130_fd_sc_hd__dfrtp_1
xfire arm_seen arm_sync vss vss vdd vdd fire_n sky130_fd_sc_hd__nand2b_1
xallow mode fire_n vss vss vdd vdd eval_allow sky130_fd_sc_hd__nand2_1
xevgate eval_clock eval_allow vss vss vdd vdd eval_gated sky130_fd_sc_hd__dlclkp_1
xevbuf eval_gated vss vss vdd vdd latch_clock sky130_fd_sc_hd__clkbuf_4
cwlatch latch_clock vss 4f $ estimated wire load

* Window comparator
xlathi latch_clock comp_p comp_n comp_lo comp_hi hi_left hi_right vdd vss aux_strongarm
xlatlo latch_clock comp_p comp_n comp_hi comp_lo lo_left lo_right vdd vss aux_strongarm

* Result latches
xhiset hi_left hi_reset vss vss vdd vdd hi_set sky130_fd_sc_hd__nand2_1
xhirst hi_right hi_set vss vss vdd vdd hi_reset sky130_fd_sc_hd__nand2_1
xloset lo_right lo_reset vss vss vdd vdd lo_set sky130_fd_sc_hd__nand2_1
xlorst lo_left lo_set vss vss vdd vdd lo_reset sky130_fd_sc_hd__nand2_1
xhiout hi_reset vss vss vdd vdd hi sky130_fd_sc_hd__inv_2
xloout lo_reset vss vss vdd vdd lo sky130_fd_sc_hd__inv_2

.ends aux
