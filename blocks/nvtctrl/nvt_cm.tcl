# ------------------------------------------------------------------
# nvt_cm.tcl  Miller capacitor, four MiM units
# ------------------------------------------------------------------

# 0.25 pF per unit at the kit's nominal 2.0 fF/um^2
set side 11.03
set unit [leaf::mim_unit nvt_cm_unit $side]
set pattern {
    C C
    C C
}
set tokens [dict create C [list $unit {}]]

tiler::begin nvt_cm
set array [tiler::array $pattern $tokens]

# ports on the lower-left unit's plates
set x1 [dict get $array x1]
set y1 [dict get $array y1]
draw::label CB m3 $x1 $y1 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] CB
draw::label CT m4 [expr {$x1 + 2.0}] [expr {$y1 + 2.0}] [expr {$x1 + 2.4}] [expr {$y1 + 2.4}] CT
