# ------------------------------------------------------------------
# nvt_vref.tcl  VTREF divider of VDD, xhigh_po units in one row
# ------------------------------------------------------------------

# units from VTREF to VSS and from VDD to VTREF
set B 18
set T 20

set unit_length 4.96

# B split over both ends, so both groups share the row's centre
if {$B % 2} {
    error "nvt_vref: B = $B must be even to split over both ends"
}
set half [lrepeat [expr {$B / 2}] B]
set pattern [list D {*}$half {*}[lrepeat $T T] {*}$half D]

set unit [leaf::xhigh_po_unit nvt_vref_unit $unit_length]
set leaves [dict create B $unit T $unit D $unit]

tiler::begin nvt_vref
set core [tiler::string_row $pattern $leaves {B {VSS VTREF} T {VDD VTREF}} VSS]

# substrate ring, the body of every unit
set substrate [tiler::ring nvt_vref_sub ptap $core 1.00]
tiler::tie $core $substrate VSS

# ports
tiler::port_riser $core VDD
tiler::port_riser $core VTREF
tiler::port_riser $core VSS
