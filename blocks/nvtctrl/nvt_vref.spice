* ------------------------------------------------------------------
* nvt_vref.spice  VTREF divider of VDD, xhigh_po units
* ------------------------------------------------------------------

* T = 29 units from VDD to VTREF, B = 28 from VTREF to VSS
.subckt nvt_vref VDD VTREF VSS
XR1 VDD t1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR2 t1 t2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR3 t2 t3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR4 t3 t4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR5 t4 t5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR6 t5 t6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR7 t6 t7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR8 t7 t8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR9 t8 t9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR10 t9 t10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR11 t10 t11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR12 t11 t12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR13 t12 t13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR14 t13 t14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR15 t14 t15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR16 t15 t16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR17 t16 t17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR18 t17 t18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR19 t18 t19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR20 t19 t20 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR21 t20 t21 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR22 t21 t22 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR23 t22 t23 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR24 t23 t24 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR25 t24 t25 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR26 t25 t26 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR27 t26 t27 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR28 t27 t28 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR29 t28 VTREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR30 VTREF b1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR31 b1 b2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR32 b2 b3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR33 b3 b4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR34 b4 b5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR35 b5 b6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR36 b6 b7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR37 b7 b8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR38 b8 b9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR39 b9 b10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR40 b10 b11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR41 b11 b12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR42 b12 b13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR43 b13 b14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR44 b14 b15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR45 b15 b16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR46 b16 b17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR47 b17 b18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR48 b18 b19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR49 b19 b20 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR50 b20 b21 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR51 b21 b22 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR52 b22 b23 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR53 b23 b24 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR54 b24 b25 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR55 b25 b26 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR56 b26 b27 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
XR57 b27 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.88
.ends
