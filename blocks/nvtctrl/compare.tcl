#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# compare.tcl  Schematic and extracted bench figures per corner
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval compare {}

# Corner and log pairs of one signoff sim folder, with no run beyond
# the locked corners
proc compare::logs {out bench names} {
    if {![file isdirectory $out]} {
        error "compare: run folder $out is missing"
    }
    set pairs [corners::folder_pairs $out $bench $names]
    set used [lmap {corner path} $pairs {file tail [file dirname $path]}]
    foreach run [lsort [glob -nocomplain -directory [file join $out spec $bench] -type d *]] {
        if {[file tail $run] ni $used} {
            error "compare: $out holds a run [file tail $run] of $bench, which is in no locked corner"
        }
    }
    return $pairs
}

# Extracted against schematic in percent of the schematic's magnitude,
# or "" where the schematic value is 0
proc compare::difference {schematic extracted} {
    if {$schematic == 0} {
        return ""
    }
    return [expr {($extracted - $schematic) / abs($schematic) * 100.0}]
}

proc compare::table {bench figure schematic_logs extracted_logs} {
    set lines [list $bench.$figure [format "  %-12s %14s %14s %12s" corner schematic extracted difference]]
    foreach {corner path} $schematic_logs {
        set schematic [corners::read_figure $path $figure]
        set extracted [corners::read_figure [dict get $extracted_logs $corner] $figure]
        set percent [difference $schematic $extracted]
        if {$percent eq ""} {
            set shown "undefined, schematic 0"
        } else {
            set shown [format "%+.3f %%" $percent]
        }
        lappend lines [format "  %-12s %14.6g %14.6g %12s" $corner $schematic $extracted $shown]
    }
    return $lines
}

proc compare::usage {message} {
    return -code error -errorcode {COMPARE USAGE} "compare: $message"
}

# Command line to the report's lines
proc compare::main {words} {
    set limits $corners::limits
    if {[set at [lsearch -exact $words --limits]] >= 0} {
        if {$at + 1 >= [llength $words]} {
            usage "--limits needs a file"
        }
        set limits [lindex $words $at+1]
        set words [lreplace $words $at $at+1]
    }
    if {[llength $words] < 4} {
        usage "usage: compare.tcl BENCH SCHEMATIC_OUT EXTRACTED_OUT FIGURE \[FIGURE ...\] \[--limits LIMITS\]"
    }
    lassign $words bench schematic_out extracted_out
    set figures [lrange $words 3 end]
    foreach name [list $bench {*}$figures] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            usage "'$name' is not a bench or figure name"
        }
    }
    set names [corners::locked $limits]
    set schematic [logs $schematic_out $bench $names]
    set extracted [logs $extracted_out $bench $names]
    set lines {}
    foreach figure $figures {
        lappend lines {*}[table $bench $figure $schematic $extracted]
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "compare.tcl"} {
    if {[catch {compare::main $argv} lines options]} {
        puts stderr $lines
        exit [expr {[dict get $options -errorcode] eq {COMPARE USAGE} ? 2 : 1}]
    }
    puts [join $lines \n]
}
