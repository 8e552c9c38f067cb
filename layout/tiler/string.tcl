# ------------------------------------------------------------------
# string.tcl  Resistor units in one row, joined in series
# ------------------------------------------------------------------

namespace eval tiler {}

# ------------------------------------------------------------------
# Chain plan
# ------------------------------------------------------------------

# Each group's units are joined from left to right. The first strap is
# on the low heads and the straps alternate, so the chain enters its
# first unit at the high head. Returns the straps as {group from to side
# kind}, with kind short (neighbours) or jump, and each group's two ends
# as {column side}, first end first.
proc tiler::string_plan {row groups} {
    set straps {}
    set ends [dict create]
    foreach group $groups {
        set columns [lsearch -all -exact $row $group]
        if {[llength $columns] == 0} {
            error "tiler: group '$group' is not in the string"
        }
        set count [llength $columns]
        for {set index 0} {$index < $count - 1} {incr index} {
            set from [lindex $columns $index]
            set to   [lindex $columns $index+1]
            set side [expr {$index % 2 ? "high" : "low"}]
            set kind [expr {$to == $from + 1 ? "short" : "jump"}]
            lappend straps [list $group $from $to $side $kind]
        }
        set last_side [expr {($count - 1) % 2 ? "high" : "low"}]
        dict set ends $group [list [list [lindex $columns 0] high] [list [lindex $columns end] $last_side]]
    }
    return [list $straps $ends]
}

# Gives each metal2 segment of one side a track. Segments are
# {net x1 x2 ...}, with x1 and x2 at their painted ends. Segments of one
# net may share a track.
proc tiler::string_tracks {segments tracks space} {
    set placed {}
    set last_x2 [lrepeat [llength $tracks] -1e9]
    set last_net [lrepeat [llength $tracks] ""]
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment net x1 x2
        set chosen -1
        for {set track 0} {$track < [llength $tracks]} {incr track} {
            if {[lindex $last_net $track] eq $net || $x1 >= [lindex $last_x2 $track] + $space - 1e-6} {
                set chosen $track
                break
            }
        }
        if {$chosen < 0} {
            error "more segments overlap than the leaf has tracks ([llength $tracks])"
        }
        lset last_x2 $chosen [expr {max($x2, [lindex $last_x2 $chosen])}]
        lset last_net $chosen $net
        lappend placed [linsert $segment end [lindex $tracks $chosen]]
    }
    return $placed
}

# ------------------------------------------------------------------
# String of units
# ------------------------------------------------------------------

# The pattern is one row of tokens with D for a dummy. Each leaf has two
# pins {terminal xc y1 y2} and the tracks of each. Ends gives each group
# its first and last net, and both heads of every dummy go to the tie
# net. Short straps are metal1 between neighbouring pins. Jumps over
# other units, and the buses to the metal3 risers right of the row, are
# metal2 on the heads' tracks. Returns the extent with each net's riser,
# the straps and the ends.
proc tiler::string_row {pattern leaves ends tie {origin {0 0}}} {
    set rows [tiler::parse $pattern]
    if {[llength $rows] != 1} {
        error "tiler: a string is one row of tokens (got [llength $rows] rows)"
    }
    set row [lindex $rows 0]
    set groups [dict keys $ends]
    if {"D" in $groups} {
        error "tiler: D is the dummy token and cannot be a group"
    }
    foreach token $row {
        if {$token ne "D" && $token ni $groups} {
            error "tiler: token '$token' is neither a group nor D"
        }
        if {![dict exists $leaves $token]} {
            error "tiler: token '$token' has no leaf"
        }
    }
    dict for {group nets} $ends {
        if {[llength $nets] != 2} {
            error "tiler: group '$group' needs two end nets (got '$nets')"
        }
    }
    tiler::check_centroid $rows $groups
    lassign [tiler::origin $origin] origin_x origin_y

    # one leaf pitch, two heads
    set first [dict get $leaves [lindex $row 0]]
    foreach key {name width height pins tracks} {
        foreach token [lsort -unique $row] {
            if {![dict exists [dict get $leaves $token] $key]} {
                error "tiler: token '$token' has no leaf description ($key missing)"
            }
        }
    }
    set width  [dict get $first width]
    set height [dict get $first height]
    foreach token [lsort -unique $row] {
        set leaf [dict get $leaves $token]
        if {[dict get $leaf width] != $width || [dict get $leaf height] != $height} {
            error "tiler: leaf [dict get $leaf name] is not on the string's pitch"
        }
        if {[llength [dict get $leaf pins]] != 2} {
            error "tiler: leaf [dict get $leaf name] has [llength [dict get $leaf pins]] pins, not two heads"
        }
    }
    set pins [lsort -real -index 2 [dict get $first pins]]
    set heads [dict create]
    foreach side {low high} pin $pins {
        lassign $pin terminal xc y1 y2
        dict set heads $side [list xc $xc tracks [lmap track [dict get $first tracks $terminal] {expr {$origin_y + $track}}]]
    }

    lassign [tiler::string_plan $row $groups] straps chain_ends

    set r $::rules
    set bus_width   [dict get $r bus_width]
    set via1        [dict get $r via1]
    set via2        [dict get $r via2]
    set space       [dict get $r m2_space]
    set end         [expr {$via1 / 2 + [dict get $r via_end]}]
    set total_width [expr {[llength $row] * $width}]

    # nets on risers: the tie net, then the ends from the left
    set nets {}
    if {"D" in $row} {
        lappend nets $tie
    }
    set end_places {}
    dict for {group places} $chain_ends {
        foreach place $places net [dict get $ends $group] {
            lappend end_places [list {*}$place $net]
        }
    }
    foreach place [lsort -integer -index 0 $end_places] {
        if {[lindex $place 2] ni $nets} {
            lappend nets [lindex $place 2]
        }
    }
    set risers [tiler::riser_spans $nets [expr {$origin_x + $total_width}]]

    # metal2 segments per side: jumps, chain ends and dummy heads
    set pin_x [dict create]
    foreach side {low high} {
        dict set pin_x $side [expr {$origin_x + [dict get $heads $side xc]}]
    }
    set segments [dict create low {} high {}]
    foreach strap $straps {
        lassign $strap group from to side kind
        if {$kind eq "jump"} {
            set xc [dict get $pin_x $side]
            set x1 [expr {$from * $width + $xc}]
            set x2 [expr {$to * $width + $xc}]
            dict lappend segments $side [list $group:$from [expr {$x1 - $end}] [expr {$x2 + $end}] \
                                             [list $x1 $x2] {}]
        }
    }
    set bus_pins [dict create]
    foreach place $end_places {
        lassign $place column side net
        dict lappend bus_pins $side,$net [expr {$column * $width + [dict get $pin_x $side]}]
    }
    foreach column [lsearch -all -exact $row D] {
        foreach side {low high} {
            dict lappend bus_pins $side,$tie [expr {$column * $width + [dict get $pin_x $side]}]
        }
    }
    dict for {key crossings} $bus_pins {
        lassign [split $key ,] side net
        set x1 [expr {[tcl::mathfunc::min {*}$crossings] - $end}]
        set x2 [lindex [dict get $risers $net] 1]
        dict lappend segments $side [list $net $x1 $x2 $crossings $net]
    }

    # instances
    set column 0
    foreach token $row {
        tiler::place [dict get $leaves $token] [expr {$origin_x + $column * $width}] $origin_y [format "%s_c%d" $token $column]
        incr column
    }

    # metal1 straps between neighbours, on each side's first track
    foreach strap $straps {
        lassign $strap group from to side kind
        if {$kind ne "short"} {
            continue
        }
        set xc [dict get $pin_x $side]
        set yc [lindex [dict get $heads $side tracks] 0]
        tiler::route $group strap m1 [expr {$from * $width + $xc - $bus_width / 2}] [expr {$yc - $bus_width / 2}] \
            [expr {$to * $width + $xc + $bus_width / 2}] [expr {$yc + $bus_width / 2}]
    }

    # metal2 segments on tracks, via1 to their pins, via2 to their risers
    set buses [dict create]
    foreach side {low high} {
        set tracks [dict get $heads $side tracks]
        if {[catch {tiler::string_tracks [dict get $segments $side] $tracks $space} placed]} {
            error "tiler: the string's $side heads: $placed"
        }
        foreach segment $placed {
            lassign $segment net x1 x2 crossings riser_net yc
            set net [lindex [split $net :] 0]
            tiler::route $net bus m2 $x1 [expr {$yc - $bus_width / 2}] $x2 [expr {$yc + $bus_width / 2}]
            foreach xc $crossings {
                tiler::route $net bus via1 [expr {$xc - $via1 / 2}] [expr {$yc - $via1 / 2}] \
                    [expr {$xc + $via1 / 2}] [expr {$yc + $via1 / 2}]
            }
            if {$riser_net ne ""} {
                dict lappend buses $riser_net $yc
                lassign [dict get $risers $riser_net] riser_x1 riser_x2
                set riser_xc [expr {($riser_x1 + $riser_x2) / 2}]
                tiler::route $net riser via2 [expr {$riser_xc - $via2 / 2}] [expr {$yc - $via2 / 2}] \
                    [expr {$riser_xc + $via2 / 2}] [expr {$yc + $via2 / 2}]
            }
        }
    }

    # risers over the whole row height
    set top   [expr {$origin_y + $height}]
    set right [tiler::draw_risers $risers [expr {$origin_x + $total_width}] $origin_y $top]
    return [dict create x1 $origin_x y1 $origin_y x2 $right y2 $top risers $risers buses $buses \
                well psub well_box [list $origin_x $origin_y [expr {$origin_x + $total_width}] $top] \
                straps $straps ends $chain_ends]
}
