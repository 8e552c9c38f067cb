* garbled_zero_hz.sp  The 45 deg two-pole loop swept from 0 Hz

* A transconductor into 1 kOhm and C1, and a buffer into 1 kOhm and C2,
* give T = a0 / ((1 + s / w1) (1 + s / w2)) as V(P2) for 1 V at IN.
.param a0 = 1000
.param f1 = 10
.param f2 = 7071
.param two_pi = 6.283185307179586

Vin   IN    0     dc 0 ac 1
G1    0     P1    IN    0     {a0 / 1k}
R1    P1    0     1k
C1    P1    0     {1 / (two_pi * 1k * f1)}
E2    B2    0     P1    0     1
R2    B2    P2    1k
C2    P2    0     {1 / (two_pi * 1k * f2)}

.control
set num_threads=1
ac lin 20001 0 100k
let t = v(P2)
.include ../../../blocks/nvtctrl/benches/loop_margin.ctl
.endc
.end
