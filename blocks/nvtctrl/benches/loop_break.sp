* loop_break.sp  Body loop broken by a large inductor, second check of loop.sp

* The inductor keeps the operating point of the closed loop and opens it
* at AC. The test voltage drives BN through a large capacitor, and a
* second 10 pF on BNDRV gives the amplifier the load that the probe of
* loop.sp leaves on it. The sense well's own capacitance is not copied.
Vdd   VDD   0     {vdd}
Vss   VSS   0     0
Xdut  VDD   VSS   BNDRV BN VS VTREF nvtctrl
Lbrk  BN    BNDRV 1e9
Cinj  BN    INJ   1
Vinj  INJ   0     dc 0 ac 1
Cwell BN    VSS   10p
Cload BNDRV VSS   10p

.control
set num_threads=1
op
ac dec 20 1m 100meg
let t   = -v(bndrv) / v(bn)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let loop_gain_db = tdb[0]
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_at_ugf find tph at=ugf_hz
let pm_deg = 180 + phase_at_ugf
print loop_gain_db pm_deg
.endc
.end
