# ------------------------------------------------------------------
# nvt_amp.tcl  Miller amplifier floorplan, Cm in the edge column
# ------------------------------------------------------------------

# units
set pair   [leaf::nfet_unit nvt_amp_pair 10.0 4.0 1 nfet_lvt tied]
set stage  [leaf::pfet_unit nvt_amp_stage 4.0 4.0 1 pfet_lvt]

# gaps in um: ring to its part, one part's outer edge to the next
# part's well
set ring_gap  0.50
set clearance 1.00
set ring_below  [expr {$ring_gap + [dict get $::rules tap_ring_width]}]
set stage_below [expr {-[lindex [dict get $stage nwell] 1]}]

tiler::begin nvt_amp
set parts {}

# input pair, cross-coupled: A on INN and D1, B on INP and O1
set pattern {
    D A B B A D
    D B A A B D
}
set tokens [dict create \
    A [list $pair {S TAIL D D1  G INN B VSS}] \
    B [list $pair {S TAIL D O1  G INP B VSS}] \
    D [list $pair {S VSS  D VSS G VSS B VSS}]]
set pair_array [tiler::array $pattern $tokens {A B} [list 0 $ring_below]]
set pair_ring  [tiler::tap_ring nvt_amp_pair_sub $pair_array $ring_gap VSS]
lappend parts $pair_array $pair_ring

# mirror, diode M and output N cross-coupled in the middle of the
# twenty-four second-stage units C
set pattern {
    C C C C C C C
    C C M C N C C
    C C N C M C C
    C C C C C C C
}
set tokens [dict create \
    M [list $stage {S VDD D D1  G D1 B VDD}] \
    N [list $stage {S VDD D O1  G D1 B VDD}] \
    C [list $stage {S VDD D OUT G O1 B VDD}]]
set stage_array [tiler::array $pattern $tokens {M N C} \
                     [list 0 [expr {[dict get $pair_ring y2] + $clearance + $stage_below}]]]
lappend parts $stage_array

# trunks, O1 and OUT last, so that OUT stands next to the Miller column
set trunks [tiler::trunks $parts {O1 OUT}]

# Miller capacitor: four nvt_cm cells, two by two, right of the trunks.
# Their plates abut, so the bottom plates form one OUT plate in metal3
# and the top plates one O1 plate in metal4. Each trunk reaches its
# plate near the column's foot.
lassign [tiler::cell_box nvt_cm] x1 y1 x2 y2
set cm [dict create name nvt_cm width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] \
            pins {} tracks {} blocked {m3 m4}]
set cm_x [expr {[lindex [dict get $trunks trunks OUT] 1] + [dict get $::rules mim_metal_space]}]
set places {
    0 0
    1 0
    0 1
    1 1
}
set index 0
set columns 0
set rows 0
foreach {column row} $places {
    tiler::place $cm [expr {$cm_x + $column * [dict get $cm width]}] [expr {$row * [dict get $cm height]}] \
        cm_[incr index] {m3 OUT m4 O1}
    set columns [expr {max($columns, $column + 1)}]
    set rows    [expr {max($rows, $row + 1)}]
}
set cm_box [list $cm_x 0.0 [expr {$cm_x + $columns * [dict get $cm width]}] [expr {$rows * [dict get $cm height]}]]
tiler::plate_tie $trunks OUT m3 $cm_box 1.0
tiler::plate_tie $trunks O1  m4 $cm_box 2.0

# ports
tiler::port_riser $stage_array VDD
tiler::port_trunk $trunks OUT
tiler::port_riser $pair_array VSS
tiler::port_riser $pair_array INP
tiler::port_riser $pair_array INN
tiler::port_riser $pair_array TAIL
