* balance.sp  BN that holds the sense VGS at VTREF, with an ideal loop

* The window bench's two bias laws, each on a sense cell whose body is
* driven by a high-gain ideal amplifier comparing VS with the divider's
* VTREF.
.param vptat_room = 74.8m
.param r_length   = 20.31
.param mirror     = 2.5
.param tc1_res    = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
.param tc2_res    = 2.7e-6

Vdd    VDD   0   {vdd}
Vss    VSS   0   0
Xvref  VDD   VTREF VSS nvt_vref

* simulated law
Bsim   PS  0   V = {vptat_room} * (temper + 273.15) / 298.15
Vcs    PS  RS  0
Xrs    RS  0   0 sky130_fd_pr__res_xhigh_po_0p35 l={r_length}
Fsim   VDD VS1 Vcs {mirror}
Esim   DS  0   VS1 VTREF 1e4
Vbs    DS  BS  0
Xsim   VS1 VSS BS VDD nvt_sense

* declared law
Bdecl  PD  0   V = {vptat_room} * (temper + 273.15) / 298.15
+              / (1 + {tc1_res} * (temper - 25) + {tc2_res} * (temper - 25) * (temper - 25))
Vcd    PD  RD  0
Xrd    RD  0   0 sky130_fd_pr__res_xhigh_po_0p35 l={r_length}
Fdecl  VDD VS2 Vcd {mirror}
Edecl  DD  0   VS2 VTREF 1e4
Vbd    DD  BD  0
Xdecl  VS2 VSS BD VDD nvt_sense

.control
set num_threads=1
op
let vtref_mv = v(VTREF) * 1000
let bn_v = v(BS)
let body_na = i(Vbs) * 1e9
let error_mv = (v(VS1) - v(VTREF)) * 1000
let bn_declared_v = v(BD)
let body_declared_na = i(Vbd) * 1e9
print vtref_mv
print bn_v
print body_na
print error_mv
print bn_declared_v
print body_declared_na
.endc
.end
