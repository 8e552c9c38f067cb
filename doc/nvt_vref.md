# nvt_vref: VTREF divider of VDD (SKY130)

## 1 Design

VTREF is taken from a divider of VDD made of 57 equal sky130_fd_pr__res_xhigh_po_0p35 units (w = 0.35 um, l = 2.88 um, about 21.0 kOhm each at tt). T = 29 units run from VDD to VTREF and B = 28 units from VTREF to VSS, so the tap ratio B / (B + T) is 28/57 (0.49123). The counts are set by the VTREF window study and stand as the two numbers at the top of the floorplan `blocks/nvtctrl/nvt_vref.tcl`. The unit length sets the total current to about 1.0 uA at tt, 25 °C and 1.2 V.

The units stand in one row in the order D, 14 B, 29 T, 14 B, D, so that both groups have their centroid at the middle of the row. B must be even for this split. Each group is joined in series from left to right by straps that alternate between the bottom and top heads, and a metal2 strap over the T units joins the two halves of B. The dummy unit at each end has both heads on VSS. A p-tap ring to VSS surrounds the row, and the substrate inside it is the body terminal of every unit.

Magic extracts a unit's l as its body plus 0.08 um into each contact head, as the kit does, so the body of a unit is drawn 2.72 um long between its heads. The layout is built from source by `make layout`. The schematic `blocks/nvtctrl/nvt_vref.spice` is written apart from it and lists every unit. Dummies are left out of it, because LVS drops shorted devices.

The ports are given in the following table. Each port is labelled on its metal3 riser right of the row.

| Port | Function |
|---|---|
| VDD | Top end of the T chain |
| VTREF | Tap between the T chain and the B chain |
| VSS | Bottom end of the B chain, both heads of each dummy, the substrate ring and the units' body |

## 2 Sign-off

`signoff run signoff/nvtctrl_sky130.toml --only drc,lvs,pex` passes for this cell. DRC finds no violation in the kit's KLayout deck or in Magic's full rules, LVS matches 57 devices and 3 ports, and the extracted netlist holds 68.77 fF of wiring capacitance. The whole `signoff run signoff/nvtctrl_sky130.toml` ends SIGNOFF OPEN, with drc, lvs, pex, lock and the seven faults passed and only the pending rows of the generator open. The cell's bounding box is 60.03 um by 11.11 um, or 666.93 um^2 (figure nvt_vref.area_um2 of that run).

LVS merges each chain into one resistor and compares the merged lengths, so a change of the counts in only one of the two views fails it.

## 3 Measured figures

The bench `blocks/nvtctrl/benches/vref.sp` supplies the cell from {vdd} and prints VTREF (vtref_mv), the ratio V(VTREF)/V(VDD) (ratio) and the current drawn from VDD (idd_ua) at the operating point. The figures below were made on the extracted netlist at the 11 locked corners by `signoff sim signoff/nvtctrl_sky130.toml vref --out build/sim/vref -j 3` (1.2 V) and by the same command with `--at vdd=1.08 --out build/sim/vref_1v08` (1.08 V). They are given in the following table.

| Corner | VTREF at 1.2 V (mV) | IDD at 1.2 V (uA) | VTREF at 1.08 V (mV) | IDD at 1.08 V (uA) |
|---|---|---|---|---|
| tt_room | 589.568 | 1.0014 | 530.603 | 0.9012 |
| tt_cold | 589.568 | 1.0017 | 530.603 | 0.9015 |
| tt_hot | 589.568 | 1.0021 | 530.603 | 0.9018 |
| ss_cold | 589.568 | 0.8712 | 530.603 | 0.7841 |
| ss_hot | 589.568 | 0.8716 | 530.603 | 0.7844 |
| ff_cold | 589.568 | 1.1781 | 530.603 | 1.0602 |
| ff_hot | 589.568 | 1.1786 | 530.603 | 1.0607 |
| sf_cold | 589.568 | 1.0017 | 530.603 | 0.9015 |
| sf_hot | 589.568 | 1.0021 | 530.603 | 0.9018 |
| fs_cold | 589.568 | 1.0017 | 530.603 | 0.9015 |
| fs_hot | 589.568 | 1.0021 | 530.603 | 0.9018 |

The ratio's least, greatest and spread over the 11 corners were reduced from the logs of the two runs by `tclsh blocks/nvtctrl/corners.tcl vref.ratio --out build/sim/vref` and the same command with `--out build/sim/vref_1v08`. They are given in the following table.

| Supply | Least | Greatest | Spread |
|---|---|---|---|
| 1.2 V | 0.49130655 (ff_cold) | 0.49130662 (ss_hot) | 7.1e-8 |
| 1.08 V | 0.49129865 (ff_cold) | 0.49129872 (ss_hot) | 6.4e-8 |

The current follows the resistor corner (high at ss, low at ff), while the ratio does not move, because every unit has the same sheet resistance. The ratio lies 0.016 % above 28/57 at 1.2 V because the kit's body resistance falls slightly with the unit's voltage above the substrate, which is greatest in the T units. These are corner figures, and the mismatch of the units was not simulated.

VTREF is a fixed fraction of VDD, so it moves by 0.491 mV for each millivolt of supply. At 1.08 V it is 530.6 mV.

## 4 Temperature

The kit declares a temperature coefficient for the resistor body (tc1 = -1.47e-3 - 5e-7 rs, which is -2.47e-3 per K at 2 kOhm/sq, and tc2 = 2.7e-6 per K^2). ngspice does not apply tc1 and tc2 to a resistor whose value is an expression (google/skywater-pdk issue 169), so the body is flat over temperature in every figure above. Only the heads keep their own coefficients, which move the current by +0.03 % at -40 °C and +0.07 % at 80 °C. With the declared coefficients the body would be about 17 % higher at -40 °C and 13 % lower at 80 °C than at 25 °C, which would make the current about 15 % lower cold and 15 % higher hot. The ratio is not affected, because every unit is at the same temperature.
