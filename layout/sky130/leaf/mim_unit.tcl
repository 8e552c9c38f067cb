# ------------------------------------------------------------------
# mim_unit.tcl  Square cap_mim_m3_1 unit with edge-to-edge plates
# ------------------------------------------------------------------

namespace eval leaf {}

# Both plates run out to the leaf's box, so abutting units share one
# metal3 bottom plate and one metal4 top plate. The box leaves at least
# the kit's mimcap spacing between neighbours.
proc leaf::mim_unit {name side} {
    set r $::rules
    foreach key {mim_width_min mim_space mim_m3_surround mim_contact_inset
                 track_pitch pitch_x} {
        set $key [dict get $r $key]
    }
    set side_max 30.0
    if {![string is double -strict $side]} {
        error "mim_unit: side must be a number in um (got '$side')"
    }
    if {$side < $mim_width_min} {
        error "mim_unit: side $side um is under the kit's mimcap width of $mim_width_min um"
    }
    if {$side > $side_max} {
        error "mim_unit: side $side um is over the leaf's largest unit of $side_max um"
    }
    if {abs([draw::snap $side] - $side) > 1e-9} {
        error "mim_unit: side $side um is off the [dict get $r grid] um grid"
    }

    # box on the routing pitch
    set margin [expr {max($mim_space / 2.0, $mim_m3_surround)}]
    set width  [expr {ceil(($side + 2 * $margin) / $pitch_x - 1e-6) * $pitch_x}]
    set height [expr {ceil(($side + 2 * $margin) / $track_pitch - 1e-6) * $track_pitch}]
    set x1 [draw::snap [expr {($width - $side) / 2.0}]]
    set y1 [draw::snap [expr {($height - $side) / 2.0}]]
    set x2 [expr {$x1 + $side}]
    set y2 [expr {$y1 + $side}]

    draw::begin $name

    # plates and contact
    draw::rect m3 0 0 $width $height
    draw::rect mimcap $x1 $y1 $x2 $y2
    draw::rect mimcc [expr {$x1 + $mim_contact_inset}] [expr {$y1 + $mim_contact_inset}] \
        [expr {$x2 - $mim_contact_inset}] [expr {$y2 - $mim_contact_inset}]
    draw::rect m4 0 0 $width $height

    draw::extent $width $height
    return [dict create name $name width $width height $height pins {} tracks {} \
                blocked {m3 m4} device cap_mim_m3_1 side $side]
}
