# ------------------------------------------------------------------
# pelgrom.tcl  Pair mismatch and Pelgrom coefficients
# ------------------------------------------------------------------

namespace eval ilibs::pelgrom {
    # points used per pair: from the gm/ID peak down to this fraction of it
    variable floor  0.2
    variable points 5
    variable pairs  60
}

# dVT and dbeta/beta of one pair from ln(I1/I2) = dbeta/beta - (gm/ID) dVT
proc ilibs::pelgrom::pair {vgs first second} {
    variable floor
    variable points
    ilibs::reduce::check_sweep $vgs $first
    ilibs::reduce::check_sweep $vgs $second
    set mean [lmap a $first b $second {expr {sqrt($a * $b)}}]
    set gmid [ilibs::reduce::efficiency_curve $vgs $mean]
    lassign [ilibs::reduce::peak $gmid] top value
    set xs {}
    set ys {}
    foreach g [lrange $gmid $top end] a [lrange $first $top end] b [lrange $second $top end] {
        if {$g < $floor * $value} {
            break
        }
        lappend xs $g
        lappend ys [expr {log($a / $b)}]
    }
    if {[llength $xs] < $points} {
        error "ilibs: pair sweep holds [llength $xs] points above [expr {$floor * 100}] % of the gm/ID peak, fewer than $points"
    }
    lassign [line $xs $ys] intercept slope
    return [list [expr {-$slope}] $intercept]
}

# Means and centred sums of two samples: mx my sxx syy sxy
proc ilibs::pelgrom::moments {xs ys} {
    set count [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set syy 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set syy [expr {$syy + ($y - $my) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    return [list $mx $my $sxx $syy $sxy]
}

# Least-squares line y = a + b x
proc ilibs::pelgrom::line {xs ys} {
    lassign [moments $xs $ys] mx my sxx syy sxy
    if {$sxx == 0} {
        error "ilibs: pair fit has no spread in gm/ID"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# Sample standard deviation
proc ilibs::pelgrom::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "ilibs: a sigma needs two or more samples, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Sample correlation coefficient
proc ilibs::pelgrom::correlation {xs ys} {
    lassign [moments $xs $ys] mx my sxx syy sxy
    if {$sxx == 0 || $syy == 0} {
        error "ilibs: a correlation needs spread in both figures"
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

# A_VT (mV um), A_beta (% um) and their correlation, from the pairs of one area
proc ilibs::pelgrom::coefficients {pairs area} {
    set dvts [lmap pair $pairs {lindex $pair 0}]
    set dbetas [lmap pair $pairs {lindex $pair 1}]
    set root [expr {sqrt($area)}]
    return [list [expr {1000.0 * [sigma $dvts] * $root}] [expr {100.0 * [sigma $dbetas] * $root}] \
                [correlation $dvts $dbetas]]
}
