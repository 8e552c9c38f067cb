# ------------------------------------------------------------------
# tiler_string.test  Series strings of resistor units in one row
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout sky130 rules.tcl]
source [file join $root layout tiler draw.tcl]
source [file join $root layout tiler tiler.tcl]
source [file join $root layout tiler string.tcl]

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

proc shapes {layer} {
    lmap shape $::shapes {
        if {[lindex $shape 0] ne $layer} continue
        lrange $shape 1 end
    }
}

# unit 1 um wide, low head tracks at 0.5 to 2.0, high at 6.0 to 7.5
proc unit {{tracks 4}} {
    set low {}
    set high {}
    for {set index 0} {$index < $tracks} {incr index} {
        lappend low [expr {0.5 + 0.5 * $index}]
        lappend high [expr {6.0 + 0.5 * $index}]
    }
    return [dict create name unit width 1.0 height 8.0 \
                pins {{R0 0.5 0.1 2.5} {R1 0.5 5.5 7.9}} tracks [dict create R0 $low R1 $high]]
}

proc leaves {{tracks 4}} {
    set leaf [unit $tracks]
    return [dict create A $leaf B $leaf D $leaf]
}

proc run {pattern ends {tracks 4}} {
    set ::shapes {}
    tiler::string_row $pattern [leaves $tracks] $ends VSS
}

# refused patterns
test string-centroid {groups that do not share a centroid} -body {
    run {D A A B B D} {A {P Q} B {R S}}
} -returnCodes error -match glob -result {*groups A (1.50, 0.00) and B (3.50, 0.00) do not share a centroid}

test string-unknown {a token that is neither a group nor D} -body {
    run {D A C A D} {A {P Q}}
} -returnCodes error -result {tiler: token 'C' is neither a group nor D}

test string-empty {an empty pattern} -body {
    run "  \n  " {A {P Q}}
} -returnCodes error -result {tiler: the pattern is empty}

test string-rows {two rows} -body {
    run "A B B A\nA B B A" {A {P Q} B {R S}}
} -returnCodes error -result {tiler: a string is one row of tokens (got 2 rows)}

test string-no-leaf {a token with no leaf} -body {
    tiler::string_row {A B B A} [dict create A [unit]] {A {P Q} B {R S}} VSS
} -returnCodes error -result {tiler: token 'B' has no leaf}

test string-one-net {a group with one end net} -body {
    run {A B B A} {A {P Q} B {R}}
} -returnCodes error -match glob -result {*group 'B' needs two end nets*}

test string-pitch {a leaf off the string's pitch} -body {
    set wide [dict replace [unit] name wide width 2.0]
    tiler::string_row {A B B A} [dict create A [unit] B $wide] {A {P Q} B {R S}} VSS
} -returnCodes error -result {tiler: leaf wide is not on the string's pitch}

test string-tracks {more buses on the high heads than the leaf has tracks} -body {
    run {D A B B A D} {A {P Q} B {R S}} 2
} -returnCodes error -match glob -result {tiler: the string's high heads: more segments overlap than the leaf has tracks (2)}

# chain plans
test plan-abba {jump on the low heads over the inner group} -body {
    tiler::string_plan {D A B B A D} {A B}
} -result {{{A 1 4 low jump} {B 2 3 low short}} {A {{1 high} {4 high}} B {{2 high} {3 high}}}}

test plan-alternate {straps alternate low, high, low along each chain} -body {
    tiler::string_plan {A A B B B B A A} {A B}
} -result {{{A 0 1 low short} {A 1 6 high jump} {A 6 7 low short} {B 2 3 low short} {B 3 4 high short} {B 4 5 low short}} {A {{0 high} {7 high}} B {{2 high} {5 high}}}}

test plan-odd {an odd chain ends on a low head} -body {
    lindex [tiler::string_plan {B T T T B} {B T}] 1
} -result {B {{0 high} {4 high}} T {{1 high} {3 low}}}

test plan-single {a group of one unit has no strap and both its heads as ends} -body {
    tiler::string_plan {A B A} {A B}
} -result {{{A 0 2 low jump}} {A {{0 high} {2 high}} B {{1 high} {1 low}}}}

test string-single {a group of one unit is drawn with its two ends on risers} -body {
    set extent [run {A B A} {A {P Q} B {P Q}}]
    list [dict keys [dict get $extent risers]] [llength [shapes m1]] [llength [shapes via1]]
} -result {{P Q} 0 6}

# drawn straps
test drawn-short {the one short strap is metal1 between columns 2 and 3 on the first low track} -body {
    run {D A B B A D} {A {VSS Q} B {Q VSS}} 6
    shapes m1
} -result {{2.350 0.350 3.650 0.650}}

test drawn-jump {the jump is metal2 from column 1 to 4 on the second low track, a via1 at each end} -body {
    run {D A B B A D} {A {VSS Q} B {Q VSS}} 6
    set jump [lsearch -all -inline -index 0 [shapes m2] 1.340]
    set vias [lmap via [shapes via1] {
        if {[lindex $via 1] != [lindex $jump 0 1] + 0.02} continue
        expr {([lindex $via 0] + [lindex $via 2]) / 2}
    }]
    list $jump [lsort -real $vias]
} -result {{{1.340 0.850 4.660 1.150}} {1.5 4.5}}

test drawn-risers {the tie net comes first and every end net has its riser} -body {
    set extent [run {D A B B A D} {A {VSS Q} B {Q VSS}} 6]
    list [dict keys [dict get $extent risers]] [llength [shapes m3]] [dict get $extent x2]
} -result {{VSS Q} 2 8.0}

test drawn-tracks {the tie bus and the jump below, the VSS and Q buses above, each on its own track} -body {
    run {D A B B A D} {A {VSS Q} B {Q VSS}} 6
    lsort -unique [lmap bus [shapes m2] {lindex $bus 1}]
} -result {0.350 0.850 5.850 6.350}

# blocked layers: the risers end right of the row at x2 = 8.0 um
test string-blocked {a string's metal3 riser beside a leaf that blocks metal3 is refused} -body {
    set ::tiler::blocked {}
    set ::tiler::routes {}
    tiler::place {name mim width 5 height 8 blocked {m3 m4}} 8.5 0 mim_c0
    run {D A B B A D} {A {VSS Q} B {Q VSS}} 6
} -returnCodes error -match glob -result {tiler: riser of net * on m3 comes within 1.34 um of leaf mim (mim_c0), which blocks m3 and m4}

test string-blocked-clear {the same leaf 1.34 um past the last riser is accepted} -body {
    set ::tiler::blocked {}
    set ::tiler::routes {}
    tiler::place {name mim width 5 height 8 blocked {m3 m4}} 8.94 0 mim_c0
    dict get [run {D A B B A D} {A {VSS Q} B {Q VSS}} 6] x2
} -result 8.0

test tracks-shared {one net may share a track, another may not} -body {
    tiler::string_tracks {{N 0 5} {N 1 6} {M 2 3} {M 6.2 7}} {1 2} 0.14
} -result {{N 0 5 1} {N 1 6 1} {M 2 3 2} {M 6.2 7 1}}

test tracks-space {a segment just inside the spacing takes the next track} -body {
    tiler::string_tracks {{N 0 5} {M 5.13 6}} {1 2} 0.14
} -result {{N 0 5 1} {M 5.13 6 2}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
