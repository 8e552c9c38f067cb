# nvtctrl: threshold-compensation body-bias generator (SKY130)

## 1 Design

A PTAT current biases the diode-connected sense NMOS `nvt_sense`, whose source is at VSS and whose body is the isolated p-well strap BN. A two-stage Miller amplifier compares the sense voltage VS with VTREF from the bandgap reference `nvt_bgr` and drives BNDRV. When VS lies above VTREF (slow NMOS, cold), BNDRV rises, forward biases the well, lowers the threshold and pulls VS back to VTREF. The level above joins BNDRV and BN at the compensated wells, which every bench models as a 10 pF load on BN with a 0 V source or the probe between the two pins.

The top cell `nvtctrl` is written on schematic in this release. It is listed in `signoff/nvtctrl_sky130.design.toml` with no layout, so that signoff holds the specification's rows to its schematic (items ROW/schematic). Its layout follows, and `signoff/pending` lists it.

The ports of `nvtctrl` are given in the following table.

| Port | Function |
|---|---|
| VDD, VSS | 1.2 V supply and ground |
| BNDRV | Amplifier output |
| BN | Sense-well strap and body of the sense NMOS |
| VS | Sense voltage, the VGS of the sense cell |
| VTREF | Reference of the loop, about 576 mV at 25 °C, falling 0.17 mV/K |

The sub-blocks are given in the following table.

| Instance | Cell | Circuit |
|---|---|---|
| Xptat | `nvt_ptat` | Delta-VGS/R reference with start-up branch and output mirrors |
| Xsense | `nvt_sense` | Four nfet_01v8 units, W = 1 um, L = 4 um, in the isolated well |
| Xvref | `nvt_bgr` | Current-mode bandgap reference, 1:8 vertical PNPs, xhigh_po ratios, with its own start-up (section 12) |
| Xamp | `nvt_amp` | NMOS-lvt pair, PMOS-lvt mirror, PMOS-lvt common-source second stage, four `nvt_cm` cells as Cm |

## 2 Circuits

### 2.1 PTAT reference

N1 (one nfet_01v8 unit, W = 8 um, L = 2 um) is diode-connected and N2 (eight such units) has its source on R, four xhigh_po units of l = 4.96 um in series (145.5 kOhm at tt). A pfet_01v8_lvt mirror of two units per branch (W = 1 um, L = 4 um) closes the loop, with the diode on N2's side. N2's body is on VSS, about 70 mV below its source. The core runs in weak inversion (IC 0.08 in N1 and 0.01 in each N2 unit) at 0.48 uA per branch at tt, 25 °C.

Five PMOS units copy 2.5 times the branch current into VS. One NMOS unit like N1 sinks the amplifier's tail current, and six sink the second stage's current. The tail and second-stage sinks run with 0.2 V and 0.12 to 0.5 V across them against N1's 0.53 V, so they carry 0.94 and 5.77 times the branch current at tt, 25 °C.

The start-up branch is a pfet_01v8 (W = 0.42 um, L = 4 um) from VDD to node SU with its gate on N1's gate NG, an nfet_01v8 from SU to VSS with its gate on NG, and an nfet_01v8 kick device from the PMOS gate line to VSS with its gate on SU. In the zero-current state NG is at VSS, the pull-up lifts SU to VDD and the kick device pulls the PMOS gates down with 6.6 uA. Once the core runs, NG holds SU at 0.13 mV and the pull-up sees 0.67 V of gate drive, which the regular-threshold device turns into 0.24 nA. The pfet_01v8 is used here only for its high threshold.

### 2.2 Amplifier

The first stage is an nfet_01v8_lvt pair of four units per side (W = 10 um, L = 4 um, IC 0.04) with a pfet_01v8_lvt mirror of two units per side (W = 4 um, L = 4 um, IC 0.34). VS drives the units on the mirror's output side, the overall non-inverting input, because the second stage inverts.

The second stage is a common-source pfet_01v8_lvt of 24 mirror units (W = 4 um, L = 4 um), whose gate is the first stage's output, loaded by the six NMOS sinks of `nvt_ptat`. Each unit carries the mirror's current density, so in balance the output side of the first stage sits at the mirror diode's voltage at every corner, both sides of the pair see the same drain voltage, and the systematic part of V(VS) - V(VTREF) stays under 0.05 mV (section 4). An NMOS common-source stage would need the first stage to absorb the difference between the mirror diode and that device's VGS, 0.19 to 0.38 V, which with the first stage's gain of about 100 leaves several millivolts that move with the corner.

That choice costs capacitance. The second stage loads the first stage's output with its gate capacitance, which puts the second pole near the crossing with Cm = 1 pF. Before commit e44d2b9 the stage was drawn as twelve 8 um units with the same gate area and total width, and these gave 1.03 pF (86 fF each at tt, 25 °C). Cm is therefore four `nvt_cm` cells in parallel (4 pF, each cell four 0.25 pF MiM units, about 1,950 um^2 of MiM in all), with no series resistor. The loop crosses at 49 to 85 kHz, where the plan's 1 pF crossed near 300 kHz, and the second stage's 2.8 uA at tt, 25 °C gives gm6 = 42.5 uS (24 units of 1.77 uS, section 10).

### 2.3 VTREF

VTREF comes from the bandgap reference `nvt_bgr`, which the supply study of section 12 chose over the divider `nvt_vref` (18 of 38 xhigh_po units from VSS, 568.52 mV at 1.2 V). The divider follows the supply, and at 1.08 V it forward biases the well past 0.45 V at 9 of 11 corners. The bandgap gives 576.2 mV at tt, 25 °C and falls 0.167 mV/K, so that the fastest corner hot and the slowest corner cold both keep BN inside its range. Before the choice, VTREF was placed by the closed loop with the divider. The window study of the sense cell finds no fixed VTREF that keeps every corner's BN between 0.10 V and 0.45 V under the bias that ngspice simulates (`doc/nvt_sense.md`, section 5). At 581.91 mV (16 of 33 units) BN fell to 0.068 V at sf_hot, where the second stage's NMOS sink leaves saturation and the DC loop gain drops to 39 dB, and at 568.52 mV the two hot ends had the same loop gain within 0.3 dB at commit 2cf4f9e.

## 3 Sizing

Every transistor but two of the bandgap reference takes its W and L from one row of `blocks/nvtctrl/sizing.tcl`, and `make` prints the rows' table from the committed tables. An instance is named after its row, alone or followed by _N for one of several equal units, and carries the junction geometry that a single-finger unit with 0.285 um of diffusion beyond the gate draws (ad = as = 0.285 W, pd = ps = 2 (W + 0.285)), with no m=. `tests/unit/sizing.test` fails when an instance has no row, another device, another W or L, a missing junction figure or one that differs from the drawn unit's, or an m=, when a row has no W, or when a row is used by no instance.

The rows are given in the following table, as `make sizing` prints them (currents of one unit at tt, 25 °C).

| Row | Device | Units | ID (uA) | W (um) | L (um) | IC | VGS (mV) | gm/ID (1/V) |
|---|---|---|---|---|---|---|---|---|
| ptat_n1 | nfet_01v8 | 1 | 0.500 | 8 | 2 | 0.087 | 530.5 | 22.87 |
| ptat_n2 | nfet_01v8 | 8 | 0.0625 | 8 | 2 | 0.011 | 460.8 | 24.92 |
| ptat_p | pfet_01v8_lvt | 4 | 0.250 | 1 | 4 | 3.08 | 640.3 | 8.40 |
| start_pull | pfet_01v8 | 1 | 0.300 | 0.42 | 4 | 4.14 | 1188.9 | 6.55 |
| start_sense | nfet_01v8 | 1 | 0.300 | 1 | 1 | 0.43 | 596.4 | 19.59 |
| start_kick | nfet_01v8 | 1 | 6.500 | 1 | 1 | 9.41 | 827.4 | 7.97 |
| out_sense | pfet_01v8_lvt | 5 | 0.250 | 1 | 4 | 3.08 | 640.3 | 8.40 |
| out_tail | nfet_01v8 | 1 | 0.500 | 8 | 2 | 0.087 | 530.5 | 22.87 |
| out_stage | nfet_01v8 | 6 | 0.500 | 8 | 2 | 0.087 | 530.5 | 22.87 |
| sense | nfet_01v8 | 4 | 0.3125 | 1 | 4 | 0.96 | 576.6 | 15.52 |
| amp_in | nfet_01v8_lvt | 8 | 0.0625 | 10 | 4 | 0.044 | 376.9 | 27.54 |
| amp_mirror | pfet_01v8_lvt | 4 | 0.125 | 4 | 4 | 0.37 | 484.3 | 15.18 |
| amp_cs | pfet_01v8_lvt | 24 | 0.125 | 4 | 4 | 0.37 | 484.3 | 15.18 |
| bgr_p | pfet_01v8_lvt | 13 | 0.079 | 16 | 4 | 0.055 | 388.3 | 18.81 |
| bgr_load | pfet_01v8_lvt | 4 | 0.076 | 16 | 4 | 0.053 | 386.3 | 18.86 |
| bgr_bias | nfet_01v8 | 1 | 0.079 | 1 | 4 | 0.24 | 577.0 | 20.69 |
| bgr_tail | nfet_01v8 | 4 | 0.076 | 1 | 4 | 0.23 | 575.1 | 20.78 |
| bgr_pull | pfet_01v8 | 1 | 0.300 | 0.42 | 4 | 4.14 | 1188.9 | 6.55 |
| bgr_sense | nfet_01v8_lvt | 1 | 0.300 | 0.42 | 4 | 3.81 | 610.4 | 11.15 |
| bgr_cmp_tail | pfet_01v8_lvt | 1 | 0.0095 | 1 | 4 | 0.117 | 386.0 | 17.67 |
| bgr_cmp_in | pfet_01v8_lvt | 2 | 0.0093 | 1 | 4 | 0.115 | 469.4 | 18.19 |
| bgr_cmp_load | nfet_01v8 | 2 | 0.0093 | 0.42 | 4 | 0.071 | 506.1 | 22.25 |
| bgr_hold | nfet_01v8 | 1 | 1.000 | 0.42 | 2 | 3.63 | 764.3 | 9.06 |

Each start-up row is requested at the current that its device carries with the start-up's sensed node (NG in `nvt_ptat`, VTREF in `nvt_bgr`) held at VSS. The pull-up is taken with SU at VSS as well, the kick device with SU free, and the sense device at the pull-up's current, which it must take over to release SU. In the PTAT these are 0.33 uA and 6.56 uA (rows of 0.3 and 6.5 uA). The reference's pull-up carries 0.33 uA too and is requested at the 0.3 uA of start_pull, because the tool places 0.33 uA at a VSG of 1203.8 mV, above the supply. The reference's comparator, which holds it out of its low-current state (section 12.1), is requested at its running point at tt, 25 °C, where its tail carries 9.5 nA and the input unit on the tap and the mirror's diode 9.3 nA, while the hold device is off and carries 61 fA (`make devices` inside `make test` at commit 688daf6). The hold device is requested at 1 uA, over three times the 0.3 uA of the amplifier's tail, which it must overcome while it holds PG down. Rows ptat_n2, sense, amp_in and bgr_cmp_in are requested at the VSB that they see in the loop (0.07, -0.3, 0.2 and 0.34 V).

Two devices of `nvt_bgr` have no row, because their currents lie outside the stored IC of 0.01 to 30. The sixteen input units (W = 10 um, L = 4 um) carry 19 nA each in the loop at a VSB of 0.19 V (IC 0.0055). With VTREF held at VSS the kick device (W = 1 um, L = 1 um) sinks 28 uA against the amplifier's output mirror (IC 40), and from the zero-current state it peaks at 50.7 uA. `tests/unit/sizing.test` prints their 17 instances as misses listed under ilibs:sky130:no_row_bgr_in and ilibs:sky130:no_row_bgr_kick, and fails on any other instance without a row or on a listed row that no instance misses.

## 4 Loop

The loop bench `blocks/nvtctrl/benches/loop.sp` breaks the loop between BNDRV and BN with a Tian probe: a series voltage source and a current source into BNDRV, driven in two AC runs, from which the return ratio follows by Middlebrook's double injection. It prints the margin at the crossing (pm_deg), the crossing (ugf_hz), the loop gain at 1 mHz (loop_gain_db), the supply current (idd_ua), V(VS) - V(VTREF) (vos_mv), BN (bn_v), the tail's VDS (tail_mv) and its margin above 4 UT + 20 mV (tail_margin_mv), and the sense well's body current (body_na).

The figures on the schematic at the 11 corners are given in the following table, with VTREF from the bandgap. They were made by `make loop` inside `make test` of `.ci/run` on a clean clone at commit 688daf6.

| Corner | Margin (°) | Crossing (kHz) | Loop gain (dB) | Supply (uA) | V(VS) - V(VTREF) (mV) | VTREF (mV) | BN (V) | Tail VDS (mV) | Body (nA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_room | 71.15 | 61.5 | 65.75 | 6.68 | -0.003 | 576.16 | 0.288 | 201.3 | 0.022 |
| tt_cold | 71.04 | 59.9 | 66.33 | 5.53 | 0.009 | 587.21 | 0.323 | 168.1 | 0.000 |
| tt_hot | 71.65 | 61.5 | 64.08 | 7.71 | -0.013 | 567.15 | 0.269 | 227.2 | 1.24 |
| ss_cold | 73.15 | 46.9 | 66.61 | 4.73 | 0.019 | 588.49 | 0.365 | 156.9 | 0.001 |
| ss_hot | 74.01 | 47.8 | 64.51 | 6.64 | -0.001 | 567.50 | 0.315 | 216.3 | 4.00 |
| ff_cold | 68.34 | 78.6 | 65.85 | 6.60 | 0.001 | 585.79 | 0.287 | 178.5 | 0.000 |
| ff_hot | 68.74 | 80.9 | 61.68 | 9.16 | -0.029 | 566.81 | 0.231 | 237.3 | 0.48 |
| sf_cold | 72.52 | 54.9 | 63.68 | 5.39 | -0.008 | 586.39 | 0.203 | 189.6 | -0.001 |
| sf_hot | 72.94 | 57.2 | 57.41 | 7.51 | -0.036 | 566.03 | 0.134 | 248.7 | 0.037 |
| fs_cold | 69.30 | 64.9 | 67.52 | 5.65 | 0.025 | 587.07 | 0.437 | 145.8 | 0.004 |
| fs_hot | 71.44 | 62.3 | 54.28 | 7.91 | 0.008 | 567.88 | 0.400 | 205.3 | 35.0 |

The margin is lowest at ff_cold (68.34°), where the crossing is highest, and next lowest at ff_hot and fs_cold (68.74° and 69.30°). With the divider the same bench gave 73.98° to 78.98° (section 12). The cause of the 5° to 6° that the bandgap takes off has not been traced. The tail keeps 45.4 mV (fs_cold) and 56.5 mV (ss_cold) above 4 UT + 20 mV, because the bandgap puts VTREF 18 to 20 mV higher than the divider did at the cold corners. At 1.08 V the same run gives a figure at every corner (section 11).

The DC loop gain falls at the two hot ends. At sf_hot BN is 0.134 V, and the second stage's NMOS sink works near the edge of saturation, where its output conductance is that of a weak-inversion device (4.1 UT at BN = 0.124 V with the divider). At fs_hot BN is 0.400 V, and the forward-biased source junctions of the sense cell (35 nA) load BNDRV with about 1 uS. The two ends lie 3.1 dB apart, and fs_hot is the lower (54.28 dB against 57.41 dB). Before the bandgap was taken, two changes were simulated with an ideal 568 mV VTREF in throwaway decks outside the repository, with the amplifier as drawn before commit e44d2b9 (one device per side). A 4 uA second stage gave 55.9 dB at sf_hot and 56.9 dB at fs_hot, and a mirror and second stage twice as wide 56.1 and 54.4 dB. Neither was kept. A third change, simulated the same way, put an nfet_01v8_lvt cascode (W = 40 um, L = 4 um) on each input device with its gate on an ideal 726 mV source, the voltage of a divider tap at 23/38 of VDD. It raised the loop gain to 65.6 dB at sf_hot and 60.8 dB at fs_hot with the margin unchanged within 2°. Its operating point at fs_cold, however, came out at BN = 0.84 V with 18.9 uA from VDD, where the sense cell's drain junction feeds VS, and a .nodeset on BN did not move it. A transient started from that point returns to BN = 0.496 V within 200 us, so the point is not a stable state, but the loop bench would report it. The cascode was not kept. The static error that the loop gain leaves is within the figure V(VS) - V(VTREF) of the table, at most 0.036 mV.

A second simulation checks the probe. The bench `blocks/nvtctrl/benches/loop_break.sp` keeps the operating point through a 1 GH inductor between BNDRV and BN, drives BN through a 1 F capacitor and puts a second 10 pF on BNDRV. At nine corners it agrees with the probe within 0.35 dB of loop gain and 0.04° of margin (`make loop`, the same run). It reads higher at the two corners where the sense well draws the most body current, by 1.04 dB at ss_hot (4.0 nA) and 7.18 dB at fs_hot (35.0 nA, 0.62° less margin), because its BNDRV does not see the sense well's junction conductance, which the probe keeps in the loop.

The offset over 60 samples of the kit's mismatch at tt_room has a sigma of 1.56 mV (-3.50 to 3.43 mV), from `make loop` at commit 688daf6 (1.54 mV with the divider at commit 63f663a, whose samples draw fewer devices). The same samples give VTREF a sigma of 11.8 mV (548.1 to 600.5 mV), which the offset row does not see, because VS follows VTREF. The kit's cards give about 0.58 mV for the pair and 1.27 mV for the mirror referred to the input, or 1.40 mV added in quadrature. The Vos column of `make sizing` gives the offset of one pair of units. With four units per side the input pair gives 1.168 mV / 2 = 0.58 mV. With two units per side the mirror gives 3.263 mV / sqrt(2) = 2.31 mV, which is scaled to the input by its gm/ID over the pair's (15.18 / 27.54).

With Cm cut to one `nvt_cm` cell (the fault quarter_cm) the margin falls under 55° at every corner. The figures are given in the following table, from the fault run of `signoff run` inside `make test` of `.ci/run` on a clean clone at commit c177b81, which prints them at every corner.

| Corner | tt_room | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Margin, quarter Cm (°) | 37.74 | 37.99 | 38.38 | 42.63 | 43.83 | 32.41 | 32.29 | 40.52 | 40.35 | 34.96 | 38.62 |

## 5 Start-up

The bench `blocks/nvtctrl/benches/startup.sp` runs two transients in one deck and judges both against the DC operating point of the running circuit, found with a `.nodeset` near the loop's typical node voltages. Run 1 ramps VDD from 0 V to its corner value in 10 us with every node at 0 V. Run 2 holds VDD up from the start, with the PMOS gates of the core, of the amplifier and of the reference (PG, D1, O1, and the reference's PG and D) at VDD and every NMOS gate and the reference's core nodes at VSS, the zero-current state of the generator. Each run gives the error of BN at 100 us against the running point (body_error_pct, zero_state_error_pct), the last time at which BN crosses 2 % of that point (ramp_settle_us, zero_state_settle_us, printed only where BN ends inside 2 %), the time at which the core's current reaches half its running value, and the highest BN of the run. Run 1 also gives the supply current of its last 10 us against the running point's (ramp_idd_error_pct). It is taken as a mean over those 10 us, because point by point the trapezoidal rule leaves a ringing of about 0.5 uA in the well capacitor's current while BN stands still.

The bench prints no figure when the running point is dead. The core's branch current is read across its resistor, V(NR) / R, with R from a replica of the four xhigh_po units in the bench, biased at 70 mV, so that neither the reference nor the start-up branch counts. The planned current is the reference's law n UT ln 8 / R at the corner, with n = 1.513 from the tool's table (nfet_01v8, W = 8 um, L = 2 um, tt, 25 °C), and the bench prints its reason and no figure when the branch carries less than half of it. The running circuit carries 0.85 to 0.89 of the law. The bench also refuses a running point whose VTREF lies more than 50 mV from the reference's plan, 576.2 mV at 25 °C falling 0.1668 mV/K (the bench `bgr.sp` at tt), so that a reference caught in another state cannot serve as the final value. The `.nodeset` holds the reference's nodes A, B, QB, PG, D and VTREF as well.

With uic, ngspice starts a transient from the `.nodeset` values as well as from the `.ic` values, so every node that has a `.nodeset` is also given an `.ic`. VDD gets its start value as an `.ic` too, because a node that starts at 0 V builds its device charges against 0 V and kicks the gate lines above VDD on the first step.

The figures at the 11 corners are given in the following table. They were made by `make startup` inside `make test` of `.ci/run` on a clean clone at commit c177b81.

| Corner | BN (V) | Core (uA) | VTREF (mV) | Ramp: core at half (us) | Ramp: BN peak (V) | Ramp: within 2 % (us) | Ramp: error at 100 us (%) | Zero state: core at half (us) | Zero state: within 2 % (us) | Zero state: error at 100 us (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_room | 0.288 | 0.477 | 576.16 | 7.66 | 0.459 | 16.9 | 1.4e-06 | 0.038 | 17.2 | 1.4e-06 |
| tt_cold | 0.323 | 0.378 | 587.21 | 8.53 | 0.667 | 24.9 | 7.3e-07 | 0.049 | 21.4 | 1.1e-06 |
| tt_hot | 0.269 | 0.565 | 567.15 | 7.00 | 0.560 | 15.4 | 2.7e-07 | 0.034 | 15.1 | 1.8e-07 |
| ss_cold | 0.365 | 0.323 | 588.49 | 8.69 | 0.718 | 32.8 | 1.1e-06 | 0.065 | 25.6 | 9.7e-07 |
| ss_hot | 0.315 | 0.485 | 567.50 | 7.07 | 0.401 | 19.1 | 1.4e-05 | 0.041 | 15.7 | 1.3e-05 |
| ff_cold | 0.287 | 0.453 | 585.79 | 8.44 | 0.685 | 22.3 | 1.5e-05 | 0.038 | 16.3 | 9.9e-07 |
| ff_hot | 0.231 | 0.673 | 566.81 | 7.00 | 0.522 | 17.0 | 1.0e-04 | 0.028 | 11.3 | 1.0e-04 |
| sf_cold | 0.203 | 0.372 | 586.39 | 8.97 | 0.675 | 32.4 | 8.1e-05 | 0.076 | 25.4 | 2.5e-06 |
| sf_hot | 0.134 | 0.559 | 566.03 | 7.29 | 0.327 | 15.8 | 3.6e-06 | 0.038 | 17.7 | 2.8e-06 |
| fs_cold | 0.437 | 0.384 | 587.07 | 8.31 | 0.826 | 28.9 | 1.6e-06 | 0.038 | 18.9 | 1.6e-06 |
| fs_hot | 0.400 | 0.571 | 567.88 | 6.93 | 0.555 | 15.8 | 1.6e-06 | 0.031 | 13.3 | 1.5e-06 |

After the ramp the core reaches half its current at 6.9 to 9.0 us, and BN is within 2 % by 32.8 us at every corner (ss_cold the latest). From the zero-current state the start-up branch's kick device brings the core up within 0.08 us, and BN is within 2 % by 25.6 us (ss_cold). Both rows hold at every corner without mismatch, and so does the supply current of the ramp's last 10 us, within 0.00002 % of the running value (ff_hot the farthest). The design target of 30 us is missed after the ramp at ss_cold and sf_cold (32.8 and 32.4 us) and met from the zero state. After the ramp BN rises above its running point while the reference comes up, to between 0.33 V (sf_hot) and 0.83 V (fs_cold), above the 0.45 V forward-bias ceiling at 9 corners. The error at 100 us is below 0.0002 % everywhere (ff_hot the largest).

With the kit's mismatch each sample is judged against its own running point. The sign-off configuration holds two rows at sf_cold and 1.2 V over 60 fixed-seed samples, where the reference's start-up comes closest to its low-current state: startup_ramp_mc (BN within 2 % at 100 us after the ramp) and startup_supply_mc (the supply current of the last 10 us within 2 % of the running value). `make startup-study` runs the same bench over 60 samples at every -40 °C corner at 1.2 V and 1.08 V, and without mismatch at sf_cold with the kit's high resistors and capacitors. Its figures are given in the following table, from `make startup-study` at commit c177b81, outside CI. Each cell gives the samples whose BN is within 2 % of its running point at 100 us, the runs that signoff voids (below), and the latest time at which BN crosses 2 %, all read from the 600 runs' logs.

| Corner | 1.2 V: within 2 % | 1.2 V: voided | 1.2 V: latest (us) | 1.08 V: within 2 % | 1.08 V: voided | 1.08 V: latest (us) |
|---|---|---|---|---|---|---|
| sf_cold | 60 of 60 | 0 | 41.2 | 60 of 60 | 0 | 60.1 |
| ss_cold | 60 of 60 | 1 | 40.4 | 60 of 60 | 2 | 58.7 |
| tt_cold | 59 of 60 | 2 | 29.1 | 60 of 60 | 0 | 39.6 |
| ff_cold | 60 of 60 | 0 | 24.7 | 60 of 60 | 1 | 36.7 |
| fs_cold | 60 of 60 | 0 | 33.6 | 60 of 60 | 0 | 60.2 |

Every sample with a figure ends within 2 % of its running point, with its supply current within 0.0003 % of its running value (fs_cold sample 37 the farthest), so none of these 599 stays in the low-current state. Six runs are voided by signoff, which counts any error line of ngspice, and the rows of the study's configuration then give no figure for their corner and supply. In five of them an iterate of the operating point overflowed a power in the kit's xhigh_po expression, and ngspice printed the error and went on to converge: each of these logs shows its sample within 2 % after the ramp (25.5 to 42.0 us) and from the zero state. The sixth, tt_cold sample 15 at 1.2 V, has no figure: the operating point that the bench takes for the running point puts VTREF at -330.8 V (1199 mV when the operating point is solved at reltol 1e-3), the bench refuses it, and that sample's start-up is not judged. Without mismatch at sf_cold with the kit's high resistors and capacitors, BN is within 2 % by 39.3 us after the ramp.

Three faults test the bench, and all are caught in the fault run of `signoff run` inside `make test` of `.ci/run` on a clean clone at commit c177b81. The patch `tests/faults/startup_removed.patch` removes the start-up branch from the schematic and the floorplan of `nvt_ptat`, and the zero-state row must fail. Without it the core stays off through 100 us at nine corners, where BN ends 93.2 % to 99.93 % away from its running point. At ff_hot (1.5 % at 100 us) and fs_hot leakage starts it in time, so the row fails at 9 of the 11 corners. The patch `tests/faults/bgr_startup_removed.patch` removes the reference's whole start-up (the inverter and kick device on SU, and the comparator and hold device on HK) from `nvt_bgr`. From the zero state the reference then stays off, the loop drives BN to its rail, and BN ends 93.4 % to 462 % away from its running point at 10 corners. At fs_cold the operating point that the bench finds has VTREF at 260 mV against a plan of 587 mV, so the bench gives no figure there, and the row fails at every corner. The patch `tests/faults/dead_running_point.patch` removes the PTAT's start-up branch and holds the core's gate NG at VSS in the bench, so that the operating point that the bench takes for the running circuit is the zero-current state. The supply then draws 1.15 to 1.59 uA over the 11 corners (`make startup` on a copy of commit 688daf6 with the patch applied, outside CI), nearly all of it in the bandgap reference and more than the planned core current. The bench must print its reason and no figure at every corner, so that `make startup` fails, and it does so at all 11 corners.

## 6 Compensated spread

The spread command `blocks/nvtctrl/spread.tcl` runs under signoff once, at tt_room (`no_corners`), and writes one deck per process corner (tt, ss, ff, sf and fs) from signoff's header, with the transistor models moved to that corner and the resistor and capacitor models to the passive corner that the locked corners give it (high at ss, low at ff, typical elsewhere). The five decks run at once, one ngspice thread each. Each deck holds one `nvtctrl` instance with the body of `blocks/nvtctrl/benches/spread.cir` and sweeps the temperature from -40 °C to 80 °C in 5 °C steps twice, first with BNDRV joined to BN and then with BNDRV open and BN at VSS, so that a mismatch sample is the same die in both states. The command prints spread.ratio, the compensated spread over the uncompensated one of V(VS) over all five corners and every temperature, both spreads in mV, the spread of each state at each process corner, and where each extreme lies. It refuses a table that is short, off the temperature grid, garbled or with VS outside 0 V to VDD, and it gives no ratio for an uncompensated spread under 1 mV. The sweep converges with reltol = 1e-6, because the default tolerance is 0.57 mV at VS, larger than the compensated spread, and the first point of a sweep lands that far off.

The spread deck gives the bandgap's nodes a `.nodeset` near their values at -40 °C and 1.2 V, the sweep's first point. Without it one gmin step of the sweep at sf overflowed an xhigh_po body's expression. The sweeps still need gmin stepping at about half of their points, with the divider as with the bandgap (section 12).

The figures are given in the following table. They were made by `make spread` inside `make test` of `.ci/run` on a clean clone at commit 63f663a.

| Figure | Value | Where |
|---|---|---|
| Spread ratio (spread.ratio) | 0.2075 | |
| Uncompensated spread | 108.510 mV | 597.399 mV at sf, 80 °C to 705.909 mV at fs, -40 °C |
| Compensated spread | 22.514 mV | 565.991 mV at sf, 80 °C to 588.505 mV at ss, -40 °C |
| VTREF spread | 22.460 mV | 566.027 mV at sf, 80 °C to 588.486 mV at ss, -40 °C |
| V(VS) - V(VTREF) | -0.036 mV to +0.025 mV | sf, 80 °C and fs, -40 °C |

V(VS) and BN against temperature at each process corner are given in the following table, from the same run.

| Process | State | -40 °C | -20 °C | 0 °C | 25 °C | 40 °C | 60 °C | 80 °C |
|---|---|---|---|---|---|---|---|---|
| tt | VS uncompensated (mV) | 671.669 | 663.536 | 656.151 | 647.770 | 643.120 | 637.295 | 631.851 |
| tt | VS compensated (mV) | 587.220 | 583.694 | 580.297 | 576.155 | 573.696 | 570.422 | 567.134 |
| tt | BN (V) | 0.3235 | 0.3109 | 0.2999 | 0.2881 | 0.2819 | 0.2748 | 0.2689 |
| ss | VS uncompensated (mV) | 684.911 | 676.617 | 669.048 | 660.409 | 655.588 | 649.516 | 643.801 |
| ss | VS compensated (mV) | 588.505 | 584.747 | 581.161 | 576.826 | 574.269 | 570.881 | 567.495 |
| ss | BN (V) | 0.3647 | 0.3536 | 0.3437 | 0.3329 | 0.3273 | 0.3206 | 0.3148 |
| ff | VS uncompensated (mV) | 659.857 | 652.001 | 644.915 | 636.946 | 632.563 | 627.122 | 622.099 |
| ff | VS compensated (mV) | 585.790 | 582.524 | 579.342 | 575.419 | 573.073 | 569.935 | 566.780 |
| ff | BN (V) | 0.2869 | 0.2734 | 0.2618 | 0.2497 | 0.2436 | 0.2368 | 0.2314 |
| sf | VS uncompensated (mV) | 637.381 | 629.260 | 621.871 | 613.464 | 608.787 | 602.912 | 597.399 |
| sf | VS compensated (mV) | 586.378 | 582.750 | 579.280 | 575.076 | 572.591 | 569.293 | 565.991 |
| sf | BN (V) | 0.2032 | 0.1881 | 0.1745 | 0.1597 | 0.1518 | 0.1425 | 0.1343 |
| fs | VS uncompensated (mV) | 705.909 | 697.793 | 690.445 | 682.146 | 677.570 | 671.884 | 666.646 |
| fs | VS compensated (mV) | 587.097 | 583.747 | 580.489 | 576.480 | 574.090 | 570.919 | 567.880 |
| fs | BN (V) | 0.4373 | 0.4277 | 0.4196 | 0.4115 | 0.4076 | 0.4034 | 0.4001 |

The uncompensated VS falls 37.8 to 41.1 mV from -40 °C to 80 °C at each corner, and the corners lie 68.5 mV apart at -40 °C, so the whole span is 108.5 mV. The compensated VS follows VTREF within 0.04 mV, and VTREF falls 19.0 to 21.0 mV over the same range at each corner, so the compensated spread of 22.5 mV is the reference's temperature slope plus 1.5 mV of process, and the ratio is 0.2075, under the stretch row's 0.3 and over the design target of 0.05. With the divider the ratio was 0.00069, because its VTREF is flat over temperature in ngspice (section 12). The falling VTREF is chosen: it keeps BN between 0.134 V (sf, 80 °C) and 0.437 V (fs, -40 °C), where a flat VTREF needs 0.124 V to 0.496 V.

The command's figures are checked against a second simulation. The plain deck `blocks/nvtctrl/benches/spread_point.sp` holds two instances, one per loop state, and prints V(VS) of both at the corner's temperature and their spreads over a temperature sweep of its own, with the same `.nodeset` on both references. `make spread` runs it at ss_cold through `signoff sim`, with signoff's own models for that corner (ss, high resistor and capacitor corner), and `spread.tcl --check` holds the command's ss table to it within 0.001 mV plus 0.1 %. The figures are given in the following table, from the same run.

| Figure at ss_cold | Command | Plain deck |
|---|---|---|
| VS compensated at -40 °C (mV) | 588.505295 | 588.505226 |
| VS uncompensated at -40 °C (mV) | 684.910710 | 684.910710 |
| Compensated spread over temperature (mV) | 21.010208 | 21.010138 |
| Uncompensated spread over temperature (mV) | 41.109334 | 41.109334 |

They agree within 0.07 uV. `tests/unit/spread.test` holds the command's reduction to hand values from tables of its own (a ratio of 0.02, extremes in both orders, the 1 mV floor just past on both sides), and its refusals of short, garbled, empty and off-grid tables, missing corners and logs with errors.

## 7 PTAT current

The bench `blocks/nvtctrl/benches/ptat.sp` runs `nvt_ptat` alone with ISENSE held at 0.57 V, ITAIL at 0.2 V and ISTAGE at 0.3 V, and prints the mean current of the two core branches (core_ua, which includes the start-up branch's nanoamperes), the three output currents and the supply current, and then the core current from a DC sweep from -40 to 80 °C. It uses only port currents, so that it can run on an extracted netlist.

The currents at the 11 corners are given in the following table. They were made by `signoff sim signoff/nvtctrl_sky130.toml ptat --schematic --samples 0` at commit 032ed69.

| Corner | Core (uA) | ISENSE (uA) | ITAIL (uA) | ISTAGE (uA) | Supply (uA) |
|---|---|---|---|---|---|
| tt_room | 0.4776 | 1.1925 | 0.4495 | 2.7560 | 2.1477 |
| tt_cold | 0.3774 | 0.9418 | 0.3463 | 2.1315 | 1.6965 |
| tt_hot | 0.5676 | 1.4153 | 0.5406 | 3.3090 | 2.5506 |
| ss_cold | 0.3213 | 0.8005 | 0.2933 | 1.8056 | 1.4431 |
| ss_hot | 0.4868 | 1.2129 | 0.4624 | 2.8309 | 2.1866 |
| ff_cold | 0.4531 | 1.1323 | 0.4179 | 2.5711 | 2.0384 |
| ff_hot | 0.6774 | 1.6907 | 0.6469 | 3.9591 | 3.0455 |
| sf_cold | 0.3702 | 0.9199 | 0.3406 | 2.0964 | 1.6602 |
| sf_hot | 0.5602 | 1.3935 | 0.5350 | 3.2745 | 2.5139 |
| fs_cold | 0.3840 | 0.9622 | 0.3515 | 2.1632 | 1.7302 |
| fs_hot | 0.5769 | 1.4436 | 0.5487 | 3.3586 | 2.5974 |

The core current against temperature at tt is given in the following table, from the same run.

| Temperature (°C) | -40 | -20 | 0 | 25 | 40 | 60 | 80 |
|---|---|---|---|---|---|---|---|
| Core (uA) | 0.3774 | 0.4074 | 0.4382 | 0.4776 | 0.5016 | 0.5342 | 0.5676 |

The core rises 1.50 times from -40 °C to 80 °C at every process corner (1.495 to 1.515). It follows T alone, because ngspice leaves the xhigh_po resistor flat over temperature, and the plan's doubling assumed the resistor's declared coefficient. At 25 °C it is 14 % lower at ss (high resistor corner) and 20 % higher at ff (low resistor corner) than at tt.

`tests/unit/ptat_hand.test` holds the tt_room figure to the hand value n UT ln 8 / R, with n = 1.513 from the tool's table (nfet_01v8, tt, 25 °C, W = 8 um, L = 2 um) and R = 145.5 kOhm from the kit's 2,000 ohm per square, the drawn squares with the model's width and length corrections, and its head resistance. The hand value is 0.556 uA against 0.478 uA simulated, a ratio of 0.859, inside the test's 20 %. The hand relation holds for a device whose body is tied to its source. N2's body is on VSS, so its body effect takes part of the 70 mV, and the simulation lies below it. The ratio of the currents at 80 °C and -40 °C is 1.504 against the hand ratio of 1.493 (T and n from the table, R flat), a ratio of 1.007, also inside 20 %.

`make ptat` runs the bench at the 11 corners twice, with `--schematic` and without, and `blocks/nvtctrl/compare.tcl` prints core_ua, isense_ua, itail_ua and istage_ua of both runs per corner with the difference of the extracted figure from the schematic one in percent. The extracted run simulates the netlist that signoff extracts from the drawn `nvt_ptat`, and section 9.3 gives its figures. The reduction refuses a missing run folder, a corner that has a run on one side only or that is not locked, and a figure that is missing, printed twice or not a number (`tests/unit/compare.test`).

## 8 Amplifier open loop

The bench `blocks/nvtctrl/benches/amp.sp` runs `nvt_amp` alone into the 10 pF well load. An `nvt_ptat` instance biases it as in the top cell, with ITAIL on TAIL and the ISTAGE sink on OUT, and its ISENSE output is held at 0.57 V. INN is held at VTREF (parameter vtref, 568.5 mV, the divider's value at tt_room). A DC servo sets INP so that OUT sits at 0.30 V (parameter vout), through a low-pass of 1e9 s that leaves the servo open above about 0.1 mHz. The gain is taken as V(OUT) / (V(INP) - V(INN)), which the servo does not enter. The bench's figures are given in the following table.

| Figure | Definition |
|---|---|
| gain_db | Gain from INP - INN to OUT at 0.1 Hz, far below the first pole near 30 Hz |
| ugf_hz | Frequency at which the gain falls through 0 dB |
| pm_deg | 180° plus the phase at that crossing, the margin of the amplifier alone in unity-gain feedback into 10 pF |
| out_v | OUT at the operating point |
| inp_offset_mv | V(INP) - V(INN) at the operating point |
| idd_ua | Supply current of the amplifier, without its bias cell |

Where the gain does not cross 0 dB between 1 mHz and 100 MHz, the bench prints its reason and neither ugf_hz nor pm_deg. With the parameter devices = 1 it also prints gm and gds of one unit of each gain device, which needs `--schematic`, because extraction renames the devices.

The figures on the schematic at the 11 corners are given in the following table. The 1.2 V columns were made by `make amp` at commit 6e41321, and the 1.08 V columns by `signoff sim signoff/nvtctrl_sky130.toml amp --schematic --samples 0 --at vdd=1.08` at the same commit, with VTREF left at 568.5 mV.

| Corner | Gain, 1.2 V (dB) | Gain, 1.08 V (dB) | Crossing, 1.2 V (kHz) | Crossing, 1.08 V (kHz) | Margin, 1.2 V (°) | Margin, 1.08 V (°) | Supply, 1.2 V (uA) | Supply, 1.08 V (uA) | V(INP) - V(INN), 1.2 V (mV) | V(INP) - V(INN), 1.08 V (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_room | 77.37 | 77.09 | 221.0 | 217.1 | 53.56 | 53.64 | 3.20 | 3.14 | -0.0007 | 0.0028 |
| tt_cold | 76.98 | 76.63 | 200.0 | 195.5 | 55.65 | 55.72 | 2.47 | 2.41 | 0.0086 | 0.0128 |
| tt_hot | 76.83 | 76.59 | 232.7 | 229.1 | 53.18 | 53.26 | 3.85 | 3.79 | -0.0087 | -0.0053 |
| ss_cold | 76.81 | 76.33 | 154.2 | 150.3 | 59.40 | 59.45 | 2.09 | 2.04 | 0.0126 | 0.0176 |
| ss_hot | 77.44 | 77.15 | 181.4 | 178.4 | 57.58 | 57.66 | 3.30 | 3.24 | -0.0044 | -0.0010 |
| ff_cold | 76.98 | 76.70 | 264.2 | 258.5 | 50.89 | 51.01 | 2.98 | 2.92 | 0.0054 | 0.0092 |
| ff_hot | 75.24 | 75.06 | 302.9 | 298.6 | 47.90 | 48.00 | 4.61 | 4.54 | -0.0161 | -0.0124 |
| sf_cold | 76.53 | 75.29 | 199.0 | 193.7 | 56.56 | 56.52 | 2.43 | 2.37 | 0.0094 | 0.0157 |
| sf_hot | 77.56 | 77.04 | 233.5 | 229.5 | 54.32 | 54.38 | 3.82 | 3.75 | -0.0061 | -0.0028 |
| fs_cold | 76.93 | 76.69 | 199.9 | 195.7 | 54.33 | 54.43 | 2.51 | 2.45 | 0.0092 | 0.0130 |
| fs_hot | 72.23 | 72.09 | 230.9 | 227.4 | 51.99 | 52.10 | 3.91 | 3.85 | -0.0267 | -0.0198 |

OUT is within 0.3 uV of 0.30 V at every point. The gain lies between 75.2 and 77.6 dB at every corner but fs_hot, where the mirror's output conductance is four times its tt_room value and the first stage gives 4.8 dB less. At 1.08 V the gain is 0.14 to 0.52 dB lower, and 1.24 dB at sf_cold, the crossing is 1 to 3 % lower and the margin moves by less than 0.13°. Alone in unity-gain feedback the amplifier keeps 47.9° (ff_hot) to 59.4° (ss_cold). In the loop the body path's beta of about 0.25 puts the crossing at 0.25 to 0.35 of the amplifier's (section 4), where the margin is 74° to 79°.

`make amp` runs the bench at the 11 corners twice, with `--schematic` and without, and prints gain_db, ugf_hz, pm_deg, out_v and idd_ua of both runs per corner with their difference in percent, through the reduction of section 7. Section 9.3 gives the figures of the drawn `nvt_amp`.

`tests/unit/amp_hand.test` holds the tt_room figures to the hand values. It reads gm and gds from a run of the bench with devices = 1 (step amp_bench of `tests/run.sh`, at commit 6e41321), counts the units on the output side of each stage in the schematics, and takes Cm as four `nvt_cm` cells of 1 pF. The gain is gm1 / (gds2 + gds4) times gm6 / (gds6 + gds_sink), and the crossing is gm1 / (2 pi Cm). The operating point of one unit of each device is given in the following table.

| Device | Units | gm (uS) | gds (uS) |
|---|---|---|---|
| amp_in, O1 side | 4 | 1.555 | 0.00934 |
| amp_mirror, O1 side | 2 | | 0.00755 |
| amp_cs | 24 | 1.766 | 0.00609 |
| out_stage (sink in `nvt_ptat`) | 6 | | 0.0888 |

The comparison is given in the following table.

| Figure | Hand | Bench | Difference | Tolerance |
|---|---|---|---|---|
| Gain (dB) | 77.39 | 77.37 | -0.02 dB | 3 dB |
| Crossing (kHz) | 247.6 | 221.0 | ratio 0.893 | 25 % |

The first stage gives 118.6 (41.5 dB) and the second 62.4 (35.9 dB). The six sink units carry 0.53 uS of the output node's 0.68 uS, so the sink limits the second stage's gain. The crossing lies 11 % under gm1 / (2 pi Cm), because the second pole lies near 0.4 MHz, less than twice above it, as the margin of 53.6° shows. The tolerances catch a factor of 2, and the test's cases with the input gm doubled and with Cm halved fail.

## 9 Layout

The PTAT reference and the amplifier are drawn from unit leaves by the tiler, each as a stack of arrays joined on trunks. Every array keeps its own buses and risers, and each net that two arrays share is brought to a vertical metal3 trunk right of the stack along one of its metal2 buses. Matched devices sit in common-centroid patterns that the tiler checks, every unit carries a dummy gate at each end on a diffusion island of its own, and every terminal of a dummy lies on the body net (VSS for the NMOS units, VDD for the PMOS units), so that LVS drops it. The n-wells are tapped to VDD inside every PMOS unit, and each NMOS array sits in a p-tap ring on VSS.

### 9.1 nvt_ptat

The parts of `blocks/nvtctrl/nvt_ptat.tcl` are given in the following table, from the bottom up.

| Part | Leaf | Pattern | Well and taps |
|---|---|---|---|
| R | xhigh_po, l = 4.96 um | D R R R R D, one string from NR to VSS | P-tap ring |
| Core | nfet_01v8, W = 8 um, L = 2 um | D S B B B S D / T S B A B S D / D S B B B S D | P-tap ring and a p-tap in every unit |
| Mirror | pfet_01v8_lvt, W = 1 um, L = 4 um | O P O / Q O Q / O P O | N-well, n-tap in every unit |
| Start-up pull-up | pfet_01v8, W = 0.42 um, L = 4 um | P | N-well of its own, 1.5 um above the mirror's |
| Start-up sense and kick | nfet_01v8, W = 1 um, L = 1 um | N K | P-tap ring |

In the core, N1 (A) lies at the centre of the eight N2 units (B), and the six second-stage sinks (S) share that centroid. The tail sink (T) replaces one end dummy. The core is three rows of 9.6 um, and with a ring alone its middle row lay more than 15 um from a substrate tap (LU.2, 27 errors in Magic), so each core unit carries a p-tap of its own on its dummy net. In the mirror, the two NG-side units (P), the two diode units (Q) and the five sense outputs (O) share one centroid. The start-up branch lies above the core and the mirror, and the fault startup_removed takes it out of the floorplan as well as the schematic. NR, NG, PG, SU, VDD and VSS run on trunks, and ISENSE, ITAIL and ISTAGE leave on the risers of their arrays.

### 9.2 nvt_amp

The parts of `blocks/nvtctrl/nvt_amp.tcl` are given in the following table.

| Part | Leaf | Pattern | Well and taps |
|---|---|---|---|
| Input pair | nfet_01v8_lvt, W = 10 um, L = 4 um | D A B B A D / D B A A B D | P-tap ring |
| Mirror and second stage | pfet_01v8_lvt, W = 4 um, L = 4 um | four rows of seven, M and N cross-coupled at the centre of 24 C | N-well, n-tap in every unit |
| Miller capacitor | four `nvt_cm` cells | two by two, right of the trunks | |

The pair's devices on INN and D1 (A) and on INP and O1 (B) are cross-coupled, with a dummy column at each end. The mirror's diode (M) and output (N) units lie cross-coupled at the centre of the 24 second-stage units (C), which share their centroid. D1, O1 and OUT run on trunks, with OUT rightmost, and VSS, INP, INN, TAIL and VDD leave on the risers of their arrays. The four `nvt_cm` cells abut, so their bottom plates form one metal3 plate on OUT and their top plates one metal4 plate on O1. They stand in an edge column 1.34 um right of the OUT trunk, which no riser or trunk crosses (design review, R9). The OUT trunk reaches the bottom plate in metal3 and the O1 trunk the top plate through a via3 and a metal4 strap. The fault quarter_cm leaves one of the four cells in the floorplan as well as the schematic.

### 9.3 Sign-off and extracted figures

Both cells pass the kit's DRC in Magic and in KLayout, LVS and extraction in `signoff run` inside `make test` at commit c60df95. The results are given in the following table. The box is Magic's, as `make` prints it, and the area is signoff's figure, taken from the GDS, whose implant layers reach slightly past that box. The wiring is the capacitance that extraction adds.

| Cell | Box (um) | Area (um^2) | LVS | Wiring (fF) |
|---|---|---|---|---|
| `nvt_ptat` | 76.17 x 62.22 | 4,761 | 32 devices and 5 ports match | 424.1 |
| `nvt_amp` | 162.29 x 48.90 | 7,953 | 52 devices and 6 ports match | 928.7 |

With the sense cell (1,041 um^2) and the divider (554 um^2) the drawn cells take 14,309 um^2, against the plan's 10,000 um^2 and the specification's 40,000 um^2 for the whole generator. The Miller column (47.84 um by 48.00 um) sets the amplifier's height, so its box holds empty area beside the pair.

`make ptat` and `make amp` run the benches of sections 7 and 8 at the 11 corners on the schematic and on the extracted netlist. The PTAT figures inside `make test` at commit c60df95 are given in the following table. Every current of the extracted run lies within 0.001 % of the schematic's, because the wiring adds only capacitance and the extracted units carry the junctions of their schematic instances. Magic sums the junctions on VDD and VSS, which see no bias, on one device of each net.

| Corner | Core, schematic (uA) | Core, extracted (uA) | ISENSE, extracted (uA) | ITAIL, extracted (uA) | ISTAGE, extracted (uA) |
|---|---|---|---|---|---|
| tt_room | 0.4776 | 0.4776 | 1.1925 | 0.4495 | 2.7560 |
| tt_cold | 0.3774 | 0.3774 | 0.9418 | 0.3463 | 2.1315 |
| tt_hot | 0.5676 | 0.5676 | 1.4153 | 0.5406 | 3.3091 |
| ss_cold | 0.3213 | 0.3213 | 0.8005 | 0.2933 | 1.8056 |
| ss_hot | 0.4868 | 0.4868 | 1.2129 | 0.4624 | 2.8309 |
| ff_cold | 0.4531 | 0.4531 | 1.1323 | 0.4179 | 2.5711 |
| ff_hot | 0.6774 | 0.6774 | 1.6907 | 0.6469 | 3.9592 |
| sf_cold | 0.3702 | 0.3702 | 0.9199 | 0.3406 | 2.0964 |
| sf_hot | 0.5602 | 0.5602 | 1.3935 | 0.5350 | 3.2745 |
| fs_cold | 0.3840 | 0.3840 | 0.9622 | 0.3515 | 2.1632 |
| fs_hot | 0.5769 | 0.5769 | 1.4436 | 0.5487 | 3.3586 |

The amplifier figures of the same run are given in the following table. The extracted gain equals the schematic's within 0.001 dB. The crossing lies 5.7 % to 7.2 % lower and the margin 1.0° to 1.3° lower, because extraction adds 260 fF between O1 and OUT, most of it the overlap of the Miller column's plates outside the MiM devices (48.2 fF in the extraction of one `nvt_cm` cell), which raises Cm by about 6.5 %. The supply current and OUT agree within 0.001 %.

| Corner | Gain, schematic (dB) | Gain, extracted (dB) | Crossing, schematic (kHz) | Crossing, extracted (kHz) | Margin, schematic (°) | Margin, extracted (°) |
|---|---|---|---|---|---|---|
| tt_room | 77.37 | 77.37 | 221.0 | 206.9 | 53.56 | 52.29 |
| tt_cold | 76.98 | 76.98 | 200.0 | 187.4 | 55.65 | 54.32 |
| tt_hot | 76.83 | 76.83 | 232.7 | 217.8 | 53.18 | 51.99 |
| ss_cold | 76.81 | 76.81 | 154.2 | 145.3 | 59.40 | 58.07 |
| ss_hot | 77.44 | 77.44 | 181.4 | 171.1 | 57.58 | 56.32 |
| ff_cold | 76.98 | 76.98 | 264.2 | 245.2 | 50.89 | 49.70 |
| ff_hot | 75.24 | 75.24 | 302.9 | 281.1 | 47.90 | 46.86 |
| sf_cold | 76.53 | 76.53 | 199.0 | 186.5 | 56.56 | 55.24 |
| sf_hot | 77.56 | 77.56 | 233.5 | 218.5 | 54.32 | 53.13 |
| fs_cold | 76.93 | 76.93 | 199.9 | 187.3 | 54.33 | 53.01 |
| fs_hot | 72.23 | 72.23 | 230.9 | 216.1 | 51.99 | 50.81 |

The loop, start-up and spread rows stay on the schematic of the top cell, which signoff simulates whole until `nvtctrl` is drawn, so the extracted cells enter those rows with the top cell's layout.

## 10 Sizing tool on the block

The bench `blocks/nvtctrl/benches/devices.sp` closes the loop as the loop bench does and prints the current, VGS, VSB and gm of the first unit of every row at tt, 25 °C. `blocks/nvtctrl/devices.tcl` sets the tool's prediction at that current and VSB beside it, with the proof's tolerances of 15 mV of VGS and 10 % of gm/ID (`doc/ilibs.md`, section 7). A miss must stand on `signoff/pending`. The figures are given in the following table, made by `make devices` inside `make test` of `.ci/run` on a clean clone at commit 688daf6, with `nvt_bgr` as Xvref.

| Row | Device | ID (uA) | VSB (mV) | IC | VGS predicted (mV) | VGS simulated (mV) | VGS error (mV) | gm/ID predicted (1/V) | gm/ID simulated (1/V) | gm/ID error | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ptat_n1 | nfet_01v8 | 0.4778 | 0.0 | 0.0835 | 528.53 | 528.48 | +0.04 | 22.91 | 22.94 | -0.1 % | pass |
| ptat_n2 | nfet_01v8 | 0.05964 | 69.4 | 0.0104 | 458.76 | 459.08 | -0.31 | 24.95 | 24.96 | -0.0 % | pass |
| ptat_p | pfet_01v8_lvt | 0.2389 | 0.1 | 2.94 | 634.96 | 634.54 | +0.42 | 8.54 | 8.54 | -0.1 % | pass |
| start_pull | pfet_01v8 | 0.0002439 | 0.0 | 0.00336 |  |  |  |  |  |  | off, outside the tables |
| start_sense | nfet_01v8 | 0.0002451 | 0.0 | 0.000355 |  |  |  |  |  |  | off, outside the tables |
| start_kick | nfet_01v8 | 2.246e-08 | 0.0 | 3.25e-8 |  |  |  |  |  |  | off, outside the tables |
| out_sense | pfet_01v8_lvt | 0.2384 | 0.1 | 2.94 | 634.73 | 634.54 | +0.18 | 8.54 | 8.55 | -0.0 % | pass |
| out_tail | nfet_01v8 | 0.4496 | 0.0 | 0.0786 | 525.87 | 528.48 | -2.61 | 22.98 | 23.11 | -0.5 % | pass |
| out_stage | nfet_01v8 | 0.4583 | 0.0 | 0.0801 | 526.70 | 528.48 | -1.78 | 22.96 | 23.07 | -0.5 % | pass |
| sense | nfet_01v8 | 0.298 | -288.0 | 0.916 | 576.75 | 576.13 | +0.62 | 15.73 | 15.75 | -0.2 % | pass |
| amp_in | nfet_01v8_lvt | 0.0562 | 201.3 | 0.0393 | 373.27 | 374.84 | -1.56 | 27.74 | 27.72 | +0.0 % | pass |
| amp_mirror | pfet_01v8_lvt | 0.1124 | 0.0 | 0.336 | 477.41 | 477.89 | -0.49 | 15.47 | 15.48 | -0.1 % | pass |
| amp_cs | pfet_01v8_lvt | 0.1146 | 0.0 | 0.343 | 478.64 | 477.52 | +1.12 | 15.42 | 15.38 | +0.2 % | pass |
| bgr_p | pfet_01v8_lvt | 0.07838 | 0.0 | 0.0542 | 387.90 | 387.69 | +0.20 | 18.82 | 18.83 | -0.0 % | pass |
| bgr_load | pfet_01v8_lvt | 0.07564 | 0.0 | 0.0523 | 386.01 | 386.85 | -0.84 | 18.87 | 18.91 | -0.2 % | pass |
| bgr_bias | nfet_01v8 | 0.07884 | 0.0 | 0.242 | 576.88 | 576.24 | +0.63 | 20.69 | 20.70 | -0.1 % | pass |
| bgr_tail | nfet_01v8 | 0.07564 | 0.0 | 0.233 | 574.88 | 576.25 | -1.37 | 20.79 | 20.83 | -0.2 % | pass |
| bgr_pull | pfet_01v8 | 9.337e-05 | 0.0 | 0.00129 |  |  |  |  |  |  | off, outside the tables |
| bgr_sense | nfet_01v8_lvt | 9.457e-05 | 0.0 | 0.0012 |  |  |  |  |  |  | off, outside the tables |
| bgr_cmp_tail | pfet_01v8_lvt | 0.009481 | 0.0 | 0.117 | 385.93 | 387.69 | -1.76 | 17.67 | 17.74 | -0.4 % | pass |
| bgr_cmp_in | pfet_01v8_lvt | 0.009266 | 335.8 | 0.114 | 468.28 | 471.86 | -3.58 | 18.19 | 18.26 | -0.4 % | pass |
| bgr_cmp_load | nfet_01v8 | 0.009267 | 0.0 | 0.0709 | 505.91 | 506.11 | -0.21 | 22.25 | 22.29 | -0.2 % | pass |
| bgr_hold | nfet_01v8 | 6.131e-08 | 0.0 | 2.23e-7 |  |  |  |  |  |  | off, outside the tables |

Seventeen rows are compared and all pass. The pull-up, sense, kick and hold devices of the two start-ups are off while the circuit runs, below the tables' IC of 0.01, and are not compared; the reference's comparator runs on its copy of the core's current and is compared. The largest error is that of the reference comparator's input unit bgr_cmp_in (-3.58 mV), whose body on VDD sits 336 mV above its source. Next come the tail sink out_tail (-2.61 mV) and the second-stage sink out_stage (-1.78 mV), whose drains sit at 0.20 and 0.32 V against the 0.6 V of the tables, and whose simulated VGS is higher, as drain-induced barrier lowering predicts. The input units and the kick device of `nvt_bgr` have no row (section 3).

## 11 Design targets

The design targets of this release are tighter than the specification's rows and are given as stretch rows of the sign-off configuration, printed by every `signoff run` and gating nothing. They are given in the following table, from the runs of sections 4 to 6.

| Target | Stretch row | Worst figure | Where | Status |
|---|---|---|---|---|
| Margin at least 65° | margin_target | 68.34° | ff_cold | Met |
| Supply at most 10 uA | supply_target | 9.16 uA | ff_hot | Met (10.42 uA under the declared law at commit 63f663a, section 12) |
| Offset sigma at most 2.5 mV | offset_target | 1.56 mV | tt_room | Met |
| Systematic V(VS) - V(VTREF) within 1 mV | systematic_offset | -0.036 mV | sf_hot | Met |
| DC loop gain at least 60 dB | loop_gain | 54.28 dB | fs_hot | Missed at sf_hot and fs_hot |
| BN from 0.12 V to 0.45 V | bn_range | 0.437 V | fs_cold | Met |
| Tail VDS at least 4 UT + 20 mV | tail_headroom | 45.4 mV above | fs_cold | Met |
| BN within 2 % by 30 us after the ramp | startup_ramp_target | 32.8 us | ss_cold | Missed at ss_cold and sf_cold |
| BN within 2 % by 30 us from the zero state | startup_zero_state_target | 25.6 us | ss_cold | Met |
| Spread ratio at most 0.05 | spread_target | 0.2075 | | Missed |
| Margin at least 55° at 1.08 V | phase_margin_1v08 | 68.60° | ff_cold | Met |
| BN from 0.12 V to 0.45 V at 1.08 V | bn_range_1v08 | 0.430 V | fs_cold | Met |
| Well current at most 1 uA at 1.08 V | well_current_1v08 | 31.6 nA | fs_hot | Met |
| Tail margin at least 0 at 1.08 V | tail_headroom_1v08 | 46.2 mV | fs_cold | Met |
| Supply at most 20 uA at 1.08 V | supply_current_1v08 | 9.03 uA | ff_hot | Met |

The loop gain misses at the two hot ends, where the second stage's sink nears the edge of saturation (sf_hot) and the sense well's junction loads BNDRV (fs_hot). The start-up misses and the spread ratio, which is the bandgap's own temperature slope, are the bandgap's (section 12). All of them stand in the pending row nvtctrl_sky130:spec:vtref_window.

## 12 VTREF against the supply

The sense VGS that the loop must match is set by the PTAT current and does not follow the supply, so VTREF must not follow it either. The divider `nvt_vref` gives 18/38 of VDD, 511.66 mV at 1.08 V, and the compensated VGS falls with it by 57 mV. The supply study sets the divider against the bandgap reference `nvt_bgr` in the closed loop on the schematic, and the generator takes the bandgap.

### 12.1 Bandgap reference

`nvt_bgr` is a current-mode bandgap of the kind that divides VBE and the PTAT term in resistors. Q1 (one sky130_fd_pr__pnp_05v5_W3p40L3p40) sits on node A, and Q2 (eight such PNPs) sits on node QB behind R1 from node B. R2 loads each of A and B, and R3 carries the mirrored sum to VTREF. The resistors count 10, 105 and 50 lengths of the PTAT's xhigh_po unit (4.96 um), drawn as 2, 21 and 10 devices of 24.8 um, because the kit's resistor body is a behavioural element whose evaluation set the generator's transient run time (the loop bench at ss_cold took 23 s with 270 short devices and takes 6.8 s with 54 long ones). Four pfet_01v8_lvt sources (W = 16 um, L = 4 um) feed each of A, B and VTREF from one gate line PG. A one-stage amplifier (nfet_01v8 pair, pfet_01v8_lvt mirror load, tail biased from a fifth source) holds A and B equal, with 2 pF from PG to A for its margin. The output is

VTREF = R3 (VBE / R2 + UT ln N / R1), with N = 8.

The hand value and the bench `blocks/nvtctrl/benches/bgr.sp` are given in the following table (`signoff sim ... bgr` at tt_room, tt_cold and tt_hot inside `make test` of `.ci/run` on a clean clone at commit 688daf6). The bench reads VBE as V(A) and each resistance on a replica string whose ends follow the cell's own nodes, so that every unit sees its own drop. `tests/unit/bgr_hand.test` holds VTREF to the hand value within 4 % at each temperature and its slope within 0.2 mV/K, which a factor of 2 on either term or a PTAT term of the wrong sign exceeds by far (37 % and 0.9 mV/K or more).

| Corner | VTREF (mV) | VBE (mV) | R1 / R2 / R3 (kOhm) | Hand value (mV) | Error | Supply (uA) |
|---|---|---|---|---|---|---|
| tt_cold | 587.21 | 760.39 | 365.3 / 3836.1 / 1826.8 | 571.05 | +2.8 % | 1.347 |
| tt_room | 576.16 | 633.79 | 365.3 / 3836.3 / 1826.9 | 568.99 | +1.3 % | 1.333 |
| tt_hot | 567.15 | 522.19 | 365.3 / 3836.1 / 1826.7 | 565.11 | +0.4 % | 1.319 |

The start-up has two parts. From the zero-current state an inverter on VTREF (a pfet_01v8 pull-up and an nfet_01v8_lvt sense device, W = 0.42 um, L = 4 um) lifts node SU, and a kick device (nfet_01v8, W = 1 um, L = 1 um) pulls PG down. The inverter lets go while VTREF is still low, and that is not enough by itself: there, at -40 °C, both PNPs carry almost nothing, A and B are I R2 whatever the current I, and the amplifier sees only the mismatch of A and B, which in some dies drives the current down. In that low-current state VTREF / A = R3 / R2 = 0.476 at any current, while at the running point it is 587.21 / 760.39 = 0.77 at tt, -40 °C and 1.09 at 80 °C (the bench bgr.sp, table below). A comparator therefore holds VTREF against the tap of A's R2 string at 13/21 of A, and while VTREF is below the tap its output HK turns on a hold device (nfet_01v8, W = 0.42 um, L = 2 um) that pulls PG down. VTREF passes the tap once Q1 carries about a quarter of its branch's current, and from there on the PNPs' difference drives the amplifier the right way in every sample of section 5. The comparator is a pfet_01v8_lvt pair (W = 1 um, L = 4 um) with an nfet_01v8 mirror load, and its tail is a pfet_01v8_lvt unit on PG, a copy of the core's current, so it needs no bias of its own. At the running point HK sits at VSS.

The simulated slope is -0.167 mV/K against -0.049 mV/K by hand, 0.118 mV/K apart. Most of the difference is the sources' drain voltages: the VTREF sources see V(A) - VTREF more across them than the core's, 173 mV at -40 °C and -45 mV at 80 °C, which puts their current 2.2 % high cold and 0.4 % low hot. The falling VTREF keeps the fastest corner hot and the slowest corner cold inside the BN range.

### 12.2 Study

Each circuit is run in the generator at the 11 corners at 1.2 V and 1.08 V, from the state where a 10 us supply ramp settles (section 4), once with the xhigh_po body as ngspice simulates it and once with the model's declared temperature law (design review R20). The declared law acts on renamed copies of the kit's resistor subcircuit, which `blocks/nvtctrl/study/declared.tcl` writes with every schematic into `build/study/declared` and which `signoff sim -D cells=build/study/declared` takes in place of the schematics. Under it the PTAT core's current rises 2.031 times from -40 °C to 80 °C at tt against 1.504 times under the simulated law (0.3206 to 0.6511 uA against 0.3774 to 0.5676 uA), which shows that the law acted. The hand ratio of the body's resistance, (1 + 65 tc1 + 65^2 tc2) / (1 - 55 tc1 + 55^2 tc2) with tc1 = -2.47e-3 and tc2 = 2.7e-6, is 1.3435, and the simulated rise grows by 1.350.

All other figures of this section were made by `make supply-study` on the files of commit 63f663a, which writes the tables with `blocks/nvtctrl/study/supply.tcl` to `build/study/supply/tables.md`. Each cell gives the least and the greatest value over the 11 corners with the corners where they lie.

The bandgap `nvt_bgr` (`nvtctrl.spice`) gives the figures in the following table.

| Figure | 1.2 V | 1.08 V | 1.2 V, declared law | 1.08 V, declared law |
|---|---|---|---|---|
| VTREF (mV) | 566.03 (sf_hot) to 588.49 (ss_cold) | 565.89 (sf_hot) to 589.46 (ss_cold) | 568.11 (sf_hot) to 587.22 (ss_cold) | 567.97 (sf_hot) to 588.16 (ss_cold) |
| BN (V) | 0.134 (sf_hot) to 0.437 (fs_cold) | 0.129 (sf_hot) to 0.430 (fs_cold) | 0.168 (sf_hot) to 0.432 (fs_hot) | 0.162 (sf_hot) to 0.428 (fs_hot) |
| V(VS) - V(VTREF) (mV) | -0.036 (sf_hot) to 0.025 (fs_cold) | -0.036 (sf_hot) to 0.028 (fs_cold) | -0.026 (sf_hot) to 0.028 (fs_hot) | -0.025 (sf_hot) to 0.031 (fs_hot) |
| Loop gain (dB) | 54.28 (fs_hot) to 67.52 (fs_cold) | 54.54 (fs_hot) to 67.17 (fs_cold) | 50.73 (fs_hot) to 67.28 (fs_cold) | 51.18 (fs_hot) to 66.95 (fs_cold) |
| Margin (°) | 68.31 (ff_cold) to 73.99 (ss_hot) | 68.57 (ff_cold) to 74.12 (ss_hot) | 68.13 (ff_hot) to 73.73 (ss_hot) | 68.33 (ff_hot) to 73.84 (ss_hot) |
| Supply (uA) | 4.73 (ss_cold) to 9.15 (ff_hot) | 4.63 (ss_cold) to 9.02 (ff_hot) | 3.98 (ss_cold) to 10.42 (ff_hot) | 3.90 (ss_cold) to 10.28 (ff_hot) |
| Well current (nA) | -0.0007 (sf_cold) to 35.0 (fs_hot) | -0.0001 (ff_cold) to 31.7 (fs_hot) | -0.0009 (sf_cold) to 79.2 (fs_hot) | -0.0003 (ff_cold) to 71.0 (fs_hot) |
| Tail margin (mV) | 45.4 (fs_cold) to 107.0 (sf_hot) | 46.2 (fs_cold) to 106.9 (sf_hot) | 48.6 (fs_cold) to 104.0 (sf_hot) | 49.3 (fs_cold) to 103.8 (sf_hot) |

At sf_cold and 1.08 V the 1.08 V columns have no figure. At commit 63f663a the reference's start-up had no hold (section 12.1), and there the reference sat near VTREF = 0.29 V for 0.4 to 0.6 ms after the ramp, past the end of the loop bench's 400 us settle, so the bench stopped. With the hold, `make loop` at commit 688daf6 gives at sf_cold and 1.08 V a margin of 72.60°, a loop gain of 61.90 dB, BN 0.194 V, 5.27 uA of supply, a well current of -0.0008 nA and a tail margin of 90.0 mV, all inside the ranges of the 1.08 V column above. The declared law has not been run there since.

The divider `nvt_vref` (`study/nvtctrl_divider.spice`) gives the figures in the following table.

| Figure | 1.2 V | 1.08 V | 1.2 V, declared law | 1.08 V, declared law |
|---|---|---|---|---|
| VTREF (mV) | 568.52 | 511.66 | 568.52 | 511.66 |
| BN (V) | 0.124 (sf_hot) to 0.496 (fs_cold) | 0.346 (sf_hot) to 0.667 (fs_cold) | 0.166 (sf_hot) to 0.469 (fs_cold) | 0.385 (sf_hot) to 0.733 (fs_hot) |
| V(VS) - V(VTREF) (mV) | -0.040 (sf_hot) to 0.035 (fs_cold) | 0.011 (sf_hot) to 1.363 (fs_hot) | -0.026 (sf_hot) to 0.033 (fs_hot) | 0.020 (sf_hot) to 11.583 (fs_hot) |
| Loop gain (dB) | 54.57 (fs_hot) to 68.00 (fs_cold) | 19.82 (fs_hot) to 67.94 (ff_cold) | 49.94 (fs_hot) to 67.79 (fs_cold) | -19.10 (fs_hot) to 67.86 (tt_cold) |
| Margin (°) | 73.98 (ff_cold) to 78.98 (ss_hot) | 72.88 (ff_cold) to 94.78 (fs_hot) | 74.27 (ff_hot) to 78.78 (ss_hot) | 0 (fs_hot) to 89.26 (ss_hot) |
| Supply (uA) | 4.35 (ss_cold) to 8.62 (ff_hot) | 4.24 (ss_cold) to 16.12 (fs_hot) | 3.66 (ss_cold) to 9.83 (ff_hot) | 3.57 (ss_cold) to 157.96 (fs_hot) |
| Well current (nA) | -0.0001 (sf_cold) to 32.9 (fs_hot) | 0.0065 (sf_cold) to 8,780 (fs_hot) | -0.0004 (sf_cold) to 90.1 (fs_hot) | 0.0032 (sf_cold) to 149,500 (fs_hot) |
| Tail margin (mV) | 30.1 (fs_cold) to 109.1 (sf_hot) | -16.3 (fs_cold) to 62.1 (sf_hot) | 34.2 (fs_cold) to 104.3 (sf_hot) | -12.3 (fs_cold) to 57.3 (sf_hot) |

At 1.08 V under the declared law the divider's loop fails at fs_hot: BN reaches 0.733 V, the well draws 149.5 uA, the supply 158 uA, the loop gain is -19.1 dB and the bench gives no margin, because the return ratio at 1 mHz is not positive.

The figures at tt_room and over the process corners are given in the following table.

| Figure | Bandgap | Divider |
|---|---|---|
| sigma(VTREF), 60 samples at tt_room | 12.44 mV | 3.05 mV |
| sigma(V(VS) - V(VTREF)), the same samples | 1.49 mV | 1.54 mV |
| VTREF at 1.08 V, 1.2 V and 1.32 V, tt_room | 576.31, 576.16, 576.10 mV | 511.66, 568.52, 625.38 mV |
| VTREF over 1.08 V to 1.32 V | 0.21 mV | 113.72 mV |
| Spread ratio at 1.2 V (spread command) | 0.2075 | 0.00069 |
| Compensated spread | 22.51 mV | 0.075 mV |

The bandgap's spread ratio is its own temperature slope: the compensated VS follows VTREF, which falls 19.0 to 21.0 mV from -40 °C to 80 °C at each process corner, against an uncompensated spread of 108.51 mV.

### 12.3 Choice

The rows that the choice weighs are every binding row at 1.2 V with the spread ratio at or under 0.3, and the loop's range at 1.08 V at every corner (margin at least 55°, BN from 0.12 V to 0.45 V, well current at most 1 uA, tail margin at least 0, supply current at most 20 uA). Both circuits keep every binding row at 1.2 V on the schematic, and at commit 63f663a neither kept the range at 1.08 V at every corner. Their misses then are given in the following table. With the hold in its start-up (commit 688daf6), the bandgap keeps that range at all 11 corners under the simulated law (section 11).

| Misses at 1.08 V | Bandgap | Divider |
|---|---|---|
| Simulated law | sf_cold: no figure (5 rows) at commit 63f663a; none with the hold (commit 688daf6) | BN above 0.45 V at 9 corners (0.667 V at fs_cold), well current 8.78 uA at fs_hot, tail margin -16.3 mV (fs_cold) and -6.6 mV (ss_cold): 12 |
| Declared law | sf_cold: no figure (5 rows) at commit 63f663a; not run since | BN above 0.45 V at 9 corners (0.733 V at fs_hot), well current above 1 uA at ss_hot and fs_hot (149.5 uA), tail margin below 0 at ss_cold and fs_cold, supply 158 uA and no margin at fs_hot: 15 |

The bandgap has fewer misses, and `nvtctrl.spice` takes it. Its own misses stand in `signoff/pending`: VTREF's sigma of 12.44 mV against the 3 mV target of the reference, its start-up times over the 30 us target at ss_cold and sf_cold and its spread ratio over the 0.05 target (row nvtctrl_sky130:spec:vtref_window), two devices whose currents lie outside the tool's tables (rows ilibs:sky130:no_row_bgr_in and ilibs:sky130:no_row_bgr_kick, section 3), and its layout (row unbuilt:nvtctrl_sky130:nvt_bgr). With it the generator draws 4.73 to 9.16 uA at 1.2 V (ff_hot the most, `make loop` at commit 688daf6) and up to 10.42 uA under the declared law at commit 63f663a.

The DC temperature sweeps of the spread command need gmin stepping at about half of their points with either circuit (22 of the 50 points at tt with the divider, 24 with the bandgap). With the bandgap one step overflowed an xhigh_po body's expression at sf, until `spread.cir` gave the reference's nodes a nodeset near their values at -40 °C. The loop bench's settle transient now starts from every node at 0 V with uic, because with its zero nodesets in a first operating point the bandgap's node B ran away to -470 V at ss_cold and 1.08 V.
