* ------------------------------------------------------------------
* nvtctrl_divider.spice  Generator with the VTREF divider of VDD
* ------------------------------------------------------------------

.subckt nvtctrl VDD VSS BNDRV BN VS VTREF
Xptat  VDD VSS VS TAIL BNDRV nvt_ptat
Xsense VS VSS BN VDD nvt_sense
Xvref  VDD VTREF VSS nvt_vref
Xamp   VDD VSS VS VTREF TAIL BNDRV nvt_amp
.ends
