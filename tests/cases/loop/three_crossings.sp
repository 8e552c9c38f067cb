* three_crossings.sp  Loop whose gain crosses 0 dB three times

* A one-pole path at 1 kHz crosses 0 dB near 2.8 kHz, and a parallel
* band-pass path of 9.5 dB at 1 MHz (Q = 5) lifts the gain above 0 dB
* once more.
.param a0 = 3
.param f1 = 1k
.param peak = 1meg
.param q = 5
.param two_pi = 6.283185307179586

Vin   IN    0     dc 0 ac 1
G1    0     P1    IN    0     {a0 / 1k}
R1    P1    0     1k
C1    P1    0     {1 / (two_pi * 1k * f1)}
G2    0     P2    IN    0     {a0 / 1k}
R2    P2    0     1k
L2    P2    0     {1k / (two_pi * peak * q)}
C2    P2    0     {q / (two_pi * peak * 1k)}

.control
set num_threads=1
ac dec 20 1m 100meg
let t = v(P1) + v(P2)
.include ../../../blocks/nvtctrl/benches/loop_margin.ctl
.endc
.end
