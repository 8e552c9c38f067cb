# ------------------------------------------------------------------
# nvt_sense.tcl  Sense NMOS floorplan in the isolated p-well
# ------------------------------------------------------------------

# unit and pattern
set unit [leaf::nfet_unit nvt_sense_unit 1.0 4.0 1]
set pattern {
    D A A D
    D A A D
}
set tokens [dict create \
    A [list $unit {S VSS D VS  G VS}] \
    D [list $unit {S VSS D VSS G VSS}]]

tiler::begin nvt_sense
set core [tiler::array $pattern $tokens {A}]

# well strap, isolation ring and substrate ring
set strap     [tiler::ring nvt_sense_strap ptap  $core  0.30]
set isolation [tiler::ring nvt_sense_iso   nwell $strap 0.30]
tiler::dnwell $isolation
set substrate [tiler::ring nvt_sense_sub   ptap  $isolation 1.00]
tiler::tie $core $substrate VSS

# ports
tiler::port_riser $core VS
tiler::port_riser $core VSS
tiler::port_ring $strap     BN
tiler::port_ring $isolation VDD
