* bias: constant-gm currents and the 0.35 V preset level

.subckt bias vdd vss en ib_sspd ib_vco ib_dll ib_aux ib_div vpreset

* enable
xien_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static control
xien_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
xoff_p pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns every pfet mirror off
xoff_n nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the nfet core off

* constant-gm core
xn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit device, long for matching
xn2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, so gm = 1/R sets the current
xrs ns vss vss sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 11 kohm for 10 uA a branch at typical
xp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet unit of every mirror below
xp2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
cwc pb vss 5f $ estimated wire load

* start-up
* The weak pull-up is two pieces in series because the kit has no valid model bin at ss for
* one piece of that length.
xsu_p1 su_m vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 uA
xsu_p2 su vss su_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 uA
xsu_n su nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up once nb passes a threshold
xsu_off su en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static control
xsu_kick pb su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA leaves the zero-current state

* outputs, 20 uA into each block's diode
xo_sspd ib_sspd pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units
xo_vco ib_vco pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units
xo_dll ib_dll pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units
xo_aux ib_aux pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units
xo_div ib_div pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units

* preset reference from the supply
* One resistor each side keeps the head resistance in the same ratio as the bodies.
xrtop vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=147 $ 147 kohm, 10 uA or less from the supply
xrbot vref rbot vss sky130_fd_pr__res_high_po w=0.35 l=35 $ 35 kohm
xrsw rbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 300 ohm, under 1 % on the level

* preset follower
* A flipped voltage follower keeps vpreset low-impedance, and its sink turns fully on as soon
* as the filter capacitors lift vpreset, with no amplifier to slew.
xfb fx pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, also the most it sources
xff fx fgate vpreset vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold keeps fgate under 1.1 V
xsink vpreset fx vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ mA at full drive, empties 70 pF in the preset
xfxoff fx en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static control
cwp vpreset vss 20f $ estimated wire load to the sspd switches

* follower gate: a replica one threshold above rset
xrep_src fgate pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the follower's 10 uA
xrep fgate fgate rset vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of xff
xrset rset vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kohm, 0.35 V with the trim at mid-range

* level trim
* The amplifier integrates vpreset against vref on vtrim, and vtrim sinks 0 to 5 uA from rset.
* It settles within 2 us of enable, which is slow against a preset on purpose.
xbt bt pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA tail
xba vtrim vref bt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for a 0.35 V common mode
xbb bm vpreset bt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xba
xbm bm bm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long mirror for low offset
xbg vtrim bm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xbm
xci vtrim vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF integrator
xtoff vtrim en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static control
xtrim rset vtrim vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ +-0.12 V of range; long, so a preset winds it little

.ends bias
