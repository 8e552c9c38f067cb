* garbled_infinite.sp  Return ratio with infinite values

.param two_pi = 6.283185307179586

Vin   IN    0     dc 0 ac 1
G1    0     P1    IN    0     1
R1    P1    0     1k
C1    P1    0     {1 / (two_pi * 1k * 10)}

.control
set num_threads=1
ac dec 20 1m 100meg
let t = v(P1) * 1e308 * 10
.include ../../../blocks/nvtctrl/benches/loop_margin.ctl
.endc
.end
