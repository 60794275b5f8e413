# Track-and-hold part of sspd: the main and antiphase track and hold with their gate
# bootstraps, drawn as two rows of transistors, each under a channel of met2 tracks that met3
# risers reach. The n half mirrors the p half about the vertical axis, and the hold caps of
# both phases share one row so that each pair has its centroid on the axis.
# Coordinates are Magic internal units of 5 nm.

set sampler_pitch_track 120
set sampler_pitch_lane 160

# Paint helpers

proc sampler_rect {layer x1 y1 x2 y2} {
    box [expr {int(round(min($x1, $x2)))}] [expr {int(round(min($y1, $y2)))}] \
        [expr {int(round(max($x1, $x2)))}] [expr {int(round(max($y1, $y2)))}]
    paint $layer
}

proc sampler_square {layer x y half} {
    sampler_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias with the one-sided metal overlaps the rules ask for

proc sampler_via1 {x y} {
    sampler_rect metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    sampler_rect metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    sampler_square m2c $x $y 26
}

proc sampler_via2 {x y} {
    sampler_rect metal2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
    sampler_square metal3 $x $y 33
    sampler_square m3c $x $y 28
}

proc sampler_via3 {x y} {
    sampler_rect metal3 [expr {$x - 38}] [expr {$y - 32}] [expr {$x + 38}] [expr {$y + 32}]
    sampler_square metal4 $x $y 33
    sampler_square via3 $x $y 32
}

# From met2 up to a met4 lane, with the met3 between grown to its minimum area below the via2

proc sampler_via_stack {x y} {
    sampler_via2 $x $y
    sampler_rect metal3 [expr {$x - 38}] [expr {$y - 160}] [expr {$x + 38}] [expr {$y + 33}]
    sampler_via3 $x [expr {$y - 110}]
}

# Generated cell geometry

proc sampler_read_def {def} {
    writeall force $def
    set handle [open $def.mag]
    set layer ""
    set shapes [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $shapes
}

proc sampler_extent {shapes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} $shapes {
        if {$layer eq "checkpaint"} continue
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Place a generated cell so that its own origin lands on (x, y)

proc sampler_gencell {name generator x y args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    set shapes [sampler_read_def $def]
    lassign [sampler_extent $shapes] x1 y1
    select cell $name
    move to [expr {$x + $x1}] [expr {$y + $y1}]
    select clear
    return $shapes
}

# Transistor geometry

# Offsets named u grow away from the slice's outer edge, so the n half reuses each of them
# with the sign of x flipped.

proc sampler_mos_shape {shapes type} {
    set contact [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
    set channel [expr {$type eq "nfet" ? "nmos" : "pmos"}]
    set stripes {}
    foreach r [dict get $shapes $contact] {
        lassign $r a b c d
        lappend stripes [expr {($a + $c) / 2}]
    }
    set gates {}
    set top 0
    foreach r [dict get $shapes $channel] {
        lassign $r a b c d
        lappend gates [list $a $c]
        set top [expr {max($top, $d)}]
    }
    set pads {}
    set bottom_pads {}
    foreach r [dict get $shapes polycont] {
        lassign $r a b c d
        if {$b > 0} { lappend pads [list $a $b $c $d] } else { lappend bottom_pads [list $a $b $c $d] }
    }
    set ring -1e9
    set ring_x 0
    foreach r [dict get $shapes metal1] {
        lassign $r a b c d
        if {$d > $ring} { set ring $d; set ring_x [expr {max(abs($a), abs($c))}] }
    }
    return [dict create stripes [lsort -integer $stripes] gates $gates top $top pads $pads \
        bottom_pads $bottom_pads \
        ring $ring ring_x $ring_x extent [sampler_extent $shapes]]
}

proc sampler_mos_offsets {geometry} {
    set stripes [dict get $geometry stripes]
    set u_b [expr {[lindex $stripes end] + 150}]
    set u_body [expr {[lindex $stripes 0] - 280}]
    lassign [dict get $geometry extent] x1 y1 x2 y2
    return [dict create left [expr {min($u_body - 32, $x1)}] right [expr {max($u_b + 32, $x2)}] \
        below [expr {-$y1}] ring [dict get $geometry ring]]
}

# Riser bookkeeping

proc sampler_riser {x y net} {
    global sampler_risers
    lappend sampler_risers [list $x $y $net]
}

proc sampler_segment_free {x y1 y2} {
    global sampler_segments
    foreach s $sampler_segments {
        lassign $s sx sy1 sy2
        if {abs($sx - $x) < 130 && $y1 < $sy2 + 70 && $y2 > $sy1 - 70} { return 0 }
    }
    return 1
}

# One transistor with its straps and risers

proc sampler_mos {name type w nf nets x y sign} {
    lassign $nets net_a net_g net_b net_body
    set model [expr {$type eq "nfet" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set shapes [sampler_gencell $name $model $x $y w $w l 0.15 nf $nf guard 1 viagt 100]

    # the n half's devices are flipped about their own origin, so the halves mirror exactly
    if {$sign < 0} {
        select cell $name
        sideways
        select clear
        set flipped [dict create]
        dict for {layer rects} $shapes {
            dict set flipped $layer [lmap r $rects {list [expr {-[lindex $r 2]}] [lindex $r 1] [expr {-[lindex $r 0]}] [lindex $r 3]}]
        }
        set shapes $flipped
    }
    set geometry [sampler_mos_shape $shapes $type]
    set top [dict get $geometry top]
    set ring [dict get $geometry ring]
    set via_y [expr {$y + $ring + 60}]

    # terminals by stripe, outer first
    set ordered [lsort -integer [lmap s [dict get $geometry stripes] {expr {$sign * $s}}]]
    set a_stripes {}
    set b_stripes {}
    set index 0
    foreach u $ordered {
        if {$index % 2 == 0} { lappend a_stripes $u } else { lappend b_stripes $u }
        incr index
    }
    set u_a [expr {[lindex $ordered 0] - 150}]
    set u_b [expr {[lindex $ordered end] + 150}]
    set u_body [expr {$u_a - 130}]

    # Source and drain straps. A dummy's two straps are one, across the middle of its fingers
    # and away from the gate contacts, and reach its track through the inner riser, so that the
    # hold track starts past the gate riser and the clock does not cross it.
    set dummy [expr {$net_a eq $net_b}]
    set y_a [expr {$dummy ? $y : $y + $top - 50}]
    set y_b [expr {$dummy ? $y : $y - $top + 50}]
    set u_riser_a [expr {$dummy ? $u_b : $u_a}]
    foreach {stripes u_riser strap_y net} [list $a_stripes $u_riser_a $y_a $net_a $b_stripes $u_b $y_b $net_b] {
        set u_low [expr {min($u_riser, [lindex $stripes 0])}]
        set u_high [expr {max($u_riser, [lindex $stripes end])}]
        sampler_rect metal2 [expr {$x + $sign * ($u_low - 40)}] [expr {$strap_y - 32}] \
            [expr {$x + $sign * ($u_high + 40)}] [expr {$strap_y + 32}]
        foreach u $stripes {
            sampler_via1 [expr {$x + $sign * $u}] $strap_y
        }
        sampler_via2 [expr {$x + $sign * $u_riser}] $strap_y
        if {$dummy && $stripes eq $a_stripes} continue
        sampler_riser [expr {$x + $sign * $u_riser}] $strap_y $net
    }

    # gates joined in poly
    set pads [dict get $geometry pads]
    set pad_y1 [lindex $pads 0 1]
    set pad_y2 [lindex $pads 0 3]
    set pad_y [expr {$y + ($pad_y1 + $pad_y2) / 2}]
    if {$nf > 1} {
        set g_low 1e9
        set g_high -1e9
        foreach g [dict get $geometry gates] {
            set g_low [expr {min($g_low, [lindex $g 0])}]
            set g_high [expr {max($g_high, [lindex $g 1])}]
        }
        sampler_rect poly [expr {$x + $g_low}] [expr {$y + $top + 22}] \
            [expr {$x + $g_high}] [expr {$y + $pad_y2 + 16}]
    }
    set p_low 1e9
    set p_high -1e9
    set u_gate 1e9
    foreach p $pads {
        set p_low [expr {min($p_low, [lindex $p 0])}]
        set p_high [expr {max($p_high, [lindex $p 2])}]
        set centre [expr {$sign * ([lindex $p 0] + [lindex $p 2]) / 2}]
        if {abs($centre) < abs($u_gate)} { set u_gate $centre }
    }
    sampler_rect metal1 [expr {$x + $p_low - 40}] [expr {$y + $pad_y1 - 6}] \
        [expr {$x + $p_high + 40}] [expr {$y + $pad_y2 + 6}]

    # The generator's lower gate contacts are joined in metal too. Alone they are below the
    # minimum met1 area.
    set bottom_pads [dict get $geometry bottom_pads]
    if {[llength $bottom_pads] > 0} {
        set b_low 1e9
        set b_high -1e9
        foreach p $bottom_pads {
            set b_low [expr {min($b_low, [lindex $p 0])}]
            set b_high [expr {max($b_high, [lindex $p 2])}]
        }
        sampler_rect metal1 [expr {$x + $b_low - 40}] [expr {$y + [lindex $bottom_pads 0 1] - 6}] \
            [expr {$x + $b_high + 40}] [expr {$y + [lindex $bottom_pads 0 3] + 6}]
    }

    # gate riser
    set gate_x [expr {$x + $sign * $u_gate}]
    sampler_via1 $gate_x $pad_y
    sampler_rect metal2 [expr {$gate_x - 26}] $pad_y [expr {$gate_x + 26}] $via_y
    sampler_via2 $gate_x $via_y
    sampler_riser $gate_x $via_y $net_g

    # body from the guard ring
    set ring_x [dict get $geometry ring_x]
    set body_x [expr {$x + $sign * $u_body}]
    sampler_rect metal1 [expr {$x - $sign * $ring_x}] [expr {$y + $ring - 46}] \
        [expr {$body_x - $sign * 26}] [expr {$y + $ring}]
    sampler_via1 $body_x [expr {$y + $ring - 23}]
    sampler_rect metal2 [expr {$body_x - 26}] [expr {$y + $ring - 49}] [expr {$body_x + 26}] $via_y
    sampler_via2 $body_x $via_y
    sampler_riser $body_x $via_y $net_body
}

# Devices of one half, outer side first: name, type, finger width, fingers, d g s b

proc sampler_half_devices {side phase} {
    if {$phase eq "main"} {
        set gate boot_gate_$side; set bottom boot_bottom_$side; set top boot_top_$side
        set control boot_control_$side; set off boot_off_$side; set hold hold_$side
        set on trk_p; set reset trk_n
        set charge_w 1; set pass {2 1}; set drive {1 1}
        set names [list xboot_charge xboot_pass xboot_control_up xboot_control_down \
            xboot_reset xboot_in xboot_cascode xboot_off xdummy xtrack]
    } else {
        set gate anti_gate_$side; set bottom anti_bottom_$side; set top anti_top_$side
        set control anti_control_$side; set off anti_off_$side; set hold anti_hold_$side
        set on trk_n; set reset trk_p
        set charge_w 2; set pass {2 4}; set drive {2 2}
        set names [list xanti_charge xanti_pass xanti_control_up xanti_control_down \
            xanti_reset xanti_in xanti_cascode xanti_off xanti_dummy xanti_track]
    }
    set vbuf vbuf_$side
    set rows {}

    # Each pfet sits in its generator's own well and ring, tied to its body net. The charge
    # and pass devices' body is the boot capacitor's top plate.
    lappend rows [list pfet $charge_w 1 [list $top $gate vdd $top]]
    # antiphase pass 8 um as four 2 um fingers
    lappend rows [list pfet {*}$pass [list $gate $control $top $top]]
    # antiphase drivers 4 um as two 2 um fingers
    lappend rows [list pfet {*}$drive [list $control $on vdd vdd]]
    lappend rows [list nfet {*}$drive [list $control $on $bottom vss]]
    lappend rows [list nfet 1 1 [list $bottom $reset vss vss]]
    lappend rows [list nfet 2 1 [list $vbuf $gate $bottom vss]]

    # 6 um as two 3 um fingers
    lappend rows [list nfet 3 2 [list $gate vdd $off vss]]
    lappend rows [list nfet 3 2 [list $off $reset vss vss]]

    # dummy 12 um as four 3 um fingers, switch 24 um as eight
    lappend rows [list nfet 3 4 [list $hold $reset $hold vss]]
    lappend rows [list nfet 3 8 [list $vbuf $gate $hold vss]]

    set devices {}
    foreach name $names row $rows {
        lappend devices [list ${name}_$side {*}$row]
    }
    return $devices
}

# Track order in a channel, bottom to top. The hold track lies lowest, so that the hold
# risers from the devices below stop short of the clock tracks, and the vss track shields it.
# The two clocks switch in opposite directions, so their tracks lie 4.2 um apart. Each clock
# track lies beside tracks that serve the outer devices, so that its neighbours overlap it
# for a few microns only.

proc sampler_track_index {net} {
    set order {hold vss control trk_p top vdd vbuf gate off bottom trk_n}
    foreach {pattern role} {
        {^vdd$} vdd {^trk_p$} trk_p {^trk_n$} trk_n {^vbuf_} vbuf {_gate_} gate
        {_control_} control {_off_} off {_bottom_} bottom {_top_} top {hold_} hold {^vss$} vss
    } {
        if {[regexp $pattern $net]} { return [lsearch $order $role] }
    }
    error "sampler: no track for $net"
}

# Generated cell size from a scratch copy

proc sampler_measure {type w nf} {
    set model [expr {$type eq "nfet" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set shapes [sampler_gencell sampler_probe $model 0 0 w $w l 0.15 nf $nf guard 1 viagt 100]
    select cell sampler_probe
    delete
    return [sampler_mos_offsets [sampler_mos_shape $shapes $type]]
}

# Row plan of the p half. Where a device would cross column_target, the row leaves a free
# column there for a capacitor's riser.

proc sampler_row {phase base x_start column_target} {
    set devices [sampler_half_devices p $phase]
    set sizes {}
    set ring_top 0
    foreach d $devices {
        lassign $d name type w nf
        set offsets [sampler_measure $type $w $nf]
        lappend sizes $offsets
        set ring_top [expr {max($ring_top, $base + [dict get $offsets below] + [dict get $offsets ring])}]
    }

    # device origins of the p half
    set cursor $x_start
    set origins {}
    set column ""
    foreach offsets $sizes {
        set span [expr {[dict get $offsets right] - [dict get $offsets left]}]
        if {$column eq "" && $cursor + $span > $column_target - 140} {
            set column [expr {max($cursor, $column_target)}]
            set cursor [expr {$column + 140}]
        }
        set x [expr {$cursor - [dict get $offsets left]}]
        lappend origins $x
        set cursor [expr {$x + [dict get $offsets right] + 140}]
    }
    set slice_end [expr {$cursor - 140}]
    return [list $devices $sizes $origins $ring_top $slice_end $column]
}

# Both halves of a planned row

proc sampler_draw_row {phase layout} {
    global sampler_axis
    lassign $layout devices sizes origins ring_top
    foreach side {p n} sign {1 -1} {
        foreach d [sampler_half_devices $side $phase] offsets $sizes x $origins {
            lassign $d name type w nf nets
            set y [expr {$ring_top - [dict get $offsets ring]}]
            if {$sign < 0} { set x [expr {2 * $sampler_axis - $x}] }
            sampler_mos $name $type $w $nf $nets $x $y $sign
        }
    }
}

# Capacitors

proc sampler_cap_width {size} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 sampler_probe w $size l $size
    lassign [sampler_extent [sampler_read_def [instance list celldef sampler_probe]]] x1 y1 x2 y2
    select cell sampler_probe
    delete
    return [expr {$x2 - $x1}]
}

# Each is placed by its left edge and leaves its top plate to the left (exit -1) or right
# (exit 1), down to a channel track or onto a lane.

proc sampler_caps {specs base} {
    set placed {}
    set top_y $base
    foreach spec $specs {
        lassign $spec name net_top net_bottom size left exit lane
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
        set shapes [sampler_read_def [instance list celldef $name]]
        lassign [sampler_extent $shapes] x1 y1 x2 y2
        select cell $name
        move to $left $base
        set dx [expr {$left - $x1}]
        set dy [expr {$base - $y1}]
        lassign [lindex [dict get $shapes mimcapcontact] 0] c1 d1 c2 d2

        # a cap that leaves to the right is flipped, so that its bottom plate's met4 faces left
        if {$exit > 0} {
            sideways
            set flipped_c1 [expr {$x1 + $x2 - $c2}]
            set c2 [expr {$x1 + $x2 - $c1}]
            set c1 $flipped_c1
        }
        select clear
        lappend placed [list $exit $lane $net_top $net_bottom \
            [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] \
            [expr {$c1 + $dx}] [expr {$d1 + $dy}] [expr {$c2 + $dx}] [expr {$d2 + $dy}]]
        set top_y [expr {max($top_y, $y2 + $dy)}]
    }
    return [list $placed $top_y]
}

# Met3 risers from the devices up to their tracks, and from the capacitors down to theirs

proc sampler_connect_row {track_base caps lanes} {
    global sampler_risers sampler_segments sampler_pitch_track sampler_lane_foot sampler_axis
    set reach [dict create]
    foreach r $sampler_risers {
        lassign $r x y net
        set track_y [expr {$track_base + [sampler_track_index $net] * $sampler_pitch_track}]
        sampler_rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$track_y + 33}]
        sampler_via2 $x $track_y
        lappend sampler_segments [list $x [expr {$y - 32}] [expr {$track_y + 32}]]
        dict lappend reach $net $x
    }
    set sampler_risers {}

    foreach c $caps {
        lassign $c exit lane net_top net_bottom x1 y1 x2 y2 c1 d1 c2 d2
        set plate_y $y1

        # bottom plate straight down
        set track_y [expr {$track_base + [sampler_track_index $net_bottom] * $sampler_pitch_track}]
        # the search runs away from the axis first on both halves, so the risers mirror
        set centre [expr {($x1 + $x2) / 2}]
        set away [expr {$centre < $sampler_axis ? -10 : 10}]
        set found ""
        for {set step 0} {$step < 400} {incr step} {
            foreach x [list [expr {$centre + $step * $away}] [expr {$centre - $step * $away}]] {
                if {$x - 32 < $x1 || $x + 32 > $x2} continue
                if {[sampler_segment_free $x [expr {$track_y - 32}] $plate_y]} { set found $x; break }
            }
            if {$found ne ""} break
        }
        if {$found eq ""} { error "sampler: no room for the bottom plate of a $net_bottom cap" }
        sampler_rect metal3 [expr {$found - 33}] [expr {$track_y - 33}] [expr {$found + 33}] [expr {$plate_y + 10}]
        sampler_via2 $found $track_y
        lappend sampler_segments [list $found [expr {$track_y - 32}] $plate_y]
        dict lappend reach $net_bottom $found

        # top plate out on met4 past the plate edge, then onto its met4 lane or down on met3
        set via_y [expr {$d1 + 60}]
        set inner [expr {$exit < 0 ? $c1 + 20 : $c2 - 20}]
        if {$lane ne ""} {
            sampler_rect metal4 $inner [expr {$via_y - 33}] [expr {$lane + ($lane > $inner ? 33 : -33)}] [expr {$via_y + 33}]
            set sampler_lane_foot($net_top) $via_y
            continue
        }
        set track_y [expr {$track_base + [sampler_track_index $net_top] * $sampler_pitch_track}]
        set found ""
        for {set step 0} {$step < 4} {incr step} {
            set x [expr {$exit < 0 ? $x1 - 300 - $step * 10 : $x2 + 300 + $step * 10}]
            if {[sampler_segment_free $x [expr {$track_y - 32}] [expr {$via_y + 32}]]} { set found $x; break }
        }
        if {$found eq ""} { error "sampler: no room for the top plate of a $net_top cap" }
        sampler_rect metal4 $inner [expr {$via_y - 33}] $found [expr {$via_y + 33}]
        sampler_via3 $found $via_y
        sampler_rect metal3 [expr {$found - 33}] [expr {$track_y - 33}] [expr {$found + 33}] [expr {$via_y + 32}]
        sampler_via2 $found $track_y
        lappend sampler_segments [list $found [expr {$track_y - 32}] [expr {$via_y + 32}]]
        dict lappend reach $net_top $found
    }

    # lanes that this channel feeds
    foreach {net x} $lanes {
        if {[dict exists $reach $net]} {
            set track_y [expr {$track_base + [sampler_track_index $net] * $sampler_pitch_track}]
            if {[string match hold_* $net]} {
                sampler_via_stack $x $track_y
            } else {
                sampler_via2 $x $track_y
            }
            dict lappend reach $net $x
        }
    }

    # tracks
    dict for {net xs} $reach {
        set track_y [expr {$track_base + [sampler_track_index $net] * $sampler_pitch_track}]
        set xs [lsort -integer $xs]
        sampler_rect metal2 [expr {[lindex $xs 0] - 40}] [expr {$track_y - 32}] \
            [expr {[lindex $xs end] + 40}] [expr {$track_y + 32}]
    }
}

# Port pin under the end of its lane

proc sampler_pin {name x edge_y direction} {
    set inner [expr {$edge_y + $direction * 380}]
    sampler_rect metal2 [expr {$x - 60}] $edge_y [expr {$x + 60}] $inner
    if {[string match hold_* $name]} {
        sampler_via_stack $x [expr {$edge_y + $direction * 342}]
    } else {
        sampler_via2 $x [expr {$edge_y + $direction * 342}]
    }
    box [expr {$x - 60}] [expr {min($edge_y, $inner)}] [expr {$x + 60}] [expr {max($edge_y, $inner)}]
    label $name c metal2
    port make
}

proc draw_sspd_sampler {} {
    global sampler_risers sampler_segments sampler_axis sampler_pitch_track sampler_pitch_lane \
        sampler_lane_foot

    set sampler_risers {}
    set sampler_segments {}
    snap internal
    load sspd_sampler -force
    drc off

    # lanes on the outer sides, slices between them
    set lane_vss 400
    set lane_vdd [expr {$lane_vss + $sampler_pitch_lane}]
    set lane_vbuf [expr {$lane_vdd + $sampler_pitch_lane}]
    set x_start [expr {$lane_vbuf + 400}]

    # Boot caps drop their top plate outside the devices. The antiphase hold caps, placed over a
    # gap in their row, drop theirs on the axis side, so that their hold track spans only the
    # dummy and the switch and few clock risers cross it. All four hold caps share the lower
    # cap row, main inside and antiphase outside, so that both pairs have their centroid on
    # the axis.
    set boot_width [sampler_cap_width 12]
    set hold_width [sampler_cap_width 8.5]
    set column_boot [expr {$x_start - 200}]
    set column_target [expr {$column_boot + 300 + $boot_width + 300}]

    # rows: antiphase at the bottom, main above it
    set anti_base 700
    set anti [sampler_row anti $anti_base $x_start $column_target]
    set main_probe [sampler_row main 0 $x_start 1e9]
    set slice_end [expr {max([lindex $anti 4], [lindex $main_probe 4])}]
    set axis [expr {$slice_end + 400}]
    set column_hold [lindex $anti 5]
    set hold_inner_left [expr {$axis - 880 - $hold_width}]

    # The hold lanes rise from the middle of the main hold caps' top plates, over 7 um from the
    # clock lanes. Level with a clock lane on the same metal or at 2 um beside it, a hold lane
    # took 0.2 to 1.6 fF more from the clock on its side than from the other one.
    set lane_hold [expr {880 + $hold_width / 2}]
    if {$column_hold + 300 + $hold_width + 600 > $hold_inner_left} {
        error "sampler: hold caps do not fit between the gap and the axis"
    }
    set sampler_axis $axis
    set width [expr {2 * $axis}]

    # antiphase row with every hold cap
    sampler_draw_row anti $anti
    set anti_tracks [expr {[lindex $anti 3] + 92 + 60 + 32}]
    set anti_caps_base [expr {$anti_tracks + 10 * $sampler_pitch_track + 32 + 250}]
    set specs [list \
        [list xanti_boot_p anti_top_p anti_bottom_p 12 [expr {$column_boot + 300}] -1 ""] \
        [list xanti_cap_p anti_hold_p vss 8.5 [expr {$column_hold + 300}] 1 ""] \
        [list xhold_cap_p hold_p vss 8.5 $hold_inner_left 1 [expr {$axis - $lane_hold}]] \
        [list xhold_cap_n hold_n vss 8.5 [expr {$axis + 880}] -1 [expr {$axis + $lane_hold}]] \
        [list xanti_cap_n anti_hold_n vss 8.5 [expr {$width - $column_hold - 300 - $hold_width}] -1 ""] \
        [list xanti_boot_n anti_top_n anti_bottom_n 12 [expr {$width - $column_boot - 300 - $boot_width}] 1 ""]]
    lassign [sampler_caps $specs $anti_caps_base] anti_caps anti_caps_top

    # main row with its boot caps
    set main_base [expr {$anti_caps_top + 400}]
    set main [sampler_row main $main_base $x_start 1e9]
    set anti_risers $sampler_risers
    set sampler_risers {}
    sampler_draw_row main $main
    set main_risers $sampler_risers
    set main_tracks [expr {[lindex $main 3] + 92 + 60 + 32}]
    set main_caps_base [expr {$main_tracks + 10 * $sampler_pitch_track + 32 + 250}]
    set specs [list \
        [list xboot_cap_p boot_top_p boot_bottom_p 12 [expr {$column_boot + 300}] -1 ""] \
        [list xboot_cap_n boot_top_n boot_bottom_n 12 [expr {$width - $column_boot - 300 - $boot_width}] 1 ""]]
    lassign [sampler_caps $specs $main_caps_base] main_caps main_caps_top

    # A vss lane runs on the axis between the two clock lanes, which lie 2.5 um apart, and the
    # hold lanes lie well beyond them on met4, which carries less capacitance to the substrate. trk_n
    # takes the p side's lane, so that the two clocks cross over each other once in the top's
    # channel on their way to the Gm part's pins.
    set height [expr {$main_caps_top + 500}]
    set lane_clock 250
    set lanes [list \
        vss $lane_vss vdd $lane_vdd \
        vss [expr {$width - $lane_vss}] vdd [expr {$width - $lane_vdd}] \
        vbuf_p $lane_vbuf vbuf_n [expr {$width - $lane_vbuf}] \
        trk_n [expr {$axis - $lane_clock}] trk_p [expr {$axis + $lane_clock}] vss $axis \
        hold_p [expr {$axis - $lane_hold}] hold_n [expr {$axis + $lane_hold}]]

    # channels
    foreach {net x} $lanes {
        lappend sampler_segments [list $x 0 $height]
    }
    set sampler_risers $anti_risers
    sampler_connect_row $anti_tracks $anti_caps [lrange $lanes 0 end-4]
    set sampler_risers $main_risers
    sampler_connect_row $main_tracks $main_caps $lanes

    # lanes
    set track_anti [dict create]
    set track_main [dict create]
    foreach net {vbuf_p vbuf_n trk_p trk_n vss} {
        dict set track_anti $net [expr {$anti_tracks + [sampler_track_index $net] * $sampler_pitch_track}]
        dict set track_main $net [expr {$main_tracks + [sampler_track_index $net] * $sampler_pitch_track}]
    }
    set low 342
    set high [expr {$height - 342}]
    foreach {net x y1 y2} [list \
        vss $lane_vss $low $high vdd $lane_vdd $low $high \
        vss [expr {$width - $lane_vss}] $low $high vdd [expr {$width - $lane_vdd}] $low $high \
        vbuf_p $lane_vbuf $low [dict get $track_main vbuf_p] \
        vbuf_n [expr {$width - $lane_vbuf}] $low [dict get $track_main vbuf_n] \
        trk_n [expr {$axis - $lane_clock}] [dict get $track_anti trk_n] $high \
        trk_p [expr {$axis + $lane_clock}] [dict get $track_anti trk_p] $high \
        vss $axis [dict get $track_anti vss] $high \
        hold_p [expr {$axis - $lane_hold}] $sampler_lane_foot(hold_p) [expr {$high - 110}] \
        hold_n [expr {$axis + $lane_hold}] $sampler_lane_foot(hold_n) [expr {$high - 110}]] {
        set layer [expr {[string match hold_* $net] ? "metal4" : "metal3"}]
        sampler_rect $layer [expr {$x - 33}] [expr {$y1 - 33}] [expr {$x + 33}] [expr {$y2 + 33}]
    }

    # guard ring around the whole sampler, inset so that its implant ends on the cell edge
    sampler_ring 25 25 [expr {$width - 25}] [expr {$height - 25}]

    # ports
    foreach {net x} [list vss $lane_vss vdd $lane_vdd vbuf_p $lane_vbuf \
        vbuf_n [expr {$width - $lane_vbuf}] vdd [expr {$width - $lane_vdd}] vss [expr {$width - $lane_vss}]] {
        sampler_pin $net $x 0 1
    }
    foreach {net x} [list vss $lane_vss vdd $lane_vdd hold_p [expr {$axis - $lane_hold}] \
        trk_n [expr {$axis - $lane_clock}] vss $axis trk_p [expr {$axis + $lane_clock}] hold_n [expr {$axis + $lane_hold}] \
        vdd [expr {$width - $lane_vdd}] vss [expr {$width - $lane_vss}]] {
        sampler_pin $net $x $height -1
    }

    # ring to vss through the bottom vss pins
    foreach x [list $lane_vss [expr {$width - $lane_vss}]] {
        sampler_rect metal1 [expr {$x - 29}] 39 [expr {$x + 29}] 200
        sampler_rect locali [expr {$x - 17}] 25 [expr {$x + 17}] 95
        sampler_square mcon $x 62 17
        sampler_via1 $x 160
    }

    # The cell's edge is the ring implant's, 0.125 um outside the paint, so the fixed box
    # gives the top the real edge.
    property FIXED_BBOX [list 0 0 $width $height]
    drc on
    select top cell
    save sspd_sampler
}

# Ptap ring drawn like the generator's: contacts stop short of the corners

proc sampler_ring {x1 y1 x2 y2} {
    sampler_rect psubdiff $x1 $y1 $x2 [expr {$y1 + 34}]
    sampler_rect psubdiff $x1 [expr {$y2 - 34}] $x2 $y2
    sampler_rect psubdiff $x1 $y1 [expr {$x1 + 34}] $y2
    sampler_rect psubdiff [expr {$x2 - 34}] $y1 $x2 $y2
    sampler_rect psubdiffcont [expr {$x1 + 96}] $y1 [expr {$x2 - 96}] [expr {$y1 + 34}]
    sampler_rect psubdiffcont [expr {$x1 + 96}] [expr {$y2 - 34}] [expr {$x2 - 96}] $y2
    sampler_rect psubdiffcont $x1 [expr {$y1 + 96}] [expr {$x1 + 34}] [expr {$y2 - 96}]
    sampler_rect psubdiffcont [expr {$x2 - 34}] [expr {$y1 + 96}] $x2 [expr {$y2 - 96}]
    sampler_rect locali $x1 $y1 $x2 [expr {$y1 + 34}]
    sampler_rect locali $x1 [expr {$y2 - 34}] $x2 $y2
    sampler_rect locali $x1 $y1 [expr {$x1 + 34}] $y2
    sampler_rect locali [expr {$x2 - 34}] $y1 $x2 $y2
}
