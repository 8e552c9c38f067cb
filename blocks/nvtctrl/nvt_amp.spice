* ------------------------------------------------------------------
* nvt_amp.spice  Two-stage Miller amplifier of the body loop
* ------------------------------------------------------------------

.subckt nvt_amp VDD VSS INP INN TAIL OUT

* first stage
Xamp_in_1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xamp_in_2 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xamp_in_3 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xamp_in_4 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xamp_in_5 O1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xamp_in_6 O1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xamp_in_7 O1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xamp_in_8 O1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xamp_mirror_1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_mirror_2 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_mirror_3 O1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_mirror_4 O1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57

* second stage
Xamp_cs_1 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_2 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_3 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_4 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_5 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_6 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_7 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_8 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_9 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_10 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_11 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_12 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_13 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_14 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_15 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_16 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_17 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_18 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_19 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_20 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_21 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_22 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_23 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
Xamp_cs_24 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.14 as=1.14 pd=8.57 ps=8.57

* Miller capacitor
Xcm_1 O1 OUT nvt_cm
Xcm_2 O1 OUT nvt_cm
Xcm_3 O1 OUT nvt_cm
Xcm_4 O1 OUT nvt_cm
.ends
