* sense.sp  nvt_sense VGS at the sense bias and its body-effect slope

Vdd   VDD 0   {vdd}
Vss   VSS 0   0
Ibias VDD VS  1.25u
Vbn   BN  0   0
Xdut  VS  VSS BN VDD nvt_sense

.control
op
let vgs_zero = v(VS)
alter Vbn dc = 0.4
op
let vgs_forward = v(VS)
let vgs_mv = op1.vgs_zero * 1000
let vgs_fwd_mv = vgs_forward * 1000
let body_slope = (op1.vgs_zero - vgs_forward) / 0.4
print vgs_mv
print vgs_fwd_mv
print body_slope
.endc
.end
