* nodeset_reset.sp  Nodeset moved by alterparam and reset, as in loop_settle.cir

* N has stable solutions at 0 V and 1 V and an unstable one at 0.5 V.
* The default nodeset leads .op to 0.5 V, and the current pulse carries
* N past 0.5 V, so that the transient settles at 1 V.
.param guess = 0.45
.nodeset v(N)={guess}

B1    N     0     I = 1m * v(N) * (v(N) - 0.5) * (v(N) - 1)
C1    N     0     1n
Ik    0     N     dc 0 pulse(0 0.4m 1u 0.1u 0.1u 2u 1)

.control
set num_threads=1

* default nodeset
op
let op_default_v = v(N)
print op_default_v

* settled state
tran 0.1u 100u
let settled_v = v(N)[length(v(N)) - 1]
print settled_v
set end_n = $&settled_v

* reset alone
reset
op
let op_reset_v = v(N)
print op_reset_v

* nodeset moved to the settled state
alterparam guess = $end_n
reset
op
let op_settled_v = v(N)
print op_settled_v
.endc
.end
