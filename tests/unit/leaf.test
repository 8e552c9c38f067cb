# ------------------------------------------------------------------
# leaf.test  nfet and pfet unit leaves drawn through Magic stubs
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout sky130 rules.tcl]
source [file join $root layout tiler draw.tcl]
source [file join $root layout tiler tiler.tcl]
source [file join $root layout sky130 leaf fet_unit.tcl]
source [file join $root tests unit magic_stubs.tcl]

# unit with its size and device, for the tables below
proc unit {device w l {nf 1} {ends tied}} {
    set ::calls {}
    if {[string match n* $device]} {
        return [leaf::nfet_unit x $w $l $nf $device $ends]
    }
    return [leaf::pfet_unit x $w $l $nf $device]
}

proc overlap {first second} {
    lassign $first  ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x2 <= $x1 || $y2 <= $y1} {
        return {}
    }
    return [lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
}

# every poly box over every diffusion box of the last unit drawn
proc gates {diff} {
    set result {}
    foreach poly [boxes poly] {
        foreach island [boxes $diff] {
            set gate [overlap $poly $island]
            if {$gate ne ""} {
                lappend result $gate
            }
        }
    }
    return [lsort $result]
}

proc round3 {boxes} {
    lsort [lmap box $boxes {lmap value $box {format %.3f $value}}]
}

# ------------------------------------------------------------------
# Model ranges
# ------------------------------------------------------------------

# device  caller  model  W range  L range
set devices {
    nfet      nfet_unit  nfet_01v8      {0.36 100}  {0.15 100}
    nfet_lvt  nfet_unit  nfet_01v8_lvt  {0.42 100}  {0.15 100}
    pfet      pfet_unit  pfet_01v8      {0.42 100}  {0.15 100}
    pfet_lvt  pfet_unit  pfet_01v8_lvt  {0.42 100}  {0.35 100}
}

test range-table {the rules hold the model ranges of every device} -body {
    set result {}
    foreach {device caller model w l} $devices {
        set fet [dict get $::rules fets $device]
        lappend result [expr {[dict get $fet model] eq $model && [dict get $fet w] eq $w
                              && [dict get $fet l] eq $l}]
    }
    set result
} -result {1 1 1 1}

foreach {device caller model w l} $devices {
    lassign $w w_low w_high
    lassign $l l_low l_high
    set under_w [format %.3f [expr {$w_low - 0.005}]]
    set under_l [format %.3f [expr {$l_low - 0.005}]]

    test range-$device-w-under "W just under the $w_low um of $model" -body {
        unit $device $under_w 4
    } -returnCodes error \
      -result "$caller: W = $under_w um is under the $w_low um that the kit models for $model"

    test range-$device-w-over "W just over the $w_high um of $model" -body {
        unit $device 100.005 4
    } -returnCodes error \
      -result "$caller: W = 100.005 um is over the $w_high um that the kit models for $model"

    test range-$device-l-under "L just under the $l_low um of $model" -body {
        unit $device 1 $under_l
    } -returnCodes error \
      -result "$caller: L = $under_l um is under the $l_low um that the kit models for $model"

    test range-$device-l-over "L just over the $l_high um of $model" -body {
        unit $device 1 100.005
    } -returnCodes error \
      -result "$caller: L = 100.005 um is over the $l_high um that the kit models for $model"

    # the leaf's gate pin takes over above the model's shortest L
    test range-$device-l-low "L at the $l_low um of $model leaves no room for the gate pin" -body {
        unit $device 1 $l_low
    } -returnCodes error -result "$caller: L = $l_low um leaves no room for the gate pin (at least 0.52 um)"

    # a pfet's longest L is refused by LU.3 instead (tests latchup-*)
    test range-$device-drawn "the largest W and L and the shortest L with a gate pin are drawn" -body {
        set longest [expr {$caller eq "pfet_unit" ? 4 : $l_high}]
        list [dict get [unit $device $w_high 4] device] [dict get [unit $device 1 $longest] device] \
            [dict get [unit $device 1 0.52] device]
    } -result [list $device $device $device]

    if {$w_low >= [dict get $::rules min_fet_w]} {
        test range-$device-w-low "W at the $w_low um of $model is drawn" -body {
            dict get [unit $device $w_low 4] device
        } -result $device
    }
}

# The model's 0.36 um nfet_01v8 is only drawn in standard cells.
test range-nfet-w-drawing {W at the model's 0.36 um is refused by diff/tap.2} -body {
    unit nfet 0.36 4
} -returnCodes error \
  -result {nfet_unit: W = 0.36 um is under the 0.42 um transistor width that the kit draws (diff/tap.2)}

test range-nfet-w-low {W at the 0.42 um of diff/tap.2 is drawn} -body {
    dict get [unit nfet 0.42 4] height
} -result 1.92

test gate-short {L just under the gate pin's 0.52 um} -body {
    leaf::pfet_unit x 1 0.515 1
} -returnCodes error -match glob -result {*L = 0.515 um leaves no room*}

# ------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------

test argument-garbled-nfet {a width that is not a number} -body {
    leaf::nfet_unit x 1u 4 1
} -returnCodes error -result {nfet_unit: W, L and fingers must be numbers (got '1u' '4' '1')}

test argument-garbled-pfet {a length that is not a number} -body {
    leaf::pfet_unit x 1 4um 1
} -returnCodes error -result {pfet_unit: W, L and fingers must be numbers (got '1' '4um' '1')}

test argument-empty {an empty width} -body {
    leaf::pfet_unit x "" 4 1
} -returnCodes error -match glob -result {pfet_unit: W, L and fingers must be numbers*}

test argument-missing-nfet {no finger count} -body {
    leaf::nfet_unit x 1 4
} -returnCodes error -match glob -result {wrong # args*}

test argument-missing-pfet {no finger count} -body {
    leaf::pfet_unit x 1 4
} -returnCodes error -match glob -result {wrong # args*}

test argument-grid {a W off the 0.005 um grid} -body {
    leaf::pfet_unit x 1.002 4 1
} -returnCodes error -result {pfet_unit: W = 1.002 um is off the 0.005 um grid}

test argument-fingers {no fingers} -body {
    leaf::nfet_unit x 1 4 0
} -returnCodes error -match glob -result {*fingers must be 1 or more*}

test argument-ends {an unknown end-dummy mode} -body {
    leaf::nfet_unit x 1 4 1 nfet floating
} -returnCodes error -match glob -result {*ends must be shorted, tied or tapped (got 'floating')*}

test device-unknown-pfet {a device that the pfet leaf does not draw} -body {
    leaf::pfet_unit x 1 4 1 pfet_hvt
} -returnCodes error -result {pfet_unit: device must be pfet or pfet_lvt (got 'pfet_hvt')}

test device-unknown-nfet {a p-channel device given to the nfet leaf} -body {
    leaf::nfet_unit x 1 4 1 pfet_lvt
} -returnCodes error -result {nfet_unit: device must be nfet or nfet_lvt (got 'pfet_lvt')}

test device-default {the nfet leaf defaults to nfet_01v8, the pfet leaf to pfet_01v8_lvt} -body {
    list [dict get [leaf::nfet_unit x 1 4 1] device] [dict get [leaf::pfet_unit x 1 4 1] device]
} -result {nfet pfet_lvt}

# ------------------------------------------------------------------
# Low-Vt paint
# ------------------------------------------------------------------

# device  ends  diffusion  low-Vt type  gates (unit and dummies)
set gate_cases {
    nfet_lvt  tied     ndiff  nfetlvt  4
    nfet_lvt  shorted  ndiff  nfetlvt  4
    pfet_lvt  tied     pdiff  pfetlvt  4
}
foreach {device ends diff type count} $gate_cases {
    test lvt-$device-$ends "$type over every gate of a two-finger $device unit, $ends ends" -body {
        unit $device 1 2 2 $ends
        set gates [gates $diff]
        list [llength $gates] [expr {[round3 [boxes $type]] eq $gates}]
    } -result [list $count 1]
}

test lvt-absent {no low-Vt paint on nfet_01v8 or pfet_01v8} -body {
    set result {}
    foreach {device ends diff} {nfet tied ndiff nfet shorted ndiff pfet tied pdiff} {
        unit $device 1 2 2 $ends
        lappend result [llength [gates $diff]] [painted nfetlvt] [painted pfetlvt]
    }
    set result
} -result {4 0 0 4 0 0 4 0 0}

# ------------------------------------------------------------------
# Plan of the units
# ------------------------------------------------------------------

test pfet-pins {tap, tied dummies, S, D and G from the left} -body {
    lmap pin [dict get [unit pfet_lvt 1 4 1] pins] {lindex $pin 0}
} -result {B B S D B G}

test pfet-tap {the first B pin runs over the n-tap's contact, mcon and metal1} -body {
    set unit [unit pfet_lvt 4 4 1]
    set contact [lindex [round3 [boxes nsc]] 0]
    lassign $contact x1 y1 x2 y2
    set pin [lindex [dict get $unit pins] 0]
    set stripes 0
    foreach stripe [boxes m1] {
        if {[overlap $stripe $contact] eq $contact} {
            incr stripes
        }
    }
    list [painted nsd] [painted nsc] [lindex $pin 0] [format %.3f [expr {[lindex $pin 1] - ($x1 + $x2) / 2}]] \
        [expr {[lindex [boxes mcon] 0] eq $contact}] $stripes \
        [expr {[overlap [lindex [boxes nsd] 0] $contact] eq $contact}]
} -result {1 1 B 0.000 1 1 1}

test pfet-tap-enclosure {the tap's contact sits 0.12 um inside its ends} -body {
    unit pfet_lvt 0.42 4 1
    lassign [lindex [boxes nsd] 0] tx1 ty1 tx2 ty2
    lassign [lindex [boxes nsc] 0] cx1 cy1 cx2 cy2
    format "%.3f %.3f %.3f %.3f" [expr {$cx1 - $tx1}] [expr {$cy1 - $ty1}] [expr {$tx2 - $cx2}] [expr {$ty2 - $cy2}]
} -result {0.060 0.120 0.060 0.120}

test body {each unit names its body, and only the pfet an n-well} -body {
    list [dict get [unit nfet_lvt 1 4] body] [dict exists [unit nfet_lvt 1 4] nwell] \
        [dict get [unit pfet 1 4] body] [dict exists [unit pfet 1 4] nwell]
} -result {pwell 0 nwell 1}

test nwell-enclosure {the n-well covers the box and encloses every diffusion and tap by 0.18 um} -body {
    set result {}
    foreach {device w l nf} {pfet_lvt 4 4 1 pfet_lvt 1 4 1 pfet 0.42 4 1 pfet 0.42 0.52 1 pfet_lvt 2.5 1.37 3
                             pfet_lvt 1 0.66 1} {
        set unit [unit $device $w $l $nf]
        set well [dict get $unit nwell]
        lassign $well x1 y1 x2 y2
        set ok [expr {[round3 [boxes nwell]] eq [round3 [list $well]]
                      && $x1 <= 0 && $y1 <= 0
                      && $x2 >= [dict get $unit width] - 1e-6 && $y2 >= [dict get $unit height] - 1e-6}]
        foreach box [concat [boxes pdiff] [boxes nsd]] {
            lassign $box bx1 by1 bx2 by2
            set margin [expr {min($bx1 - $x1, $by1 - $y1, $x2 - $bx2, $y2 - $by2)}]
            set ok [expr {$ok && $margin >= 0.18 - 1e-6}]
        }
        lappend result $ok
    }
    set result
} -result {1 1 1 1 1 1}

# At L = 0.66 um the diffusion fills the box to 0.135 um of its sides.
test nwell-past-box {the n-well runs past a box that is too tight for its enclosure} -body {
    dict get [unit pfet_lvt 1 0.66 1] nwell
} -result {-0.045 0.000 5.105 2.880}

test diffusion-end {every S/D diffusion ends 0.285 um past its gate} -body {
    set result {}
    foreach {device ends diff} {nfet tied ndiff nfet_lvt tied ndiff pfet_lvt tied pdiff pfet tied pdiff} {
        unit $device 4 4 1 $ends
        foreach island [boxes $diff] {
            set gates [lsort -real -index 0 [lmap gate [gates $diff] {
                expr {[overlap $gate $island] eq "" ? [continue] : $gate}
            }]]
            lappend result [format "%.3f %.3f" [expr {[lindex $gates 0 0] - [lindex $island 0]}] \
                                [expr {[lindex $island 2] - [lindex $gates end 2]}]]
        }
    }
    lsort -unique $result
} -result {{0.285 0.285}}

test pitch {width on 0.46 um, tracks on 0.48 um and a metal1 stripe through every pin} -body {
    set result {}
    foreach {device w l nf} {nfet_lvt 10 4 1 pfet_lvt 4 4 1 pfet_lvt 1 4 1 pfet 0.42 4 1
                             nfet 8 2 1 nfet 1 1 1 nfet 100 100 2 pfet 100 2 2} {
        set unit [unit $device $w $l $nf]
        set width  [dict get $unit width]
        set height [dict get $unit height]
        set tracks [dict get $unit tracks]
        lappend result [expr {abs($width / 0.46 - round($width / 0.46)) < 1e-6
                              && abs($height / 0.48 - round($height / 0.48)) < 1e-6
                              && [llength $tracks] == round($height / 0.48)
                              && [painted m1] == [llength [dict get $unit pins]]}]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

# size of each unit that the amplifier and the sense cell draw
test sizes {leaf width and height of the units in use} -body {
    set result {}
    foreach {device w l ends} {nfet_lvt 10 4 tied nfet_lvt 10 4 shorted pfet_lvt 4 4 tied pfet_lvt 1 4 tied
                               pfet 0.42 4 tied nfet 8 2 tied nfet 1 1 tied nfet 1 4 tied} {
        set unit [unit $device $w $l 1 $ends]
        lappend result [format "%.2f x %.2f" [dict get $unit width] [dict get $unit height]]
    }
    set result
} -result {{14.72 x 11.52} {13.80 x 11.52} {15.18 x 5.76} {15.18 x 2.88} {15.18 x 1.92} {8.74 x 9.60} {5.52 x 2.88} {14.72 x 2.88}}

# ------------------------------------------------------------------
# nfet end dummies
# ------------------------------------------------------------------

test tied-pins {tied ends add one B pin on each outer column} -body {
    fresh
    set unit [leaf::nfet_unit x 1 4 1 nfet tied]
    lmap pin [dict get $unit pins] {lindex $pin 0}
} -result {B S D B G}

test tied-islands {tied ends draw three diffusion islands, shorted ends one} -body {
    fresh
    leaf::nfet_unit x 1 4 2 nfet tied
    set tied [painted ndiff]
    fresh
    leaf::nfet_unit x 1 4 2
    list $tied [painted ndiff]
} -result {3 1}

test tied-order {the B pins lie outside every S, D and G pin} -body {
    set result {}
    foreach call {{nfet_unit x 1 4 3 nfet tied} {pfet_unit x 1 1 3}} {
        set pins [dict get [leaf::[lindex $call 0] {*}[lrange $call 1 end]] pins]
        set inner [lsort -real [lmap pin $pins {expr {[lindex $pin 0] eq "B" ? [continue] : [lindex $pin 1]}}]]
        set outer [lsort -real [lmap pin $pins {expr {[lindex $pin 0] ne "B" ? [continue] : [lindex $pin 1]}}]]
        lappend result [expr {[lindex $outer 0] < [lindex $inner 0]}] [expr {[lindex $outer end] > [lindex $inner end]}]
    }
    set result
} -result {1 1 1 1}

test tapped-pins {tapped ends add a p-tap on a B pin left of the tied dummies} -body {
    fresh
    set unit [leaf::nfet_unit x 8 2 1 nfet tapped]
    list [lmap pin [dict get $unit pins] {lindex $pin 0}] [painted psd] [painted psc] [painted nsd] \
        [dict get $unit body] [dict exists $unit nwell]
} -result {{B B S D B G} 1 1 0 pwell 0}

test tapped-width {the tap widens the tied unit by one pitch} -body {
    set tied   [dict get [unit nfet 8 2 1 tied] width]
    set tapped [dict get [unit nfet 8 2 1 tapped] width]
    format "%.2f %.2f" $tied $tapped
} -result {8.74 9.20}

test tapped-pfet {the pfet leaf draws no p-tap} -body {
    unit pfet_lvt 1 4 1
    painted psd
} -result {0}

# ------------------------------------------------------------------
# Latch-up reach of the pfet's own n-tap
# ------------------------------------------------------------------

test latchup-at-limit {far diffusion 14.990 um from the n-tap, drawn} -body {
    dict get [unit pfet_lvt 1 4.06] device
} -result {pfet_lvt}

test latchup-past-limit {far diffusion 15.005 um from the n-tap} -body {
    unit pfet_lvt 1 4.065
} -returnCodes error -result {pfet_unit: the far diffusion lies 15.005 um from the n-tap, past the kit's 15.0 um (LU.3)}

test latchup-fingers {two fingers of 2.98 um reach 15.010 um} -body {
    unit pfet 1 2.98 2
} -returnCodes error -result {pfet_unit: the far diffusion lies 15.010 um from the n-tap, past the kit's 15.0 um (LU.3)}

test latchup-nfet {an nfet unit as wide is not refused, its taps are the array's} -body {
    dict get [unit nfet 1 4.065 1 tapped] device
} -result {nfet}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
