#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# devices.tcl  Sizing rows against the top cell's operating point
# ------------------------------------------------------------------

namespace eval ilibs {
    variable root [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] ilibs]
}
foreach part {ekv reduce pelgrom kit spice runner table solve request prove} {
    source [file join $ilibs::root lib $part.tcl]
}

namespace eval devices {
    variable root    [file dirname $ilibs::root]
    variable request [file join $root blocks nvtctrl sizing.tcl]
    variable pending [file join $root signoff pending]
    variable figures {id vgs vsb gm}
    variable corner  tt
    variable temp    25
    variable marker  "devices: end of deck"
    variable prefix  ilibs:nvtctrl:op_
    # ngspice can print an error after other text on the same line
    variable errors  {error|aborted|failed|singular matrix|no convergence|timestep too small|no such|not available}
}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

proc devices::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "devices: $what holds '$value', not a number"
    }
    return [expr {double($value)}]
}

# The bench's figures as a dict from row to {id vgs vsb gm}
proc devices::read_log {path} {
    variable marker
    variable figures
    variable errors
    if {![file isfile $path] || ![file readable $path]} {
        error "devices: log $path is missing"
    }
    if {[catch {ilibs::runner::check_log $path $marker $errors} message]} {
        error "devices: [regsub {^ilibs: } $message {}]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    set number 0
    set pattern [format {^\s*([a-z][a-z0-9_]*)_(%s)\s*=\s*(.*?)\s*$} [join $figures |]]
    foreach line [split $text \n] {
        incr number
        if {![regexp $pattern $line -> row figure value]} {
            continue
        }
        if {[dict exists $values $row $figure]} {
            error "devices: $path prints ${row}_$figure twice (line $number)"
        }
        dict set values $row $figure [number $value "line $number of $path"]
    }
    return $values
}

# Every row of the request with all four figures, and no other row
proc devices::measured {values names path} {
    variable figures
    foreach row [dict keys $values] {
        if {$row ni $names} {
            error "devices: $path prints figures of $row, which the request does not hold"
        }
    }
    foreach row $names {
        if {![dict exists $values $row]} {
            error "devices: $path prints no figure of row $row"
        }
        foreach figure $figures {
            if {![dict exists $values $row $figure]} {
                error "devices: $path prints no ${row}_$figure"
            }
        }
        if {!([dict get $values $row id] > 0)} {
            error [format "devices: row %s carries %.4g A, not a forward current" $row [dict get $values $row id]]
        }
    }
    return $values
}

# Rows of the form ilibs:nvtctrl:op_ROW in the pending list, read as the
# proof reads its own rows
proc devices::listed {path} {
    set names {}
    if {[catch {ilibs::prove::listed [dict create name nvtctrl] $path} rows]} {
        error "devices: [regsub {^ilibs: } $rows {}]"
    }
    foreach name $rows {
        if {[regexp {^op_(.+)$} $name -> row]} {
            lappend names $row
        }
    }
    return $names
}

# ------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------

# Pass or the figures missed, from the proof's tolerances. Errors are
# predicted minus simulated, gm/ID relative to the simulated value.
proc devices::verdict {predicted simulated} {
    set tolerance $ilibs::prove::tolerance
    set vgs [expr {[dict get $predicted vgs] - [dict get $simulated vgs]}]
    set gmid [expr {([dict get $predicted gmid] - [dict get $simulated gmid]) / [dict get $simulated gmid]}]
    set missed {}
    if {abs($vgs) > [dict get $tolerance vgs]} {
        lappend missed VGS
    }
    if {abs($gmid) > [dict get $tolerance gmid]} {
        lappend missed gm/ID
    }
    return [list $vgs $gmid $missed]
}

# One row: its W and L as ilibs size gives them, then the solver at the
# measured current and VSB. State off (below the stored IC), refused or
# compared.
proc devices::judge {kit name device request measured} {
    variable corner
    variable temp
    set sizing [ilibs::solve::size $kit $device $request]
    set width [dict get $sizing main w]
    set length [dict get $sizing main l]
    set id [dict get $measured id]
    set vsb [dict get $measured vsb]
    set row [dict create name $name device $device id $id vsb $vsb]

    set entry [ilibs::solve::table $kit $device]
    set point [ilibs::solve::point $entry $corner $temp $length $width]
    set ic [expr {$id * $length / ($width * [dict get $point ispec_sq])}]
    dict set row ic $ic
    if {$ic < [lindex $ilibs::solve::ic_range 0]} {
        return [dict merge $row [dict create state off]]
    }

    set asked [dict create id $id l $length w $width vsb $vsb]
    if {[catch {ilibs::solve::bias $entry $asked $corner $temp} prediction]} {
        return [dict merge $row [dict create state refused reason [regsub {^ilibs: } $prediction {}]]]
    }
    set gm [dict get $measured gm]
    if {!($gm > 0)} {
        error "devices: row $name has gm = $gm S at [format %.4g $id] A"
    }
    set simulated [dict create vgs [dict get $measured vgs] gmid [expr {$gm / $id}]]
    lassign [verdict $prediction $simulated] vgs_error gmid_error missed
    return [dict merge $row [dict create state compared predicted $prediction simulated $simulated \
                                 vgs_error $vgs_error gmid_error $gmid_error missed $missed]]
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

proc devices::cells {row} {
    set head [list [dict get $row name] [dict get $row device] [format %.4g [expr {[dict get $row id] * 1e6}]] \
                  [format %.1f [expr {round([dict get $row vsb] * 1e4) / 10.0}]] \
                  [expr {[dict exists $row ic] ? [format %.3g [dict get $row ic]] : ""}]]
    switch -- [dict get $row state] {
        off {
            return [concat $head {"" "" "" "" "" "" "off, outside the tables"}]
        }
        refused {
            return [concat $head [list "" "" "" "" "" "" "miss (refused: [dict get $row reason])"]]
        }
    }
    set predicted [dict get $row predicted]
    set simulated [dict get $row simulated]
    set missed [dict get $row missed]
    return [concat $head [list [format %.2f [expr {[dict get $predicted vgs] * 1e3}]] \
                              [format %.2f [expr {[dict get $simulated vgs] * 1e3}]] \
                              [format %+.2f [expr {[dict get $row vgs_error] * 1e3}]] \
                              [format %.2f [dict get $predicted gmid]] \
                              [format %.2f [dict get $simulated gmid]] \
                              [format "%+.1f %%" [expr {[dict get $row gmid_error] * 100}]] \
                              [expr {[llength $missed] ? "miss ([join $missed {, }])" : "pass"}]]]
}

proc devices::missed {row} {
    switch -- [dict get $row state] {
        off      { return 0 }
        refused  { return 1 }
        compared { return [expr {[llength [dict get $row missed]] > 0}] }
    }
}

# What a MISS line says of one row
proc devices::summary {row} {
    if {[dict get $row state] eq "refused"} {
        return "refused: [dict get $row reason]"
    }
    return [format "VGS %.2f mV predicted, %.2f mV simulated (%+.2f mV), gm/ID %.2f /V predicted, %.2f /V simulated (%+.1f %%)" \
                [expr {[dict get $row predicted vgs] * 1e3}] [expr {[dict get $row simulated vgs] * 1e3}] \
                [expr {[dict get $row vgs_error] * 1e3}] [dict get $row predicted gmid] \
                [dict get $row simulated gmid] [expr {[dict get $row gmid_error] * 100}]]
}

# The table and MISS lines, and the reasons to fail (empty when it holds)
proc devices::report {rows listed log} {
    variable corner
    variable temp
    variable prefix
    set tolerance $ilibs::prove::tolerance
    set lines [list [format "Every row of the sizing request at %s, %s C, at the drain current and VSB of its first unit\
                             in %s, against that unit's operating point. Errors are predicted minus simulated, gm/ID\
                             relative to the simulated value, held to %g mV on VGS and %g %% on gm/ID." \
                         $corner $temp $log [expr {[dict get $tolerance vgs] * 1e3}] \
                         [expr {[dict get $tolerance gmid] * 100}]] ""]
    lappend lines "| Row | Device | ID (uA) | VSB (mV) | IC | VGS predicted (mV) | VGS simulated (mV) | VGS error (mV)\
                   | gm/ID predicted (1/V) | gm/ID simulated (1/V) | gm/ID error | Verdict |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend lines "| [join [cells $row] { | }] |"
    }

    set compared 0
    set off {}
    set notes {}
    set problems {}
    foreach row $rows {
        set name [dict get $row name]
        switch -- [dict get $row state] {
            compared { incr compared }
            off      { lappend off $name }
        }
        set miss [missed $row]
        if {$miss && $name in $listed} {
            lappend notes "MISS (listed) $name [summary $row]"
        } elseif {$miss} {
            lappend notes "MISS (not listed) $name [summary $row]"
            lappend problems "$name misses and is not listed as $prefix$name"
        } elseif {$name in $listed} {
            lappend problems "$name does not miss, but is listed as $prefix$name"
        }
    }
    set count [format "%d of %d rows compared" $compared [llength $rows]]
    if {[llength $off]} {
        append count [format ", %d off (%s)" [llength $off] [join $off {, }]]
    }
    lappend lines "" "$count."
    if {[llength $notes]} {
        lappend lines "" {*}$notes
    }
    return [list $lines $problems]
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

proc devices::parse_command {words} {
    variable request
    variable pending
    set options [dict create request $request pending $pending]
    set log ""
    while {[llength $words]} {
        set words [lassign $words word]
        switch -- $word {
            --request - --pending {
                if {[llength $words] == 0} {
                    error "devices: $word needs a file"
                }
                set words [lassign $words value]
                dict set options [string range $word 2 end] $value
            }
            default {
                if {[string match --* $word] || $log ne ""} {
                    error "devices: unexpected '$word'"
                }
                set log $word
            }
        }
    }
    if {$log eq ""} {
        error "devices: give the bench's log"
    }
    dict set options log $log
    return $options
}

# Command line to the report's lines and the reasons to fail
proc devices::main {options} {
    set request [ilibs::request::read [dict get $options request]]
    set kit [ilibs::kit::load [dict get $request kit]]
    set names [lmap entry [dict get $request devices] {lindex $entry 0}]
    set log [dict get $options log]
    set values [measured [read_log $log] $names $log]
    set listed [listed [dict get $options pending]]
    set rows {}
    foreach entry [dict get $request devices] {
        lassign $entry name device asked
        if {[catch {judge $kit $name $device $asked [dict get $values $name]} row]} {
            error "devices: row $name: [regsub {^(ilibs|devices): } $row {}]"
        }
        lappend rows $row
    }
    return [report $rows $listed $log]
}

if {[info exists argv0] && [file tail $argv0] eq "devices.tcl"} {
    if {[catch {devices::parse_command $argv} options]} {
        puts stderr $options
        puts stderr "usage: tclsh devices.tcl LOG \[--request FILE\] \[--pending FILE\]"
        exit 2
    }
    if {[catch {devices::main $options} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result lines problems
    puts [join $lines \n]
    if {[llength $problems]} {
        puts stderr "devices: [join $problems {; }]"
        exit 1
    }
}
