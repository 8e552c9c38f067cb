# nvt_sense: sense NMOS in the isolated p-well (SKY130)

## 1 Design

The sense device of NVTCTRL is four nfet_01v8 units in parallel, placed two by two with a dummy unit at each row end, inside a p-well isolated by deep n-well. Drain and gate are VS and the source is VSS. The p-tap ring inside the deep n-well is the well strap BN, and the body of every unit. The n-well ring over the deep n-well edge carries n-taps to VDD, and a p-tap ring outside ties the substrate to VSS. The unit size is provisional (W = 1 um, L = 4 um, one finger) until the sizing tool revisits it.

Every dummy inside the well has all of its terminals on BN, so that none of its junctions is forward biased when BN rises. The dummy units at the row ends have gate, source and drain on BN, and the end dummies of each unit sit on diffusion islands of their own whose gate and contacts are strapped to BN. The BN riser of the array is tied to the strap ring. Each active unit's source and drain then end 0.285 um past the gate, so that the schematic carries ad = as = 0.285 um^2 and pd = ps = 2.57 um, as the extraction gives. The layout is built from source by `make layout` from the floorplan `blocks/nvtctrl/nvt_sense.tcl`, and the schematic `blocks/nvtctrl/nvt_sense.spice` is written apart from it.

The ports are given in the following table.

| Port | Function |
|---|---|
| VS | Drain and gate of the four units, labelled on its metal3 riser |
| VSS | Source of the units and the substrate ring, labelled on its metal3 riser |
| BN | P-tap well strap and body of the units |
| VDD | N-well ring over the deep n-well edge |

## 2 Sign-off

`signoff run signoff/nvtctrl_sky130.toml` passes lock, drc, lvs, pex and faults for this cell, with a verdict of SIGNOFF OPEN because the generator's rows are not built yet. The cell's bounding box is 1040.7 um^2 (figure nvt_sense.area_um2 of that run). The project's own check `checks/guard_ring.py` passes on the built GDS. The faults are given in the following table, each caught in the same run.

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

## 5 VTREF window

The loop holds VGS of this cell at VTREF by moving BN, so VTREF must be placed where every corner's BN stays between the amplifier's lowest planned output (0.10 V) and the ceiling set for the forward-biased well (0.45 V), with a body current of at most 1 uA. The bench `blocks/nvtctrl/benches/window.sp` biases the extracted cell as the PTAT reference will, through the subcircuit `blocks/nvtctrl/benches/ptat_bias.cir` that the window, window_point and balance benches share: 1.25 uA at 25 °C, proportional to absolute temperature and inversely to a kit xhigh_po resistor (74.8 mV times T / 298.15 K across a 20.31 um sky130_fd_pr__res_xhigh_po_0p35, copied 2.5 times into VS). It sweeps BN from 0 to 0.6 V in 5 mV steps and prints VGS and the body current. The reduction `blocks/nvtctrl/window.tcl` reads the 11 corners' logs and gives, for a VTREF, each corner's BN and body current, and the window of VTREF over every corner. `make window` runs both at the VTREF of `nvt_vref` (568.52 mV, section 1 of its datasheet), and the figures below come from that run.

ngspice does not apply the temperature coefficient that the kit's model declares for the xhigh_po body (tc1 = -2.47e-3 per K at 2 kOhm/sq), because the model gives the body's value as an expression. In simulation the resistor is therefore flat, and the bias rises only as T. The bench drives a second copy of the cell with the declared coefficient applied to the driving voltage. The two bias laws are given in the following table (the sf and fs corners equal tt, because the resistor corner moves only with ss and ff).

| Corner | Simulated law (uA) | Declared law (uA) |
|---|---|---|
| tt_cold | 0.978 | 0.834 |
| tt_room | 1.250 | 1.250 |
| tt_hot | 1.481 | 1.698 |
| ss_cold | 0.850 | 0.719 |
| ss_hot | 1.288 | 1.490 |
| ff_cold | 1.150 | 0.990 |
| ff_hot | 1.742 | 1.978 |

With every dummy on BN, the body current at BN = 0.45 V is 5.3 pA at -40 °C, 2.84 nA at 25 °C and 124 nA at 80 °C (tt), so the 1 uA limit binds at no corner and the 0.45 V ceiling is the upper edge everywhere. The BN that brings VGS to 568.52 mV is given in the following table, with the body current there. The two marked points lie outside 0.10 to 0.45 V.

| Corner | BN, simulated (V) | Body current (nA) | BN, declared (V) | Body current (nA) |
|---|---|---|---|---|
| tt_room | 0.3275 | 0.072 | 0.3275 | 0.072 |
| tt_cold | 0.3933 | 0.0013 | 0.3660 | 0.0008 |
| tt_hot | 0.2766 | 1.51 | 0.3172 | 4.24 |
| ss_cold | 0.4406 | 0.0040 | 0.4131 | 0.0020 |
| ss_hot | 0.3277 | 5.55 | 0.3698 | 16.2 |
| ff_cold | 0.3497 | 0.0006 | 0.3225 | 0.0003 |
| ff_hot | 0.2335 | 0.50 | 0.2729 | 1.38 |
| sf_cold | 0.2802 | -0.00003 | 0.2509 | -0.0003 |
| sf_hot | 0.1422 | 0.046 | 0.1845 | 0.14 |
| fs_cold | 0.4982 (marked) | 0.027 | 0.4725 (marked) | 0.011 |
| fs_hot | 0.4050 | 39.6 | 0.4451 | 110 |

The windows are given in the following table. The lower edge is always set by fs_cold at BN = 0.45 V and the upper edge by sf_hot at BN = 0.10 V.

| Bias law | Lower edge (mV) | Upper edge (mV) | Width (mV) |
|---|---|---|---|
| Simulated | 583.98 | 578.63 | empty by 5.35 |
| Declared | 575.70 | 588.87 | 13.17 |
| Both | 583.98 | 578.63 | empty by 5.35 |

The plan expected a window of about 585 to 595 mV. The declared law gives a window of the same width that lies about 8 mV lower, and the simulated law gives none: its hot corners draw less current, so their VGS falls further and sf_hot needs a VTREF under 578.63 mV. The point halfway between the edges, 581.30 mV, misses each of them by 2.68 mV. `nvt_vref` gives 568.52 mV (18 of 38 units), which is placed by the closed loop so that the two hot ends have the same loop gain (`doc/nvt_vref.md`, section 1), and which lies under the lower edge of both windows. It puts BN at 0.142 V at sf_hot and 0.498 V at fs_cold under the simulated law, and at 0.185 V and 0.473 V under the declared one. The empty window is the listed miss nvtctrl_sky130:spec:vtref_window. The row of that name in the sign-off configuration holds each corner's BN to 0.10 to 0.45 V through the bench `blocks/nvtctrl/benches/balance.sp`, which drives BN with an ideal high-gain amplifier against the divider's own VTREF and agrees with the reduction within 0.2 mV of BN at every corner under the simulated law, which is the law that the row reads (`signoff sim signoff/nvtctrl_sky130.toml balance` at the 11 corners). Its copy under the declared law settles at fs_hot on a second operating point beyond the sweep, at BN = 0.815 V with 0.78 mA into the well, and not at the 0.445 V that the reduction finds.

One point is simulated again. `make window` fixes BN at the value that the reduction reports for fs_cold under the simulated law (0.4982 V) in `blocks/nvtctrl/benches/window_point.sp` and requires VGS within 1 mV of VTREF. The operating point gives 568.516 mV against 568.515 mV.
