* ------------------------------------------------------------------
* nvt_vref.spice  VTREF divider of VDD, xhigh_po units
* ------------------------------------------------------------------

* T = 20 units from VDD to VTREF, B = 18 from VTREF to VSS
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
XR17 t16 t17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR18 t17 t18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR19 t18 t19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR20 t19 VTREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR21 VTREF b1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR22 b1 b2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR23 b2 b3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR24 b3 b4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR25 b4 b5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR26 b5 b6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR27 b6 b7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR28 b7 b8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR29 b8 b9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR30 b9 b10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR31 b10 b11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR32 b11 b12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR33 b12 b13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR34 b13 b14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR35 b14 b15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR36 b15 b16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR37 b16 b17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR38 b17 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
.ends
