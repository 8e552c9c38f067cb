* vref.sp  nvt_vref tap voltage, divider ratio and supply current

Vdd   VDD 0 {vdd}
Vss   VSS 0 0
Xdut  VDD VTREF VSS nvt_vref

.control
set num_threads=1
op
let vtref_mv = v(VTREF) * 1000
let ratio = v(VTREF) / v(VDD)
let idd_ua = -i(Vdd) * 1e6
print vtref_mv
print ratio
print idd_ua
.endc
.end
