# ------------------------------------------------------------------
# nfet_unit.tcl  nfet_01v8 unit with shorted end dummies
# ------------------------------------------------------------------

namespace eval leaf {}

# Draws the unit and returns its description: size, pins and tracks.
# Columns alternate S and D from the left. Each end dummy is shorted
# to the column beside it in li, so it carries no current whatever
# net the tiler gives that column.
proc leaf::nfet_unit {name w l nf {device nfet}} {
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

    # horizontal plan
    set margin_x [expr {$diff_space / 2.0}]
    set step     [expr {$licon + 2 * $licon_gate_space + $l}]
    set column0  [expr {$margin_x + $diff_licon_end}]
    set columns  [expr {$nf + 3}]
    set diff_x2  [expr {$column0 + ($columns - 1) * $step + $licon + $diff_licon_end}]
    set width    [expr {ceil(($diff_x2 + $margin_x) / $pitch_x - 1e-6) * $pitch_x}]
    set shift    [expr {($width - $diff_x2 - $margin_x) / 2.0}]
    set column0  [expr {$column0 + $shift}]
    set diff_x1  [expr {$margin_x + $shift}]
    set diff_x2  [expr {$diff_x2 + $shift}]

    # vertical plan
    set pad_bottom [expr {$pcon_diff_space + 0.06 + 2 * $licon + 0.08 + 0.03}]
    set pad_top    [expr {$pcon_diff_space + $licon + $poly_licon_end}]
    set margin_y   [expr {0.21 / 2.0 + 0.05}]
    set height     [expr {ceil(($pad_bottom + $w + $pad_top + 2 * $margin_y) / $track_pitch - 1e-6) * $track_pitch}]
    set diff_y1    [expr {($height - $w - $pad_bottom - $pad_top) / 2.0 + $pad_bottom}]
    set diff_y2    [expr {$diff_y1 + $w}]

    draw::begin $name

    # diffusion and gates
    draw::rect ndiff $diff_x1 $diff_y1 $diff_x2 $diff_y2
    set gates {}
    for {set gate 0} {$gate < $columns - 1} {incr gate} {
        set x1 [expr {$column0 + $gate * $step + $licon + $licon_gate_space}]
        lappend gates [list $x1 [expr {$x1 + $l}]]
    }
    set contact_y1 [expr {$diff_y1 + 0.06}]
    set contact_y2 [expr {$diff_y2 - 0.06}]
    set top_pc_y1  [expr {$diff_y2 + $pcon_diff_space}]
    set top_pc_y2  [expr {$top_pc_y1 + $licon}]
    set bot_pc_y2  [expr {$diff_y1 - $pcon_diff_space - 0.06}]
    set bot_pc_y1  [expr {$bot_pc_y2 - $licon}]
    foreach gate $gates index [list dummy {*}[lrepeat $nf gate] dummy] {
        lassign $gate x1 x2
        set xc [expr {($x1 + $x2) / 2.0}]
        if {$index eq "dummy"} {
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
        }
    }

    # source and drain columns
    set pins {}
    for {set column 0} {$column < $columns} {incr column} {
        set x1 [expr {$column0 + $column * $step}]
        set x2 [expr {$x1 + $licon}]
        draw::rect ndc $x1 $contact_y1 $x2 $contact_y2
        draw::rect li $x1 [expr {$contact_y1 - 0.08}] $x2 [expr {$contact_y2 + 0.08}]
        if {$column == 0 || $column == $columns - 1} {
            continue
        }
        draw::rect li $x1 $contact_y2 $x2 $top_pc_y2
        draw::rect mcon $x1 $top_pc_y1 $x2 $top_pc_y2
        set terminal [expr {$column % 2 ? "S" : "D"}]
        set xc [expr {($x1 + $x2) / 2.0}]
        lappend pins [list $terminal $xc]
    }

    # end dummies shorted in li
    foreach {left right} [list 0 1 [expr {$columns - 2}] [expr {$columns - 1}]] {
        set x1 [expr {$column0 + $left * $step}]
        set x2 [expr {$column0 + $right * $step + $licon}]
        draw::rect li $x1 $top_pc_y1 $x2 $top_pc_y2
        draw::rect li $x1 $contact_y1 [expr {$x1 + $licon}] $top_pc_y2
        draw::rect li [expr {$x2 - $licon}] $contact_y1 $x2 $top_pc_y2
    }

    # gate pins over the gates
    foreach gate [lrange $gates 1 end-1] {
        lassign $gate x1 x2
        lappend pins [list G [expr {($x1 + $x2) / 2.0}]]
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
    return [dict create name $name width $width height $height pins $pins tracks $tracks \
                device $device body pwell]
}
