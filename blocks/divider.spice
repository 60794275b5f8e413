* divider: CML divide-by-two with CMOS quadrature and CK outputs

* CML latch, transparent while ck_track is high
.subckt divider_latch d_p d_n q_p q_n ck_track ck_hold nbias vdd vss
XMtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 30x the tail diode, 640 uA, long for matching
XMck_track track ck_track tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ its offset moves the latch edge, area against the clock load
XMck_hold hold ck_hold tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as ck_track
XMd_p q_n d_p track vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ full switch on 0.57 V swing
XMd_n q_p d_n track vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as d_p
XMx_p q_n q_p hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ strong hold, offsets stay out of the timing
XMx_n q_p q_n hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as x_p
XRload_p vdd q_p vss sky130_fd_pr__res_high_po w=2.82 l=7 $ 950 ohm, 0.57 V swing, wide for matching
XRload_n vdd q_n vss sky130_fd_pr__res_high_po w=2.82 l=7 $ as load_p
Cwire_p q_p vss 5f $ estimated wire load
Cwire_n q_n vss 5f $ estimated wire load
.ends divider_latch

* CML to CMOS, AC-coupled self-biased inverter, inverting
* The pfet is low-threshold. With nfet_01v8 and pfet_01v8 the two thresholds add up to the
* supply at ss, 1.71 V and -40 C, and the inverter sat in subthreshold at its bias point.
.subckt divider_converter in out vdd vss
XCin in gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF coupling
XRfeedback out gate vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm, bias settles within 8 ns
XMn out gate vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.3 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ pulls the rising phase edge, long for matching
XMp out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ trip near half supply at every corner
Cwire_out out vss 2f $ estimated wire load
.ends divider_converter

* output inverter for 150 fF
.subckt divider_driver in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 150 fF edges near 100 ps
XMp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ low threshold, strong when cold
Cwire_out out vss 10f $ estimated wire load
.ends divider_driver

* CK buffer, taps a DQS output
.subckt divider_ck_buffer in out vdd vss
XMin_n middle in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small tap on the DQS output
XMin_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice n
XMout_n out middle vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 150 fF edges near 100 ps
XMout_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice n
Cwire_middle middle vss 2f $ estimated wire load
Cwire_out out vss 10f $ estimated wire load
.ends divider_ck_buffer

* same input as the CK buffer
.subckt divider_dummy in vdd vss
XMin_n middle in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the CK buffer input
XMin_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the CK buffer input
Cwire_middle middle vss 2f $ estimated wire load
.ends divider_dummy

.subckt divider vdiv_p vdiv_n ck_t ck_c dqs_0 dqs_90 dqs_180 dqs_270 ibias vdd vss

* bias
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode from the bias cell
XRclock_top vdd clock_bias vss sky130_fd_pr__res_high_po w=0.35 l=35 $ 35 kohm, bias 0.65 vdd with bottom
XRclock_bottom clock_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=65 $ 65 kohm
XCclock_bias clock_bias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF against the 6.4 GHz common mode

* The clock is AC-coupled and re-biased near 1.17 V, so the tail keeps its headroom whatever the buffer's common mode.
XCclock_p vdiv_p clock_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, input near 55 fF a side
XCclock_n vdiv_n clock_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ as clock_p
XRclock_p clock_p clock_bias vss sky130_fd_pr__res_high_po w=0.35 l=3 $ 3.9 kohm, corner near 80 MHz, settled by 8 ns
XRclock_n clock_n clock_bias vss sky130_fd_pr__res_high_po w=0.35 l=3 $ as clock_p
Cwire_clock_p clock_p vss 5f $ estimated wire load
Cwire_clock_n clock_n vss 5f $ estimated wire load

* divide-by-two ring, I from latch1 and Q from latch2
Xlatch1 latch2_n latch2_p latch1_p latch1_n clock_p clock_n nbias vdd vss divider_latch
Xlatch2 latch1_p latch1_n latch2_p latch2_n clock_n clock_p nbias vdd vss divider_latch

* quadrature paths, one per latch output
Xconverter_0 latch1_p cmos_0 vdd vss divider_converter
Xconverter_90 latch2_p cmos_90 vdd vss divider_converter
Xconverter_180 latch1_n cmos_180 vdd vss divider_converter
Xconverter_270 latch2_n cmos_270 vdd vss divider_converter
Xdriver_0 cmos_0 dqs_0 vdd vss divider_driver
Xdriver_90 cmos_90 dqs_90 vdd vss divider_driver
Xdriver_180 cmos_180 dqs_180 vdd vss divider_driver
Xdriver_270 cmos_270 dqs_270 vdd vss divider_driver

* CK from the I phases; the Q phases carry the same input load
Xck_t dqs_0 ck_t vdd vss divider_ck_buffer
Xck_c dqs_180 ck_c vdd vss divider_ck_buffer
Xdummy_90 dqs_90 vdd vss divider_dummy
Xdummy_270 dqs_270 vdd vss divider_dummy

* swing reference
* The latch tails mirror vdd/4 across a res_high_po as wide as the loads, so the latch swing
* follows the supply and a resistor ratio, not the bias current or the resistor corner.
* The reference is kept after the ring so that the ring's mismatch draws stay those of earlier runs.
XRladder1 vdd ladder1 vss sky130_fd_pr__res_high_po w=1 l=60 $ 20 kohm a step, 22 uA ladder
XRladder2 ladder1 ladder2 vss sky130_fd_pr__res_high_po w=1 l=60 $ as ladder1
XRladder3 ladder2 vref vss sky130_fd_pr__res_high_po w=1 l=60 $ as ladder1
XRladder4 vref vss vss sky130_fd_pr__res_high_po w=1 l=60 $ as ladder1
XCref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, filters supply steps off the reference

* reference amplifier, biased from ibias
XMota_bias pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the diode, 10 uA
XMota_bias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, headroom at 1.71 V and -40 C
XMota_tail ota_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA tail
XMota_in_sense ota_mirror vsense ota_tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pfet input for the 0.45 V reference
XMota_in_ref ota_out vref ota_tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as in_sense
XMota_load_diode ota_mirror ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for offset
XMota_load_out ota_out ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as load_diode
XCota vdd ota_out sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ dominant pole, returned to vdd with the pfet gates

* reference current, 21 uA
* Set for 640 uA tails at tt rather than 600 uA. With 600 uA the schematic mismatch run of ten
* samples at ss, 1.71 V and -40 C gave 3.01 degrees of quadrature error, with 640 uA 2.96.
XMref vsense ota_out vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ headroom when slow and cold
XRref vsense vss vss sky130_fd_pr__res_high_po w=2.82 l=185 $ 21.5 kohm, width of the latch loads
XMref_mirror nbias ota_out vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of ref
XMtail_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
XCnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against clock kickback from the tails
.ends divider
