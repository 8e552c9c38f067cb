# ------------------------------------------------------------------
# characterise.tcl  Sweeps, mismatch pairs and the stored tables
# ------------------------------------------------------------------

namespace eval ilibs::characterise {}

# Options: every list defaults to the kit's own
proc ilibs::characterise::plan {kit options} {
    set devices [dict keys [dict get $kit devices]]
    set plan [dict create devices $devices corners [dict get $kit corners] temps [dict get $kit temps] \
                  lengths {} jobs [ilibs::runner::cores] \
                  out [file join $::ilibs::root data [dict get $kit name]] \
                  work [file join [file dirname $::ilibs::root] build ilibs [dict get $kit name]]]
    dict for {key value} $options {
        switch -- $key {
            --devices { dict set plan devices [split $value ,] }
            --corners { dict set plan corners [split $value ,] }
            --temps   { dict set plan temps [split $value ,] }
            --lengths { dict set plan lengths [split $value ,] }
            --jobs    { dict set plan jobs $value }
            --out     { dict set plan out $value }
            --work    { dict set plan work $value }
            default   { error "ilibs: characterise has no option '$key'" }
        }
    }
    foreach device [dict get $plan devices] {
        if {$device ni $devices} {
            error "ilibs: kit [dict get $kit name] has no device '$device' (it has [join $devices {, }])"
        }
    }
    foreach corner [dict get $plan corners] {
        if {$corner ni [dict get $kit corners]} {
            error "ilibs: kit [dict get $kit name] has no corner '$corner' (it has [join [dict get $kit corners] {, }])"
        }
    }
    foreach temp [dict get $plan temps] {
        if {[lsearch -exact [dict get $kit temps] $temp] < 0} {
            error "ilibs: temperature '$temp' is not one of the kit's ([join [dict get $kit temps] {, }] C)"
        }
    }
    foreach length [dict get $plan lengths] {
        foreach device [dict get $plan devices] {
            if {![string is double -strict $length]
                || [lsearch -real -exact [dict get $kit devices $device lengths] $length] < 0} {
                error "ilibs: length '$length' is not one of $device's ([join [dict get $kit devices $device lengths] {, }] um)"
            }
        }
    }
    foreach key {devices corners temps} {
        if {[llength [dict get $plan $key]] == 0} {
            error "ilibs: no $key to characterise"
        }
    }
    if {![string is integer -strict [dict get $plan jobs]] || [dict get $plan jobs] < 1} {
        error "ilibs: --jobs must be a positive whole number, not '[dict get $plan jobs]'"
    }
    return $plan
}

proc ilibs::characterise::lengths {kit plan device} {
    set own [dict get $kit devices $device lengths]
    if {[llength [dict get $plan lengths]] == 0} {
        return $own
    }
    # the kit's own spelling, so that decks and seeds match a full run
    return [lmap length [dict get $plan lengths] {lindex $own [lsearch -real -exact $own $length]}]
}

proc ilibs::characterise::run {kit options} {
    set plan [plan $kit $options]
    set work [dict get $plan work]
    set decks {}
    foreach device [dict get $plan devices] {
        set lengths [lengths $kit $plan $device]
        foreach corner [dict get $plan corners] {
            set deck [ilibs::spice::sweep_deck $kit $device $corner [dict get $plan temps] $lengths]
            dict set deck name "sweep $device $corner"
            dict set deck dir [file join $work sweep_${device}_$corner]
            dict set deck reader [list ilibs::characterise::read_sweep $kit $device $corner $lengths $deck]
            lappend decks $deck
        }
        foreach length $lengths {
            set deck [ilibs::spice::mismatch_deck $kit $device $length $ilibs::pelgrom::pairs]
            dict set deck name "mismatch $device l=$length"
            dict set deck dir [file join $work mismatch_${device}_$length]
            dict set deck reader [list ilibs::characterise::read_mismatch $kit $device $length $deck]
            lappend decks $deck
        }
    }
    puts "ilibs: [llength $decks] decks on [dict get $plan jobs] workers in $work"
    set results [ilibs::runner::run $decks [dict get $plan jobs] [ilibs::kit::simulator $kit]]

    # a device's table goes out only if every one of its curves was read
    set written {}
    set refused {}
    foreach device [dict get $plan devices] {
        set rows {}
        set reasons {}
        foreach corner [dict get $plan corners] {
            lappend reasons {*}[dict get $results "sweep $device $corner" refused]
        }
        if {[llength $reasons]} {
            lappend refused "$device ([llength $reasons] curves):\n  [join $reasons "\n  "]"
            continue
        }
        set lengths [lengths $kit $plan $device]
        foreach corner [dict get $plan corners] {
            set sweep [dict get $results "sweep $device $corner"]
            foreach temp [dict get $plan temps] {
                foreach length $lengths {
                    set mismatch [dict get $results "mismatch $device l=$length"]
                    foreach width [dict get $kit devices $device widths] {
                        lappend rows [ilibs::table::row $kit $device $corner $temp $length $width \
                                          [dict get $sweep $temp $length $width] $mismatch]
                    }
                }
            }
        }
        set path [file join [dict get $plan out] $device.tsv]
        ilibs::table::write $path $kit $device $rows [command_line $kit $options]
        lappend written $path
    }
    if {[llength $written]} {
        puts "ilibs: wrote [join $written {, }]"
    }
    if {[llength $refused]} {
        error "ilibs: no table for [llength $refused] devices, whose curves the EKV relations cannot read:\n[join $refused \n]"
    }
}

proc ilibs::characterise::command_line {kit options} {
    set words [list ilibs characterise [dict get $kit name]]
    dict for {key value} $options {
        if {$key ni {--jobs --work --out}} {
            lappend words $key $value
        }
    }
    return [join $words]
}

# ------------------------------------------------------------------
# Readers, called as each deck ends
# ------------------------------------------------------------------

# Per temperature, length and width: n, Ispec_sq, VT0, both gammas and the gm/ID grid
proc ilibs::characterise::read_sweep {kit device corner lengths deck dir} {
    set widths [dict get $kit devices $device widths]
    set places {}
    foreach length $lengths {
        foreach width $widths {
            lappend places [list $length $width]
        }
    }
    set curves [dict create]
    foreach output [dict get $deck outputs] {
        lassign $output file temp vsb
        lassign [ilibs::spice::read_output [file join $dir $file] [dict get $deck columns] \
                     [dict get $deck points] [dict get $deck sign]] vgs vectors
        foreach place $places current $vectors {
            dict set curves $temp $place $vsb [list $vgs $current]
        }
    }
    set result [dict create refused {}]
    dict for {temp by_place} $curves {
        dict for {place by_vsb} $by_place {
            lassign $place length width
            # the kit spells widths and lengths as whole numbers where it can
            set squares [expr {double($width) / $length}]
            set where "$device $corner, $temp C, L = $length um, W = $width um"
            if {[catch {
                lassign [dict get $by_vsb 0.0] vgs ids
                set fit [ilibs::reduce::curve $vgs $ids $temp $squares [dict get $kit devices $device floor]]
                set vts {}
                foreach vsb $ilibs::spice::vsbs {
                    lassign [dict get $by_vsb $vsb] vgs ids
                    lappend vts [ilibs::reduce::threshold $vgs $ids $temp $squares \
                                     [dict get $fit n] [dict get $fit ispec_sq]]
                    if {$vsb != 0} {
                        if {[catch {ilibs::reduce::grid $vgs $ids $squares [dict get $fit ispec_sq]} grid]} {
                            error "at VSB = $vsb V: [regsub {^ilibs: } $grid {}]"
                        }
                        dict set fit body_grids $vsb $grid
                    }
                }
                dict set fit vts $vts
                dict set fit gamma [ilibs::reduce::body $ilibs::spice::vsbs $vts]
            } message]} {
                # a curve the relations cannot read refuses the device, not the run
                dict lappend result refused "$where: [regsub {^ilibs: } $message {}]"
                continue
            }
            dict set result $temp $length $width $fit
        }
    }
    return $result
}

# Per mismatch width: width, area, A_VT, A_beta and their correlation
proc ilibs::characterise::read_mismatch {kit device length deck dir} {
    lassign [ilibs::spice::read_output [file join $dir mismatch.dat] [dict get $deck columns] \
                 [dict get $deck points] [dict get $deck sign]] vgs vectors
    set result {}
    set index 0
    foreach width [dict get $kit devices $device mismatch_widths] {
        set pairs {}
        for {set pair 0} {$pair < $ilibs::pelgrom::pairs} {incr pair} {
            set first [lindex $vectors $index]
            set second [lindex $vectors $index+1]
            incr index 2
            if {[catch {ilibs::pelgrom::pair $vgs $first $second} fit]} {
                error "$device L = $length um, W = $width um, pair $pair: $fit"
            }
            lappend pairs $fit
        }
        set area [expr {$width * $length}]
        lappend result [list $width $area {*}[ilibs::pelgrom::coefficients $pairs $area]]
    }
    return $result
}
