# ------------------------------------------------------------------
# sizing.test  Schematic transistors against the sizing request
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
namespace eval ilibs {
    variable root [file join $::root ilibs]
}
foreach part {kit request} {
    source [file join $ilibs::root lib $part.tcl]
}
set cases [file join $root tests cases sizing]

# ------------------------------------------------------------------
# Schematic reader
# ------------------------------------------------------------------

# Every X line of every *.spice in a folder, as {cell name model parameters}
proc instances {folder} {
    if {![file isdirectory $folder]} {
        error "sizing: schematic folder $folder is missing"
    }
    set paths [lsort [glob -nocomplain -directory $folder *.spice]]
    if {![llength $paths]} {
        error "sizing: no schematic (*.spice) in $folder"
    }
    set found {}
    foreach path $paths {
        set channel [open $path r]
        set text [read $channel]
        close $channel

        # continuation lines
        set statements {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {![llength $statements]} {
                    error "sizing: $path begins with a continuation line"
                }
                lset statements end "[lindex $statements end] [string range $line 1 end]"
            } else {
                lappend statements $line
            }
        }

        set file_cell [file rootname [file tail $path]]
        set cell $file_cell
        foreach statement $statements {
            set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $statement =]]
            switch -glob -nocase -- [lindex $words 0] {
                .subckt { set cell [lindex $words 1] }
                .ends   { set cell $file_cell }
                X* {
                    set model ""
                    set parameters {}
                    foreach word [lrange $words 1 end] {
                        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                            dict set parameters [string tolower $key] $value
                        } else {
                            set model $word
                        }
                    }
                    lappend found [list $cell [lindex $words 0] $model $parameters]
                }
            }
        }
    }
    return $found
}

# The longest row whose name is the instance's name, or the instance's
# name without a trailing _N
proc row_of {name rows} {
    set best ""
    foreach row $rows {
        set rest [string range $name [string length $row] end]
        if {[string first $row $name] == 0 && ($rest eq "" || [regexp {^_[0-9]+$} $rest])
                && [string length $row] > [string length $best]} {
            set best $row
        }
    }
    return $best
}

# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------

# Junction area (um^2) or perimeter (um) of a single-finger unit whose
# source and drain each end 0.285 um past the gate, as the nfet leaf
# with tied end dummies draws them
proc drawn_junction {key width} {
    set extension 0.285
    if {$key in {ad as}} {
        return [expr {$extension * $width}]
    }
    return [expr {2 * ($width + $extension)}]
}

# One line per disagreement between a request and a schematic folder
proc check {request_path folder} {
    set request [ilibs::request::read $request_path]
    set kit_name [dict get $request kit]
    if {$kit_name ni [ilibs::kit::known]} {
        error "sizing: request $request_path names kit '$kit_name', which ilibs does not know"
    }
    set kit [ilibs::kit::read_file [file join $ilibs::root kits $kit_name.tcl]]
    set lines {}

    # rows
    set rows [dict create]
    foreach entry [dict get $request devices] {
        lassign $entry row device options
        if {![dict exists $kit devices $device model]} {
            lappend lines "row $row: device $device is not one of kit $kit_name"
        }
        if {![dict exists $options w]} {
            lappend lines "row $row: no --w"
        }
        foreach key {w l} {
            if {[dict exists $options $key] && ![string is double -strict [dict get $options $key]]} {
                lappend lines "row $row: --$key [dict get $options $key] is not a number"
                dict unset options $key
            }
        }
        dict set rows $row [list $device $options]
    }

    # instances
    set used [dict create]
    foreach instance [instances $folder] {
        lassign $instance cell name model parameters
        if {![string match -nocase {sky130_fd_pr__[np]fet_*} $model]} {
            continue
        }
        set row [row_of [string range $name 1 end] [dict keys $rows]]
        if {$row eq ""} {
            lappend lines "cell $cell instance $name: no row"
            continue
        }
        dict set used $row 1
        lassign [dict get $rows $row] device options
        set problems {}
        if {[dict exists $kit devices $device model]} {
            set expected [dict get $kit devices $device model]
            if {![string equal -nocase $model $expected]} {
                lappend problems "model $model where the row has $expected"
            }
        }
        foreach key {w l} {
            if {![dict exists $options $key]} {
                continue
            }
            set drawn [dict get $options $key]
            if {![dict exists $parameters $key]} {
                lappend problems "no $key"
            } elseif {![string is double -strict [set value [dict get $parameters $key]]]} {
                lappend problems "$key=$value is not a number"
            } elseif {abs($value - $drawn) > 1e-6} {
                lappend problems "$key=$value where the row has --$key $drawn"
            }
        }
        foreach key {ad as pd ps} {
            if {![dict exists $parameters $key]} {
                lappend problems "no $key"
            } elseif {![string is double -strict [set value [dict get $parameters $key]]] || !($value > 0)} {
                lappend problems "$key=$value is not a positive number"
            } elseif {[dict exists $options w]} {
                set drawn [drawn_junction $key [dict get $options w]]
                if {abs($value - $drawn) > 1e-3} {
                    lappend problems [format "%s=%s where a unit of W = %s draws %.4g" \
                                          $key $value [dict get $options w] $drawn]
                }
            }
        }
        if {[dict exists $parameters m]} {
            lappend problems "m=[dict get $parameters m], where units must be repeated"
        }
        foreach problem $problems {
            lappend lines "cell $cell instance $name row $row: $problem"
        }
    }

    foreach row [dict keys $rows] {
        if {![dict exists $used $row]} {
            lappend lines "row $row: used by no instance"
        }
    }
    return [join $lines \n]
}

proc case {request folder} {
    check [file join $::cases $request] [file join $::cases $folder]
}

# ------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------

# Rows of a pending list keyed ilibs:KIT:no_row_ROW, as a dict from ROW
# to its key. Such a row stands for instances that the tool cannot size.
proc listed_rows {pending kit_name} {
    if {![file readable $pending]} {
        error "sizing: pending list $pending is missing"
    }
    set channel [open $pending r]
    set text [read $channel]
    close $channel
    set listed [dict create]
    foreach line [split $text \n] {
        if {[regexp "^(ilibs:$kit_name:no_row_(\\S+))\\s" $line -> key row]} {
            dict set listed $row $key
        }
    }
    return $listed
}

# The check's lines with each listed "no row" instance moved to a miss.
# Returns {misses lines}. A listed row that no instance misses is an
# error line, because its pending row must then go.
proc sort_listed {lines listed} {
    set misses {}
    set rest {}
    set hit [dict create]
    foreach line [split $lines \n] {
        if {$line eq ""} {
            continue
        }
        if {[regexp {^cell \S+ instance X(\S+?)(?:_[0-9]+)?: no row$} $line -> row] && [dict exists $listed $row]} {
            lappend misses "MISS (listed as [dict get $listed $row]) $line"
            dict set hit $row 1
            continue
        }
        lappend rest $line
    }
    foreach row [dict keys $listed] {
        if {![dict exists $hit $row]} {
            lappend rest "row $row: listed as [dict get $listed $row], but no instance misses its row"
        }
    }
    return [list $misses [join $rest \n]]
}

# ------------------------------------------------------------------
# NVTCTRL
# ------------------------------------------------------------------

test nvtctrl {every transistor of blocks/nvtctrl on its row of sizing.tcl, but listed misses} -body {
    set lines [check [file join $root blocks nvtctrl sizing.tcl] [file join $root blocks nvtctrl]]
    lassign [sort_listed $lines [listed_rows [file join $root signoff pending] sky130]] misses rest
    foreach miss $misses {
        puts "  $miss"
    }
    set rest
} -result {}

# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

test good {a cell on its rows, one instance continued on a + line} -body {
    case request.tcl good
} -result {}

test w-off {a width 0.01 um off} -body {
    case request.tcl w_off
} -result {cell amp instance Xpair_2 row pair: w=4.01 where the row has --w 4}

test l-off {a length 0.01 um off} -body {
    case request.tcl l_off
} -result {cell amp instance Xload row load: l=3.99 where the row has --l 4}

test model {a model of another device} -body {
    case request.tcl model
} -result {cell amp instance Xpair_2 row pair: model sky130_fd_pr__nfet_01v8 where the row has sky130_fd_pr__nfet_01v8_lvt}

test no-ad {ad missing from a continuation line} -body {
    case request.tcl no_ad
} -result {cell amp instance Xpair_1 row pair: no ad}

test zero-pd {a zero perimeter} -body {
    case request.tcl zero_pd
} -result {cell amp instance Xload row load: pd=0 is not a positive number}

test stale-ad {a drain area 0.002 um^2 off the unit's drawn area} -body {
    case request.tcl stale_ad
} -result {cell amp instance Xpair_2 row pair: ad=1.142 where a unit of W = 4 draws 1.14}

test m2 {a multiplier} -body {
    case request.tcl m2
} -result {cell amp instance Xload row load: m=2, where units must be repeated}

test no-row {an instance with no row} -body {
    case request.tcl no_row
} -result {cell amp instance Xtail_1: no row}

test listed-miss {a listed row with no row in the request} -body {
    set listed [listed_rows [file join $cases pending_listed] sky130]
    sort_listed [case request.tcl no_row] $listed
} -result {{{MISS (listed as ilibs:sky130:no_row_tail) cell amp instance Xtail_1: no row}} {}}

test listed-other-kit {a row listed for another kit leaves the miss standing} -body {
    set listed [listed_rows [file join $cases pending_listed] nokit]
    sort_listed [case request.tcl no_row] $listed
} -result {{} {cell amp instance Xtail_1: no row}}

test listed-stale {a listed row whose instances all have rows} -body {
    set listed [listed_rows [file join $cases pending_listed] sky130]
    sort_listed [case request.tcl good] $listed
} -result {{} {row tail: listed as ilibs:sky130:no_row_tail, but no instance misses its row}}

test listed-near-name {a listed row does not take an instance of a longer name} -body {
    sort_listed "cell amp instance Xtail_extra_1: no row" [dict create tail ilibs:sky130:no_row_tail]
} -result {{} {cell amp instance Xtail_extra_1: no row
row tail: listed as ilibs:sky130:no_row_tail, but no instance misses its row}}

test listed-other-problem {a listed row does not take another problem of its instance} -body {
    sort_listed "cell amp instance Xtail_1 row tail: no ad" [dict create tail ilibs:sky130:no_row_tail]
} -result {{} {cell amp instance Xtail_1 row tail: no ad
row tail: listed as ilibs:sky130:no_row_tail, but no instance misses its row}}

test listed-no-pending {a pending list that is missing} -body {
    listed_rows [file join $cases no_such_pending] sky130
} -returnCodes error -match glob -result {sizing: pending list */no_such_pending is missing}

test unused {a row that no instance uses} -body {
    case unused.tcl good
} -result {row tail: used by no instance}

test no-w {a row without --w} -body {
    case no_w.tcl good
} -result {row load: no --w}

test garbled {a request that does not read} -body {
    case garbled.tcl good
} -returnCodes error -match glob -result {ilibs: request */tests/cases/sizing/garbled.tcl does not read: *}

test nokit {a request on a kit that ilibs does not know} -body {
    case nokit.tcl good
} -returnCodes error -match glob -result {sizing: request */nokit.tcl names kit 'nokit', which ilibs does not know}

test no-folder {a schematic folder that does not exist} -body {
    case request.tcl none
} -returnCodes error -match glob -result {sizing: schematic folder */tests/cases/sizing/none is missing}

test no-schematic {a folder without schematics} -body {
    check [file join $cases request.tcl] $cases
} -returnCodes error -match glob -result {sizing: no schematic (*.spice) in */tests/cases/sizing}

test prefix {rows a_b and a_b_c, instances Xa_b_c_1 and Xa_b_2} -body {
    case prefix.tcl prefix
} -result {}

test longest {the longest row that fits, in both orders of the rows} -body {
    list [row_of a_b_1 {a_b a_b_1}] [row_of a_b_1 {a_b_1 a_b}] [row_of a_b_c {a_b}] [row_of a_b_1_x {a_b a_b_1}]
} -result {a_b_1 a_b_1 {} {}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
