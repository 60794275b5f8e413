* lpf: passive loop filter, half the resistor shorted in the acquisition gear
.subckt lpf vctrl vc1 gear vdd vss

* gear inverter
xgear_inv_n gear_n gear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static control
xgear_inv_p gear_n gear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail threshold

* zero resistor, 2 x 6 kohm
xr_top vctrl mid vss sky130_fd_pr__res_high_po w=1.41 l=24.8 $ 6 kohm at the standard 1.41 um width
xr_bottom mid vc1 vss sky130_fd_pr__res_high_po w=1.41 l=24.8 $ 6 kohm, shorted in gear

* gear bypass
* Both switch halves are weak near mid-rail at 1.71 V, so the pfet is a wide low-threshold device.
xbypass_n mid gear vc1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ carries the low end of the range
xbypass_p mid gear_n vc1 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ bypass under 200 ohm (3 % of the half) at mid-rail

* bypass charge dummies
* Without them the bypass channels left about 25 fC in the filter at each gear change, a vc1
* step of 0.7 mV that the normal gear takes hundreds of ns to pull out. Dummies of the same size
* on vc1, gated in antiphase, take that charge back at any vctrl. On mid they would have to
* match the bypass edges, and the charge left there reaches vctrl directly.
xdummy_n vc1 gear_n vc1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xbypass_n
xdummy_p vc1 gear vc1 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ as xbypass_p

* capacitors
xc1_1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.07 pF unit, 16 make C1 = 33 pF
xc1_2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_3 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_4 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_5 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_6 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_7 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_8 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_9 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_10 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_11 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_12 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_13 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_14 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_15 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc1_16 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ C1 unit
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ C2 = 2.2 pF
cwire_vctrl vctrl vss 5f $ estimated wire load
cwire_vc1 vc1 vss 5f $ estimated wire load

.ends lpf
