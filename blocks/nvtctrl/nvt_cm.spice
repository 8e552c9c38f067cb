* ------------------------------------------------------------------
* nvt_cm.spice  Miller capacitor, four MiM units of 0.25 pF
* ------------------------------------------------------------------

.subckt nvt_cm CT CB
XC1 CT CB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2 CT CB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC3 CT CB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4 CT CB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends
