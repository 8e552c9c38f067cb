# ------------------------------------------------------------------
# draw.tcl  Paint and label primitives in um
# ------------------------------------------------------------------

namespace eval draw {}

# snap to the kit grid
proc draw::snap {value} {
    set grid [dict get $::rules grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    foreach name {x1 y1 x2 y2} {
        set $name [draw::snap [set $name]]
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "draw: empty $layer box ($x1 $y1 $x2 $y2)"
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc draw::label {text layer x1 y1 x2 y2 {port {}}} {
    foreach name {x1 y1 x2 y2} {
        set $name [draw::snap [set $name]]
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    ::magic::label $text c $layer
    if {$port ne {}} {
        ::magic::port make
    }
}

# new cell that the following paint goes into
proc draw::begin {name} {
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0
}

# Fixes the cell's box to its pitch, so that placement sees the whole pitch.
proc draw::extent {width height} {
    set scale [expr {1.0 / [dict get $::rules grid]}]
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * $scale)}] [expr {round($height * $scale)}]]
}
