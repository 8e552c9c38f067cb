* spread_point.sp  Both loop states of nvtctrl at one corner, second check of spread.tcl

* Two instances, one per loop state, where spread.tcl alters one. The
* uncompensated instance leaves BNDRV open and ties BN to VSS.
Vdd   VDD   0     {vdd}
Vss   VSS   0     0
Xloop VDD   VSS   BNDRV BN VS VTREF nvtctrl
Vjoin BN    BNDRV 0
Cwell BN    VSS   10p
Xopen VDD   VSS   OPEN_DRV VSS OPEN_VS OPEN_VTREF nvtctrl

.option reltol=1e-6

* the bandgap reference's nodes near their values at -40 C, as in
* spread.cir
.nodeset v(VTREF)=0.586 v(xloop.xvref.a)=0.758 v(xloop.xvref.b)=0.758 v(xloop.xvref.qb)=0.716
+ v(xloop.xvref.pg)={vdd - 0.66} v(xloop.xvref.d)={vdd - 0.66}
+ v(OPEN_VTREF)=0.586 v(xopen.xvref.a)=0.758 v(xopen.xvref.b)=0.758 v(xopen.xvref.qb)=0.716
+ v(xopen.xvref.pg)={vdd - 0.66} v(xopen.xvref.d)={vdd - 0.66}

.control
set num_threads=1

op
let vs_loop_mv = v(VS) * 1000
let vs_open_mv = v(OPEN_VS) * 1000
let bn_v       = v(BN)
print vs_loop_mv vs_open_mv bn_v

dc temp -40 80 5
let loop_spread_mv = (vecmax(v(VS)) - vecmin(v(VS))) * 1000
let open_spread_mv = (vecmax(v(OPEN_VS)) - vecmin(v(OPEN_VS))) * 1000
print loop_spread_mv open_spread_mv
.endc
.end
