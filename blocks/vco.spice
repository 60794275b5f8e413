* vco: complementary LC oscillator with switched MIM bank and two output buffers
.subckt vco vctrl band3 band2 band1 band0 coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n ibias vdd vss

* coil feed
* Top-metal feed from the coil pins. tank_p and tank_n are the nodes to kick with .ic.
rfeed_p coil_p tank_p sky130_fd_pr__res_generic_m5 w=4 l=20
rfeed_n coil_n tank_n sky130_fd_pr__res_generic_m5 w=4 l=20
* estimated wire load
cwire_p tank_p vss 20f
cwire_n tank_n vss 20f

* bias input and core tail
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 90x mirror, 1.8 mA
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=45 ad=1.16 as=1.16 pd=8.58 ps=8.58
* filters tail noise
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* cross-coupled pair
* wide for low Vgs at 1.71 V
xmn_p tank_p tank_n tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_n tank_n tank_p tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Low threshold, a third of the pair: at ss, 1.71 V and -40 C a pfet and a standard nfet threshold
* in series use up the supply, and without these the lowest codes do not start there.
xml_p tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xml_n tank_n tank_p tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sets tank common mode near 1.1 V
xmp_p tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp_n tank_n tank_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* varactors
* fine range over vctrl 0.35 to 1.45 V
xmvar_p vctrl tank_p vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=23 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmvar_n vctrl tank_n vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=23 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fixed tank capacitance
* sets the bands' centre with the pair's capacitance as above
xcfix_p tank_p vss sky130_fd_pr__cap_mim_m3_1 w=25.47 l=25.47
xcfix_n tank_n vss sky130_fd_pr__cap_mim_m3_1 w=25.47 l=25.47

* switched bank
* Each bit is made of equal unit cells so that the MIM edge effect keeps the binary ratio
* at the cap corners. The switch nodes are biased from the band input itself: 0 V while the
* switch is on, vdd while it is off, so the junctions stay reverse biased.
xmbinv_p0 bank_on0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbinv_n0 bank_on0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbank_p0 tank_p bank_p0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=1
xcbank_n0 tank_n bank_n0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=1
* unit switch, 95 ohm on, Q near 23 with the unit capacitor
xmbank0 bank_p0 bank_on0 bank_n0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbank_p0 bank_p0 band0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbank_n0 bank_n0 band0 vss sky130_fd_pr__res_high_po w=0.35 l=20

xmbinv_p1 bank_on1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbinv_n1 bank_on1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbank_p1 tank_p bank_p1 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=2
xcbank_n1 tank_n bank_n1 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=2
xmbank1 bank_p1 bank_on1 bank_n1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbank_p1 bank_p1 band1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbank_n1 bank_n1 band1 vss sky130_fd_pr__res_high_po w=0.35 l=20

xmbinv_p2 bank_on2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbinv_n2 bank_on2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbank_p2 tank_p bank_p2 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=4
xcbank_n2 tank_n bank_n2 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=4
xmbank2 bank_p2 bank_on2 bank_n2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbank_p2 bank_p2 band2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbank_n2 bank_n2 band2 vss sky130_fd_pr__res_high_po w=0.35 l=20

xmbinv_p3 bank_on3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbinv_n3 bank_on3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbank_p3 tank_p bank_p3 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=8
xcbank_n3 tank_n bank_n3 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=8
xmbank3 bank_p3 bank_on3 bank_n3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbank_p3 bank_p3 band3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbank_n3 bank_n3 band3 vss sky130_fd_pr__res_high_po w=0.35 l=20

* swing reference
* The buffer tails mirror vdd/4 across a res_high_po of the same width as the loads, so the
* buffer swing follows a resistor ratio and the supply, not the resistor corner.
xrdiv1 vdd vdiv1 vss sky130_fd_pr__res_high_po w=1 l=60
xrdiv2 vdiv1 vdiv2 vss sky130_fd_pr__res_high_po w=1 l=60
xrdiv3 vdiv2 vref vss sky130_fd_pr__res_high_po w=1 l=60
xrdiv4 vref vss vss sky130_fd_pr__res_high_po w=1 l=60
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reference amplifier
xmota_bias pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide pfets: |Vth| near 1 V leaves little headroom at 1.71 V
xmota_bias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmota_tail ota_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pfet inputs for the 0.45 V reference
xmota_in_sense ota_mirror vsense ota_tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmota_in_ref ota_out vref ota_tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmota_load_diode ota_mirror ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmota_load_out ota_out ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole of the reference loop, returned to vdd with the pfet gates
xcota vdd ota_out sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* reference current, 20 uA
xmref vsense ota_out vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrref vsense vss vss sky130_fd_pr__res_high_po w=2 l=137
xmref_mirror ibuf ota_out vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbuf_diode ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbuf ibuf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* sampler buffer
* 68x, 1.36 mA
xmstail stail ibuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=34 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switches fully on the tank swing
xms_p vbuf_n tank_p stail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xms_n vbuf_p tank_n stail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* loads and common-mode drop, unit w=2 l=4
xrs_p stop vbuf_p vss sky130_fd_pr__res_high_po w=2 l=4 m=4
xrs_n stop vbuf_n vss sky130_fd_pr__res_high_po w=2 l=4 m=4
* output common mode near vdd/2
xrs_cm1 vdd scm vss sky130_fd_pr__res_high_po w=2 l=4 m=2
xrs_cm2 scm stop vss sky130_fd_pr__res_high_po w=2 l=4 m=8
* estimated wire load
cwire_sp vbuf_p vss 10f
cwire_sn vbuf_n vss 10f

* divider buffer
* 28x, 0.56 mA
xmdtail dtail ibuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd_p vdiv_n tank_p dtail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd_n vdiv_p tank_n dtail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrd_p dtop vdiv_p vss sky130_fd_pr__res_high_po w=2 l=4
xrd_n dtop vdiv_n vss sky130_fd_pr__res_high_po w=2 l=4
xrd_cm1 vdd dcm vss sky130_fd_pr__res_high_po w=2 l=4 m=3
xrd_cm2 dcm dtop vss sky130_fd_pr__res_high_po w=2 l=4 m=8
* estimated wire load
cwire_dp vdiv_p vss 5f
cwire_dn vdiv_n vss 5f

.ends vco
