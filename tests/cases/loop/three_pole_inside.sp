* three_pole_inside.sp  Three equal poles, phase just inside -180 deg at the crossing

* Three transconductor stages into 1 kOhm and C each give
* T = a0 / (1 + s / w)^3 as V(P3) for 1 V at IN.
.param a0 = 7.8
.param f1 = 1000
.param two_pi = 6.283185307179586

Vin   IN    0     dc 0 ac 1
G1    0     P1    IN    0     {a0 / 1k}
R1    P1    0     1k
C1    P1    0     {1 / (two_pi * 1k * f1)}
G2    0     P2    P1    0     1m
R2    P2    0     1k
C2    P2    0     {1 / (two_pi * 1k * f1)}
G3    0     P3    P2    0     1m
R3    P3    0     1k
C3    P3    0     {1 / (two_pi * 1k * f1)}

.control
set num_threads=1
ac dec 20 1m 100meg
let t = v(P3)
.include ../../../blocks/nvtctrl/benches/loop_margin.ctl
.endc
.end
