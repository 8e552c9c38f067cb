# ------------------------------------------------------------------
# join.tcl  Several arrays in one cell, joined on trunks
# ------------------------------------------------------------------

namespace eval tiler {}

# ------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------

# Well of one part: an array or string gives its own, a p-tap ring is
# substrate and an n-well ring is n-well. Returns {kind box}.
proc tiler::part_well {part} {
    if {[dict exists $part well]} {
        return [list [dict get $part well] [dict get $part well_box]]
    }
    if {[dict exists $part kind]} {
        set box [list [dict get $part x1] [dict get $part y1] [dict get $part x2] [dict get $part y2]]
        return [list [expr {[dict get $part kind] eq "ptap" ? "psub" : "nwell"}] $box]
    }
    return {none {}}
}

# Refuses two n-wells closer than the kit's n-well spacing, and an n-well
# closer to a substrate part than the kit's n-well to n+ diffusion
# spacing. Parts are named by their place in the list, from 1.
proc tiler::check_wells {parts} {
    set nwell_space [dict get $::rules nwell_space]
    set ndiff_space [dict get $::rules nwell_ndiff_space]
    set count [llength $parts]
    for {set first 0} {$first < $count} {incr first} {
        lassign [tiler::part_well [lindex $parts $first]] kind_a box_a
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [tiler::part_well [lindex $parts $second]] kind_b box_b
            set kinds [lsort [list $kind_a $kind_b]]
            if {$kinds eq {nwell nwell}} {
                set space $nwell_space
                set what "n-well to n-well"
            } elseif {$kinds eq {nwell psub}} {
                set space $ndiff_space
                set what "n-well to substrate"
            } else {
                continue
            }
            set gap [tiler::gap $box_a $box_b]
            set overlap [expr {[lindex $box_a 0] < [lindex $box_b 2] && [lindex $box_b 0] < [lindex $box_a 2]
                               && [lindex $box_a 1] < [lindex $box_b 3] && [lindex $box_b 1] < [lindex $box_a 3]}]
            if {$overlap || $gap < $space - 1e-6} {
                error [format "tiler: parts %d and %d are %.3f um apart, under the kit's %s spacing of %s um" \
                           [expr {$first + 1}] [expr {$second + 1}] [expr {$overlap ? 0.0 : $gap}] $what $space]
            }
        }
    }
}

# ------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------

# Joins the nets that two or more parts name alike. The parts are
# stacked, so no two that carry risers share a height, and the trunks,
# one vertical metal3 per joined net, stand right of every part. Each
# part reaches a trunk on its first bus of that net, drawn on in metal2
# past its risers. Nets named in order get a trunk even on one part, for
# a plate to reach, and stand after the others, the last rightmost.
# Returns the trunks (net -> {x1 x2 y1 y2}) and the right edge.
proc tiler::trunks {parts {order {}}} {
    tiler::check_wells $parts

    # parts with risers, bottom first
    set routed {}
    set index 0
    foreach part $parts {
        incr index
        if {[dict exists $part risers] && [dict size [dict get $part risers]] > 0} {
            if {![dict exists $part buses]} {
                error "tiler: part $index has risers and no buses"
            }
            lappend routed [list [dict get $part y1] $index $part]
        }
    }
    set routed [lmap entry [lsort -real -index 0 $routed] {lrange $entry 1 2}]
    foreach lower [lrange $routed 0 end-1] upper [lrange $routed 1 end] {
        lassign $lower low_index low
        lassign $upper high_index high
        if {[dict get $high y1] < [dict get $low y2] - 1e-6} {
            error "tiler: parts $low_index and $high_index share a height, so a bus drawn on to a trunk would cross one"
        }
    }

    # nets held by two or more parts
    set holders [dict create]
    foreach entry $routed {
        lassign $entry index part
        foreach net [dict keys [dict get $part risers]] {
            dict lappend holders $net $index
        }
    }
    set nets {}
    foreach net $order {
        if {![dict exists $holders $net]} {
            error "tiler: net $net of the trunk order is on no part"
        }
    }
    dict for {net places} $holders {
        if {[llength $places] > 1 && $net ni $order} {
            lappend nets $net
        }
    }
    set nets [concat $nets $order]

    # trunk column right of every part
    set left -1e9
    foreach part $parts {
        set left [expr {max($left, [dict get $part x2])}]
    }
    set spans [tiler::riser_spans $nets $left]

    set r $::rules
    set bus_width [dict get $r bus_width]
    set via2 [dict get $r via2]
    set end  [expr {$via2 / 2 + [dict get $r via2_m3_end]}]
    set trunks [dict create]
    foreach net $nets {
        lassign [dict get $spans $net] trunk_x1 trunk_x2
        set trunk_xc [expr {($trunk_x1 + $trunk_x2) / 2}]
        set ys {}
        foreach entry $routed {
            lassign $entry index part
            if {![dict exists $part risers $net]} {
                continue
            }
            if {![dict exists $part buses $net]} {
                error "tiler: part $index has a riser of net $net and no bus to it"
            }
            set yc [lindex [dict get $part buses $net] 0]
            set riser_x1 [lindex [dict get $part risers $net] 0]
            tiler::route $net trunk m2 $riser_x1 [expr {$yc - $bus_width / 2}] $trunk_x2 [expr {$yc + $bus_width / 2}]
            tiler::route $net trunk via2 [expr {$trunk_xc - $via2 / 2}] [expr {$yc - $via2 / 2}] \
                [expr {$trunk_xc + $via2 / 2}] [expr {$yc + $via2 / 2}]
            lappend ys $yc
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $end}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $end}]

        # a trunk on one bus would stay under the metal3 minimum area
        set short [expr {[dict get $r m3_min_area] / ($trunk_x2 - $trunk_x1) - ($y2 - $y1)}]
        if {$short > 0} {
            set y2 [expr {$y2 + $short + [dict get $r grid]}]
        }
        tiler::route $net trunk m3 $trunk_x1 $y1 $trunk_x2 $y2
        dict set trunks $net [list $trunk_x1 $trunk_x2 $y1 $y2]
    }
    set right [expr {[llength $nets] ? [lindex [dict get $spans [lindex $nets end]] 1] + 0.4 : $left}]
    return [dict create trunks $trunks x2 $right]
}

# Port label on a trunk, at its top.
proc tiler::port_trunk {join net} {
    if {![dict exists $join trunks $net]} {
        error "tiler: net $net has no trunk"
    }
    lassign [dict get $join trunks $net] x1 x2 y1 y2
    draw::label $net m3 $x1 [expr {$y2 - 0.4}] $x2 $y2 $net
}

# Joins a trunk to the plate of a blocked leaf whose box starts right of
# it, at height y. A metal3 plate is reached in metal3, a metal4 plate
# through a via3 on the trunk and a metal4 strap. The trunk is drawn on
# to y where it ends short.
proc tiler::plate_tie {join net layer box y} {
    if {![dict exists $join trunks $net]} {
        error "tiler: net $net has no trunk"
    }
    lassign [dict get $join trunks $net] x1 x2 y1 y2
    lassign $box plate_x1 plate_y1 plate_x2 plate_y2
    set half [expr {[dict get $::rules via2] / 2 + [dict get $::rules via2_m3_end]}]
    if {$y - $half < $plate_y1 || $y + $half > $plate_y2} {
        error "tiler: height $y of net $net is off the plate's side ($plate_y1 to $plate_y2)"
    }
    if {$plate_x1 <= $x2} {
        error "tiler: the plate of net $net starts at $plate_x1, not right of its trunk ($x2)"
    }
    if {$y - $half < $y1} {
        tiler::route $net trunk m3 $x1 [expr {$y - $half}] $x2 $y2
    } elseif {$y + $half > $y2} {
        tiler::route $net trunk m3 $x1 $y1 $x2 [expr {$y + $half}]
    }
    switch -- $layer {
        m3 {
            tiler::route $net plate m3 $x1 [expr {$y - $half}] $plate_x1 [expr {$y + $half}]
        }
        m4 {
            set via3 [dict get $::rules via3]
            set xc [expr {($x1 + $x2) / 2}]
            tiler::route $net plate via3 [expr {$xc - $via3 / 2}] [expr {$y - $via3 / 2}] \
                [expr {$xc + $via3 / 2}] [expr {$y + $via3 / 2}]
            tiler::route $net plate m4 [expr {$xc - $half}] [expr {$y - $half}] $plate_x1 [expr {$y + $half}]
        }
        default {
            error "tiler: a plate lies on m3 or m4 (got '$layer')"
        }
    }
}
