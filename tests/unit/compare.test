# ------------------------------------------------------------------
# compare.test  Schematic and extracted runs side by side
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root blocks nvtctrl compare.tcl]
source $script

set cases  [file join $root tests cases compare]
set limits [file join $cases limits.toml]

proc run {name} {
    return [file join $::cases $name]
}

proc compare_runs {schematic extracted args} {
    compare::main [list amp [run $schematic] [run $extracted] {*}$args --limits $::limits]
}

# ------------------------------------------------------------------
# Differences
# ------------------------------------------------------------------

test good-pair {every corner of both figures, higher and lower} -body {
    join [compare_runs schematic extracted gain_db ugf_hz] \n
} -result {amp.gain_db
  corner            schematic      extracted   difference
  tt_room                  80             82     +2.500 %
  ss_cold                  76           74.1     -2.500 %
amp.ugf_hz
  corner            schematic      extracted   difference
  tt_room              200000         190000     -5.000 %
  ss_cold              160000         168000     +5.000 %}

test swapped-pair {the runs given the other way round change every sign} -body {
    set differences {}
    foreach line [compare_runs extracted schematic gain_db ugf_hz] {
        if {[regexp {^  (\w+) .* ([-+][0-9.]+) %$} $line -> corner percent]} {
            lappend differences $corner $percent
        }
    }
    set differences
} -result {tt_room -2.439 ss_cold +2.564 tt_room +5.263 ss_cold -4.762}

test difference-negative-schematic {a negative schematic value keeps the sign of the change} -body {
    list [format %+.1f [compare::difference -2.0 -1.0]] [format %+.1f [compare::difference -2.0 -3.0]]
} -result {+50.0 -50.0}

test difference-zero {no percentage of a schematic value of 0} -body {
    compare::difference 0 1e-3
} -result {}

# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

test missing-folder {a run folder that does not exist} -body {
    compare_runs schematic no_such gain_db
} -returnCodes error -match glob -result {compare: run folder */tests/cases/compare/no_such is missing}

test missing-bench {a run folder without the bench} -body {
    compare::main [list ptat [run schematic] [run extracted] core_ua --limits $limits]
} -returnCodes error -match glob -result {corners: */schematic/spec/ptat is missing}

test corner-missing {a locked corner in the schematic run only} -body {
    compare_runs schematic missing_corner gain_db
} -returnCodes error -match glob -result {corners: no log for corner ss_cold in */missing_corner/spec/amp}

test corner-missing-schematic {a locked corner in the extracted run only} -body {
    compare_runs missing_corner extracted gain_db
} -returnCodes error -match glob -result {corners: no log for corner ss_cold in */missing_corner/spec/amp}

test corner-extra {a run of a corner that is not locked} -body {
    compare_runs schematic extra_corner gain_db
} -returnCodes error -match glob -result {compare: */extra_corner holds a run ff_hot of amp, which is in no locked corner}

test value-garbled {a value that is not a number} -body {
    compare_runs schematic garbled gain_db ugf_hz
} -returnCodes error -match glob -result {corners: line 13 of */garbled/spec/amp/ss_cold/run.log holds '1.6x0000e+05' for ugf_hz, not a number}

test figure-missing {a run without the figure} -body {
    compare_runs schematic missing_figure gain_db ugf_hz
} -returnCodes error -match glob -result {corners: */missing_figure/spec/amp/tt_room/run.log does not print ugf_hz}

test figure-name {a figure that is not a name} -body {
    compare_runs schematic extracted gain.db
} -returnCodes error -result {compare: 'gain.db' is not a bench or figure name}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

test cli-report {the report's first lines} -body {
    set output [exec [info nameofexecutable] $script amp [run schematic] [run extracted] pm_deg --limits $limits]
    split $output \n
} -result {amp.pm_deg {  corner            schematic      extracted   difference} {  tt_room             53.5609        53.5609     +0.000 %} {  ss_cold             53.5609        53.5609     +0.000 %}}

test cli-usage {too few words exit 2} -body {
    catch {exec [info nameofexecutable] $script amp [run schematic]} output options
    list [lindex [dict get $options -errorcode] end] [string match {compare: usage:*} $output]
} -result {2 1}

test cli-refusal {a refused run exits 1 with the reason} -body {
    catch {exec [info nameofexecutable] $script amp [run schematic] [run garbled] ugf_hz --limits $limits} output options
    list [lindex [dict get $options -errorcode] end] [string match {corners: line 13 of *} $output]
} -result {1 1}

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
