* window.sp  nvt_sense VGS and body current against BN under a PTAT-like bias

* The cell under the two laws of ptat_bias.cir: the kit resistor as ngspice
* simulates it, and with the model's declared temperature coefficient.
.include blocks/nvtctrl/benches/ptat_bias.cir

Vdd    VDD  0    {vdd}
Vss    VSS  0    0
Vbn    BN   0    0

* simulated law
Xbs    VDD  IS   ptat_bias declared=0
Vis    IS   VSS1 0
Vbs    BN   BS   0
Xsim   VSS1 VSS  BS VDD nvt_sense

* declared law
Xbd    VDD  ID   ptat_bias declared=1
Vid    ID   VSS2 0
Vbd    BN   BD   0
Xdecl  VSS2 VSS  BD VDD nvt_sense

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
