#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# corners.tcl  One bench figure over the corners of a run
# ------------------------------------------------------------------
#
# Usage: tclsh corners.tcl FIGURE CORNER LOG [CORNER LOG ...]
#        tclsh corners.tcl BENCH.FIGURE --out OUT [--limits LIMITS]
#                          [--listed PENDING]
# With --out every locked corner of LIMITS must have one run in
# OUT/spec/BENCH. With --listed a run that stopped with an error is a
# listed miss when a row of PENDING names it as "BENCH run FOLDER".
# Exit 1 on any input that does not read, 2 on a wrong command line.

namespace eval corners {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable limits [file join $root signoff nvtctrl_sky130.limits.toml]
}

# The value printed as "NAME = number" in one log
proc corners::read_figure {path name} {
    if {![file isfile $path] || ![file readable $path]} {
        error "corners: log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set value ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> key found]} {
            continue
        }
        if {$key ne $name} {
            continue
        }
        if {$value ne ""} {
            error "corners: $path prints $name twice (line $number)"
        }
        if {![string is double -strict $found] || [regexp -nocase {nan|inf} $found]} {
            error "corners: line $number of $path holds '$found' for $name, not a number"
        }
        set value $found
    }
    if {$value eq ""} {
        error "corners: $path does not print $name"
    }
    return $value
}

# The [[corner]] tables of a limits file, in order, each a dict of its
# plain keys (name, process, vdd, temp, res, cap)
proc corners::tables {path} {
    if {![file readable $path]} {
        error "corners: limits file $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set tables {}
    set inside 0
    foreach line $lines {
        if {[regexp {^\s*\[} $line]} {
            set inside [regexp {^\s*\[\[corner\]\]\s*$} $line]
            if {$inside} {
                lappend tables [dict create]
            }
            continue
        }
        if {$inside && [regexp {^\s*([a-z_]+)\s*=\s*(?:"([^"]*)"|([-+0-9.eE]+))\s*(?:#.*)?$} $line -> key text number]} {
            lset tables end [dict replace [lindex $tables end] $key [expr {$number eq "" ? $text : $number}]]
        }
    }
    if {[llength $tables] == 0} {
        error "corners: $path has no corners"
    }
    foreach table $tables {
        if {![dict exists $table name]} {
            error "corners: $path has a corner without a name"
        }
    }
    return $tables
}

# Corner names of the [[corner]] tables of a limits file, in order
proc corners::locked {path} {
    return [lmap table [tables $path] {dict get $table name}]
}

# Corner and log pairs of a signoff sim folder. A run with --at has
# folders such as tt_room_vdd_1.08, which stand for tt_room.
proc corners::folder_pairs {out bench names} {
    set folder [file join $out spec $bench]
    if {![file isdirectory $folder]} {
        error "corners: $folder is missing"
    }
    set runs [lmap path [glob -nocomplain -directory $folder -type d *] {file tail $path}]
    set pairs {}
    foreach name $names {
        set pattern "^[regsub -all {\W} $name {\\&}]"
        append pattern {(_[a-z]+_[-+0-9.e]+)*$}
        set matches [lsearch -all -inline -regexp $runs $pattern]
        if {[llength $matches] == 0} {
            error "corners: no log for corner $name in $folder"
        }
        if {[llength $matches] > 1} {
            error "corners: corner $name has [llength $matches] runs in $folder ([join [lsort $matches] {, }]), give the logs in pairs"
        }
        lappend pairs $name [file join $folder [lindex $matches 0] run.log]
    }
    return $pairs
}

# Corner and log pairs as a dict from corner to log. With known corners,
# every one of them must be given and no other.
proc corners::pairs {words {known {}}} {
    if {[llength $words] == 0 || [llength $words] % 2} {
        error "corners: give each corner with its log (tt_room LOG tt_cold LOG ...)"
    }
    set logs [dict create]
    foreach {corner path} $words {
        if {[llength $known] && $corner ni $known} {
            error "corners: '$corner' is not a corner ([join $known {, }])"
        }
        if {[dict exists $logs $corner]} {
            error "corners: corner $corner is given twice"
        }
        dict set logs $corner $path
    }
    foreach corner $known {
        if {![dict exists $logs $corner]} {
            error "corners: no log for corner $corner"
        }
    }
    return $logs
}

# Corner and log pairs to a dict from corner to value
proc corners::read_all {name pairs} {
    set values [dict create]
    dict for {corner path} [pairs $pairs] {
        dict set values $corner [read_figure $path $name]
    }
    return $values
}

# Least and greatest value, each with every corner that holds it, and
# the spread between them
proc corners::extremes {values} {
    set least {}
    set greatest {}
    dict for {corner value} $values {
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value [list $corner]]
        } elseif {$value == [lindex $least 0]} {
            lset least 1 end+1 $corner
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value [list $corner]]
        } elseif {$value == [lindex $greatest 0]} {
            lset greatest 1 end+1 $corner
        }
    }
    set spread [expr {[lindex $greatest 0] - [lindex $least 0]}]
    return [list $least $greatest $spread]
}

# ------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------

# Run folders that the rows of a pending list name as "BENCH run
# FOLDER", as a dict from FOLDER to the row's key
proc corners::listed_runs {pending bench} {
    if {![file isfile $pending] || ![file readable $pending]} {
        error "corners: pending list $pending is missing"
    }
    set channel [open $pending r]
    set lines [split [read $channel] \n]
    close $channel
    set listed [dict create]
    foreach line $lines {
        if {[string match "#*" $line] || ![regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            continue
        }
        set pattern "(?:^|\\s)[regsub -all {\W} $bench {\\&}] run (\[A-Za-z0-9_.+-\]*\[A-Za-z0-9_\])"
        foreach {-> folder} [regexp -all -inline $pattern $reason] {
            dict set listed $folder $key
        }
    }
    return $listed
}

# The error that stopped a run, or "" for a run that went on
proc corners::stopped {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "corners: log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*Error: (.*?)\s*$} $text -> reason]} {
        return $reason
    }
    return ""
}

# Pairs split into the runs to read and the listed misses. Returns
# {pairs misses}, misses a dict from corner to {key reason}.
proc corners::split_listed {name pairs listed} {
    set kept {}
    set misses [dict create]
    foreach {corner path} $pairs {
        set folder [file tail [file dirname $path]]
        set reason [stopped $path]
        if {$reason eq ""} {
            if {[dict exists $listed $folder]} {
                set value [read_figure $path $name]
                error "corners: $folder is listed as [dict get $listed $folder], but its run gives $name = $value"
            }
            lappend kept $corner $path
        } elseif {[dict exists $listed $folder]} {
            dict set misses $corner [list [dict get $listed $folder] $reason]
        } else {
            error "corners: the run of $folder stopped ($reason), and no pending row lists it"
        }
    }
    if {[llength $kept] == 0} {
        error "corners: every run is a listed miss, so $name has no value"
    }
    return [list $kept $misses]
}

proc corners::report {figure values {misses {}}} {
    set lines [list $figure]
    dict for {corner value} $values {
        lappend lines [format "  %-20s %s" $corner $value]
    }
    dict for {corner miss} $misses {
        lassign $miss key reason
        lappend lines [format "  %-20s MISS (listed as %s) %s" $corner $key $reason]
    }
    lassign [extremes $values] least greatest spread
    lappend lines [format "  %-20s %s at %s" least [lindex $least 0] [join [lindex $least 1] {, }]]
    lappend lines [format "  %-20s %s at %s" greatest [lindex $greatest 0] [join [lindex $greatest 1] {, }]]
    lappend lines [format "  %-20s %.6g" spread $spread]
    return $lines
}

# Command line to the report's lines
proc corners::main {words} {
    variable limits
    set figure [lindex $words 0]
    if {![regexp {^(?:([A-Za-z_][A-Za-z0-9_]*)\.)?([A-Za-z_][A-Za-z0-9_]*)$} $figure -> bench name]} {
        error "corners: '$figure' is not a figure name (NAME or BENCH.NAME)"
    }
    set rest [lrange $words 1 end]
    set misses {}
    if {[lindex $rest 0] eq "--out"} {
        if {$bench eq ""} {
            error "corners: with --out the figure is BENCH.NAME (got '$figure')"
        }
        if {[llength $rest] % 2} {
            error "corners: usage: corners.tcl BENCH.FIGURE --out OUT \[--limits LIMITS\] \[--listed PENDING\]"
        }
        set options [dict create --limits $limits --listed ""]
        foreach {option value} [lrange $rest 2 end] {
            if {![dict exists $options $option]} {
                error "corners: unknown option '$option'"
            }
            dict set options $option $value
        }
        set rest [folder_pairs [lindex $rest 1] $bench [locked [dict get $options --limits]]]
        if {[dict get $options --listed] ne ""} {
            lassign [split_listed $name $rest [listed_runs [dict get $options --listed] $bench]] rest misses
        }
    }
    return [report $figure [read_all $name $rest] $misses]
}

if {[info exists argv0] && [file tail $argv0] eq "corners.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh corners.tcl FIGURE CORNER LOG \[CORNER LOG ...\]"
        puts stderr "       tclsh corners.tcl BENCH.FIGURE --out OUT \[--limits LIMITS\]"
        exit 2
    }
    if {[catch {corners::main $argv} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
