* garbled_repeated.sp  A return ratio on a scale that holds one frequency twice

* A one-pole T = 10 / (1 + j f / 100 Hz) on a frequency scale that the
* control section writes itself, at 1, 2, 2, 4 and 5 kHz.
V1    A     0     dc 0
R1    A     0     1k

.control
set num_threads=1
op
setplot new
let frequency = (vector(5) + 1) * 1k
let frequency[2] = 2k
let t = 10 / (1 + j(frequency / 100))
setscale frequency
.include ../../../blocks/nvtctrl/benches/loop_margin.ctl
.endc
.end
