* ------------------------------------------------------------------
* nvt_sense.spice  Sense NMOS, four units in the isolated p-well
* ------------------------------------------------------------------

* Junctions as drawn: each unit's source and drain end 0.285 um past the
* gate, with the end dummies on diffusion islands of their own.
.subckt nvt_sense VS VSS BN VDD
Xsense_1 VS VS VSS BN sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xsense_2 VS VS VSS BN sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xsense_3 VS VS VSS BN sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xsense_4 VS VS VSS BN sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
.ends
