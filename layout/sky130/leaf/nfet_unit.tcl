# ------------------------------------------------------------------
# nfet_unit.tcl  nfet_01v8 unit with end dummies
# ------------------------------------------------------------------

namespace eval leaf {}

# Draws the unit and returns its description: size, pins and tracks.
# Columns alternate S and D from the left. With ends "shorted" each end
# dummy shares the unit's diffusion and is shorted to the column beside
# it in li, so it carries no current whatever net that column gets. With
# ends "tied" each end dummy sits on a diffusion island of its own whose
# gate and both contacts go to pin B, so that every one of its terminals
# can be put on the body net.
proc leaf::nfet_unit {name w l nf {device nfet} {ends shorted}} {
    set r $::rules
    foreach key {licon licon_gate_space diff_licon_end diff_space
                 pcon_diff_space poly_licon_end poly_endcap pin_width
                 m1_space track_pitch pitch_x min_gate_pin_l} {
        set $key [dict get $r $key]
    }
    if {![string is double -strict $w] || ![string is double -strict $l]
        || ![string is integer -strict $nf]} {
        error "nfet_unit: W, L and fingers must be numbers (got '$w' '$l' '$nf')"
    }
    if {$w < 0.42} {
        error "nfet_unit: W = $w um is under the 0.42 um of the nfet_01v8 model"
    }
    if {$l < $min_gate_pin_l} {
        error "nfet_unit: L = $l um leaves no room for the gate pin (at least $min_gate_pin_l um)"
    }
    if {$nf < 1} {
        error "nfet_unit: fingers must be 1 or more (got $nf)"
    }
    if {$ends ni {shorted tied}} {
        error "nfet_unit: ends must be shorted or tied (got '$ends')"
    }

    # horizontal plan: diffusion islands, each a run of contact columns
    # with a gate between neighbours
    set step [expr {$licon + 2 * $licon_gate_space + $l}]
    if {$ends eq "shorted"} {
        set islands [list [list [expr {$nf + 3}] [list dummy {*}[lrepeat $nf gate] dummy]]]
    } else {
        set islands [list {2 dummy} [list [expr {$nf + 1}] [lrepeat $nf gate]] {2 dummy}]
    }
    set margin_x [expr {$diff_space / 2.0}]
    set x $margin_x
    set plan {}
    foreach island $islands {
        lassign $island count kinds
        set column0 [expr {$x + $diff_licon_end}]
        set x2 [expr {$column0 + ($count - 1) * $step + $licon + $diff_licon_end}]
        lappend plan [list $x $x2 $column0 $count $kinds]
        set x [expr {$x2 + $diff_space}]
    }
    set used  [expr {$x - $diff_space + $margin_x}]
    set width [expr {ceil($used / $pitch_x - 1e-6) * $pitch_x}]
    set shift [expr {($width - $used) / 2.0}]

    # vertical plan
    set pad_bottom [expr {$pcon_diff_space + 0.06 + 2 * $licon + 0.08 + 0.03}]
    set pad_top    [expr {$pcon_diff_space + $licon + $poly_licon_end}]
    set margin_y   [expr {0.21 / 2.0 + 0.05}]
    set height     [expr {ceil(($pad_bottom + $w + $pad_top + 2 * $margin_y) / $track_pitch - 1e-6) * $track_pitch}]
    set diff_y1    [expr {($height - $w - $pad_bottom - $pad_top) / 2.0 + $pad_bottom}]
    set diff_y2    [expr {$diff_y1 + $w}]
    set contact_y1 [expr {$diff_y1 + 0.06}]
    set contact_y2 [expr {$diff_y2 - 0.06}]
    set top_pc_y1  [expr {$diff_y2 + $pcon_diff_space}]
    set top_pc_y2  [expr {$top_pc_y1 + $licon}]
    set bot_pc_y2  [expr {$diff_y1 - $pcon_diff_space - 0.06}]
    set bot_pc_y1  [expr {$bot_pc_y2 - $licon}]

    draw::begin $name

    set pins {}
    set gate_pins {}
    set terminal_index 0
    set last_island [expr {[llength $plan] - 1}]
    foreach island $plan island_index [lsearch -all $plan *] {
        lassign $island diff_x1 diff_x2 column0 count kinds
        set diff_x1 [expr {$diff_x1 + $shift}]
        set diff_x2 [expr {$diff_x2 + $shift}]
        set column0 [expr {$column0 + $shift}]
        set tied [expr {$ends eq "tied" && $kinds eq "dummy"}]
        draw::rect ndiff $diff_x1 $diff_y1 $diff_x2 $diff_y2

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
        }

        # contact columns; a tied island's pin is its outer column
        set pin_column [expr {$island_index == $last_island ? $count - 1 : 0}]
        for {set column 0} {$column < $count} {incr column} {
            set x1 [expr {$column0 + $column * $step}]
            set x2 [expr {$x1 + $licon}]
            set xc [expr {($x1 + $x2) / 2.0}]
            draw::rect ndc $x1 $contact_y1 $x2 $contact_y2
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
    return [dict create name $name width $width height $height pins $pins tracks $tracks \
                device $device body pwell]
}
