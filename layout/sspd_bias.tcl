# The bias part of sspd is one row of nfets under one row of pfets, with the core resistor and
# the replica capacitor at the right. Every terminal drops on a vertical met1 stub onto a
# horizontal met2 track, in a channel below the nfets for their sources and drains, between the
# rows for the gates, or above the pfets for theirs. A net that meets more than one channel, a
# rail or a pin is joined by its own vertical met3 column.

# drawing helpers, all in um

proc bias_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc bias_rect {layer x0 y0 x1 y1} {
    box [bias_snap $x0]um [bias_snap $y0]um [bias_snap $x1]um [bias_snap $y1]um
    paint $layer
}

proc bias_via1 {x y} {
    bias_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    bias_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    bias_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc bias_via2 {x y} {
    bias_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    bias_rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    bias_rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc bias_via3 {x y} {
    bias_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    bias_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    bias_rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc bias_stub {x y0 y1} {
    if {$y0 > $y1} {
        set swap $y0
        set y0 $y1
        set y1 $swap
    }
    bias_rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Place one device with the generator and move it so that all nfets share the bottom edge of
# their diffusion and all pfets the top edge. Returns the device's width.
proc bias_device {name type w l x nets} {
    global bias_row bias_taps

    set kind [string range $type 0 0]
    box [bias_snap $x]um 0um [bias_snap $x]um 0um
    if {$kind == "n"} {
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
    } else {
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 guard 0 topc 0 botc 1
    }
    select cell $name
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]

    # gate contact on the channel B side only, so the source and drain strips run free
    if {$kind == "n"} {
        set bottom [expr {$bias_row(ndiff) - 0.13}]
        set diff_bottom $bias_row(ndiff)
    } else {
        set bottom [expr {$bias_row(pdiff) + 0.31 - $height}]
        set diff_bottom [expr {$bias_row(pdiff) - $w}]
    }
    move to [bias_snap $x]um [bias_snap $bottom]um
    select clear

    set center [expr {$x + $width / 2.0}]
    set offset [expr {$l / 2.0 + 0.145}]
    set middle [expr {$diff_bottom + $w / 2.0}]
    lassign $nets left right gate
    if {$kind == "n"} {
        lappend bias_taps [list $left A [expr {$center - $offset}] $middle]
        lappend bias_taps [list $right A [expr {$center + $offset}] $middle]
        lappend bias_taps [list $gate Bn $center [expr {$diff_bottom + $w + 0.2}]]
    } else {
        lappend bias_taps [list $left C [expr {$center - $offset}] $middle]
        lappend bias_taps [list $right C [expr {$center + $offset}] $middle]
        lappend bias_taps [list $gate Bp $center [expr {$diff_bottom - 0.2}]]
    }
    return $width
}

# one row of devices from the left, with a wider gap at each "gap"
proc bias_place_row {x devices} {
    foreach device $devices {
        if {$device == "gap"} {
            set x [expr {$x + 0.6}]
            continue
        }
        lassign $device name type w l nets
        set x [expr {$x + [bias_device $name $type $w $l $x $nets] + 0.4}]
    }
    return $x
}

# The label covers only the outer 1.5 um of the pin, which holds no via, since Magic trims a
# label to the plain metal2 under it.
proc bias_pin {net x edge top} {
    if {$edge == "bottom"} {
        set y0 0
        set y1 2.3
        set label_y0 0
        set label_y1 1.5
    } else {
        set y0 [expr {$top - 2.3}]
        set y1 $top
        set label_y0 [expr {$top - 1.5}]
        set label_y1 $top
    }
    bias_rect metal2 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    box [bias_snap [expr {$x - 0.3}]]um [bias_snap $label_y0]um [bias_snap [expr {$x + 0.3}]]um [bias_snap $label_y1]um
    label $net center metal2
    port make
}

proc draw_sspd_bias {} {
    global bias_row bias_taps

    # a saved copy from an earlier run is cleared, since the instance names are reused
    load sspd_bias
    select top cell
    select area
    delete
    set old_snap [snap]
    snap internal
    set bias_taps {}

    # track order in each channel, lowest first
    set tracks(A) {core_s sweep_n sweep_gate bias_p vc1 vpreset vctrl follow_ns ibias start_n
        tail_foot tail_bias core_p core_n follow_a replica follow_c}
    set tracks(Bn) {sweep preset ibias vdd tail_bias core_n vctrl replica follow_c}
    set tracks(Bp) {sweep sweep_n sweep_gate bias_p core_p start_n follow_a vctrl replica}
    set tracks(C) {sweep_gate sweep_n bias_p vc1 follow_ps tail_bias core_p core_n start_n
        follow_a replica follow_c}

    # vertical heights
    set pitch 0.5
    set vss_rail 2.0
    set track_y(A) 3.2
    set count(A) [llength $tracks(A)]
    set bias_row(ndiff) [expr {$track_y(A) + $pitch * ($count(A) - 1) + 1.0}]
    set track_y(Bn) [expr {$bias_row(ndiff) + 4.0 + 0.44 + 0.6}]
    set track_y(Bp) [expr {$track_y(Bn) + $pitch * [llength $tracks(Bn)]}]
    set last_b [expr {$track_y(Bp) + $pitch * ([llength $tracks(Bp)] - 1)}]
    set bias_row(pdiff) [expr {$last_b + 0.6 + 4.435 + 4.0}]
    set track_y(C) [expr {$bias_row(pdiff) + 0.31 + 0.6}]
    set vdd_rail [expr {$track_y(C) + $pitch * ([llength $tracks(C)] - 1) + 1.0}]
    set top [expr {$vdd_rail + 2.0}]
    foreach channel {A Bn Bp C} {
        set index 0
        foreach net $tracks($channel) {
            set track($channel,$net) [expr {$track_y($channel) + $pitch * $index}]
            incr index
        }
    }

    # nfet row
    # Each row lists the left and right diffusion nets and then the gate. xpreset_vc1 is drawn as
    # two 4 um halves in parallel, which netgen merges back to its 8 um, to keep the row low.
    set row_end [bias_place_row 2.5 {
        {xinv_sweep_n nfet_01v8 0.42 0.15 {vss sweep_n sweep}}
        {xsweep_on_n nfet_01v8 0.42 0.15 {bias_p sweep_gate sweep}}
        {xpreset_vc1_a nfet_01v8 4 0.15 {vpreset vc1 preset}}
        {xpreset_vc1_b nfet_01v8 4 0.15 {vc1 vpreset preset}}
        {xpreset_vctrl nfet_01v8 2 0.15 {vpreset vctrl preset}}
        {xfollow_ntail_1 nfet_01v8 1 1 {vss follow_ns ibias}}
        {xibias_diode_1 nfet_01v8 1 1 {vss ibias ibias}}
        {xibias_diode_2 nfet_01v8 1 1 {vss ibias ibias}}
        {xbias_p_sink nfet_01v8 1 1 {vss bias_p ibias}}
        {xibias_diode_3 nfet_01v8 1 1 {ibias vss ibias}}
        {xibias_diode_4 nfet_01v8 1 1 {ibias vss ibias}}
        {xfollow_ntail_2 nfet_01v8 1 1 {follow_ns vss ibias}}
        {xstart_sink nfet_01v8 0.5 8 {vss start_n ibias}}
        {xtail_foot nfet_01v8 2 0.15 {vss tail_foot vdd}}
        {xtail_diode nfet_01v8 2 1 {tail_foot tail_bias tail_bias}}
        {gap}
        {xcore_wide_1 nfet_01v8_lvt 1 0.5 {core_s core_p core_n}}
        {xcore_wide_2 nfet_01v8_lvt 1 0.5 {core_p core_s core_n}}
        {xcore_diode nfet_01v8_lvt 1 0.5 {vss core_n core_n}}
        {xcore_wide_3 nfet_01v8_lvt 1 0.5 {core_s core_p core_n}}
        {xcore_wide_4 nfet_01v8_lvt 1 0.5 {core_p core_s core_n}}
        {xfollow_na nfet_01v8_lvt 2 0.5 {follow_ns follow_a vctrl}}
        {xfollow_nb nfet_01v8_lvt 2 0.5 {replica follow_ns replica}}
        {gap}
        {xfollow_load_c nfet_01v8 1 0.5 {vss follow_c follow_c}}
        {xfollow_load_d nfet_01v8 1 0.5 {replica vss follow_c}}
    }]

    # pfet row
    set pfet_end [bias_place_row 2.5 {
        {xsweep_off pfet_01v8 0.42 0.15 {vdd sweep_gate sweep}}
        {xinv_sweep_p pfet_01v8 0.84 0.15 {vdd sweep_n sweep}}
        {xsweep_on_p pfet_01v8 0.84 0.15 {bias_p sweep_gate sweep_n}}
        {xsweep_1 pfet_01v8 4 0.5 {vdd vc1 sweep_gate}}
        {xsweep_2 pfet_01v8 4 0.5 {vc1 vdd sweep_gate}}
        {xsweep_3 pfet_01v8 4 0.5 {vdd vc1 sweep_gate}}
        {xfollow_ptail_1 pfet_01v8 4 0.5 {vdd follow_ps bias_p}}
        {xbias_p_diode pfet_01v8 4 0.5 {vdd bias_p bias_p}}
        {xfollow_ptail_2 pfet_01v8 4 0.5 {follow_ps vdd bias_p}}
        {xtail_copy_1 pfet_01v8 4 1 {vdd tail_bias core_p}}
        {xcore_mirror_a pfet_01v8 4 1 {core_p vdd core_p}}
        {xstart_sense pfet_01v8 4 1 {vdd start_n core_p}}
        {xcore_mirror_b pfet_01v8 4 1 {core_n vdd core_p}}
        {xtail_copy_2 pfet_01v8 4 1 {vdd tail_bias core_p}}
        {xstart_inject pfet_01v8 0.5 2 {core_n vdd start_n}}
        {gap}
        {xfollow_load_a pfet_01v8_lvt 4 0.5 {vdd follow_a follow_a}}
        {xfollow_load_b pfet_01v8_lvt 4 0.5 {replica vdd follow_a}}
        {xfollow_pc pfet_01v8_lvt 4 0.5 {follow_ps follow_c vctrl}}
        {xfollow_pd pfet_01v8_lvt 4 0.5 {replica follow_ps replica}}
    }]

    # core resistor
    # Drawn as six 14 um segments joined in series by met1 at alternate ends, so both ends land
    # at the bottom, one on the core_s track and one on the vss rail.
    set res_x [expr {$row_end + 1.0}]
    set res_y 3.0
    box [bias_snap $res_x]um [bias_snap $res_y]um [bias_snap $res_x]um [bias_snap $res_y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xcore_r w 0.69 l 14 nx 6 guard 0
    set res_top [expr {$res_y + 18.16}]
    for {set k 0} {$k < 6} {incr k} {
        set head($k) [expr {$res_x + 0.345 + 1.17 * $k}]
    }
    foreach {k j} {1 2 3 4} {
        bias_rect metal1 $head($k) [expr {$res_y + 0.6}] $head($j) [expr {$res_y + 1.4}]
    }
    foreach {k j} {0 1 2 3 4 5} {
        bias_rect metal1 $head($k) [expr {$res_top - 1.4}] $head($j) [expr {$res_top - 0.6}]
    }
    lappend bias_taps [list core_s A $head(0) [expr {$res_y + 0.6}]]
    bias_stub $head(5) $vss_rail [expr {$res_y + 1.0}]

    # replica capacitor right of the pfets, under the vdd rail
    set cap_x [expr {$pfet_end + 1.5}]
    set cap_y [expr {$top - 2.0 - 12.5}]
    box [bias_snap $cap_x]um [bias_snap $cap_y]um [bias_snap $cap_x]um [bias_snap $cap_y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xreplica_cap w 12.1 l 12.1
    set cap_middle [expr {$cap_y + 6.25}]
    set width [expr {max($cap_x + 13.96, $res_x + 6.54) + 2.0}]

    # bottom plate down to the vss rail on met3
    set plate_x [expr {$cap_x + 1.0}]
    bias_rect metal3 [expr {$plate_x - 0.5}] [expr {$vss_rail - 0.17}] [expr {$plate_x + 0.5}] [expr {$cap_y + 1.0}]
    bias_via2 $plate_x $vss_rail
    bias_via1 $plate_x $vss_rail

    # rails with substrate and well taps
    bias_rect metal1 0 [expr {$vss_rail - 0.4}] $width [expr {$vss_rail + 0.4}]
    bias_rect psubdiff 0.3 [expr {$vss_rail - 0.3}] [expr {$width - 0.3}] [expr {$vss_rail + 0.3}]
    bias_rect psubdiffcont 0.5 [expr {$vss_rail - 0.1}] [expr {$width - 0.5}] [expr {$vss_rail + 0.1}]
    bias_rect locali 0.4 [expr {$vss_rail - 0.2}] [expr {$width - 0.4}] [expr {$vss_rail + 0.2}]
    bias_rect viali 0.5 [expr {$vss_rail - 0.1}] [expr {$width - 0.5}] [expr {$vss_rail + 0.1}]
    bias_rect metal1 0 [expr {$vdd_rail - 0.4}] $width [expr {$vdd_rail + 0.4}]
    bias_rect nwell 2.0 [expr {$bias_row(pdiff) - 4.81}] [expr {$pfet_end + 0.5}] [expr {$vdd_rail + 0.6}]
    bias_rect nsubdiff 2.3 [expr {$vdd_rail - 0.3}] $pfet_end [expr {$vdd_rail + 0.3}]
    bias_rect nsubdiffcont 2.5 [expr {$vdd_rail - 0.1}] [expr {$pfet_end - 0.2}] [expr {$vdd_rail + 0.1}]
    bias_rect locali 2.4 [expr {$vdd_rail - 0.2}] [expr {$pfet_end - 0.1}] [expr {$vdd_rail + 0.2}]
    bias_rect viali 2.5 [expr {$vdd_rail - 0.1}] [expr {$pfet_end - 0.2}] [expr {$vdd_rail + 0.1}]

    # met3 columns, each with the places it joins
    set column_x 2.5
    foreach net {vss vdd ibias sweep preset vpreset vc1 sweep_n sweep_gate bias_p start_n
        tail_bias core_p core_n follow_a follow_c vctrl replica} {
        set column($net) $column_x
        set column_x [expr {$column_x + 1.2}]
    }
    set pins {ibias top sweep top vc1 top preset top vpreset top vss top vdd top
        vctrl bottom replica bottom tail_bias bottom vdd bottom vss bottom}
    foreach {net edge} $pins {
        bias_pin $net $column($net) $edge $top
    }

    # stubs from every terminal to its track or rail
    foreach tap $bias_taps {
        lassign $tap net channel x y
        if {$net == "vss"} {
            bias_stub $x $vss_rail $y
        } elseif {$net == "vdd" && $channel == "C"} {
            bias_stub $x $vdd_rail $y
        } else {
            set y_track $track($channel,$net)
            bias_stub $x $y [expr {$y_track + ($y_track > $y ? 0.16 : -0.16)}]
            bias_via1 $x $y_track
            lappend reach($channel,$net) $x
        }
    }

    # tracks, stretched to their column
    foreach key [array names track] {
        lassign [split $key ,] channel net
        if {![info exists reach($key)]} {
            continue
        }
        set points $reach($key)
        if {[info exists column($net)]} {
            lappend points $column($net)
            bias_via2 $column($net) $track($key)
            lappend joins($net) $track($key)
        }
        set points [lsort -real $points]
        set y $track($key)
        bias_rect metal2 [expr {[lindex $points 0] - 0.16}] [expr {$y - 0.13}] \
            [expr {[lindex $points end] + 0.16}] [expr {$y + 0.13}]
    }

    # column ends at pins, rails and the capacitor
    foreach {net edge} $pins {
        set y [expr {$edge == "top" ? $top - 2.0 : 2.0}]
        bias_via2 $column($net) $y
        lappend joins($net) $y
    }
    bias_via1 $column(vss) $vss_rail
    bias_via1 $column(vdd) $vdd_rail
    lappend joins(replica) $cap_middle
    bias_via3 $column(replica) $cap_middle
    bias_rect metal4 [expr {$column(replica) - 0.2}] [expr {$cap_middle - 0.4}] \
        [expr {$cap_x + 1.0}] [expr {$cap_middle + 0.4}]
    foreach net [array names joins] {
        set ys [lsort -real $joins($net)]
        set x $column($net)
        bias_rect metal3 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.17}] \
            [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.17}]
    }

    # the generated devices are saved with the part, so the .mag loads on its own
    writeall force {*}[cellname list children sspd_bias]
    save sspd_bias
    snap $old_snap
}
