* ------------------------------------------------------------------
* nvt_vref.spice  VTREF divider of VDD, xhigh_po units
* ------------------------------------------------------------------

* T = 17 units from VDD to VTREF, B = 16 from VTREF to VSS
.subckt nvt_vref VDD VTREF VSS
XR1 VDD t1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR2 t1 t2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR3 t2 t3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR4 t3 t4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR5 t4 t5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR6 t5 t6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR7 t6 t7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR8 t7 t8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR9 t8 t9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR10 t9 t10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR11 t10 t11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR12 t11 t12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR13 t12 t13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR14 t13 t14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR15 t14 t15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR16 t15 t16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR17 t16 VTREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR18 VTREF b1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR19 b1 b2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR20 b2 b3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR21 b3 b4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR22 b4 b5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR23 b5 b6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR24 b6 b7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR25 b7 b8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR26 b8 b9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR27 b9 b10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR28 b10 b11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR29 b11 b12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR30 b12 b13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR31 b13 b14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR32 b14 b15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR33 b15 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
.ends
