# ------------------------------------------------------------------
# xhigh_po_unit.tcl  Vertical xhigh_po resistor unit, 0.35 um wide
# ------------------------------------------------------------------

namespace eval leaf {}

# Draws one sky130_fd_pr__res_xhigh_po_0p35 of length LENGTH and returns
# its description. R0 is the bottom head and R1 the top head.
# Magic calls the 2 kOhm/sq body uhrpoly (xhrpoly is the high_po body).
# It extracts l as the body plus 0.08 um into each head, the kit's own
# convention, so the body is drawn 0.16 um shorter than LENGTH.
proc leaf::xhigh_po_unit {name length} {
    set r $::rules
    foreach key {grid res_width res_head res_l_delta res_min_l res_space mcon mcon_m1_end
                 m1_space pin_width via1 via_end track_pitch pitch_x} {
        set $key [dict get $r $key]
    }
    if {![string is double -strict $length]} {
        error "xhigh_po_unit: LENGTH must be a number in um (got '$length')"
    }
    if {$length < $res_min_l - 1e-9} {
        error "xhigh_po_unit: LENGTH = $length um is under the kit's $res_min_l um"
    }
    # Magic's poly.1a also holds the body's length to 0.35 um or more
    set body_min [expr {$res_width + $res_l_delta}]
    if {$length < $body_min - 1e-9} {
        error [format "xhigh_po_unit: LENGTH = %s um leaves a body under %.2f um long (at least %.2f um)" \
                   $length $res_width $body_min]
    }
    if {abs($length / $grid - round($length / $grid)) > 1e-6} {
        error "xhigh_po_unit: LENGTH = $length um is not on the $grid um grid"
    }

    # horizontal plan
    set width   [expr {ceil(($res_width + $res_space) / $pitch_x - 1e-6) * $pitch_x}]
    set xc      [expr {$width / 2.0}]
    set body_x1 [expr {$xc - $res_width / 2}]
    set body_x2 [expr {$xc + $res_width / 2}]

    # vertical plan, from the bottom edge: m1 margin, mcon, li stub, head
    set stripe_y1 [expr {$m1_space / 2.0}]
    set mcon_y1   [expr {$stripe_y1 + $mcon_m1_end}]
    set pad       [expr {$mcon_y1 + $mcon + 0.10}]
    set body      [expr {$length - $res_l_delta}]
    set content   [expr {2 * ($pad + $res_head) + $body}]
    set height    [expr {ceil($content / $track_pitch - 1e-6) * $track_pitch}]
    set shift     [expr {floor(($height - $content) / 2.0 / $grid + 1e-6) * $grid}]
    set head0_y1  [expr {$shift + $pad}]
    set body_y1   [draw::snap [expr {$head0_y1 + $res_head}]]
    set body_y2   [draw::snap [expr {$body_y1 + $body}]]
    set head1_y2  [draw::snap [expr {$body_y2 + $res_head}]]

    draw::begin $name

    # body and contact heads
    draw::rect uhrpoly $body_x1 $body_y1 $body_x2 $body_y2
    draw::rect xpc $body_x1 $head0_y1 $body_x2 $body_y1
    draw::rect xpc $body_x1 $body_y2 $body_x2 $head1_y2

    # li stub and mcon beyond each head
    set mcon_x1 [expr {$xc - $mcon / 2}]
    set mcon_x2 [expr {$xc + $mcon / 2}]
    set low_y1  [expr {$shift + $mcon_y1}]
    set high_y2 [expr {$height - $shift - $mcon_y1}]
    draw::rect li   $body_x1 $low_y1 $body_x2 $head0_y1
    draw::rect mcon $mcon_x1 $low_y1 $mcon_x2 [expr {$low_y1 + $mcon}]
    draw::rect li   $body_x1 $head1_y2 $body_x2 $high_y2
    draw::rect mcon $mcon_x1 [expr {$high_y2 - $mcon}] $mcon_x2 $high_y2

    # metal1 pins over the heads
    set stripe_y2 [draw::snap [expr {$height - $stripe_y1}]]
    set spans [list R0 $stripe_y1 $body_y1 R1 $body_y2 $stripe_y2]
    set pins {}
    set tracks [dict create]
    foreach {terminal y1 y2} $spans {
        draw::rect m1 [expr {$xc - $pin_width / 2}] $y1 [expr {$xc + $pin_width / 2}] $y2
        lappend pins [list $terminal $xc $y1 $y2]
        # a via1 on a track needs a little more metal1 above and below
        set reach [expr {$via1 / 2 + $via_end}]
        set usable {}
        for {set track 0} {($track + 1) * $track_pitch <= $height + 1e-6} {incr track} {
            set yc [expr {round(($track + 0.5) * $track_pitch * 1000) / 1000.0}]
            if {$yc - $reach >= $y1 - 1e-6 && $yc + $reach <= $y2 + 1e-6} {
                lappend usable $yc
            }
        }
        dict set tracks $terminal $usable
    }

    draw::extent $width $height
    return [dict create name $name width $width height $height pins $pins tracks $tracks \
                body_x $xc body [list $body_y1 $body_y2] length $length \
                device sky130_fd_pr__res_xhigh_po_0p35 body_net substrate]
}
