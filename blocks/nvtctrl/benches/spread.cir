* spread.cir  Both loop states of nvtctrl over temperature, one process corner

* Body of the decks that blocks/nvtctrl/spread.tcl writes, one for each
* process corner after that corner's models. The same instance holds
* both states, so that a mismatch sample is the same die in each.
Vdd   VDD   0     {vdd}
Vss   VSS   0     0
Xdut  VDD   VSS   BNDRV BN VS VTREF nvtctrl
Rjoin BNDRV BN    1m
Rtie  BN    VSS   1e12
Cwell BN    VSS   10p

* The compensated spread is a fraction of a millivolt, under the default
* reltol's 0.57 mV at VS, and the first point of a sweep lands that far
* off with it.
.option reltol=1e-6

* The bandgap reference has more than one DC solution near its running
* point, and a sweep that starts from another one can fail on an overflow
* in gmin stepping. Its nodes are therefore set near their values at
* -40 C and 1.2 V, the sweep's first point. The values are plain numbers,
* because ngspice refuses the whole line when an expression follows a
* node that the divider variant of the supply study does not have.
.nodeset v(VTREF)=0.586 v(xdut.xvref.a)=0.758 v(xdut.xvref.b)=0.758 v(xdut.xvref.qb)=0.716
+ v(xdut.xvref.pg)=0.54 v(xdut.xvref.d)=0.54

.control
set num_threads=1

* compensated: BNDRV drives BN
dc temp -40 80 5

* uncompensated: BNDRV open, BN at VSS
alter Rjoin 1e12
alter Rtie 1m
dc temp -40 80 5

set wr_singlescale
set wr_vecnames
wrdata spread.txt dc1.v(vs) dc1.v(bn) dc1.v(vtref) dc2.v(vs)
echo "spread: end of deck"
.endc
