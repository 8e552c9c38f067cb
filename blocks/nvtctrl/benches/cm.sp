* cm.sp  nvt_cm plate capacitance from the plate currents at 1 MHz

Vct   CT 0 dc 0 ac 1
Vcb   CB 0 0
Xdut  CT CB nvt_cm

.control
set num_threads=1
ac lin 1 1meg 1meg

* CB is held at 0 V, so only the plate capacitance returns through Vcb
* and the sum of both source currents is the current from CT to ground
let omega     = 2 * pi * real(frequency)
let cm_pf     = mag(i(Vcb)) / omega * 1e12
let ct_sub_ff = mag(i(Vct) + i(Vcb)) / omega * 1e15
print cm_pf
print ct_sub_ff
.endc
.end
