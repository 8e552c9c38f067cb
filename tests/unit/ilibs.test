# ------------------------------------------------------------------
# ilibs.test  Reduction, readers and limits of ilibs
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

namespace eval ilibs {
    variable root [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] ilibs]
}
foreach part {ekv reduce pelgrom kit spice runner table characterise compare} {
    source [file join $ilibs::root lib $part.tcl]
}

# Every file the tests write goes to a scratch folder that is removed at the end.
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# Empty when value lies within tolerance of expected, else a line saying why
proc within {what value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return {}
    }
    return [list [format "%s %.6g against %.6g" $what $value $expected]]
}

proc ramp {start stop step} {
    set count [expr {int(round(($stop - $start) / $step))}]
    set vgs {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend vgs [expr {$start + $k * $step}]
    }
    return $vgs
}

# EKV drain current: ID = Ispec_sq W/L IC, with (VGS - VT) / (n UT) = 2q + ln q
proc ekv_currents {vgs n ispec vt0 temp squares} {
    set slope [expr {$n * [ilibs::ekv::ut $temp]}]
    return [lmap v $vgs {
        expr {$ispec * $squares * [ilibs::ekv::ic_of_overdrive [expr {($v - $vt0) / $slope}]]}
    }]
}

proc gate {ic n vt0 temp} {
    return [expr {$vt0 + $n * [ilibs::ekv::ut $temp] * [ilibs::ekv::overdrive $ic]}]
}

# Reference device of the limit cases
set reference {n 1.4 ispec 500e-9 vt0 0.5 temp 25 squares 4}

proc reference_sweep {vgs} {
    dict with ::reference {
        return [list $vgs [ekv_currents $vgs $n $ispec $vt0 $temp $squares]]
    }
}

# Floor of the synthetic curves, A per square, far below their weak inversion
set synthetic_floor 1e-15

proc reference_fit {vgs ids {floor 1e-15}} {
    return [ilibs::reduce::curve $vgs $ids [dict get $::reference temp] [dict get $::reference squares] $floor]
}

# EKV current with a steep low-current path in parallel, of n = 1.05 and
# 0.4 V lower in threshold, which saturates at IC = 1e-4 of the main channel
# and so rules the sweep's lowest decades only
proc humped_currents {vgs n ispec vt0 temp squares} {
    set main [ekv_currents $vgs $n $ispec $vt0 $temp $squares]
    set most [expr {1e-4 * $ispec * $squares}]
    set slope [expr {1.05 * [ilibs::ekv::ut $temp]}]
    return [lmap v $vgs i $main {
        set path [expr {$most * exp(min(($v - $vt0 + 0.4) / $slope, 600.0))}]
        expr {$i + $path / (1.0 + $path / $most)}
    }]
}

# A 5 mV sweep whose last point lies exactly at the given IC
proc sweep_to {ic} {
    dict with ::reference {}
    set top [gate $ic $n $vt0 $temp]
    set vgs [lmap v [ramp -0.4 1.8 0.005] {if {$v < $top - 0.001} {set v} else continue}]
    lappend vgs $top
    return [reference_sweep $vgs]
}

# One point at each IC, on the reference device
proc points_at {ics} {
    dict with ::reference {}
    set vgs [lmap ic $ics {gate $ic $n $vt0 $temp}]
    return [list $vgs [lmap ic $ics {expr {$ispec * $squares * $ic}}]]
}

# Pair of reference devices apart by dVT and dbeta/beta
proc pair_sweep {vgs dvt dbeta} {
    dict with ::reference {}
    set first [ekv_currents $vgs $n [expr {$ispec * (1 + $dbeta / 2)}] [expr {$vt0 + $dvt / 2}] $temp $squares]
    set second [ekv_currents $vgs $n [expr {$ispec * (1 - $dbeta / 2)}] [expr {$vt0 - $dvt / 2}] $temp $squares]
    return [list $vgs $first $second]
}

proc write_text {name text} {
    set path [file join [temporaryDirectory] $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# PDK_ROOT is put back after every test that changes it
proc save_environment {} {
    set ::saved_environment [array get ::env PDK_ROOT]
}

proc restore_environment {} {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $::saved_environment
}

proc fake_pdk {name files} {
    set root [file join [temporaryDirectory] $name]
    file mkdir $root
    foreach file $files {
        write_text [file join $name $file] ""
    }
    return $root
}

# ------------------------------------------------------------------
# EKV recovery
# ------------------------------------------------------------------

test ekv-inverse {IC from an overdrive gives that overdrive back} -body {
    set faults {}
    foreach x {-5 -1 0 0.5 1 4 12} {
        lappend faults {*}[within "x = $x" [ilibs::ekv::overdrive [ilibs::ekv::ic_of_overdrive $x]] $x 1e-9]
    }
    set faults
} -result {}

# name, n, Ispec_sq (A), VT0 (V), temperature (C), W/L
set devices {
    nmos       1.35  700e-9  0.60   25  8
    nmos-hot   1.25  560e-9  0.40   80  1
    pmos       1.55   80e-9  0.50   25  4
    pmos-cold  1.80   25e-9  0.70  -40  2
}
set gammas {forward 0.26 reverse 0.21}

foreach {name n ispec vt0 temp squares} $devices {
    test curve-$name "n, Ispec_sq and VT0 of a synthetic $name curve" -body {
        set vgs [ramp -0.4 1.8 0.005]
        set fit [ilibs::reduce::curve $vgs [ekv_currents $vgs $n $ispec $vt0 $temp $squares] $temp $squares \
                     $synthetic_floor]
        set slope [expr {$n * [ilibs::ekv::ut $temp]}]
        set efficiency [expr {[ilibs::ekv::efficiency 0.01] / $slope}]
        concat [within n [dict get $fit n] $n [expr {0.01 * $n}]] \
            [within Ispec_sq [dict get $fit ispec_sq] $ispec [expr {0.01 * $ispec}]] \
            [within VT0 [dict get $fit vt0] $vt0 [expr {min(0.01 * $vt0, 0.001)}]] \
            [within gm/ID(0.01) [lindex [dict get $fit gmid_grid] 0] $efficiency [expr {0.005 * $efficiency}]]
    } -result {}

    test body-$name "forward and reverse body slopes of a synthetic $name" -body {
        set vgs [ramp -0.4 1.8 0.005]
        set fit [ilibs::reduce::curve $vgs [ekv_currents $vgs $n $ispec $vt0 $temp $squares] $temp $squares \
                     $synthetic_floor]
        set vts {}
        foreach vsb $ilibs::spice::vsbs {
            set shifted [expr {$vt0 + [dict get $gammas [expr {$vsb < 0 ? "forward" : "reverse"}]] * $vsb}]
            lappend vts [ilibs::reduce::threshold $vgs [ekv_currents $vgs $n $ispec $shifted $temp $squares] \
                             $temp $squares [dict get $fit n] [dict get $fit ispec_sq]]
        }
        set slopes [ilibs::reduce::body $ilibs::spice::vsbs $vts]
        set faults {}
        foreach side {forward reverse} {
            set gamma [dict get $gammas $side]
            lappend faults {*}[within $side [dict get $slopes $side] $gamma [expr {0.01 * $gamma}]]
        }
        set faults
    } -result {}
}

# The steep path carries 0.33 % of the current at IC = 0.03, where the
# floor lets the fit begin
foreach {name n ispec vt0 temp squares} $devices {
    test hump-$name "n and Ispec_sq of a synthetic $name curve with a steep low-current path" -body {
        set vgs [ramp -0.4 1.8 0.005]
        set ids [humped_currents $vgs $n $ispec $vt0 $temp $squares]
        set fit [ilibs::reduce::curve $vgs $ids $temp $squares [expr {0.03 * $ispec}]]
        concat [within n [dict get $fit n] $n [expr {0.01 * $n}]] \
            [within Ispec_sq [dict get $fit ispec_sq] $ispec [expr {0.01 * $ispec}]]
    } -result {}
}

test hump-unfloored {the same path read from the bottom is refused or gives a slope factor far from the main channel's} -body {
    set vgs [ramp -0.4 1.8 0.005]
    if {[catch {ilibs::reduce::curve $vgs [humped_currents $vgs 1.55 80e-9 0.5 25 4] 25 4 $synthetic_floor} fit]} {
        return [string match "*deviates from the fitted EKV relation*" $fit]
    }
    expr {abs([dict get $fit n] / 1.55 - 1.0) > 0.05}
} -result 1

test pair-recovers {dVT of 2 mV and dbeta/beta of 1 % from a full pair sweep} -body {
    lassign [pair_sweep [ramp -0.4 1.8 0.005] 0.002 0.01] vgs first second
    lassign [ilibs::pelgrom::pair $vgs $first $second] dvt dbeta
    concat [within dVT $dvt 0.002 2e-5] [within dbeta/beta $dbeta 0.01 1e-4]
} -result {}

test pelgrom-coefficients {A_VT, A_beta and correlation of three pairs on 4 um2} -body {
    set pairs {{0.001 0.01} {-0.001 0.0} {0.0 -0.01}}
    lmap value [ilibs::pelgrom::coefficients $pairs 4.0] {format %.3f $value}
} -result {2.000 2.000 0.500}

# ------------------------------------------------------------------
# Extraction limits
# ------------------------------------------------------------------

test floor-inside {a floor at a sweep point's current starts the window there} -body {
    lassign [reference_sweep [ramp -0.4 1.8 0.005]] vgs ids
    set fit [reference_fit $vgs $ids [expr {[lindex $ids 150] / 4.0}]]
    expr {[lindex [dict get $fit window] 0] == [lindex $ids 150]}
} -result 1

test floor-past {a floor just above that current starts it one point higher} -body {
    lassign [reference_sweep [ramp -0.4 1.8 0.005]] vgs ids
    set fit [reference_fit $vgs $ids [expr {[lindex $ids 150] * (1.0 + 1e-9) / 4.0}]]
    expr {[lindex [dict get $fit window] 0] == [lindex $ids 151]}
} -result 1

test floor-above-all {no point of the sweep reaches the floor} -body {
    lassign [reference_sweep [ramp -0.4 1.8 0.005]] vgs ids
    reference_fit $vgs $ids [expr {[lindex $ids end] * 1.001 / 4.0}]
} -returnCodes error -match glob -result {ilibs: no point of the sweep reaches the current floor of *}

test floor-top {gm/ID still rising at the top of the sweep} -body {
    lassign [reference_sweep [ramp -0.4 0.0 0.005]] vgs ids
    reference_fit $vgs [lmap i $ids {expr {$i + 1e-12}}]
} -returnCodes error -match glob -result {*peaks at the top of the sweep*}

# The window runs from the greatest gm/ID above the floor to the last point
# at or above half of it
test window-fraction-inside {a point at just over half the peak closes the window} -body {
    ilibs::reduce::fit_window {10 9 8 7 6 5.5 5.2 5.1 5.05 5.0000001 4.9 4} {1 2 3 4 5 6 7 8 9 10 11 12} 0.5
} -result {0 9}

test window-fraction-past {a point at just under half the peak is left out} -body {
    ilibs::reduce::fit_window {10 9 8 7 6 5.5 5.2 5.1 5.05 4.9999999 4.9 4} {1 2 3 4 5 6 7 8 9 10 11 12} 0.5
} -returnCodes error -result {ilibs: the fit window holds 9 points, fewer than 10}

test window-peak-later {the greatest gm/ID above the floor opens the window, later in the sweep} -body {
    ilibs::reduce::fit_window {9 10 9 8 7 6 5.5 5.2 5.1 5.05 5.01 4} {1 2 3 4 5 6 7 8 9 10 11 12} 0.5
} -result {1 10}

test window-peak-earlier {the greatest gm/ID above the floor opens the window, earlier in the sweep} -body {
    ilibs::reduce::fit_window {10 9.5 9 8 7 6 5.5 5.2 5.1 5.05 5.01 4} {1 2 3 4 5 6 7 8 9 10 11 12} 0.5
} -result {0 10}

test window-below-floor {a higher gm/ID under the floor does not open the window} -body {
    ilibs::reduce::fit_window {20 10 9 8 7 6 5.5 5.2 5.1 5.05 5.01 4} {1 2 3 4 5 6 7 8 9 10 11 12} 1.5
} -result {1 10}

test window-no-fall {gm/ID that never falls to half its peak} -body {
    ilibs::reduce::fit_window {10 9 8 7 6 5.5 5.2 5.1 5.05 5.01 5.005 5.001} {1 2 3 4 5 6 7 8 9 10 11 12} 0.5
} -returnCodes error -result {ilibs: gm/ID does not fall to 0.50 of its peak within the sweep}

# gm/ID of the reference curve with an alternating ripple of atanh(a) in
# ln(gm/ID), which no smooth EKV curve can follow
proc rippled_fit {residual} {
    dict with ::reference {}
    set a [expr {tanh($residual)}]
    set ids [lmap ic [ilibs::ekv::ic_grid] {expr {$ic * $ispec * $squares}}]
    set k 0
    set gmid [lmap ic [ilibs::ekv::ic_grid] {
        expr {[ilibs::ekv::efficiency $ic] / ($n * [ilibs::ekv::ut $temp]) * (1.0 + ([incr k] % 2 ? $a : -$a))}
    }]
    return [ilibs::reduce::fit $ids $gmid $temp $squares]
}

test residual-inside {a ripple of 0.98 times the residual limit is read} -body {
    lassign [rippled_fit [expr {0.98 * $ilibs::reduce::fit_residual}]] n ispec residual
    expr {$residual <= $ilibs::reduce::fit_residual}
} -result 1

test residual-past {a ripple of 1.02 times the limit is refused} -body {
    rippled_fit [expr {1.02 * $ilibs::reduce::fit_residual}]
} -returnCodes error -match glob -result {ilibs: gm/ID deviates from the fitted EKV relation by * RMS in ln(gm/ID), more than 0.1200}

test residual-none {the unrippled grid gives n and Ispec_sq back} -body {
    lassign [rippled_fit 0.0] n ispec residual
    concat [within n $n 1.4 1e-4] [within Ispec_sq $ispec 500e-9 5e-12] [within residual $residual 0.0 1e-6]
} -result {}

test residual-flat {a flat gm/ID puts the specific current at the end of the search} -body {
    ilibs::reduce::fit {1e-9 2e-9 4e-9 8e-9 1.6e-8} {30 30 30 30 30} 25 4
} -returnCodes error -match glob -result {ilibs: the fitted specific current lies at the end of the searched *}

test curve-garbled {a current that is not a number stops the reduction} -body {
    lassign [reference_sweep [ramp -0.4 1.8 0.005]] vgs ids
    reference_fit $vgs [lreplace $ids 100 100 1e-9x]
} -returnCodes error -match glob -result {ilibs: sweep point '* 1e-9x' is not a pair of numbers}

test window-short-threshold {four points between IC 0.75 and 6} -body {
    ilibs::reduce::threshold {*}[points_at {0.1 0.3 1 2 3 4 10 20}] 25 4 1.4 500e-9
} -returnCodes error -result {ilibs: the sweep holds 4 points between IC = 0.75 and 6.00, fewer than 5}

test window-enough-threshold {five points between IC 0.75 and 6} -body {
    format %.6f [ilibs::reduce::threshold {*}[points_at {0.1 0.3 1 2 3 4 5 10 20}] 25 4 1.4 500e-9]
} -result 0.500000

# n, VT0 and the sweep for each side of n_range
foreach {name n vt0 outcome} {
    low-outside   0.99  0.5  {ilibs: slope factor 0.990 lies outside 1.0 to 3.0}
    low-inside    1.01  0.5  1.010
    high-inside   2.99  0.3  2.990
    high-outside  3.01  0.3  {ilibs: slope factor 3.010 lies outside 1.0 to 3.0}
} {
    test slope-$name "slope factor $n against 1.0 to 3.0" -body {
        set vgs [ramp -0.4 1.8 0.005]
        format %.3f [dict get [ilibs::reduce::curve $vgs [ekv_currents $vgs $n 500e-9 $vt0 25 4] 25 4 1e-15] n]
    } -returnCodes [expr {[string match ilibs:* $outcome] ? "error" : "ok"}] -result $outcome
}

test grid-short {sweep that stops at IC 29.9} -body {
    reference_fit {*}[sweep_to 29.9]
} -returnCodes error -match glob -result {*IC = 30 lies outside the sweep*}

test grid-reaches {sweep that stops at IC 30.1} -body {
    set fit [reference_fit {*}[sweep_to 30.1]]
    set expected [expr {[ilibs::ekv::efficiency 30] / (1.4 * [ilibs::ekv::ut 25])}]
    within gm/ID(30) [lindex [dict get $fit gmid_grid] end] $expected [expr {0.01 * $expected}]
} -result {}

test grid-not-rising {current that steps back once above the leakage} -body {
    lassign [reference_sweep [ramp -0.4 1.8 0.005]] vgs ids
    set index [lsearch -real -bisect $ids [expr {5.0 * 500e-9 * 4}]]
    lset ids $index [expr {[lindex $ids $index-1] * 0.999}]
    reference_fit $vgs $ids
} -returnCodes error -match glob -result {ilibs: the drain current does not rise through * A above the leakage}

test grid-falling-top {a current that falls past the grid's top, as a short device leaving saturation does} -body {
    lassign [reference_sweep [ramp -0.4 1.8 0.005]] vgs ids
    set index [expr {[lsearch -real -bisect $ids [expr {30.0 * 500e-9 * 4}]] + 2}]
    set ids [concat [lrange $ids 0 $index] [lmap i [lrange $ids $index+1 end] {expr {[lindex $ids $index] * 0.999}}]]
    set fit [reference_fit $vgs $ids]
    set expected [expr {[ilibs::ekv::efficiency 30] / (1.4 * [ilibs::ekv::ut 25])}]
    within gm/ID(30) [lindex [dict get $fit gmid_grid] end] $expected [expr {0.01 * $expected}]
} -result {}

test grid-low-end {a sweep whose gm/ID reaches 80 % of its peak only above IC = 0.01} -body {
    dict with ::reference {}
    set vgs [ramp -0.4 1.8 0.005]
    set ids [lmap i [ekv_currents $vgs $n $ispec $vt0 $temp $squares] {expr {$i + 0.05 * $ispec * $squares}}]
    reference_fit $vgs $ids
} -returnCodes error -match glob -result {*IC = 0.01 lies outside the sweep*}

test body-no-forward {body sweep with no VSB below zero} -body {
    ilibs::reduce::body {0.0 0.1 0.2} {0.5 0.52 0.54}
} -returnCodes error -result {ilibs: the body sweep has no forward point}

test body-no-reverse {body sweep with no VSB above zero} -body {
    ilibs::reduce::body {-0.2 -0.1 0.0} {0.46 0.48 0.5}
} -returnCodes error -result {ilibs: the body sweep has no reverse point}

test body-no-zero {body sweep with no point at VSB = 0} -body {
    ilibs::reduce::body {-0.1 0.1} {0.48 0.52}
} -returnCodes error -result {ilibs: the body sweep has no point at VSB = 0}

test body-flat {reverse slope of zero} -body {
    ilibs::reduce::body $ilibs::spice::vsbs [lmap vsb $ilibs::spice::vsbs {expr {$vsb < 0 ? 0.5 + 0.26 * $vsb : 0.5}}]
} -returnCodes error -result {ilibs: the reverse body-effect slope 0.0000 is not positive}

test body-falling {forward slope below zero} -body {
    ilibs::reduce::body $ilibs::spice::vsbs [lmap vsb $ilibs::spice::vsbs {expr {$vsb < 0 ? 0.5 - 0.05 * $vsb : 0.5 + 0.21 * $vsb}}]
} -returnCodes error -result {ilibs: the forward body-effect slope -0.0500 is not positive}

test body-small {slopes of 0.0001 on both sides are read} -body {
    set slopes [ilibs::reduce::body $ilibs::spice::vsbs [lmap vsb $ilibs::spice::vsbs {expr {0.5 + 0.0001 * $vsb}}]]
    format "%.4f %.4f" [dict get $slopes forward] [dict get $slopes reverse]
} -result {0.0001 0.0001}

test pair-short {four pair points above 20 % of the gm/ID peak} -body {
    ilibs::pelgrom::pair {*}[pair_sweep {0.5 0.505 0.51 0.515} 0.002 0.01]
} -returnCodes error -result {ilibs: pair sweep holds 4 points above 20.0 % of the gm/ID peak, fewer than 5}

test pair-enough {five pair points give a fit} -body {
    llength [ilibs::pelgrom::pair {*}[pair_sweep {0.5 0.505 0.51 0.515 0.52} 0.002 0.01]]
} -result 2

test sigma-one {sigma of one sample} -body {
    ilibs::pelgrom::sigma {0.003}
} -returnCodes error -result {ilibs: a sigma needs two or more samples, not 1}

test sigma-two {sigma of two samples} -body {
    format %.6f [ilibs::pelgrom::sigma {1.0 3.0}]
} -result 1.414214

# ------------------------------------------------------------------
# Maximum and minimum
# ------------------------------------------------------------------

foreach {name values expected} {
    middle     {1 3 2}     {1 3}
    first      {3 2 1}     {0 3}
    last       {1 2 3}     {2 3}
    negative   {-3 -1 -2}  {1 -1}
    tie        {2 5 5}     {1 5}
} {
    test peak-$name "peak of $values" -body {
        ilibs::reduce::peak $values
    } -result $expected
}

foreach {name values expected} {
    odd-rising    {1 2 5}      2
    odd-falling   {5 2 1}      2
    even-rising   {1 2 3 10}   2.5
    even-falling  {10 3 2 1}   2.5
    two-rising    {1 10}       5.5
    two-falling   {10 1}       5.5
} {
    test median-$name "median of $values" -body {
        ilibs::reduce::median $values
    } -result $expected
}

test median-empty {median of no values} -body {
    ilibs::reduce::median {}
} -returnCodes error -result {ilibs: median of no values}

# ------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------

set output_header " v-sweep         i(Vd0)          i(Vd1)"
set output_rows {
    " 0.00000000e+00 -1.00000000e-09 -2.00000000e-09"
    " 5.00000000e-01 -1.00000000e-06 -2.00000000e-06"
    " 1.00000000e+00 -1.00000000e-04 -2.00000000e-04"
}

proc output_file {name lines} {
    return [write_text $name.dat [join $lines \n]\n]
}

test output-good {wrdata file of two currents} -body {
    ilibs::spice::read_output [output_file good [list $output_header {*}$output_rows]] 2 3 1
} -result {{0.0 0.5 1.0} {{1e-9 1e-6 0.0001} {2e-9 2e-6 0.0002}}}

test output-pmos {wrdata file in the PMOS sign} -body {
    set rows {" -0.5 1e-09 2e-09" " -1.0 1e-06 2e-06" " -1.5 1e-04 2e-04"}
    ilibs::spice::read_output [output_file pmos [list $output_header {*}$rows]] 2 3 -1
} -result {{0.5 1.0 1.5} {{1e-9 1e-6 0.0001} {2e-9 2e-6 0.0002}}}

test output-missing {no wrdata file} -body {
    ilibs::spice::read_output [file join [temporaryDirectory] none.dat] 2 3 1
} -returnCodes error -match glob -result {ilibs: output *none.dat is missing}

test output-empty {empty wrdata file} -body {
    ilibs::spice::read_output [write_text empty.dat ""] 2 3 1
} -returnCodes error -match glob -result {ilibs: output *empty.dat is empty}

test output-blank {wrdata file of blank lines} -body {
    ilibs::spice::read_output [write_text blank.dat "\n  \n\n"] 2 3 1
} -returnCodes error -match glob -result {ilibs: output *blank.dat is empty}

test output-header-voltage {header names a voltage, not a current} -body {
    ilibs::spice::read_output [output_file voltage [list " v-sweep v(d0) v(d1)" {*}$output_rows]] 2 3 1
} -returnCodes error -match glob -result {*has header 'v-sweep v(d0) v(d1)', not a scale and 2 currents}

test output-header-count {header of one current where two are expected} -body {
    ilibs::spice::read_output [output_file narrow [list " v-sweep i(Vd0)" {*}$output_rows]] 2 3 1
} -returnCodes error -match glob -result {*not a scale and 2 currents}

test output-word {row with a word in place of a number} -body {
    set rows [lreplace $output_rows 1 1 " 5.00000000e-01 abc -2.00000000e-06"]
    ilibs::spice::read_output [output_file word [list $output_header {*}$rows]] 2 3 1
} -returnCodes error -match glob -result {ilibs: line 3 of *word.dat holds 'abc', not a number}

test output-columns {row with one current missing} -body {
    set rows [lreplace $output_rows 1 1 " 5.00000000e-01 -1.00000000e-06"]
    ilibs::spice::read_output [output_file columns [list $output_header {*}$rows]] 2 3 1
} -returnCodes error -match glob -result {ilibs: line 3 of *columns.dat does not hold 3 numbers}

test output-brace {row with an unbalanced brace} -body {
    set rows [lreplace $output_rows 2 2 " \{1.0 -1e-04 -2e-04"]
    ilibs::spice::read_output [output_file brace [list $output_header {*}$rows]] 2 3 1
} -returnCodes error -match glob -result {ilibs: line 4 of *brace.dat does not hold 3 numbers}

test output-rows {two rows where three are expected} -body {
    ilibs::spice::read_output [output_file rows [list $output_header {*}[lrange $output_rows 0 1]]] 2 3 1
} -returnCodes error -match glob -result {ilibs: output *rows.dat has 2 rows, not 3}

test output-nan {row holding nan} -body {
    set rows [lreplace $output_rows 1 1 " 5.00000000e-01 nan -2.00000000e-06"]
    ilibs::spice::read_output [output_file nan [list $output_header {*}$rows]] 2 3 1
} -returnCodes error -match glob -result {ilibs: line 3 of *nan.dat holds 'nan', not a number}

test output-infinite {row holding inf} -body {
    set rows [lreplace $output_rows 2 2 " 1.00000000e+00 -1.00000000e-04 -inf"]
    ilibs::spice::read_output [output_file infinite [list $output_header {*}$rows]] 2 3 1
} -returnCodes error -match glob -result {ilibs: line 4 of *infinite.dat holds '-inf', not a number}

test log-good {log with the end marker and no error} -body {
    ilibs::spice::check_log [write_text good.log "Circuit: * deck\nNo. of Data Rows : 3\nilibs: deck complete\n"]
} -result {}

test log-error {log with an Error line} -body {
    ilibs::spice::check_log [write_text error.log "Circuit: * deck\nError: unknown subckt: x1 a b sub\nilibs: deck complete\n"]
} -returnCodes error -match glob -result {ilibs: ngspice reported 'Error: unknown subckt: x1 a b sub' in *error.log}

test log-vector {log naming a missing vector} -body {
    ilibs::spice::check_log [write_text vector.log "Circuit: * deck\nwrdata: no such vector i(vnone)\nilibs: deck complete\n"]
} -returnCodes error -match glob -result {*ngspice reported 'wrdata: no such vector i(vnone)'*}

test log-command {log naming an unknown control command} -body {
    ilibs::spice::check_log [write_text command.log "Circuit: * deck\nnosuchcommand: no such command available in ngspice\nilibs: deck complete\n"]
} -returnCodes error -match glob -result {*ngspice reported 'nosuchcommand: no such command available in ngspice'*}

test log-short {log without the end marker} -body {
    ilibs::spice::check_log [write_text short.log "Circuit: * deck\nNo. of Data Rows : 3\n"]
} -returnCodes error -match glob -result {ilibs: ngspice did not reach the end of the deck (*short.log)}

test log-missing {no log} -body {
    ilibs::spice::check_log [file join [temporaryDirectory] none.log]
} -returnCodes error -match glob -result {ilibs: log *none.log is missing}

test sweep-zero-current {drain current of zero} -body {
    ilibs::reduce::check_sweep {0.1 0.2 0.3} {1e-9 0.0 1e-7}
} -returnCodes error -result {ilibs: drain current 0.0 at VGS = 0.2 is not positive}

test sweep-negative-current {drain current below zero} -body {
    ilibs::reduce::check_sweep {0.1 0.2 0.3} {-1e-12 1e-8 1e-7}
} -returnCodes error -result {ilibs: drain current -1e-12 at VGS = 0.1 is not positive}

test sweep-equal-gate {gate voltage repeated} -body {
    ilibs::reduce::check_sweep {0.1 0.2 0.2} {1e-9 1e-8 1e-7}
} -returnCodes error -result {ilibs: gate voltage 0.2 does not rise from 0.2}

test sweep-falling-gate {gate voltage falling} -body {
    ilibs::reduce::check_sweep {0.3 0.2 0.4} {1e-9 1e-8 1e-7}
} -returnCodes error -result {ilibs: gate voltage 0.2 does not rise from 0.3}

test sweep-lengths {more currents than gate voltages} -body {
    ilibs::reduce::check_sweep {0.1 0.2 0.3} {1e-9 1e-8 1e-7 1e-6}
} -returnCodes error -result {ilibs: sweep has 3 gate voltages and 4 currents}

test sweep-word {current that is not a number} -body {
    ilibs::reduce::check_sweep {0.1 0.2 0.3} {1e-9 x 1e-7}
} -returnCodes error -result {ilibs: sweep point '0.2 x' is not a pair of numbers}

# ------------------------------------------------------------------
# Kit and options
# ------------------------------------------------------------------

set model_files {
    sky130A/libs.tech/combined/sky130.lib.spice
    sky130A/libs.tech/combined/spinit
}

test kit-unknown {kit that does not exist} -body {
    ilibs::kit::load nokit
} -returnCodes error -match glob -result {ilibs: unknown kit 'nokit' (known: *sky130*)}

test kit-no-root {PDK_ROOT unset} -setup {
    save_environment
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    ilibs::kit::load sky130
} -cleanup {
    restore_environment
} -returnCodes error -result {ilibs: PDK_ROOT is not set}

test kit-empty-root {PDK_ROOT empty} -setup {
    save_environment
    set ::env(PDK_ROOT) ""
} -body {
    ilibs::kit::load sky130
} -cleanup {
    restore_environment
} -returnCodes error -result {ilibs: PDK_ROOT is not set}

test kit-not-installed {PDK_ROOT without the kit's folder} -setup {
    save_environment
    set ::env(PDK_ROOT) [fake_pdk bare_pdk {}]
} -body {
    ilibs::kit::load sky130
} -cleanup {
    restore_environment
} -returnCodes error -match glob -result {ilibs: kit sky130 is not installed: *sky130A is missing}

test kit-no-models {PDK_ROOT with the kit's folder but no model file} -setup {
    save_environment
    set ::env(PDK_ROOT) [fake_pdk modelless_pdk {sky130A/libs.tech/combined/spinit}]
} -body {
    ilibs::kit::load sky130
} -cleanup {
    restore_environment
} -returnCodes error -match glob -result {ilibs: the models file of kit sky130 is missing: *sky130.lib.spice}

test kit-fake-root {kit loads from a PDK_ROOT holding its files} -setup {
    save_environment
    set ::env(PDK_ROOT) [fake_pdk full_pdk $model_files]
} -body {
    set kit [ilibs::kit::load sky130]
    list [file tail [dict get $kit models_path]] [file tail [dict get $kit spiceinit_path]]
} -cleanup {
    restore_environment
} -result {sky130.lib.spice spinit}

test kit-sg13g2 {SG13G2 loads with its sections, init file and environment} -setup {
    save_environment
    set ::env(PDK_ROOT) [fake_pdk ihp_pdk {ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
                                            ihp-sg13g2/libs.tech/ngspice/.spiceinit}]
} -body {
    set sg [ilibs::kit::load sg13g2]
    set setup [ilibs::kit::simulator $sg]
    list [ilibs::kit::section $sg ss] [dict get $sg mismatch] [dict get $setup env] \
        [file tail [dict get $setup spiceinit]]
} -cleanup {
    restore_environment
} -result {mos_ss mos_tt_mismatch {PDK ihp-sg13g2} .spiceinit}

# A kit file written for one test, in a copy of the kits folder
proc kit_variant {name text} {
    set folder [file join [temporaryDirectory] kits_$name]
    file mkdir [file join $folder kits]
    set channel [open [file join $folder kits $name.tcl] w]
    puts $channel $text
    close $channel
    return $folder
}

set variant_base {
    dict set kit name nosect
    dict set kit pdk sky130A
    dict set kit models libs.tech/combined/sky130.lib.spice
    dict set kit corners {tt ss}
    dict set kit mismatch mm
    dict set kit mismatch_corner tt
    dict set kit vdd 1.2
    dict set kit vgs_min -0.4
    dict set kit vgs_max 1.5
    dict set kit temps {25}
    dict set kit instance {X@name @d @g @s @b @model}
    dict set kit devices {}
}

test kit-section-missing {sections that leave out a corner} -setup {
    save_environment
    set ::env(PDK_ROOT) [fake_pdk full_pdk $model_files]
    set saved $ilibs::root
    set ilibs::root [kit_variant nosect "$variant_base\ndict set kit sections {tt mos_tt}"]
} -body {
    ilibs::kit::load nosect
} -cleanup {
    set ilibs::root $saved
    restore_environment
} -returnCodes error -result {ilibs: kit nosect names no model section for corner 'ss'}

test kit-env-garbled {environment that is not names and values} -setup {
    save_environment
    set ::env(PDK_ROOT) [fake_pdk full_pdk $model_files]
    set saved $ilibs::root
    set ilibs::root [kit_variant nosect "$variant_base\ndict set kit env {PDK}"]
} -body {
    ilibs::kit::load nosect
} -cleanup {
    set ilibs::root $saved
    restore_environment
} -returnCodes error -result {ilibs: the env of kit nosect is not a list of names and values}

# A device line with the given current floor
proc floored_kit {floor} {
    return "$::variant_base\ndict set kit devices dev \[dict create polarity n model m lengths 1 widths 1 mismatch_widths 1 floor $floor\]"
}

foreach {name floor outcome} {
    floor-word     abc    {ilibs: device dev of kit nosect has current floor 'abc', not a positive number}
    floor-zero     0      {ilibs: device dev of kit nosect has current floor '0', not a positive number}
    floor-positive 1e-15  nosect
} {
    test kit-$name "a device whose current floor is $floor" -setup {
        save_environment
        set ::env(PDK_ROOT) [fake_pdk full_pdk $model_files]
        set saved $ilibs::root
        set ilibs::root [kit_variant nosect [floored_kit $floor]]
    } -body {
        dict get [ilibs::kit::load nosect] name
    } -cleanup {
        set ilibs::root $saved
        restore_environment
    } -returnCodes [expr {$outcome eq "nosect" ? "ok" : "error"}] -result $outcome
}

test kit-floor-missing {a device with no current floor} -setup {
    save_environment
    set ::env(PDK_ROOT) [fake_pdk full_pdk $model_files]
    set saved $ilibs::root
    set ilibs::root [kit_variant nosect "$variant_base\ndict set kit devices dev {polarity n model m lengths 1 widths 1 mismatch_widths 1}"]
} -body {
    ilibs::kit::load nosect
} -cleanup {
    set ilibs::root $saved
    restore_environment
} -returnCodes error -result {ilibs: device dev of kit nosect has no 'floor'}

test kit-section-default {without sections a corner is its own section} -body {
    ilibs::kit::section [dict create corners {tt}] tt
} -result tt

# The option checks need the kit's description only, so the kit is loaded
# from the fake PDK_ROOT of the test above.
save_environment
set ::env(PDK_ROOT) [fake_pdk full_pdk $model_files]
set kit [ilibs::kit::load sky130]
restore_environment

foreach {name options outcome} {
    device       {--devices nfet_01v8,nodevice}  {*has no device 'nodevice'*}
    corner       {--corners tt,xx}               {*has no corner 'xx'*}
    temperature  {--temps 25,27}                 {*temperature '27' is not one of the kit's*}
    length       {--lengths 1,0.15}              {*length '0.15' is not one of nfet_01v8's*}
    length-word  {--lengths one}                 {*length 'one' is not one of*}
    jobs-zero    {--jobs 0}                      {*--jobs must be a positive whole number, not '0'}
    jobs-word    {--jobs two}                    {*--jobs must be a positive whole number, not 'two'}
    jobs-half    {--jobs 1.5}                    {*--jobs must be a positive whole number, not '1.5'}
    option       {--speed fast}                  {*characterise has no option '--speed'}
    no-devices   {--devices {}}                  {*no devices to characterise}
} {
    test plan-$name "characterise refuses $options" -body {
        ilibs::characterise::plan $kit $options
    } -returnCodes error -match glob -result $outcome
}

test plan-subset {characterise accepts a subset in the kit's own values} -body {
    set plan [ilibs::characterise::plan $kit {--devices pfet_01v8 --corners tt,ss --temps -40 --lengths 1.0 --jobs 2}]
    list [dict get $plan devices] [dict get $plan corners] [dict get $plan temps] [dict get $plan jobs] \
        [ilibs::characterise::lengths $kit $plan pfet_01v8]
} -result {pfet_01v8 {tt ss} -40 2 1}

test seed-spelling {mismatch seed of a length spelt 1.0 is that of 1} -body {
    expr {[ilibs::spice::seed $kit nfet_01v8 1.0] == [ilibs::spice::seed $kit nfet_01v8 1]}
} -result 1

# ------------------------------------------------------------------
# Tables and comparison
# ------------------------------------------------------------------

set table_kit [dict create name fake pdk fake_pdk models models.lib corners {tt ss} mismatch mm vdd 1.2 \
                   devices [dict create dev [dict create model fake_dev widths {4} mismatch_widths {1 4} floor 1e-11]]]
set table_fit [dict create n 1.4 ispec_sq 500e-9 residual 0.01 vt0 0.5 gamma {forward 0.26 reverse 0.21} \
                   vts [lmap vsb $ilibs::spice::vsbs {expr {0.5 + 0.25 * $vsb}}] \
                   gmid_grid [lmap ic [ilibs::ekv::ic_grid] {expr {[ilibs::ekv::efficiency $ic] / 0.035}}]]
foreach vsb [ilibs::table::body_voltages] {
    dict set table_fit body_grids $vsb [lmap ic [ilibs::ekv::ic_grid] {
        expr {[ilibs::ekv::efficiency $ic] / (0.035 + 0.01 * $vsb)}
    }]
}
# width, area, A_VT, A_beta, correlation
set table_mismatch {
    {1  1.0  8.0  1.5  0.10}
    {4  4.0  6.0  1.0  0.20}
}

proc table_row {length} {
    return [ilibs::table::row $::table_kit dev tt 25 $length 4 $::table_fit $::table_mismatch]
}

proc table_value {row column value} {
    set index [lsearch -exact [ilibs::table::columns $::table_kit dev] $column]
    return [lreplace $row $index $index $value]
}

proc table_file {name rows} {
    set path [file join [temporaryDirectory] tables $name.tsv]
    ilibs::table::write $path $::table_kit dev $rows "ilibs test"
    return $path
}

proc worst {report column} {
    regexp {deviation (\S+) at '([^']*)'} [lsearch -inline -glob $report "$column *"] -> deviation key
    return [list $deviation $key]
}

test table-round-trip {written row reads back field for field} -body {
    set row [table_row 1]
    lassign [ilibs::table::read [table_file round_trip [list $row]]] names rows
    expr {$names eq [ilibs::table::columns $table_kit dev] && [dict values [lindex $rows 0]] eq $row}
} -result 1

test table-areas-rising {mismatch areas given smallest first} -body {
    set row [ilibs::table::row $table_kit dev tt 25 1 4 $table_fit $table_mismatch]
    lrange $row 10 11
} -result {1 4}

test table-areas-falling {mismatch areas given largest first} -body {
    set row [ilibs::table::row $table_kit dev tt 25 1 4 $table_fit [lreverse $table_mismatch]]
    lrange $row 10 11
} -result {1 4}

test table-missing {no table file} -body {
    ilibs::table::read [file join [temporaryDirectory] none.tsv]
} -returnCodes error -match glob -result {ilibs: table *none.tsv is missing}

test table-fields {row with a field missing} -body {
    ilibs::table::read [write_text fields.tsv "# table\ncorner\ttemp_c\tl_um\tw_um\tn\ntt\t25\t1\t4\n"]
} -returnCodes error -match glob -result {ilibs: line 3 of *fields.tsv has 4 fields, not 5}

test table-word {row with a word in a number column} -body {
    ilibs::table::read [write_text word.tsv "corner\ttemp_c\tl_um\tw_um\tn\ntt\t25\t1\t4\tabc\n"]
} -returnCodes error -match glob -result {ilibs: line 2 of *word.tsv has 'abc' for n, not a number}

# Rows of plain decimals pass one match; any other row is checked field by field
test table-number-forms {numbers outside the plain decimal form are read} -body {
    lassign [ilibs::table::read [write_text forms.tsv "corner\ttemp_c\tl_um\tw_um\tn\ntt\t25\t1\t4\t.5\nss\t-40\t1e0\t4.\t1.4E-1\n"]] names rows
    lmap row $rows {dict get $row n}
} -result {.5 1.4E-1}

test table-two-points {row with a number of two decimal points} -body {
    ilibs::table::read [write_text points.tsv "corner\ttemp_c\tl_um\tw_um\tn\ntt\t25\t1\t4\t1.4\ntt\t80\t1\t4\t1.4.1\n"]
} -returnCodes error -match glob -result {ilibs: line 3 of *points.tsv has '1.4.1' for n, not a number}

test table-corner-later {corner in a later column, every field checked on its own} -body {
    ilibs::table::read [write_text later.tsv "temp_c\tcorner\tl_um\tw_um\tn\n25\ttt\t1\t4\t1.4\n80\ttt\t1\t4\tx\n"]
} -returnCodes error -match glob -result {ilibs: line 3 of *later.tsv has 'x' for n, not a number}

test table-extra-field {row with one field too many} -body {
    ilibs::table::read [write_text extra.tsv "corner\ttemp_c\tl_um\tw_um\tn\ntt\t25\t1\t4\t1.4\t1\n"]
} -returnCodes error -match glob -result {ilibs: line 2 of *extra.tsv has 6 fields, not 5}

test table-no-rows {table of comments and a header} -body {
    ilibs::table::read [write_text header.tsv "# table\ncorner\ttemp_c\tl_um\tw_um\tn\n\n"]
} -returnCodes error -match glob -result {ilibs: table *header.tsv holds no rows}

test table-no-key {table without the length column} -body {
    ilibs::table::read [write_text keyless.tsv "corner\ttemp_c\tw_um\tn\ntt\t25\t4\t1.4\n"]
} -returnCodes error -match glob -result {ilibs: table *keyless.tsv has no column 'l_um'}

test table-no-width {table without the width column} -body {
    ilibs::table::read [write_text widthless.tsv "corner\ttemp_c\tl_um\tn\ntt\t25\t1\t1.4\n"]
} -returnCodes error -match glob -result {ilibs: table *widthless.tsv has no column 'w_um'}

# column, value just inside its limit, value just outside
set limit_cases {
    n                  1.4019   1.4021
    ispec_sq_na        502.4    502.6
    vt0_mv             500.49   500.51
    gamma_rev          0.2119   0.2121
    mm_area_max_um2    4.0039   4.0041
    avt_w4_mv_um       6.06     6.062
    abeta_w1_pct_um    1.515    1.5152
    rho_w4             0.2099   0.2101
    gmid_ic30          4.785    4.787
    fit_residual       0.0119   0.0121
    vt_vsb-0.3_mv      425.49   425.51
    gmid_vsb+0.2_ic30  4.527    4.528
}
set reference_table [table_file reference [list [table_row 1] [table_row 2]]]

foreach {column inside outside} $limit_cases {
    test compare-inside-$column "$column at $inside is within its limit" -body {
        set fresh [table_file inside_$column [list [table_value [table_row 1] $column $inside]]]
        lindex [ilibs::compare::tables $fresh $reference_table] end
    } -match glob -result {ilibs: 1 rows of * match *}

    test compare-outside-$column "$column at $outside is past its limit" -body {
        set fresh [table_file outside_$column [list [table_value [table_row 1] $column $outside]]]
        ilibs::compare::tables $fresh $reference_table
    } -returnCodes error -match glob -result "*1 differences*row 'tt 25 1 4' column $column: $outside against *"
}

test compare-worst-second {larger deviation on the second row} -body {
    set fresh [table_file worst_second [list [table_value [table_row 1] n 1.4005] [table_value [table_row 2] n 1.4015]]]
    worst [ilibs::compare::tables $fresh $reference_table] n
} -result {0.0015 {tt 25 2 4}}

test compare-worst-first {larger deviation on the first row} -body {
    set fresh [table_file worst_first [list [table_value [table_row 1] n 1.4015] [table_value [table_row 2] n 1.4005]]]
    worst [ilibs::compare::tables $fresh $reference_table] n
} -result {0.0015 {tt 25 1 4}}

test compare-missing-column {fresh table without a column of the reference} -body {
    set path [file join [temporaryDirectory] short_columns.tsv]
    lassign [ilibs::table::read $reference_table] names rows
    set channel [open $path w]
    puts $channel [join [lrange $names 0 end-1] \t]
    puts $channel [join [lrange [dict values [lindex $rows 0]] 0 end-1] \t]
    close $channel
    ilibs::compare::tables $path $reference_table
} -returnCodes error -match glob -result {ilibs: column gmid_vsb+0.4_ic30 of *reference.tsv is missing from *short_columns.tsv}

test compare-missing-row {fresh row that the reference lacks} -body {
    set fresh [table_file extra_row [list [table_row 1] [table_row 4]]]
    ilibs::compare::tables $fresh $reference_table
} -returnCodes error -match glob -result {*1 differences*row 'tt 25 4 4' is not in *reference.tsv}

test compare-other-width {fresh row at a width that the reference lacks} -body {
    set fresh [table_file other_width [list [table_value [table_row 1] w_um 4.01]]]
    ilibs::compare::tables $fresh $reference_table
} -returnCodes error -match glob -result {*1 differences*row 'tt 25 1 4.01' is not in *reference.tsv}

foreach path [lsort [glob -nocomplain -directory [file join $ilibs::root data sky130] *.tsv]] {
    test committed-[file rootname [file tail $path]] "committed [file tail $path] matches itself" -body {
        lindex [ilibs::compare::tables $path $path] end
    } -match glob -result "ilibs: * rows of * match *"
}

# The sweep deck reads a corner's model section from the kit, and SG13G2's
# instances take metres
test sweep-deck-section {SG13G2 sweep deck at ss: section mos_ss and widths in um} -setup {
    save_environment
    set ::env(PDK_ROOT) [fake_pdk ihp_sweep {ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
                                              ihp-sg13g2/libs.tech/ngspice/.spiceinit}]
} -body {
    set sg [ilibs::kit::load sg13g2]
    set deck [ilibs::spice::sweep_deck $sg sg13_lv_pmos ss {25} {1}]
    set lines [split [dict get $deck text] \n]
    list [regexp {cornerMOSlv.lib" mos_ss$} [lindex $lines 1]] [lsearch -inline -glob $lines {XM0 *}] \
        [dict get $deck columns] [dict get $deck sign]
} -cleanup {
    restore_environment
} -result {1 {XM0 d0 g 0 b sg13_lv_pmos w=0.3u l=1u} 6 -1}

# ------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------

# A resistor across a source, run without kit models
proc runner_deck {name control} {
    set text [join [list "* ilibs runner $name" "V1 a 0 1" "R1 a 0 1k" ".control" \
                        "set wr_singlescale" "set wr_vecnames" "dc V1 0 1 0.5" {*}$control ".endc" ".end"] \n]
    return [dict create name $name dir [file join [temporaryDirectory] runner $name] text $text\n \
                reader read_current]
}

proc read_current {dir} {
    return [ilibs::spice::read_output [file join $dir current.dat] 1 3 1]
}

set runner_good   {"wrdata current.dat i(V1)" {echo "ilibs: deck complete"}}
set runner_vector {"wrdata current.dat i(Vnone)" {echo "ilibs: deck complete"}}
set runner_short  {"wrdata current.dat i(V1)"}

test runner-pass {resistor deck runs and is read} -body {
    set results [ilibs::runner::run [list [runner_deck good $runner_good]] 1 ""]
    lassign [dict get $results good] scale vectors
    list $scale [lindex $vectors 0 end]
} -output "*ilibs: 1/1 good*" -match glob -result {{0.0 0.5 1.0} 0.001}

test runner-error {deck whose control line fails} -body {
    ilibs::runner::run [list [runner_deck vector $runner_vector]] 1 ""
} -output "*vector FAILED*" -returnCodes error -match glob \
    -result {ilibs: 1 of 1 decks failed:*vector: ilibs: ngspice reported 'Error: *' in *(folder *vector)}

test runner-unfinished {deck that never reaches its end marker} -body {
    ilibs::runner::run [list [runner_deck short $runner_short]] 1 ""
} -output "*short FAILED*" -returnCodes error -match glob \
    -result {ilibs: 1 of 1 decks failed:*short: ilibs: ngspice did not reach the end of the deck*}

test runner-mixed {one failing deck among two fails the call} -body {
    ilibs::runner::run [list [runner_deck first $runner_good] [runner_deck second $runner_short]] 2 ""
} -output "*FAILED*" -returnCodes error -match glob -result {ilibs: 1 of 2 decks failed:*second: *}

test runner-jobs-zero {no workers} -body {
    ilibs::runner::run [list [runner_deck good $runner_good]] 0 ""
} -returnCodes error -result {ilibs: --jobs must be a positive whole number, not '0'}

proc read_setup {dir} {
    set channel [open [file join $dir deck.log] r]
    set text [read $channel]
    close $channel
    regexp -line {^ilibs value .*$} $text line
    return [list [file exists [file join $dir .spiceinit]] [string trim $line]]
}

test runner-setup {init file copied beside the deck and the environment set for ngspice} -body {
    set init [write_text runner_init "* an init file\n"]
    set deck [runner_deck setup [list {echo "ilibs value $ilibs_runner_test"} {echo "ilibs: deck complete"}]]
    dict set deck reader read_setup
    set results [ilibs::runner::run [list $deck] 1 [dict create spiceinit $init env {ilibs_runner_test seen}]]
    dict get $results setup
} -output "*ilibs: 1/1 setup*" -match glob -result {1 {ilibs value seen}}

test runner-setup-garbled {a setup that is not a dict} -body {
    ilibs::runner::run [list [runner_deck good $runner_good]] 1 {spiceinit}
} -returnCodes error -result {ilibs: the simulator setup is not a dict}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

# Exit status and output of one run of the tool
proc cli {args} {
    set program [file join $ilibs::root bin ilibs]
    if {![catch {exec [info nameofexecutable] $program {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return [list error $output]
    }
    return [list [lindex $code 2] $output]
}

foreach {command usage} {
    characterise  {usage: ilibs characterise KIT*}
    compare       {usage: ilibs compare NEW REFERENCE*}
    help          {usage: ilibs COMMAND*}
} {
    test cli-help-$command "ilibs $command --help prints its usage" -body {
        lassign [cli $command --help] status output
        list $status [string match $usage $output]
    } -result {0 1}
}

test cli-unknown {unknown command} -body {
    lassign [cli nocommand] status output
    list $status [string match "*unknown command 'nocommand'*" $output]
} -result {2 1}

test cli-unknown-kit {characterise of an unknown kit} -body {
    lassign [cli characterise nokit] status output
    list $status [string match "*unknown kit 'nokit'*" $output]
} -result {1 1}

test cli-compare-match {compare of two matching tables} -body {
    lindex [cli compare [table_file cli_fresh [list [table_row 1]]] $reference_table] 0
} -result 0

test cli-compare-differ {compare of tables past a limit} -body {
    lindex [cli compare [table_file cli_differ [list [table_value [table_row 1] n 1.41]]] $reference_table] 0
} -result 1

test cli-compare-arguments {compare of one table} -body {
    lindex [cli compare $reference_table] 0
} -result 2

set failed $::tcltest::numTests(Failed)
foreach path [glob -nocomplain -directory $scratch *] {
    file delete -force $path
}
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
