# ------------------------------------------------------------------
# tap_ring.tcl  P-tap and n-well ring segments
# ------------------------------------------------------------------

namespace eval leaf {}

# Straight segment of a tap ring, "h" or "v", with its strip of
# contacts running the whole length. The tiler butts the vertical
# segments between the horizontal ones, so no contact is drawn twice.
proc leaf::ring_segment {name kind orientation length} {
    set r $::rules
    foreach key {licon tap_ring_width nwell_ring_width} {
        set $key [dict get $r $key]
    }
    if {![string is double -strict $length] || $length <= 0} {
        error "ring_segment: length must be a positive number (got '$length')"
    }
    switch -- $kind {
        ptap  {set tap psd; set contact psc; set width $tap_ring_width}
        nwell {set tap nsd; set contact nsc; set width $nwell_ring_width}
        default {error "ring_segment: unknown kind '$kind' (ptap or nwell)"}
    }
    if {$orientation ni {h v}} {
        error "ring_segment: orientation must be h or v (got '$orientation')"
    }

    draw::begin $name

    # strip across the segment's width, centred
    set tap_width [dict get $r tap_width]
    set centre    [expr {$width / 2.0}]
    set strip     [list [expr {$centre - $tap_width / 2}] [expr {$centre + $tap_width / 2}]]
    set cut       [list [expr {$centre - $licon / 2}] [expr {$centre + $licon / 2}]]
    set metal     [list [expr {$centre - 0.15}] [expr {$centre + 0.15}]]
    set end       [dict get $r tap_licon_end]

    # A vertical segment's strips reach into the corners, where the
    # horizontal segments' strips lie half a ring width away.
    # A horizontal segment's strips stop short of its ends by as much,
    # so that the n-well still encloses the tap there.
    set reach [expr {$orientation eq "v" ? $width / 2.0 : -($width - $tap_width) / 2.0}]
    set shapes {}
    if {$kind eq "nwell"} {
        lappend shapes [list nwell [expr {min(0, -$reach)}] [expr {$length + max(0, $reach)}] 0 $width]
    }
    lappend shapes [list $tap [expr {-$reach}] [expr {$length + $reach}] {*}$strip]
    set first [expr {max(0, -$reach) + $end}]
    set last  [expr {$length - $first}]
    lappend shapes [list $contact $first $last {*}$cut]
    lappend shapes [list li [expr {-$reach}] [expr {$length + $reach}] {*}$cut]
    lappend shapes [list mcon $first $last {*}$cut]
    lappend shapes [list m1 [expr {-$reach}] [expr {$length + $reach}] {*}$metal]
    foreach shape $shapes {
        lassign $shape layer along1 along2 across1 across2
        if {$orientation eq "h"} {
            draw::rect $layer $along1 $across1 $along2 $across2
        } else {
            draw::rect $layer $across1 $along1 $across2 $along2
        }
    }

    if {$orientation eq "h"} {
        set size [list $length $width]
    } else {
        set size [list $width $length]
    }
    draw::extent {*}$size
    return [dict create name $name kind $kind width [lindex $size 0] height [lindex $size 1]]
}
