* loop.sp  Body loop of nvtctrl: Tian probe margin, supply and offset

* The probe breaks the loop between the amplifier output BNDRV and the
* well strap BN. Run 1 injects a voltage in series, run 2 a current into
* BNDRV, and the return ratio T follows from both (Middlebrook's double
* injection, with T > 0 for negative feedback).
Vdd   VDD   0     dc {vdd} pwl(0 0 10u {vdd})
Vss   VSS   0     0
Xdut  VDD   VSS   BNDRV BN VS VTREF nvtctrl
Vi    BN    BNDRV dc 0 ac 1
Ii    0     BNDRV dc 0 ac 0
Cwell BN    VSS   10p

* thermal voltage at the run's temperature, for the tail's headroom
But   UT    0     V = 8.617333e-5 * (temper + 273.15)
Rut   UT    0     1meg

* operating point where the supply ramp settles
.include loop_settle.cir

.control
let idd_ua         = -i(Vdd) * 1e6
let vos_mv         = (v(VS) - v(VTREF)) * 1000
let vtref_mv       = v(VTREF) * 1000
let vs_v           = v(VS)
let bn_v           = v(BN)
let tail_mv        = v(xdut.tail) * 1000
let tail_margin_mv = tail_mv - 4000 * v(UT) - 20
let body_na        = -i(Vi) * 1e9
print idd_ua vos_mv vtref_mv vs_v bn_v tail_mv tail_margin_mv body_na

ac dec 20 1m 100meg
alter Vi acmag=0
alter Ii acmag=1
ac dec 20 1m 100meg
let tv = -ac1.v(bndrv) / ac1.v(bn)
let ip = -ac2.i(vi)
let ti = (1 - ip) / ip
let t  = (tv * ti - 1) / (tv + ti + 2)
.include loop_margin.ctl
.endc
.end
