* ------------------------------------------------------------------
* toy_nvtctrl.cir  Behavioural nvtctrl with the nodes of loop_settle.cir
* ------------------------------------------------------------------

* The well node BN is set by a divider of two r_well to VDD / 2, or by
* a current with solutions at 0.2, 0.5 and 0.8 V when well_ma is not 0.
* kick is a start-up current into BNDRV during the supply ramp. NR
* follows a tenth of BN through r_nr and 1 nF, and the other nodes
* follow BN at once.
.subckt nvtctrl VDD VSS BNDRV BN VS VTREF
Rup    VDD   BNDRV {r_well}
Rdown  BNDRV VSS   {r_well}
Bwell  BNDRV VSS   I = well_ma * 1m * (v(BN) - 0.2) * (v(BN) - 0.5) * (v(BN) - 0.8)
Ikick  VSS   BNDRV dc 0 pulse(0 {kick} 1u 0.1u 0.1u 2u 1)
Evs    VS    VSS   BN    VSS   0.9
Evtref VTREF VSS   VDD   VSS   0.5
Etail  TAIL  VSS   BN    VSS   0.25
Xamp   BN    VSS   toy_amp
Xptat  BN    VSS   toy_ptat
.ends

.subckt toy_amp IN VSS
Eo1    O1    VSS   IN    VSS   0.6
Ed1    D1    VSS   IN    VSS   0.55
.ends

.subckt toy_ptat IN VSS
Eng    NG    VSS   IN    VSS   0.7
Epg    PG    VSS   IN    VSS   0.4
Enr    TENTH VSS   IN    VSS   0.1
Rnr    TENTH NR    {r_nr}
Cnr    NR    VSS   1n
.ends
