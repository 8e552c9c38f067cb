* ptat_bias.cir  PTAT-like bias of the sense cell for its study benches

* A voltage proportional to absolute temperature across a kit xhigh_po
* resistor, its current copied 2.5 times into OUT: 1.25 uA at tt, 25 C.
* ngspice leaves the kit resistor flat over temperature, because it skips
* tc1 and tc2 on a resistor whose value is an expression, so declared = 1
* applies the model's own coefficients to the driving voltage.
.subckt ptat_bias VDD OUT declared=0
.param vptat_room = 74.8m
.param r_length   = 20.31
.param tc1_res    = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
.param tc2_res    = 2.7e-6
Bdrive P   0   V = {vptat_room} * (temper + 273.15) / 298.15
+              / (1 + {declared} * ({tc1_res} * (temper - 25) + {tc2_res} * (temper - 25) * (temper - 25)))
Vcore  P   R   0
Xres   R   0   0 sky130_fd_pr__res_xhigh_po_0p35 l={r_length}
Fcopy  VDD OUT Vcore 2.5
.ends
