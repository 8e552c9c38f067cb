* settle_bn_over.sp  Well node still settling, 1.5 mV short at the end of the ramp

.param r_well  = 131.8k
.param well_ma = 0
.param kick    = 0
.param r_nr    = 1

Vdd   VDD   0     dc 1.2 pwl(0 0 10u 1.2)
Vss   VSS   0     0
Xdut  VDD   VSS   BNDRV BN VS VTREF nvtctrl
Vjoin BN    BNDRV 0
Cwell BN    VSS   1n

.include toy_nvtctrl.cir

* Newton from the default nodeset, before the ramp
.control
set num_threads=1
op
let plain_bn_v = v(BN)
print plain_bn_v
.endc

.include ../../../blocks/nvtctrl/benches/loop_settle.cir

.control
let bn_v = v(BN)
let nr_v = v(xdut.xptat.nr)
print bn_v nr_v
.endc
.end
