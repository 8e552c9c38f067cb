* window_point.sp  nvt_sense VGS at one fixed BN under the window bias

* The same bias as window.sp (simulated law); BN is set by the parameter
* bn_point, which the window study's reduction reports for a VTREF.
.param bn_point   = 0
.param vptat_room = 74.8m
.param r_length   = 20.31
.param mirror     = 2.5

Vdd    VDD 0   {vdd}
Vss    VSS 0   0
Vbn    BN  0   {bn_point}
Bsim   PS  0   V = {vptat_room} * (temper + 273.15) / 298.15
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
