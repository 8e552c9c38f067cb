#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# sense_body.tcl  Uncompensated VGS and forward-body correction of the
#                 SG13G2 sense NMOS, from the sense_body bench's logs
# ------------------------------------------------------------------
#
# Usage: tclsh sense_body.tcl tt LOG ss LOG ff LOG sf LOG fs LOG
# Every corner's log must hold the whole grid of the bench. Exit 1 on any
# input that does not read, 2 on a wrong command line.

namespace eval sense_body {
    variable corners {tt ss ff sf fs}
    variable temps   {-40 -10 25 55 80}
    variable currents {0.1 0.5 2}
    variable biases  {0 0.1 0.2 0.3 0.4 0.5 0.6}
    variable marker  "sense_body: end of deck"
}

# One log: a dict from {temp id bn} to {vgs_mv body_na}
proc sense_body::read_log {path} {
    variable temps
    variable currents
    variable biases
    variable marker
    if {![file readable $path]} {
        error "sense_body: log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first $marker $text] < 0} {
        error "sense_body: $path does not reach the end of the bench"
    }
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        # a failed operating point leaves the last values in place
        if {[regexp -nocase {^\s*error|failed|no convergence|singular matrix|no such vector} $line]} {
            error "sense_body: line $number of $path reports '[string trim $line]'"
        }
        if {![string match "row *" $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 6} {
            error "sense_body: line $number of $path is not 'row temp id bn vgs body'"
        }
        lassign $line - temp id bn vgs body
        foreach value [list $temp $id $bn $vgs $body] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "sense_body: line $number of $path holds '$value', not a number"
            }
        }
        set key [list [grid_value $temps $temp] [grid_value $currents $id] [grid_value $biases $bn]]
        if {[lsearch -exact $key {}] >= 0} {
            error "sense_body: line $number of $path is off the bench's grid ($temp C, $id uA, $bn V)"
        }
        if {[dict exists $rows $key]} {
            error "sense_body: line $number of $path repeats $temp C, $id uA, $bn V"
        }
        dict set rows $key [list $vgs $body]
    }
    set expected [expr {[llength $temps] * [llength $currents] * [llength $biases]}]
    if {[dict size $rows] != $expected} {
        error "sense_body: $path holds [dict size $rows] rows, not $expected"
    }
    return $rows
}

# The grid's own spelling of a value, or empty when it is not on the grid
proc sense_body::grid_value {grid value} {
    foreach point $grid {
        if {abs($point - $value) < 1e-9} {
            return $point
        }
    }
    return ""
}

# Command line: corner and log in pairs, every corner once
proc sense_body::read_all {words} {
    variable corners
    if {[llength $words] % 2} {
        error "sense_body: give each corner with its log (tt LOG ss LOG ...)"
    }
    set logs [dict create]
    foreach {corner path} $words {
        if {$corner ni $corners} {
            error "sense_body: '$corner' is not a corner ([join $corners {, }])"
        }
        if {[dict exists $logs $corner]} {
            error "sense_body: corner $corner is given twice"
        }
        dict set logs $corner [read_log $path]
    }
    foreach corner $corners {
        if {![dict exists $logs $corner]} {
            error "sense_body: no log for corner $corner"
        }
    }
    return $logs
}

# Least and greatest VGS at BN = 0 over corners and temperatures, at one current
proc sense_body::span {logs id} {
    variable corners
    variable temps
    set low {}
    set high {}
    foreach corner $corners {
        foreach temp $temps {
            set vgs [lindex [dict get $logs $corner [list $temp $id 0]] 0]
            if {$low eq "" || $vgs < [lindex $low 0]} {
                set low [list $vgs $corner $temp]
            }
            if {$high eq "" || $vgs > [lindex $high 0]} {
                set high [list $vgs $corner $temp]
            }
        }
    }
    return [list $low $high]
}

# VGS(BN = 0) - VGS(BN) and its secant slope, at one corner, temperature and current
proc sense_body::correction {logs corner temp id bn} {
    set zero [lindex [dict get $logs $corner [list $temp $id 0]] 0]
    set biased [lindex [dict get $logs $corner [list $temp $id $bn]] 0]
    set drop [expr {$zero - $biased}]
    return [list $drop [expr {$bn > 0 ? $drop / 1000.0 / $bn : 0.0}]]
}

# The greatest body current at one BN, with its corner, temperature and current
proc sense_body::body_peak {logs bn} {
    variable corners
    variable temps
    variable currents
    set peak {}
    foreach corner $corners {
        foreach temp $temps {
            foreach id $currents {
                set body [lindex [dict get $logs $corner [list $temp $id $bn]] 1]
                if {$peak eq "" || $body > [lindex $peak 0]} {
                    set peak [list $body $corner $temp $id]
                }
            }
        }
    }
    return $peak
}

proc sense_body::report {logs} {
    variable corners
    variable temps
    variable currents
    variable biases
    set lines {}
    lappend lines "Uncompensated VGS (BN = 0), W = L = 2 um, diode-connected, over corners and temperatures"
    lappend lines [format "%8s  %-22s  %-22s  %8s" "ID uA" "least mV" "greatest mV" "span mV"]
    foreach id $currents {
        lassign [span $logs $id] low high
        lappend lines [format "%8s  %-22s  %-22s  %8.1f" $id \
                           [format "%.1f (%s, %s C)" {*}$low] [format "%.1f (%s, %s C)" {*}$high] \
                           [expr {[lindex $high 0] - [lindex $low 0]}]]
    }
    lappend lines "" "VGS at BN = 0 and 0.5 uA, mV"
    lappend lines [format "%-6s%s" corner [join [lmap temp $temps {format %9s "$temp C"}] ""]]
    foreach corner $corners {
        lappend lines [format "%-6s%s" $corner [join [lmap temp $temps {
            format %9.1f [lindex [dict get $logs $corner [list $temp 0.5 0]] 0]}] ""]]
    }
    foreach temp {25 -40 80} {
        lappend lines "" "Forward body bias at 0.5 uA, $temp C: VGS drop in mV (secant gamma_fwd in V/V)"
        lappend lines [format "%-6s%s" corner [join [lmap bn [lrange $biases 1 end] {format %16s "BN $bn V"}] ""]]
        foreach corner $corners {
            lappend lines [format "%-6s%s" $corner [join [lmap bn [lrange $biases 1 end] {
                format "%16s" [format "%.1f (%.3f)" {*}[correction $logs $corner $temp 0.5 $bn]]}] ""]]
        }
    }
    lappend lines ""
    foreach bn {0.4 0.5 0.6} {
        lassign [body_peak $logs $bn] body corner temp id
        lappend lines [format "Greatest body current at BN = %s V: %.4g nA (%s, %s C, %s uA)" $bn $body $corner $temp $id]
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "sense_body.tcl"} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh sense_body.tcl tt LOG ss LOG ff LOG sf LOG fs LOG"
        exit 2
    }
    if {[catch {sense_body::report [sense_body::read_all $argv]} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
