# ------------------------------------------------------------------
# tiler.test  Pattern, centroid and leaf checks of the tiler
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout sky130 rules.tcl]
source [file join $root layout tiler draw.tcl]
source [file join $root layout tiler tiler.tcl]
source [file join $root layout sky130 leaf nfet_unit.tcl]
source [file join $root layout sky130 leaf tap_ring.tcl]
source [file join $root layout sky130 leaf xhigh_po_unit.tcl]

# common centroid
test centroid-shared {ABBA shares one centroid} -body {
    dict keys [tiler::check_centroid [tiler::parse {A B B A}] {A B}]
} -result {A B}

test centroid-cross {cross-coupled two by two shares one centroid} -body {
    dict keys [tiler::check_centroid [tiler::parse "A B\nB A"] {A B}]
} -result {A B}

test centroid-off {one token shifted by a pitch is refused} -body {
    tiler::check_centroid [tiler::parse {A B A B}] {A B}
} -returnCodes error -match glob -result {*do not share a centroid*}

test centroid-unequal-ab {unequal groups, A first} -body {
    tiler::check_centroid [tiler::parse {A B B B A A}] {A B}
} -returnCodes error -match glob -result {*groups A (3.00, 0.00) and B (2.00, 0.00)*}

test centroid-unequal-ba {unequal groups, B first} -body {
    tiler::check_centroid [tiler::parse {A B B B A A}] {B A}
} -returnCodes error -match glob -result {*groups B (2.00, 0.00) and A (3.00, 0.00)*}

test centroid-equal-sizes {groups of two and four on one centroid} -body {
    dict get [tiler::check_centroid [tiler::parse {B A B B A B}] {A B}] B
} -result {2.5 0.0 4}

test centroid-missing {group absent from the pattern} -body {
    tiler::check_centroid [tiler::parse {A A}] {A C}
} -returnCodes error -match glob -result {*'C' is not in the pattern*}

# garbled input
test parse-empty {empty pattern} -body {
    tiler::parse "  \n "
} -returnCodes error -result {tiler: the pattern is empty}

test parse-ragged {rows of unequal length} -body {
    tiler::parse "A B\nA"
} -returnCodes error -match glob -result {*rows differ in length*}

test parse-garbled {a token that is not a name} -body {
    tiler::parse "A 3x"
} -returnCodes error -match glob -result {*token '3x'*}

test parse-unbalanced {an unbalanced brace} -body {
    tiler::parse "A \{B"
} -returnCodes error -match glob -result {*not a list of tokens*}

test array-unknown-leaf {a token with no leaf} -body {
    tiler::array {A B} [dict create A [list {name x width 1 height 1 pins {} tracks {}} {}]]
} -returnCodes error -match glob -result {*token 'B' has no leaf*}

test array-bad-leaf {a leaf description without its size} -body {
    tiler::array {A} [dict create A [list {name x} {}]]
} -returnCodes error -match glob -result {*no leaf description*}

test array-terminal {a terminal with no net} -body {
    tiler::array {A} [dict create A [list {name x width 1 height 1 pins {{S 0.5}} tracks {0.24}} {D VS}]]
} -returnCodes error -match glob -result {*gives no net to terminal S*}

# leaf arguments, refused before anything is drawn
test leaf-narrow {W just under the model's 0.42 um} -body {
    leaf::nfet_unit x 0.415 4 1
} -returnCodes error -match glob -result {*W = 0.415 um is under*}

test leaf-short {L just under the gate pin's 0.52 um} -body {
    leaf::nfet_unit x 1 0.515 1
} -returnCodes error -match glob -result {*L = 0.515 um leaves no room*}

test leaf-fingers {no fingers} -body {
    leaf::nfet_unit x 1 4 0
} -returnCodes error -match glob -result {*fingers must be 1 or more*}

test leaf-garbled {a width that is not a number} -body {
    leaf::nfet_unit x 1u 4 1
} -returnCodes error -match glob -result {*must be numbers*}

test resistor-short {LENGTH just under the kit's 0.50 um} -body {
    leaf::xhigh_po_unit x 0.495
} -returnCodes error -match glob -result {*LENGTH = 0.495 um is under the kit's 0.50 um}

test resistor-body {LENGTH just under the 0.51 um that a 0.35 um body needs} -body {
    leaf::xhigh_po_unit x 0.505
} -returnCodes error -match glob -result {*LENGTH = 0.505 um leaves a body under 0.35 um long (at least 0.51 um)}

test resistor-garbled {a LENGTH that is not a number} -body {
    leaf::xhigh_po_unit x 3um
} -returnCodes error -match glob -result {*LENGTH must be a number in um (got '3um')}

test resistor-empty {no LENGTH at all} -body {
    leaf::xhigh_po_unit x ""
} -returnCodes error -match glob -result {*LENGTH must be a number*}

test resistor-grid {a LENGTH off the 0.005 um grid} -body {
    leaf::xhigh_po_unit x 2.882
} -returnCodes error -match glob -result {*LENGTH = 2.882 um is not on the 0.005 um grid}

test ring-kind {an unknown ring kind} -body {
    leaf::ring_segment x moat h 10
} -returnCodes error -match glob -result {*unknown kind 'moat'*}

test ring-length {a ring segment of no length} -body {
    leaf::ring_segment x ptap h 0
} -returnCodes error -match glob -result {*length must be a positive number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
