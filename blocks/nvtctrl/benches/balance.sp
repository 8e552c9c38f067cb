* balance.sp  BN that holds the sense VGS at VTREF, with an ideal loop

* The two laws of ptat_bias.cir, each on a sense cell whose body is driven
* by a high-gain ideal amplifier comparing VS with the divider's VTREF.
.include blocks/nvtctrl/benches/ptat_bias.cir

Vdd    VDD   0     {vdd}
Vss    VSS   0     0
Xvref  VDD   VTREF VSS nvt_vref

* simulated law
Xbs    VDD   VS1   ptat_bias declared=0
Esim   DS    0     VS1 VTREF 1e4
Vbs    DS    BS    0
Xsim   VS1   VSS   BS VDD nvt_sense

* declared law
Xbd    VDD   VS2   ptat_bias declared=1
Edecl  DD    0     VS2 VTREF 1e4
Vbd    DD    BD    0
Xdecl  VS2   VSS   BD VDD nvt_sense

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
