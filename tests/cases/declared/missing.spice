* ------------------------------------------------------------------
* missing.spice  Made-up models without the xhigh_po subcircuit
* ------------------------------------------------------------------

.subckt  sky130_fd_pr__res_generic_po r0 r1 sub mult=1
+ w=1 l=1
rpoly r0 r1 rpoly r = {48*l/w}
.model rpoly r tc1 = 1e-3 tc2 = 0 tnom = 25
.ends sky130_fd_pr__res_generic_po

.subckt  sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.06}
+ weff = {w-0.05}
+ rbody0 = {sw_fake_rs*leff/weff}
rend1 r0 t1 reshead r = {100}
rend2 t2 r1 reshead r = {100}
rbody t1 t2 resbody r = {rbody0*(1+0.1*abs(v(t1,t2)))*
+ (1+0.01*v(sub,r1)) }
.model resbody r tc1 = {-1.0e-3-5e-7*sw_fake_rs} tc2 = 2.0e-6 tnom = 30
.model reshead r tc1 = -4.0e-4 tc2 = -1.0e-5 tnom = 30
.ends sky130_fd_pr__res_xhigh_po_0p69
