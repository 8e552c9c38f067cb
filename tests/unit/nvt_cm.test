# ------------------------------------------------------------------
# nvt_cm.test  Simulated Miller capacitance against the drawn area
# ------------------------------------------------------------------

# tclsh tests/unit/nvt_cm.test [RUN_LOG], or RUN_LOG in CM_LOG
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[llength $argv] > 0} {
    set log_path [lindex $argv 0]
} elseif {[info exists ::env(CM_LOG)]} {
    set log_path $::env(CM_LOG)
} else {
    set log_path [file join $root build sim cm spec cm tt_room run.log]
}
set argv {}

package require tcltest
namespace import ::tcltest::*
file mkdir [file join $root build tests nvt_cm]
configure -tmpdir [file join $root build tests nvt_cm]
source [file join $root layout tiler tiler.tcl]
source [file join $root blocks nvtctrl corners.tcl]

# sw_cap_mim_ca (F/um^2 in the model) and sw_cap_mim_dw, sky130A nominal
set density_ff_um2 2.0
set widening_um    0.15

# Extraction adds metal4-over-metal3 overlap between the plates, which
# Magic counts over the whole box at 0.084 fF/um^2 (about 5 % here).
set tolerance 0.10

# ------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------

proc read_text {path} {
    if {![file readable $path]} {
        error "nvt_cm: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Unit side and unit count from the floorplan.
proc read_floorplan {path} {
    set text [read_text $path]
    if {![regexp -line {^set side\s+(\S+)\s*$} $text -> side] || ![string is double -strict $side]} {
        error "nvt_cm: $path sets no numeric side"
    }
    if {![regexp {\nset pattern \{([^\}]*)\}} $text -> pattern]} {
        error "nvt_cm: $path sets no pattern"
    }
    set units 0
    foreach row [tiler::parse $pattern] {
        incr units [llength $row]
    }
    return [list $side $units]
}

proc hand_pf {side units} {
    expr {$units * $::density_ff_um2 * ($side + $::widening_um) ** 2 / 1000.0}
}

proc compare {measured hand tolerance} {
    set ratio [expr {$measured / $hand}]
    if {abs($ratio - 1) > $tolerance} {
        error [format "nvt_cm: Cm %.4f pF is %.3f times the drawn %.4f pF (tolerance %.2f)" \
                   $measured $ratio $hand $tolerance]
    }
    return [format %.3f $ratio]
}

proc scratch {name text} {
    return [makeFile $text $name]
}

# ------------------------------------------------------------------
# Reader and comparison limits
# ------------------------------------------------------------------

test read-missing {a missing log fails} -body {
    corners::read_figure [file join [temporaryDirectory] no_such.log] cm_pf
} -returnCodes error -match glob -result {corners: log *no_such.log is missing}

test read-absent {a log without cm_pf fails} -body {
    corners::read_figure [scratch absent.log "ct_sub_ff = 3.5\n"] cm_pf
} -returnCodes error -match glob -result {*does not print cm_pf}

test read-garbled {a garbled value fails} -body {
    corners::read_figure [scratch garbled.log "cm_pf = 1.04x\n"] cm_pf
} -returnCodes error -match glob -result {*holds '1.04x' for cm_pf, not a number}

test read-complex {a complex value as ngspice prints it fails} -body {
    corners::read_figure [scratch complex.log "cm_pf = 1.048e+00,0.000e+00\n"] cm_pf
} -returnCodes error -match glob -result {*not a number*}

test read-nan {nan fails} -body {
    corners::read_figure [scratch nan.log "cm_pf = nan\n"] cm_pf
} -returnCodes error -match glob -result {*not a number*}

test read-twice {two values fail} -body {
    corners::read_figure [scratch twice.log "cm_pf = 1.0\ncm_pf = 2.0\n"] cm_pf
} -returnCodes error -match glob -result {*prints cm_pf twice*}

test read-value {the value of a log line} -body {
    corners::read_figure [scratch good.log "ct_sub_ff = 3.5\ncm_pf = 1.0481791000e+00\n"] cm_pf
} -result 1.0481791000e+00

test floorplan-side {a floorplan without a numeric side fails} -body {
    read_floorplan [scratch plan.tcl "set side 11.03x\nset pattern {\n C C\n}\n"]
} -returnCodes error -match glob -result {*sets no numeric side}

test floorplan-pattern {a floorplan without a pattern fails} -body {
    read_floorplan [scratch plan.tcl "set side 11.03\n"]
} -returnCodes error -match glob -result {*sets no pattern}

test compare-high {just over the tolerance above} -body {
    compare 1.1001 1.0 0.10
} -returnCodes error -match glob -result {*1.100 times*}

test compare-low {just over the tolerance below} -body {
    compare 0.8999 1.0 0.10
} -returnCodes error -match glob -result {*0.900 times*}

test compare-inside {just inside the tolerance on both sides} -body {
    list [compare 1.0999 1.0 0.10] [compare 0.9001 1.0 0.10]
} -result {1.100 0.900}

test compare-double {a factor of two fails} -body {
    compare 2.0 1.0 $tolerance
} -returnCodes error -match glob -result {*2.000 times*}

# ------------------------------------------------------------------
# Extracted cell against the drawn area, tt_room
# ------------------------------------------------------------------

test cm-drawn {cm_pf of the run log against the drawn area} -body {
    lassign [read_floorplan [file join $root blocks nvtctrl nvt_cm.tcl]] side units
    set hand [hand_pf $side $units]
    set measured [corners::read_figure $log_path cm_pf]
    set ratio [compare $measured $hand $tolerance]
    puts [format "nvt_cm: %d units of %s um, drawn %.4f pF, simulated %.4f pF, ratio %s" \
              $units $side $hand $measured $ratio]
    set ratio
} -match regexp -result {^[01]\.[0-9]{3}$}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
