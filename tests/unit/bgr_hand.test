# ------------------------------------------------------------------
# bgr_hand.test  Bandgap VTREF and its slope against the hand value
# ------------------------------------------------------------------

# tclsh tests/unit/bgr_hand.test [ROOM_LOG COLD_LOG HOT_LOG]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[llength $argv] == 3} {
    lassign $argv room_log cold_log hot_log
} elseif {[llength $argv] == 0} {
    foreach corner {room cold hot} {
        set ${corner}_log [file join $root build sim bgr_$corner spec bgr tt_$corner run.log]
    }
} else {
    puts stderr "usage: tclsh tests/unit/bgr_hand.test \[ROOM_LOG COLD_LOG HOT_LOG\]"
    exit 2
}
set argv {}

package require tcltest
namespace import ::tcltest::*
file mkdir [file join $root build tests bgr_hand]
configure -tmpdir [file join $root build tests bgr_hand]
source [file join $root blocks nvtctrl corners.tcl]

set cases [file join $root tests cases bgr]

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# Q2 has eight units of Q1
namespace eval hand {
    variable ratio      8
    variable boltzmann  0.08617333
    variable figures    {vtref_mv vbe_mv ut_mv r1_kohm r2_kohm r3_kohm}
}

# The VTREF sources have a VSD larger by V(A) - VTREF than those of A
# and B (173 mV at -40 C, -45 mV at 80 C), which puts their current 2.2 %
# over at -40 C and 0.4 % under at 80 C. V(A) - V(QB) runs 0.7 to
# 0.9 mV over UT ln 8, from the ne = 1.64 base leak, which is larger in
# the sparse Q2 units, and from the reverse Early voltage of 4.3 V. That
# is under 0.8 % of VTREF. The amplifier's offset stays under 20 uV, a
# negligible 0.04 % of the PTAT term. Together they come to 2.8 % at
# -40 C, 1.3 % at 25 C and 0.4 % at 80 C, so 4 % is held.
set value_tolerance 0.04

# The same terms move VTREF from 16 mV over the hand value at -40 C to
# 2 mV over at 80 C, 0.12 mV/K. The slope is held in mV/K, not as a
# ratio, because the two terms nearly cancel. Doubling the PTAT term
# moves it by +0.90 mV/K, doubling the VBE term by -0.94 mV/K and
# reversing the PTAT term by -1.8 mV/K.
set slope_tolerance 0.2

# ------------------------------------------------------------------
# Hand value and checks
# ------------------------------------------------------------------

# The figures of one run log, each of the hand's inputs positive
proc hand::read_run {path} {
    variable figures
    set run [dict create]
    foreach name $figures {
        dict set run $name [corners::read_figure $path $name]
    }
    foreach name [lrange $figures 1 end] {
        if {!([dict get $run $name] > 0)} {
            error "bgr: $name [dict get $run $name] of $path is not positive"
        }
    }
    return $run
}

# VTREF = R3 (VBE / R2 + UT ln N / R1), in mV
proc hand::value_mv {run} {
    variable ratio
    dict with run {}
    return [expr {$r3_kohm * ($vbe_mv / $r2_kohm + $ut_mv * log($ratio) / $r1_kohm)}]
}

proc hand::kelvin {run} {
    variable boltzmann
    return [expr {[dict get $run ut_mv] / $boltzmann}]
}

# Ratios of simulated to hand VTREF at each corner and the slope's
# difference from the hand slope, or one error that lists every miss
proc hand::check {room_log cold_log hot_log value_tolerance slope_tolerance} {
    set runs [dict create]
    foreach corner {room cold hot} path [list $room_log $cold_log $hot_log] {
        dict set runs $corner [read_run $path]
    }

    set misses {}
    set ratios {}
    foreach corner {room cold hot} {
        set run [dict get $runs $corner]
        set simulated [dict get $run vtref_mv]
        set expected [value_mv $run]
        set ratio [expr {$simulated / $expected}]
        lappend ratios [format %.3f $ratio]
        if {abs($ratio - 1) > $value_tolerance} {
            lappend misses [format "bgr: %s vtref_mv %.2f is %.3f times the hand %.2f mV (tolerance %.3f)" \
                                $corner $simulated $ratio $expected $value_tolerance]
        }
    }

    set cold [dict get $runs cold]
    set hot [dict get $runs hot]
    set span [expr {[kelvin $hot] - [kelvin $cold]}]
    if {$span < 1} {
        error [format "bgr: the hot run is %.1f K from the cold run, not above it" $span]
    }
    set slope [expr {([dict get $hot vtref_mv] - [dict get $cold vtref_mv]) / $span}]
    set hand_slope [expr {([value_mv $hot] - [value_mv $cold]) / $span}]
    set difference [expr {$slope - $hand_slope}]
    if {abs($difference) > $slope_tolerance} {
        lappend misses [format "bgr: slope %.4f mV/K is %+.4f mV/K from the hand %.4f mV/K (tolerance %.3f)" \
                            $slope $difference $hand_slope $slope_tolerance]
    }

    if {[llength $misses] > 0} {
        error [join $misses \n]
    }
    return [list {*}$ratios [format %+.4f $difference]]
}

# Logs of a case set, each corner from the named case or else good
proc logs {args} {
    set names [dict merge {room good cold good hot good} $args]
    set paths {}
    foreach corner {room cold hot} {
        lappend paths [file join $::cases [dict get $names $corner]_$corner.log]
    }
    return $paths
}

proc check_case {args} {
    hand::check {*}[logs {*}$args] $::value_tolerance $::slope_tolerance
}

# ------------------------------------------------------------------
# Hand value
# ------------------------------------------------------------------

# tt_room run: VBE 633.91 mV, UT 25.693 mV, R1 363.60, R2 3818.42 and
# R3 1818.33 kohm. VBE / R2 = 633.91 / 3818.42 = 0.16601 uA and
# UT ln 8 / R1 = 25.693 * 2.0794 / 363.60 = 0.14694 uA, so VTREF =
# 1818.33 * 0.31295 = 569.05 mV, of which the PTAT term is 267.18 mV.
# The bench gives 576.21 mV, 1.013 times as much.
test hand-room {hand value at the tt_room figures} -body {
    format %.2f [hand::value_mv {vtref_mv 576.21 vbe_mv 633.91 ut_mv 25.693
                                 r1_kohm 363.60 r2_kohm 3818.42 r3_kohm 1818.33}]
} -result 569.05

test hand-case {hand values of the good case logs} -body {
    lmap path [logs] {format %.2f [hand::value_mv [hand::read_run $path]]}
} -result {569.04 570.80 564.98}

# ------------------------------------------------------------------
# Limits on the case logs
# ------------------------------------------------------------------

test case-good {logs at the hand value} -body {
    check_case
} -result {1.000 1.000 1.000 +0.0000}

# The doubled logs keep the slope within its tolerance, because the
# hand slope is only -0.05 mV/K.
test value-doubled {VTREF doubled fails at every corner} -body {
    check_case room doubled cold doubled hot doubled
} -returnCodes error -match glob -result {bgr: room vtref_mv 1138.07 is 2.000 times*
bgr: cold vtref_mv 1141.60 is 2.000 times*
bgr: hot vtref_mv 1129.96 is 2.000 times*}

test ptat-reversed {the PTAT term with its sign reversed fails the slope} -body {
    check_case room reversed cold reversed hot reversed
} -returnCodes error -match glob -result {bgr: room vtref_mv 34.77 is 0.061 times*
bgr: cold vtref_mv 153.01 is 0.268 times*
bgr: hot vtref_mv -67.84 is -0.120 times*
bgr: slope -1.8404 mV/K is -1.7919 mV/K from the hand -0.0485 mV/K (tolerance 0.200)}

# The good logs again, with VTREF made of the two terms each times its
# weight
proc term_logs {name vbe_weight ptat_weight} {
    set paths {}
    foreach path [logs] corner {room cold hot} {
        set run [hand::read_run $path]
        dict with run {
            set vtref_mv [expr {$r3_kohm * ($vbe_weight * $vbe_mv / $r2_kohm
                                            + $ptat_weight * $ut_mv * log(8) / $r1_kohm)}]
        }
        set text ""
        dict for {key value} $run {
            append text "$key = $value\n"
        }
        lappend paths [makeFile $text ${name}_$corner.log]
    }
    return $paths
}

test term-doubled {either term doubled fails the value and the slope} -body {
    set messages {}
    foreach {name vbe_weight ptat_weight} {vbe_doubled 2 1 ptat_doubled 1 2} {
        catch {hand::check {*}[term_logs $name $vbe_weight $ptat_weight] \
                   $value_tolerance $slope_tolerance} message
        lappend messages [lmap line [split $message \n] {lindex $line 5}]
    }
    set messages
} -result {{1.531 1.634 1.440 -0.9444} {1.469 1.366 1.560 +0.8960}}

test value-high {VTREF just over the tolerance above} -body {
    check_case room value_high
} -returnCodes error -result {bgr: room vtref_mv 591.85 is 1.040 times the hand 569.04 mV (tolerance 0.040)}

test value-low {VTREF just over the tolerance below} -body {
    check_case room value_low
} -returnCodes error -result {bgr: room vtref_mv 546.22 is 0.960 times the hand 569.04 mV (tolerance 0.040)}

test value-inside {VTREF just inside on both sides} -body {
    list [check_case room value_inside_high] [check_case room value_inside_low]
} -result {{1.040 1.000 1.000 +0.0000} {0.960 1.000 1.000 +0.0000}}

test slope-high {slope just over the tolerance above} -body {
    check_case cold slope_high hot slope_high
} -returnCodes error -result {bgr: slope 0.1516 mV/K is +0.2001 mV/K from the hand -0.0485 mV/K (tolerance 0.200)}

test slope-low {slope just over the tolerance below} -body {
    check_case cold slope_low hot slope_low
} -returnCodes error -result {bgr: slope -0.2486 mV/K is -0.2001 mV/K from the hand -0.0485 mV/K (tolerance 0.200)}

test slope-inside {slope just inside on both sides} -body {
    list [check_case cold slope_inside_high hot slope_inside_high] \
        [check_case cold slope_inside_low hot slope_inside_low]
} -result {{1.000 0.979 1.021 +0.1999} {1.000 1.021 0.979 -0.1999}}

test slope-swapped {hot and cold logs exchanged fail} -body {
    lassign [logs] room cold hot
    hand::check $room $hot $cold $value_tolerance $slope_tolerance
} -returnCodes error -result {bgr: the hot run is -120.0 K from the cold run, not above it}

# ------------------------------------------------------------------
# Logs that do not read
# ------------------------------------------------------------------

test log-figure {a log without r3_kohm fails} -body {
    check_case room missing_figure
} -returnCodes error -match glob -result {corners: *missing_figure_room.log does not print r3_kohm}

test log-garbled {a garbled value fails} -body {
    check_case room garbled
} -returnCodes error -match glob -result {corners: line * of *garbled_room.log holds '6.3x00000000e+02' for vbe_mv, not a number}

test log-missing {a missing log fails} -body {
    check_case hot no_such
} -returnCodes error -match glob -result {corners: log *no_such_hot.log is missing}

test log-negative {a negative resistance fails} -body {
    hand::read_run [makeFile "vtref_mv = 569.0\nvbe_mv = 634.0\nut_mv = 25.69\nr1_kohm = -360.0\nr2_kohm = 3780.0\nr3_kohm = 1800.0\n" negative.log]
} -returnCodes error -match glob -result {bgr: r1_kohm -360.0 of *negative.log is not positive}

# ------------------------------------------------------------------
# Schematic runs at tt against the hand value
# ------------------------------------------------------------------

test bgr-hand {VTREF and its slope of the three runs against the hand value} -body {
    set result [hand::check $room_log $cold_log $hot_log $value_tolerance $slope_tolerance]
    foreach corner {room cold hot} path [list $room_log $cold_log $hot_log] {
        set run [hand::read_run $path]
        puts [format "bgr: %-4s %6.1f C  vtref_mv %.2f  hand %.2f  VBE term %.2f  PTAT term %.2f" \
                  $corner [expr {[hand::kelvin $run] - 273.15}] [dict get $run vtref_mv] \
                  [hand::value_mv $run] \
                  [expr {[dict get $run r3_kohm] * [dict get $run vbe_mv] / [dict get $run r2_kohm]}] \
                  [expr {[dict get $run r3_kohm] * [dict get $run ut_mv] * log(8) / [dict get $run r1_kohm]}]]
    }
    puts "bgr: ratios room, cold, hot and slope difference (mV/K): $result"
    set result
} -match regexp -result {^[01]\.[0-9]{3} [01]\.[0-9]{3} [01]\.[0-9]{3} [-+]0\.[0-9]{4}$}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
