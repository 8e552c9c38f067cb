# ------------------------------------------------------------------
# amp_hand.test  Amplifier gain and crossing against the hand figures
# ------------------------------------------------------------------

# tclsh tests/unit/amp_hand.test [RUN_LOG], or RUN_LOG in AMP_LOG
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[llength $argv] > 0} {
    set log_path [lindex $argv 0]
} elseif {[info exists ::env(AMP_LOG)]} {
    set log_path $::env(AMP_LOG)
} else {
    set log_path [file join $root build sim amp_room spec amp tt_room_devices_1.0 run.log]
}
set argv {}

package require tcltest
package require fileutil
namespace import ::tcltest::*
file mkdir [file join $root build tests amp_hand]
configure -tmpdir [file join $root build tests amp_hand]
source [file join $root blocks nvtctrl corners.tcl]

set amplifier [file join $root blocks nvtctrl nvt_amp.spice]
set reference [file join $root blocks nvtctrl nvt_ptat.spice]

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# One nvt_cm cell, held to its drawn MiM area by nvt_cm.test
set cell_pf 1.0

# The second pole near 0.4 MHz puts the crossing about 10 % under
# gm1 / (2 pi Cm). A factor of 2 is 6 dB of gain, twice its tolerance.
namespace eval hand {
    variable ugf_tolerance     0.25
    variable gain_tolerance_db 3.0
    variable unit_figures      {amp_in_gm_us amp_in_gds_us amp_mirror_gds_us amp_cs_gm_us amp_cs_gds_us out_stage_gds_us}
}

# Unit counts and Cm of the hand cases
set case_units {in 1 mirror 1 cs 1 sink 1}
set case_cm    1e-12

# ------------------------------------------------------------------
# Readers and hand relations
# ------------------------------------------------------------------

proc hand::count {path pattern what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "amp: no file $path"
    }
    set count [regexp -all -line -nocase $pattern [fileutil::cat $path]]
    if {$count == 0} {
        error "amp: $path has no $what"
    }
    return $count
}

# Units in parallel on the output side of each stage, and the Miller
# capacitance from the nvt_cm instances
proc hand::units {amplifier reference cell_pf} {
    set units [dict create \
        in     [count $amplifier {^Xamp_in_\d+\s+O1\s} "amp_in unit on O1"] \
        mirror [count $amplifier {^Xamp_mirror_\d+\s+O1\s} "amp_mirror unit on O1"] \
        cs     [count $amplifier {^Xamp_cs_\d+\s+OUT\s} "amp_cs unit on OUT"] \
        sink   [count $reference {^Xout_stage_\d+\s+ISTAGE\s} "out_stage unit on ISTAGE"]]
    set cells [count $amplifier {^Xcm_\d+\s+O1\s+OUT\s+nvt_cm\s*$} "nvt_cm from O1 to OUT"]
    return [list $units [expr {$cells * $cell_pf * 1e-12}]]
}

# Unit gm and gds of a log in S, each positive, named without _us
proc hand::unit_figures {path} {
    variable unit_figures
    set values [dict create]
    foreach name $unit_figures {
        set value [corners::read_figure $path $name]
        if {!($value > 0)} {
            error "amp: $name $value of $path is not positive"
        }
        dict set values [string range $name 0 end-3] [expr {$value * 1e-6}]
    }
    return $values
}

# gm1 / (gds2 + gds4) * gm6 / (gds6 + gds_sink) in dB, and gm1 / (2 pi Cm)
proc hand::figures {values units cm} {
    dict with values {}
    dict with units {}
    set gm1 [expr {$in * $amp_in_gm}]
    set first [expr {$gm1 / ($in * $amp_in_gds + $mirror * $amp_mirror_gds)}]
    set second [expr {$cs * $amp_cs_gm / ($cs * $amp_cs_gds + $sink * $out_stage_gds)}]
    set gain_db [expr {20 * log10($first * $second)}]
    set ugf_hz [expr {$gm1 / (2 * acos(-1) * $cm)}]
    return [list $gain_db $ugf_hz]
}

# The bench's gain_db and ugf_hz against the hand figures of its own
# operating point; returns the gain difference in dB and the UGF ratio
proc hand::check_log {path units cm} {
    variable ugf_tolerance
    variable gain_tolerance_db
    lassign [figures [unit_figures $path] $units $cm] gain_hand ugf_hand
    set gain [corners::read_figure $path gain_db]
    set ugf [corners::read_figure $path ugf_hz]
    set difference [expr {$gain - $gain_hand}]
    set ratio [expr {$ugf / $ugf_hand}]
    if {abs($difference) > $gain_tolerance_db} {
        error [format "amp: gain_db %.2f is %+.2f dB from the hand %.2f dB (tolerance %.1f dB)" \
                   $gain $difference $gain_hand $gain_tolerance_db]
    }
    if {abs($ratio - 1) > $ugf_tolerance} {
        error [format "amp: ugf_hz %.5g is %.3f times the hand %.5g Hz (tolerance %.2f)" \
                   $ugf $ratio $ugf_hand $ugf_tolerance]
    }
    return [list [format %+.2f $difference] [format %.3f $ratio]]
}

# A log as the bench prints it, whose unit figures give 80 dB and 1 MHz
# with case_units and case_cm. Each pair of args replaces a figure, or
# leaves it out with a value of -.
proc case {name args} {
    set figures [dict merge {
        out_v             3.0000000738e-01
        inp_offset_mv     -7.377928650e-04
        idd_ua            3.2048997408e+00
        amp_in_gm_us      6.2831853072e+00
        amp_in_gds_us     3.1415926536e-02
        amp_mirror_gds_us 3.1415926536e-02
        amp_cs_gm_us      2.0000000000e+00
        amp_cs_gds_us     1.0000000000e-02
        out_stage_gds_us  1.0000000000e-02
        gain_db           8.000000e+01
        ugf_hz            1.000000e+06
    } $args]
    set text "\nCircuit: * run at tt, 1.2 v, 25 c\n\nNo. of Data Rows : 1\n"
    dict for {key value} $figures {
        if {$value ne "-"} {
            append text "$key = $value\n"
        }
    }
    append text "Note: Simulation executed from .control section \n"
    return [makeFile $text $name.log]
}

proc check_case {name args} {
    hand::check_log [case $name {*}$args] $::case_units $::case_cm
}

# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------

test units-drawn {units per side and Cm of the drawn amplifier and sink} -body {
    lassign [hand::units $amplifier $reference $cell_pf] units cm
    list $units [format %.1f [expr {$cm * 1e12}]]
} -result {{in 4 mirror 2 cs 24 sink 6} 4.0}

test units-missing {a missing schematic fails} -body {
    hand::units [file join [temporaryDirectory] no_such.spice] $reference $cell_pf
} -returnCodes error -match glob -result {amp: no file *no_such.spice}

test units-no-cm {an amplifier without nvt_cm fails} -body {
    hand::units [makeFile "Xamp_in_5 O1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4\nXamp_mirror_3 O1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4\nXamp_cs_1 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4\n" amp.spice] $reference $cell_pf
} -returnCodes error -match glob -result {amp: *amp.spice has no nvt_cm from O1 to OUT}

# ------------------------------------------------------------------
# Limits on the hand cases
# ------------------------------------------------------------------

test case-exact {a log at its hand figures} -body {
    check_case exact
} -result {+0.00 1.000}

test gain-inside {gain just inside the tolerance on both sides} -body {
    list [check_case gain_inside_high gain_db 82.99] [check_case gain_inside_low gain_db 77.01]
} -result {{+2.99 1.000} {-2.99 1.000}}

test gain-high {gain just over the tolerance above} -body {
    check_case gain_high gain_db 83.01
} -returnCodes error -result {amp: gain_db 83.01 is +3.01 dB from the hand 80.00 dB (tolerance 3.0 dB)}

test gain-low {gain just over the tolerance below} -body {
    check_case gain_low gain_db 76.99
} -returnCodes error -result {amp: gain_db 76.99 is -3.01 dB from the hand 80.00 dB (tolerance 3.0 dB)}

test ugf-inside {crossing just inside the tolerance on both sides} -body {
    list [check_case ugf_inside_high ugf_hz 1.2499e6] [check_case ugf_inside_low ugf_hz 7.501e5]
} -result {{+0.00 1.250} {+0.00 0.750}}

test ugf-high {crossing just over the tolerance above} -body {
    check_case ugf_high ugf_hz 1.2501e6
} -returnCodes error -result {amp: ugf_hz 1.2501e+06 is 1.250 times the hand 1e+06 Hz (tolerance 0.25)}

test ugf-low {crossing just over the tolerance below} -body {
    check_case ugf_low ugf_hz 7.499e5
} -returnCodes error -result {amp: ugf_hz 7.499e+05 is 0.750 times the hand 1e+06 Hz (tolerance 0.25)}

test gm-double {an input gm twice the simulated one fails both figures} -body {
    list [catch {check_case gm_double amp_in_gm_us 1.2566370614e+01} gain_message] $gain_message \
        [catch {check_case gm_double_gain amp_in_gm_us 1.2566370614e+01 gain_db 86.02} ugf_message] $ugf_message
} -result {1 {amp: gain_db 80.00 is -6.02 dB from the hand 86.02 dB (tolerance 3.0 dB)} 1 {amp: ugf_hz 1e+06 is 0.500 times the hand 2e+06 Hz (tolerance 0.25)}}

test cm-half {a Cm of half its value fails the crossing} -body {
    hand::check_log [case cm_half] $case_units [expr {$case_cm / 2}]
} -returnCodes error -result {amp: ugf_hz 1e+06 is 0.500 times the hand 2e+06 Hz (tolerance 0.25)}

# ------------------------------------------------------------------
# Logs that do not read
# ------------------------------------------------------------------

test log-missing {a missing log fails} -body {
    hand::check_log [file join [temporaryDirectory] no_such.log] $case_units $case_cm
} -returnCodes error -match glob -result {corners: log *no_such.log is missing}

test log-garbled {a garbled value fails} -body {
    check_case garbled ugf_hz 1.0x0000e+06
} -returnCodes error -match glob -result {corners: line * holds '1.0x0000e+06' for ugf_hz, not a number}

test log-no-devices {a log of a run without devices = 1 fails} -body {
    check_case no_devices amp_in_gm_us - amp_in_gds_us - amp_mirror_gds_us - amp_cs_gm_us - amp_cs_gds_us - out_stage_gds_us -
} -returnCodes error -match glob -result {corners: *no_devices.log does not print amp_in_gm_us}

test log-no-crossing {a log without a crossing fails} -body {
    check_case no_crossing ugf_hz -
} -returnCodes error -match glob -result {corners: *no_crossing.log does not print ugf_hz}

test log-zero-gds {a gds of 0 fails} -body {
    check_case zero_gds out_stage_gds_us 0.0
} -returnCodes error -match glob -result {amp: out_stage_gds_us 0.0 of *zero_gds.log is not positive}

# ------------------------------------------------------------------
# Schematic run at tt_room against the hand figures
# ------------------------------------------------------------------

test amp-hand {gain_db and ugf_hz of the run log against the hand figures} -body {
    lassign [hand::units $amplifier $reference $cell_pf] units cm
    set values [hand::unit_figures $log_path]
    lassign [hand::figures $values $units $cm] gain_hand ugf_hand
    lassign [hand::check_log $log_path $units $cm] difference ratio
    puts [format "amp: units %s, Cm %.1f pF" $units [expr {$cm * 1e12}]]
    dict for {name value} $values {
        puts [format "amp: %-18s %.5g uS" $name [expr {$value * 1e6}]]
    }
    puts [format "amp: gain_db %.2f against %.2f dB, difference %s dB" \
              [corners::read_figure $log_path gain_db] $gain_hand $difference]
    puts [format "amp: ugf_hz %.5g against %.5g Hz, ratio %s" \
              [corners::read_figure $log_path ugf_hz] $ugf_hand $ratio]
    list $difference $ratio
} -match regexp -result {^[-+][0-9]\.[0-9]{2} [01]\.[0-9]{3}$}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
