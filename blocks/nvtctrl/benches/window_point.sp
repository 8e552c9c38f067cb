* window_point.sp  nvt_sense VGS at one fixed BN under the window bias

* The bias of ptat_bias.cir, simulated law (declared = 0) or declared law
* (declared = 1). BN is set by the parameter bn_point, which the window
* study's reduction reports for a VTREF.
.include blocks/nvtctrl/benches/ptat_bias.cir
.param bn_point = 0
.param declared = 0

Vdd    VDD 0   {vdd}
Vss    VSS 0   0
Vbn    BN  0   {bn_point}
Xbias  VDD VS  ptat_bias declared={declared}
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
