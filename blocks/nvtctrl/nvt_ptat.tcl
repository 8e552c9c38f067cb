# ------------------------------------------------------------------
# nvt_ptat.tcl  PTAT reference floorplan, parts stacked upward
# ------------------------------------------------------------------

# units
set resistor [leaf::xhigh_po_unit nvt_ptat_res 4.96]
set core     [leaf::nfet_unit nvt_ptat_core 8.0 2.0 1 nfet tapped]
set mirror   [leaf::pfet_unit nvt_ptat_mirror 1.0 4.0 1 pfet_lvt]
set pull     [leaf::pfet_unit nvt_ptat_pull 0.42 4.0 1 pfet]
set kick     [leaf::nfet_unit nvt_ptat_kick 1.0 1.0 1 nfet tied]

# gaps in um: ring to its part, one part's outer edge to the next
# part's ring or well, and n-well to n-well
set ring_gap   0.50
set clearance  1.00
set well_space 1.50

# what a ring or an n-well reaches below its part's origin
set ring_below [expr {$ring_gap + [dict get $::rules tap_ring_width]}]
set mirror_below [expr {-[lindex [dict get $mirror nwell] 1]}]
set pull_below   [expr {-[lindex [dict get $pull nwell] 1]}]

tiler::begin nvt_ptat
set parts {}

# R: four xhigh_po units in series from NR to VSS, dummies on VSS
set string [tiler::string_row {D R R R R D} [dict create R $resistor D $resistor] \
                {R {NR VSS}} VSS [list 0 $ring_below]]
set string_ring [tiler::tap_ring nvt_ptat_res_sub $string $ring_gap VSS]
lappend parts $string $string_ring

# N1 (A) inside the eight N2 units (B), with the six second-stage sinks
# (S) on the same centroid, the tail sink (T) and dummies at the ends
set pattern {
    D S B B B S D
    T S B A B S D
    D S B B B S D
}
set tokens [dict create \
    A [list $core {S VSS D NG     G NG  B VSS}] \
    B [list $core {S NR  D PG     G NG  B VSS}] \
    S [list $core {S VSS D ISTAGE G NG  B VSS}] \
    T [list $core {S VSS D ITAIL  G NG  B VSS}] \
    D [list $core {S VSS D VSS    G VSS B VSS}]]
set core_array [tiler::array $pattern $tokens {A B S} [list 0 [expr {[dict get $string_ring y2] + $clearance + $ring_below}]]]
set core_ring [tiler::tap_ring nvt_ptat_core_sub $core_array $ring_gap VSS]
lappend parts $core_array $core_ring

# PMOS mirror: NG side (P) and diode (Q) about the five sense outputs (O)
set pattern {
    O P O
    Q O Q
    O P O
}
set tokens [dict create \
    P [list $mirror {S VDD D NG     G PG B VDD}] \
    Q [list $mirror {S VDD D PG     G PG B VDD}] \
    O [list $mirror {S VDD D ISENSE G PG B VDD}]]
set mirror_array [tiler::array $pattern $tokens {P Q O} \
                      [list 0 [expr {[dict get $core_ring y2] + $clearance + $mirror_below}]]]
lappend parts $mirror_array

# start-up: pull-up in an n-well of its own, then the sense and kick
# devices, the whole branch above the core
set pull_array [tiler::array {P} [dict create P [list $pull {S VDD D SU G NG B VDD}]] {} \
                    [list 0 [expr {[lindex [dict get $mirror_array well_box] 3] + $well_space + $pull_below}]]]
set tokens [dict create \
    N [list $kick {S VSS D SU G NG B VSS}] \
    K [list $kick {S VSS D PG G SU B VSS}]]
set kick_array [tiler::array {N K} $tokens {} \
                    [list 0 [expr {[lindex [dict get $pull_array well_box] 3] + $clearance + $ring_below}]]]
set kick_ring [tiler::tap_ring nvt_ptat_kick_sub $kick_array $ring_gap VSS]
lappend parts $pull_array $kick_array $kick_ring

# trunks and ports
set trunks [tiler::trunks $parts {VSS VDD}]
tiler::port_trunk $trunks VDD
tiler::port_trunk $trunks VSS
tiler::port_riser $mirror_array ISENSE
tiler::port_riser $core_array ITAIL
tiler::port_riser $core_array ISTAGE
