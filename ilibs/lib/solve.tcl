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
    variable serial    0
    # blendable figures of every stored row used so far, and every answer
    variable figures
    variable answers
    array set figures {}
    array set answers {}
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
    set path [file normalize [file join $folder $device.tsv]]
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
    lassign [ilibs::table::lines $path] names rows
    foreach name [ilibs::table::columns $kit $device] {
        if {$name ni $names} {
            error "ilibs: table $path has no column '$name'"
        }
    }
    # Rows stay lines of the file until one is used, and only the fields up
    # to the last key are taken apart here. The last of a repeated name wins.
    set positions [dict create]
    set column 0
    foreach name $names {
        dict set positions $name $column
        incr column
    }
    set keys [lmap name {corner temp_c l_um w_um} {dict get $positions $name}]
    set head "^[join [lrepeat [expr {[tcl::mathfunc::max {*}$keys] + 1}] {([^\t]*)}] {\t}]"
    set index [dict create]
    foreach row $rows {
        set fields [lrange [regexp -inline $head $row] 1 end]
        lassign [lmap column $keys {lindex $fields $column}] corner temp length width
        set temp [expr {double($temp)}]
        set length [expr {double($length)}]
        set width [expr {double($width)}]
        if {[dict exists $index $corner $temp $length $width]} {
            error "ilibs: table $path holds $corner, $temp C, L = $length um, W = $width um twice"
        }
        dict set index $corner $temp $length $width $row
    }
    variable serial
    set mismatch_widths [dict get $kit devices $device mismatch_widths]
    set layout [dict create]
    foreach name {temp_c n ispec_sq_na vt0_mv} {
        dict set layout $name [dict get $positions $name]
    }
    dict set layout mismatch [lmap width $mismatch_widths {
        lmap name [list avt_w${width}_mv_um abeta_w${width}_pct_um rho_w${width}] {dict get $positions $name}
    }]
    dict set layout vts [lmap vsb $ilibs::spice::vsbs {
        dict get $positions [expr {$vsb == 0 ? "vt0_mv" : "vt_[ilibs::table::vsb_tag $vsb]_mv"}]
    }]
    dict set layout grids [lmap vsb $ilibs::spice::vsbs {
        lmap name [ilibs::table::grid_names $vsb] {dict get $positions $name}
    }]
    set entry [dict create path $path serial [incr serial] layout $layout index $index \
                   mismatch_widths $mismatch_widths]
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

# Per-IC slope factor of one stored row at one body voltage, from the
# columns of that voltage's grid: n(IC) = efficiency(IC) / (UT gm/ID)
proc ilibs::solve::slope_profile {row columns ut vsb} {
    set profile {}
    foreach ic [ilibs::ekv::ic_grid] efficiency [grid_efficiencies] column $columns {
        set gmid [lindex $row $column]
        if {!($gmid > 0)} {
            error "ilibs: stored gm/ID $gmid at IC = [format %.3g $ic], VSB = $vsb V is not positive"
        }
        lappend profile [expr {$efficiency / ($ut * $gmid)}]
    }
    return $profile
}

# The figures of one stored row that the solver blends; the thresholds and
# slope profiles run over the swept body voltages. Layout holds the
# table's columns of each.
proc ilibs::solve::row_figures {row layout} {
    set mismatch [lmap columns [dict get $layout mismatch] {
        lmap column $columns {lindex $row $column}
    }]
    set vts [lmap column [dict get $layout vts] {expr {[lindex $row $column] / 1000.0}}]
    set ut [ilibs::ekv::ut [lindex $row [dict get $layout temp_c]]]
    set profiles [lmap columns [dict get $layout grids] vsb $ilibs::spice::vsbs {
        slope_profile $row $columns $ut $vsb
    }]
    return [dict create n [lindex $row [dict get $layout n]] \
                log_ispec [expr {log([lindex $row [dict get $layout ispec_sq_na]] * 1e-9)}] \
                vt0 [expr {[lindex $row [dict get $layout vt0_mv]] / 1000.0}] \
                vts $vts profiles $profiles mismatch $mismatch]
}

# The same arithmetic as blend, written out because it runs over every
# point of every profile
proc ilibs::solve::blend_figures {a b weight} {
    set result [dict create]
    foreach key {n log_ispec vt0} {
        set x [dict get $a $key]
        dict set result $key [expr {$x + ([dict get $b $key] - $x) * $weight}]
    }
    dict set result vts [lmap x [dict get $a vts] y [dict get $b vts] {expr {$x + ($y - $x) * $weight}}]
    dict set result profiles [lmap x [dict get $a profiles] y [dict get $b profiles] {
        lmap u $x v $y {expr {$u + ($v - $u) * $weight}}
    }]
    dict set result mismatch [lmap x [dict get $a mismatch] y [dict get $b mismatch] {
        lmap u $x v $y {expr {$u + ($v - $u) * $weight}}
    }]
    return $result
}

proc ilibs::solve::stored_figures {entry corner temp length width} {
    variable figures
    set key [list [dict get $entry serial] $corner $temp $length $width]
    if {![info exists figures($key)]} {
        set figures($key) [row_figures [split [dict get $entry index $corner $temp $length $width] \t] \
                               [dict get $entry layout]]
    }
    return $figures($key)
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
    set mismatch_widths [dict get $entry mismatch_widths]

    # a value on a stored one brackets itself, and its blend is made once
    set by_temp {}
    foreach t [list $t0 $t1] {
        if {$t == $t0 && [llength $by_temp]} {
            lappend by_temp [lindex $by_temp 0]
            continue
        }
        set by_length {}
        foreach l [list $l0 $l1] {
            if {$l == $l0 && [llength $by_length]} {
                lappend by_length [lindex $by_length 0]
                continue
            }
            set narrow [stored_figures $entry $corner $t $l $w0]
            set wide [stored_figures $entry $corner $t $l $w1]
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

# gm n UT / ID at every point of the IC grid
proc ilibs::solve::grid_efficiencies {} {
    variable efficiencies
    if {![info exists efficiencies]} {
        set efficiencies [lmap ic [ilibs::ekv::ic_grid] {ilibs::ekv::efficiency $ic}]
    }
    return $efficiencies
}

# First point, log step and last interval of the IC grid
proc ilibs::solve::grid_spacing {} {
    variable spacing
    if {![info exists spacing]} {
        set grid [ilibs::ekv::ic_grid]
        set spacing [list [lindex $grid 0] [expr {log([lindex $grid 1] / [lindex $grid 0])}] [expr {[llength $grid] - 2}]]
    }
    return $spacing
}

# Interval of the IC grid that holds IC, clamped to the first and last,
# and the place of IC in it. The clamp is written out, because max() and
# min() cost more than the rest of the step.
proc ilibs::solve::grid_place {ic} {
    lassign [grid_spacing] first step last
    set position [expr {log($ic / $first) / $step}]
    set k [expr {int(floor($position))}]
    if {$k < 0} {
        set k 0
    } elseif {$k > $last} {
        set k $last
    }
    return [list $k [expr {$position - $k}]]
}

# n at any IC of the stored range, linear in ln IC between grid points
proc ilibs::solve::slope_on {profile ic} {
    check_ic $ic
    lassign [grid_place $ic] k weight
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

# Simpson weights of the gate integral's points from the anchor to IC, each
# with its interval of the IC grid, its place in it and gm n UT / ID. The
# last IC's are kept, because the body path gain asks for the same IC at
# two more body voltages.
proc ilibs::solve::gate_points {ic} {
    variable ic_anchor
    variable steps
    variable points
    if {[info exists points] && [lindex $points 0] == $ic} {
        return [lrange $points 1 2]
    }
    set start [expr {log($ic_anchor)}]
    set span [expr {log($ic) - $start}]
    set list {}
    for {set k 0} {$k <= $steps} {incr k} {
        set x [expr {exp($start + $span * $k / double($steps))}]
        lassign [grid_place $x] j fraction
        lappend list [expr {$k == 0 || $k == $steps ? 1 : ($k % 2 ? 4 : 2)}] $j [expr {$j + 1}] \
            $fraction [expr {2.0 / (1.0 + sqrt(1.0 + 4.0 * $x))}]
    }
    set points [list $ic $span $list]
    return [list $span $list]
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
    lassign [gate_points $ic] span points
    # efficiency_on written out, in the same order of operations, because
    # it runs at every point
    set sum 0.0
    foreach {weight below above fraction efficiency} $points {
        set low [lindex $profile $below]
        set sum [expr {$sum + $weight / ($efficiency / (($low + ([lindex $profile $above] - $low) * $fraction) * $ut))}]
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
# gmid and w; vsb defaults to 0. Returns w l ic vgs gmid gmb sigma. A
# block lists equal units as rows of their own, so every answer and
# refusal is kept for the table and request it was made for.
proc ilibs::solve::bias {entry request corner temp} {
    variable answers
    set key [list [dict get $entry serial] $request $corner $temp]
    if {![info exists answers($key)]} {
        set failed [catch {settle $entry $request $corner $temp} result]
        set answers($key) [list $failed $result]
    }
    lassign $answers($key) failed result
    if {$failed} {
        error $result
    }
    return $result
}

proc ilibs::solve::settle {entry request corner temp} {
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
