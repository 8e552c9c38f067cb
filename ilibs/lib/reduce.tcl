# ------------------------------------------------------------------
# reduce.tcl  EKV parameters from simulated ID(VGS) curves
# ------------------------------------------------------------------

namespace eval ilibs::reduce {
    # fit window: from the gm/ID peak above the current floor up to where
    # gm/ID falls to this fraction of that peak (IC near 2 on an EKV curve)
    variable fit_fraction    0.5
    variable fit_points      10
    # greatest RMS deviation of ln(gm/ID) from the fitted EKV relation
    variable fit_residual    0.12
    # specific current per square searched, A, in steps of a quarter decade
    variable ispec_range     {1e-12 1e-2}
    # the gm/ID grid starts where gm/ID first comes within this fraction of
    # its greatest value, below which leakage conducts
    variable conduction_band 0.2
    # threshold window, in normalised charge q
    variable window_q        {0.5 2.0}
    variable window_points   5
    variable n_range         {1.0 3.0}
}

# ------------------------------------------------------------------
# Checks and helpers
# ------------------------------------------------------------------

proc ilibs::reduce::check_sweep {vgs ids} {
    if {[llength $vgs] != [llength $ids]} {
        error "ilibs: sweep has [llength $vgs] gate voltages and [llength $ids] currents"
    }
    if {[llength $vgs] < 3} {
        error "ilibs: sweep has [llength $vgs] points, fewer than 3"
    }
    set previous {}
    foreach v $vgs i $ids {
        if {![string is double -strict $v] || ![string is double -strict $i]} {
            error "ilibs: sweep point '$v $i' is not a pair of numbers"
        }
        if {!($i > 0)} {
            error "ilibs: drain current $i at VGS = $v is not positive"
        }
        if {$previous ne "" && !($v > $previous)} {
            error "ilibs: gate voltage $v does not rise from $previous"
        }
        set previous $v
    }
}

proc ilibs::reduce::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "ilibs: median of no values"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Index and value of the greatest element; the first one wins a tie
proc ilibs::reduce::peak {values} {
    set best 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return [list $best [lindex $values $best]]
}

# gm/ID = d ln ID / dVGS, central differences, one-sided at the ends
proc ilibs::reduce::efficiency_curve {vgs ids} {
    set last [expr {[llength $vgs] - 1}]
    set logs [lmap i $ids {expr {log($i)}}]
    set curve {}
    for {set k 0} {$k <= $last} {incr k} {
        set a [expr {$k == 0 ? 0 : $k - 1}]
        set b [expr {$k == $last ? $last : $k + 1}]
        lappend curve [expr {([lindex $logs $b] - [lindex $logs $a]) / ([lindex $vgs $b] - [lindex $vgs $a])}]
    }
    return $curve
}

# Linear interpolation of y against x, x rising; refuses a point outside
proc ilibs::reduce::interpolate {xs ys x what} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "ilibs: $what lies outside the sweep"
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set x1 [lindex $xs $k]
        if {$x <= $x1} {
            set x0 [lindex $xs $k-1]
            set y0 [lindex $ys $k-1]
            set y1 [lindex $ys $k]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# ------------------------------------------------------------------
# Slope factor, specific current and threshold
# ------------------------------------------------------------------

# The main channel: from the gm/ID peak above the floor (A) up to where gm/ID
# falls to fit_fraction of it. Returns the first and last index.
proc ilibs::reduce::fit_window {gmid ids floor} {
    variable fit_fraction
    variable fit_points
    set last [expr {[llength $gmid] - 1}]
    set top -1
    for {set k 0} {$k <= $last} {incr k} {
        if {[lindex $ids $k] >= $floor && ($top < 0 || [lindex $gmid $k] > [lindex $gmid $top])} {
            set top $k
        }
    }
    if {$top < 0} {
        error [format "ilibs: no point of the sweep reaches the current floor of %.3g A" $floor]
    }
    if {$top == $last} {
        error "ilibs: gm/ID peaks at the top of the sweep, so the curve holds no weak inversion"
    }
    set edge [expr {$fit_fraction * [lindex $gmid $top]}]
    set end $top
    while {$end < $last && [lindex $gmid $end+1] >= $edge} {
        incr end
    }
    if {$end == $last} {
        error [format "ilibs: gm/ID does not fall to %.2f of its peak within the sweep" $fit_fraction]
    }
    set count [expr {$end - $top + 1}]
    if {$count < $fit_points} {
        error [format "ilibs: the fit window holds %d points, fewer than %d" $count $fit_points]
    }
    return [list $top $end]
}

# Mean square deviation of ln(gm/ID) from the EKV relation at one Ispec per
# square, with n at its best value for that Ispec: returns the deviation and n
proc ilibs::reduce::deviation {ids gmid ut squares ispec_sq} {
    set scale [expr {1.0 / ($ispec_sq * $squares)}]
    set logs [lmap i $ids g $gmid {
        expr {log(2.0 / (1.0 + sqrt(1.0 + 4.0 * $i * $scale)) / ($ut * $g))}
    }]
    set mean [expr {[tcl::mathop::+ {*}$logs] / [llength $logs]}]
    set sum 0.0
    foreach value $logs {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list [expr {$sum / [llength $logs]}] [expr {exp($mean)}]]
}

# n and Ispec per square fitted to gm/ID = 2 / (1 + sqrt(1 + 4 IC)) / (n UT)
# in the least-squares sense of ln(gm/ID): a quarter-decade scan of Ispec,
# then golden-section steps inside the best bracket
proc ilibs::reduce::fit {ids gmid temp_c squares} {
    variable ispec_range
    variable fit_residual
    set ut [ilibs::ekv::ut $temp_c]
    lassign [lmap value $ispec_range {expr {log($value)}}] low high
    set step [expr {log(10.0) / 4.0}]
    set count [expr {int(round(($high - $low) / $step))}]
    set best 0
    set values {}
    for {set k 0} {$k <= $count} {incr k} {
        set value [lindex [deviation $ids $gmid $ut $squares [expr {exp($low + $k * $step)}]] 0]
        lappend values $value
        if {$value < [lindex $values $best]} {
            set best $k
        }
    }
    if {$best == 0 || $best == $count} {
        error [format "ilibs: the fitted specific current lies at the end of the searched %.0e to %.0e A" \
                   {*}$ispec_range]
    }
    set a [expr {$low + ($best - 1) * $step}]
    set b [expr {$low + ($best + 1) * $step}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    while {$b - $a > 1e-7} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[lindex [deviation $ids $gmid $ut $squares [expr {exp($c)}]] 0]
            < [lindex [deviation $ids $gmid $ut $squares [expr {exp($d)}]] 0]} {
            set b $d
        } else {
            set a $c
        }
    }
    set ispec_sq [expr {exp(($a + $b) / 2.0)}]
    lassign [deviation $ids $gmid $ut $squares $ispec_sq] square n
    set residual [expr {sqrt($square)}]
    if {$residual > $fit_residual} {
        error [format "ilibs: gm/ID deviates from the fitted EKV relation by %.4f RMS in ln(gm/ID), more than %.4f" \
                   $residual $fit_residual]
    }
    return [list $n $ispec_sq $residual]
}

# VT from the points whose IC lies in the moderate-inversion window
proc ilibs::reduce::threshold {vgs ids temp_c squares n ispec_sq} {
    variable window_q
    variable window_points
    set ut [ilibs::ekv::ut $temp_c]
    lassign [lmap q $window_q {ilibs::ekv::ic_of_q $q}] ic_low ic_high
    set values {}
    foreach v $vgs i $ids {
        set ic [expr {$i / ($ispec_sq * $squares)}]
        if {$ic >= $ic_low && $ic <= $ic_high} {
            lappend values [expr {$v - $n * $ut * [ilibs::ekv::overdrive $ic]}]
        }
    }
    if {[llength $values] < $window_points} {
        error [format "ilibs: the sweep holds %d points between IC = %.2f and %.2f, fewer than %d" \
                   [llength $values] $ic_low $ic_high $window_points]
    }
    return [median $values]
}

# gm/ID at the stored IC grid, simulated and interpolated in ln ID, from
# where the channel and not leakage conducts
proc ilibs::reduce::grid {vgs ids squares ispec_sq} {
    variable conduction_band
    set gmid [efficiency_curve $vgs $ids]
    set edge [expr {(1.0 - $conduction_band) * [lindex [peak $gmid] 1]}]
    set low 0
    while {[lindex $gmid $low] < $edge} {
        incr low
    }
    # the curve is read up to the first point past the grid's top, because
    # a short wide device leaves saturation near the top of the sweep
    set top [expr {[lindex [ilibs::ekv::ic_grid] end] * $ispec_sq * $squares}]
    set high $low
    while {$high < [llength $ids] - 1 && [lindex $ids $high] < $top} {
        incr high
    }
    set logs [lmap i [lrange $ids $low $high] {expr {log($i)}}]
    foreach previous [lrange $logs 0 end-1] next [lrange $logs 1 end] {
        if {!($next > $previous)} {
            error "ilibs: the drain current does not rise through [format %.3g [expr {exp($next)}]] A above the leakage"
        }
    }
    set rising [lrange $gmid $low $high]
    set grid {}
    foreach ic [ilibs::ekv::ic_grid] {
        set target [expr {log($ic * $ispec_sq * $squares)}]
        lappend grid [interpolate $logs $rising $target [format "IC = %.3g" $ic]]
    }
    return $grid
}

# n, Ispec per square, VT and the gm/ID grid of one curve; squares is W/L
# and floor the current per square below which the curve is not read
proc ilibs::reduce::curve {vgs ids temp_c squares floor} {
    variable n_range
    check_sweep $vgs $ids
    set gmid [efficiency_curve $vgs $ids]
    lassign [fit_window $gmid $ids [expr {$floor * $squares}]] first last
    lassign [fit [lrange $ids $first $last] [lrange $gmid $first $last] $temp_c $squares] n ispec_sq residual
    lassign $n_range n_low n_high
    if {$n < $n_low || $n > $n_high} {
        error [format "ilibs: slope factor %.3f lies outside %.1f to %.1f" $n $n_low $n_high]
    }
    set vt [threshold $vgs $ids $temp_c $squares $n $ispec_sq]
    return [dict create n $n ispec_sq $ispec_sq vt0 $vt residual $residual \
                gmid_grid [grid $vgs $ids $squares $ispec_sq] \
                window [list [lindex $ids $first] [lindex $ids $last]]]
}

# Body-effect slopes, as positive dVT/dVSB, anchored at VSB = 0
proc ilibs::reduce::body {vsbs vts} {
    if {[llength $vsbs] != [llength $vts]} {
        error "ilibs: [llength $vsbs] body voltages against [llength $vts] thresholds"
    }
    set zero [lsearch -real -exact $vsbs 0.0]
    if {$zero < 0} {
        error "ilibs: the body sweep has no point at VSB = 0"
    }
    set vt0 [lindex $vts $zero]
    foreach side {forward reverse} {
        set num 0.0
        set den 0.0
        set count 0
        foreach vsb $vsbs vt $vts {
            if {($side eq "forward" && $vsb < 0) || ($side eq "reverse" && $vsb > 0)} {
                set num [expr {$num + ($vt - $vt0) * $vsb}]
                set den [expr {$den + $vsb * $vsb}]
                incr count
            }
        }
        if {$count == 0} {
            error "ilibs: the body sweep has no $side point"
        }
        set slope [expr {$num / $den}]
        if {!($slope > 0)} {
            error [format "ilibs: the %s body-effect slope %.4f is not positive" $side $slope]
        }
        dict set result $side $slope
    }
    return $result
}
