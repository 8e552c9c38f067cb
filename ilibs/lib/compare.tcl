# ------------------------------------------------------------------
# compare.tcl  A fresh table against the committed rows
# ------------------------------------------------------------------

namespace eval ilibs::compare {
    # column pattern, kind of limit, limit
    variable limits {
        n             absolute 0.002
        ispec_sq_na   relative 0.005
        fit_residual  absolute 0.002
        vt0_mv        absolute 0.5
        vt_vsb*       absolute 0.5
        gamma_*       absolute 0.002
        mm_area_*     relative 0.001
        avt_*         relative 0.01
        abeta_*       relative 0.01
        rho_*         absolute 0.01
        gmid_*        relative 0.005
    }
}

proc ilibs::compare::limit {name} {
    variable limits
    foreach {pattern kind value} $limits {
        if {[string match $pattern $name]} {
            return [list $kind $value]
        }
    }
    error "ilibs: no comparison limit for column '$name'"
}

proc ilibs::compare::key {row} {
    return [format "%s %g %g %g" [dict get $row corner] [dict get $row temp_c] [dict get $row l_um] [dict get $row w_um]]
}

# Every row of the fresh table must stand in the reference within the limits.
# Returns the report lines; fails after printing them if anything differs.
proc ilibs::compare::tables {fresh reference} {
    lassign [ilibs::table::read $fresh] names rows
    lassign [ilibs::table::read $reference] reference_names reference_rows
    foreach name $names {
        if {$name ni $reference_names} {
            error "ilibs: column $name of $fresh is not in $reference"
        }
    }
    foreach name $reference_names {
        if {$name ni $names} {
            error "ilibs: column $name of $reference is missing from $fresh"
        }
    }
    set index [dict create]
    foreach row $reference_rows {
        dict set index [key $row] $row
    }
    set worst [dict create]
    set faults {}
    foreach row $rows {
        set key [key $row]
        if {![dict exists $index $key]} {
            lappend faults "row '$key' is not in $reference"
            continue
        }
        set other [dict get $index $key]
        foreach name $names {
            if {$name in $ilibs::table::keys} {
                continue
            }
            lassign [limit $name] kind allowed
            set a [dict get $row $name]
            set b [dict get $other $name]
            if {$kind eq "relative"} {
                set scale [expr {max(abs($a), abs($b))}]
                set deviation [expr {$scale == 0 ? 0.0 : abs($a - $b) / $scale}]
            } else {
                set deviation [expr {abs($a - $b)}]
            }
            if {![dict exists $worst $name] || $deviation > [lindex [dict get $worst $name] 0]} {
                dict set worst $name [list $deviation $key $allowed $kind]
            }
            if {$deviation > $allowed} {
                lappend faults "row '$key' column $name: $a against $b ($kind deviation [format %.4g $deviation], limit $allowed)"
            }
        }
    }
    set report {}
    dict for {name entry} $worst {
        lassign $entry deviation key allowed kind
        lappend report [format "%-22s worst %s deviation %.4g at '%s' (limit %s)" $name $kind $deviation $key $allowed]
    }
    if {[llength $faults]} {
        error "ilibs: [llength $faults] differences between $fresh and $reference:\n[join $faults \n]"
    }
    lappend report "ilibs: [llength $rows] rows of $fresh match $reference"
    return $report
}
