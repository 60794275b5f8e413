# Top of the drawn detector. The Gm part sits above the sampler's hold and track pins, and the
# bias part stands beside it upside down, so that its vctrl, replica and tail_bias pins face the
# Gm part's across one channel along the top. The sampler joins the Gm part in the channel
# below. A signal crosses a channel as a met2 drop from each pin, a via2 and a met3 track, and
# vdd and vss reach every part on wide met3 straps. Only vdd and vss run to the block's edge,
# and every other port is labelled where its net meets a part, so that no net carries a track
# out to an edge.

set sspd_folder [file dirname [file normalize [info script]]]
foreach part {sampler gm bias} {
    source [file join $sspd_folder sspd_$part.tcl]
}

# part bounding boxes in Magic, lower-left places and orientation, um
# The routes below are written against these, so the script stops if a part has changed.
# Pins of the flipped bias part are named by the edge they face once placed.
array set sspd_part {
    sampler {{0.125 0 110.215 59.36} {0 0} upright}
    gm {{0 0 37.7 47.91} {26.07 69.16} upright}
    bias {{0 0 58.47 44.185} {64.77 74.66} upsidedown}
}
set sspd_width 123.24
set sspd_height 122.65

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
# or runs on to the block's left or right edge and carries the net's port there. With edge
# "port" it carries the port over its first drop instead.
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
    } elseif {$edge eq "port"} {
        set x [lindex $xs 0]
        sspd_port $net met3 [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
    }
}

# a port on a part's pin, on met2 just inside the part
proc sspd_edge_port {net part edge x} {
    lassign [sspd_pin $part $edge $x] x y
    set into [expr {$edge eq "top" ? -0.6 : 0.6}]
    sspd_port $net met2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + $into}]
}

# a port at the block's top edge, on a met2 line up from a part's top pin
proc sspd_top_port {net part x} {
    global sspd_height
    lassign [sspd_pin $part top $x] x y
    sspd_paint met2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $sspd_height
    sspd_port $net met2 [expr {$x - 0.3}] [expr {$sspd_height - 0.6}] [expr {$x + 0.3}] $sspd_height
}

# parts
draw_sspd_sampler
draw_sspd_gm
draw_sspd_bias

load sspd
foreach part {sampler gm bias} {
    lassign $sspd_part($part) bounds place orientation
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
    if {$orientation eq "upsidedown"} {
        upsidedown
    }
    set placed [lmap value [box values] {expr {$value * 0.005}}]
    foreach value $placed bound $bounds corner [list {*}$place {*}$place] {
        if {abs($value - $corner - $bound) > 0.001} {
            error "sspd_$part landed at $placed um"
        }
    }
}
select clear

# sampler to Gm
# The holds share the lowest track, one to each side, and the vss strap shields them from the
# clocks. The sampler's clock pins lie 2.5 um apart about its vss pin, trk_n on the left, and
# the Gm part's lie 0.8 um apart the other way round, so the two clock tracks cross once just
# under the Gm part. Each net's port sits on its track where it meets the other part.
sspd_track hold_p 60.66 $sspd_track_width {{sampler top 45.59} {gm bottom 1.8}} port
sspd_track hold_n 60.66 $sspd_track_width {{sampler top 64.75} {gm bottom 35.9}} port
sspd_track vss 62.46 $sspd_strap_width {
    {sampler top 2.0} {sampler top 55.17} {sampler top 108.34} {gm bottom 5.4} {bias bottom 2.5}
} left
sspd_track vdd 64.86 $sspd_strap_width {
    {sampler top 2.8} {sampler top 107.54} {gm bottom 6.2} {bias bottom 3.7}
} left
sspd_track trk_p 66.96 $sspd_track_width {{sampler top 56.42} {gm bottom 28.7}} port
sspd_track trk_n 68.06 $sspd_track_width {{sampler top 53.92} {gm bottom 29.5}} port

# bias inputs on their pins
foreach {net x} {ibias 4.9 sweep 6.1 preset 7.3 vpreset 8.5 vc1 9.7} {
    sspd_edge_port $net bias bottom $x
}

# Gm to bias
# replica's pins lie outside vctrl's on both parts, so replica takes the outer track.
sspd_track tail_bias 120.15 $sspd_track_width {{gm top 7.0} {bias top 15.7}}
sspd_track vctrl 121.25 $sspd_track_width {{gm top 32.3} {bias top 21.7}} port
sspd_track replica 122.35 $sspd_track_width {{gm top 31.1} {bias top 22.9}}

# ports on the outer edges
sspd_edge_port vbuf_p sampler bottom 3.6
sspd_edge_port vbuf_n sampler bottom 106.74
sspd_top_port pol gm 7.8
sspd_top_port pump_en gm 8.6
sspd_top_port gear gm 30.3

select top cell
save sspd
