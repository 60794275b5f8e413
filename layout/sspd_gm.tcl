# Gm part of sspd: Gm input isolation and polarity, Gm cells 0 to 3, output mirrors and pump steering.
# Devices sit in five rows with their gates up. Every terminal drops a met2 stub to a met1 track in
# the channel above (gates) or below (sources and drains) its row, and nets that reach more than
# one channel or a pin are joined by a vertical met2 trunk at the left or right of the rows.

set gm_pitch 0.5
set gm_margin 1.5

# devices: name, generator, w, l, left strip net, gate net, right strip net
set gm_devices {
    inv_pol_n        nfet_01v8      0.42 0.15 pol_n      pol        vss
    inv_pump_n       nfet_01v8      0.84 0.15 pump_n     pump_en    vss
    pump_pass_n      nfet_01v8      0.84 0.15 pump_en    vdd        pump_t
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
    steer_sink_on    nfet_01v8      1    0.15 vctrl      pump_t     sink_out
    steer_sink_dummy nfet_01v8      0.5  0.15 vctrl      pump_n     vctrl
    steer_sink_off   nfet_01v8      1    0.15 sink_out   pump_n     replica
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

# rows from the bottom, with a wider gap before each device in the second list
set gm_rows {
    {inv_pol_n inv_pump_n pump_pass_n pol_cross_np pol_straight_np isolate_np isolate_nn pol_straight_nn pol_cross_nn}
    {gm0_foot gm0_tail gm1_tail gm1_foot gm2_foot gm2_tail gm3_tail gm3_foot}
    {gm0_in_p gm0_in_n gm1_in_n gm1_in_p gm2_in_p gm2_in_n gm3_in_n gm3_in_p sink_diode sink_out steer_sink_on steer_sink_dummy steer_sink_off}
    {pol_cross_pp pol_straight_pp isolate_pp isolate_pn pol_straight_pn pol_cross_pn}
    {inv_pol_p inv_pump_p pump_pass_p mirror_a_out mirror_a_diode mirror_b_diode mirror_b_copy steer_source_on steer_source_dummy steer_source_off}
}
set gm_group_breaks {pol_cross_np sink_diode mirror_a_out steer_source_on}

# pins: net and edge
set gm_pins {
    vss bottom vdd bottom hold_p bottom hold_n bottom trk_p bottom trk_n bottom
    vss top vdd top tail_bias top vctrl top replica top pol top pump_en top gear top
}

proc gm_q {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc gm_paint {layer x0 y0 x1 y1} {
    box [gm_q $x0]um [gm_q $y0]um [gm_q $x1]um [gm_q $y1]um
    paint $layer
}

# via1 with its 0.03 um extension along x (h) or y (v)
proc gm_via1 {x y dir} {
    if {$dir eq "h"} {
        set ex 0.16
        set ey 0.13
    } else {
        set ex 0.13
        set ey 0.16
    }
    gm_paint metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    gm_paint metal2 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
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
    global gm_devices gm_rows gm_group_breaks gm_pins gm_pitch gm_margin

    load sspd_gm -force
    snap internal
    select top cell
    erase *

    # device outlines from the generator
    # Diffusion sits 0.13 um above the generated cell's corner for an nfet (poly end cap) and
    # 0.18 um in and 0.31 um up for a pfet (its own nwell); pin positions below depend on this.
    foreach {name type w l left gate right} $gm_devices {
        set dev($name) [list $type $w $l $left $gate $right]
    }
    set row_width {}
    foreach row $gm_rows {
        set x 0.0
        foreach name $row {
            lassign $dev($name) type w l
            if {[lsearch $gm_group_breaks $name] >= 0} {
                set x [expr {$x + 0.4}]
            }
            set xoff($name) $x
            set x [expr {$x + $l + 0.58 + 0.6}]
        }
        lappend row_width [expr {$x - 0.6}]
    }
    set region_width [tcl::mathfunc::max {*}$row_width]

    # nets reached by every channel
    # Channel 2k lies under row k and takes its sources and drains, channel 2k+1 lies over it
    # and takes its gates.
    set nrows [llength $gm_rows]
    for {set k 0} {$k < $nrows} {incr k} {
        set first [lindex $gm_rows $k 0]
        set kind [string index [lindex $dev($first) 0] 0]
        set row_kind($k) $kind
        set channel_nets([expr {2 * $k}]) [expr {$kind eq "n" ? "vss" : "vdd"}]
        set channel_nets([expr {2 * $k + 1}]) {}
        foreach name [lindex $gm_rows $k] {
            lassign $dev($name) type w l left gate right
            foreach net [list $left $right] {
                if {[lsearch $channel_nets([expr {2 * $k}]) $net] < 0} {
                    lappend channel_nets([expr {2 * $k}]) $net
                }
            }
            if {[lsearch $channel_nets([expr {2 * $k + 1}]) $gate] < 0} {
                lappend channel_nets([expr {2 * $k + 1}]) $gate
            }
        }
    }

    # channel tracks and row heights
    set y [expr {$gm_margin + 0.45}]
    for {set k 0} {$k < $nrows} {incr k} {
        set channel [expr {2 * $k}]
        set tap [lindex $channel_nets($channel) 0]
        set others [lsort [lrange $channel_nets($channel) 1 end]]
        set i 0
        foreach net [concat [list $tap] $others] {
            set track($channel,$net) [expr {$y + $i * $gm_pitch}]
            incr i
        }
        set tap_y($k) $y
        set row_y($k) [expr {$y + ($i - 1) * $gm_pitch + 0.6}]
        set height 0.0
        foreach name [lindex $gm_rows $k] {
            set height [expr {max($height, [lindex $dev($name) 1])}]
        }
        set row_top($k) [expr {$row_y($k) + $height + 0.5}]
        set channel [expr {2 * $k + 1}]
        set y [expr {$row_top($k) + 0.45}]
        set i 0
        foreach net [lsort $channel_nets($channel)] {
            set track($channel,$net) [expr {$y + $i * $gm_pitch}]
            incr i
        }
        set y [expr {$y + $i * $gm_pitch + 0.3}]
    }
    set top_track [expr {$y - $gm_pitch - 0.3}]

    # trunk sides
    # A net takes a trunk when it reaches two channels or a pin, on the side nearer its stubs.
    foreach row $gm_rows {
        foreach name $row {
            lassign $dev($name) type w l left gate right
            set x0 $xoff($name)
            lappend stub_x($left) [expr {$x0 + 0.145}]
            lappend stub_x($right) [expr {$x0 + $l + 0.435}]
            lappend stub_x($gate) [expr {$x0 + 0.29 + $l / 2.0}]
        }
    }
    set pin_nets {}
    foreach {net edge} $gm_pins {
        lappend pin_edges($net) $edge
        if {[lsearch $pin_nets $net] < 0} {
            lappend pin_nets $net
        }
    }
    set trunk_nets {}
    foreach net [lsort [array names stub_x]] {
        set channels {}
        foreach key [array names track "*,$net"] {
            lappend channels $key
        }
        if {[llength $channels] > 1 || [lsearch $pin_nets $net] >= 0} {
            lappend trunk_nets $net
        }
    }
    set sides(left) {}
    set sides(right) {}
    foreach net $trunk_nets {
        set sum 0.0
        foreach x $stub_x($net) {
            set sum [expr {$sum + $x}]
        }
        set mean [expr {$sum / [llength $stub_x($net)]}]
        if {$net eq "vss" || $net eq "vdd"} {
            set side left
        } elseif {$mean < $region_width / 2.0} {
            set side left
        } else {
            set side right
        }
        lappend sides($side) $net
    }

    # trunk places, pins outermost
    foreach side {left right} {
        set pinned {}
        set inner {}
        foreach net $sides($side) {
            if {[lsearch $pin_nets $net] >= 0} {
                lappend pinned $net
            } else {
                lappend inner $net
            }
        }
        set offset [expr {$gm_margin + 0.3}]
        set place($side) {}
        foreach net $pinned {
            lappend place($side) $net $offset
            set offset [expr {$offset + 1.0}]
        }
        set offset [expr {$offset - 0.5}]
        foreach net $inner {
            lappend place($side) $net $offset
            set offset [expr {$offset + $gm_pitch}]
        }
        set depth($side) [expr {$offset + 0.5}]
    }
    set region_x $depth(left)
    set width [expr {$region_x + $region_width + $depth(right)}]
    set height [expr {$top_track + 0.16 + $gm_margin + 0.3}]
    foreach side {left right} {
        foreach {net offset} $place($side) {
            set trunk_x($net) [expr {$side eq "left" ? $offset : $width - $offset}]
        }
    }

    # devices
    for {set k 0} {$k < $nrows} {incr k} {
        set row [lindex $gm_rows $k]
        set shift [expr {$region_x + ($region_width - [lindex $row_width $k]) / 2.0}]
        foreach name $row {
            lassign $dev($name) type w l left gate right
            set x0 [expr {$shift + $xoff($name)}]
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
            magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 \
                guard 0 topc 1 botc 0

            set sd_y [expr {$row_y($k) + 0.16}]
            set gate_x [expr {$x0 + 0.29 + $l / 2.0}]
            foreach {net x} [list $left [expr {$x0 + 0.145}] $right [expr {$x0 + $l + 0.435}]] {
                gm_via1 $x $sd_y v
                set ty $track([expr {2 * $k}],$net)
                gm_via1 $x $ty v
                gm_vwire $x $sd_y $ty
                lappend span([expr {2 * $k}],$net) $x
            }
            gm_via1 $gate_x $gate_y h
            set ty $track([expr {2 * $k + 1}],$gate)
            gm_via1 $gate_x $ty v
            gm_vwire $gate_x $gate_y $ty
            lappend span([expr {2 * $k + 1}],$gate) $gate_x
        }
    }

    # tracks, taps and trunks
    foreach key [array names track] {
        lassign [split $key ,] channel net
        set xs {}
        if {[info exists span($key)]} {
            set xs $span($key)
        }
        if {[info exists trunk_x($net)]} {
            lappend xs $trunk_x($net)
            gm_via1 $trunk_x($net) $track($key) v
            lappend trunk_y($net) $track($key)
        }
        if {$channel % 2 == 0 && ($net eq "vss" || $net eq "vdd")} {
            lappend xs $region_x [expr {$region_x + $region_width}]
        }
        gm_hwire $track($key) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    for {set k 0} {$k < $nrows} {incr k} {
        set x0 [expr {$region_x + 0.2}]
        set x1 [expr {$region_x + $region_width - 0.2}]
        gm_tap [expr {$row_kind($k) eq "n" ? "p" : "n"}] $tap_y($k) $x0 $x1
    }

    # one nwell over both pfet rows and their taps
    set well_rows {}
    for {set k 0} {$k < $nrows} {incr k} {
        if {$row_kind($k) eq "p"} {
            lappend well_rows $k
        }
    }
    set first [lindex $well_rows 0]
    set last [lindex $well_rows end]
    gm_paint nwell [expr {$region_x - 0.4}] [expr {$tap_y($first) - 0.5}] \
        [expr {$region_x + $region_width + 0.4}] [expr {$row_top($last) - 0.1}]

    # trunks and pins
    foreach net [array names trunk_x] {
        set x $trunk_x($net)
        set ys $trunk_y($net)
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {[info exists pin_edges($net)]} {
            foreach edge $pin_edges($net) {
                if {$edge eq "bottom"} {
                    set low 0.16
                    gm_paint metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
                    box [gm_q [expr {$x - 0.3}]]um 0um [gm_q [expr {$x + 0.3}]]um 0.6um
                } else {
                    set high [expr {$height - 0.16}]
                    gm_paint metal2 [expr {$x - 0.3}] [expr {$height - 0.6}] [expr {$x + 0.3}] $height
                    box [gm_q [expr {$x - 0.3}]]um [gm_q [expr {$height - 0.6}]]um \
                        [gm_q [expr {$x + 0.3}]]um [gm_q $height]um
                }
                label $net FreeSans 0.2um 0 0 0 c metal2
                port make
            }
        }
        gm_vwire $x $low $high
    }

    # the cell's outline, on met1 under the lowest tap
    gm_hwire $tap_y(0) 0.2 [expr {$width - 0.2}]

    select top cell
    puts "sspd_gm bbox [box values]"
    save sspd_gm
}
