# Top of the drawn detector. The bias part sits above the Gm part, which sits above the
# sampler, and the parts are joined in the two channels between them. A signal crosses a channel
# as a met2 drop from each pin, a via2 and a met3 track, and vdd and vss cross each channel on
# wide met3 straps. Ports that leave the block do so on its edges.

set sspd_folder [file dirname [file normalize [info script]]]
foreach part {sampler gm bias} {
    source [file join $sspd_folder sspd_$part.tcl]
}

# part bounding boxes in Magic and their lower-left places, um
# The routes below are written against these, so the script stops if a part has changed.
array set sspd_part {
    sampler {{0.125 0 110.215 59.36} {0 0}}
    gm {{0 0 37.7 47.91} {36.32 69.16}}
    bias {{0 0 58.47 44.185} {27.62 129.07}}
}
set sspd_width 110.34

set sspd_track_width 0.6
set sspd_strap_width 2.0

set sspd_ports {vbuf_p vbuf_n trk_p trk_n pump_en pol gear sweep preset vpreset hold_p hold_n
    vctrl vc1 ibias vdd vss}

# Magic reads a bare box value in the current snap units, so every value carries its unit.
proc sspd_box {x0 y0 x1 y1} {
    box {*}[lmap value [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] {format %.3fum $value}]
}

proc sspd_paint {layer x0 y0 x1 y1} {
    sspd_box $x0 $y0 $x1 $y1
    paint $layer
}

proc sspd_port {net layer x0 y0 x1 y1} {
    global sspd_ports
    sspd_paint $layer $x0 $y0 $x1 $y1
    label $net FreeSans 0.4um 0 0 0 c $layer
    port make [expr {[lsearch -exact $sspd_ports $net] + 1}]
}

# absolute x and edge height of a part's pin, given as its x in the part
proc sspd_pin {part edge x} {
    global sspd_part
    lassign $sspd_part($part) bounds place
    set y [expr {[lindex $place 1] + ($edge eq "top" ? [lindex $bounds 3] : [lindex $bounds 1])}]
    return [list [expr {[lindex $place 0] + $x}] $y]
}

# met2 from a pin's edge out to height y, overlapping the pin by 0.3 um
proc sspd_drop {part edge x y} {
    lassign [sspd_pin $part $edge $x] x y_pin
    set into [expr {$edge eq "top" ? -0.3 : 0.3}]
    sspd_paint met2 [expr {$x - 0.3}] [expr {$y_pin + $into}] [expr {$x + 0.3}] $y
    return $x
}

# A met3 track at height y with a drop and a via2 to each pin. It ends at its outermost drops,
# or runs on to the block's left or right edge and carries the net's port there.
proc sspd_track {net y width drops {edge ""}} {
    global sspd_width
    set half [expr {$width / 2.0}]
    set xs {}
    foreach drop $drops {
        set x [sspd_drop {*}$drop $y]
        lappend xs $x
        sspd_paint met2 [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
        sspd_paint via2 [expr {$x - 0.2}] [expr {$y - $half + 0.1}] [expr {$x + 0.2}] [expr {$y + $half - 0.1}]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$edge eq "left"} {
        set left 0
    } elseif {$edge eq "right"} {
        set right $sspd_width
    }
    sspd_paint met3 $left [expr {$y - $half}] $right [expr {$y + $half}]
    if {$edge eq "left"} {
        sspd_port $net met3 0 [expr {$y - $half}] 0.6 [expr {$y + $half}]
    } elseif {$edge eq "right"} {
        sspd_port $net met3 [expr {$sspd_width - 0.6}] [expr {$y - $half}] $sspd_width [expr {$y + $half}]
    }
}

# a straight met2 line between two pins that face each other across a channel
proc sspd_straight {lower upper} {
    lassign [sspd_pin {*}$lower] x_lower y_lower
    lassign [sspd_pin {*}$upper] x_upper y_upper
    if {abs($x_lower - $x_upper) > 0.001} {
        error "pins $lower and $upper do not line up"
    }
    sspd_drop {*}$lower $y_upper
    sspd_drop {*}$upper $y_lower
}

# a port on a part's pin at the block's outer edge
proc sspd_edge_port {net part edge x} {
    lassign [sspd_pin $part $edge $x] x y
    set into [expr {$edge eq "top" ? -0.6 : 0.6}]
    sspd_port $net met2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + $into}]
}

# parts
draw_sspd_sampler
draw_sspd_gm
draw_sspd_bias

load sspd
foreach part {sampler gm bias} {
    lassign $sspd_part($part) bounds place
    load sspd_$part
    select top cell
    set drawn [lmap value [box values] {expr {$value * 0.005}}]
    foreach value $drawn expected $bounds {
        if {abs($value - $expected) > 0.001} {
            error "sspd_$part spans $drawn um, but the top is routed for $bounds"
        }
    }
    load sspd
    sspd_box {*}$place {*}$place
    getcell sspd_$part
    identify $part
}
select clear

# sampler to Gm
# The holds share the lowest track, one to each side, and the vss strap shields them from the
# track nets above.
sspd_track hold_p 60.66 $sspd_track_width {{sampler top 53.97} {gm bottom 1.8}} left
sspd_track hold_n 60.66 $sspd_track_width {{sampler top 56.37} {gm bottom 35.9}} right
sspd_track vss 62.46 $sspd_strap_width {
    {sampler top 2.0} {sampler top 108.34} {gm bottom 5.4}
} left
sspd_track trk_n 64.26 $sspd_track_width {{sampler top 55.57} {gm bottom 29.5}} left
sspd_track trk_p 65.36 $sspd_track_width {{sampler top 54.77} {gm bottom 28.7}} left
sspd_track vdd 67.16 $sspd_strap_width {
    {sampler top 2.8} {sampler top 107.54} {gm bottom 6.2}
} left

# Gm to bias
sspd_track pol 118.37 $sspd_track_width {{gm top 7.8}} left
sspd_track pump_en 119.47 $sspd_track_width {{gm top 8.6}} left
sspd_track gear 120.57 $sspd_track_width {{gm top 30.3}} right
sspd_track vss 122.37 $sspd_strap_width {{gm top 5.4} {bias bottom 2.5}}
sspd_track vdd 124.87 $sspd_strap_width {{gm top 6.2} {bias bottom 3.7}}
sspd_track replica 126.67 $sspd_track_width {{gm top 31.1} {bias bottom 22.9}}
sspd_track vctrl 127.77 $sspd_track_width {{gm top 32.3} {bias bottom 21.7}} right

# tail_bias, lined up across the channel
sspd_straight {gm top 7.0} {bias bottom 15.7}

# ports on the outer edges
sspd_edge_port vbuf_p sampler bottom 3.6
sspd_edge_port vbuf_n sampler bottom 106.74
sspd_edge_port ibias bias top 4.9
sspd_edge_port sweep bias top 6.1
sspd_edge_port preset bias top 7.3
sspd_edge_port vpreset bias top 8.5
sspd_edge_port vc1 bias top 9.7

select top cell
save sspd
