* ------------------------------------------------------------------
* plain.spice  Mirror without resistors
* ------------------------------------------------------------------

.subckt plain IN OUT VSS
Xin IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xout OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
.ends
