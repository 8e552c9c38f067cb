* bgr.sp  nvt_bgr output and the figures of its hand value

Vdd   VDD   0     {vdd}
Vss   VSS   0     0
Xdut  VDD   VTREF VSS nvt_bgr

* The resistances are read on replica strings whose ends follow the
* cell's own nodes through unit-gain VCVS, so every unit sees the drop it
* has in the cell. The xhigh_po model depends only on that drop (its body
* pin carries capacitance alone). R2 is read on A's string. Each device
* is five units (24.8 um) long, as in the cell.

* R1, 10 units from B to QB
Er1top R1T   0     xdut.b  0 1
Er1bot R1B   0     xdut.qb 0 1
Vr1    R1T   s1t   0
Xr1_1  s1t   s1_1  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr1_2  s1_1  R1B   VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8

* R2, 105 units from A to VSS
Er2top R2T   0     xdut.a  0 1
Vr2    R2T   s2t   0
Xr2_1  s2t   s2_1  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_2  s2_1  s2_2  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_3  s2_2  s2_3  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_4  s2_3  s2_4  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_5  s2_4  s2_5  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_6  s2_5  s2_6  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_7  s2_6  s2_7  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_8  s2_7  s2_8  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_9  s2_8  s2_9  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_10 s2_9  s2_10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_11 s2_10 s2_11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_12 s2_11 s2_12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_13 s2_12 s2_13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_14 s2_13 s2_14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_15 s2_14 s2_15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_16 s2_15 s2_16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_17 s2_16 s2_17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_18 s2_17 s2_18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_19 s2_18 s2_19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_20 s2_19 s2_20 VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr2_21 s2_20 VSS   VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8

* R3, 50 units from VTREF to VSS
Er3top R3T   0     VTREF   0 1
Vr3    R3T   s3t   0
Xr3_1  s3t   s3_1  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3_2  s3_1  s3_2  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3_3  s3_2  s3_3  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3_4  s3_3  s3_4  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3_5  s3_4  s3_5  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3_6  s3_5  s3_6  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3_7  s3_6  s3_7  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3_8  s3_7  s3_8  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3_9  s3_8  s3_9  VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8
Xr3_10 s3_9  VSS   VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.8

* thermal voltage at the run's temperature
But    UT    0     V = 8.617333e-5 * (temper + 273.15)
Rut    UT    0     1meg

.control
set num_threads=1
op

* The cell also has a zero-current solution. VTREF outside 576 mV
* +-25 % means the op found some other point, so nothing is printed.
let vtref_mv = v(VTREF) * 1000
if vtref_mv < 432 or vtref_mv > 720
  echo "bgr: VTREF of $&vtref_mv mV is far from its plan of 576 mV, the operating point is not the running one, no figure"
else
  let vbe_mv    = v(xdut.a) * 1000
  let ut_mv     = v(UT) * 1000
  let r1_kohm   = (v(R1T) - v(R1B)) / i(Vr1) / 1000
  let r2_kohm   = v(R2T) / i(Vr2) / 1000
  let r3_kohm   = v(R3T) / i(Vr3) / 1000
  let idd_ua    = -i(Vdd) * 1e6
  print vtref_mv vbe_mv ut_mv r1_kohm r2_kohm r3_kohm idd_ua

  * Terms that the hand value leaves out: the amplifier's offset, the
  * excess of V(A) - V(QB) over UT ln 8, and the current of the VTREF
  * sources over that of B's, whose drains sit at V(A) rather than VTREF.
  * B's R2 string is taken at the resistance of A's.
  let offset_mv    = (v(xdut.a) - v(xdut.b)) * 1000
  let dvbe_mv      = (v(xdut.a) - v(xdut.qb)) * 1000
  let mirror_ratio = (v(VTREF) / r3_kohm) / (v(xdut.b) / r2_kohm + (v(xdut.b) - v(xdut.qb)) / r1_kohm)
  print offset_mv dvbe_mv mirror_ratio
end
.endc
.end
