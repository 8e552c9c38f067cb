* ------------------------------------------------------------------
* res_top.spice  Study top with its own xhigh_po unit
* ------------------------------------------------------------------

.subckt res_top TOP MID VSS
Xcell TOP MID VSS res_cell
XRload MID VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends
