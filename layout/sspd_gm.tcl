# This draws the Gm part of sspd, with the Gm input isolation and polarity switches, Gm cells 0 to 3,
# the output mirrors and the pump steering. Devices sit in six rows with their gates up. Every
# terminal drops a met2 stub to a met1 track in the channel over its row (gates) or under it
# (sources and drains), and a net that reaches more than one channel or a pin is joined by a
# vertical met2 trunk at the left or right of the rows.

set gm_pitch 0.4
set gm_margin 1.5

# device, generator, w, l and the nets of its left strip, gate and right strip
set gm_devices {
    pol_cross_np     nfet_01v8_lvt  2    0.15 in_n       pol_n      sample_p
    pol_straight_np  nfet_01v8_lvt  2    0.15 in_p       pol        sample_p
    isolate_np       nfet_01v8_lvt  2    0.15 hold_p     trk_n      sample_p
    isolate_nn       nfet_01v8_lvt  2    0.15 sample_n   trk_n      hold_n
    pol_straight_nn  nfet_01v8_lvt  2    0.15 sample_n   pol        in_n
    pol_cross_nn     nfet_01v8_lvt  2    0.15 sample_n   pol_n      in_p
    gm0_foot         nfet_01v8      2    0.15 vss        vdd        gm0_foot
    gm0_tail         nfet_01v8      2    1    gm0_foot   tail_bias  gm0_tail
    gm1_tail         nfet_01v8      2    1    gm1_tail   tail_bias  gm1_foot
    gm1_foot         nfet_01v8      2    0.15 gm1_foot   gear       vss
    gm2_foot         nfet_01v8      2    0.15 vss        gear       gm2_foot
    gm2_tail         nfet_01v8      2    1    gm2_foot   tail_bias  gm2_tail
    gm3_tail         nfet_01v8      2    1    gm3_tail   tail_bias  gm3_foot
    gm3_foot         nfet_01v8      2    0.15 gm3_foot   gear       vss
    gm0_in_p         nfet_01v8_lvt  1    0.5  mirror_a   in_p       gm0_tail
    gm0_in_n         nfet_01v8_lvt  1    0.5  gm0_tail   in_n       mirror_b
    gm1_in_n         nfet_01v8_lvt  1    0.5  mirror_b   in_n       gm1_tail
    gm1_in_p         nfet_01v8_lvt  1    0.5  gm1_tail   in_p       mirror_a
    gm2_in_p         nfet_01v8_lvt  1    0.5  mirror_a   in_p       gm2_tail
    gm2_in_n         nfet_01v8_lvt  1    0.5  gm2_tail   in_n       mirror_b
    gm3_in_n         nfet_01v8_lvt  1    0.5  mirror_b   in_n       gm3_tail
    gm3_in_p         nfet_01v8_lvt  1    0.5  gm3_tail   in_p       mirror_a
    sink_diode       nfet_01v8      1.4  0.35 vss        sink_diode sink_diode
    sink_out         nfet_01v8      1.4  0.35 sink_out   sink_diode vss
    steer_sink_on    nfet_01v8      1    0.15 sink_out   pump_t     vctrl
    steer_sink_dummy nfet_01v8      0.5  0.15 vctrl      pump_n     vctrl
    steer_sink_off   nfet_01v8      1    0.15 replica    pump_n     sink_out
    inv_pol_n        nfet_01v8      0.42 0.15 pol_n      pol        vss
    inv_pump_n       nfet_01v8      0.84 0.15 pump_n     pump_en    vss
    pump_pass_n      nfet_01v8      0.84 0.15 pump_en    vdd        pump_t
    pol_cross_pp     pfet_01v8_lvt  2    0.35 in_n       pol        sample_p
    pol_straight_pp  pfet_01v8_lvt  2    0.35 in_p       pol_n      sample_p
    isolate_pp       pfet_01v8_lvt  2    0.35 hold_p     trk_p      sample_p
    isolate_pn       pfet_01v8_lvt  2    0.35 sample_n   trk_p      hold_n
    pol_straight_pn  pfet_01v8_lvt  2    0.35 sample_n   pol_n      in_n
    pol_cross_pn     pfet_01v8_lvt  2    0.35 sample_n   pol        in_p
    inv_pol_p        pfet_01v8      0.84 0.15 pol_n      pol        vdd
    inv_pump_p       pfet_01v8      1.68 0.15 pump_n     pump_en    vdd
    pump_pass_p      pfet_01v8      1.68 0.15 pump_en    vss        pump_t
    mirror_a_out     pfet_01v8      3    0.35 source_out mirror_a   vdd
    mirror_a_diode   pfet_01v8      2.8  0.35 vdd        mirror_a   mirror_a
    mirror_b_diode   pfet_01v8      2.8  0.35 mirror_b   mirror_b   vdd
    mirror_b_copy    pfet_01v8      2.8  0.35 vdd        mirror_b   sink_diode
    steer_source_on  pfet_01v8      1    0.15 source_out pump_n     vctrl
    steer_source_dummy pfet_01v8    0.5  0.15 vctrl      pump_t     vctrl
    steer_source_off pfet_01v8      1    0.15 replica    pump_t     source_out
}

# rows from the bottom
# The pump and its steering sit in the two top rows, so that their clock trunks stay above
# the held voltages and the Gm inputs. In those rows the pump devices and the steering share
# the left end and the mirrors take the right, so no clock track runs over a mirror node.
# The static pol inverter sits between the pump devices and the steering, its rail strip next
# to the steering output. Both steering rows put their output on the same strips, which keeps
# the source and sink sides' clock coupling alike.
set gm_rows {
    {pol_cross_np pol_straight_np isolate_np isolate_nn pol_straight_nn pol_cross_nn}
    {gm0_foot gm0_tail gm1_tail gm1_foot gm2_foot gm2_tail gm3_tail gm3_foot}
    {gm0_in_p gm0_in_n gm1_in_n gm1_in_p gm2_in_p gm2_in_n gm3_in_n gm3_in_p}
    {pol_cross_pp pol_straight_pp isolate_pp isolate_pn pol_straight_pn pol_cross_pn}
    {inv_pump_p pump_pass_p inv_pol_p steer_source_on steer_source_dummy steer_source_off
        mirror_a_out mirror_a_diode mirror_b_diode mirror_b_copy}
    {inv_pump_n pump_pass_n inv_pol_n steer_sink_on steer_sink_dummy steer_sink_off sink_out sink_diode}
}

# a wider gap before each of these
set gm_group_breaks {sink_out steer_sink_on mirror_a_out steer_source_on}

# The filter node and the held voltages keep clear of the pump and track clocks. Each of
# them gets a track with a free one over it, the lowest next to the tap, and a spare place
# either side of its trunk. The p and n halves take the outermost trunks, left and right at
# the same places, and share a track where their spans allow. vctrl follows, with replica
# beside it.
set gm_quiet {hold_p hold_n sample_p sample_n in_p in_n vctrl}
set gm_pairs {hold_p hold_n sample_p sample_n in_p in_n}
set gm_trunk_order {hold_p hold_n sample_p sample_n in_p in_n vss vdd vctrl replica tail_bias}
set gm_clocks {pump_en pump_n pump_t}

# pins in port order, each net with its edge
set gm_pins {
    hold_p bottom hold_n bottom trk_p bottom trk_n bottom pol top pump_en top gear top
    tail_bias top vctrl top replica top vdd bottom vdd top vss bottom vss top
}

proc gm_q {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc gm_paint {layer x0 y0 x1 y1} {
    box [gm_q $x0]um [gm_q $y0]um [gm_q $x1]um [gm_q $y1]um
    paint $layer
}

# via1 with its met1 extension along x (h) or y (v), met2 always along y
proc gm_via1 {x y dir} {
    if {$dir eq "h"} {
        set ex 0.16
        set ey 0.13
    } else {
        set ex 0.13
        set ey 0.16
    }
    gm_paint metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    gm_paint metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    gm_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc gm_vwire {x y0 y1} {
    if {$y0 > $y1} {
        lassign [list $y1 $y0] y0 y1
    }
    gm_paint metal2 [expr {$x - 0.13}] [expr {$y0 - 0.16}] [expr {$x + 0.13}] [expr {$y1 + 0.16}]
}

proc gm_hwire {y x0 x1} {
    if {$x0 > $x1} {
        lassign [list $x1 $x0] x0 x1
    }
    gm_paint metal1 [expr {$x0 - 0.2}] [expr {$y - 0.13}] [expr {$x1 + 0.2}] [expr {$y + 0.13}]
}

# tap strip under a met1 track, ptap on vss or ntap on vdd
proc gm_tap {kind y x0 x1} {
    if {$kind eq "p"} {
        set diff psubdiff
        set contact psubdiffcont
    } else {
        set diff nsubdiff
        set contact nsubdiffcont
    }
    gm_paint $diff [expr {$x0 - 0.12}] [expr {$y - 0.085}] [expr {$x1 + 0.12}] [expr {$y + 0.085}]
    gm_paint $contact $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    gm_paint locali [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    gm_paint viali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

proc draw_sspd_gm {} {
    global gm_devices gm_rows gm_group_breaks gm_pins gm_pitch gm_margin gm_quiet gm_pairs gm_trunk_order gm_clocks

    # start from an empty cell, even where an older sspd_gm.mag is in the folder
    load sspd_gm
    select top cell
    select area
    delete

    # rows and device places
    foreach {name type w l left gate right} $gm_devices {
        set dev($name) [list $type $w $l $left $gate $right]
    }
    set nrows [llength $gm_rows]
    set row_width {}
    foreach row $gm_rows {
        set x 0.0
        foreach name $row {
            set l [lindex $dev($name) 2]
            if {[lsearch $gm_group_breaks $name] >= 0} {
                set x [expr {$x + 0.4}]
            }
            set xoff($name) $x
            set x [expr {$x + $l + 0.58 + 0.6}]
        }
        lappend row_width [expr {$x - 0.6}]
    }
    set region_width [tcl::mathfunc::max {*}$row_width]
    for {set k 0} {$k < $nrows} {incr k} {
        set shift [expr {($region_width - [lindex $row_width $k]) / 2.0}]
        foreach name [lindex $gm_rows $k] {
            set xoff($name) [expr {$xoff($name) + $shift}]
        }
    }

    # stubs of every channel
    # Channel 2k lies under row k and takes its sources and drains, channel 2k+1 lies over it
    # and takes its gates. Stub places here are from the left end of the rows.
    for {set k 0} {$k < $nrows} {incr k} {
        set kind [string index [lindex $dev([lindex $gm_rows $k 0]) 0] 0]
        set row_kind($k) $kind
        set tap_net($k) [expr {$kind eq "n" ? "vss" : "vdd"}]
        set nets([expr {2 * $k}]) [list $tap_net($k)]
        set nets([expr {2 * $k + 1}]) {}
        foreach name [lindex $gm_rows $k] {
            lassign $dev($name) type w l left gate right
            set x0 $xoff($name)
            foreach {channel net x} [list [expr {2 * $k}] $left [expr {$x0 + 0.145}] \
                    [expr {2 * $k}] $right [expr {$x0 + $l + 0.435}] \
                    [expr {2 * $k + 1}] $gate [expr {$x0 + 0.29 + $l / 2.0}]] {
                if {[lsearch $nets($channel) $net] < 0} {
                    lappend nets($channel) $net
                }
                lappend stubs($channel,$net) $x
                lappend all_stubs($net) $x
            }
        }
    }

    # trunks
    # A net takes a trunk when it reaches two channels or a pin, on the side nearer its stubs.
    set pin_nets {}
    foreach {net edge} $gm_pins {
        lappend pin_edges($net) $edge
        if {[lsearch $pin_nets $net] < 0} {
            lappend pin_nets $net
        }
    }
    set sides(left) {}
    set sides(right) {}
    foreach net [lsort [array names all_stubs]] {
        set reach 0
        for {set c 0} {$c < 2 * $nrows} {incr c} {
            if {[lsearch $nets($c) $net] >= 0} {
                incr reach
            }
        }
        if {$reach < 2 && [lsearch $pin_nets $net] < 0} {
            continue
        }
        set sum 0.0
        foreach x $all_stubs($net) {
            set sum [expr {$sum + $x}]
        }
        set mean [expr {$sum / [llength $all_stubs($net)]}]
        set pair [lsearch $gm_pairs $net]
        if {$pair >= 0} {
            lappend sides([expr {$pair % 2 == 0 ? "left" : "right"}]) $net
        } elseif {[lsearch {vctrl replica} $net] >= 0} {
            # beside the bias part's pins, though the steering now sits left of the middle
            lappend sides(right) $net
        } elseif {$net eq "vss" || $net eq "vdd" || $mean < $region_width / 2.0} {
            lappend sides(left) $net
        } else {
            lappend sides(right) $net
        }
    }
    foreach side {left right} {
        set ranked {}
        set inner {}
        foreach net $sides($side) {
            set rank [lsearch $gm_trunk_order $net]
            if {$rank >= 0 || [lsearch $pin_nets $net] >= 0} {
                lappend ranked [list $net [expr {$rank < 0 ? 100 : $rank}]]
            } else {
                lappend inner $net
            }
        }
        set offset [expr {$gm_margin + 0.3}]
        set place($side) {}
        foreach item [lsort -integer -index 1 $ranked] {
            set net [lindex $item 0]
            lappend place($side) $net $offset
            set spare [expr {[lsearch $gm_quiet $net] >= 0 ? 0.4 : 0.0}]
            set offset [expr {$offset + 0.8 + $spare}]
        }
        set offset [expr {$offset - 0.3}]
        # Clock trunks go outermost and the tails next, so that no clock trunk runs beside a
        # mirror trunk. sink_diode reaches only the top rows and takes the outer place on its
        # side, which keeps the mirror trunks clear of the trk_p trunk ending below it.
        set sorted {}
        foreach net $inner {
            if {[lsearch $gm_clocks $net] >= 0 || $net eq "sink_diode"} {
                set class 0
            } elseif {[string match gm*_tail $net]} {
                set class 1
            } else {
                set class 2
            }
            lappend sorted [list $net $class]
        }
        set inner [lmap item [lsort -integer -index 1 $sorted] {lindex $item 0}]
        foreach net $inner {
            lappend place($side) $net $offset
            set offset [expr {$offset + $gm_pitch}]
        }
        set depth($side) [expr {$offset + 0.4}]
    }
    set region_x $depth(left)
    set width [expr {$region_x + $region_width + $depth(right)}]
    foreach side {left right} {
        foreach {net offset} $place($side) {
            set trunk_x($net) [expr {$side eq "left" ? $offset : $width - $offset}]
        }
    }

    # tracks, packed left edge first
    # Nets whose met1 spans leave 0.2 um between them share a track. The tap net takes the
    # lowest track of a source and drain channel, across the whole row.
    for {set c 0} {$c < 2 * $nrows} {incr c} {
        set order {}
        set quiet {}
        set ends {}
        foreach net $nets($c) {
            set xs {}
            if {[info exists stubs($c,$net)]} {
                foreach x $stubs($c,$net) {
                    lappend xs [expr {$region_x + $x}]
                }
            }
            if {[info exists trunk_x($net)]} {
                lappend xs $trunk_x($net)
            }
            set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            if {$c % 2 == 0 && $net eq [lindex $nets($c) 0]} {
                set low [expr {min($low, $region_x)}]
                set high [expr {max($high, $region_x + $region_width)}]
                set slot_of($c,$net) 0
                lappend ends $high
            } elseif {[lsearch $gm_quiet $net] >= 0} {
                lappend quiet $net
            } else {
                lappend order [list $net $low]
            }
            set span($c,$net) [list $low $high]
        }
        foreach net $quiet {
            if {[info exists slot_of($c,$net)]} {
                continue
            }
            set slot [llength $ends]
            set slot_of($c,$net) $slot
            lassign $span($c,$net) low high
            set pair [lsearch $gm_pairs $net]
            if {$pair >= 0} {
                set partner [lindex $gm_pairs [expr {$pair ^ 1}]]
                if {[lsearch $quiet $partner] >= 0} {
                    lassign $span($c,$partner) partner_low partner_high
                    if {$high + 0.2 <= $partner_low || $partner_high + 0.2 <= $low} {
                        set slot_of($c,$partner) $slot
                        set high [expr {max($high, $partner_high)}]
                    }
                }
            }
            lappend ends $high $high
        }
        foreach item [lsort -real -index 1 $order] {
            set net [lindex $item 0]
            lassign $span($c,$net) low high
            set slot -1
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] + 0.2 <= $low} {
                    set slot $i
                    break
                }
            }
            if {$slot < 0} {
                set slot [llength $ends]
                lappend ends $high
            } else {
                lset ends $slot $high
            }
            set slot_of($c,$net) $slot
        }
        set tracks($c) [llength $ends]
    }

    # heights
    set y [expr {$gm_margin + 0.45}]
    for {set k 0} {$k < $nrows} {incr k} {
        set c [expr {2 * $k}]
        set base($c) $y
        set row_y($k) [expr {$y + ($tracks($c) - 1) * $gm_pitch + 0.5}]
        set tallest 0.0
        foreach name [lindex $gm_rows $k] {
            set tallest [expr {max($tallest, [lindex $dev($name) 1])}]
        }
        set row_top($k) [expr {$row_y($k) + $tallest + 0.5}]
        set c [expr {2 * $k + 1}]
        set base($c) [expr {$row_top($k) + 0.45}]
        set y [expr {$base($c) + $tracks($c) * $gm_pitch + 0.3}]
    }
    set top_track [expr {$y - $gm_pitch - 0.3}]
    set height [expr {$top_track + 0.16 + $gm_margin + 0.3}]
    foreach key [array names slot_of] {
        set c [lindex [split $key ,] 0]
        set track($key) [expr {$base($c) + $slot_of($key) * $gm_pitch}]
    }

    # devices and their stubs
    for {set k 0} {$k < $nrows} {incr k} {
        foreach name [lindex $gm_rows $k] {
            lassign $dev($name) type w l left gate right
            set x0 [expr {$region_x + $xoff($name)}]
            # The generator puts the cell's corner at the box, 0.13 um under the diffusion for
            # an nfet (poly end cap) and 0.18 um out and 0.31 um under it for a pfet (own nwell).
            if {$row_kind($k) eq "n"} {
                set corner_x $x0
                set corner_y [expr {$row_y($k) - 0.13}]
                set gate_y [expr {$row_y($k) + $w + 0.275}]
            } else {
                set corner_x [expr {$x0 - 0.18}]
                set corner_y [expr {$row_y($k) - 0.31}]
                set gate_y [expr {$row_y($k) + $w + 0.32}]
            }
            box [gm_q $corner_x]um [gm_q $corner_y]um [gm_q $corner_x]um [gm_q $corner_y]um
            # one finger and no guard ring, since the channel taps hold the bodies
            magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 \
                guard 0 topc 1 botc 0

            set sd_y [expr {$row_y($k) + 0.16}]
            foreach {net x} [list $left [expr {$x0 + 0.145}] $right [expr {$x0 + $l + 0.435}]] {
                set ty $track([expr {2 * $k}],$net)
                gm_via1 $x $sd_y v
                gm_via1 $x $ty h
                gm_vwire $x $sd_y $ty
            }
            set x [expr {$x0 + 0.29 + $l / 2.0}]
            set ty $track([expr {2 * $k + 1}],$gate)
            gm_via1 $x $gate_y h
            gm_via1 $x $ty h
            gm_vwire $x $gate_y $ty
        }
    }

    # tracks and taps, with a name on one track of each inner net
    foreach key [lsort [array names track]] {
        lassign [split $key ,] c net
        lassign $span($key) low high
        gm_hwire $track($key) [expr {$low + 0.2}] [expr {$high - 0.2}]
        if {[lsearch $pin_nets $net] < 0 && ![info exists named($net)]} {
            set named($net) 1
            # the name goes on the bare met1 at the track's end, clear of the via
            set y $track($key)
            box [gm_q [expr {$low + 0.01}]]um [gm_q [expr {$y - 0.05}]]um [gm_q [expr {$low + 0.05}]]um [gm_q [expr {$y + 0.05}]]um
            label $net FreeSans 0.1um 0 0 0 c metal1
        }
        if {[info exists trunk_x($net)]} {
            gm_via1 $trunk_x($net) $track($key) h
            lappend trunk_y($net) $track($key)
        }
    }
    for {set k 0} {$k < $nrows} {incr k} {
        set y $track([expr {2 * $k}],$tap_net($k))
        set x0 [expr {$region_x + 0.2}]
        set x1 [expr {$region_x + $region_width - 0.2}]
        gm_tap [expr {$row_kind($k) eq "n" ? "p" : "n"}] $y $x0 $x1
        set tap_y($k) $y
    }

    # one nwell over the pfet rows and their taps
    set well_rows {}
    for {set k 0} {$k < $nrows} {incr k} {
        if {$row_kind($k) eq "p"} {
            lappend well_rows $k
        }
    }
    gm_paint nwell [expr {$region_x - 0.4}] [expr {$tap_y([lindex $well_rows 0]) - 0.5}] \
        [expr {$region_x + $region_width + 0.4}] [expr {$row_top([lindex $well_rows end]) - 0.1}]

    # trunks
    foreach net [array names trunk_x] {
        set low [tcl::mathfunc::min {*}$trunk_y($net)]
        set high [tcl::mathfunc::max {*}$trunk_y($net)]
        if {[info exists pin_edges($net)]} {
            if {[lsearch $pin_edges($net) bottom] >= 0} {
                set low 0.16
            }
            if {[lsearch $pin_edges($net) top] >= 0} {
                set high [expr {$height - 0.16}]
            }
        }
        gm_vwire $trunk_x($net) $low $high
    }

    # vss shield beside the trk_p trunk
    # The tails end below the top of the trk_p trunk and leave the mirror trunks open to it
    # there. We fill the free place under the sink_diode trunk with vss, from the tap track of
    # the Gm pairs up past the trk_p track.
    set x $trunk_x(sink_diode)
    set y0 $tap_y(2)
    set y1 [expr {$track(7,trk_p) + 0.3}]
    if {$y1 + 0.46 > [tcl::mathfunc::min {*}$trunk_y(sink_diode)]} {
        error "no room for the vss shield under the sink_diode trunk"
    }
    gm_hwire $y0 [expr {$region_x + $region_width - 0.2}] $x
    gm_via1 $x $y0 h
    gm_vwire $x $y0 $y1

    # pins
    # A pin runs through the whole edge margin, so that no other met2 lies there.
    foreach {net edge} $gm_pins {
        set x $trunk_x($net)
        set pin_y [expr {$edge eq "bottom" ? 0.0 : $height - $gm_margin - 0.3}]
        gm_paint metal2 [expr {$x - 0.3}] $pin_y [expr {$x + 0.3}] [expr {$pin_y + $gm_margin + 0.3}]
        label $net FreeSans 0.2um 0 0 0 c metal2
        port make
    }

    # the cell's outline, on met1 under the lowest tap
    gm_hwire $tap_y(0) 0.2 [expr {$width - 0.2}]

    # the generated device cells are saved beside the part, so that it loads in a later session
    select top cell
    writeall force sspd_gm {*}[cellname list children sspd_gm]
}
