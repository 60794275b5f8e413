* refbuf: reference buffer, track window, pump pulse and logic clock

.subckt refbuf ref tap0 tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vdd vss

* input inverter
xin_n ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edge for low jitter, 10 fF on the 50 ohm line
xin_p ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for a mid-rail threshold
cw_ref_b ref_b vss 3f $ estimated wire load

* tap inputs
xi2_n tap2_b tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, about 1.5 fF on the tap
xi2_p tap2_b tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
xi4_n tap4_b tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, about 1.5 fF on the tap
xi4_p tap4_b tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
xi12_n tap12_b tap12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, about 1.5 fF on the tap
xi12_p tap12_b tap12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet

* track window: trk_p = tap12 and not tap0
* The window ends on tap0 through a copy of the aux tap path (tri-state inverter onto a bus,
* then a sampler clock nand2), so the main and aux holds share one edge and gates of one kind.
* The bus carries 5 idle tri-state outputs where the aux bus carries 15. The lighter bus moves
* the edge earlier, which makes up for the heavier switch load on trk_n, the bootstrap turn-off
* delay and the slower track pole of the main sampler.
xrep_sel tap0 vdd vss vss vdd vdd rep_bus sky130_fd_sc_hd__einvp_2
xrep_idle1 vss vss vss vss vdd vdd rep_bus sky130_fd_sc_hd__einvp_2
xrep_idle2 vss vss vss vss vdd vdd rep_bus sky130_fd_sc_hd__einvp_2
xrep_idle3 vss vss vss vss vdd vdd rep_bus sky130_fd_sc_hd__einvp_2
xrep_idle4 vss vss vss vss vdd vdd rep_bus sky130_fd_sc_hd__einvp_2
xrep_idle5 vss vss vss vss vdd vdd rep_bus sky130_fd_sc_hd__einvp_2
xrep_mux rep_bus vss vss vdd vdd rep_mux sky130_fd_sc_hd__inv_2
xrep_ring rep_mux vss vss vdd vdd rep_ring sky130_fd_sc_hd__clkinv_1
xrep_late rep_mux vss vss vdd vdd rep_late sky130_fd_sc_hd__dlygate4sd1_1
cw_rep_bus rep_bus vss 10f $ estimated wire load, as the aux bus
cw_rep_mux rep_mux vss 3f $ estimated wire load
cw_rep_ring rep_ring vss 8f $ estimated wire load, the aux ring clock
cw_rep_late rep_late vss 3f $ estimated wire load

* tap12 opens the window
xi12d_n tap12_d tap12_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one nand2_4 input
xi12d_p tap12_d tap12_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet

* switch drivers
* The nand2 is the aux sampler clock gate with tap12 on its second input, and the inverter
* after it copies the aux one. Both are twice the aux sizes, because the drawn sampler hangs
* about 44 fF of clock wiring on each of trk_n and trk_p beside the switch gates. With the aux
* sizes the main hold came 93 ps late at tt on the extracted sspd.
xrep_off rep_bus tap12_d vss vss vdd vdd trk_n sky130_fd_sc_hd__nand2_8
xrep_on trk_n vss vss vdd vdd trk_p sky130_fd_sc_hd__inv_16
cw_trk_p trk_p vss 5f $ estimated wire load
cw_trk_n trk_n vss 5f $ estimated wire load

* pump pulse: tap2 and not tap4
xi2b_n tap2_d tap2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ restores tap2's polarity
xi2b_p tap2_d tap2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
xpn1 pump_x tap2_d pump_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair, twice the single width
xpn2 pump_s tap4_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
xpp1 pump_x tap2_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pair
xpp2 pump_x tap4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pair
xpd_n pump_en pump_x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives 20 fF
xpd_p pump_en pump_x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the nfet
cw_pump pump_en vss 3f $ estimated wire load

* logic clock
xck_n clk ref_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 30 fF of clock pins
xck_p clk ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet
cw_clk clk vss 5f $ estimated wire load

* DLL reference
xdr_n dll_ref ref_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the DLL's input inverter
xdr_p dll_ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
cw_dll_ref dll_ref vss 3f $ estimated wire load

.ends refbuf
