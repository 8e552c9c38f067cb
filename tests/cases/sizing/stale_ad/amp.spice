* ------------------------------------------------------------------
* amp.spice  Sizing case cell, a drain area off the drawn unit
* ------------------------------------------------------------------

.subckt amp VDD VSS INP INN TAIL OUT
Xpair_1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4
+ ad=1.14 as=1.14 pd=8.57 ps=8.57
Xpair_2 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.142 as=1.14 pd=8.57 ps=8.57
Xload D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.57 as=0.57 pd=4.57 ps=4.57
XR1 TAIL VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
.ends
