* garbled_dc_sweep.sp  Return ratio taken from a DC sweep

Vin   IN    0     dc 1
G1    0     P1    IN    0     1m
R1    P1    0     1k

.control
set num_threads=1
dc Vin 0 1 0.01
let t = v(P1)
.include ../../../blocks/nvtctrl/benches/loop_margin.ctl
.endc
.end
