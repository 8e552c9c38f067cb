# ilibs: sizing tool for weak and moderate inversion

## 1 Design

ilibs characterises a kit's transistors with ngspice and stores, per device, process corner, temperature and channel length, the EKV parameters that the solver needs: the slope factor n, the specific current per square Ispec_sq, the threshold VT0, the body-effect slopes for forward and reverse bias, and the simulated gm/ID at 20 inversion coefficients. Pelgrom coefficients come from Monte Carlo pairs of the kit's mismatch sections. The tables are generated files, committed in `ilibs/data/KIT/` with the command that wrote them in their header. This release holds the characterisation of SKY130. The solver (`ilibs size`) and its proof against independent ngspice runs are not built yet.

The commands are given in the following table. Each takes `--help`.

| Command | Does |
|---|---|
| `ilibs characterise KIT [--devices ...] [--corners ...] [--temps ...] [--lengths ...] [--jobs N] [--out DIR] [--work DIR]` | Writes and runs the decks, reduces the curves and writes one table per device |
| `ilibs compare NEW REFERENCE` | Finds every row of NEW in REFERENCE and fails on a missing row or a column past its limit |

An unknown kit, an unset PDK_ROOT, a missing model file, or a device, corner, temperature or length that the kit does not hold stops the command with an error before any deck runs.

## 2 Characterisation

### 2.1 Decks

Each deck runs in a folder of its own under `build/ilibs/KIT/`, as one ngspice process with one thread, with the kit's init file copied beside it as `.spiceinit`. Up to `--jobs` decks run at once (by default, one per core), and a line `done/total name` is printed as each one ends. A deck fails when ngspice exits with an error, when its log reports an error, an aborted analysis or a missing vector, when it does not reach its closing echo, or when an output file is missing, short, or holds a line that is not a row of numbers. Every analysis is preceded by `destroy all`, so that a failed analysis leaves no earlier plot for `wrdata` to write. One failed deck stops further launches and makes the command fail, and the tables are written only after every deck has passed. A table is written beside its target and renamed, so a failed run leaves the committed table in place. No deck is retried, and nothing is limited by time.

The sweep settings are given in the following table. Voltages are in the device's own sign (VSG, VSD and VBS for a PMOS, so that a positive VSB is reverse bias for both polarities).

| Setting | SKY130 |
|---|---|
| Model sections | tt, ss, ff, sf, fs of `libs.tech/combined/sky130.lib.spice` |
| Temperatures | -40, -10, 25, 55, 80 °C, set by `option temp` inside one deck |
| Channel lengths | 0.5, 1, 2, 4 um |
| Width of the sweep device | 4 um at every length |
| VGS | -0.4 V to 1.8 V in 5 mV steps, at VDS = 0.6 V (VDD/2) |
| VSB | -0.4 V (forward) to 0.4 V (reverse) in 0.1 V steps |
| Mismatch section | tt_mm at 25 °C, `.option seed` fixed per device and length |
| Mismatch pairs | 60 pairs at each of the widths 0.42, 1.5, 6, 24 and 64 um, all in one deck per length |

The sweep deck holds one device per length at one corner, with every temperature and body voltage, so a full SKY130 run has 20 sweep decks and 16 mismatch decks. The regular SKY130 PMOS `pfet_01v8` is swept like the others but has no table (section 5).

### 2.2 Reduction

The reduction uses the charge-based EKV relations of the lecture "Weak Inversion Operation" (sections on the inversion coefficient and on current efficiency), in the forms that the solver will use: IC = ID / (Ispec_sq W/L) = q^2 + q, gm n UT / ID = 1 / (1 + q), and VGS - VT = n UT (2q + ln q). gm/ID is taken as the central difference of ln ID over VGS. The steps are given in the following table.

| Quantity | Rule |
|---|---|
| n | 1 / (UT (gm/ID)max (1 + q)), where (gm/ID)max is the peak of the weak-inversion plateau and q its own small charge, iterated with Ispec_sq |
| Ispec_sq | Median of ID / (IC W/L) over the points past the peak with q = ID / (gm n UT) - 1 between 0.5 and 2 |
| VT0 | Median of VGS - n UT (2q + ln q) over the points with IC between 0.75 and 6, at VSB = 0 |
| gamma_fwd, gamma_rev | VT found by the same rule at every VSB, with n and Ispec_sq of VSB = 0, and a slope through VT0 fitted over the forward and the reverse points apart, stored as a positive dVT/dVSB |
| gm/ID grid | Simulated gm/ID interpolated in ln ID at 20 log-spaced IC from 0.01 to 30, at VSB = 0 |

A curve is refused, with the device, corner, temperature and length named, when any limit of the following table is broken. A device with a refused curve gets no table, and the command fails after writing the tables of the other devices.

| Limit | Value |
|---|---|
| Plateau | The points within 5 % of the peak gm/ID must span 1 decade of current or more |
| Peak | Not at the top of the sweep |
| Moderate-inversion window | 5 points or more |
| n | 1.0 to 3.0 |
| Grid | The sweep must reach IC = 30, and IC = 0.01 must lie above the plateau's low end |
| Body slopes | One forward and one reverse point or more, both slopes positive |

The plateau rule requires the sweep to reach a decade into weak inversion. On an ideal EKV curve the gm/ID falls 5 % below its weak-inversion value at IC = 0.055, so a plateau of one decade means that the sweep reaches IC = 0.0055 or less.

### 2.3 Mismatch

Each mismatch deck sweeps VGS for 60 pairs at each width, every instance drawing its own mismatch. For each pair, ln(I1/I2) is fitted as a straight line in the pair's gm/ID, from the gm/ID peak up to where gm/ID falls to 20 % of it, so that ln(I1/I2) = dbeta/beta - (gm/ID) dVT gives the pair's dVT and dbeta/beta. The stored figures per width are A_VT = sigma(dVT) sqrt(W L), A_beta = sigma(dbeta/beta) sqrt(W L), and the correlation rho of dVT and dbeta/beta over the 60 pairs. The fitted range of areas at a length runs from the narrowest to the widest mismatch width times that length.

## 3 Stored tables

Each device has one tab-separated file, `ilibs/data/KIT/DEVICE.tsv`, with one row per corner, temperature and length. Comment lines at the top name the generating command. The columns are given in the following table.

| Column | Unit | Meaning |
|---|---|---|
| corner, temp_c, l_um | | Process corner, temperature (°C), channel length (um) |
| w_um | um | Width of the sweep device |
| n | | Slope factor |
| ispec_sq_na | nA | Specific current per square |
| vt0_mv | mV | EKV threshold at VSB = 0, in the device's own sign |
| gamma_fwd, gamma_rev | V/V | dVT/dVSB over 0.4 V of forward and of reverse bias |
| mm_area_min_um2, mm_area_max_um2 | um^2 | Fitted range of areas at this length |
| avt_wW_mv_um, abeta_wW_pct_um, rho_wW | mV um, % um | A_VT, A_beta and their correlation at mismatch width W (the same on every row of a length) |
| gmid_icX | 1/V | Simulated gm/ID at IC = X |

CI characterises a fixed subset again (nfet_01v8, tt and ss, -40 and 80 °C, L = 1 um, and its mismatch deck) and compares it with the committed rows by `ilibs compare`. The limits are 0.002 on n, 0.5 % on Ispec_sq and gm/ID, 0.5 mV on VT0, 0.002 on the body slopes, 1 % on A_VT and A_beta, and 0.01 on rho.

## 4 SKY130 results

The figures of this section come from the committed tables, written by `ilibs characterise sky130` (`make characterise`) on ngspice-45. The EKV parameters at tt, 25 °C are given in the following table.

| Device | L (um) | n | Ispec_sq (nA) | VT0 (mV) | gamma_fwd | gamma_rev |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.5 | 1.448 | 992.4 | 662.98 | 0.238 | 0.200 |
| nfet_01v8 | 1 | 1.411 | 961.8 | 627.81 | 0.257 | 0.211 |
| nfet_01v8 | 2 | 1.460 | 1211.2 | 619.57 | 0.261 | 0.219 |
| nfet_01v8 | 4 | 1.453 | 1141.6 | 601.27 | 0.265 | 0.223 |
| nfet_01v8_lvt | 0.5 | 1.382 | 970.9 | 551.40 | 0.190 | 0.158 |
| nfet_01v8_lvt | 1 | 1.294 | 774.1 | 505.14 | 0.200 | 0.164 |
| nfet_01v8_lvt | 2 | 1.251 | 692.7 | 479.26 | 0.215 | 0.175 |
| nfet_01v8_lvt | 4 | 1.207 | 599.7 | 457.12 | 0.224 | 0.184 |
| pfet_01v8_lvt | 0.5 | 1.522 | 137.5 | 382.67 | 0.248 | 0.207 |
| pfet_01v8_lvt | 1 | 1.535 | 166.8 | 456.42 | 0.274 | 0.229 |
| pfet_01v8_lvt | 2 | 1.471 | 123.5 | 447.47 | 0.278 | 0.232 |
| pfet_01v8_lvt | 4 | 1.490 | 128.2 | 457.86 | 0.278 | 0.233 |

At L = 1 um, VT0 of nfet_01v8 spans 580.36 mV (sf, 80 °C) to 687.08 mV (fs, -40 °C), and that of pfet_01v8_lvt spans 213.40 mV (fs, 80 °C) to 703.74 mV (sf, -40 °C). The kit's sf section is therefore the fast NMOS and slow PMOS corner, the reverse of its header's description, as the sense cell showed (ILIBS Architecture, section 5.1). The forward body slope of nfet_01v8 at L = 4 um is 0.265 at tt, 25 °C, against the 0.256 that the sense bench measures over 0.4 V of forward bias on the extracted `nvt_sense`.

The Pelgrom coefficients are compared with the kit's mismatch cards, where the pair's A_VT is sqrt(2) times the one-device VT sigma times sqrt(W L), with nfet_01v8's size factors applied. The geometric mean over the five widths of stored over card A_VT is given in the following table (`tests/unit/ilibs_hand.test`, limit 15 %).

| Device | Card A_VT (mV um) | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|---|
| nfet_01v8 | 4.75 times size factors | 0.958 | 0.952 | 0.978 | 0.982 |
| nfet_01v8_lvt | 7.72 | 0.955 | 0.967 | 1.046 | 0.998 |
| pfet_01v8_lvt | 15.40 | 1.035 | 0.930 | 1.024 | 0.953 |

nfet_01v8's mismatch does not scale as 1/sqrt(W L). Its stored A_VT is 8.561 mV um at W = 0.42 um, L = 0.5 um and 4.624 mV um at W = 64 um, L = 4 um, a ratio of 1.85 (the card's factors give 2.25). The lvt devices carry their mismatch outside the size factors, so their A_VT is one figure at every size. The kit has no mobility mismatch. The stored A_beta is therefore the part of the VT shift that the pair fit assigns to beta through mobility reduction, with rho near -1 for the NMOS (0.04 to 0.11 % um) and +1.000 for pfet_01v8_lvt (1.6 to 2.2 % um at L = 1 um). The two terms must be treated as correlated where A_beta matters.

The other figures compared with a second method are given in the following table (`tests/unit/ilibs_hand.test`).

| Figure | Stored | Second method | Limit | Result |
|---|---|---|---|---|
| n, nfet_01v8, tt, -40 °C, L = 1 um | 1.415 | 1.421 (swing of 65.73 mV per decade between the raw points at 0.104 nA and 1.011 nA) | 10 % | Met |
| n, nfet_01v8, tt, 80 °C, L = 1 um | 1.409 | 1.412 (98.94 mV per decade) | 10 % | Met |
| Ispec_sq, nfet_01v8, tt, 25 °C, L = 1 um | 961.8 nA | 409.3 nA (2 n u0 Cox UT^2 of card nshort_model.21) | 10 % | Missed, ratio 2.35 |
| Ispec_sq, nfet_01v8_lvt | 774.1 nA | 424.5 nA (nlowvt_model.21) | 10 % | Missed, ratio 1.82 |
| Ispec_sq, pfet_01v8_lvt | 166.8 nA | 50.73 nA (plowvt_model.20) | 10 % | Missed, ratio 3.29 |

The Ispec_sq misses stand in `signoff/pending`. The reduction returns Ispec_sq within 0.2 % from synthetic EKV curves (`tests/unit/ilibs.test`), so the gap lies between the ideal relation and the model card. The card's u0 is a fitting parameter of BSIM4, whose negative mobility coefficient ua and whose moderate-inversion smoothing give the model more current in moderate inversion than u0 and the oxide predict. The stored Ispec_sq is the one for which the relation's gm/ID matches the simulated gm/ID at IC = 1, within 0.2 % (nfet_01v8), 2.3 % (nfet_01v8_lvt) and 6.9 % (pfet_01v8_lvt) at tt, 25 °C, L = 1 um.

The relation gm n UT / ID = 1 / (1 + q) with the plateau's n does not follow the simulated curves across weak inversion. The largest excess of the relation over the stored grid between IC = 0.01 and 1 is given in the following table. It was computed from the committed tables.

| Device | tt, 25 °C, L = 1 um | Worst row of the table |
|---|---|---|
| nfet_01v8 | +11.4 % at IC = 0.054 | +18.6 % (ff, -40 °C, L = 0.5 um, IC = 0.082) |
| nfet_01v8_lvt | +13.8 % at IC = 0.082 | +26.3 % (fs, -40 °C, L = 4 um, IC = 0.125) |
| pfet_01v8_lvt | +23.2 % at IC = 0.082 | +40.0 % (ss, -40 °C, L = 2 um, IC = 0.082) |

The simulated gm/ID falls from its plateau long before IC = 0.1, because the slope of the BSIM4 curves keeps falling through weak inversion. For nfet_01v8 at tt, 25 °C, L = 1 um, the grid gives 1/(UT gm/ID) = 1.73 at IC = 0.125, where the relation gives n (1 + q) = 1.58. A solver that takes gm/ID from the relation would miss the 10 % tolerance of the proof in weak inversion, so gm/ID must come from the stored grid.

## 5 Refused device

The regular PMOS `pfet_01v8` has no table. Its model conducts through a steep path at low current and through the main channel above it. At tt, -40 °C, L = 0.5 um (read off the raw sweep of the same run), gm/ID peaks at 35.3 /V at 17 pA, where 1/(UT gm/ID) is 1.41, and 1/(UT gm/ID) lies between 1.9 and 2.4 from 1 nA to 1 uA. The plateau therefore spans 0.74 to 0.97 decades in 16 of the device's 100 curves (all at -40 °C or -10 °C, L = 1 to 4 um), and the reduction refuses them. In the curves it accepts, the plateau it finds is the steep path's, which does not describe the device where a design would bias it. The blocks do not use this device (ILIBS Architecture, section 5.2), and the refusal stands in `signoff/pending`.

## 6 Run time

The full SKY130 characterisation writes 36 decks (20 sweeps and 16 mismatch decks). On this 8-core machine it took 27.7 s of wall time with 8 workers and 98.5 s with `--jobs 2`, using 180 s to 184 s of CPU time. Both runs wrote identical tables. The CI subset (3 decks) takes about 7 s, and its comparison with the committed rows found no deviation in any column.

## 7 Known limits

The sweep device is 4 um wide at every length, and the narrow-width effect is not in the tables. The sense cell's W = 1 um units show it. At tt, 25 °C and 1.25 uA, the L = 4 um row predicts a VGS of 635.0 mV for the four parallel units (IC = 1.10), while the sense bench measures 650.95 mV on the extracted cell. The solver and its proof, the per-area use of the Pelgrom coefficients, and the refusal of sizes outside the fitted range belong to the next release.
