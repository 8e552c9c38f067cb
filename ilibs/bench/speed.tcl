#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# speed.tcl  ilibs size timed against one ngspice operating point
# ------------------------------------------------------------------

namespace eval ilibs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach part {ekv reduce pelgrom kit spice runner table solve request prove} {
    source [file join $ilibs::root lib $part.tcl]
}

namespace eval bench {
    variable usage {usage: tclsh ilibs/bench/speed.tcl [--runs N] [--work DIR]

Times as whole processes, in turn, one ngspice .op of nfet_01v8 at the
W and VGS that ilibs gives for ID = 1 uA, L = 1 um, IC = 1, tt, 25 C,
then ilibs size of the same point, then the NVTCTRL request. One
warm-up of each comes first. Prints every round's wall times and the
two ratios to that round's .op, and their medians.

Options:
  --runs N     counted rounds (default 5)
  --work DIR   folder of the .op deck (default build/ilibs/bench)}
    variable device nfet_01v8
    variable point  {id 1e-6 l 1 ic 1 corner tt temp 25}
}

proc bench::median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# ------------------------------------------------------------------
# The .op deck
# ------------------------------------------------------------------

# The device at the tool's W, L and VGS, its drain at VDD/2 as in the proof
proc bench::deck {kit dir} {
    variable device
    variable point
    set sizing [dict get [ilibs::solve::size $kit $device $point] main]
    set sign [ilibs::prove::polarity $kit $device]
    set lines [ilibs::prove::deck_head $kit $device "ilibs bench: one operating point" \
                   [ilibs::kit::section $kit [dict get $point corner]] [dict merge {vsb 0} $point]]
    set lines [lmap line $lines {
        expr {[string match "Vg *" $line] ? [format "Vg g 0 %.6f" [expr {$sign * [dict get $sizing vgs]}]] : $line}
    }]
    lappend lines {*}[ilibs::prove::device $kit $device m [dict get $sizing w] [dict get $sizing l]]
    lappend lines .control "set num_threads=1" op "print -i(Vdm)" "echo \"$ilibs::prove::marker\"" .endc .end
    file delete -force $dir
    file mkdir $dir
    set channel [open [file join $dir deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    if {[dict exists $kit spiceinit_path]} {
        file copy -force [dict get $kit spiceinit_path] [file join $dir .spiceinit]
    }
}

# ------------------------------------------------------------------
# Timed runs
# ------------------------------------------------------------------

proc bench::timed {command} {
    set start [clock microseconds]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "bench: '[join $command]' failed: $output"
    }
    return [list [expr {([clock microseconds] - $start) * 1e-6}] $output]
}

# The log must reach the deck's end and hold the drain current
proc bench::operating_point {kit dir} {
    set assignments {}
    if {[dict exists $kit env]} {
        dict for {name value} [dict get $kit env] {
            lappend assignments $name=$value
        }
    }
    set log [file join $dir deck.log]
    lassign [timed [list env {*}$assignments sh -c {cd "$1" && exec ngspice -b deck.sp >deck.log 2>&1} bench $dir]] seconds
    ilibs::prove::check_log $log
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^-i\(vdm\)\s*=\s*(\S+)} $text -> current] || ![string is double -strict $current]} {
        error "bench: $log holds no drain current"
    }
    return $seconds
}

proc bench::run {argv} {
    variable usage
    variable device
    variable point
    set root [file dirname $::ilibs::root]
    set runs 5
    set work [file join $root build ilibs bench]
    if {"--help" in $argv || "-h" in $argv} {
        puts $usage
        return
    }
    if {[llength $argv] % 2} {
        error "bench: option [lindex $argv end] needs a value\n$usage"
    }
    foreach {key value} $argv {
        switch -- $key {
            --runs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "bench: --runs must be a positive whole number, not '$value'"
                }
                set runs $value
            }
            --work  { set work $value }
            default { error "bench: unknown option '$key'\n$usage" }
        }
    }

    set kit [ilibs::kit::load sky130]
    deck $kit $work
    set tool [list [info nameofexecutable] [file join $::ilibs::root bin ilibs]]
    set single [list {*}$tool size sky130 $device]
    dict for {key value} $point {
        lappend single --$key $value
    }
    set request [list {*}$tool size --request [file join $root blocks nvtctrl sizing.tcl]]

    puts "one .op: ngspice -b [file join $work deck.sp]"
    puts "size:    ilibs [join [lrange $single 2 end]]"
    puts "request: ilibs size --request blocks/nvtctrl/sizing.tcl"
    operating_point $kit $work
    timed $single
    timed $request
    puts ""
    puts [format "%-7s %9s %9s %9s %9s %11s" round ".op s" "size s" "request s" size/.op request/.op]
    set rows {}
    for {set round 1} {$round <= $runs} {incr round} {
        set op [operating_point $kit $work]
        set size [lindex [timed $single] 0]
        set block [lindex [timed $request] 0]
        set row [list $op $size $block [expr {$size / $op}] [expr {$block / $op}]]
        lappend rows $row
        puts [format "%-7d %9.3f %9.3f %9.3f %9.4f %11.4f" $round {*}$row]
    }
    set medians [lmap column {0 1 2 3 4} {median [lmap row $rows {lindex $row $column}]}]
    puts [format "%-7s %9.3f %9.3f %9.3f %9.4f %11.4f" median {*}$medians]
}

if {[catch {bench::run $argv} message]} {
    puts stderr $message
    exit 1
}
