* ptat.sp  nvt_ptat core and output currents, and the core over temperature

* The outputs are held at the loop's typical node voltages.
Vdd    VDD    0  {vdd}
Vss    VSS    0  0
Vsense ISENSE 0  0.57
Vtail  ITAIL  0  0.2
Vstage ISTAGE 0  0.3
Xdut   VDD VSS ISENSE ITAIL ISTAGE nvt_ptat

.control
set num_threads=1

* at the corner's temperature
op
* VDD feeds both core branches, the sense mirror and the start-up pull-up,
* so the mean core current includes the start-up branch's few nA.
let core_ua   = (-i(Vdd) - i(Vsense)) / 2 * 1e6
let isense_ua = i(Vsense) * 1e6
let itail_ua  = -i(Vtail) * 1e6
let istage_ua = -i(Vstage) * 1e6
let idd_ua    = -i(Vdd) * 1e6
print core_ua
print isense_ua
print itail_ua
print istage_ua
print idd_ua

* temperature sweep, index (T + 40) / 5
dc temp -40 80 5
let core = (-i(Vdd) - i(Vsense)) / 2 * 1e6
let core_ua_m40 = core[0]
let core_ua_m20 = core[4]
let core_ua_0   = core[8]
let core_ua_25  = core[13]
let core_ua_40  = core[16]
let core_ua_60  = core[20]
let core_ua_80  = core[24]
print core_ua_m40
print core_ua_m20
print core_ua_0
print core_ua_25
print core_ua_40
print core_ua_60
print core_ua_80
.endc
.end
