* ------------------------------------------------------------------
* nvt_bgr.spice  Sub-1 V current-mode bandgap reference for VTREF
* ------------------------------------------------------------------

.subckt nvt_bgr VDD VTREF VSS

* core: Q1 alone on A, Q2 eight units behind R1 on B
Xq1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_1 VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_2 VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_3 VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_4 VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_5 VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_6 VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_7 VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_8 VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 (10 units), R2 on A and on B (105 units each), R3 (50 units), as
* devices of five units' length (24.8 um) each. The kit's xhigh_po body is
* a behavioural resistor that dominates a transient's run time, and the
* long device holds the same body and its mismatch area with fewer heads.
Xr1__1 B r1_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr1__2 r1_1 QB VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__1 A r2a_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__2 r2a_1 r2a_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__3 r2a_2 r2a_3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__4 r2a_3 r2a_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__5 r2a_4 r2a_5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__6 r2a_5 r2a_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__7 r2a_6 r2a_7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__8 r2a_7 r2a_8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__9 r2a_8 r2a_9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__10 r2a_9 r2a_10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__11 r2a_10 r2a_11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__12 r2a_11 r2a_12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__13 r2a_12 r2a_13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__14 r2a_13 r2a_14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__15 r2a_14 r2a_15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__16 r2a_15 r2a_16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__17 r2a_16 r2a_17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__18 r2a_17 r2a_18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__19 r2a_18 r2a_19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__20 r2a_19 r2a_20 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2a__21 r2a_20 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__1 B r2b_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__2 r2b_1 r2b_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__3 r2b_2 r2b_3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__4 r2b_3 r2b_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__5 r2b_4 r2b_5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__6 r2b_5 r2b_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__7 r2b_6 r2b_7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__8 r2b_7 r2b_8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__9 r2b_8 r2b_9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__10 r2b_9 r2b_10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__11 r2b_10 r2b_11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__12 r2b_11 r2b_12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__13 r2b_12 r2b_13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__14 r2b_13 r2b_14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__15 r2b_14 r2b_15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__16 r2b_15 r2b_16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__17 r2b_16 r2b_17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__18 r2b_17 r2b_18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__19 r2b_18 r2b_19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__20 r2b_19 r2b_20 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2b__21 r2b_20 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3__1 VTREF r3_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3__2 r3_1 r3_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3__3 r3_2 r3_3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3__4 r3_3 r3_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3__5 r3_4 r3_5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3__6 r3_5 r3_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3__7 r3_6 r3_7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3__8 r3_7 r3_8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3__9 r3_8 r3_9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3__10 r3_9 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8

* PMOS sources: four units each to A, B and VTREF, one to the bias
Xbgr_p_1 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_p_2 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_p_3 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_p_4 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_p_5 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_p_6 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_p_7 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_p_8 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_p_9 VTREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_p_10 VTREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_p_11 VTREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_p_12 VTREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_p_13 NB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57

* amplifier: B on the mirror's diode side, A on the output side
Xbgr_in_1 D B TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_2 D B TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_3 D B TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_4 D B TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_5 D B TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_6 D B TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_7 D B TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_8 D B TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_9 PG A TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_10 PG A TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_11 PG A TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_12 PG A TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_13 PG A TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_14 PG A TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_15 PG A TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_in_16 PG A TL VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
Xbgr_load_1 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_load_2 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_load_3 PG D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_load_4 PG D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.56 as=4.56 pd=32.57 ps=32.57
Xbgr_bias NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xbgr_tail_1 TL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xbgr_tail_2 TL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xbgr_tail_3 TL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xbgr_tail_4 TL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57

* start-up from the zero-current state: while VTREF is low, SU is high
* and the kick pulls the sources' gate PG down
Xbgr_pull SU VTREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
Xbgr_sense SU VTREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
Xbgr_kick PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.285 as=0.285 pd=2.57 ps=2.57

* start-up out of the low-current state. While both PNPs carry almost
* nothing, A = I R2 and VTREF = I R3, so VTREF / A = R3 / R2 = 0.476 at
* any current, and the amplifier sees only the mismatch of A and B. A
* comparator holds VTREF against the tap r2a_8 of A's R2 string, 13/21
* of A: while VTREF is below the tap, its output HK is high and the hold
* device pulls PG down. VTREF passes the tap once Q1 carries about a
* quarter of its branch's current. The comparator's tail is a PMOS unit
* on PG, so it runs on a copy of the core's current and needs no bias of
* its own; at the running point VTREF lies above the tap and HK at VSS.
Xbgr_cmp_tail CS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xbgr_cmp_in_1 HD r2a_8 CS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xbgr_cmp_in_2 HK VTREF CS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.285 as=0.285 pd=2.57 ps=2.57
Xbgr_cmp_load_1 HD HD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
Xbgr_cmp_load_2 HK HD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
Xbgr_hold PG HK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* compensation
Xcm_1 PG A nvt_cm
Xcm_2 PG A nvt_cm
.ends
