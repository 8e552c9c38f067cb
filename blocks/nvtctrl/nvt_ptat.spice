* ------------------------------------------------------------------
* nvt_ptat.spice  PTAT current reference, start-up and output mirrors
* ------------------------------------------------------------------

.subckt nvt_ptat VDD VSS ISENSE ITAIL ISTAGE

* core
Xptat_n1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xptat_n2_1 PG NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xptat_n2_2 PG NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xptat_n2_3 PG NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xptat_n2_4 PG NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xptat_n2_5 PG NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xptat_n2_6 PG NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xptat_n2_7 PG NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xptat_n2_8 PG NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
XR1 NR r1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR2 r1 r2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR3 r2 r3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
XR4 r3 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
Xptat_p_1 NG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xptat_p_2 NG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xptat_p_3 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xptat_p_4 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57

* start-up
Xstart_pull SU NG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
Xstart_sense SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xstart_kick PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.285 as=0.285 pd=2.57 ps=2.57

* outputs
Xout_sense_1 ISENSE PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xout_sense_2 ISENSE PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xout_sense_3 ISENSE PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xout_sense_4 ISENSE PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xout_sense_5 ISENSE PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xout_tail ITAIL NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xout_stage_1 ISTAGE NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xout_stage_2 ISTAGE NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xout_stage_3 ISTAGE NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xout_stage_4 ISTAGE NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xout_stage_5 ISTAGE NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xout_stage_6 ISTAGE NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.28 as=2.28 pd=16.57 ps=16.57
.ends
