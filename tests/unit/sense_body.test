# ------------------------------------------------------------------
# sense_body.test  Reduction of the SG13G2 sense_body bench
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root blocks nvtctrl_sg13g2 sense_body.tcl]

# Every file the tests write goes to a scratch folder that is removed at the end.
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

# A whole log: VGS = base - 100 bn - 0.5 temp + 30 id, body = 2 bn,
# with the rows given in the order asked and single values changed
proc log_text {base {changes {}} {order forward} {marker 1}} {
    set rows {}
    foreach temp $sense_body::temps {
        foreach id $sense_body::currents {
            foreach bn $sense_body::biases {
                set key [list $temp $id $bn]
                set vgs [expr {$base - 100.0 * $bn - 0.5 * $temp + 30.0 * $id}]
                set body [expr {2.0 * $bn}]
                if {[dict exists $changes $key]} {
                    lassign [dict get $changes $key] vgs body
                }
                lappend rows "row $temp $id $bn $vgs $body"
            }
        }
    }
    if {$order eq "reverse"} {
        set rows [lreverse $rows]
    }
    set text "columns temp_c id_ua bn_v vgs_mv body_na\n[join $rows \n]\n"
    if {$marker} {
        append text "$sense_body::marker\n"
    }
    return $text
}

proc write_log {name text} {
    set path [file join [temporaryDirectory] $name.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Five corners, each base apart; changes and order apply to one corner
proc logs {{corner tt} {changes {}} {order forward}} {
    set words {}
    foreach name $sense_body::corners base {300 340 260 320 280} {
        set text [expr {$name eq $corner ? [log_text $base $changes $order] : [log_text $base]}]
        lappend words $name [write_log ${name}_$order $text]
    }
    return [sense_body::read_all $words]
}

test span-plain {least at ff and 80 C, greatest at ss and -40 C} -body {
    sense_body::span [logs] 0.5
} -result {{235.0 ff 80} {375.0 ss -40}}

# a single low point at sf 25 C, given first and last in the log
foreach order {forward reverse} {
    test span-low-$order "a lower value at sf, 25 C, rows $order" -body {
        lindex [sense_body::span [logs sf {{25 0.5 0} {200.0 0}} $order] 0.5] 0
    } -result {200.0 sf 25}

    test span-high-$order "a higher value at fs, 55 C, rows $order" -body {
        lindex [sense_body::span [logs fs {{55 0.5 0} {400.0 0}} $order] 0.5] 1
    } -result {400.0 fs 55}
}

test span-near {two values 0.1 mV apart in both orders pick the greater} -body {
    set first [lindex [sense_body::span [logs ss {{-10 0.5 0} {375.1 0}}] 0.5] 1]
    set second [lindex [sense_body::span [logs ss {{-10 0.5 0} {374.9 0}}] 0.5] 1]
    list $first $second
} -result {{375.1 ss -10} {375.0 ss -40}}

test correction {drop and secant slope at 0.3 V} -body {
    lassign [sense_body::correction [logs] tt 25 0.5 0.3] drop slope
    list [format %.3f $drop] [format %.4f $slope]
} -result {30.000 0.1000}

test body-peak {the greatest body current, whichever corner holds it} -body {
    list [sense_body::body_peak [logs fs {{80 2 0.6} {0 500.0}}] 0.6] \
         [sense_body::body_peak [logs tt {{-40 0.1 0.6} {0 1.3}}] 0.6]
} -result {{500.0 fs 80 2} {1.3 tt -40 0.1}}

test report-lines {the report has its three parts} -body {
    set lines [sense_body::report [logs]]
    list [lindex $lines 0] [llength [lsearch -all -glob $lines {Forward body bias*}]] \
        [lindex $lines end]
} -result {{Uncompensated VGS (BN = 0), W = L = 2 um, diode-connected, over corners and temperatures} 3 {Greatest body current at BN = 0.6 V: 1.2 nA (tt, -40 C, 0.1 uA)}}

# input that must fail
test missing-corner {no log for fs} -body {
    set words {}
    foreach name {tt ss ff sf} {
        lappend words $name [write_log m_$name [log_text 300]]
    }
    sense_body::read_all $words
} -returnCodes error -result {sense_body: no log for corner fs}

test twice-corner {tt given twice} -body {
    set path [write_log twice [log_text 300]]
    sense_body::read_all [list tt $path tt $path]
} -returnCodes error -result {sense_body: corner tt is given twice}

test wrong-corner {a corner the kit does not have} -body {
    sense_body::read_all [list nocorner [write_log wrong [log_text 300]]]
} -returnCodes error -match glob -result {sense_body: 'nocorner' is not a corner*}

test odd-words {a corner without its log} -body {
    sense_body::read_all {tt}
} -returnCodes error -match glob -result {sense_body: give each corner with its log*}

test missing-file {log that does not exist} -body {
    sense_body::read_log [file join [temporaryDirectory] none.log]
} -returnCodes error -match glob -result {sense_body: log * is missing}

test empty-file {empty log} -body {
    sense_body::read_log [write_log empty ""]
} -returnCodes error -match glob -result {*does not reach the end of the bench}

test no-marker {log cut before its end} -body {
    sense_body::read_log [write_log cut [log_text 300 {} forward 0]]
} -returnCodes error -match glob -result {*does not reach the end of the bench}

test garbled-value {a VGS that is not a number} -body {
    sense_body::read_log [write_log garbled [log_text 300 {{25 0.5 0.3} {abc 0}}]]
} -returnCodes error -match glob -result {*holds 'abc', not a number}

test garbled-words {a row with a word too many} -body {
    sense_body::read_log [write_log words [string map {"row 25 0.5 0.3 " "row 25 0.5 0.3 1 "} [log_text 300]]]
} -returnCodes error -match glob -result {*is not 'row temp id bn vgs body'}

test garbled-nan {ngspice's nan} -body {
    sense_body::read_log [write_log nan [log_text 300 {{25 0.5 0.3} {nan 0}}]]
} -returnCodes error -match glob -result {*holds 'nan', not a number}

test failed-op {a log that reports a failed operating point} -body {
    sense_body::read_log [write_log failed_op [string map [list "row 25 0.5 0.3 " "Warning: source stepping failed\nrow 25 0.5 0.3 "] [log_text 300]]]
} -returnCodes error -match glob -result {*reports 'Warning: source stepping failed'}

test short-log {one row missing} -body {
    sense_body::read_log [write_log short [regsub -line {^row 80 2 0.6 .*$\n} [log_text 300] ""]]
} -returnCodes error -match glob -result {*holds 104 rows, not 105}

test repeated-row {one row given twice} -body {
    set text [log_text 300]
    sense_body::read_log [write_log repeated [string map [list "row 80 2 0.6 " "row 80 2 0.5 "] $text]]
} -returnCodes error -match glob -result {*repeats 80 C, 2 uA, 0.5 V}

test off-grid {a body voltage that the bench does not step} -body {
    sense_body::read_log [write_log offgrid [string map [list "row 80 2 0.6 " "row 80 2 0.65 "] [log_text 300]]]
} -returnCodes error -match glob -result {*off the bench's grid (80 C, 2 uA, 0.65 V)}

test cli-usage {no arguments} -body {
    catch {exec [info nameofexecutable] [file join $root blocks nvtctrl_sg13g2 sense_body.tcl]} output options
    list [lindex [dict get $options -errorcode] end] [string match usage:* $output]
} -result {2 1}

test cli-failure {a missing corner exits 1 with the reason} -body {
    catch {exec [info nameofexecutable] [file join $root blocks nvtctrl_sg13g2 sense_body.tcl] \
               tt [write_log cli_tt [log_text 300]]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -result {1 {sense_body: no log for corner ss}}

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
file delete -force $scratch
exit $failed
