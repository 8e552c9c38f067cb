# ------------------------------------------------------------------
# tiler.tcl  Leaf placement, straps, rings and isolated wells
# ------------------------------------------------------------------

namespace eval tiler {}

# ------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------

# A pattern is a list of rows, each a list of tokens. D is a dummy.
proc tiler::parse {pattern} {
    set rows {}
    foreach row [split [string trim $pattern] "\n"] {
        set row [string trim $row]
        if {$row eq ""} {
            continue
        }
        if {[catch {llength $row}]} {
            error "tiler: row '$row' is not a list of tokens"
        }
        foreach token $row {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $token]} {
                error "tiler: token '$token' in row '$row' is not a name"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "tiler: the pattern is empty"
    }
    set columns [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $columns} {
            error "tiler: rows differ in length ([llength $row] against $columns tokens)"
        }
    }
    return $rows
}

# Centroid of each token, in units of the leaf pitch.
proc tiler::centroids {rows} {
    set sums [dict create]
    set row_index 0
    foreach row $rows {
        set column 0
        foreach token $row {
            dict update sums $token entry {
                lassign [expr {[info exists entry] ? $entry : {0 0 0}}] count x y
                set entry [list [incr count] [expr {$x + $column}] [expr {$y + $row_index}]]
            }
            incr column
        }
        incr row_index
    }
    set centroids [dict create]
    dict for {token entry} $sums {
        lassign $entry count x y
        dict set centroids $token [list [expr {double($x) / $count}] [expr {double($y) / $count}] $count]
    }
    return $centroids
}

# Refuses groups whose centroids differ by more than a hundredth of a pitch.
proc tiler::check_centroid {rows groups} {
    set centroids [tiler::centroids $rows]
    set reference {}
    foreach group $groups {
        if {![dict exists $centroids $group]} {
            error "tiler: common-centroid group '$group' is not in the pattern"
        }
        lassign [dict get $centroids $group] x y
        if {$reference eq ""} {
            set reference [list $group $x $y]
            continue
        }
        lassign $reference first x0 y0
        if {abs($x - $x0) > 0.01 || abs($y - $y0) > 0.01} {
            error [format "tiler: groups %s (%.2f, %.2f) and %s (%.2f, %.2f) do not share a centroid" \
                       $first $x0 $y0 $group $x $y]
        }
    }
    return $centroids
}

# ------------------------------------------------------------------
# Placement and routes on blocked layers
# ------------------------------------------------------------------

# metal layers that each drawn route layer occupies
set ::tiler::occupies [dict create \
    m1   m1 \
    m2   m2 \
    m3   m3 \
    m4   m4 \
    via1 {m1 m2} \
    via2 {m2 m3} \
    via3 {m3 m4}]
set ::tiler::blocked {}
set ::tiler::routes  {}

# Gap between two boxes, the larger of the x and y gaps, so that a
# corner-to-corner approach counts as closer than it is.
proc tiler::gap {first second} {
    lassign $first  ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {max($dx, $dy)}]
}

# Refuses a route closer to a blocked leaf than the MiM metal spacing,
# unless the route is the net of the leaf's plate on that layer and
# touches the leaf, so that it joins the plate. The kit counts a wire of
# the plate's own net that runs beside the cap as unrelated metal (capm.11).
proc tiler::check_blocked {route leaf} {
    lassign $route net kind layer route_box
    lassign $leaf name instance layers leaf_box plates
    set space [dict get $::rules mim_metal_space]
    set gap [tiler::gap $route_box $leaf_box]
    if {[dict exists $plates $layer] && [dict get $plates $layer] eq $net && $gap < 1e-6} {
        return
    }
    if {$layer in $layers && $gap < $space - 1e-6} {
        error [format "tiler: %s of net %s on %s comes within %s um of leaf %s (%s), which blocks %s" \
                   $kind $net $layer $space $name $instance [join $layers " and "]]
    }
}

# Places a leaf at (x, y) and records its box if it blocks layers.
# Plates name the net of each blocked layer, which may reach the leaf.
proc tiler::place {leaf x y instance {plates {}}} {
    if {[dict exists $leaf blocked] && [llength [dict get $leaf blocked]] > 0} {
        dict for {layer net} $plates {
            if {$layer ni [dict get $leaf blocked]} {
                error "tiler: leaf [dict get $leaf name] ($instance) has no plate on $layer"
            }
        }
        set leaf_box [list [draw::snap $x] [draw::snap $y] \
                          [draw::snap [expr {$x + [dict get $leaf width]}]] \
                          [draw::snap [expr {$y + [dict get $leaf height]}]]]
        set entry [list [dict get $leaf name] $instance [dict get $leaf blocked] $leaf_box $plates]
        foreach route $::tiler::routes {
            tiler::check_blocked $route $entry
        }
        lappend ::tiler::blocked $entry
    }
    box ${x}um ${y}um ${x}um ${y}um
    getcell [dict get $leaf name]
    identify $instance
}

# Draws one rectangle of a bus, riser or tie and records it.
proc tiler::route {net kind layer x1 y1 x2 y2} {
    set route_box [list [draw::snap $x1] [draw::snap $y1] [draw::snap $x2] [draw::snap $y2]]
    foreach metal [dict get $::tiler::occupies $layer] {
        set route [list $net $kind $metal $route_box]
        foreach leaf $::tiler::blocked {
            tiler::check_blocked $route $leaf
        }
        lappend ::tiler::routes $route
    }
    draw::rect $layer $x1 $y1 $x2 $y2
}

# Metal3 risers right of x = left, one per net in order: net -> {x1 x2}
proc tiler::riser_spans {nets left} {
    set width [dict get $::rules riser_width]
    set pitch [expr {$width + [dict get $::rules m3_space] + 0.1}]
    set risers [dict create]
    set index 0
    foreach net $nets {
        set x1 [expr {$left + 0.4 + $index * $pitch}]
        dict set risers $net [list $x1 [expr {$x1 + $width}]]
        incr index
    }
    return $risers
}

# Draws the risers from y1 to y2 and returns the right edge past the
# last one, or left when there is none
proc tiler::draw_risers {risers left y1 y2} {
    set right $left
    dict for {net span} $risers {
        lassign $span x1 x2
        tiler::route $net riser m3 $x1 $y1 $x2 $y2
        set right [expr {$x2 + 0.4}]
    }
    return $right
}

# ------------------------------------------------------------------
# Array of leaves with metal2 buses and metal3 risers
# ------------------------------------------------------------------

proc tiler::origin {origin} {
    if {[llength $origin] != 2 || ![string is double -strict [lindex $origin 0]]
        || ![string is double -strict [lindex $origin 1]]} {
        error "tiler: origin must be two numbers in um (got '$origin')"
    }
    return $origin
}

# tokens: token -> {leaf-description {terminal net ...}}
# origin: lower-left corner of the array in um
# Returns the array's extent and, for each net, its riser. Leaves
# without pins get neither buses nor risers.
proc tiler::array {pattern tokens {groups {}} {origin {0 0}}} {
    set rows [tiler::parse $pattern]
    if {[llength $groups] > 0} {
        tiler::check_centroid $rows $groups
    }
    foreach row $rows {
        foreach token $row {
            if {![dict exists $tokens $token]} {
                error "tiler: token '$token' has no leaf"
            }
        }
    }
    lassign [tiler::origin $origin] origin_x origin_y

    # one leaf size for the whole array
    dict for {token entry} $tokens {
        foreach key {name width height pins tracks} {
            if {![dict exists [lindex $entry 0] $key]} {
                error "tiler: token '$token' has no leaf description ($key missing)"
            }
        }
    }
    set first  [lindex [dict get $tokens [lindex $rows 0 0]] 0]
    set width  [dict get $first width]
    set height [dict get $first height]
    dict for {token entry} $tokens {
        lassign $entry leaf nets
        if {[dict get $leaf width] != $width || [dict get $leaf height] != $height} {
            error "tiler: leaf [dict get $leaf name] is not on the array's pitch"
        }
        foreach pin [dict get $leaf pins] {
            if {![dict exists $nets [lindex $pin 0]]} {
                error "tiler: token '$token' gives no net to terminal [lindex $pin 0]"
            }
        }
    }

    set r $::rules
    set bus_width   [dict get $r bus_width]
    set via1        [dict get $r via1]
    set via2        [dict get $r via2]
    set row_count   [llength $rows]
    set total_width [expr {[llength [lindex $rows 0]] * $width}]
    set top         [expr {$origin_y + $row_count * $height}]

    # nets in order of first use, each with a riser right of the array
    set nets {}
    foreach row $rows {
        foreach token $row {
            lassign [dict get $tokens $token] leaf map
            foreach pin [dict get $leaf pins] {
                set net [dict get $map [lindex $pin 0]]
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    set risers [tiler::riser_spans $nets [expr {$origin_x + $total_width}]]

    # instances, rows from the top down
    set crossings [dict create]
    set buses [dict create]
    set row_index 0
    foreach row $rows {
        set y0 [expr {$origin_y + ($row_count - 1 - $row_index) * $height}]
        set column 0
        set row_nets {}
        foreach token $row {
            lassign [dict get $tokens $token] leaf map
            set x0 [expr {$origin_x + $column * $width}]
            tiler::place $leaf $x0 $y0 [format "%s_r%dc%d" $token $row_index $column]
            foreach pin [dict get $leaf pins] {
                lassign $pin terminal xc
                set net [dict get $map $terminal]
                if {$net ni $row_nets} {
                    lappend row_nets $net
                }
                dict lappend crossings $row_index,$net [expr {$x0 + $xc}]
            }
            incr column
        }

        # one bus per net and row, on the leaf's tracks
        set tracks [dict get $first tracks]
        if {[llength $row_nets] > [llength $tracks]} {
            error "tiler: row $row_index needs [llength $row_nets] buses and the leaf has [llength $tracks] tracks"
        }
        foreach net $row_nets track $tracks {
            if {$net eq ""} {
                break
            }
            set yc [expr {$y0 + $track}]
            dict lappend buses $net $yc
            lassign [dict get $risers $net] riser_x1 riser_x2
            tiler::route $net bus m2 $origin_x [expr {$yc - $bus_width / 2}] $riser_x2 [expr {$yc + $bus_width / 2}]
            foreach xc [dict get $crossings $row_index,$net] {
                tiler::route $net bus via1 [expr {$xc - $via1 / 2}] [expr {$yc - $via1 / 2}] \
                    [expr {$xc + $via1 / 2}] [expr {$yc + $via1 / 2}]
            }
            set riser_xc [expr {($riser_x1 + $riser_x2) / 2}]
            tiler::route $net riser via2 [expr {$riser_xc - $via2 / 2}] [expr {$yc - $via2 / 2}] \
                [expr {$riser_xc + $via2 / 2}] [expr {$yc + $via2 / 2}]
        }
        incr row_index
    }

    # risers over the whole array height
    set right [tiler::draw_risers $risers [expr {$origin_x + $total_width}] $origin_y $top]
    lassign [tiler::array_well $tokens $origin_x $origin_y [llength [lindex $rows 0]] $row_count] well well_box
    return [dict create x1 $origin_x y1 $origin_y x2 $right y2 $top risers $risers buses $buses \
                well $well well_box $well_box]
}

# Well of an array: nwell with the leaves' n-well outline, psub with the
# leaves' box, or none for leaves without a body
proc tiler::array_well {tokens origin_x origin_y columns rows} {
    set kinds {}
    dict for {token entry} $tokens {
        set leaf [lindex $entry 0]
        set body [expr {[dict exists $leaf body] ? [dict get $leaf body] : "none"}]
        if {$body ni $kinds} {
            lappend kinds $body
        }
    }
    if {[llength $kinds] > 1} {
        error "tiler: an array mixes leaves of bodies [join [lsort $kinds] { and }]"
    }
    set leaf   [lindex [dict get $tokens [lindex [dict keys $tokens] 0]] 0]
    set width  [dict get $leaf width]
    set height [dict get $leaf height]
    set x2 [expr {$origin_x + $columns * $width}]
    set y2 [expr {$origin_y + $rows * $height}]
    switch -- [lindex $kinds 0] {
        nwell {
            if {![dict exists $leaf nwell]} {
                error "tiler: leaf [dict get $leaf name] has an n-well body and no n-well box"
            }
            lassign [dict get $leaf nwell] nx1 ny1 nx2 ny2
            return [list nwell [list [expr {$origin_x + $nx1}] [expr {$origin_y + $ny1}] \
                                    [expr {$x2 - $width + $nx2}] [expr {$y2 - $height + $ny2}]]]
        }
        pwell {
            return [list psub [list $origin_x $origin_y $x2 $y2]]
        }
        default {
            return {none {}}
        }
    }
}

# ------------------------------------------------------------------
# Rings and wells
# ------------------------------------------------------------------

# Ring of segment leaves around the box, at the given gap. Returns
# the ring's outer box and its metal1 centre line.
proc tiler::ring {prefix kind extent gap} {
    foreach corner {x1 y1 x2 y2} {
        set $corner [dict get $extent $corner]
    }
    set r $::rules
    set width [dict get $r [expr {$kind eq "ptap" ? "tap_ring_width" : "nwell_ring_width"}]]
    set outer_x1 [draw::snap [expr {$x1 - $gap - $width}]]
    set outer_y1 [draw::snap [expr {$y1 - $gap - $width}]]
    set outer_x2 [draw::snap [expr {$x2 + $gap + $width}]]
    set outer_y2 [draw::snap [expr {$y2 + $gap + $width}]]
    set across   [expr {$outer_x2 - $outer_x1}]
    set upright  [expr {$outer_y2 - $outer_y1 - 2 * $width}]

    set horizontal [leaf::ring_segment ${prefix}_h $kind h $across]
    set vertical   [leaf::ring_segment ${prefix}_v $kind v $upright]
    load [tiler::top]
    set places [list \
        $horizontal $outer_x1 $outer_y1 bottom \
        $horizontal $outer_x1 [expr {$outer_y2 - $width}] top \
        $vertical   $outer_x1 [expr {$outer_y1 + $width}] left \
        $vertical   [expr {$outer_x2 - $width}] [expr {$outer_y1 + $width}] right]
    foreach {leaf x y side} $places {
        tiler::place $leaf $x $y ${prefix}_$side
    }
    return [dict create x1 $outer_x1 y1 $outer_y1 x2 $outer_x2 y2 $outer_y2 width $width kind $kind]
}

# Deep n-well under the inside of an n-well ring.
proc tiler::dnwell {ring} {
    set inset [expr {[dict get $ring width] - [dict get $::rules nwell_dnwell_at]}]
    draw::rect dnwell [expr {[dict get $ring x1] + $inset}] [expr {[dict get $ring y1] + $inset}] \
        [expr {[dict get $ring x2] - $inset}] [expr {[dict get $ring y2] - $inset}]
}

# Ties a riser to a ring's metal1 where it crosses the ring's bottom side.
proc tiler::tie {extent ring net} {
    lassign [dict get [dict get $extent risers] $net] x1 x2
    set width [dict get $ring width]
    set y1 [dict get $ring y1]
    set yc [expr {$y1 + $width / 2}]
    set xc [expr {($x1 + $x2) / 2}]
    set via1 [dict get $::rules via1]
    set via2 [dict get $::rules via2]
    tiler::route $net tie m3 $x1 [expr {$yc - 0.2}] $x2 [dict get $extent y1]
    tiler::route $net tie m2 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
    tiler::route $net tie via2 [expr {$xc - $via2 / 2}] [expr {$yc - $via2 / 2}] [expr {$xc + $via2 / 2}] [expr {$yc + $via2 / 2}]
    tiler::route $net tie via1 [expr {$xc - $via1 / 2}] [expr {$yc - $via1 / 2}] [expr {$xc + $via1 / 2}] [expr {$yc + $via1 / 2}]
}

# P-tap ring around a part, tied to the part's riser of net.
proc tiler::tap_ring {prefix extent gap net} {
    set ring [tiler::ring $prefix ptap $extent $gap]
    tiler::tie $extent $ring $net
    return $ring
}

# Port label on a riser, at the array's top.
proc tiler::port_riser {extent net} {
    lassign [dict get [dict get $extent risers] $net] x1 x2
    set y2 [dict get $extent y2]
    draw::label $net m3 $x1 [expr {$y2 - 0.4}] $x2 $y2 $net
}

# Port label on a ring's left side, over a metal1 patch of the top cell.
proc tiler::port_ring {ring net} {
    set width [dict get $ring width]
    set xc [expr {[dict get $ring x1] + $width / 2}]
    set yc [expr {([dict get $ring y1] + [dict get $ring y2]) / 2}]
    draw::rect m1 [expr {$xc - 0.15}] [expr {$yc - 0.3}] [expr {$xc + 0.15}] [expr {$yc + 0.3}]
    draw::label $net m1 [expr {$xc - 0.15}] [expr {$yc - 0.3}] [expr {$xc + 0.15}] [expr {$yc + 0.3}] $net
}

# ------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------

proc tiler::begin {name} {
    set ::tiler::top_name $name
    set ::tiler::blocked {}
    set ::tiler::routes  {}
    draw::begin $name
}

proc tiler::top {} {
    return $::tiler::top_name
}

# Bounding box of a cell in um. The current top cell is loaded again
# afterwards, so that drawing goes on where it was.
proc tiler::cell_box {name} {
    load $name
    select top cell
    set saved [units]
    units microns
    set values [box values]
    units {*}$saved
    if {[info exists ::tiler::top_name] && $::tiler::top_name ne "" && $::tiler::top_name ne $name} {
        load $::tiler::top_name
    }
    return $values
}

proc tiler::finish {gds_dir} {
    load [tiler::top]
    select top cell
    file mkdir $gds_dir
    gds write [file join $gds_dir [tiler::top].gds]
}
