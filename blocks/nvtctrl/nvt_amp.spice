* ------------------------------------------------------------------
* nvt_amp.spice  Two-stage Miller amplifier of the body loop
* ------------------------------------------------------------------

.subckt nvt_amp VDD VSS INP INN TAIL OUT

* first stage
Xamp_in_1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.4 as=11.4 pd=80.57 ps=80.57
Xamp_in_2 O1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.4 as=11.4 pd=80.57 ps=80.57
Xamp_mirror_1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xamp_mirror_2 O1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57

* second stage
Xamp_cs_1 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xamp_cs_2 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xamp_cs_3 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xamp_cs_4 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xamp_cs_5 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xamp_cs_6 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xamp_cs_7 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xamp_cs_8 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xamp_cs_9 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xamp_cs_10 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xamp_cs_11 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57
Xamp_cs_12 OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.28 as=2.28 pd=16.57 ps=16.57

* Miller capacitor
Xcm_1 O1 OUT nvt_cm
Xcm_2 O1 OUT nvt_cm
Xcm_3 O1 OUT nvt_cm
Xcm_4 O1 OUT nvt_cm
.ends
