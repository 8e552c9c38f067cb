# nvt_vref: VTREF divider of VDD (SKY130)

## 1 Design

VTREF is taken from a divider of VDD made of 38 equal sky130_fd_pr__res_xhigh_po_0p35 units (w = 0.35 um, l = 4.96 um, about 36.4 kOhm each at tt). T = 20 units run from VDD to VTREF and B = 18 units from VTREF to VSS, so the tap ratio B / (B + T) is 18/38 (0.47368) and VTREF is 568.5 mV at 1.2 V. The counts stand as the two numbers at the top of the floorplan `blocks/nvtctrl/nvt_vref.tcl`. The divider draws 0.87 uA at tt, 25 °C and 1.2 V.

The counts were placed by the closed loop on schematic (the loop bench `blocks/nvtctrl/benches/loop.sp` on the `nvtctrl` top cell) where BN at the two hot ends gave the same loop gain, with the amplifier as drawn before commit e44d2b9. At the earlier 16/33 (581.91 mV) BN fell to 0.068 V at sf_hot, where the NMOS sink of the second stage leaves saturation and the DC loop gain drops to 39 dB, and rose to 0.454 V at fs_cold. A scan of an ideal VTREF gave, at 568 mV, BN of 0.126 V at sf_hot, 0.400 V at fs_hot and 0.497 V at fs_cold, with a loop gain of 55.9 dB at sf_hot and 55.6 dB at fs_hot. With this divider in the top cell, that schematic gave a loop gain of 55.55 dB (sf_hot) and 55.83 dB (fs_hot) in `make loop` inside `make test` at commit 2cf4f9e. With the amplifier in its drawn units, `make loop` inside `make test` at commit c60df95 gives BN of 0.124 V (sf_hot), 0.398 V (fs_hot) and 0.496 V (fs_cold), and a loop gain of 55.76 dB (sf_hot) and 54.57 dB (fs_hot), 1.2 dB apart. VTREF now lies under the lower edge of both windows of the VTREF window study (`doc/nvt_sense.md`, section 5), and BN at fs_cold stays above the study's ceiling of 0.45 V. This is part of the listed miss nvtctrl_sky130:spec:vtref_window.

The units stand in one row in the order D, 9 B, 20 T, 9 B, D, so that both groups have their centroid at the middle of the row. B must be even for this split. Each group is joined in series from left to right by straps that alternate between the bottom and top heads, and a metal2 strap over the T units joins the two halves of B. The dummy unit at each end has both heads on VSS. A p-tap ring to VSS surrounds the row, and the substrate inside it is the body terminal of every unit.

Magic extracts a unit's l as its body plus 0.08 um into each contact head, as the kit does, so the body of a unit is drawn 4.80 um long between its heads. The layout is built from source by `make layout`. The schematic `blocks/nvtctrl/nvt_vref.spice` is written apart from it and lists every unit. Dummies are left out of it, because LVS drops shorted devices.

The ports are given in the following table. Each port is labelled on its metal3 riser right of the row.

| Port | Function |
|---|---|
| VDD | Top end of the T chain |
| VTREF | Tap between the T chain and the B chain |
| VSS | Bottom end of the B chain, both heads of each dummy, the substrate ring and the units' body |

## 2 Sign-off

`signoff run signoff/nvtctrl_sky130.toml --only drc,lvs,pex` passes for this cell. DRC finds no violation in the kit's KLayout deck or in Magic's full rules, LVS matches 38 devices and 3 ports, and the extracted netlist holds 47.69 fF of wiring capacitance. The cell's bounding box is 554.43 um^2 (figure nvt_vref.area_um2 of that run).

LVS merges each chain into one resistor and compares the merged lengths, so a change of the counts in only one of the two views fails it.

## 3 Measured figures

The bench `blocks/nvtctrl/benches/vref.sp` supplies the cell from {vdd} and prints VTREF (vtref_mv), the ratio V(VTREF)/V(VDD) (ratio) and the current drawn from VDD (idd_ua) at the operating point. The figures below were made on the extracted netlist at the 11 locked corners by `make vref`, which runs `signoff sim signoff/nvtctrl_sky130.toml vref` at 1.2 V and again with `--at vdd=1.08`. They are given in the following table.

| Corner | VTREF at 1.2 V (mV) | IDD at 1.2 V (uA) | VTREF at 1.08 V (mV) | IDD at 1.08 V (uA) |
|---|---|---|---|---|
| tt_room | 568.515 | 0.8685 | 511.655 | 0.7816 |
| tt_cold | 568.515 | 0.8686 | 511.655 | 0.7818 |
| tt_hot | 568.516 | 0.8688 | 511.655 | 0.7819 |
| ss_cold | 568.516 | 0.7554 | 511.655 | 0.6799 |
| ss_hot | 568.516 | 0.7556 | 511.655 | 0.6800 |
| ff_cold | 568.515 | 1.0218 | 511.655 | 0.9195 |
| ff_hot | 568.515 | 1.0220 | 511.655 | 0.9198 |
| sf_cold | 568.515 | 0.8686 | 511.655 | 0.7818 |
| sf_hot | 568.516 | 0.8688 | 511.655 | 0.7819 |
| fs_cold | 568.515 | 0.8686 | 511.655 | 0.7818 |
| fs_hot | 568.516 | 0.8688 | 511.655 | 0.7819 |

The same target reduces the ratio's least, greatest and spread over the 11 corners from the logs of the two runs with `blocks/nvtctrl/corners.tcl`. They are given in the following table.

| Supply | Least | Greatest | Spread |
|---|---|---|---|
| 1.2 V | 0.47376289 (ff_cold) | 0.47376293 (ss_hot) | 4.1e-8 |
| 1.08 V | 0.47375498 (ff_cold) | 0.47375501 (ss_hot) | 3.7e-8 |

The current follows the resistor corner (high at ss, low at ff), while the ratio does not move, because every unit has the same sheet resistance. The ratio lies 0.017 % above 18/38 at 1.2 V because the kit's body resistance falls slightly with the unit's voltage above the substrate, which is greatest in the T units.

VTREF is a fixed fraction of VDD, so it moves by 0.474 mV for each millivolt of supply. At 1.08 V it is 511.7 mV, 57 mV under its value at 1.2 V, so the window study at 1.2 V does not cover the low supply.

The corner spread is small, but the units' mismatch is not. The kit gives each xhigh_po body a relative sigma of 4.64 % divided by the square root of its area in um^2, which is 3.5 % for one unit here. Sixty fixed-seed samples at tt_room (`signoff sim signoff/nvtctrl_sky130.toml vref --corner tt_room --samples 60 --out build/sim/vref_mc`) give a sigma of 3.19 mV in VTREF (561.43 to 575.23 mV) and 0.0053 uA in the current. The estimate from the unit sigma, sigma(ratio) = sigma_unit sqrt((1 - r)^2 B + r^2 T) / (B + T), gives 3.42 mV. At a fixed total resistance the sigma falls only with the units' width (wider units are longer too), so a sigma near 1 mV needs units about four times wider, sky130_fd_pr__res_xhigh_po_1p41, at about sixteen times the area.

## 4 Temperature

The kit declares a temperature coefficient for the resistor body (tc1 = -1.47e-3 - 5e-7 rs, which is -2.47e-3 per K at 2 kOhm/sq, and tc2 = 2.7e-6 per K^2). ngspice does not apply tc1 and tc2 to a resistor whose value is an expression (google/skywater-pdk issue 169), so the body is flat over temperature in every figure above. Only the heads keep their own coefficients, which move the current by +0.02 % at -40 °C and +0.04 % at 80 °C. With the declared coefficients the body would be about 17 % higher at -40 °C and 13 % lower at 80 °C than at 25 °C, which would make the current about 15 % lower cold and 15 % higher hot. The ratio is not affected, because every unit is at the same temperature.
