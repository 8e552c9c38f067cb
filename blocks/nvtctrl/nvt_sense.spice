* ------------------------------------------------------------------
* nvt_sense.spice  Sense NMOS, four units in the isolated p-well
* ------------------------------------------------------------------

.subckt nvt_sense VS VSS BN VDD
XM1 VS VS VSS BN sky130_fd_pr__nfet_01v8 w=1 l=4
XM2 VS VS VSS BN sky130_fd_pr__nfet_01v8 w=1 l=4
XM3 VS VS VSS BN sky130_fd_pr__nfet_01v8 w=1 l=4
XM4 VS VS VSS BN sky130_fd_pr__nfet_01v8 w=1 l=4
.ends
