* window.sp  nvt_sense VGS and body current against BN under a PTAT-like bias

* Bias: a voltage proportional to absolute temperature across a kit
* xhigh_po resistor, its current copied 2.5 times into VS (0.5 uA of core
* current at tt, 25 C). ngspice leaves the kit resistor flat over
* temperature, because it skips tc1 and tc2 on a resistor whose value is an
* expression, so a second copy of the cell is biased with the model's own
* declared coefficients applied to the driving voltage.
.param vptat_room = 74.8m
.param r_length   = 20.31
.param mirror     = 2.5
.param tc1_res    = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
.param tc2_res    = 2.7e-6

Vdd    VDD 0   {vdd}
Vss    VSS 0   0
Vbn    BN  0   0

* simulated law
Bsim   PS  0   V = {vptat_room} * (temper + 273.15) / 298.15
Vcs    PS  RS  0
Xrs    RS  0   0 sky130_fd_pr__res_xhigh_po_0p35 l={r_length}
Fsim   VDD IS  Vcs {mirror}
Vis    IS  VSS1 0
Vbs    BN  BS  0
Xsim   VSS1 VSS BS VDD nvt_sense

* declared law
Bdecl  PD  0   V = {vptat_room} * (temper + 273.15) / 298.15
+              / (1 + {tc1_res} * (temper - 25) + {tc2_res} * (temper - 25) * (temper - 25))
Vcd    PD  RD  0
Xrd    RD  0   0 sky130_fd_pr__res_xhigh_po_0p35 l={r_length}
Fdecl  VDD ID  Vcd {mirror}
Vid    ID  VSS2 0
Vbd    BN  BD  0
Xdecl  VSS2 VSS BD VDD nvt_sense

.control
set num_threads=1
op
let ibias_simulated_ua = i(Vis) * 1e6
let ibias_declared_ua = i(Vid) * 1e6
print ibias_simulated_ua
print ibias_declared_ua
echo "columns law bn_v vgs_mv body_na"
dc Vbn 0 0.6 0.005
let vgs_simulated = v(VSS1) * 1000
let body_simulated = i(Vbs) * 1e9
let vgs_declared = v(VSS2) * 1000
let body_declared = i(Vbd) * 1e9
let point = 0
while point < length(v(BN))
  let bias = v(BN)[point]
  let vgs = vgs_simulated[point]
  let body = body_simulated[point]
  echo "row simulated $&bias $&vgs $&body"
  let vgs = vgs_declared[point]
  let body = body_declared[point]
  echo "row declared $&bias $&vgs $&body"
  let point = point + 1
end
echo "window: end of deck"
.endc
.end
