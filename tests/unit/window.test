# ------------------------------------------------------------------
# window.test  Reduction of the sky130 VTREF window bench
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root blocks nvtctrl window.tcl]
source $script

# Every file the tests write goes to a scratch folder that is removed at the end.
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

# ------------------------------------------------------------------
# Synthetic logs
# ------------------------------------------------------------------

# Both laws on the bench's grid from expressions in bn. The plain curve is
# VGS = 600 - 200 bn with a flat 1 pA, so every interval is 510 to 580 mV.
proc log_text {{simulated {}} {declared {}} {marker 1}} {
    set plain {vgs {600.0 - 200.0 * $bn} body {0.001}}
    set curves [list [dict merge $plain $simulated] [dict merge $plain $declared]]
    set lines {"Note: Compatibility modes selected: hs a" "columns law bn_v vgs_mv body_na"}
    for {set index 0} {$index < $window::points} {incr index} {
        set bn [format %g [expr {$index * $window::step}]]
        foreach law $window::laws curve $curves {
            set vgs [expr [dict get $curve vgs]]
            set body [expr [dict get $curve body]]
            lappend lines [format "row %s %s %.10g %.10g" $law $bn $vgs $body]
        }
    }
    if {$marker} {
        lappend lines $window::marker
    }
    return "[join $lines \n]\n"
}

# The row of one law and BN replaced (or removed when empty)
proc edit_row {text law bn replacement} {
    set pattern "^row $law [string map {. \\.} $bn] \[^\n\]*\n"
    if {$replacement ne ""} {
        append replacement \n
    }
    regsub -line $pattern $text $replacement text
    return $text
}

proc write_log {name text} {
    set path [file join [temporaryDirectory] $name.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Command line words for the 11 corners. Special maps a corner to its
# {simulated declared} expressions, and reverse gives the corners backwards.
proc words {{special {}} {order forward}} {
    set words {}
    foreach corner $window::corners {
        set text [log_text]
        if {[dict exists $special $corner]} {
            set text [log_text {*}[dict get $special $corner]]
        }
        lappend words [list $corner [write_log ${corner}_$order $text]]
    }
    if {$order eq "reverse"} {
        set words [lreverse $words]
    }
    return [concat {*}$words]
}

proc logs {{special {}} {order forward}} {
    return [window::read_all [words $special $order]]
}

proc shifted {offset} {
    return [list vgs "$offset + 600.0 - 200.0 * \$bn"]
}

proc edges {logs {law {}}} {
    lassign [window::window $logs $law] low high low_edge high_edge
    return [list [format %.3f $low] [format %.3f $high] $low_edge $high_edge]
}

proc run {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code $output]
}

# ------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------

set plain [dict get [logs] tt_room simulated]

test bn-linear {VGS between grid points} -body {
    format %.6f [window::bn_at $plain 545.3]
} -result 0.273500

test bn-grid {VGS on a grid point gives that point} -body {
    lmap vtref {600.0 510.0 480.0} {format %.12f [window::bn_at $plain $vtref]}
} -result {0.000000000000 0.450000000000 0.600000000000}

test bn-outside {VTREF beyond the sweep} -body {
    list [window::bn_at $plain 600.01] [window::bn_at $plain 479.99]
} -result {below above}

test body-log {the body current between positive points follows ln} -body {
    set curve [dict get [window::read_log [write_log exp [log_text {body {exp(20.0 * $bn)}}]]] simulated]
    format %.8g [window::body_at $curve 0.3025]
} -result [format %.8g [expr {exp(6.05)}]]

test body-linear {a negative neighbour keeps the body current linear} -body {
    set curve [dict get [window::read_log [write_log negative [log_text {body {-1.0 + 20.0 * $bn}}]]] simulated]
    format %.6f [window::body_at $curve 0.0525]
} -result 0.050000

test body-outside {a BN outside the sweep fails} -body {
    window::body_at $plain 0.61
} -returnCodes error -result {window: BN = 0.61 V is outside the sweep}

test reach-early {body current at the limit below BN = 0.10 V empties the interval} -body {
    set curve [dict get [window::read_log [write_log early [log_text {body {1000.0 * exp(($bn - 0.08) / 0.02)}}]]] simulated]
    lassign [window::interval $curve] low high
    list [format %.3f $low] [format %.3f $high]
} -result {584.000 580.000}

# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------

# tt_hot sits 40 mV higher, so the window is 550 to 580 mV and VTREF
# near 550 mV lands near BN = 0.45 V there
foreach {name vtref bn misses verdict} {
    high-past   549.8 0.4510 BN  outside
    high-inside 550.2 0.4490 {}  inside
    high-exact  550.0 0.4500 {}  inside
} {
    test limit-$name "VTREF $vtref mV lands at BN $bn V" -body {
        set logs [logs [list tt_hot [list [shifted 40]]]]
        set landing [window::landing [dict get $logs tt_hot simulated] $vtref]
        list [lindex $landing 0] [lindex $landing 2] \
             [expr {[window::verdict $logs $vtref] eq "" ? "inside" : "outside"}]
    } -result [list $bn $misses $verdict]
}

# tt_hot sits 40 mV lower, so the window is 510 to 540 mV
foreach {name vtref bn misses verdict} {
    low-past   540.2 0.0990 BN  outside
    low-inside 539.8 0.1010 {}  inside
} {
    test limit-$name "VTREF $vtref mV lands at BN $bn V" -body {
        set logs [logs [list tt_hot [list [shifted -40]]]]
        set landing [window::landing [dict get $logs tt_hot simulated] $vtref]
        list [lindex $landing 0] [lindex $landing 2] \
             [expr {[window::verdict $logs $vtref] eq "" ? "inside" : "outside"}]
    } -result [list $bn $misses $verdict]
}

# VTREF = 539.5 mV lands at BN = 0.3025 V, where ss_hot draws the given current
foreach {name body misses verdict} {
    body-past   1010.0 body outside
    body-inside 990.0  {}   inside
} {
    test limit-$name "body current $body nA at VTREF" -body {
        set logs [logs [list ss_hot [list [list body "$body * exp((\$bn - 0.3025) / 0.02)"]]]]
        set landing [window::landing [dict get $logs ss_hot simulated] 539.5]
        list [lindex $landing 1] [lindex $landing 2] \
             [expr {[window::verdict $logs 539.5] eq "" ? "inside" : "outside"}]
    } -result [list [format %.4g $body] $misses $verdict]
}

test limit-below {a VTREF above the curve has no BN and misses} -body {
    window::landing $plain 610.0
} -result {{below 0 V} - BN}

test limit-above {a VTREF below the curve has no BN and misses} -body {
    window::landing $plain 470.0
} -result {{above 0.6 V} - BN}

# ------------------------------------------------------------------
# Window edges
# ------------------------------------------------------------------

test window-plain {every corner and law ties at 510 and 580 mV} -body {
    lassign [edges [logs]] low high low_edge high_edge
    list $low $high [llength $low_edge] [llength $high_edge] [format %.2f [window::middle [logs]]]
} -result {510.000 580.000 22 22 545.00}

# greatest low edge and least high edge, two corners each, values swapped,
# corners given forwards and backwards
foreach order {forward reverse} {
    foreach {name first second low_corner high_corner} {
        apart   {3 -3} {1 -1} tt_cold ff_hot
        swapped {1 -1} {3 -3} ss_hot  sf_cold
    } {
        test window-$name-$order "edges with corners $order" -body {
            set special [dict create \
                tt_cold [list [shifted [lindex $first 0]] [shifted [lindex $first 0]]] \
                ss_hot  [list [shifted [lindex $second 0]] [shifted [lindex $second 0]]] \
                ff_hot  [list [shifted [lindex $first 1]] [shifted [lindex $first 1]]] \
                sf_cold [list [shifted [lindex $second 1]] [shifted [lindex $second 1]]]]
            edges [logs $special $order]
        } -result [list 513.000 577.000 \
                       [list [list $low_corner simulated] [list $low_corner declared]] \
                       [list [list $high_corner simulated] [list $high_corner declared]]]
    }
}

# fs_hot differs by law, once with the declared law higher and once lower
foreach {name simulated declared low_law high_law} {
    declared-higher 0 2  declared  {}
    simulated-higher 2 0 simulated {}
    declared-lower  0 -2 {}        declared
    simulated-lower -2 0 {}        simulated
} {
    test window-law-$name "fs_hot laws $simulated and $declared mV apart" -body {
        set logs [logs [list fs_hot [list [shifted $simulated] [shifted $declared]]]]
        set both [edges $logs]
        set pick [list [expr {$low_law eq "" ? "" : [lindex $both 2]}] \
                       [expr {$high_law eq "" ? "" : [lindex $both 3]}]]
        list [lrange $both 0 1] $pick
    } -result [list [list [format %.3f [expr {510 + max($simulated, $declared)}]] \
                          [format %.3f [expr {580 + min($simulated, $declared)}]]] \
                    [list [expr {$low_law eq "" ? "" : [list [list fs_hot $low_law]]}] \
                          [expr {$high_law eq "" ? "" : [list [list fs_hot $high_law]]}]]]
}

test window-per-law {each law has its own window} -body {
    set logs [logs [list fs_hot [list [shifted 2] [shifted -2]]]]
    list [edges $logs simulated] [lrange [edges $logs declared] 0 1]
} -result {{512.000 580.000 {{fs_hot simulated}} {{tt_room simulated} {tt_cold simulated} {tt_hot simulated} {ss_cold simulated} {ss_hot simulated} {ff_cold simulated} {ff_hot simulated} {sf_cold simulated} {sf_hot simulated} {fs_cold simulated}}} {510.000 578.000}}

test report-table {the report names the edges and the middle} -body {
    set special [dict create tt_cold [list [shifted 3] [shifted 3]] ff_hot [list [shifted -3] [shifted -3]]]
    set lines [window::report [logs $special] 545.0]
    list [lindex $lines 0] [llength [lsearch -all -glob $lines {* 0.2750 *}]] \
         [lsearch -inline -glob $lines both*] [lindex $lines end]
} -result {{VTREF = 545.00 mV} 18 {both          513.00    577.00  tt_cold simulated, tt_cold declared  ff_hot simulated, ff_hot declared} {Middle of the overall window: 545.00 mV}}

# ------------------------------------------------------------------
# Input that must fail
# ------------------------------------------------------------------

test missing-corner {no log for fs_hot} -body {
    window::read_all [lrange [words] 0 end-2]
} -returnCodes error -result {corners: no log for corner fs_hot}

test unknown-corner {a corner the bench does not run} -body {
    window::read_all [concat [words] [list tt_warm [write_log warm [log_text]]]]
} -returnCodes error -match glob -result {corners: 'tt_warm' is not a corner*}

test twice-corner {tt_room given twice} -body {
    set words [words]
    window::read_all [concat [lrange $words 0 1] $words]
} -returnCodes error -result {corners: corner tt_room is given twice}

test odd-words {a corner without its log} -body {
    window::read_all {tt_room}
} -returnCodes error -match glob -result {corners: give each corner with its log*}

test missing-file {a log that does not exist} -body {
    window::read_log [file join [temporaryDirectory] none.log]
} -returnCodes error -match glob -result {window: log * is missing}

test empty-file {an empty log} -body {
    window::read_log [write_log empty ""]
} -returnCodes error -match glob -result {*does not reach the end of the bench}

test no-marker {a log cut before its end} -body {
    window::read_log [write_log cut [log_text {} {} 0]]
} -returnCodes error -match glob -result {*does not reach the end of the bench}

test garbled-value {a VGS that is not a number} -body {
    window::read_log [write_log garbled [edit_row [log_text] simulated 0.3 "row simulated 0.3 5x0 0.001"]]
} -returnCodes error -match glob -result {*holds '5x0', not a number}

test garbled-nan {ngspice's nan} -body {
    window::read_log [write_log nan [edit_row [log_text] declared 0.3 "row declared 0.3 540 nan"]]
} -returnCodes error -match glob -result {*holds 'nan', not a number}

test short-row {a row without its body current} -body {
    window::read_log [write_log short_row [edit_row [log_text] simulated 0.3 "row simulated 0.3 540"]]
} -returnCodes error -match glob -result {*is not 'row law bn vgs body'}

test unknown-law {a row of a law the bench does not have} -body {
    window::read_log [write_log law [edit_row [log_text] simulated 0.3 "row measured 0.3 540 0.001"]]
} -returnCodes error -match glob -result {*has law 'measured', not simulated or declared}

test off-grid {a BN the bench does not step} -body {
    window::read_log [write_log off_grid [edit_row [log_text] simulated 0.3 "row simulated 0.3025 539.5 0.001"]]
} -returnCodes error -match glob -result {*is off the BN grid (0.3025 V)}

test missing-point {one BN of the declared law left out} -body {
    window::read_log [write_log missing_point [edit_row [log_text] declared 0.3 ""]]
} -returnCodes error -match glob -result {*has no declared point at BN = 0.3 V}

test missing-last {the last BN left out} -body {
    window::read_log [write_log missing_last [edit_row [log_text] simulated 0.6 ""]]
} -returnCodes error -match glob -result {*has no simulated point at BN = 0.6 V}

test repeated-point {one point given twice} -body {
    window::read_log [write_log repeated [edit_row [log_text] simulated 0.3 \
        "row simulated 0.3 540 0.001\nrow simulated 0.3 540 0.001"]]
} -returnCodes error -match glob -result {*repeats simulated at BN = 0.3 V}

test back-step {an earlier point again after a later one} -body {
    window::read_log [write_log back [edit_row [log_text] simulated 0.3 \
        "row simulated 0.3 540 0.001\nrow simulated 0.2 560 0.001"]]
} -returnCodes error -match glob -result {*steps simulated back to BN = 0.2 V}

test vgs-flat {a VGS that does not fall cannot be inverted} -body {
    window::read_log [write_log flat [edit_row [log_text] declared 0.3 "row declared 0.3 541 0.001"]]
} -returnCodes error -match glob -result {*declared VGS not falling at BN = 0.3 V (541 to 541 mV), so the curve cannot be inverted}

test vgs-rising {a VGS that rises fails} -body {
    window::read_log [write_log rising [log_text {vgs {500.0 + 10.0 * $bn}}]]
} -returnCodes error -match glob -result {*simulated VGS not falling at BN = 0.005 V*}

test error-line {an ngspice error line} -body {
    window::read_log [write_log error_line [edit_row [log_text] simulated 0.3 \
        "Error: no such vector v(bs)\nrow simulated 0.3 540 0.001"]]
} -returnCodes error -match glob -result {*reports 'Error: no such vector v(bs)'}

test failed-step {a failed source stepping} -body {
    window::read_log [write_log failed_step "Warning: source stepping failed\n[log_text]"]
} -returnCodes error -match glob -result {*line 1 of * reports 'Warning: source stepping failed'}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

test cli-pass {the default VTREF is the middle of a window} -body {
    lassign [run {*}[words]] code output
    list $code [lindex [split $output \n] 0] [lindex [split $output \n] end]
} -result {0 {VTREF = 545.00 mV} {Middle of the overall window: 545.00 mV}}

test cli-dir {the logs are read from a sign-off sim folder} -body {
    set folder [file join [temporaryDirectory] run]
    foreach corner $window::corners {
        file mkdir [file join $folder spec window $corner]
        file copy -force [write_log dir_$corner [log_text]] [file join $folder spec window $corner run.log]
    }
    lassign [run --vtref 520 --dir $folder] code output
    list $code [lindex [split $output \n] 0]
} -result {0 {VTREF = 520.00 mV}}

test cli-dir-missing {a folder without one corner's log} -body {
    file delete [file join [temporaryDirectory] run spec window sf_hot run.log]
    lassign [run --dir [file join [temporaryDirectory] run]] code output
    list $code [string match {window: log *sf_hot*run.log is missing} $output]
} -result {1 1}

test cli-empty {an empty window prints the table and exits 1} -body {
    lassign [run {*}[words [list fs_cold [list [shifted 80]]]]] code output
    list $code [lindex [split $output \n] end-1] [lindex [split $output \n] end]
} -result {1 {Overall window empty; halfway between its edges: 585.00 mV, 5.00 mV past each} {window: the window is empty (low edge 590.00 mV above high edge 580.00 mV)}}

test cli-outside {a VTREF outside the window prints the table and exits 1} -body {
    lassign [run --vtref 509.9 {*}[words]] code output
    set lines [split $output \n]
    list $code [lindex $lines 0] [lindex $lines 3] [lindex $lines end]
} -result {1 {VTREF = 509.90 mV} {tt_room   simulated        0.4505       0.001  BN} {window: VTREF = 509.90 mV is outside the window 510.00 to 580.00 mV}}

test cli-bad-log {a log that does not read exits 1 with the reason} -body {
    set words [words]
    lset words 1 [write_log cli_cut [log_text {} {} 0]]
    lassign [run {*}$words] code output
    list $code [string match {window: *cli_cut.log does not reach the end of the bench} $output]
} -result {1 1}

foreach {name arguments} {
    none      {}
    vtref     {--vtref abc tt_room x.log}
    no-value  {--vtref}
    dir-extra {--dir a b}
    odd       {tt_room}
} {
    test cli-usage-$name "a wrong command line exits 2" -body {
        lassign [run {*}$arguments] code output
        list $code [string match *usage:* $output]
    } -result {2 1}
}

# ------------------------------------------------------------------
# Listed miss
# ------------------------------------------------------------------

proc pending_file {name rows} {
    return [write_log $name "# Open items\n[join $rows \n]\n"]
}

set empty_words [words [list fs_cold [list [shifted 80]]]]

test listed-empty {an empty window that the pending list holds is a listed miss} -body {
    set pending [pending_file listed {"nvtctrl_sky130:spec:vtref_window  empty under the simulated law"}]
    lassign [run --pending $pending {*}$empty_words] code output
    list $code [lindex [split $output \n] end]
} -result {0 {MISS (listed as nvtctrl_sky130:spec:vtref_window) the window is empty (low edge 590.00 mV above high edge 580.00 mV)}}

test listed-unlisted {an empty window that the pending list does not hold fails} -body {
    set pending [pending_file unlisted {"nvtctrl_sky130:spec:vtref_windows  another key"}]
    lassign [run --pending $pending {*}$empty_words] code output
    list $code [lindex [split $output \n] end]
} -result {1 {window: the window is empty (low edge 590.00 mV above high edge 580.00 mV)}}

test listed-passes {a window that holds VTREF while still listed fails} -body {
    set pending [pending_file stale {"nvtctrl_sky130:spec:vtref_window  empty"}]
    lassign [run --pending $pending {*}[words]] code output
    list $code [lindex [split $output \n] end]
} -result {1 {window: VTREF lies within the window, but nvtctrl_sky130:spec:vtref_window is still listed}}

test listed-missing {a missing pending list fails} -body {
    lassign [run --pending [file join [temporaryDirectory] nothing] {*}[words]] code output
    list $code [string match {window: pending list *nothing is missing} [lindex [split $output \n] end]]
} -result {1 1}

# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

test point-bn {the BN of one curve for the second simulation} -body {
    run --vtref 545.3 --point fs_cold declared {*}[words]
} -result {0 0.273500}

test point-outside {a VTREF beyond one curve's sweep gives no point} -body {
    lassign [run --vtref 600.5 --point tt_room simulated {*}[words]] code output
    list $code $output
} -result {1 {window: VTREF = 600.5 mV lands below the sweep at tt_room (simulated)}}

test point-law {an unknown law} -body {
    lindex [run --point tt_room flat {*}[words]] 0
} -result 2

# A window_point folder holding one run log with the given lines
proc point_folder {name lines {runs 1}} {
    set folder [file join [temporaryDirectory] $name]
    for {set run 0} {$run < $runs} {incr run} {
        set where [file join $folder spec window_point fs_cold_bn_point_$run]
        file mkdir $where
        set channel [open [file join $where run.log] w]
        puts $channel "Circuit: * window point\n[join $lines \n]"
        close $channel
    }
    return $folder
}

foreach {name vgs code} {
    inside-high 581.79 0
    inside-low  579.81 0
    past-high   581.81 1
    past-low    579.79 1
} {
    test check-$name "VGS of the second simulation against VTREF = 580.8 mV" -body {
        set folder [point_folder check_$name [list "bn_v = 4.5e-01" "vgs_mv = $vgs"]]
        lindex [run --vtref 580.8 --check $folder] 0
    } -result $code
}

test check-line {the check prints the error} -body {
    run --vtref 580.8 --check [point_folder check_line {"bn_v = 4.584e-01" "vgs_mv = 5.8125e+02"}]
} -result {0 {window point: BN = 0.4584 V gives VGS = 581.250 mV, +0.450 mV from VTREF (at most 1.0 mV)}}

foreach {name lines runs pattern} {
    missing  {}                                   0 {*holds 0 run logs, not one}
    two      {"bn_v = 0.4" "vgs_mv = 580"}        2 {*holds 2 run logs, not one}
    no-vgs   {"bn_v = 0.4"}                       1 {*does not print vgs_mv}
    garbled  {"bn_v = 0.4" "vgs_mv = 5.8o2e+02"}  1 {*holds '5.8o2e+02' for vgs_mv, not a number}
    twice    {"bn_v = 0.4" "vgs_mv = 580" "vgs_mv = 581"} 1 {*prints vgs_mv twice*}
    error    {"Error: no such vector v(vs)" "bn_v = 0.4" "vgs_mv = 580"} 1 {*reports 'Error: no such vector v(vs)'}
} {
    test check-bad-$name "a second simulation that does not read fails" -body {
        lassign [run --vtref 580 --check [point_folder bad_$name $lines $runs]] code output
        list $code [string match $pattern $output]
    } -result {1 1}
}

test check-usage {the check needs a VTREF and no corner logs} -body {
    list [lindex [run --check x] 0] [lindex [run --vtref 580 --check x tt_room a.log] 0]
} -result {2 2}

set failed [expr {$tcltest::numTests(Failed) > 0}]
file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
exit $failed
