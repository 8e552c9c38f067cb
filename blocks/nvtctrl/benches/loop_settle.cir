* ------------------------------------------------------------------
* loop_settle.cir  Loop operating point where the supply ramp settles
* ------------------------------------------------------------------

* The closed loop has more than one DC solution at some corners, and a
* plain .op can land on one where the loop is positive feedback. Every
* key node is therefore held by a nodeset at the end of a transient
* after the supply ramp, and the operating point is taken from there.
* The including deck feeds VDD as dc {vdd} pwl(0 0 10u {vdd}), so that
* the transient starts from 0 V while .op and .ac see {vdd}.
*
* The settle's steps are at most 0.5 us, so that they resolve the
* reference's start-up edge, which lifts VTREF by 0.75 V within 0.5 us.
* With 1 us steps that edge threw node A and its R2 string to
* -1600 V at ss_cold and 1.2 V, where they stayed: the kit's xhigh_po
* body has no capacitance at its inner nodes, and its voltage law turns
* its resistance negative past about 275 V on a 24.8 um device.

.param settled_bn    = 0
.param settled_bndrv = 0
.param settled_vs    = 0
.param settled_tail  = 0
.param settled_o1    = 0
.param settled_d1    = 0
.param settled_ng    = 0
.param settled_pg    = 0
.param settled_nr    = 0
.param settled_vtref = 0

.nodeset v(BN)={settled_bn} v(BNDRV)={settled_bndrv} v(VS)={settled_vs} v(xdut.tail)={settled_tail}
+ v(xdut.xamp.o1)={settled_o1} v(xdut.xamp.d1)={settled_d1}
+ v(xdut.xptat.ng)={settled_ng} v(xdut.xptat.pg)={settled_pg} v(xdut.xptat.nr)={settled_nr}
+ v(VTREF)={settled_vtref}

.control
set num_threads=1

* Supply ramp from every node at 0 V. Without uic the transient's
* first operating point is solved against the zero nodesets above, and
* at ss_cold and 1.08 V the bandgap's node B then ran away to -470 V.
tran 0.5u 400u 0 0.5u uic
let settle_end      = length(v(BN)) - 1
let settled_bn_v    = v(BN)[settle_end]
let settled_bndrv_v = v(BNDRV)[settle_end]
let settled_vs_v    = v(VS)[settle_end]
let settled_tail_v  = v(xdut.tail)[settle_end]
let settled_o1_v    = v(xdut.xamp.o1)[settle_end]
let settled_d1_v    = v(xdut.xamp.d1)[settle_end]
let settled_ng_v    = v(xdut.xptat.ng)[settle_end]
let settled_pg_v    = v(xdut.xptat.pg)[settle_end]
let settled_nr_v    = v(xdut.xptat.nr)[settle_end]
let settled_vtref_v = v(VTREF)[settle_end]
print settled_bn_v settled_bndrv_v settled_vs_v settled_tail_v settled_o1_v settled_d1_v
print settled_ng_v settled_pg_v settled_nr_v settled_vtref_v

* The transient's plot cannot be named from a variable, so its ends are
* kept in variables for the comparison after the reset.
set end_bn    = $&settled_bn_v
set end_bndrv = $&settled_bndrv_v
set end_vs    = $&settled_vs_v
set end_tail  = $&settled_tail_v
set end_o1    = $&settled_o1_v
set end_d1    = $&settled_d1_v
set end_ng    = $&settled_ng_v
set end_pg    = $&settled_pg_v
set end_nr    = $&settled_nr_v
set end_vtref = $&settled_vtref_v

* nodeset to the settled state
alterparam settled_bn    = $end_bn
alterparam settled_bndrv = $end_bndrv
alterparam settled_vs    = $end_vs
alterparam settled_tail  = $end_tail
alterparam settled_o1    = $end_o1
alterparam settled_d1    = $end_d1
alterparam settled_ng    = $end_ng
alterparam settled_pg    = $end_pg
alterparam settled_nr    = $end_nr
alterparam settled_vtref = $end_vtref
reset

* operating point and its largest shift from the settled state
op
let shift_bn    = abs(v(BN)            - $end_bn)
let shift_bndrv = abs(v(BNDRV)         - $end_bndrv)
let shift_vs    = abs(v(VS)            - $end_vs)
let shift_tail  = abs(v(xdut.tail)     - $end_tail)
let shift_o1    = abs(v(xdut.xamp.o1)  - $end_o1)
let shift_d1    = abs(v(xdut.xamp.d1)  - $end_d1)
let shift_ng    = abs(v(xdut.xptat.ng) - $end_ng)
let shift_pg    = abs(v(xdut.xptat.pg) - $end_pg)
let shift_nr    = abs(v(xdut.xptat.nr) - $end_nr)
let shift_vtref = abs(v(VTREF)         - $end_vtref)
compose settle_shift values $&shift_bn $&shift_bndrv $&shift_vs $&shift_tail $&shift_o1 $&shift_d1 $&shift_ng $&shift_pg $&shift_nr $&shift_vtref
let op_shift_mv = vecmax(settle_shift) * 1000
print op_shift_mv

* An operating point away from the settled state would be judged as if
* it were the running loop, so the run is stopped.
if op_shift_mv gt 1
  echo "Error: loop: the operating point lies $&op_shift_mv mV from the state that the supply ramp settles to"
  quit 1
end
.endc
