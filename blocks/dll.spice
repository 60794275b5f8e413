* dll: sixteen current-starved stages locked to one reference period

* starved inverter
.subckt dll_starved in out vp vn vdd vss
xps a vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the vp diode
xpw out in a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice minimum length, twice the nfet
xnw out in b vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice minimum length
xns b vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the vn diode
.ends dll_starved

* non-inverting stage
.subckt dll_stage in out vp vn vdd vss
x1 in mid vp vn vdd vss dll_starved
x2 mid out vp vn vdd vss dll_starved
.ends dll_stage

* tap buffer
.subckt dll_tap in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the line node
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the line node
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ strong, so a tap's outside load moves it little
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, likewise
cw out vss 2f $ estimated wire load
.ends dll_tap

.subckt dll dll_ref dll_start tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 ibias vdd vss

* bias input
* Mirrors use unit devices, because narrow-width shift spoils width ratios by up to 14 %.
xbd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA diode, long for matching
xfbn pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 5 uA
xfbd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet unit, 5 uA

* reference current
xmin vn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 7.5 uA floor, sets the longest delay
xctl vn vctl vr vr sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well at its source, no body effect
xr1 vdd vr2 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 50 kohm in two pieces, so vctl at 0 V adds about 16 uA
xr2 vr2 vr vss sky130_fd_pr__res_high_po w=0.35 l=25

* starving bias
xnd vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ a quarter of the starving nfet
xnm vp vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ copies the reference current
xpd vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the starving pfet
* Line edges and pump steps kick these nodes once a period, which skews the stages that run
* during the kick. The capacitors keep the ripple near 1 mV, worth about 1 ps a stage.
xcp vp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcn vn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcb ibias vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF
xcf pbias vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF

* lead-in
* One starved inverter gives d0 the same edge shape as every later line node.
xin0 ref_b dll_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the lead-in and the arming clock
xip0 ref_b dll_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlead ref_b d0 vp vn vdd vss dll_starved

* delay line
xs1 d0 d1 vp vn vdd vss dll_stage
xs2 d1 d2 vp vn vdd vss dll_stage
xs3 d2 d3 vp vn vdd vss dll_stage
xs4 d3 d4 vp vn vdd vss dll_stage
xs5 d4 d5 vp vn vdd vss dll_stage
xs6 d5 d6 vp vn vdd vss dll_stage
xs7 d6 d7 vp vn vdd vss dll_stage
xs8 d7 d8 vp vn vdd vss dll_stage
xs9 d8 d9 vp vn vdd vss dll_stage
xs10 d9 d10 vp vn vdd vss dll_stage
xs11 d10 d11 vp vn vdd vss dll_stage
xs12 d11 d12 vp vn vdd vss dll_stage
xs13 d12 d13 vp vn vdd vss dll_stage
xs14 d13 d14 vp vn vdd vss dll_stage
xs15 d14 d15 vp vn vdd vss dll_stage
xs16 d15 d16 vp vn vdd vss dll_stage
* A full dummy stage on d16, so the last stage drives what every other stage drives.
xs17 d16 d17 vp vn vdd vss dll_stage

* tap buffers
xt0 d0 tap0 vdd vss dll_tap
xt1 d1 tap1 vdd vss dll_tap
xt2 d2 tap2 vdd vss dll_tap
xt3 d3 tap3 vdd vss dll_tap
xt4 d4 tap4 vdd vss dll_tap
xt5 d5 tap5 vdd vss dll_tap
xt6 d6 tap6 vdd vss dll_tap
xt7 d7 tap7 vdd vss dll_tap
xt8 d8 tap8 vdd vss dll_tap
xt9 d9 tap9 vdd vss dll_tap
xt10 d10 tap10 vdd vss dll_tap
xt11 d11 tap11 vdd vss dll_tap
xt12 d12 tap12 vdd vss dll_tap
xt13 d13 tap13 vdd vss dll_tap
xt14 d14 tap14 vdd vss dll_tap
xt15 d15 tap15 vdd vss dll_tap
xt16 d16 tap16 vdd vss dll_tap
* tap16 carries copies of tap0's outside gates (the refbuf dummy inverter, selected, and an idle
* aux inverter), so the two PFD clocks see the same load at every corner.
xcl_sel tap16 vdd vss vss vdd vdd tap16_bus sky130_fd_sc_hd__einvp_2
xcl_idle tap16 vss vss vss vdd vdd tap16_bus sky130_fd_sc_hd__einvp_2
cw_tap16_bus tap16_bus vss 10f $ estimated wire load, as refbuf's tap0 dummy

* tap load balance
* Outside the block tap0 carries the refbuf replica inverter (selected), an idle aux inverter and
* the PFD clock buffer here, where a tap with its own aux inverter selected carries only that.
* Each tap gets the difference as gate copies, an idle einvp_2 and a buf_2, so the balance holds
* at every corner, where MIM dummies grew 11.5 % at the cap corners and gates did not. Taps 2, 4
* and 12 skip the buf_2, since refbuf's inverter there (about 1.5 fF) already stands in for it,
* and so does tap8, whose aux mux2 input (1.1 fF) stands in for most of it.
xdi1 tap1 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi2 tap2 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi3 tap3 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi4 tap4 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi5 tap5 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi6 tap6 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi7 tap7 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi8 tap8 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi9 tap9 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi10 tap10 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi11 tap11 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi12 tap12 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi13 tap13 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi14 tap14 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdi15 tap15 vss vss vss vdd vdd dummy_bus sky130_fd_sc_hd__einvp_2
xdb1 tap1 vss vss vdd vdd dummy_ck1 sky130_fd_sc_hd__buf_2
xdb3 tap3 vss vss vdd vdd dummy_ck3 sky130_fd_sc_hd__buf_2
xdb5 tap5 vss vss vdd vdd dummy_ck5 sky130_fd_sc_hd__buf_2
xdb6 tap6 vss vss vdd vdd dummy_ck6 sky130_fd_sc_hd__buf_2
xdb7 tap7 vss vss vdd vdd dummy_ck7 sky130_fd_sc_hd__buf_2
xdb9 tap9 vss vss vdd vdd dummy_ck9 sky130_fd_sc_hd__buf_2
xdb10 tap10 vss vss vdd vdd dummy_ck10 sky130_fd_sc_hd__buf_2
xdb11 tap11 vss vss vdd vdd dummy_ck11 sky130_fd_sc_hd__buf_2
xdb13 tap13 vss vss vdd vdd dummy_ck13 sky130_fd_sc_hd__buf_2
xdb14 tap14 vss vss vdd vdd dummy_ck14 sky130_fd_sc_hd__buf_2
xdb15 tap15 vss vss vdd vdd dummy_ck15 sky130_fd_sc_hd__buf_2
cw_dummy_bus dummy_bus vss 10f $ estimated wire load, as an aux bus
cw_dummy_ck1 dummy_ck1 vss 2f $ estimated wire load, as the PFD clock pin
cw_dummy_ck3 dummy_ck3 vss 2f $ estimated wire load, as the PFD clock pin
cw_dummy_ck5 dummy_ck5 vss 2f $ estimated wire load, as the PFD clock pin
cw_dummy_ck6 dummy_ck6 vss 2f $ estimated wire load, as the PFD clock pin
cw_dummy_ck7 dummy_ck7 vss 2f $ estimated wire load, as the PFD clock pin
cw_dummy_ck9 dummy_ck9 vss 2f $ estimated wire load, as the PFD clock pin
cw_dummy_ck10 dummy_ck10 vss 2f $ estimated wire load, as the PFD clock pin
cw_dummy_ck11 dummy_ck11 vss 2f $ estimated wire load, as the PFD clock pin
cw_dummy_ck13 dummy_ck13 vss 2f $ estimated wire load, as the PFD clock pin
cw_dummy_ck14 dummy_ck14 vss 2f $ estimated wire load, as the PFD clock pin
cw_dummy_ck15 dummy_ck15 vss 2f $ estimated wire load, as the PFD clock pin

* start
* Arming on the falling reference edge makes tap16 the first edge the detector sees, since
* even the shortest line puts tap16 over 1 ns after it. Until then vctl sits at the fast end.
xarm ref_b vdd dll_start vss vss vdd vdd armed sky130_fd_sc_hd__dfrtp_1
xiarm armed vss vss vdd vdd armed_b sky130_fd_sc_hd__inv_1
xpre vctl armed_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 1.2 pF within a period

* phase detector
* tap0 first means the line is too long, so fast sinks current from vctl.
* Each flip-flop is clocked through a buf_2, so the taps' outside loads leave the balance
* alone.
xck0 tap0 vss vss vdd vdd ck0 sky130_fd_sc_hd__buf_2
xck16 tap16 vss vss vdd vdd ck16 sky130_fd_sc_hd__buf_2
xffast ck0 vdd rst_b vss vss vdd vdd fast sky130_fd_sc_hd__dfrtp_1
xfslow ck16 vdd rst_b vss vss vdd vdd slow sky130_fd_sc_hd__dfrtp_1
xnand fast slow vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1
xdly both_b vss vss vdd vdd both_bd sky130_fd_sc_hd__buf_1
xrst both_bd armed vss vss vdd vdd rst_b sky130_fd_sc_hd__and2_1

* switch drivers
* In both switch pairs the vctl switch moves one inv_2 delay ahead of its idle switch, so
* the two pumps lose the same charge at their edges.
xdf1 fast vss vss vdd vdd f1 sky130_fd_sc_hd__inv_1
xdf2 f1 vss vss vdd vdd f2 sky130_fd_sc_hd__inv_2
xdf3 f2 vss vss vdd vdd f3 sky130_fd_sc_hd__inv_2
xds1 slow vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1
xds2 s1 vss vss vdd vdd s2 sky130_fd_sc_hd__inv_2
xds3 s2 vss vss vdd vdd s3 sky130_fd_sc_hd__inv_2
xds4 s3 vss vss vdd vdd s4 sky130_fd_sc_hd__inv_2

* pump currents
* The 25:6 ratio offsets the diode's higher drain voltage, leaving the servo little to do.
xpbn pump_bias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 5 uA
xpbd pump_bias pump_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six pfet units
xsrc pu pump_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA source
xsnk pd ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA sink

* steering switches
* The currents are steered between vctl and idle, never stopped, so pu and pd share no
* charge with vctl.
xsu1 vctl s3 pu vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ low threshold, fully on near 0.9 V; small for little channel charge
xsu2 idle s4 pu vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ same as xsu1
xsd1 vctl f2 pd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold; gate charge near the pfet's
xsd2 idle f3 pd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xsd1
xci idle vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, the servo's dominant pole

* pump servo
* Both idle currents meet on idle, so holding idle at vctl makes source and sink equal at the
* locked vctl. The amplifier trims the source reference to do so.
xot ot pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA tail
xo1 om idle ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion for gain; 1 mV of offset costs about 0.4 ps
xo2 pump_bias vctl ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xo1
xo3 om om vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror for low offset
xo4 pump_bias om vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xo3

* loop capacitor
* At 1.2 pF a cycle corrects 0.12 to 0.22 of the line error over the corners, below the 0.25
* at which the one-cycle lag of the line makes the loop ring.
xcloop vctl vss sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

.ends dll
