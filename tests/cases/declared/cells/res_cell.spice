* ------------------------------------------------------------------
* res_cell.spice  Divider of xhigh_po units, one over two lines
* ------------------------------------------------------------------

* the units are sky130_fd_pr__res_xhigh_po_0p35 of 4.96 um
.subckt res_cell TOP MID VSS
XR1 TOP t1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR2 t1 MID VSS
+ sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR3 MID VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=4.96
.ends
