* ------------------------------------------------------------------
* nvtctrl.spice  Threshold-compensation body-bias generator
* ------------------------------------------------------------------

.subckt nvtctrl VDD VSS BNDRV BN VS VTREF
Xptat  VDD VSS VS TAIL BNDRV nvt_ptat
Xsense VS VSS BN VDD nvt_sense
Xvref  VDD VTREF VSS nvt_bgr
Xamp   VDD VSS VS VTREF TAIL BNDRV nvt_amp
.ends
