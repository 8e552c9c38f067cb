# nvt_sense: sense NMOS in the isolated p-well (SKY130)

## 1 Design

The sense device of NVTCTRL is four nfet_01v8 units in parallel, placed two by two with a dummy unit at each row end, inside a p-well isolated by deep n-well. Drain and gate are VS and the source is VSS. The p-tap ring inside the deep n-well is the well strap BN, and the body of every unit. The n-well ring over the deep n-well edge carries n-taps to VDD, and a p-tap ring outside ties the substrate to VSS. The unit size is provisional (W = 1 um, L = 4 um, one finger) until the sizing tool revisits it. The layout is built from source by `make layout` from the floorplan `blocks/nvtctrl/nvt_sense.tcl`, and the schematic `blocks/nvtctrl/nvt_sense.spice` is written apart from it.

The ports are given in the following table.

| Port | Function |
|---|---|
| VS | Drain and gate of the four units, labelled on its metal3 riser |
| VSS | Source of the units and the substrate ring, labelled on its metal3 riser |
| BN | P-tap well strap and body of the units |
| VDD | N-well ring over the deep n-well edge |

## 2 Sign-off

`signoff run signoff/nvtctrl_sky130.toml` passes lock, drc, lvs, pex and faults for this cell, with a verdict of SIGNOFF OPEN because the generator's rows are not built yet. The cell's bounding box is 974.68 um^2 (figure nvt_sense.area_um2 of that run). The project's own check `checks/guard_ring.py` passes on the built GDS. The faults are given in the following table, each caught in the same run.

| Fault | Patch | Caught by |
|---|---|---|
| strap_open | BN label moved off the p-tap strap | lvs |
| dnw_guard_deleted | n-well ring and its taps not drawn | guard-ring check, and the kit DRC (second entry) |

## 3 Measured figures

The bench `blocks/nvtctrl/benches/sense.sp` forces 1.25 uA (the planned sense bias) into VS from VDD and reads VGS at BN = 0 V and at 0.4 V of forward body bias. The body-effect slope is the fall of VGS divided by 0.4 V. The figures below come from `signoff sim signoff/nvtctrl_sky130.toml sense` on the extracted netlist at the 11 locked corners.

| Corner | VGS at BN = 0 (mV) | VGS at BN = 0.4 V (mV) | Slope (V/V) |
|---|---|---|---|
| tt_room | 650.95 | 548.44 | 0.256 |
| tt_cold | 687.05 | 579.92 | 0.268 |
| tt_hot | 623.21 | 523.97 | 0.248 |
| ss_cold | 708.93 | 602.12 | 0.267 |
| ss_hot | 646.16 | 547.47 | 0.247 |
| ff_cold | 665.41 | 558.00 | 0.269 |
| ff_hot | 600.57 | 500.84 | 0.249 |
| sf_cold | 653.88 | 546.93 | 0.267 |
| sf_hot | 589.78 | 490.71 | 0.248 |
| fs_cold | 720.28 | 612.97 | 0.268 |
| fs_hot | 656.69 | 557.29 | 0.248 |

The uncompensated VGS spans 589.78 mV (sf_hot) to 720.28 mV (fs_cold), a spread of 130.5 mV.

## 4 Comparison with the plan

The plan (ILIBS Architecture, section 5.1) measured W = L = 2 um on the unextracted models, which has the same W/L of 1 as the four units here. Its span was 536 to 680 mV at 0.5 uA and 646 to 766 mV at 2.5 uA. At 1.25 uA the extracted cell lies between the two, as expected, and the fastest and slowest corners are the same (sf hot and fs cold). The spread of 130.5 mV is between the plan's 144 mV and 120 mV. The plan's slope was 0.25 to 0.29 V/V at tt (109 mV for 0.4 V). The cell gives 102.5 mV for 0.4 V at tt_room (0.256 V/V) and 0.247 to 0.269 V/V over all corners, slightly lower, because the slope is smaller hot and the units are longer and narrower than the plan's device. With a BN range of 0.1 to 0.6 V the correction is therefore about 125 to 135 mV, close to the whole uncompensated spread.
