* window_point.sp  nvt_sense VGS at one fixed BN under the window bias

* The bias of window.sp, with its simulated law (declared = 0) or its
* declared law (declared = 1). BN is set by the parameter bn_point, which
* the window study's reduction reports for a VTREF.
.param bn_point   = 0
.param declared   = 0
.param vptat_room = 74.8m
.param r_length   = 20.31
.param mirror     = 2.5
.param tc1_res    = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
.param tc2_res    = 2.7e-6

Vdd    VDD 0   {vdd}
Vss    VSS 0   0
Vbn    BN  0   {bn_point}
Bsim   PS  0   V = {vptat_room} * (temper + 273.15) / 298.15
+              / (1 + {declared} * ({tc1_res} * (temper - 25) + {tc2_res} * (temper - 25) * (temper - 25)))
Vcs    PS  RS  0
Xrs    RS  0   0 sky130_fd_pr__res_xhigh_po_0p35 l={r_length}
Fsim   VDD VS  Vcs {mirror}
Xdut   VS  VSS BN VDD nvt_sense

.control
set num_threads=1
op
let bn_v = v(BN)
let vgs_mv = v(VS) * 1000
print bn_v
print vgs_mv
.endc
.end
