# ------------------------------------------------------------------
# loop_margin.test  Loop margin and settled operating point, toy loops
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases loop]

# Every file the tests write goes to a scratch folder that is removed at the end.
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# ------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------

# Interpolation at 20 points a decade reads the margin about 0.1 deg
# off. A margin twice too large or of the wrong sign is tens of degrees.
set margin_tolerance_deg 0.5
set crossing_tolerance   0.01
set node_tolerance_v     1e-3

# ------------------------------------------------------------------
# Runs and readers
# ------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Exit status, figures, reason lines and error lines of an ngspice log
proc read_log {text status} {
    set figures [dict create]
    set reasons {}
    set errors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:} $line]} {
            lappend errors [string trim $line]
        } elseif {[regexp {^loop: (.*)$} $line -> reason]} {
            lappend reasons $reason
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "loop_margin: line $number prints $name a second time"
            }
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "loop_margin: line $number holds '$value' for $name, not a number"
            }
            dict set figures $name $value
        }
    }
    return [dict create status $status figures $figures reasons $reasons errors $errors]
}

# One case deck run by ngspice in the scratch folder
proc run_case {name} {
    set deck [file join $::cases $name.sp]
    if {![file isfile $deck]} {
        error "loop_margin: case deck $deck is missing"
    }
    set log [file join $::scratch $name.log]
    set status 0
    set here [pwd]
    cd $::scratch
    set failed [catch {exec ngspice -b $deck >& $log} message options]
    cd $here
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "loop_margin: ngspice does not run: $message"
        }
        set status [lindex $code 2]
    }
    return [read_log [read_text $log] $status]
}

proc figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "loop_margin: the run prints no $name"
    }
    return [dict get $figures $name]
}

# A clean run: exit 0 and no error line
proc clean {run} {
    return [expr {[dict get $run status] == 0 && [llength [dict get $run errors]] == 0}]
}

# A loud failure: a non-zero exit, an error line of the block, no margin
proc loud {run} {
    set own [lsearch -all -inline -glob [dict get $run errors] "Error: loop: *"]
    return [expr {[dict get $run status] != 0 && [llength $own] > 0 && ![dict exists [dict get $run figures] pm_deg]}]
}

# ------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------

# A value with an ngspice scale suffix
proc spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $word -> mantissa suffix]} {
        error "loop_margin: '$word' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# The .param lines of a case deck, one name each
proc deck_params {name} {
    set params [dict create]
    foreach line [split [read_text [file join $::cases $name.sp]] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> key word]} {
            dict set params $key [spice_number $word]
        }
    }
    return $params
}

# Crossing and margin of T = a0 / prod(1 + s / w), from |T| = 1 solved
# by bisection in log frequency and the phase of each pole there
proc hand_margin {a0 poles} {
    set magnitude {{a0 poles frequency} {
        set product 1.0
        foreach pole $poles {
            set product [expr {$product * sqrt(1.0 + ($frequency / $pole) ** 2)}]
        }
        return [expr {abs($a0) / $product}]
    }}
    set low [expr {log(1e-6)}]
    set high [expr {log(1e12)}]
    if {[apply $magnitude $a0 $poles [expr {exp($low)}]] <= 1 || [apply $magnitude $a0 $poles [expr {exp($high)}]] >= 1} {
        error "loop_margin: the hand loop does not cross 0 dB between 1 uHz and 1 THz"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[apply $magnitude $a0 $poles [expr {exp($middle)}]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set crossing [expr {exp(($low + $high) / 2)}]
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($crossing / $pole) * 180 / acos(-1)}]
    }
    return [list $crossing $phase [expr {180 + $phase}]]
}

proc case_hand {name} {
    set params [deck_params $name]
    set a0 [dict get $params a0]
    set poles [dict get $params f1]
    if {[dict exists $params f2]} {
        lappend poles [dict get $params f2]
    } else {
        lappend poles [dict get $params f1] [dict get $params f1]
    }
    return [hand_margin $a0 $poles]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ------------------------------------------------------------------
# Readers and hand relations
# ------------------------------------------------------------------

test read-twice {a figure printed twice} -body {
    read_log "pm_deg = 4.5e+01\npm_deg = 4.6e+01\n" 0
} -returnCodes error -result {loop_margin: line 2 prints pm_deg a second time}

test read-nan {ngspice's nan} -body {
    read_log "pm_deg = -nan\n" 0
} -returnCodes error -result {loop_margin: line 1 holds '-nan' for pm_deg, not a number}

test read-missing {a figure that the run does not print} -body {
    figure [read_log "ugf_hz = 1e3\n" 0] pm_deg
} -returnCodes error -result {loop_margin: the run prints no pm_deg}

test read-case-missing {a case deck that is not there} -body {
    run_case no_such_case
} -returnCodes error -match glob -result {loop_margin: case deck * is missing}

test hand-one-pole {one pole of gain 10 crosses at sqrt(99) times the pole with 90 deg less 84.26 deg} -body {
    lassign [hand_margin 10 {1.0}] crossing phase margin
    list [near $crossing [expr {sqrt(99)}] 1e-9] [near $margin [expr {180 - atan(sqrt(99)) * 180 / acos(-1)}] 1e-9]
} -result {1 1}

test hand-no-crossing {a hand loop under 0 dB} -body {
    hand_margin 0.5 {10.0 1e4}
} -returnCodes error -result {loop_margin: the hand loop does not cross 0 dB between 1 uHz and 1 THz}

# ------------------------------------------------------------------
# Margins of known loops
# ------------------------------------------------------------------

foreach {name least most} {two_pole_45 44 46 two_pole_76 75 77 three_pole_inside 0 2} {
    test hand-$name "hand margin of $name between $least and $most deg" -body {
        set margin [lindex [case_hand $name] 2]
        expr {$margin > $least && $margin < $most}
    } -result 1

    test margin-$name "$name against its hand margin and crossing" -body {
        lassign [case_hand $name] crossing phase margin
        set run [run_case $name]
        list [clean $run] [dict get $run reasons] \
            [near [figure $run pm_deg] $margin $margin_tolerance_deg] \
            [near [figure $run ugf_hz] $crossing [expr {$crossing * $crossing_tolerance}]] \
            [figure $run crossings]
    } -result {1 {} 1 1 1.000000e+00}
}

# ------------------------------------------------------------------
# Loops without a margin
# ------------------------------------------------------------------

# The loop of design review R19: the old reading 180 + phase gave 279 deg
test positive-feedback {Re T below 0 at 1 mHz gives no margin} -body {
    set run [run_case positive_feedback]
    set reason [lindex [dict get $run reasons] 0]
    set real [expr {[regexp {^no margin, Re T at 0.001 Hz is (\S+) \(positive feedback\)$} $reason -> value] ? $value : "none"}]
    list [clean $run] [llength [dict get $run reasons]] [figure $run pm_deg] [expr {[figure $run phase_at_ugf] > 0}] \
        [expr {[string is double -strict $real] && abs($real + 7.3) < 0.01}]
} -result {1 1 0.000000e+00 1 1}

test under-0db {a loop under 0 dB gives no margin} -body {
    set run [run_case under_0db]
    list [clean $run] [figure $run pm_deg] [figure $run crossings] [figure $run ugf_hz] [dict get $run reasons]
} -match glob -result {1 0.000000e+00 0.000000e+00 0.000000e+00 {{no margin, |T| never reaches 0 dB (-6.02* dB at 0.001 Hz)}}}

test above-0db {a loop above 0 dB up to 100 MHz gives no margin} -body {
    set run [run_case above_0db]
    list [clean $run] [figure $run pm_deg] [figure $run crossings] [dict get $run reasons]
} -result {1 0.000000e+00 0.000000e+00 {{no margin, |T| stays above 0 dB over the sweep}}}

test three-pole-past {phase just past -180 deg at the crossing} -body {
    set hand [lindex [case_hand three_pole_past] 1]
    set run [run_case three_pole_past]
    list [expr {$hand < -180 && $hand > -182}] [clean $run] [figure $run pm_deg] [dict get $run reasons]
} -match glob -result {1 1 0.000000e+00 {{no margin, the phase at the crossing is -180.* deg, outside (-180, 0]}}}

test three-crossings {three crossings of 0 dB give no margin} -body {
    set run [run_case three_crossings]
    list [clean $run] [figure $run pm_deg] [dict get $run reasons]
} -result {1 0.000000e+00 {{no margin, |T| crosses 0 dB 3 times}}}

# ------------------------------------------------------------------
# Garbled return ratios
# ------------------------------------------------------------------

foreach name {garbled_missing garbled_infinite garbled_operating_point garbled_dc_sweep
               garbled_zero_hz garbled_falling garbled_repeated} {
    test $name "$name fails loudly" -body {
        loud [run_case $name]
    } -result 1
}

# A sweep from 0 Hz is refused before any figure, with its one reason
# and no error of ngspice's own; a scale that falls or repeats a
# frequency is refused for its order.
foreach {name reason} {
    garbled_zero_hz  {Error: loop: the sweep of t starts at 0 Hz; a margin needs a sweep that starts above 0 Hz}
    garbled_falling  {Error: loop: the frequencies of t do not rise over the sweep}
    garbled_repeated {Error: loop: the frequencies of t do not rise over the sweep}
} {
    test $name-reason "$name gives its reason alone" -body {
        set run [run_case $name]
        list [dict get $run status] [dict get $run errors] [dict keys [dict get $run figures]]
    } -result [list 1 [list $reason] {}]
}

# The 45 deg loop on a linear sweep from 1 mHz, just above 0 Hz, keeps
# its margin
test two-pole-45-lin {a linear sweep from 1 mHz gives the hand margin} -body {
    lassign [case_hand two_pole_45_lin] crossing phase margin
    set run [run_case two_pole_45_lin]
    list [clean $run] [dict get $run reasons] \
        [near [figure $run pm_deg] $margin $margin_tolerance_deg] \
        [near [figure $run ugf_hz] $crossing [expr {$crossing * $crossing_tolerance}]]
} -result {1 {} 1 1}

# ------------------------------------------------------------------
# Settled operating point
# ------------------------------------------------------------------

test nodeset-reset {ngspice applies a nodeset that alterparam moved, after reset} -body {
    set run [run_case nodeset_reset]
    list [clean $run] \
        [near [figure $run op_default_v] 0.5 $node_tolerance_v] \
        [near [figure $run settled_v] 1.0 $node_tolerance_v] \
        [near [figure $run op_reset_v] 0.5 $node_tolerance_v] \
        [near [figure $run op_settled_v] 1.0 $node_tolerance_v]
} -result {1 1 1 1 1}

test settle-bistable {the operating point follows the ramp to the upper state} -body {
    set run [run_case settle_bistable]
    list [clean $run] \
        [near [figure $run plain_bn_v] 0.2 $node_tolerance_v] \
        [near [figure $run settled_bn_v] 0.8 $node_tolerance_v] \
        [near [figure $run bn_v] 0.8 $node_tolerance_v] \
        [expr {[figure $run op_shift_mv] < 0.01}]
} -result {1 1 1 1 1}

test settle-under {0.5 mV short of the end is accepted} -body {
    set run [run_case settle_bn_under]
    list [clean $run] [near [figure $run op_shift_mv] 0.5 0.05]
} -result {1 1}

foreach {name node} {settle_bn_over BN settle_nr_over NR} {
    test $name "1.5 mV short at $node stops the run" -body {
        set run [run_case $name]
        list [loud $run] [near [figure $run op_shift_mv] 1.5 0.1] [dict exists [dict get $run figures] bn_v]
    } -result {1 1 0}
}

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
file delete -force $scratch
exit $failed
