* startup.sp  nvtctrl start-up after a supply ramp and from the zero-current state

* Run 1 ramps VDD from 0 V in 10 us with every node at 0 V. Run 2 holds
* VDD up from the start with the core and the amplifier in their
* zero-current state. Both are judged at 100 us against the DC operating
* point of the running circuit, never against their own end. Run 1 also
* holds the supply current of its last 10 us against that point's.
Vdd   VDD   0     dc {vdd} pwl(0 {vstart} 10u {vdd})
Vss   VSS   0     0
Xdut  VDD   VSS   BNDRV BN VS VTREF nvtctrl
Vjoin BN    BNDRV 0
Cwell BN    VSS   10p

.param vstart = 0

* reltol 1e-4: at the default 1e-3 the reference's start-up edge threw
* 3 of 120 mismatch samples at ss_cold (1.2 V and 1.08 V) out of the
* circuit's states, all of which start at 1e-4: one stopped with a step
* too small on a comparator device's body node, one's operating point
* put VTREF at 2.1 V, and one settled where BN is 0 V and the supply 23 uA.
* The kit's xhigh_po body has no capacitance at its inner nodes, and its
* voltage law turns its resistance negative past about 275 V on a
* 24.8 um device, so a wrong Newton step can leave its strings far away.
* Even at 1e-4 the start-up study voids 6 of 600 runs on the operating
* point (doc/nvtctrl_sky130.md, section 5).
.options reltol=1e-4

* replica of the core's four resistor units, biased near its voltage
Vrep  REP   0     0.07
Xrep1 REP   rep1  VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
Xrep2 rep1  rep2  VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
Xrep3 rep2  rep3  VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96
Xrep4 rep3  VSS   VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.96

But   UT    0     V = 8.617333e-5 * (temper + 273.15)
Rut   UT    0     1meg

.nodeset v(BN)=0.3 v(VS)=0.57 v(xdut.xptat.ng)=0.53 v(xdut.xptat.pg)={vdd - 0.64}
+ v(VTREF)=0.576 v(xdut.xvref.a)=0.632 v(xdut.xvref.b)=0.632 v(xdut.xvref.qb)=0.578
+ v(xdut.xvref.pg)={vdd - 0.525} v(xdut.xvref.d)={vdd - 0.525}

* With uic ngspice starts from the .nodeset values as well, so every
* node that has one is set here too. VDD is given its start value, so
* that no charge is built against 0 V. In run 2 the PMOS gates of the
* core, of the amplifier and of the reference start at VDD and every NMOS
* gate at VSS.
.ic v(VDD)={vstart} v(BN)=0 v(VS)=0 v(xdut.xptat.ng)=0
+ v(xdut.xptat.pg)={vstart} v(xdut.xamp.d1)={vstart} v(xdut.xamp.o1)={vstart}
+ v(VTREF)=0 v(xdut.xvref.a)=0 v(xdut.xvref.b)=0 v(xdut.xvref.qb)=0 v(xdut.xvref.nb)=0
+ v(xdut.xvref.pg)={vstart} v(xdut.xvref.d)={vstart}

.control
set num_threads=1

* running point. The core's current is read across its resistor, so the
* reference and the start-up branch do not count. The plan is the law
* n UT ln 8 / R, with n of nfet_01v8 at W = 8 um, L = 2 um from the
* tool's table (tt, 25 C) and R of the replica at this corner. VTREF
* is planned from the reference's bench at tt, 587.2 mV at -40 C and
* 567.2 mV at 80 C, and must lie within 50 mV of that line.
op
let bn_final_v     = v(BN)
let nr_final_v     = v(xdut.xptat.nr)
let r_core         = v(REP) / -i(Vrep)
let core_ua        = nr_final_v / r_core * 1e6
let core_plan_ua   = 1.513 * v(UT) * ln(8) / r_core * 1e6
let idd_ua         = -i(Vdd) * 1e6
let vsup           = v(VDD)
let vtref_final_mv = v(VTREF) * 1000
let vtref_plan_mv  = 576.2 - 0.1668 * (v(UT) / 8.617333e-5 - 273.15 - 25)
print bn_final_v core_ua core_plan_ua idd_ua vtref_final_mv vtref_plan_mv

let running = 1
if core_ua < 0.5 * core_plan_ua
  echo "startup: the operating point is not running, no figure"
  let running = 0
end
if abs(vtref_final_mv - vtref_plan_mv) > 50
  echo "startup: VTREF of the operating point is $&vtref_final_mv mV against a plan of $&vtref_plan_mv mV, no figure"
  let running = 0
end
if running > 0.5
  * run 1
  tran 0.05u 100u 0 0.1u uic
  let err = abs(v(BN) - op1.bn_final_v) / op1.bn_final_v * 100
  let body_error_pct = err[length(err) - 1]
  meas tran ramp_core_s when v(xdut.xptat.nr)=op1.nr_final_v/2 rise=1
  meas tran ramp_cross_s when err=2 cross=last
  let ramp_bn_peak_v = vecmax(v(BN))
  * the supply current over the last 10 us, as a mean: point by point the
  * trapezoidal rule leaves a ringing of about 0.5 uA in the well
  * capacitor's current, although BN stands still
  meas tran ramp_idd_a avg i(Vdd) from=90u to=100u
  let ramp_idd_error_pct = abs(-ramp_idd_a * 1e6 - op1.idd_ua) / op1.idd_ua * 100
  print body_error_pct ramp_bn_peak_v ramp_idd_error_pct
  if body_error_pct < 2
    let ramp_settle_us = ramp_cross_s * 1e6
    let ramp_core_us = ramp_core_s * 1e6
    print ramp_settle_us ramp_core_us
  end

  * run 2
  setplot op1
  alterparam vstart = $&vsup
  reset
  tran 0.05u 100u 0 0.1u uic
  let err = abs(v(BN) - op1.bn_final_v) / op1.bn_final_v * 100
  let zero_state_error_pct = err[length(err) - 1]
  meas tran zero_core_s when v(xdut.xptat.nr)=op1.nr_final_v/2 rise=1
  meas tran zero_cross_s when err=2 cross=last
  let zero_bn_peak_v = vecmax(v(BN))
  print zero_state_error_pct zero_bn_peak_v
  if zero_state_error_pct < 2
    let zero_state_settle_us = zero_cross_s * 1e6
    let zero_core_us = zero_core_s * 1e6
    print zero_state_settle_us zero_core_us
  end
end
.endc
.end
