# ------------------------------------------------------------------
# tiler_join.test  Cells of several arrays, wells and trunks
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout sky130 rules.tcl]
foreach part {draw tiler string join} {
    source [file join $root layout tiler $part.tcl]
}

# Magic commands, recorded instead of drawn
set ::box {}
set ::shapes {}
proc box {args} {
    set ::box [lmap value $args {string map {um ""} $value}]
}
proc paint {layer} {
    lappend ::shapes [list $layer {*}$::box]
}
proc getcell {name} {}
proc identify {name} {}
namespace eval ::magic {}
proc ::magic::label {args} {}
proc ::magic::port {args} {}
proc load {args} {}

# ring segments without their drawing
namespace eval leaf {}
proc leaf::ring_segment {name kind orientation length} {
    return [dict create name $name kind $kind width 0.41 height 0.41]
}

proc shapes {layer} {
    lmap shape $::shapes {
        if {[lindex $shape 0] ne $layer} continue
        lrange $shape 1 end
    }
}

proc fresh {} {
    set ::shapes {}
    set ::tiler::top_name test_top
    set ::tiler::blocked {}
    set ::tiler::routes  {}
}

# ------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------

# 4 um by 2.4 um, pins S at 1 and D at 3, five tracks
proc leaf {name body} {
    set leaf [dict create name $name width 4.0 height 2.4 pins {{S 1.0} {D 3.0}} \
                  tracks {0.24 0.72 1.2 1.68 2.16} body $body]
    if {$body eq "nwell"} {
        dict set leaf nwell {-0.2 -0.2 4.2 2.6}
    }
    return $leaf
}

proc nmos {nets {origin {0 0}}} {
    tiler::array "A A" [dict create A [list [leaf n pwell] $nets]] {} $origin
}

proc pmos {nets {origin {0 0}}} {
    tiler::array "A A" [dict create A [list [leaf p nwell] $nets]] {} $origin
}

# the substrate array fixes the height at which the next part may start
fresh
set probe [nmos {S VSS D NG}]
set nmos_top [dict get $probe y2]
set nmos_right [dict get $probe x2]

# ------------------------------------------------------------------
# Arrays and their wells
# ------------------------------------------------------------------

test array-well-nwell {an n-well array gives the outline of its leaves' wells} -body {
    fresh
    set part [pmos {S VDD D PG} {10 5}]
    list [dict get $part well] [dict get $part well_box]
} -result {nwell {9.8 4.8 18.2 7.6}}

test array-well-psub {a substrate array gives its leaves' box} -body {
    fresh
    set part [nmos {S VSS D NG} {1 2}]
    list [dict get $part well] [dict get $part well_box]
} -result {psub {1 2 9.0 4.4}}

test array-well-mixed {an array that mixes n-well and substrate leaves} -body {
    fresh
    tiler::array "A B" [dict create A [list [leaf n pwell] {S VSS D NG}] B [list [leaf p nwell] {S VDD D NG}]]
} -returnCodes error -result {tiler: an array mixes leaves of bodies nwell and pwell}

test array-well-no-box {an n-well leaf without its well box} -body {
    fresh
    set bare [dict remove [leaf p nwell] nwell]
    tiler::array "A" [dict create A [list $bare {S VDD D PG}]]
} -returnCodes error -match glob -result {*has an n-well body and no n-well box}

test array-buses {each net's buses are returned at their track heights} -body {
    fresh
    dict get [nmos {S VSS D NG}] buses
} -result {VSS 0.24 NG 0.72}

# ------------------------------------------------------------------
# Well spacing
# ------------------------------------------------------------------

# The n-well reaches 0.2 um below its array, so an n-well array placed
# at height h has its well h - 0.2 above the substrate array's top.
test wells-psub-at-limit {n-well 0.34 um from a substrate array} -body {
    fresh
    set low  [nmos {S VSS D NG}]
    set high [pmos {S VDD D NG} [list 0 [expr {$nmos_top + 0.2 + 0.34}]]]
    tiler::check_wells [list $low $high]
} -result {}

test wells-psub-close {n-well 0.335 um from a substrate array} -body {
    fresh
    set low  [nmos {S VSS D NG}]
    set high [pmos {S VDD D NG} [list 0 [expr {$nmos_top + 0.2 + 0.335}]]]
    tiler::check_wells [list $low $high]
} -returnCodes error -result {tiler: parts 1 and 2 are 0.335 um apart, under the kit's n-well to substrate spacing of 0.34 um}

test wells-psub-close-reversed {the same parts in the other order} -body {
    fresh
    set low  [nmos {S VSS D NG}]
    set high [pmos {S VDD D NG} [list 0 [expr {$nmos_top + 0.2 + 0.335}]]]
    tiler::check_wells [list $high $low]
} -returnCodes error -result {tiler: parts 1 and 2 are 0.335 um apart, under the kit's n-well to substrate spacing of 0.34 um}

test wells-nwell-at-limit {two n-wells 1.27 um apart} -body {
    fresh
    set low  [pmos {S VDD D NG}]
    set high [pmos {S VDD D PG} [list 0 [expr {2.4 + 0.4 + 1.27}]]]
    tiler::check_wells [list $low $high]
} -result {}

test wells-nwell-close {two n-wells 1.265 um apart} -body {
    fresh
    set low  [pmos {S VDD D NG}]
    set high [pmos {S VDD D PG} [list 0 [expr {2.4 + 0.4 + 1.265}]]]
    tiler::check_wells [list $low $high]
} -returnCodes error -result {tiler: parts 1 and 2 are 1.265 um apart, under the kit's n-well to n-well spacing of 1.27 um}

test wells-overlap {an n-well over a substrate array} -body {
    fresh
    set low  [nmos {S VSS D NG}]
    set high [pmos {S VDD D NG} {1 1}]
    tiler::check_wells [list $low $high]
} -returnCodes error -match glob -result {*0.000 um apart, under the kit's n-well to substrate spacing*}

test wells-ring {a p-tap ring counts as substrate} -body {
    tiler::check_wells [list [dict create x1 0 y1 0 x2 10 y2 10 width 0.41 kind ptap] \
                            [dict create well nwell well_box {0 10.3 10 12}]]
} -returnCodes error -match glob -result {*0.300 um apart*substrate spacing of 0.34 um}

test wells-substrate-pair {two substrate parts may abut} -body {
    fresh
    tiler::check_wells [list [nmos {S VSS D NG}] [nmos {S VSS D NG} [list 0 $nmos_top]]]
} -result {}

# ------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------

test join-one-net {two arrays joined on their one common net} -body {
    fresh
    set low  [nmos {S VSS D NG}]
    set high [pmos {S VDD D NG} [list 0 [expr {$nmos_top + 1.0}]]]
    set before [llength [shapes m3]]
    set join [tiler::trunks [list $low $high]]
    list [dict keys [dict get $join trunks]] [expr {[llength [shapes m3]] - $before}] \
        [llength [lsearch -all -index 1 $::tiler::routes trunk]]
} -result {NG 1 7}

test join-reaches-both {the NG trunk spans both arrays' NG buses, with a via on each} -body {
    fresh
    set low  [nmos {S VSS D NG}]
    set high [pmos {S VDD D NG} [list 0 [expr {$nmos_top + 1.0}]]]
    set join [tiler::trunks [list $low $high]]
    lassign [dict get $join trunks NG] x1 x2 y1 y2
    set low_bus  [lindex [dict get $low buses NG] 0]
    set high_bus [lindex [dict get $high buses NG] 0]
    set vias 0
    foreach via [shapes via2] {
        lassign $via vx1 vy1 vx2 vy2
        if {$vx1 >= $x1 && $vx2 <= $x2} {
            incr vias
        }
    }
    list [expr {$y1 <= $low_bus && $y2 >= $high_bus}] [expr {$x1 > [dict get $high x2]}] $vias
} -result {1 1 2}

test join-other-name {a net named differently in each array is not joined} -body {
    fresh
    set low  [nmos {S VSS D NG}]
    set high [pmos {S VDD D NG_PMOS} [list 0 [expr {$nmos_top + 1.0}]]]
    dict get [tiler::trunks [list $low $high]] trunks
} -result {}

test join-case {names differ in case} -body {
    fresh
    set low  [nmos {S VSS D ng}]
    set high [pmos {S VDD D NG} [list 0 [expr {$nmos_top + 1.0}]]]
    dict get [tiler::trunks [list $low $high]] trunks
} -result {}

test join-order {nets of the order come last, the last of them rightmost} -body {
    fresh
    set low  [nmos {S VSS D NG}]
    set high [nmos {S VSS D NG} [list 0 [expr {$nmos_top + 1.0}]]]
    set trunks [dict get [tiler::trunks [list $low $high] {VSS}] trunks]
    list [dict keys $trunks] [expr {[lindex [dict get $trunks VSS] 0] > [lindex [dict get $trunks NG] 0]}]
} -result {{NG VSS} 1}

test join-order-reversed {the other order puts NG rightmost} -body {
    fresh
    set low  [nmos {S VSS D NG}]
    set high [nmos {S VSS D NG} [list 0 [expr {$nmos_top + 1.0}]]]
    set trunks [dict get [tiler::trunks [list $low $high] {VSS NG}] trunks]
    list [dict keys $trunks] [expr {[lindex [dict get $trunks NG] 0] > [lindex [dict get $trunks VSS] 0]}]
} -result {{VSS NG} 1}

test join-order-single {an ordered net on one part gets a trunk} -body {
    fresh
    set low  [nmos {S VSS D NG}]
    set high [pmos {S VDD D NG} [list 0 [expr {$nmos_top + 1.0}]]]
    dict keys [dict get [tiler::trunks [list $low $high] {VDD}] trunks]
} -result {NG VDD}

test join-single-area {a trunk on one bus keeps the metal3 minimum area} -body {
    fresh
    set low  [nmos {S VSS D NG}]
    set high [pmos {S VDD D NG} [list 0 [expr {$nmos_top + 1.0}]]]
    lassign [dict get [tiler::trunks [list $low $high] {VDD}] trunks VDD] x1 x2 y1 y2
    expr {($x2 - $x1) * ($y2 - $y1) >= 0.24}
} -result {1}

test join-order-unknown {an ordered net on no part} -body {
    fresh
    tiler::trunks [list [nmos {S VSS D NG}]] {PG}
} -returnCodes error -result {tiler: net PG of the trunk order is on no part}

test join-same-height {two arrays side by side} -body {
    fresh
    set left  [nmos {S VSS D NG}]
    set right [nmos {S VSS D NG} [list [expr {$nmos_right + 2.0}] 0.5]]
    tiler::trunks [list $left $right]
} -returnCodes error -match glob -result {tiler: parts 1 and 2 share a height*}

test join-same-height-reversed {the same two arrays in the other order} -body {
    fresh
    set left  [nmos {S VSS D NG}]
    set right [nmos {S VSS D NG} [list [expr {$nmos_right + 2.0}] 0.5]]
    tiler::trunks [list $right $left]
} -returnCodes error -match glob -result {tiler: parts 2 and 1 share a height*}

test join-touching {a part that starts where the one below ends} -body {
    fresh
    set low  [nmos {S VSS D NG}]
    set high [nmos {S VSS D NG} [list 0 $nmos_top]]
    dict keys [dict get [tiler::trunks [list $low $high]] trunks]
} -result {VSS NG}

test join-string {a resistor string joins an array on a shared net} -body {
    fresh
    set unit [dict create name r width 1.0 height 8.0 \
                  pins {{R0 0.5 0.1 2.5} {R1 0.5 5.5 7.9}} tracks {R0 {0.5 1.0} R1 {6.0 6.5}}]
    set string [tiler::string_row {D R R D} [dict create R $unit D $unit] {R {NR VSS}} VSS {0 10}]
    set low [nmos {S VSS D NR}]
    dict keys [dict get [tiler::trunks [list $low $string]] trunks]
} -result {VSS NR}

test join-string-origin {an origin moves a string and its buses} -body {
    fresh
    set unit [dict create name r width 1.0 height 8.0 \
                  pins {{R0 0.5 0.1 2.5} {R1 0.5 5.5 7.9}} tracks {R0 {0.5 1.0} R1 {6.0 6.5}}]
    set string [tiler::string_row {D R R D} [dict create R $unit D $unit] {R {NR VSS}} VSS {3 10}]
    list [dict get $string x1] [dict get $string y1] [dict get $string y2] [dict get $string buses]
} -result {3 10 18.0 {VSS {10.5 16.0} NR 16.5}}

test tap-ring {a p-tap ring around a part is tied to its net and counts as substrate} -body {
    fresh
    set part [nmos {S VSS D NG} {0 2}]
    set ring [tiler::tap_ring sub $part 0.5 VSS]
    list [dict get $ring kind] [lindex [tiler::part_well $ring] 0] \
        [llength [lsearch -all -index 1 $::tiler::routes tie]]
} -result {ptap psub 6}

# ------------------------------------------------------------------
# Pattern limits
# ------------------------------------------------------------------

proc three {last} {
    set leaf [leaf n pwell]
    tiler::array "A B C" [dict create A [list $leaf {S N1 D N2}] B [list $leaf {S N3 D N4}] \
                              C [list $leaf [list S N5 D $last]]]
}

test tracks-at-limit {a row of five nets on a leaf of five tracks} -body {
    fresh
    dict size [dict get [three N5] risers]
} -result {5}

test tracks-past-limit {a row of six nets on a leaf of five tracks} -body {
    fresh
    three N6
} -returnCodes error -result {tiler: row 0 needs 6 buses and the leaf has 5 tracks}

test centroid-kept {a cell of several arrays keeps each pattern's centroid check} -body {
    fresh
    tiler::array "A B A B" [dict create A [list [leaf n pwell] {S VSS D NG}] B [list [leaf n pwell] {S VSS D PG}]] {A B}
} -returnCodes error -match glob -result {*do not share a centroid}

# ------------------------------------------------------------------
# Trunks by a blocked leaf
# ------------------------------------------------------------------

set plate [dict create name cap width 10.0 height 10.0 pins {} tracks {} blocked {m3 m4}]

test plate-own-net-apart {a trunk of the plate's net 0.54 um from the leaf} -body {
    fresh
    set low  [nmos {S VSS D OUT}]
    set high [nmos {S VSUB D OUT} [list 0 $nmos_top]]
    set join [tiler::trunks [list $low $high] {OUT}]
    tiler::place $plate [expr {[lindex [dict get $join trunks OUT] 1] + 0.54}] 0 cap_1 {m3 OUT m4 O1}
} -returnCodes error -match glob -result {tiler: trunk of net OUT on m3 comes within 1.34 um of leaf cap (cap_1)*}

test plate-other-net {a trunk of another net within 1.34 um of the leaf} -body {
    fresh
    set low  [nmos {S VSS D OUT}]
    set high [nmos {S VSUB D OUT} [list 0 $nmos_top]]
    set join [tiler::trunks [list $low $high] {OUT}]
    tiler::place $plate [expr {[lindex [dict get $join trunks OUT] 1] + 1.335}] 0 cap_1 {m3 O1 m4 O1}
} -returnCodes error -match glob -result {tiler: trunk of net OUT on m3 comes within 1.34 um of leaf cap (cap_1)*}

test plate-other-net-clear {the same trunk 1.34 um from the leaf} -body {
    fresh
    set low  [nmos {S VSS D OUT}]
    set high [nmos {S VSUB D OUT} [list 0 $nmos_top]]
    set join [tiler::trunks [list $low $high] {OUT}]
    tiler::place $plate [expr {[lindex [dict get $join trunks OUT] 1] + 1.34}] 0 cap_1 {m3 O1 m4 O1}
    llength $::tiler::blocked
} -result {1}

test plate-no-layer {a plate net on a layer that the leaf does not block} -body {
    fresh
    tiler::place $plate 0 0 cap_1 {m2 OUT}
} -returnCodes error -result {tiler: leaf cap (cap_1) has no plate on m2}

# Two arrays stacked, OUT and O1 on trunks, then a plate block 1.34 um
# right of the OUT trunk, as the amplifier's Miller capacitor
proc plated {} {
    fresh
    set low  [nmos {S O1 D OUT}]
    set high [nmos {S O1 D VSUB} [list 0 $::nmos_top]]
    set join [tiler::trunks [list $low $high] {O1 OUT}]
    set x [expr {[lindex [dict get $join trunks OUT] 1] + 1.34}]
    tiler::place $::plate $x 0 cap_1 {m3 OUT m4 O1}
    return [list $join [list $x 0 [expr {$x + 10.0}] 10.0]]
}

test plate-tie-m3 {a metal3 plate is reached in metal3 from its trunk} -body {
    lassign [plated] join plate_box
    tiler::plate_tie $join OUT m3 $plate_box 1.0
    set stub [lindex [shapes m3] end]
    list [expr {abs([lindex $stub 2] - [lindex $plate_box 0]) < 1e-6}] [llength [shapes via3]]
} -result {1 0}

test plate-tie-m4 {a metal4 plate is reached through a via3 on its trunk} -body {
    lassign [plated] join plate_box
    tiler::plate_tie $join O1 m4 $plate_box 1.0
    set strap [lindex [shapes m4] end]
    list [expr {abs([lindex $strap 2] - [lindex $plate_box 0]) < 1e-6}] [llength [shapes via3]]
} -result {1 1}

test plate-tie-extends {a trunk that ends short is drawn on to the plate's height} -body {
    lassign [plated] join plate_box
    lassign [dict get $join trunks OUT] x1 x2 y1 y2
    set before [llength [shapes m3]]
    tiler::plate_tie $join OUT m3 $plate_box [expr {$y2 + 3.0}]
    expr {[llength [shapes m3]] - $before}
} -result {2}

test plate-tie-off-side {a height off the plate's side} -body {
    lassign [plated] join plate_box
    tiler::plate_tie $join OUT m3 $plate_box 9.9
} -returnCodes error -match glob -result {tiler: height 9.9 of net OUT is off the plate's side*}

test plate-tie-left {a plate that does not start right of its trunk} -body {
    lassign [plated] join plate_box
    tiler::plate_tie $join OUT m3 [list 0 0 10 10] 1.0
} -returnCodes error -match glob -result {tiler: the plate of net OUT starts at 0, not right of its trunk*}

test plate-tie-layer {a plate on metal2} -body {
    lassign [plated] join plate_box
    tiler::plate_tie $join OUT m2 $plate_box 1.0
} -returnCodes error -result {tiler: a plate lies on m3 or m4 (got 'm2')}

test plate-tie-foreign {a metal3 strap of O1 into the OUT plate} -body {
    lassign [plated] join plate_box
    tiler::plate_tie $join O1 m3 $plate_box 1.0
} -returnCodes error -match glob -result {tiler: plate of net O1 on m3 comes within 1.34 um of leaf cap (cap_1)*}

test port-trunk-missing {a port on a net without a trunk} -body {
    tiler::port_trunk [dict create trunks {} x2 0] VDD
} -returnCodes error -result {tiler: net VDD has no trunk}

cleanupTests
