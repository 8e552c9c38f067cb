# nvt_cm: Miller capacitor of the NVTCTRL amplifier (SKY130)

## 1 Design

The Miller capacitor of the NVTCTRL amplifier is 1 pF, built from four equal sky130_fd_pr__cap_mim_m3_1 units of 11.03 x 11.03 um that the tiler places two by two. The kit's model widens each side by 0.15 um, so each unit gives 0.25 pF at the nominal 2.0 fF/um^2. Four units are used rather than one, so that the quarter-Cm fault can remove three of them. The bottom plate (CB) is metal3. The top plate (CT) is the capm layer, contacted to metal4 through an array of mimcc cuts.

Each unit is a leaf of 11.96 x 12.00 um (26 columns of 0.46 um and 25 tracks of 0.48 um). Both plates run out to the edges of the leaf, so abutting units share one metal3 plate and one metal4 plate, and neighbouring mimcap edges lie 0.93 um apart in x and 0.97 um in y against the kit's 0.84 um. The leaf blocks metal3 and metal4 over its whole box, and the tiler refuses a bus, riser or tie on either layer within 1.34 um of it (capm.11), so MiM units must be placed in an edge row or column away from the risers. The layout is built by `make layout` from the floorplan `blocks/nvtctrl/nvt_cm.tcl`, and the schematic `blocks/nvtctrl/nvt_cm.spice` is written apart from it.

The ports are given in the following table. Both labels lie over the lower-left unit, in the top cell.

| Port | Function | Label |
|---|---|---|
| CT | Top plate (capm and metal4) | metal4 |
| CB | Bottom plate | metal3 |

## 2 Sign-off

`signoff run signoff/nvtctrl_sky130.toml --only drc,lvs,pex` passes for this cell. DRC reports no violation in the KLayout deck or in Magic's full rules, and LVS matches 4 devices and 2 ports. The sign-off figures are given in the following table.

| Figure | Value |
|---|---|
| nvt_cm.area_um2 | 574.08 um^2 (23.92 x 24.00 um) |
| nvt_cm.wiring_fF | 62.79 fF |
| of which CT to CB | 48.24 fF |
| of which CB to substrate | 11.03 fF |
| of which CT to substrate | 3.52 fF |

The capacitance between the plates is Magic's metal4-over-metal3 overlap (0.084 fF/um^2) counted over the whole box. Over the capm the metal3 is shielded by the top plate itself, so only the 87 um^2 outside the capm is real overlap (about 7 fF). The extracted Cm is therefore about 4 % higher than the drawn structure gives.

## 3 Measured capacitance

The bench `blocks/nvtctrl/benches/cm.sp` drives CT with 1 V of AC at 1 MHz while a voltage source holds CB at 0 V. Cm is the current in that source divided by 2 pi f. The current from CT to ground through other paths is the sum of both source currents, printed as `ct_sub_ff`. The figures in the following table come from `signoff sim signoff/nvtctrl_sky130.toml cm --out build/sim/cm -j 3` on the extracted netlist.

| Corner | Capacitor corner | Cm (pF) | CT to ground (fF) |
|---|---|---|---|
| tt_room | nominal | 1.0482 | 3.52 |
| tt_cold | nominal | 1.0482 | 3.52 |
| tt_hot | nominal | 1.0482 | 3.52 |
| ss_cold | high | 1.1822 | 3.52 |
| ss_hot | high | 1.1822 | 3.52 |
| ff_cold | low | 0.9231 | 3.52 |
| ff_hot | low | 0.9231 | 3.52 |
| sf_cold | nominal | 1.0482 | 3.52 |
| sf_hot | nominal | 1.0482 | 3.52 |
| fs_cold | nominal | 1.0482 | 3.52 |
| fs_hot | nominal | 1.0482 | 3.52 |

The MiM model has no temperature term, so Cm follows only the capacitor corner. At the high corner the model takes 2.23 fF/um^2 and widens each side by 0.245 um, and at the low corner 1.78 fF/um^2 and 0.055 um. The schematic run (`signoff sim signoff/nvtctrl_sky130.toml cm --corner tt_room --schematic --out build/sim/cm_schematic`) gives 0.9999 pF and no capacitance from CT to ground.

## 4 Comparison with the drawn area

The drawn capacitance at tt_room is 4 x 2.0 fF/um^2 x (11.03 + 0.15)^2 um^2 = 999.9 fF, from the kit's sw_cap_mim_ca and sw_cap_mim_dw. The extracted cell gives 1.0482 pF, 1.048 times the drawn figure, and the difference is the 48.24 fF of extracted overlap between the plates. Each capacitor corner moves Cm by the model's own factor plus the same 48.24 fF (1133.9 fF + 48.2 fF at the high corner, 874.9 fF + 48.2 fF at the low corner).

`tests/unit/nvt_cm.test` makes this comparison in `make test`. It reads the unit side and the unit count from the floorplan and `cm_pf` from the tt_room run log, and it fails when the ratio is off by more than 10 %. The limit catches a factor of two and a missing unit (25 %), and leaves room for the plate overlap that extraction adds (under 5 % here).
