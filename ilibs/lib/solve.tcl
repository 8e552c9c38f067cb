# ------------------------------------------------------------------
# solve.tcl  Device sizes and bias from the stored tables
# ------------------------------------------------------------------

namespace eval ilibs::solve {
    variable ic_range {0.01 30.0}
    # anchor of the gate-voltage integral: the middle of the VT window, q = 1
    variable ic_anchor 2.0
    variable steps     200
    # half-width of the body path gain's difference, V
    variable body_step 0.05
    # fixed-point passes for the width, whose own row sets Ispec
    variable passes    60
    variable tables    [dict create]
}

# ------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------

proc ilibs::solve::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "ilibs: $what '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc ilibs::solve::positive {value what} {
    set value [number $value $what]
    if {!($value > 0)} {
        error "ilibs: $what $value is not positive"
    }
    return $value
}

proc ilibs::solve::check_ic {ic} {
    variable ic_range
    lassign $ic_range low high
    # the ends of the grid carry rounding of their own
    if {$ic < $low * (1.0 - 1e-9) || $ic > $high * (1.0 + 1e-9)} {
        error [format "ilibs: inversion coefficient %.4g lies outside the stored %g to %g" $ic $low $high]
    }
}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

# Index of one device's table: corner -> temperature -> length -> width -> row
proc ilibs::solve::table {kit device {folder ""}} {
    variable tables
    if {$folder eq ""} {
        set folder [file join $::ilibs::root data [dict get $kit name]]
    }
    set path [file join $folder $device.tsv]
    if {[dict exists $tables $path]} {
        return [dict get $tables $path]
    }
    if {![dict exists $kit devices $device]} {
        error "ilibs: kit [dict get $kit name] has no device '$device'\
               (it has [join [dict keys [dict get $kit devices]] {, }])"
    }
    if {![file exists $path]} {
        error "ilibs: $device of kit [dict get $kit name] has no table ($path is missing)"
    }
    lassign [ilibs::table::read $path] names rows
    foreach name [ilibs::table::columns $kit $device] {
        if {$name ni $names} {
            error "ilibs: table $path has no column '$name'"
        }
    }
    set index [dict create]
    foreach row $rows {
        set corner [dict get $row corner]
        set temp [expr {double([dict get $row temp_c])}]
        set length [expr {double([dict get $row l_um])}]
        set width [expr {double([dict get $row w_um])}]
        if {[dict exists $index $corner $temp $length $width]} {
            error "ilibs: table $path holds $corner, $temp C, L = $length um, W = $width um twice"
        }
        dict set index $corner $temp $length $width $row
    }
    set entry [dict create path $path index $index mismatch_widths [dict get $kit devices $device mismatch_widths]]
    dict for {corner by_temp} $index {
        set temps [lsort -real [dict keys $by_temp]]
        dict for {temp by_length} $by_temp {
            set lengths [lsort -real [dict keys $by_length]]
            if {[dict exists $entry lengths] && $lengths ne [dict get $entry lengths]} {
                error "ilibs: table $path lacks some lengths at $corner, $temp C"
            }
            dict set entry lengths $lengths
            dict for {length by_width} $by_length {
                set widths [lsort -real [dict keys $by_width]]
                if {[dict exists $entry widths] && $widths ne [dict get $entry widths]} {
                    error "ilibs: table $path lacks some widths at $corner, $temp C, L = $length um"
                }
                dict set entry widths $widths
            }
        }
        if {[dict exists $entry temps] && $temps ne [dict get $entry temps]} {
            error "ilibs: table $path lacks some temperatures at corner $corner"
        }
        dict set entry temps $temps
    }
    dict set entry corners [dict keys $index]
    dict set tables $path $entry
    return $entry
}

# Bracketing stored values of x and the weight of the upper one; logarithmic
# spacing for lengths and widths. Refuses a value outside the stored range.
proc ilibs::solve::bracket {values x what unit {scale linear}} {
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$x < $first - 1e-9 || $x > $last + 1e-9} {
        error [format "ilibs: %s %.4g %s lies outside the stored %g to %g %s" $what $x $unit $first $last $unit]
    }
    for {set k 0} {$k < [llength $values]} {incr k} {
        set upper [lindex $values $k]
        if {abs($x - $upper) <= 1e-9} {
            return [list $upper $upper 0.0]
        }
        if {$x < $upper} {
            set lower [lindex $values $k-1]
            if {$scale eq "log"} {
                set weight [expr {log($x / $lower) / log($upper / $lower)}]
            } else {
                set weight [expr {($x - $lower) / double($upper - $lower)}]
            }
            return [list $lower $upper $weight]
        }
    }
}

proc ilibs::solve::blend {a b weight} {
    return [expr {$a + ($b - $a) * $weight}]
}

# Per-IC slope factor of one stored row at one body voltage:
# n(IC) = efficiency(IC) / (UT gm/ID)
proc ilibs::solve::slope_profile {row vsb} {
    set ut [ilibs::ekv::ut [dict get $row temp_c]]
    set profile {}
    foreach ic [ilibs::ekv::ic_grid] name [ilibs::table::grid_names $vsb] {
        set gmid [dict get $row $name]
        if {!($gmid > 0)} {
            error "ilibs: stored gm/ID $gmid at IC = [format %.3g $ic], VSB = $vsb V is not positive"
        }
        lappend profile [expr {[ilibs::ekv::efficiency $ic] / ($ut * $gmid)}]
    }
    return $profile
}

# The figures of one stored row that the solver blends; the thresholds and
# slope profiles run over the swept body voltages
proc ilibs::solve::row_figures {row widths} {
    set mismatch {}
    foreach width $widths {
        lappend mismatch [list [dict get $row avt_w${width}_mv_um] \
                              [dict get $row abeta_w${width}_pct_um] [dict get $row rho_w${width}]]
    }
    set vts {}
    set profiles {}
    foreach vsb $ilibs::spice::vsbs {
        set name [expr {$vsb == 0 ? "vt0_mv" : "vt_[ilibs::table::vsb_tag $vsb]_mv"}]
        lappend vts [expr {[dict get $row $name] / 1000.0}]
        lappend profiles [slope_profile $row $vsb]
    }
    return [dict create n [dict get $row n] \
                log_ispec [expr {log([dict get $row ispec_sq_na] * 1e-9)}] \
                vt0 [expr {[dict get $row vt0_mv] / 1000.0}] \
                vts $vts profiles $profiles mismatch $mismatch]
}

proc ilibs::solve::blend_figures {a b weight} {
    set result [dict create]
    foreach key {n log_ispec vt0} {
        dict set result $key [blend [dict get $a $key] [dict get $b $key] $weight]
    }
    dict set result vts [lmap x [dict get $a vts] y [dict get $b vts] {blend $x $y $weight}]
    dict set result profiles [lmap x [dict get $a profiles] y [dict get $b profiles] {
        lmap u $x v $y {blend $u $v $weight}
    }]
    dict set result mismatch [lmap x [dict get $a mismatch] y [dict get $b mismatch] {
        lmap u $x v $y {blend $u $v $weight}
    }]
    return $result
}

# Figures at one corner, temperature, length and width, interpolated
# between stored rows (logarithmically in length and width)
proc ilibs::solve::point {entry corner temp length width} {
    if {$corner ni [dict get $entry corners]} {
        error "ilibs: corner '$corner' is not stored (stored: [join [dict get $entry corners] {, }])"
    }
    set temp [number $temp temperature]
    set length [positive $length length]
    set width [positive $width width]
    lassign [bracket [dict get $entry temps] $temp temperature C] t0 t1 wt
    lassign [bracket [dict get $entry lengths] $length length um log] l0 l1 wl
    lassign [bracket [dict get $entry widths] $width width um log] w0 w1 ww
    set index [dict get $entry index]
    set mismatch_widths [dict get $entry mismatch_widths]
    set by_temp {}
    foreach t [list $t0 $t1] {
        set by_length {}
        foreach l [list $l0 $l1] {
            set narrow [row_figures [dict get $index $corner $t $l $w0] $mismatch_widths]
            set wide [row_figures [dict get $index $corner $t $l $w1] $mismatch_widths]
            lappend by_length [blend_figures $narrow $wide $ww]
        }
        lappend by_temp [blend_figures {*}$by_length $wl]
    }
    set figures [blend_figures {*}$by_temp $wt]
    dict set figures ispec_sq [expr {exp([dict get $figures log_ispec])}]
    dict set figures temp $temp
    dict set figures length $length
    dict set figures width $width
    dict set figures mismatch_widths $mismatch_widths
    return $figures
}

# ------------------------------------------------------------------
# Relations
# ------------------------------------------------------------------

# Swept body voltages around VSB and the weight of the upper one
proc ilibs::solve::body_bracket {vsb} {
    lassign [bracket $ilibs::spice::vsbs $vsb "source-body voltage" V] low high weight
    return [list [lsearch -real -exact $ilibs::spice::vsbs $low] [lsearch -real -exact $ilibs::spice::vsbs $high] $weight]
}

# Slope profile at VSB, linear in VSB between the swept body voltages
proc ilibs::solve::profile_at {figures vsb} {
    lassign [body_bracket $vsb] low high weight
    set profiles [dict get $figures profiles]
    return [lmap x [lindex $profiles $low] y [lindex $profiles $high] {blend $x $y $weight}]
}

# n at any IC of the stored range, linear in ln IC between grid points
proc ilibs::solve::slope_on {profile ic} {
    check_ic $ic
    set grid [ilibs::ekv::ic_grid]
    set position [expr {log($ic / [lindex $grid 0]) / log([lindex $grid 1] / [lindex $grid 0])}]
    set k [expr {max(0, min(int(floor($position)), [llength $grid] - 2))}]
    set weight [expr {$position - $k}]
    return [blend [lindex $profile $k] [lindex $profile $k+1] $weight]
}

# gm/ID = 2 / (1 + sqrt(1 + 4 IC)) / (n UT)
proc ilibs::solve::efficiency_on {profile temp ic} {
    return [expr {[ilibs::ekv::efficiency $ic] / ([slope_on $profile $ic] * [ilibs::ekv::ut $temp])}]
}

proc ilibs::solve::gmid {figures ic {vsb 0}} {
    return [efficiency_on [profile_at $figures $vsb] [dict get $figures temp] $ic]
}

# VT at VSB, linear between the thresholds of the swept body voltages
proc ilibs::solve::threshold {figures vsb} {
    lassign [body_bracket $vsb] low high weight
    set vts [dict get $figures vts]
    return [blend [lindex $vts $low] [lindex $vts $high] $weight]
}

# VGS = VT + n UT (2q + ln q) at the anchor, then dVGS = dln(ID) / (gm/ID)
# up or down to the wanted IC, by Simpson's rule in ln IC
proc ilibs::solve::gate {figures ic vsb} {
    variable ic_anchor
    variable steps
    check_ic $ic
    set temp [dict get $figures temp]
    set profile [profile_at $figures $vsb]
    set ut [ilibs::ekv::ut $temp]
    set start [expr {log($ic_anchor)}]
    set span [expr {log($ic) - $start}]
    set sum 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set weight [expr {$k == 0 || $k == $steps ? 1 : ($k % 2 ? 4 : 2)}]
        set x [expr {exp($start + $span * $k / double($steps))}]
        set sum [expr {$sum + $weight / [efficiency_on $profile $temp $x]}]
    }
    set integral [expr {$sum * $span / (3.0 * $steps)}]
    set anchor [expr {[dict get $figures n] * $ut * [ilibs::ekv::overdrive $ic_anchor]}]
    return [expr {[threshold $figures $vsb] + $anchor + $integral}]
}

# Body path gain gmb/gm = dVGS/dVSB at a fixed drain current, as a central
# difference over body_step, one-sided at the ends of the swept range
proc ilibs::solve::body_gain {figures ic vsb} {
    variable body_step
    set low [expr {max($vsb - $body_step, [lindex $ilibs::spice::vsbs 0])}]
    set high [expr {min($vsb + $body_step, [lindex $ilibs::spice::vsbs end])}]
    return [expr {([gate $figures $ic $high] - [gate $figures $ic $low]) / ($high - $low)}]
}

# IC at a wanted gm/ID, on the falling side of the stored curve's peak
proc ilibs::solve::ic_of_gmid {figures target vsb} {
    variable ic_range
    lassign $ic_range low high
    set grid [ilibs::ekv::ic_grid]
    set profile [profile_at $figures $vsb]
    set temp [dict get $figures temp]
    set values [lmap ic $grid {efficiency_on $profile $temp $ic}]
    lassign [ilibs::reduce::peak $values] top greatest
    set least [lindex $values end]
    if {$target > $greatest || $target < $least} {
        error [format "ilibs: gm/ID %.4g /V lies outside the stored %.4g to %.4g /V" $target $least $greatest]
    }
    set below [lindex $grid $top]
    set above $high
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($below * $above)}]
        if {[efficiency_on $profile $temp $middle] > $target} {
            set below $middle
        } else {
            set above $middle
        }
        if {$above / $below < 1.0 + 1e-12} {
            break
        }
    }
    return [expr {sqrt($below * $above)}]
}

# sigma(Vos) of a pair, from A_VT, A_beta and their correlation at W and L:
# Vos = dVT - dbeta/beta / (gm/ID)
proc ilibs::solve::offset_sigma {figures gmid} {
    set widths [dict get $figures mismatch_widths]
    set width [dict get $figures width]
    set length [dict get $figures length]
    if {[catch {bracket $widths $width width um log} found]} {
        error [format "ilibs: a %.4g x %.4g um pair lies outside the fitted Pelgrom range (W %s to %s um)" \
                   $width $length [lindex $widths 0] [lindex $widths end]]
    }
    lassign $found w0 w1 weight
    set mismatch [dict get $figures mismatch]
    set near [lindex $mismatch [lsearch -real -exact $widths $w0]]
    set far [lindex $mismatch [lsearch -real -exact $widths $w1]]
    lassign [lmap a $near b $far {blend $a $b $weight}] avt abeta rho
    set avt [expr {$avt * 1e-3}]
    set abeta [expr {$abeta * 1e-2 / $gmid}]
    set variance [expr {($avt * $avt + $abeta * $abeta - 2.0 * $rho * $avt * $abeta) / ($width * $length)}]
    return [expr {sqrt(max($variance, 0.0))}]
}

# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------

# One device at one corner and temperature. Request: id, l, and one of ic,
# gmid and w; vsb defaults to 0. Returns w l ic vgs gmid gmb sigma.
proc ilibs::solve::bias {entry request corner temp} {
    variable passes
    set id [positive [dict get $request id] "drain current"]
    set length [positive [dict get $request l] length]
    set vsb [number [expr {[dict exists $request vsb] ? [dict get $request vsb] : 0}] "source-body voltage"]
    # the body slopes hold over the characterised body voltages only
    bracket [lsort -real $ilibs::spice::vsbs] $vsb "source-body voltage" V
    set given {}
    foreach key {ic gmid w} {
        if {[dict exists $request $key]} {
            lappend given $key
        }
    }
    if {[llength $given] != 1} {
        error "ilibs: give exactly one of --ic, --gmid and --w, not [llength $given]"
    }
    switch -- $given {
        ic {
            set ic [positive [dict get $request ic] "inversion coefficient"]
            check_ic $ic
        }
        gmid {
            set target [positive [dict get $request gmid] gm/ID]
        }
        w {
            set width [positive [dict get $request w] width]
        }
    }

    # the width sets the row, whose Ispec sets the width
    if {$given ne "w"} {
        set width [expr {sqrt([lindex [dict get $entry widths] 0] * [lindex [dict get $entry widths] end])}]
        for {set pass 0} {$pass < $passes} {incr pass} {
            set figures [point $entry $corner $temp $length $width]
            if {$given eq "gmid"} {
                set ic [ic_of_gmid $figures $target $vsb]
            }
            set next [expr {$id * $length / ($ic * [dict get $figures ispec_sq])}]
            if {abs($next - $width) <= 1e-9 * $width} {
                break
            }
            set width $next
        }
        if {$pass == $passes} {
            error [format "ilibs: the width does not settle in %d passes (last %.6g um)" $passes $width]
        }
    }
    set figures [point $entry $corner $temp $length $width]
    if {$given eq "w"} {
        set ic [expr {$id * $length / ($width * [dict get $figures ispec_sq])}]
        check_ic $ic
    }
    set efficiency [gmid $figures $ic $vsb]
    return [dict create w $width l $length ic $ic vgs [gate $figures $ic $vsb] gmid $efficiency \
                gmb [body_gain $figures $ic $vsb] sigma [offset_sigma $figures $efficiency]]
}

# The request at its own corner and temperature, then the same device
# (its W fixed) at every stored corner and temperature
proc ilibs::solve::size {kit device request {folder ""}} {
    set entry [table $kit $device $folder]
    set corner [expr {[dict exists $request corner] ? [dict get $request corner] : "tt"}]
    set temp [expr {[dict exists $request temp] ? [dict get $request temp] : 25}]
    set main [bias $entry $request $corner $temp]
    set fixed [dict create id [dict get $request id] l [dict get $main l] w [dict get $main w]]
    if {[dict exists $request vsb]} {
        dict set fixed vsb [dict get $request vsb]
    }
    set spread {}
    foreach other [dict get $entry corners] {
        foreach stored [dict get $entry temps] {
            if {[catch {bias $entry $fixed $other $stored} result]} {
                set result [dict create error [regsub {^ilibs: } $result {}]]
            }
            lappend spread [list $other $stored $result]
        }
    }
    return [dict create device $device corner $corner temp $temp main $main spread $spread]
}
