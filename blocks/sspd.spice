* sspd: sub-sampling phase detector with pulsed transconductor pump
.subckt sspd vbuf_p vbuf_n trk_p trk_n pump_en pol gear sweep preset vpreset hold_p hold_n vctrl vc1 ibias vdd vss

* control inverters
xinv_pol_n pol_n pol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static control
xinv_pol_p pol_n pol vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail threshold
xinv_sweep_n sweep_n sweep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, slow control
xinv_sweep_p sweep_n sweep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail threshold
xinv_pump_n pump_n pump_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ edge within 30 ps into three steering gates
xinv_pump_p pump_n pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet for a mid-rail threshold

* track and hold
* Plain switches at the 0.9 V buffer common mode track at well under half amplitude at ss,
* so the track switches have a bootstrapped gate and the sample is taken when trk_n rises.
xtrack_p vbuf_p boot_gate_p hold_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 35 ohm at tt, so most of the track loss is in the buffer
xtrack_n vbuf_n boot_gate_n hold_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xtrack_p
xdummy_p hold_p trk_n hold_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of xtrack_p
xdummy_n hold_n trk_n hold_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of xtrack_n
xhold_cap_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, bottom plate on vss
xhold_cap_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, bottom plate on vss

* gate bootstrap, p side
xboot_in_p vbuf_p boot_gate_p boot_bottom_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the capacitor bottom plate on vbuf
xboot_cap_p boot_top_p boot_bottom_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 fF, gate boost about 0.8 vdd over the gate load
xboot_charge_p boot_top_p boot_gate_p vdd boot_top_p sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges in the 7.5 ns hold
xboot_pass_p boot_gate_p boot_control_p boot_top_p boot_top_p sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate above 1.5 V within 0.4 ns of trk_p
xboot_control_down_p boot_control_p trk_p boot_bottom_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one small gate
xboot_control_up_p boot_control_p trk_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one small gate
xboot_reset_p boot_bottom_p trk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles within the hold
xboot_cascode_p boot_gate_p vdd boot_off_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ keeps xboot_off_p within vdd
xboot_off_p boot_off_p trk_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sample taken about 60 ps after trk_n crosses mid-rail

* gate bootstrap, n side
xboot_in_n vbuf_n boot_gate_n boot_bottom_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the p side
xboot_cap_n boot_top_n boot_bottom_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ as the p side
xboot_charge_n boot_top_n boot_gate_n vdd boot_top_n sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the p side
xboot_pass_n boot_gate_n boot_control_n boot_top_n boot_top_n sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the p side
xboot_control_down_n boot_control_n trk_p boot_bottom_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the p side
xboot_control_up_n boot_control_n trk_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the p side
xboot_reset_n boot_bottom_n trk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the p side
xboot_cascode_n boot_gate_n vdd boot_off_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the p side
xboot_off_n boot_off_n trk_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the p side

* antiphase dummy track and hold
* A copy of the track and hold above with trk_p and trk_n swapped. It tracks while the main one
* holds, so the sampler buffer carries one 150 fF load a side all the time and every aux tap
* sees the same buffer.
xanti_track_p vbuf_p anti_gate_p anti_hold_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xtrack_p
xanti_track_n vbuf_n anti_gate_n anti_hold_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xtrack_n
xanti_dummy_p anti_hold_p trk_p anti_hold_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xdummy_p
xanti_dummy_n anti_hold_n trk_p anti_hold_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xdummy_n
xanti_cap_p anti_hold_p vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ as xhold_cap_p
xanti_cap_n anti_hold_n vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ as xhold_cap_n

* dummy bootstrap, p side
* Its hold is only the 2.5 ns main track window, so the charging pfet is twice the main one.
* The dummy turns on about 0.1 ns after the main switch turns off; with the main's sizes the
* unloaded gap was 0.24 ns and moved the buffer's crossing before tap 1 by 11 ps.
xanti_in_p vbuf_p anti_gate_p anti_bottom_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xboot_in_p
xanti_boot_p anti_top_p anti_bottom_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ as xboot_cap_p
xanti_charge_p anti_top_p anti_gate_p vdd anti_top_p sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges in the 2.5 ns dummy hold
xanti_pass_p anti_gate_p anti_control_p anti_top_p anti_top_p sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times xboot_pass_p for a quick turn-on
xanti_control_down_p anti_control_p trk_n anti_bottom_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the wider pass gate
xanti_control_up_p anti_control_p trk_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the wider pass gate
xanti_reset_p anti_bottom_p trk_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xboot_reset_p
xanti_cascode_p anti_gate_p vdd anti_off_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xboot_cascode_p
xanti_off_p anti_off_p trk_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xboot_off_p

* dummy bootstrap, n side
xanti_in_n vbuf_n anti_gate_n anti_bottom_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the p side
xanti_boot_n anti_top_n anti_bottom_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ as the p side
xanti_charge_n anti_top_n anti_gate_n vdd anti_top_n sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the p side
xanti_pass_n anti_gate_n anti_control_n anti_top_n anti_top_n sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the p side
xanti_control_down_n anti_control_n trk_n anti_bottom_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the p side
xanti_control_up_n anti_control_n trk_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the p side
xanti_reset_n anti_bottom_n trk_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the p side
xanti_cascode_n anti_gate_n vdd anti_off_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the p side
xanti_off_n anti_off_n trk_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the p side

* Gm input isolation
* The Gm inputs see the held voltage only while holding. The Gm then takes one small
* step a cycle instead of the tracked 3.2 GHz swing, and is settled when the pump opens.
xisolate_np hold_p trk_n sample_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles the Gm gates well before the pump
xisolate_pp hold_p trk_p sample_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest pfet_01v8_lvt
xisolate_nn hold_n trk_n sample_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the p side
xisolate_pn hold_n trk_p sample_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the p side

* edge polarity
* pol = 0 crosses the held voltage into the Gm, so that the loop holds the rising zero
* crossing of vbuf_p - vbuf_n, which the decoder table for pol = 0 assumes.
xpol_straight_np sample_p pol in_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the isolation gates
xpol_straight_pp sample_p pol_n in_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the isolation gates
xpol_straight_nn sample_n pol in_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the isolation gates
xpol_straight_pn sample_n pol_n in_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the isolation gates
xpol_cross_np sample_p pol_n in_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the isolation gates
xpol_cross_pp sample_p pol in_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the isolation gates
xpol_cross_nn sample_n pol_n in_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the isolation gates
xpol_cross_pn sample_n pol in_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the isolation gates

* constant-gm core
* The Gm input devices copy core_diode at its current, so their gm is close to 1/core_r.
* Gm then tracks 1/R of res_high_po, and its product with the filter resistor holds within a few percent.
xcore_mirror_a core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for a 1:1 ratio in the loop
xcore_mirror_b core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for a 1:1 ratio in the loop
xcore_diode core_n core_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same device as a Gm input
xcore_wide_1 core_p core_n core_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units, K = 4
xcore_wide_2 core_p core_n core_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units, K = 4
xcore_wide_3 core_p core_n core_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units, K = 4
xcore_wide_4 core_p core_n core_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units, K = 4
xcore_r core_s vss vss sky130_fd_pr__res_high_po_0p69 l=84 $ 40 kohm gives 25 uS at tt

* core start-up
* A copy of the core current outvotes a small sink from ibias. While the core is off the
* sink wins, start_n falls and xstart_inject lifts core_n.
xstart_sense start_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the core current, about 1.5 uA
xstart_sink start_n ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.3 uA, well under the core current
xstart_inject core_n start_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 10 uA when open, off with start_n at vdd

* ibias mirrors
xibias_diode_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four 5 uA units
xibias_diode_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four 5 uA units
xibias_diode_3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four 5 uA units
xibias_diode_4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four 5 uA units
xbias_p_sink bias_p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 5 uA
xbias_p_diode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA unit of the sweep and follower sources

* Gm tail bias, twice the core current
xtail_copy_1 tail_bias core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcore_mirror_a
xtail_copy_2 tail_bias core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcore_mirror_a
xtail_diode tail_bias tail_bias tail_foot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a Gm tail
xtail_foot tail_foot vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the gear switch

* Gm cell 0, always on
xgm0_in_p mirror_a in_p gm0_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core device, 25 uS; low threshold for a 0.7 V input common mode
xgm0_in_n mirror_b in_n gm0_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xgm0_in_p
xgm0_tail gm0_tail tail_bias gm0_foot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long and wide, saturated at the low tail voltage
xgm0_foot gm0_foot vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the gear switch

* Gm cells 1 to 3, acquisition gear
xgm1_in_p mirror_a in_p gm1_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as cell 0
xgm1_in_n mirror_b in_n gm1_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as cell 0
xgm1_tail gm1_tail tail_bias gm1_foot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as cell 0
xgm1_foot gm1_foot gear vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 10 mV at the tail current
xgm2_in_p mirror_a in_p gm2_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as cell 0
xgm2_in_n mirror_b in_n gm2_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as cell 0
xgm2_tail gm2_tail tail_bias gm2_foot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as cell 0
xgm2_foot gm2_foot gear vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 10 mV at the tail current
xgm3_in_p mirror_a in_p gm3_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as cell 0
xgm3_in_n mirror_b in_n gm3_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as cell 0
xgm3_tail gm3_tail tail_bias gm3_foot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as cell 0
xgm3_foot gm3_foot gear vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 10 mV at the tail current

* output mirrors
* Short devices settle a held step in about 0.7 ns. Source current comes from mirror_a
* and sink current from mirror_b through a second mirror.
xmirror_a_diode mirror_a mirror_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ saturated up to vctrl = 1.45 V in gear
xmirror_a_out source_out mirror_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 7 % wide, offsets the higher drain voltages of the sink path at mid range
xmirror_b_diode mirror_b mirror_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xmirror_a_diode
xmirror_b_copy sink_diode mirror_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xmirror_a_diode
xsink_diode sink_diode sink_diode vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ saturated down to vctrl = 0.35 V in gear
xsink_out sink_out sink_diode vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as xsink_diode

* pump steering
* Current reaches vctrl while pump_en is high and the replica otherwise. pump_t passes an
* always-on gate, so it switches together with pump_n and neither output node floats for long.
xpump_pass_n pump_en vdd pump_t vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ delay near the pump_n inverter
xpump_pass_p pump_en vss pump_t vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ delay near the pump_n inverter
xsteer_source_on source_out pump_n vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small channel charge, still saturates the mirrors in gear
xsteer_source_off source_out pump_t replica vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsteer_source_on
xsteer_sink_on sink_out pump_t vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small channel charge, still saturates the mirrors in gear
xsteer_sink_off sink_out pump_n replica vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsteer_sink_on
xsteer_source_dummy vctrl pump_t vctrl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xsteer_source_on
xsteer_sink_dummy vctrl pump_n vctrl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xsteer_sink_on

* replica follower
* Complementary input pairs keep the replica within 40 mV of vctrl from 0.35 to 1.45 V.
xfollow_na follow_a vctrl follow_ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ covers the upper range
xfollow_nb replica replica follow_ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xfollow_na
xfollow_ntail_1 follow_ns ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two ibias units, 10 uA
xfollow_ntail_2 follow_ns ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two ibias units, 10 uA
xfollow_load_a follow_a follow_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold keeps xfollow_na saturated at 1.45 V
xfollow_load_b replica follow_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xfollow_load_a
xfollow_pc follow_c vctrl follow_ps vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ covers the lower range
xfollow_pd replica replica follow_ps vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xfollow_pc
xfollow_ptail_1 follow_ps bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two bias_p units, 10 uA
xfollow_ptail_2 follow_ps bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two bias_p units, 10 uA
xfollow_load_c follow_c follow_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA mirror
xfollow_load_d replica follow_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xfollow_load_c
xreplica_cap replica vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 fF holds the replica through the pump edges

* sweep source into vc1
* The source is switched at its gate, so no series switch takes headroom at the top of the range.
xsweep_on_n sweep_gate sweep bias_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, gate node only
xsweep_on_p sweep_gate sweep_n bias_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, gate node only
xsweep_off sweep_gate sweep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, gate node only
xsweep_1 vc1 sweep_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three bias_p units, 15 uA
xsweep_2 vc1 sweep_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three bias_p units, 15 uA
xsweep_3 vc1 sweep_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three bias_p units, 15 uA

* preset
xpreset_vc1 vc1 preset vpreset vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ C1 from 1.45 V to within 10 mV in 16 cycles
xpreset_vctrl vctrl preset vpreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ C2 only

.ends sspd
