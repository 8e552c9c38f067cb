# ------------------------------------------------------------------
# nvt_sense.tcl  Sense NMOS floorplan in the isolated p-well
# ------------------------------------------------------------------

# unit and pattern; every dummy in the well has all its terminals on BN,
# so that none of its junctions is forward biased
set unit [leaf::nfet_unit nvt_sense_unit 1.0 4.0 1 nfet tied]
set pattern {
    D A A D
    D A A D
}
set tokens [dict create \
    A [list $unit {S VSS D VS G VS B BN}] \
    D [list $unit {S BN  D BN G BN B BN}]]

tiler::begin nvt_sense
set core [tiler::array $pattern $tokens {A}]

# well strap, isolation ring and substrate ring
set strap     [tiler::ring nvt_sense_strap ptap  $core  0.30]
set isolation [tiler::ring nvt_sense_iso   nwell $strap 0.30]
tiler::dnwell $isolation
set substrate [tiler::ring nvt_sense_sub   ptap  $isolation 1.00]
tiler::tie $core $substrate VSS
tiler::tie $core $strap BN

# ports
tiler::port_riser $core VS
tiler::port_riser $core VSS
tiler::port_ring $strap     BN
tiler::port_ring $isolation VDD
