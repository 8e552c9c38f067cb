# ------------------------------------------------------------------
# fet_unit.tcl  MOS unit leaves with end dummies
# ------------------------------------------------------------------

namespace eval leaf {}

# Layers of each polarity. The dummies' poly contacts above the
# diffusion keep 0.235 um from p-diffusion against 0.19 um from
# n-diffusion (licon.9 with psdm.5a), so each polarity names its rule.
# Poly over diffusion paints the ordinary device, and a low-Vt device
# gets its own type painted over every gate, the dummies' too (lvtn.3a).
set ::leaf::polarities [dict create \
    n {diff ndiff  contact ndc  body pwell  pc_space pcon_diff_space   tap psd  tap_contact psc} \
    p {diff pdiff  contact pdc  body nwell  pc_space pcon_pdiff_space  tap nsd  tap_contact nsc}]
set ::leaf::gate_paint [dict create \
    nfet      {} \
    nfet_lvt  nfetlvt \
    pfet      {} \
    pfet_lvt  pfetlvt]

# nfet_01v8 or nfet_01v8_lvt unit. Columns alternate S and D from the
# left. With ends "shorted" each end dummy shares the unit's diffusion
# and is shorted to the column beside it in li, so it carries no current
# whatever net that column gets. With ends "tied" each end dummy sits on
# a diffusion island of its own whose gate and both contacts go to pin
# B, so that every one of its terminals can be put on the body net.
# Ends "tapped" are tied ends with a p-tap of its own on pin B left of
# the first dummy, for arrays too wide or tall for a ring alone to keep
# every diffusion within the kit's 15 um of a substrate tap (LU.2).
proc leaf::nfet_unit {name w l nf {device nfet} {ends shorted}} {
    if {$device ni {nfet nfet_lvt}} {
        error "nfet_unit: device must be nfet or nfet_lvt (got '$device')"
    }
    return [leaf::fet_unit nfet_unit $name $w $l $nf $device $ends]
}

# pfet_01v8_lvt or pfet_01v8 unit with tied ends, in an n-well of its
# own that is tied to pin B through an n-tap left of the first dummy.
# The well runs past the leaf's box where a diffusion lies nearer than
# its enclosure to the edge, so that abutted leaves share one well.
proc leaf::pfet_unit {name w l nf {device pfet_lvt}} {
    if {$device ni {pfet pfet_lvt}} {
        error "pfet_unit: device must be pfet or pfet_lvt (got '$device')"
    }
    return [leaf::fet_unit pfet_unit $name $w $l $nf $device tied]
}

# ------------------------------------------------------------------
# Size checks
# ------------------------------------------------------------------

proc leaf::fet_check {caller w l nf device ends} {
    set r $::rules
    if {![string is double -strict $w] || ![string is double -strict $l]
        || ![string is integer -strict $nf]} {
        error "$caller: W, L and fingers must be numbers (got '$w' '$l' '$nf')"
    }

    # ranges of the model bins first, then what the drawing needs
    set fet   [dict get $r fets $device]
    set model [dict get $fet model]
    foreach {symbol value} [list W $w L $l] {
        lassign [dict get $fet [string tolower $symbol]] low high
        if {$value < $low} {
            error "$caller: $symbol = $value um is under the $low um that the kit models for $model"
        }
        if {$value > $high} {
            error "$caller: $symbol = $value um is over the $high um that the kit models for $model"
        }
    }
    foreach {symbol value} [list W $w L $l] {
        if {abs([draw::snap $value] - $value) > 1e-9} {
            error "$caller: $symbol = $value um is off the [dict get $r grid] um grid"
        }
    }

    # The nfet_01v8 bins reach down to 0.36 um, which only standard cells
    # may draw (diff/tap.2), so a leaf stops at 0.42 um.
    set min_fet_w [dict get $r min_fet_w]
    if {$w < $min_fet_w} {
        error "$caller: W = $w um is under the $min_fet_w um transistor width that the kit draws (diff/tap.2)"
    }
    set min_gate_pin_l [dict get $r min_gate_pin_l]
    if {$l < $min_gate_pin_l} {
        error "$caller: L = $l um leaves no room for the gate pin (at least $min_gate_pin_l um)"
    }
    if {$nf < 1} {
        error "$caller: fingers must be 1 or more (got $nf)"
    }
    if {$ends ni {shorted tied tapped}} {
        error "$caller: ends must be shorted, tied or tapped (got '$ends')"
    }
}

# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

# Draws either unit and returns its description: size, pins, tracks,
# device and body, and for an n-well body the well's box.
proc leaf::fet_unit {caller name w l nf device ends} {
    leaf::fet_check $caller $w $l $nf $device $ends
    set r $::rules
    foreach key {licon licon_gate_space diff_licon_end diff_space
                 pcon_diff_space poly_licon_end poly_endcap pin_width
                 m1_space track_pitch pitch_x tap_licon_end nwell_enclosure} {
        set $key [dict get $r $key]
    }
    set layers       [dict get $::leaf::polarities [dict get $r fets $device polarity]]
    set diff         [dict get $layers diff]
    set contact      [dict get $layers contact]
    set body         [dict get $layers body]
    set top_pc_space [dict get $r [dict get $layers pc_space]]
    set gate_paint   [dict get $::leaf::gate_paint $device]

    # horizontal plan: islands of tap or diffusion, each a run of
    # contact columns with a gate between neighbours
    set step [expr {$licon + 2 * $licon_gate_space + $l}]
    set islands {}
    if {$body eq "nwell" || $ends eq "tapped"} {
        lappend islands {tap 1 {}}
    }
    if {$ends eq "shorted"} {
        lappend islands [list unit [expr {$nf + 3}] [list dummy {*}[lrepeat $nf gate] dummy]]
    } else {
        lappend islands {dummy 2 dummy} [list unit [expr {$nf + 1}] [lrepeat $nf gate]] {dummy 2 dummy}
    }
    set margin_x [expr {$diff_space / 2.0}]
    set x $margin_x
    set plan {}
    foreach island $islands {
        lassign $island role count kinds
        set column0 [expr {$x + $diff_licon_end}]
        set x2 [expr {$column0 + ($count - 1) * $step + $licon + $diff_licon_end}]
        lappend plan [list $role $x $x2 $column0 $count $kinds]
        set x [expr {$x2 + $diff_space}]
    }

    # The n-tap is the only tap that a pfet unit at an array's right end
    # has, so its far diffusion must lie within the latch-up distance.
    if {$body eq "nwell"} {
        set reach [expr {[lindex $plan end 2] - [lindex $plan 0 1]}]
        set latchup [dict get $r latchup_distance]
        if {$reach > $latchup + 1e-9} {
            error [format "%s: the far diffusion lies %.3f um from the n-tap, past the kit's %s um (LU.3)" \
                       $caller $reach $latchup]
        }
    }

    # The centring shift and the diffusion's lower edge are snapped,
    # because a half-grid offset would round each shape on its own and
    # leave some spacings 0.005 um short.
    set used  [expr {$x - $diff_space + $margin_x}]
    set width [expr {ceil($used / $pitch_x - 1e-6) * $pitch_x}]
    set shift [draw::snap [expr {($width - $used) / 2.0}]]

    # vertical plan
    set pad_bottom [expr {$pcon_diff_space + 0.06 + 2 * $licon + 0.08 + 0.03}]
    set pad_top    [expr {$top_pc_space + $licon + $poly_licon_end}]
    set margin_y   [expr {0.21 / 2.0 + 0.05}]
    set height     [expr {ceil(($pad_bottom + $w + $pad_top + 2 * $margin_y) / $track_pitch - 1e-6) * $track_pitch}]
    set diff_y1    [draw::snap [expr {($height - $w - $pad_bottom - $pad_top) / 2.0 + $pad_bottom}]]
    set diff_y2    [expr {$diff_y1 + $w}]
    set contact_y1 [expr {$diff_y1 + 0.06}]
    set contact_y2 [expr {$diff_y2 - 0.06}]
    set top_pc_y1  [expr {$diff_y2 + $top_pc_space}]
    set top_pc_y2  [expr {$top_pc_y1 + $licon}]
    set bot_pc_y2  [expr {$diff_y1 - $pcon_diff_space - 0.06}]
    set bot_pc_y1  [expr {$bot_pc_y2 - $licon}]

    draw::begin $name

    set pins {}
    set gate_pins {}
    set terminal_index 0
    set last_island [expr {[llength $plan] - 1}]
    foreach island $plan island_index [lsearch -all $plan *] {
        lassign $island role diff_x1 diff_x2 column0 count kinds
        set diff_x1 [expr {$diff_x1 + $shift}]
        set diff_x2 [expr {$diff_x2 + $shift}]
        set column0 [expr {$column0 + $shift}]
        set tied [expr {$role eq "dummy"}]

        # tap, pin B
        if {$role eq "tap"} {
            set x1 $column0
            set x2 [expr {$x1 + $licon}]
            set tap_y1 [expr {$diff_y1 + $tap_licon_end}]
            set tap_y2 [expr {$diff_y2 - $tap_licon_end}]
            draw::rect [dict get $layers tap] $diff_x1 $diff_y1 $diff_x2 $diff_y2
            draw::rect [dict get $layers tap_contact] $x1 $tap_y1 $x2 $tap_y2
            draw::rect li $x1 [expr {$tap_y1 - 0.08}] $x2 [expr {$tap_y2 + 0.08}]
            draw::rect mcon $x1 $tap_y1 $x2 $tap_y2
            lappend pins [list B [expr {($x1 + $x2) / 2.0}]]
            continue
        }
        draw::rect $diff $diff_x1 $diff_y1 $diff_x2 $diff_y2

        # gates
        foreach kind $kinds gate [lsearch -all $kinds *] {
            set x1 [expr {$column0 + $gate * $step + $licon + $licon_gate_space}]
            set x2 [expr {$x1 + $l}]
            set xc [expr {($x1 + $x2) / 2.0}]
            if {$kind eq "dummy"} {
                draw::rect poly $x1 [expr {$diff_y1 - $poly_endcap}] $x2 [expr {$top_pc_y2 + $poly_licon_end}]
                draw::rect pc [expr {$xc - $licon / 2}] $top_pc_y1 [expr {$xc + $licon / 2}] $top_pc_y2
            } else {
                draw::rect poly $x1 [expr {$bot_pc_y1 - $poly_licon_end}] $x2 [expr {$diff_y2 + $poly_endcap}]
                draw::rect pc [expr {$xc - $licon / 2}] $bot_pc_y1 [expr {$xc + $licon / 2}] $bot_pc_y2
                # gate mcon below the poly contact
                set mcon_y2 [expr {$bot_pc_y1 - 0.08}]
                set mcon_y1 [expr {$mcon_y2 - $licon}]
                draw::rect li [expr {$xc - $licon / 2 - 0.08}] $mcon_y1 [expr {$xc + $licon / 2 + 0.08}] $bot_pc_y2
                draw::rect mcon [expr {$xc - $licon / 2}] $mcon_y1 [expr {$xc + $licon / 2}] $mcon_y2
                lappend gate_pins [list G $xc]
            }
            if {$gate_paint ne ""} {
                draw::rect $gate_paint $x1 $diff_y1 $x2 $diff_y2
            }
        }

        # contact columns; a tied island's pin is its outer column
        set pin_column [expr {$island_index == $last_island ? $count - 1 : 0}]
        for {set column 0} {$column < $count} {incr column} {
            set x1 [expr {$column0 + $column * $step}]
            set x2 [expr {$x1 + $licon}]
            set xc [expr {($x1 + $x2) / 2.0}]
            draw::rect $contact $x1 $contact_y1 $x2 $contact_y2
            draw::rect li $x1 [expr {$contact_y1 - 0.08}] $x2 [expr {$contact_y2 + 0.08}]
            if {$tied} {
                if {$column == $pin_column} {
                    draw::rect mcon $x1 $top_pc_y1 $x2 $top_pc_y2
                    lappend pins [list B $xc]
                }
                continue
            }
            if {$ends eq "shorted" && ($column == 0 || $column == $count - 1)} {
                continue
            }
            draw::rect li $x1 $contact_y2 $x2 $top_pc_y2
            draw::rect mcon $x1 $top_pc_y1 $x2 $top_pc_y2
            lappend pins [list [expr {$terminal_index % 2 ? "D" : "S"}] $xc]
            incr terminal_index
        }

        # each dummy's gate and outer column on one li bar with the column
        # beside it
        if {$ends eq "shorted"} {
            set pairs [list 0 1 [expr {$count - 2}] [expr {$count - 1}]]
        } elseif {$tied} {
            set pairs {0 1}
        } else {
            set pairs {}
        }
        foreach {left right} $pairs {
            set x1 [expr {$column0 + $left * $step}]
            set x2 [expr {$column0 + $right * $step + $licon}]
            draw::rect li $x1 $top_pc_y1 $x2 $top_pc_y2
            draw::rect li $x1 $contact_y1 [expr {$x1 + $licon}] $top_pc_y2
            draw::rect li [expr {$x2 - $licon}] $contact_y1 $x2 $top_pc_y2
        }
    }
    set pins [concat $pins $gate_pins]

    # n-well over the box, and past it where a diffusion needs the room
    set description [dict create]
    if {$body eq "nwell"} {
        set first [lindex $plan 0]
        set last  [lindex $plan end]
        set well [list \
            [draw::snap [expr {min(0.0, [lindex $first 1] + $shift - $nwell_enclosure)}]] \
            [draw::snap [expr {min(0.0, $diff_y1 - $nwell_enclosure)}]] \
            [draw::snap [expr {max($width, [lindex $last 2] + $shift + $nwell_enclosure)}]] \
            [draw::snap [expr {max($height, $diff_y2 + $nwell_enclosure)}]]]
        draw::rect nwell {*}$well
        dict set description nwell $well
    }

    # metal1 pin stripes through every track
    set stripe_y1 [expr {$m1_space / 2.0}]
    set stripe_y2 [expr {$height - $m1_space / 2.0}]
    foreach pin $pins {
        lassign $pin terminal xc
        draw::rect m1 [expr {$xc - $pin_width / 2}] $stripe_y1 [expr {$xc + $pin_width / 2}] $stripe_y2
    }

    draw::extent $width $height
    set tracks {}
    for {set track 0} {($track + 1) * $track_pitch <= $height + 1e-6} {incr track} {
        lappend tracks [expr {($track + 0.5) * $track_pitch}]
    }
    return [dict merge [dict create name $name width $width height $height pins $pins tracks $tracks \
                            device $device body $body] $description]
}
