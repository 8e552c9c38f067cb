# ------------------------------------------------------------------
# reduce.tcl  EKV parameters from simulated ID(VGS) curves
# ------------------------------------------------------------------

namespace eval ilibs::reduce {
    # plateau of gm/ID: points within this fraction of the peak
    variable plateau_band    0.05
    variable plateau_decades 1.0
    # moderate-inversion window, in normalised charge q
    variable window_q        {0.5 2.0}
    variable window_points   5
    variable n_range         {1.0 3.0}
    # the q correction of n converges in a few passes
    variable passes          6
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

# Plateau of gm/ID around its peak: first and last index
proc ilibs::reduce::plateau {gmid ids} {
    variable plateau_band
    variable plateau_decades
    lassign [peak $gmid] top value
    set last [expr {[llength $gmid] - 1}]
    if {$top == $last} {
        error "ilibs: gm/ID peaks at the top of the sweep, so the curve holds no weak inversion"
    }
    set floor [expr {(1.0 - $plateau_band) * $value}]
    set low $top
    while {$low > 0 && [lindex $gmid $low-1] >= $floor} {
        incr low -1
    }
    set high $top
    while {$high < $last && [lindex $gmid $high+1] >= $floor} {
        incr high
    }
    set decades [expr {log10([lindex $ids $high] / [lindex $ids $low])}]
    if {$decades < $plateau_decades} {
        error [format "ilibs: the gm/ID plateau spans %.2f decades of current, less than %.2f, so n cannot be read" \
                   $decades $plateau_decades]
    }
    return [list $low $top $high]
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

# n, Ispec per square and VT of one curve; squares is W/L
proc ilibs::reduce::curve {vgs ids temp_c squares} {
    variable window_q
    variable window_points
    variable n_range
    variable passes
    check_sweep $vgs $ids
    set ut [ilibs::ekv::ut $temp_c]
    set gmid [efficiency_curve $vgs $ids]
    lassign [plateau $gmid $ids] low top high
    set peak_gmid [lindex $gmid $top]
    set n [expr {1.0 / ($ut * $peak_gmid)}]
    lassign $window_q q_low q_high

    # the plateau lies at a small but finite IC, so n is corrected for it
    for {set pass 0} {$pass < $passes} {incr pass} {
        set specific {}
        foreach v [lrange $vgs $top+1 end] i [lrange $ids $top+1 end] g [lrange $gmid $top+1 end] {
            set ratio [expr {$g * $n * $ut}]
            if {$ratio <= 0 || $ratio >= 1} {
                continue
            }
            set q [expr {1.0 / $ratio - 1.0}]
            if {$q >= $q_low && $q <= $q_high} {
                lappend specific [expr {$i / ([ilibs::ekv::ic_of_q $q] * $squares)}]
            }
        }
        if {[llength $specific] < $window_points} {
            error [format "ilibs: the sweep holds %d points with q between %.2f and %.2f, fewer than %d" \
                       [llength $specific] $q_low $q_high $window_points]
        }
        set ispec_sq [median $specific]
        set q_top [ilibs::ekv::q_of_ic [expr {[lindex $ids $top] / ($ispec_sq * $squares)}]]
        set n [expr {1.0 / ($ut * $peak_gmid * (1.0 + $q_top))}]
    }

    lassign $n_range n_low n_high
    if {$n < $n_low || $n > $n_high} {
        error [format "ilibs: slope factor %.3f lies outside %.1f to %.1f" $n $n_low $n_high]
    }
    set vt [threshold $vgs $ids $temp_c $squares $n $ispec_sq]

    # gm/ID on the stored IC grid, from the plateau up
    set logs [lmap i [lrange $ids $low end] {expr {log($i)}}]
    foreach previous [lrange $logs 0 end-1] next [lrange $logs 1 end] {
        if {!($next > $previous)} {
            error "ilibs: the drain current does not rise through [format %.3g [expr {exp($next)}]] A above the plateau"
        }
    }
    set rising [lrange $gmid $low end]
    set grid {}
    foreach ic [ilibs::ekv::ic_grid] {
        set target [expr {log($ic * $ispec_sq * $squares)}]
        lappend grid [interpolate $logs $rising $target [format "IC = %.3g" $ic]]
    }
    return [dict create n $n ispec_sq $ispec_sq vt0 $vt gmid_grid $grid \
                plateau [list [lindex $ids $low] [lindex $ids $high]]]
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
