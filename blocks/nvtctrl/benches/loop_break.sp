* loop_break.sp  Body loop broken by a large inductor, second check of loop.sp

* The inductor keeps the operating point of the closed loop and opens it
* at AC. The test voltage drives BN through a large capacitor, and a
* second 10 pF on BNDRV gives the amplifier the load that the probe of
* loop.sp leaves on it. The sense well's own capacitance is not copied.
Vdd   VDD   0     dc {vdd} pwl(0 0 10u {vdd})
Vss   VSS   0     0
Xdut  VDD   VSS   BNDRV BN VS VTREF nvtctrl
Lbrk  BN    BNDRV 1e9
Rjoin BN    BNDRV 1e15
Cinj  BN    INJ   1
Vinj  INJ   0     dc 0 ac 1
Cwell BN    VSS   10p
Cload BNDRV VSS   10p

* No current can build up in the inductor during the supply ramp, and
* the 1 F capacitor would hold BN, so the ramp runs with the loop joined
* by Rjoin and with Cinj at 1 fF. The reset in loop_settle.cir restores
* both before the operating point.
.control
set num_threads=1
alter Rjoin 1m
alter Cinj 1f
.endc

* operating point where the supply ramp settles
.include loop_settle.cir

.control
let vs_v = v(VS)
let bn_v = v(BN)
print vs_v bn_v

ac dec 20 1m 100meg
let t = -v(bndrv) / v(bn)
.include loop_margin.ctl
.endc
.end
