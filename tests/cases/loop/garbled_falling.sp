* garbled_falling.sp  A return ratio on a falling frequency scale

* A one-pole T = 10 / (1 + j f / 100 Hz) on a frequency scale that the
* control section writes itself, from 5 kHz down to 1 kHz.
V1    A     0     dc 0
R1    A     0     1k

.control
set num_threads=1
op
setplot new
let frequency = (5 - vector(5)) * 1k
let t = 10 / (1 + j(frequency / 100))
setscale frequency
.include ../../../blocks/nvtctrl/benches/loop_margin.ctl
.endc
.end
