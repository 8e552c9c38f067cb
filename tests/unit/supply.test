# ------------------------------------------------------------------
# supply.test  Tables of the VTREF supply study
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root blocks nvtctrl study supply.tcl]
source $script

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a loop log with every figure of the study, vtref_mv and bn_v given
proc loop_log {vtref bn} {
    set text "Circuit: * run\n"
    foreach {name value} [list vtref_mv $vtref bn_v $bn vos_mv 0.01 loop_gain_db 65 pm_deg 71 \
                              idd_ua 6.5 body_na 0.02 tail_margin_mv 70] {
        append text "$name = $value\n"
    }
    return $text
}

set stop_text "Circuit: * run\nError: loop: the operating point lies 697.459 mV from the state that the supply ramp settles to\n"

# a loop run folder at every locked corner, VTREF rising with the index
proc loop_folder {out suffix {stopped ""}} {
    set index 0
    foreach corner [corners::locked $corners::limits] {
        set path [file join $out spec loop $corner$suffix run.log]
        if {$corner eq $stopped} {
            write_file $path $::stop_text
        } else {
            write_file $path [loop_log [expr {570 + $index}] [expr {0.2 + $index / 100.0}]]
        }
        incr index
    }
    return $out
}

# a whole study folder of one circuit
proc study_folder {dir circuit {stopped ""}} {
    set base [file join $dir $circuit]
    loop_folder [file join $base 1v20] _vdd_1.2
    loop_folder [file join $base 1v08] _vdd_1.08 $stopped
    loop_folder [file join $base declared_1v20] _vdd_1.2
    loop_folder [file join $base declared_1v08] _vdd_1.08
    for {set index 1} {$index <= 60} {incr index} {
        set vtref [expr {$index % 2 ? 574.0 : 578.0}]
        write_file [file join $base sigma spec loop tt_room_vdd_1.2_sample_$index run.log] [loop_log $vtref 0.3]
    }
    write_file [file join $base line spec loop tt_room_vdd_1.08 run.log] [loop_log 575.0 0.3]
    write_file [file join $base line spec loop tt_room_vdd_1.32 run.log] [loop_log 576.5 0.3]
    write_file [file join $base spread spec spread tt_room command.log] "ratio = 2.071257e-01\n"
    return $base
}

proc ptat_logs {dir cold hot} {
    foreach folder {ptat_simulated ptat_declared} {
        write_file [file join $dir $folder spec ptat tt_room run.log] "core_ua_m40 = $cold\ncore_ua_80 = $hot\n"
    }
}

# ------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------

test span-order {least and greatest whatever the order} -body {
    list [supply::span {a 3 b 1 c 2} %.1f] [supply::span {a 1 b 3 c 2} %.1f]
} -result {{1.0 (b) to 3.0 (a)} {1.0 (a) to 3.0 (b)}}

test span-tie {every corner of a tie is named} -body {
    supply::span {a 1 b 1 c 2} %.0f
} -result {1 (a, b) to 2 (c)}

test span-empty {no corner with a value} -body {
    supply::span {} %.0f
} -result {no value}

test over-corners-missing {a folder with no runs} -body {
    supply::over_corners [file join $::scratch no_runs] bn_v
} -returnCodes error -match glob -result {corners: * is missing}

test over-corners {one stopped corner is kept apart with its reason} -body {
    set found [supply::over_corners [loop_folder [file join $::scratch over] _vdd_1.08 sf_cold] bn_v]
    list [dict size [dict get $found values]] [dict keys [dict get $found stopped]]
} -result {10 sf_cold}

test over-corners-garbled {a corner whose figure does not read} -body {
    set out [loop_folder [file join $::scratch garbled] _vdd_1.2]
    write_file [file join $out spec loop tt_room_vdd_1.2 run.log] "bn_v = 0.3x\n"
    supply::over_corners $out bn_v
} -returnCodes error -match glob -result {corners: line 1 of * holds '0.3x' for bn_v, not a number}

test samples-missing {a mismatch sample without its run} -body {
    set base [study_folder [file join $::scratch samples] bgr]
    file delete -force [file join $base sigma spec loop tt_room_vdd_1.2_sample_37]
    supply::sample_values [file join $base sigma] vtref_mv 60
} -returnCodes error -match glob -result {supply: sample 37 of * has 0 runs}

test line-missing {a line run without its 1.32 V point} -body {
    set base [study_folder [file join $::scratch line] bgr]
    file delete -force [file join $base line spec loop tt_room_vdd_1.32]
    supply::line $base
} -returnCodes error -match glob -result {corners: log * is missing}

test core-zero {a PTAT core that does not run at -40 C} -body {
    set dir [file join $::scratch core_zero]
    ptat_logs $dir 0 0.5
    supply::core_rise $dir
} -returnCodes error -match glob -result {supply: * gives a core current of 0 uA at -40 C}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

test report {the tables of one circuit, one corner stopped at 1.08 V} -body {
    set dir [file join $::scratch study]
    study_folder $dir bgr sf_cold
    ptat_logs $dir 0.37736 0.56762
    set lines [supply::main [list $dir bgr]]
    list [lindex $lines 4] [lindex $lines 13] [lindex $lines 14] [lindex $lines 16] [lindex $lines 17] [lindex $lines end]
} -result {{| VTREF (mV) | 570.00 (tt_room) to 580.00 (fs_hot) | 570.00 (tt_room) to 580.00 (fs_hot) | 570.00 (tt_room) to 580.00 (fs_hot) | 570.00 (tt_room) to 580.00 (fs_hot) |} {No value: 1.08 V at sf_cold: loop: the operating point lies 697.459 mV from the state that the supply ramp settles to} {sigma(VTREF) over 60 samples at tt_room: 2.02 mV} {VTREF at tt_room: 575.00 mV at 1.08 V, 570.00 mV at 1.2 V, 576.50 mV at 1.32 V, 6.50 mV over the range} {Spread ratio at 1.2 V: 0.2071} {PTAT core, declared law: 0.3774 uA at -40 C, 0.5676 uA at 80 C, rise 1.504}}

test cli-usage {no circuit} -body {
    catch {exec [info nameofexecutable] $script $::scratch} output options
    list [lindex [dict get $options -errorcode] end] [string match usage:* $output]
} -result {2 1}

test cli-missing {a circuit with no runs exits 1} -body {
    catch {exec [info nameofexecutable] $script $::scratch nocircuit} output options
    lindex [dict get $options -errorcode] end
} -result 1

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
file delete -force $scratch
exit $failed
