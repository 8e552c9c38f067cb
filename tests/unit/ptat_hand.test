# ------------------------------------------------------------------
# ptat_hand.test  PTAT core current and slope against the hand law
# ------------------------------------------------------------------

# tclsh tests/unit/ptat_hand.test [RUN_LOG], or RUN_LOG in PTAT_LOG
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[llength $argv] > 0} {
    set log_path [lindex $argv 0]
} elseif {[info exists ::env(PTAT_LOG)]} {
    set log_path $::env(PTAT_LOG)
} else {
    set log_path [file join $root build sim ptat spec ptat tt_room run.log]
}
set argv {}

package require tcltest
namespace import ::tcltest::*
file mkdir [file join $root build tests ptat_hand]
configure -tmpdir [file join $root build tests ptat_hand]

namespace eval ilibs {
    variable root [file join $::root ilibs]
}
foreach part {ekv reduce pelgrom kit spice runner table solve} {
    source [file join $ilibs::root lib $part.tcl]
}
source [file join $root blocks nvtctrl corners.tcl]

set schematic [file join $root blocks nvtctrl nvt_ptat.spice]
set cases     [file join $root tests cases ptat]

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# sky130_fd_pr__res_xhigh_po_0p35 at tt: sheet resistance (ohm/sq), drawn
# width, length and width corrections, the narrow-width crowding term and
# the head constants (ohm um, um), two heads per unit
namespace eval hand {
    variable sheet_ohm    2000.0
    variable width_um     0.35
    variable length_cut   0.0592
    variable width_cut    0.056
    variable crowding     0.0672
    variable crowd_below  0.69
    variable head_ohm_um  188.2
    variable head_add_um  1.41
}

# The law holds with N2's body at its source. Here it sits on VSS, about
# 70 mV below the source, and the body effect (gmb/gm near 0.25) puts the
# simulated core about 14 % below the law at tt_room.
set tolerance 0.20

# hand figures of the case logs in tests/cases/ptat
set case_current_ua 0.5
set case_slope      1.5

# ------------------------------------------------------------------
# Readers and law
# ------------------------------------------------------------------

proc hand::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "ptat: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc hand::parameter {line key} {
    if {![regexp "\\m$key=(\\S+)" $line -> value] || ![string is double -strict $value]} {
        error "ptat: no numeric $key in '$line'"
    }
    return $value
}

# N1's size, the N2 unit count and the resistor unit lengths of the core,
# whose units are in series from N2's source to VSS
proc hand::read_core {path} {
    set core [dict create units 0 lengths {}]
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^xptat_n1\s} $line]} {
            dict set core w [parameter $line w]
            dict set core l [parameter $line l]
        } elseif {[regexp -nocase {^xptat_n2_\d+\s} $line]} {
            dict incr core units
        } elseif {[regexp {\msky130_fd_pr__res_xhigh_po_0p35\M} $line]} {
            dict lappend core lengths [parameter $line l]
        }
    }
    if {![dict exists $core w]} {
        error "ptat: $path has no Xptat_n1"
    }
    if {[dict get $core units] == 0} {
        error "ptat: $path has no Xptat_n2 units"
    }
    if {[llength [dict get $core lengths]] == 0} {
        error "ptat: $path has no xhigh_po units"
    }
    return $core
}

proc hand::unit_ohm {length} {
    variable sheet_ohm
    variable width_um
    variable length_cut
    variable width_cut
    variable crowding
    variable crowd_below
    variable head_ohm_um
    variable head_add_um
    set width [expr {$width_um - $width_cut - $crowding * max($crowd_below - $width_um, 0)}]
    set body [expr {$sheet_ohm * ($length - $length_cut) / $width}]
    set head [expr {$head_ohm_um / ($width + $head_add_um)}]
    return [expr {$body + 2 * $head}]
}

proc hand::resistance {core} {
    set total 0.0
    foreach length [dict get $core lengths] {
        set total [expr {$total + [unit_ohm $length]}]
    }
    return $total
}

# Stored slope factor of nfet_01v8 through the solver's own interpolation
proc hand::slope_factor {core corner temp} {
    set entry [ilibs::solve::table [ilibs::kit::load sky130] nfet_01v8]
    return [dict get [ilibs::solve::point $entry $corner $temp [dict get $core l] [dict get $core w]] n]
}

# I = n UT ln K / R, in uA
proc hand::current_ua {core temp} {
    set n [slope_factor $core tt $temp]
    set ratio [dict get $core units]
    return [expr {$n * [ilibs::ekv::ut $temp] * log($ratio) / [resistance $core] * 1e6}]
}

# I(80 C) / I(-40 C) with R flat, because ngspice skips the tc1 of an
# expression resistor
proc hand::slope {core} {
    set hot [expr {[slope_factor $core tt 80] * [ilibs::ekv::ut 80]}]
    set cold [expr {[slope_factor $core tt -40] * [ilibs::ekv::ut -40]}]
    return [expr {$hot / $cold}]
}

proc hand::compare {what measured expected tolerance} {
    set ratio [expr {$measured / $expected}]
    if {abs($ratio - 1) > $tolerance} {
        error [format "ptat: %s %.5g is %.3f times the hand %.5g (tolerance %.2f)" \
                   $what $measured $ratio $expected $tolerance]
    }
    return [format %.3f $ratio]
}

# Both comparisons of one log; returns the two ratios
proc hand::check_log {path current_ua slope tolerance} {
    set core [corners::read_figure $path core_ua]
    set cold [corners::read_figure $path core_ua_m40]
    set hot [corners::read_figure $path core_ua_80]
    if {!($cold > 0)} {
        error "ptat: core_ua_m40 $cold of $path is not positive"
    }
    return [list [compare core_ua $core $current_ua $tolerance] \
                [compare core_ua_80/core_ua_m40 [expr {$hot / $cold}] $slope $tolerance]]
}

proc case {name} {
    return [file join $::cases $name.log]
}

# ------------------------------------------------------------------
# Schematic and law
# ------------------------------------------------------------------

test core-missing {a missing schematic fails} -body {
    hand::read_core [file join [temporaryDirectory] no_such.spice]
} -returnCodes error -match glob -result {ptat: no file *no_such.spice}

test core-no-resistor {a core without xhigh_po units fails} -body {
    hand::read_core [makeFile "Xptat_n1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2\nXptat_n2_1 PG NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2\n" core.spice]
} -returnCodes error -result "ptat: [file join [temporaryDirectory] core.spice] has no xhigh_po units"

test core-garbled {a garbled length fails} -body {
    hand::read_core [makeFile "Xptat_n1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2x\n" core.spice]
} -returnCodes error -match glob -result {ptat: no numeric l in *}

test core-drawn {the drawn core of nvt_ptat} -body {
    set core [hand::read_core $schematic]
    list [dict get $core w] [dict get $core l] [dict get $core units] [llength [dict get $core lengths]]
} -result {8 2 8 4}

test resistance-unit {one 4.96 um unit is 36.37 kohm at 2 kohm/sq} -body {
    format %.0f [hand::unit_ohm 4.96]
} -result 36372

# ------------------------------------------------------------------
# Limits on the case logs
# ------------------------------------------------------------------

test current-high {core current just over the tolerance above} -body {
    hand::check_log [case core_high] $case_current_ua $case_slope 0.20
} -returnCodes error -match glob -result {ptat: core_ua 0.6001 is 1.200 times*}

test current-low {core current just over the tolerance below} -body {
    hand::check_log [case core_low] $case_current_ua $case_slope 0.20
} -returnCodes error -match glob -result {ptat: core_ua 0.3999 is 0.800 times*}

test current-inside {core current just inside on both sides} -body {
    list [hand::check_log [case core_inside_high] $case_current_ua $case_slope 0.20] \
        [hand::check_log [case core_inside_low] $case_current_ua $case_slope 0.20]
} -result {{1.200 1.000} {0.800 1.000}}

test slope-high {temperature ratio just over the tolerance above} -body {
    hand::check_log [case slope_high] $case_current_ua $case_slope 0.20
} -returnCodes error -match glob -result {ptat: core_ua_80/core_ua_m40 1.8003 is 1.200 times*}

test slope-low {temperature ratio just over the tolerance below} -body {
    hand::check_log [case slope_low] $case_current_ua $case_slope 0.20
} -returnCodes error -match glob -result {ptat: core_ua_80/core_ua_m40 1.1997 is 0.800 times*}

test slope-inside {temperature ratio just inside on both sides} -body {
    list [hand::check_log [case slope_inside_high] $case_current_ua $case_slope 0.20] \
        [hand::check_log [case slope_inside_low] $case_current_ua $case_slope 0.20]
} -result {{1.000 1.200} {1.000 0.800}}

test slope-swapped {a sweep with its ends exchanged fails} -body {
    hand::check_log [case swapped] $case_current_ua $case_slope 0.20
} -returnCodes error -match glob -result {ptat: core_ua_80/core_ua_m40 0.66481 is 0.443 times*}

test current-double {a factor of two fails} -body {
    hand::compare core_ua 1.0 0.5 $tolerance
} -returnCodes error -match glob -result {*2.000 times*}

test log-figure {a log without core_ua_80 fails} -body {
    hand::check_log [case missing_figure] $case_current_ua $case_slope 0.20
} -returnCodes error -match glob -result {*does not print core_ua_80}

test log-garbled {a garbled line fails} -body {
    hand::check_log [case garbled] $case_current_ua $case_slope 0.20
} -returnCodes error -match glob -result {*holds '4.77x-01' for core_ua, not a number}

test log-missing {a missing log fails} -body {
    hand::check_log [case no_such] $case_current_ua $case_slope 0.20
} -returnCodes error -match glob -result {corners: log *no_such.log is missing}

# ------------------------------------------------------------------
# Schematic run at tt_room against the law
# ------------------------------------------------------------------

test ptat-law {core_ua and its sweep of the run log against the law} -body {
    set core [hand::read_core $schematic]
    set current [hand::current_ua $core 25]
    set slope [hand::slope $core]
    lassign [hand::check_log $log_path $current $slope $tolerance] current_ratio slope_ratio
    puts [format "ptat: n %.4f at tt, 25 C, W %s um, L %s um, ratio %d, R %.0f ohm" \
              [hand::slope_factor $core tt 25] [dict get $core w] [dict get $core l] \
              [dict get $core units] [hand::resistance $core]]
    puts [format "ptat: core_ua %s against %.4f uA, ratio %s" \
              [corners::read_figure $log_path core_ua] $current $current_ratio]
    puts [format "ptat: core_ua_80/core_ua_m40 %.4f against %.4f, ratio %s" \
              [expr {[corners::read_figure $log_path core_ua_80] / [corners::read_figure $log_path core_ua_m40]}] \
              $slope $slope_ratio]
    list $current_ratio $slope_ratio
} -match regexp -result {^[01]\.[0-9]{3} [01]\.[0-9]{3}$}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
