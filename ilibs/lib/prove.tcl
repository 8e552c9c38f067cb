# ------------------------------------------------------------------
# prove.tcl  Predictions held against independent operating points
# ------------------------------------------------------------------

namespace eval ilibs::prove {
    # relative for gm/ID, gmb/gm and sigma(Vos), volts for VGS
    variable tolerance {gmid 0.10 vgs 0.015 sigma 0.30 gmb 0.10}
    variable pairs     60
    # gate sweep step in V; ngspice interpolates the current between steps
    variable sweep     0.001
    # current step of the gm/ID difference quotient
    variable step      0.01
    # body voltage step of the gmb/gm difference quotient, V
    variable body_step 0.02
    variable marker    "ilibs proof: end of deck"
}

# ------------------------------------------------------------------
# Case list
# ------------------------------------------------------------------

# Each line of the list: case NAME DEVICE --option value ...
# Returns a list of dicts: name device request (and seed for a pair case).
proc ilibs::prove::cases {path kit} {
    set ::ilibs::prove::loaded {}
    ilibs::request::evaluate $path "case list" {case ilibs::prove::add_case}
    set list $::ilibs::prove::loaded
    if {[llength $list] == 0} {
        error "ilibs: case list $path holds no case"
    }
    set names {}
    foreach case $list {
        set name [dict get $case name]
        if {$name in $names} {
            error "ilibs: case list $path names $name twice"
        }
        lappend names $name
        if {![dict exists $kit devices [dict get $case device]]} {
            error "ilibs: case $name: kit [dict get $kit name] has no device '[dict get $case device]'"
        }
        set request [dict get $case request]
        if {[dict exists $case seed] && [dict get $request corner] ne [dict get $kit mismatch_corner]} {
            error "ilibs: case $name: a pair case must be at corner [dict get $kit mismatch_corner],\
                   whose mismatch section the kit holds"
        }
    }
    return $list
}

# The options of ilibs size, and --pair SEED
proc ilibs::prove::add_case {args} {
    if {[llength $args] < 2} {
        error "usage: case NAME DEVICE --option value ..."
    }
    set words [lassign $args name device]
    if {![regexp {^[a-z0-9_]+$} $name]} {
        error "case name '$name' is not lower-case letters, digits and underscores"
    }
    set case [dict create name $name device $device]
    set index [lsearch -exact $words --pair]
    if {$index >= 0 && $index % 2 == 0} {
        set value [lindex $words $index+1]
        if {![string is integer -strict $value] || $value < 1} {
            error "case $name: the pair seed '$value' is not a positive whole number"
        }
        dict set case seed $value
        set words [lreplace $words $index $index+1]
    }
    if {[catch {ilibs::request::parse $words} request]} {
        error "case $name: [regsub {^ilibs: } $request {}]"
    }
    dict set case request [dict merge {corner tt temp 25 vsb 0} $request]
    lappend ::ilibs::prove::loaded $case
    return
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

proc ilibs::prove::polarity {kit device} {
    return [expr {[dict get $kit devices $device polarity] eq "n" ? 1.0 : -1.0}]
}

proc ilibs::prove::device_line {kit device name drain gate body width length} {
    set map [list @name $name @d $drain @g $gate @s 0 @b $body \
                 @model [dict get $kit devices $device model] \
                 @w [format %.4f $width] @l [format %.4f $length]]
    return [string map $map [dict get $kit instance]]
}

# One device with its drain held at VDD/2 by a source of its own, whose
# current ngspice measures. Source at 0, gate on the swept node g, body
# at -VSB, all in the device's own sign.
proc ilibs::prove::device {kit device tag width length {body b}} {
    set sign [polarity $kit $device]
    return [list "Vd$tag d$tag 0 [expr {$sign * [dict get $kit vdd] / 2.0}]" \
                 [device_line $kit $device $tag d$tag g $body $width $length]]
}

proc ilibs::prove::deck_head {kit device title section request} {
    set sign [polarity $kit $device]
    return [list "* $title" ".lib \"[dict get $kit models_path]\" $section" \
                ".temp [dict get $request temp]" \
                "Vg g 0 0" \
                "Vbody b 0 [expr {-$sign * [dict get $request vsb]}]"]
}

# The gate swept over the kit's range; each measure is {name tag current}
# and gives the gate voltage at which the device tag carries that current
proc ilibs::prove::deck_tail {kit device measures} {
    variable sweep
    variable marker
    set sign [polarity $kit $device]
    set lines [list ".control" "set num_threads=1" \
                   [format "dc Vg %g %g %g" [expr {$sign * [dict get $kit vgs_min]}] \
                        [expr {$sign * [dict get $kit vgs_max]}] [expr {$sign * $sweep}]]]
    foreach measure $measures {
        lassign $measure name tag current
        lappend lines [format "meas dc %s when i(Vd%s)=%.6e cross=last" $name $tag [expr {-$sign * $current}]]
    }
    return [concat $lines [list "echo \"$marker\"" ".endc" ".end"]]
}

# One device, its gate voltage at ID (1 - step), ID and ID (1 + step), and
# two more at ID with the body body_step below and above the case's VSB
proc ilibs::prove::bias_deck {kit case prediction} {
    variable step
    variable body_step
    set device [dict get $case device]
    set request [dict get $case request]
    set sign [polarity $kit $device]
    set id [dict get $request id]
    set lines [deck_head $kit $device "ilibs proof [dict get $case name]" \
                   [ilibs::kit::section $kit [dict get $request corner]] $request]
    lappend lines {*}[device $kit $device m [dict get $prediction w] [dict get $prediction l]]
    foreach tag {lo hi} offset [list [expr {-$body_step}] $body_step] {
        set vsb [expr {[dict get $request vsb] + $offset}]
        lappend lines "Vbody$tag b$tag 0 [format %.6g [expr {-$sign * $vsb}]]"
        lappend lines {*}[device $kit $device $tag [dict get $prediction w] [dict get $prediction l] b$tag]
    }
    set measures {}
    foreach name {glow gmid ghigh} factor [list [expr {1.0 - $step}] 1.0 [expr {1.0 + $step}]] {
        lappend measures [list $name m [expr {$id * $factor}]]
    }
    lappend measures [list gbodylo lo $id] [list gbodyhi hi $id]
    return [join [concat $lines [deck_tail $kit $device $measures]] \n]\n
}

# Pairs from the kit's mismatch section, each instance its own draw, each
# device's gate voltage at ID
proc ilibs::prove::pair_deck {kit case prediction} {
    variable pairs
    set device [dict get $case device]
    set request [dict get $case request]
    set lines [deck_head $kit $device "ilibs proof pairs [dict get $case name]" [dict get $kit mismatch] $request]
    lappend lines ".option seed=[dict get $case seed]"
    set measures {}
    for {set pair 0} {$pair < $pairs} {incr pair} {
        foreach side {a b} {
            lappend lines {*}[device $kit $device $side$pair [dict get $prediction w] [dict get $prediction l]]
            lappend measures [list g$side$pair $side$pair [dict get $request id]]
        }
    }
    return [join [concat $lines [deck_tail $kit $device $measures]] \n]\n
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

proc ilibs::prove::check_log {path} {
    variable marker
    ilibs::runner::check_log $path $marker \
        {^\s*error|aborted|failed|singular matrix|no convergence|timestep too small|no such vector}
}

# The measured gate voltages of a deck's log, in the device's own sign
proc ilibs::prove::gates {path sign names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(g[a-z0-9]+)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "ilibs: $path gives '$value' for $name, not a number"
            }
            dict set values $name [expr {$sign * $value}]
        }
    }
    set gates {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ilibs: $path measures no $name"
        }
        lappend gates [dict get $values $name]
    }
    return $gates
}

proc ilibs::prove::read_bias {kit device dir} {
    variable step
    variable body_step
    lassign [gates [file join $dir deck.log] [polarity $kit $device] {glow gmid ghigh gbodylo gbodyhi}] \
        low mid high below above
    if {!($high > $low)} {
        error "ilibs: the gate voltage does not rise with the drain current ($low V to $high V)"
    }
    set gmid [expr {log((1.0 + $step) / (1.0 - $step)) / ($high - $low)}]
    set gmb [expr {($above - $below) / (2.0 * $body_step)}]
    return [dict create vgs $mid gmid $gmid gmb $gmb]
}

proc ilibs::prove::read_pairs {kit device dir} {
    variable pairs
    set names {}
    for {set pair 0} {$pair < $pairs} {incr pair} {
        lappend names ga$pair gb$pair
    }
    set gates [gates [file join $dir deck.log] [polarity $kit $device] $names]
    set offsets [lmap {a b} $gates {expr {$a - $b}}]
    return [dict create sigma [ilibs::pelgrom::sigma $offsets]]
}

# ------------------------------------------------------------------
# Proof
# ------------------------------------------------------------------

# Open items of the form ilibs:KIT:CASE in the pending list
proc ilibs::prove::listed {kit pending} {
    if {![file readable $pending]} {
        error "ilibs: pending list $pending is missing"
    }
    set channel [open $pending r]
    set text [read $channel]
    close $channel
    set names {}
    foreach line [split $text \n] {
        if {[regexp "^ilibs:[dict get $kit name]:(\[a-z0-9_\]+)\\s" $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# A pair at a size of the Pelgrom fit would prove the fit on its own data
proc ilibs::prove::fit_size {kit device width length} {
    set facts [dict get $kit devices $device]
    foreach stored [dict get $facts mismatch_widths] {
        foreach fitted [dict get $facts lengths] {
            if {abs($width - $stored) < 5e-4 && abs($length - $fitted) < 5e-4} {
                return 1
            }
        }
    }
    return 0
}

# Rows of the proof table: case figure predicted simulated error verdict
proc ilibs::prove::judge {case prediction simulation} {
    variable tolerance
    set rows {}
    set figures {vgs gmid gmb}
    if {[dict exists $case seed]} {
        lappend figures sigma
    }
    foreach figure $figures {
        if {![dict exists $simulation $figure] || ![dict exists $prediction $figure]} {
            error "ilibs: case [dict get $case name] has no $figure to judge"
        }
        set predicted [dict get $prediction $figure]
        set simulated [dict get $simulation $figure]
        set deviation [expr {$predicted - $simulated}]
        if {$figure ne "vgs"} {
            set deviation [expr {$deviation / $simulated}]
        }
        set verdict [expr {abs($deviation) <= [dict get $tolerance $figure] ? "pass" : "miss"}]
        lappend rows [list [dict get $case name] $figure $predicted $simulated $deviation $verdict]
    }
    return $rows
}

proc ilibs::prove::format_row {row} {
    lassign $row name figure predicted simulated deviation verdict
    switch -- $figure {
        vgs {
            set text [format "%-10.2f %-10.2f %+-9.2f" [expr {$predicted * 1e3}] [expr {$simulated * 1e3}] \
                          [expr {$deviation * 1e3}]]
            set unit mV
        }
        gmid {
            set text [format "%-10.3f %-10.3f %+-9.1f" $predicted $simulated [expr {$deviation * 100}]]
            set unit "1/V, %"
        }
        gmb {
            set text [format "%-10.4f %-10.4f %+-9.1f" $predicted $simulated [expr {$deviation * 100}]]
            set unit "V/V, %"
        }
        sigma {
            set text [format "%-10.3f %-10.3f %+-9.1f" [expr {$predicted * 1e3}] [expr {$simulated * 1e3}] \
                          [expr {$deviation * 100}]]
            set unit "mV, %"
        }
    }
    return [format "%-22s %-6s %s %-8s %s" $name $figure $text $unit $verdict]
}

# The proof table, and the cases that miss unlisted or pass while listed.
# A case the tool refused or whose deck failed is a miss.
proc ilibs::prove::verdicts {kit_name cases predictions refusals outcomes listed} {
    set report [list [format "%-22s %-6s %-10s %-10s %-9s %-8s %s" case figure predicted simulated error unit verdict]]
    set misses {}
    set unexpected {}
    foreach case $cases {
        set name [dict get $case name]
        set rows {}
        set failure ""
        if {[dict exists $refusals $name]} {
            set failure "refused: [dict get $refusals $name]"
        } else {
            set simulation [dict create]
            foreach part [expr {[dict exists $case seed] ? {bias pairs} : {bias}}] {
                if {![dict exists $outcomes "$name $part"]} {
                    set failure "$part deck: no result"
                    break
                }
                lassign [dict get $outcomes "$name $part"] status result
                if {$status ne "ok"} {
                    set failure "$part deck: [regsub {^ilibs: } $result {}]"
                    break
                }
                set simulation [dict merge $simulation $result]
            }
            if {$failure eq "" && [catch {judge $case [dict get $predictions $name] $simulation} rows]} {
                set failure [regsub {^ilibs: } $rows {}]
                set rows {}
            }
        }
        set missed [expr {$failure ne "" || [lsearch -index 5 $rows miss] >= 0}]
        foreach row $rows {
            lappend report [format_row $row]
        }
        if {$failure ne ""} {
            lappend report [format "%-22s %s" $name $failure]
        }
        if {$missed && $name in $listed} {
            lappend report "  MISS (listed as ilibs:$kit_name:$name)"
        } elseif {$missed} {
            lappend report "  MISS (not listed)"
            lappend misses $name
        } elseif {$name in $listed} {
            lappend report "  passes, but is listed as ilibs:$kit_name:$name"
            lappend unexpected $name
        }
    }
    return [list $report $misses $unexpected]
}

# Runs the case list and returns the report lines; fails after printing
# them on any miss not listed, or on a listed case that passes
proc ilibs::prove::run {kit options} {
    set root [file dirname $::ilibs::root]
    set plan [dict create cases [file join $root tests cases proof_[dict get $kit name].tcl] \
                  pending [file join $root signoff pending] data "" \
                  jobs [ilibs::runner::cores] \
                  work [file join $root build ilibs proof_[dict get $kit name]]]
    dict for {key value} $options {
        switch -- $key {
            --cases   { dict set plan cases $value }
            --pending { dict set plan pending $value }
            --data    { dict set plan data $value }
            --jobs    { dict set plan jobs $value }
            --work    { dict set plan work $value }
            default   { error "ilibs: prove has no option '$key'" }
        }
    }
    set cases [cases [dict get $plan cases] $kit]
    set listed [listed $kit [dict get $plan pending]]

    # predictions first: a case the tool refuses is a miss of its own
    set decks {}
    set predictions [dict create]
    set refusals [dict create]
    foreach case $cases {
        set name [dict get $case name]
        set device [dict get $case device]
        set request [dict get $case request]
        if {[catch {
            set entry [ilibs::solve::table $kit $device [dict get $plan data]]
            set prediction [ilibs::solve::bias $entry $request [dict get $request corner] [dict get $request temp]]
            if {[dict exists $case seed] && [fit_size $kit $device [dict get $prediction w] [dict get $prediction l]]} {
                error "its pair size is one of the Pelgrom fit"
            }
        } message]} {
            dict set refusals $name [regsub {^ilibs: } $message {}]
            continue
        }
        dict set predictions $name $prediction
        set folder [file join [dict get $plan work] $name]
        lappend decks [dict create name "$name bias" dir $folder text [bias_deck $kit $case $prediction] \
                           check ilibs::prove::check_log reader [list ilibs::prove::read_bias $kit $device]]
        if {[dict exists $case seed]} {
            lappend decks [dict create name "$name pairs" dir ${folder}_pairs \
                               text [pair_deck $kit $case $prediction] \
                               check ilibs::prove::check_log reader [list ilibs::prove::read_pairs $kit $device]]
        }
    }
    puts "ilibs: [llength $cases] cases, [llength $decks] decks on [dict get $plan jobs] workers in [dict get $plan work]"
    set outcomes [expr {[llength $decks] ? [ilibs::runner::run_all $decks [dict get $plan jobs] [ilibs::kit::simulator $kit]] : {}}]

    lassign [verdicts [dict get $kit name] $cases $predictions $refusals $outcomes $listed] report misses unexpected
    set total [llength $cases]
    if {[llength $misses] || [llength $unexpected]} {
        set reasons {}
        if {[llength $misses]} {
            lappend reasons "[llength $misses] of $total cases miss and are not listed ([join $misses {, }])"
        }
        if {[llength $unexpected]} {
            lappend reasons "[llength $unexpected] listed cases pass ([join $unexpected {, }])"
        }
        error "[join $report \n]\nilibs: proof of [dict get $kit name] fails: [join $reasons {; }]"
    }
    lappend report "ilibs: proof of [dict get $kit name] holds, $total cases"
    return $report
}
