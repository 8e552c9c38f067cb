* ------------------------------------------------------------------
* amp.spice  Sizing case cell on rows a_b and a_b_c
* ------------------------------------------------------------------

.subckt amp VDD VSS A B
Xa_b_c_1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.57 as=0.57 pd=4.57 ps=4.57
Xa_b_2 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
.ends
