# ------------------------------------------------------------------
# tiler.test  Pattern, centroid, leaf and blocked-layer checks
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout sky130 rules.tcl]
source [file join $root layout tiler draw.tcl]
source [file join $root layout tiler tiler.tcl]
source [file join $root layout sky130 leaf fet_unit.tcl]
source [file join $root layout sky130 leaf tap_ring.tcl]
source [file join $root layout sky130 leaf mim_unit.tcl]
source [file join $root layout sky130 leaf xhigh_po_unit.tcl]
source [file join $root tests unit magic_stubs.tcl]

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

# resistor, ring and MiM leaf arguments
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

# MiM leaf
test mim-small {side just under the kit's 1.0 um mimcap width} -body {
    leaf::mim_unit x 0.995
} -returnCodes error -match glob -result {*side 0.995 um is under the kit's mimcap width*}

test mim-large {side just over 30 um} -body {
    leaf::mim_unit x 30.005
} -returnCodes error -match glob -result {*side 30.005 um is over*}

test mim-garbled {a side that is not a number} -body {
    leaf::mim_unit x 11u
} -returnCodes error -match glob -result {*side must be a number*}

test mim-grid {a side off the drawing grid} -body {
    leaf::mim_unit x 11.032
} -returnCodes error -match glob -result {*off the 0.005 um grid*}

test mim-limits {the smallest and largest sides are drawn} -body {
    list [dict get [leaf::mim_unit x 1.0] width] [dict get [leaf::mim_unit x 30] height]
} -result {1.84 31.2}

test mim-pitch {box on the routing pitch and mimcap spacing kept between neighbours} -body {
    set result {}
    foreach side {1.0 1.5 5.555 11.03 30} {
        set leaf [leaf::mim_unit x $side]
        set width  [dict get $leaf width]
        set height [dict get $leaf height]
        lappend result [expr {abs($width / 0.46 - round($width / 0.46)) < 1e-6
                              && abs($height / 0.48 - round($height / 0.48)) < 1e-6
                              && $width - $side >= 0.84 - 1e-9 && $height - $side >= 0.84 - 1e-9}]
    }
    set result
} -result {1 1 1 1 1}

test mim-blocked {the leaf blocks metal3 and metal4 and has no pins} -body {
    set leaf [leaf::mim_unit x 11.03]
    list [dict get $leaf blocked] [dict get $leaf pins] [dict get $leaf tracks]
} -result {{m3 m4} {} {}}

# ------------------------------------------------------------------
# Arrays drawn through the stubs
# ------------------------------------------------------------------

set nfet  [leaf::nfet_unit test_nfet 1.0 4.0 1]
set mim   [leaf::mim_unit test_mim 11.03]
set fets  [dict create A [list $nfet {S VSS D VS G VS}]]
set caps  [dict create C [list $mim {}]]
set amplifier "A A\nA A"
set column "C\nC"

# the transistor array alone fixes where its risers fall
fresh
set reference [tiler::array $amplifier $fets]
set last_riser [lindex [dict get $reference risers] end 1]

test array-origin {an origin moves the whole array and its risers} -body {
    fresh
    set moved [tiler::array $amplifier $fets {} {10 -5}]
    format "%.3f %.3f %.3f" [expr {[dict get $moved x2] - [dict get $reference x2]}] \
        [expr {[dict get $moved y2] - [dict get $reference y2]}] \
        [expr {[lindex [dict get $moved risers] 1 0] - [lindex [dict get $reference risers] 1 0]}]
} -result {10.000 -5.000 10.000}

test array-origin-garbled {an origin that is not two numbers} -body {
    fresh
    tiler::array $amplifier $fets {} {10}
} -returnCodes error -match glob -result {*origin must be two numbers*}

test array-no-pins {a MiM array draws no buses or risers and returns its extent} -body {
    fresh
    set extent [tiler::array "C C\nC C" $caps {} {3 4}]
    list [dict get $extent x1] [dict get $extent y1] [dict get $extent x2] [dict get $extent y2] \
        [dict get $extent risers] [painted m2] [painted m3] [painted via2]
} -result {3 4 26.92 28.0 {} 0 0 0}

# R9: metal3 risers over the MiM bottom plate
test blocked-riser-over-mim {risers of a transistor array would run over a MiM column} -body {
    fresh
    tiler::array $amplifier $fets
    tiler::array $column $caps {} [list [expr {2 * [dict get $nfet width] + 0.2}] 0]
} -returnCodes error -match glob \
  -result {tiler: riser of net VSS on m3 comes within 1.34 um of leaf test_mim (C_r1c0), which blocks m3 and m4}

test blocked-riser-leaf-first {the same, with the MiM column placed first} -body {
    fresh
    tiler::array $column $caps {} [list [expr {2 * [dict get $nfet width] + 0.2}] 0]
    tiler::array $amplifier $fets
} -returnCodes error -match glob \
  -result {tiler: riser of net VSS on m3 comes within 1.34 um of leaf test_mim (C_r1c0), which blocks m3 and m4}

test blocked-edge-column {a MiM column on the side away from the risers is accepted} -body {
    fresh
    set caps_extent [tiler::array $column $caps {} [list [expr {-[dict get $mim width] - 1.0}] 0]]
    set fets_extent [tiler::array $amplifier $fets]
    list [dict get $caps_extent x2] [dict get $fets_extent x2] [painted m3]
} -result [list -1.0 [dict get $reference x2] 2]

test blocked-just-outside {a MiM column 1.34 um right of the last riser is accepted} -body {
    fresh
    tiler::array $amplifier $fets
    dict get [tiler::array $column $caps {} [list [expr {$last_riser + 1.34}] 0]] x1
} -result [expr {$last_riser + 1.34}]

test blocked-just-outside-leaf-first {the same, with the MiM column placed first} -body {
    fresh
    tiler::array $column $caps {} [list [expr {$last_riser + 1.34}] 0]
    dict get [tiler::array $amplifier $fets] x2
} -result [dict get $reference x2]

test blocked-just-inside {a MiM column 1.335 um right of the last riser is refused} -body {
    fresh
    tiler::array $amplifier $fets
    tiler::array $column $caps {} [list [expr {$last_riser + 1.335}] 0]
} -returnCodes error -match glob -result {tiler: riser of net VS on m3 comes within 1.34 um of leaf test_mim*}

test blocked-just-inside-leaf-first {the same, with the MiM column placed first} -body {
    fresh
    tiler::array $column $caps {} [list [expr {$last_riser + 1.335}] 0]
    tiler::array $amplifier $fets
} -returnCodes error -match glob -result {tiler: riser of net VS on m3 comes within 1.34 um of leaf test_mim*}

test blocked-tie {a tie that runs down past a MiM unit is refused} -body {
    fresh
    set extent [tiler::array $amplifier $fets]
    set riser_x1 [lindex [dict get $extent risers] 1 0]
    tiler::array C $caps {} [list [expr {$riser_x1 - 5}] [expr {-2 - [dict get $mim height]}]]
    set ring [dict create x1 -30 y1 -30 x2 60 y2 30 width 0.41]
    tiler::tie $extent $ring VSS
} -returnCodes error -match glob -result {tiler: tie of net VSS on m3 comes within 1.34 um of leaf test_mim*}

test blocked-bus {a bus beside a leaf that blocks metal2 is refused} -body {
    fresh
    tiler::array $amplifier $fets
    set blocker [dict create name test_block width 2 height 2 pins {} tracks {} blocked m2]
    tiler::array B [dict create B [list $blocker {}]] {} [list [expr {$last_riser + 1.0}] 0]
} -returnCodes error -match glob -result {tiler: bus of net VS on m2 comes within 1.34 um of leaf test_block*}

test blocked-other-layer {a leaf that blocks only metal4 lets metal3 risers pass} -body {
    fresh
    set blocker [dict create name test_block width 2 height 2 pins {} tracks {} blocked m4]
    tiler::array B [dict create B [list $blocker {}]] {} [list $last_riser 0]
    dict get [tiler::array $amplifier $fets] x2
} -result [dict get $reference x2]

# ------------------------------------------------------------------
# Layout build
# ------------------------------------------------------------------

test build-unknown-kit {the build refuses a kit with no rules and exits 2} -body {
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set code [catch {
        exec magic -dnull -noconsole -rcfile $rcfile [file join $root layout build.tcl] \
            nokit blocks/nvtctrl/nvt_sense.tcl </dev/null 2>@1
    } output options]
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} {
        error "magic did not exit with a status: $status $output"
    }
    list [lindex $status 2] [regexp {no layout rules for kit 'nokit'} $output]
} -result {2 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
