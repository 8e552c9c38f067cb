# nvt_vref: VTREF divider of VDD (SKY130)

## 1 Design

VTREF is taken from a divider of VDD made of 33 equal sky130_fd_pr__res_xhigh_po_0p35 units (w = 0.35 um, l = 4.96 um, about 36.4 kOhm each at tt). T = 17 units run from VDD to VTREF and B = 16 units from VTREF to VSS, so the tap ratio B / (B + T) is 16/33 (0.48485) and VTREF is 581.8 mV at 1.2 V. The counts come from the VTREF window study (`doc/nvt_sense.md`, section 5). Its window is empty under the bias that ngspice simulates, and 16/33 is the smallest count with B even that lands within 0.6 mV of the point halfway between the window's edges (581.30 mV), which also lies inside the window of the resistor model's declared temperature coefficient (575.70 to 588.87 mV). The counts stand as the two numbers at the top of the floorplan `blocks/nvtctrl/nvt_vref.tcl`. The unit length sets the total current to 1.0 uA at tt, 25 °C and 1.2 V.

The units stand in one row in the order D, 8 B, 17 T, 8 B, D, so that both groups have their centroid at the middle of the row. B must be even for this split. Each group is joined in series from left to right by straps that alternate between the bottom and top heads, and a metal2 strap over the T units joins the two halves of B. The dummy unit at each end has both heads on VSS. A p-tap ring to VSS surrounds the row, and the substrate inside it is the body terminal of every unit.

Magic extracts a unit's l as its body plus 0.08 um into each contact head, as the kit does, so the body of a unit is drawn 4.80 um long between its heads. The layout is built from source by `make layout`. The schematic `blocks/nvtctrl/nvt_vref.spice` is written apart from it and lists every unit. Dummies are left out of it, because LVS drops shorted devices.

The ports are given in the following table. Each port is labelled on its metal3 riser right of the row.

| Port | Function |
|---|---|
| VDD | Top end of the T chain |
| VTREF | Tap between the T chain and the B chain |
| VSS | Bottom end of the B chain, both heads of each dummy, the substrate ring and the units' body |

## 2 Sign-off

`signoff run signoff/nvtctrl_sky130.toml --only drc,lvs,pex` passes for this cell. DRC finds no violation in the kit's KLayout deck or in Magic's full rules, LVS matches 33 devices and 3 ports, and the extracted netlist holds 42.11 fF of wiring capacitance. The cell's bounding box is 494.49 um^2 (figure nvt_vref.area_um2 of that run).

LVS merges each chain into one resistor and compares the merged lengths, so a change of the counts in only one of the two views fails it.

## 3 Measured figures

The bench `blocks/nvtctrl/benches/vref.sp` supplies the cell from {vdd} and prints VTREF (vtref_mv), the ratio V(VTREF)/V(VDD) (ratio) and the current drawn from VDD (idd_ua) at the operating point. The figures below were made on the extracted netlist at the 11 locked corners by `make vref`, which runs `signoff sim signoff/nvtctrl_sky130.toml vref` at 1.2 V and again with `--at vdd=1.08`. They are given in the following table.

| Corner | VTREF at 1.2 V (mV) | IDD at 1.2 V (uA) | VTREF at 1.08 V (mV) | IDD at 1.08 V (uA) |
|---|---|---|---|---|
| tt_room | 581.913 | 1.0001 | 523.713 | 0.9001 |
| tt_cold | 581.913 | 1.0003 | 523.713 | 0.9002 |
| tt_hot | 581.913 | 1.0005 | 523.713 | 0.9004 |
| ss_cold | 581.913 | 0.8699 | 523.713 | 0.7829 |
| ss_hot | 581.913 | 0.8701 | 523.713 | 0.7831 |
| ff_cold | 581.913 | 1.1766 | 523.713 | 1.0589 |
| ff_hot | 581.913 | 1.1768 | 523.713 | 1.0591 |
| sf_cold | 581.913 | 1.0003 | 523.713 | 0.9002 |
| sf_hot | 581.913 | 1.0005 | 523.713 | 0.9004 |
| fs_cold | 581.913 | 1.0003 | 523.713 | 0.9002 |
| fs_hot | 581.913 | 1.0005 | 523.713 | 0.9004 |

The same target reduces the ratio's least, greatest and spread over the 11 corners from the logs of the two runs with `blocks/nvtctrl/corners.tcl`. They are given in the following table.

| Supply | Least | Greatest | Spread |
|---|---|---|---|
| 1.2 V | 0.48492718 (ff_cold) | 0.48492722 (ss_hot) | 4.1e-8 |
| 1.08 V | 0.48491926 (ff_cold) | 0.48491930 (ss_hot) | 3.7e-8 |

The current follows the resistor corner (high at ss, low at ff), while the ratio does not move, because every unit has the same sheet resistance. The ratio lies 0.016 % above 16/33 at 1.2 V because the kit's body resistance falls slightly with the unit's voltage above the substrate, which is greatest in the T units.

VTREF is a fixed fraction of VDD, so it moves by 0.485 mV for each millivolt of supply. At 1.08 V it is 523.7 mV, 58 mV under its value at 1.2 V, so the window study at 1.2 V does not cover the low supply.

The corner spread is small, but the units' mismatch is not. The kit gives each xhigh_po body a relative sigma of 4.64 % divided by the square root of its area in um^2, which is 3.5 % for one unit here. Sixty fixed-seed samples at tt_room (`signoff sim signoff/nvtctrl_sky130.toml vref --corner tt_room --samples 60 --out build/sim/vref_mc`) give a sigma of 3.86 mV in VTREF (573.92 to 590.77 mV) and 0.0068 uA in the current. The estimate from the unit sigma, sigma(ratio) = sigma_unit sqrt((1 - r)^2 B + r^2 T) / (B + T), gives 3.67 mV. At a fixed total resistance the sigma falls only with the units' width (wider units are longer too), so a sigma near 1 mV needs units about four times wider, sky130_fd_pr__res_xhigh_po_1p41, at about sixteen times the area.

## 4 Temperature

The kit declares a temperature coefficient for the resistor body (tc1 = -1.47e-3 - 5e-7 rs, which is -2.47e-3 per K at 2 kOhm/sq, and tc2 = 2.7e-6 per K^2). ngspice does not apply tc1 and tc2 to a resistor whose value is an expression (google/skywater-pdk issue 169), so the body is flat over temperature in every figure above. Only the heads keep their own coefficients, which move the current by +0.03 % at -40 °C and +0.07 % at 80 °C. With the declared coefficients the body would be about 17 % higher at -40 °C and 13 % lower at 80 °C than at 25 °C, which would make the current about 15 % lower cold and 15 % higher hot. The ratio is not affected, because every unit is at the same temperature.
