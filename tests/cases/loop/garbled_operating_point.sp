* garbled_operating_point.sp  Return ratio taken from an operating point

.param two_pi = 6.283185307179586

Vin   IN    0     dc 1 ac 1
G1    0     P1    IN    0     1
R1    P1    0     1k
C1    P1    0     {1 / (two_pi * 1k * 10)}

.control
set num_threads=1
op
let t = v(P1)
.include ../../../blocks/nvtctrl/benches/loop_margin.ctl
.endc
.end
