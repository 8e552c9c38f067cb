# ilibs: sizing tool for weak and moderate inversion

## 1 Design

ilibs characterises a kit's transistors with ngspice and stores, per device, process corner, temperature, channel length and width, the EKV parameters that the solver needs: the slope factor n, the specific current per square Ispec_sq, the threshold VT0, the body-effect slopes for forward and reverse bias, and the simulated gm/ID at 20 inversion coefficients. Pelgrom coefficients come from Monte Carlo pairs of the kit's mismatch sections. The tables are generated files, committed in `ilibs/data/KIT/` with the command that wrote them in their header. The solver (`ilibs size`) sizes a device or a block's list of devices from the tables alone, and `ilibs prove` holds its predictions against independent ngspice runs. It covers SKY130 (`nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8_lvt`; `pfet_01v8` is refused, section 8) and IHP SG13G2 (`sg13_lv_nmos`, `sg13_lv_pmos`). Everything that differs between the kits is in the kit files `ilibs/kits/KIT.tcl`: model file and sections, init file and its environment, sweep ranges, lengths and widths.

The commands are given in the following table. Each takes `--help`.

| Command | Does |
|---|---|
| `ilibs characterise KIT [--devices ...] [--corners ...] [--temps ...] [--lengths ...] [--jobs N] [--out DIR] [--work DIR]` | Writes and runs the decks, reduces the curves and writes one table per device |
| `ilibs compare NEW REFERENCE` | Finds every row of NEW in REFERENCE and fails on a missing row or a column past its limit |
| `ilibs size KIT DEVICE --id I --l L (--ic IC \| --gmid G \| --w W) [--vsb V] [--corner C] [--temp T] [--data DIR]` | W, L, IC, VGS, gm/ID and pair sigma(Vos) at the asked point, then the same W and L at every stored corner and temperature |
| `ilibs size --request FILE [--data DIR]` | One row per device of a block's request (section 6) |
| `ilibs prove KIT [--cases FILE] [--pending FILE] [--data DIR] [--jobs N] [--work DIR]` | The proof of section 7 |

An unknown kit, an unset PDK_ROOT, a missing model file, or a device, corner, temperature or length that the kit does not hold stops the command with an error before any deck runs.

## 2 Characterisation

### 2.1 Decks

Each deck runs in a folder of its own under `build/ilibs/KIT/`, as one ngspice process with one thread, with the kit's init file copied beside it as `.spiceinit` and the environment that the kit file names (SG13G2's init file loads the PSP model from `$PDK_ROOT/$PDK`, so ngspice runs with PDK=ihp-sg13g2). Up to `--jobs` decks run at once (by default, one per core), and a line `done/total name` is printed as each one ends. A deck fails when ngspice exits with an error, when its log reports an error, an aborted analysis or a missing vector, when it does not reach its closing echo, or when an output file is missing, short, or holds a line that is not a row of numbers. Every analysis is preceded by `destroy all`, so that a failed analysis leaves no earlier plot for `wrdata` to write. One failed deck stops further launches and makes the command fail, and the tables are written only after every deck has passed. A table is written beside its target and renamed, so a failed run leaves the committed table in place. No deck is retried, and nothing is limited by time.

The sweep settings are given in the following table. Voltages are in the device's own sign (VSG, VSD and VBS for a PMOS, so that a positive VSB is reverse bias for both polarities).

| Setting | SKY130 | SG13G2 |
|---|---|---|
| Model sections | tt, ss, ff, sf, fs of `libs.tech/combined/sky130.lib.spice` | mos_tt, mos_ss, mos_ff, mos_sf, mos_fs of `libs.tech/ngspice/models/cornerMOSlv.lib`, named per corner in the kit file |
| Temperatures | -40, -10, 25, 55, 80 °C, set by `option temp` inside one deck | The same |
| Channel lengths | 0.5, 1, 2, 4 um | The same |
| Widths of the sweep devices | 0.42, 1, 2, 4, 7 and 64 um at every length (2, 4, 7 and 64 um for pfet_01v8_lvt) | 0.3, 1, 2, 4, 8 and 16 um |
| VGS | -0.4 V to 1.8 V in 5 mV steps, at VDS = 0.6 V (VDD/2) | -0.4 V to 1.5 V in 5 mV steps, at VDS = 0.6 V |
| VSB | -0.4 V (forward) to 0.4 V (reverse) in 0.1 V steps | The same |
| Mismatch section | tt_mm at 25 °C, `.option seed` fixed per device and length | mos_tt_mismatch at 25 °C, the same seeds |
| Mismatch pairs | 60 pairs at each of the widths 0.42, 1.5, 6, 24 and 64 um, all in one deck per length | 60 pairs at each of 0.3, 1, 2.5, 6 and 16 um |

The sweep deck holds one device per length and width at one corner, with every temperature and body voltage, so a full SKY130 run has 20 sweep decks and 16 mismatch decks. The widths follow the kit's width bins. At a fixed current per square, VGS moves by 10 to 18 mV between W = 0.42 and 7 um for the NMOS devices and by up to 60 mV for pfet_01v8_lvt (L = 0.5 um), and it stays within 1 mV above 7 um. Below 2 um the low-current hump of pfet_01v8_lvt (section 8) cuts its plateau under one decade at -40 °C and L = 4 um, so those widths are not swept for that device. The regular SKY130 PMOS `pfet_01v8` is swept like the others but has no table (section 8).

A full SG13G2 run has 10 sweep decks and 8 mismatch decks. The SG13G2 model has no width bins, but its threshold moves with the width of a finger. At L = 1 um, tt, 25 °C and 100 nA per um of width, the NMOS VGS is 202 mV from W = 0.5 to 1 um and falls by about 15 mV for each doubling of W above 4 um, to 127 mV at 64 um and 110 mV at 200 um. At L = 4 um and 10 nA per um, the PMOS VSG is 316 to 318 mV from W = 8 to 16 um, 336 mV at 24 um and 463 mV at 64 um. These figures come from single-finger sweeps run here (`sg13_lv_nmos` and `sg13_lv_pmos` with ng = 1, ngspice-45). Measured devices settle above a few um, as reported in the PDK's issue tracker (IHP-Open-PDK issue 46, "VTH vs. W"). The SG13G2 tables therefore stop at W = 16 um, and a wider device is drawn as fingers or units of at most 16 um, which is what the tables describe.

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

Each device has one tab-separated file, `ilibs/data/KIT/DEVICE.tsv`, with one row per corner, temperature, length and width (600 rows for the SKY130 NMOS devices and both SG13G2 devices, 400 for pfet_01v8_lvt). Comment lines at the top name the generating command. The columns are given in the following table.

| Column | Unit | Meaning |
|---|---|---|
| corner, temp_c, l_um, w_um | | Process corner, temperature (°C), channel length and width (um) |
| n | | Slope factor |
| ispec_sq_na | nA | Specific current per square |
| vt0_mv | mV | EKV threshold at VSB = 0, in the device's own sign |
| gamma_fwd, gamma_rev | V/V | dVT/dVSB over 0.4 V of forward and of reverse bias |
| mm_area_min_um2, mm_area_max_um2 | um^2 | Fitted range of areas at this length |
| avt_wW_mv_um, abeta_wW_pct_um, rho_wW | mV um, % um | A_VT, A_beta and their correlation at mismatch width W (the same on every row of a length) |
| gmid_icX | 1/V | Simulated gm/ID at IC = X |

CI characterises a fixed subset of each kit again and compares it with the committed rows by `ilibs compare`: nfet_01v8 at tt and ss, -40 and 80 °C, L = 1 um, with its mismatch deck, and sg13_lv_nmos at tt and ff, -40 and 80 °C, every length, with its four mismatch decks. The limits are 0.002 on n, 0.5 % on Ispec_sq and gm/ID, 0.5 mV on VT0, 0.002 on the body slopes, 1 % on A_VT and A_beta, and 0.01 on rho.

The SG13G2 subset keeps every length because its sweeps carry solver noise that depends on the other devices in the deck. A subset of sg13_lv_pmos at L = 2 um alone (6 devices in the deck, not 24) missed 110 of the limits against the committed rows, by up to 0.025 in n (1.163 against 1.188, tt, -40 °C, W = 0.3 um), 6 % in Ispec_sq and 1.95 mV in VT0, all at -40 °C and mostly at tt. Its raw currents differed from the full deck's by 2 % near 1 pA and by 0.1 % at 0.27 uA, which are ngspice's default tolerances (abstol 1 pA, reltol 1e-3). Tighter tolerances do not serve the PSP model. On the 24-device deck of sg13_lv_pmos at tt, which takes 5.2 s at the defaults with no failed step, abstol = 1e-15 A made gmin stepping fail at 22 operating points and source stepping at 9 (each rescued by a transient operating point) and took 17.2 s. reltol = 1e-4 with abstol = 1e-14 A still logged 9 failed steps, and reltol = 1e-6 had not ended after about 4 minutes, when it was stopped. With every length in the deck, the subset reproduces the committed rows exactly (deviation 0 in every column, both SG13G2 devices). The stored SG13G2 figures at -40 °C therefore carry about 2 % of solver noise in n and 6 % in Ispec_sq for the narrowest devices (section 10).

## 4 Results

### 4.1 SKY130

The figures of this section come from the committed tables, written by `ilibs characterise sky130` (`make characterise`) on ngspice-45. The EKV parameters at tt, 25 °C and W = 4 um are given in the following table.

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

At L = 1 um and W = 4 um, VT0 of nfet_01v8 spans 580.36 mV (sf, 80 °C) to 687.08 mV (fs, -40 °C), and that of pfet_01v8_lvt spans 213.40 mV (fs, 80 °C) to 703.74 mV (sf, -40 °C). The kit's sf section is therefore the fast NMOS and slow PMOS corner, the reverse of its header's description, as the sense cell showed (ILIBS Architecture, section 5.1). The forward body slope of nfet_01v8 at L = 4 um is 0.265 at tt, 25 °C, against the 0.256 that the sense bench measures over 0.4 V of forward bias on the extracted `nvt_sense`.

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
| Ispec_sq, nfet_01v8, tt, 25 °C, W = 4 um, L = 1 um | 961.8 nA | 409.3 nA (2 n u0 Cox UT^2 of card nshort_model.21) | 10 % | Missed, ratio 2.35 |
| Ispec_sq, nfet_01v8_lvt | 774.1 nA | 424.5 nA (nlowvt_model.21) | 10 % | Missed, ratio 1.82 |
| Ispec_sq, pfet_01v8_lvt | 166.8 nA | 50.73 nA (plowvt_model.20) | 10 % | Missed, ratio 3.29 |
| Ispec_sq, nfet_01v8, tt, 25 °C, W = L = 4 um | 1141.6 nA | 588.7 nA (square law, below) | 40 % | Missed, ratio 1.94 |

The Ispec_sq misses stand in `signoff/pending`. The reduction returns Ispec_sq within 0.2 % from synthetic EKV curves (`tests/unit/ilibs.test`), so the gap lies between the ideal relation and the model card. The card's u0 is a fitting parameter of BSIM4, whose negative mobility coefficient ua and whose moderate-inversion smoothing give the model more current in moderate inversion than u0 and the oxide predict. The stored Ispec_sq is the one for which the relation's gm/ID matches the simulated gm/ID at IC = 1, within 0.2 % (nfet_01v8), 2.3 % (nfet_01v8_lvt) and 6.9 % (pfet_01v8_lvt) at tt, 25 °C, L = 1 um.

The square-law figure comes from one deck of diode-connected devices (W = L = 4 um, tt, 25 °C, VGS from 0 to 1.8 V in 2 mV steps, in the device's own sign). A least-squares line is fitted to sqrt(ID) from VT0 + 0.2 V to VT0 + 0.5 V of the stored row, and its slope s gives Ispec_sq = 4 n^2 UT^2 s^2 / (W/L) with the stored n. For nfet_01v8 the slope is 1.028e-2 sqrt(A)/V and beta_sq = 2 n s^2 is 307 uA/V^2. Moving the window down or up by 0.1 V changes the figure by +5.4 % and -4.2 %. The limit is 40 %, because the fit does not return Ispec_sq even from an ideal EKV curve. At q of 2.7 to 6.7, IC = q^2 + q still bends, and the stored row's own EKV curve reads 906.9 nA (0.79 of its Ispec_sq) through the same fit. The remaining factor of 1.54 lies in the model, whose sqrt(ID) slope falls as VGS rises. pfet_01v8 has no table (section 8), so its square-law test fails until the table is written. Its deck alone gives a slope of 5.603e-3 sqrt(A)/V from VSG = 1.2 to 1.5 V, where the line meets zero at 1.008 V, so beta_sq / 2n is 31.4 uA/V^2 per square.

The relation gm n UT / ID = 1 / (1 + q) with the plateau's n does not follow the simulated curves across weak inversion. The largest excess of the relation over the stored grid between IC = 0.01 and 1 is given in the following table. It was computed from the committed tables.

| Device | tt, 25 °C, W = 4 um, L = 1 um | Worst row of the table |
|---|---|---|
| nfet_01v8 | +11.4 % at IC = 0.054 | +31.2 % (ss, -40 °C, L = 1 um, W = 1 um, IC = 0.125) |
| nfet_01v8_lvt | +13.8 % at IC = 0.082 | +30.0 % (ss, -40 °C, L = 1 um, W = 0.42 um, IC = 0.125) |
| pfet_01v8_lvt | +23.2 % at IC = 0.125 | +47.0 % (ff, -40 °C, L = 1 um, W = 64 um, IC = 0.125) |

The simulated gm/ID falls from its plateau long before IC = 0.1, because the slope of the BSIM4 curves keeps falling through weak inversion. For nfet_01v8 at tt, 25 °C, L = 1 um, the grid gives 1/(UT gm/ID) = 1.73 at IC = 0.125, where the relation gives n (1 + q) = 1.58. A solver that took n from the plateau would miss the 10 % tolerance of the proof in weak inversion, so the solver takes n at the operating IC from the stored grid (section 5).

### 4.2 SG13G2

The figures of this section come from the committed tables, written by `ilibs characterise sg13g2` on ngspice-45 with the PSP 103.6 model of the kit. The EKV parameters at tt, 25 °C and W = 4 um are given in the following table.

| Device | L (um) | n | Ispec_sq (nA) | VT0 (mV) | gamma_fwd | gamma_rev |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.5 | 1.242 | 727.4 | 276.37 | 0.142 | 0.117 |
| sg13_lv_nmos | 1 | 1.224 | 765.9 | 247.26 | 0.143 | 0.117 |
| sg13_lv_nmos | 2 | 1.216 | 784.8 | 228.82 | 0.144 | 0.118 |
| sg13_lv_nmos | 4 | 1.213 | 794.4 | 215.29 | 0.146 | 0.119 |
| sg13_lv_pmos | 0.5 | 1.245 | 207.5 | 377.74 | 0.209 | 0.172 |
| sg13_lv_pmos | 1 | 1.219 | 205.2 | 366.11 | 0.210 | 0.174 |
| sg13_lv_pmos | 2 | 1.209 | 202.0 | 360.03 | 0.210 | 0.174 |
| sg13_lv_pmos | 4 | 1.206 | 199.4 | 357.14 | 0.210 | 0.174 |

Against SKY130's nfet_01v8 at the same size and point, the NMOS slope factor is lower (1.21 to 1.24 against 1.41 to 1.46), its threshold is about 380 mV lower (247.26 against 627.81 mV at L = 1 um), and its body effect is weaker (gamma_fwd 0.14 against 0.24 to 0.27). At L = 1 um and W = 4 um, VT0 of sg13_lv_nmos spans 166.79 mV (ff, 80 °C) to 328.65 mV (ss, -40 °C), and that of sg13_lv_pmos spans 290.25 mV (ff, 80 °C) to 435.34 mV (ss, -40 °C). At 25 °C the NMOS VT0 is 206.89 (ff), 227.07 (fs), 247.26 (tt), 268.54 (sf) and 289.91 mV (ss), and the PMOS VT0 is 318.88 (ff), 342.40 (sf), 366.11 (tt), 388.75 (fs) and 410.63 mV (ss). The kit's sf is therefore the slow NMOS and fast PMOS corner, as its name says, unlike SKY130's.

The mismatch cards give one VT sigma per device, delvto_mm / sqrt(W L) with 3.9 mV um (NMOS) and 2.2 mV um (PMOS), so a pair's A_VT is 5.52 and 3.11 mV um at every size. The geometric mean over the five widths of stored over card A_VT is given in the following table (`tests/unit/ilibs_hand.test`, limit 15 %).

| Device | Card A_VT (mV um) | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|---|
| sg13_lv_nmos | 5.52 | 1.014 | 0.980 | 1.009 | 1.028 |
| sg13_lv_pmos | 3.11 | 1.034 | 1.026 | 0.944 | 0.968 |

The cards also draw a mobility factor (factuo_mm 0.005 and 0.0033 um) and width and length offsets (4 nm and 2 nm), so the stored A_beta (0.58 to 2.43 % um) is a real term here, and rho lies between -0.21 and +0.31 (tt, 25 °C, every length and mismatch width of both devices).

### 4.3 The SG13G2 sense device

The SG13G2 port of NVTCTRL (release 3) starts from the sense NMOS at W = L = 2 um and its forward body bias (ILIBS Architecture, section 9). Its uncompensated VGS over the five corners and -40 to 80 °C, from the tables at VDS = 0.6 V (`ilibs size sg13g2 sg13_lv_nmos --id I --l 2 --w 2`, which prints every stored corner and temperature), and from the sense bench with the device diode-connected as in the cell (`make sense-body-sg13g2`, at the commit that added it), is given in the following table.

| ID (uA) | Tables, VDS = 0.6 V (mV) | Bench, diode-connected (mV) |
|---|---|---|
| 0.1 | 85.6 (ff, 80 °C) to 276.2 (ss, -40 °C), span 190.6 | 102.0 to 283.4, span 181.4 |
| 0.5 | 159.1 to 326.1, span 167.0 | 172.8 to 332.6, span 159.8 |
| 2 | 248.7 to 388.6, span 139.9 | 259.3 to 393.8, span 134.5 |

The least VGS is at ff, 80 °C and the greatest at ss, -40 °C at every current, in both columns. The architecture's 173 to 333 mV at 0.5 uA is the diode-connected figure, which the bench reproduces. The tables lie 13.7 mV lower at ff, 80 °C and 6.5 mV lower at ss, -40 °C, because they hold the device at VDS = 0.6 V, and the drain lowers the threshold more there than at VDS = VGS (0.17 to 0.33 V). The proof checks the tables at both ends (nm_sense_ss_cold and nm_sense_ff_hot in section 7, within 0.04 mV).

The bench also steps BN, the body, from 0 to 0.6 V of forward bias. The drop of VGS at 0.5 uA and its secant slope (VGS(0) - VGS(BN)) / BN are given in the following table for the corners that need the most and the least correction. The `make sense-body-sg13g2` output prints all five corners at -40, 25 and 80 °C.

| Corner | BN 0.1 V | BN 0.2 V | BN 0.3 V | BN 0.4 V | BN 0.5 V | BN 0.6 V |
|---|---|---|---|---|---|---|
| tt, 25 °C | 13.7 mV (0.137) | 28.3 (0.142) | 44.3 (0.148) | 61.8 (0.155) | 81.6 (0.163) | 104.5 (0.174) |
| ss, -40 °C | 12.8 (0.128) | 26.4 (0.132) | 40.9 (0.136) | 56.6 (0.142) | 73.9 (0.148) | 93.1 (0.155) |
| ff, 80 °C | 14.6 (0.146) | 30.4 (0.152) | 47.6 (0.159) | 66.5 (0.166) | 87.0 (0.174) | 107.8 (0.180) |

The stored gamma_fwd at W = L = 2 um, tt, 25 °C is 0.1482, fitted over 0.4 V, which predicts 44.5 mV at 0.3 V against the 44.3 mV of the bench and the architecture's 44 mV. The secant slope rises from 0.137 at 0.1 V to 0.174 at 0.6 V, so the table's linear body term under-predicts the drop above 0.4 V (the solver refuses VSB beyond ±0.4 V). The slow cold corner, which needs the most correction, gets the least: 93.1 mV at BN = 0.6 V against an uncompensated span of 159.8 mV, so forward bias alone leaves about 67 mV of the spread at 0.5 uA, which is the finding R6 of the design review that release 3 starts from.

The body current of the bench is largest hot: 136 nA at BN = 0.6 V (ff, 80 °C, 0.1 uA), 4.9 nA at 0.5 V and 0.18 nA at 0.4 V, and 1.3 nA at 0.6 V at tt, 25 °C. Unlike SKY130's junction model (ILIBS Architecture, section 5.1), this model's junction current falls with temperature, so the cold corners that need the most bias draw the least current. Neither kit models the vertical NPN that forward bias turns on.

The reduction (`blocks/nvtctrl_sg13g2/sense_body.tcl`) refuses a log with a missing or repeated corner or row, a value that is not a number, a failed operating point or no end marker (`tests/unit/sense_body.test`).

## 5 Solver

The solver uses the EKV relations of the lecture "Weak Inversion Operation" (sections "Inversion Coefficient", "IC versus Overdrive Voltage" and "Maximum Current Efficiency") and the pair relation of its section "Matching", in the forms of the following table. UT is kT/q at the asked temperature.

| Relation | Form used |
|---|---|
| Inversion coefficient | IC = ID / (Ispec_sq W/L) = q^2 + q |
| Current efficiency | gm/ID = 2 / (1 + sqrt(1 + 4 IC)) / (n(IC) UT) |
| Gate voltage | VGS = VT + n UT (2q + ln q) at IC = 2, then dVGS = d(ln ID) / (gm/ID) up or down to the asked IC |
| Threshold | VT = VT0 + gamma_fwd VSB for VSB < 0 (forward), VT0 + gamma_rev VSB otherwise |
| Pair offset | sigma(Vos)^2 = (A_VT^2 + (A_beta / (gm/ID))^2 - 2 rho A_VT A_beta / (gm/ID)) / (W L) |

The slope factor in the efficiency is taken at the operating IC, n(IC) = 2 / (1 + sqrt(1 + 4 IC)) / (UT gm/ID), from the stored gm/ID grid and linear in ln IC between its points. On an ideal EKV curve n(IC) is the constant n, and the relations reduce to the lecture's. On the kit's curves n(IC) at IC = 0.01 lies 5 to 17 % above the plateau's n at 25 °C (section 4). The gate voltage starts at IC = 2 (q = 1), the middle of the window in which VT0 was read with the same n, and integrates 1 / (gm/ID) over ln ID by Simpson's rule with 200 steps, so that it follows the simulated slope in weak inversion. The offset carries the correlation term because the stored rho of dVT and dbeta/beta is near -1 (NMOS) and +1 (pfet_01v8_lvt). The lecture's form assumes no correlation. With rho = -1, the two terms add.

The figures are blended linearly in temperature and in ln L and ln W between the stored rows, and ln Ispec_sq is blended in place of Ispec_sq. The Pelgrom figures of a length are blended in ln W between the mismatch widths. With `--ic` or `--gmid` the width sets the row whose Ispec_sq sets the width, so W is found by fixed-point passes from the middle of the stored widths, which settle within 1e-9 in a few passes (60 at most, else the request fails). With `--gmid` the IC is found by bisection on the falling side of the blended gm/ID curve above its greatest value.

A request is refused, with the reason printed, when any of the following holds: a current, length, width, IC or gm/ID that is not a positive number (a word, an engineering suffix such as `1u`, nan or inf included); a temperature, length or width outside the stored range; a source-body voltage outside the swept -0.4 to 0.4 V; IC outside 0.01 to 30; a gm/ID above the greatest or below the least of the curve; a size outside the fitted Pelgrom range; a corner that is not stored; none or more than one of `--ic`, `--gmid` and `--w`; or a device without a table. A stored point at another corner or temperature that falls outside a range is printed as refused in the spread list. `tests/unit/ilibs_solve.test` checks each limit on both sides with an ideal EKV table, on which the solver returns VT0 + n UT (2q + ln q) within 50 uV from IC = 0.01 to 30.

## 6 Sizing requests

A block's request is a Tcl file that names the kit and lists its devices with the options of `ilibs size` (`kit sky130`, then `device NAME DEVICE --id ... --l ... --ic ...`). It is read in a safe interpreter, so it can hold nothing but these two commands. `make` runs `ilibs size --request blocks/nvtctrl/sizing.tcl` on the committed tables, with no simulation. Its output, at tt and 25 °C, is given in the following table. The VGS span runs over the five corners and five stored temperatures at the same W and L.

| Device | Model | ID (uA) | W (um) | L (um) | IC | VGS (mV) | gm/ID (1/V) | sigma(Vos) (mV) | VGS span (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ptat_n1 | nfet_01v8 | 0.5 | 8.000 | 2 | 0.102 | 530.4 | 22.87 | 1.383 | 456 to 615 |
| ptat_n2_unit | nfet_01v8 | 0.0625 | 8.000 | 2 | 0.0127 | 443.1 | 24.65 | 1.382 | 354 to 544 |
| ptat_p | pfet_01v8_lvt | 0.5 | 3.083 | 4 | 5.0 | 612.2 | 9.85 | 3.691 | 394 to 844 |
| sense | nfet_01v8 | 1.25 | 1.767 | 4 | 2.5 | 702.5 | 12.14 | 1.766 | 650 to 762 |
| amp_in | nfet_01v8_lvt | 0.25 | 20.921 | 1 | 0.015 | 349.2 | 27.08 | 1.831 | 267 to 442 |
| amp_mirror | pfet_01v8_lvt | 0.25 | 6.500 | 4 | 1.17 | 507.1 | 14.77 | 2.317 | 270 to 762 |
| amp_tail | nfet_01v8_lvt | 0.5 | 0.968 | 4 | 3.0 | 572.2 | 12.98 | 4.011 | 519 to 632 |
| amp_cs | nfet_01v8_lvt | 2 | 4.264 | 1 | 0.60 | 503.5 | 20.00 | 3.619 | 440 to 577 |
| amp_load | pfet_01v8_lvt | 2 | 12.453 | 4 | 5.0 | 623.6 | 10.17 | 1.488 | 407 to 855 |

The PTAT core's eight-unit device is listed as one W = 8 um unit at an eighth of the branch current, so its row holds the ratio exactly. The differences from the plan (ILIBS Architecture, sections 5.1 to 5.3) are the following. The sense device at IC = 2.5 needs W = 1.77 um at L = 4 um, while the landed `nvt_sense` holds four W = 1 um units, which the tables put at IC = 1.14 and VGS = 651.6 mV per unit at 0.3125 uA (`ilibs size sky130 nfet_01v8 --id 0.3125e-6 --l 4 --w 1`, against 650.95 mV from the sense bench on the extracted cell). The plan's IC of 2 to 3 for that cell matches the kit card's Ispec_sq, which is 2.35 times lower than the stored one (section 4). The input pair reaches W/L = 21 at IC = 0.015 and L = 1 um, with W L = 20.9 um^2, because W/L = 64 would put it below the stored IC of 0.01. The second stage reaches gm/ID = 20 /V (gm = 40 uS at 2 uA), not the planned 60 uS, because nfet_01v8_lvt reaches at most 29.6 /V at 25 °C, at IC = 0.01 and a width of its own. The amplifier's sizing revisits both when it is built.

## 7 Proof

`ilibs prove KIT` sizes every case of `tests/cases/proof_KIT.tcl` with the solver and writes, for each, decks from code of its own (`ilibs/lib/prove.tcl`), which shares no deck text with the characterisation. Each device has its source at 0, its body at the case's VSB, and its drain held at VDD/2 by a voltage source of its own. The gate is swept over the kit's VGS range in 1 mV steps, and ngspice's `meas dc ... when ... cross=last` gives the gate voltage at which the drain source carries 0.99, 1.00 and 1.01 times ID, interpolating between steps. The last crossing is taken, so that leakage at the low end of the sweep cannot give one. The middle one is VGS, and gm/ID is ln(1.01/0.99) over the VGS difference of the outer two. A case with a pair seed adds a deck of 60 pairs from the kit's mismatch section (every instance its own draw, `.option seed` from the case), and sigma(Vos) is the sample deviation of the 60 differences of gate voltage at ID. A deck fails when its log reports an error, a failed measure or operating point or no end marker, or when a measure is missing or not a number. A failed deck or a refused case is a miss.

The plan's decks (ILIBS Architecture, section 3.3) held the drain at VDD/2 with a current source and an ideal high-gain servo on the gate, solved by one `.op`. That servo does not serve the SG13G2 models. With an unbounded servo (gain 10^4) every SG13G2 bias deck settled at a second operating point, with the gate at -6000 V (or at -3.5 V when started from a node set at the right VGS) and the current carried by the model's gate-induced drain leakage. With the gate bounded to the swept range by a tanh of the same gain, the bias decks of three devices converged, but the pair decks did not: 60 NMOS pairs failed gmin and source stepping and ran on in a transient operating point for minutes, and one PMOS pair failed on its own. The sweep has no loop to converge. On SKY130 both forms give the same figures within 0.01 mV of simulated VGS, 0.2 % of gm/ID and 0.0 % of sigma(Vos) on every case of the list below (the servo decks' run against the `make test` run at the commit that brought the sweep, b2acf30). At one point (nfet_01v8, W = L = 4 um, 1 uA) the servo's difference quotient gave 17.397 /V against 17.40 /V from the device's own gm.

The tolerances are 15 mV on VGS, 10 % on gm/ID and 30 % on sigma(Vos). A miss fails the command unless `signoff/pending` lists it as `ilibs:sky130:CASE`, and a listed case that passes fails it too. No pair of the list has a size used for the Pelgrom fit, which the command checks. The list holds, for each device, weak and moderate inversion at tt and 25 °C with a pair, 0.3 V forward and 0.4 V reverse bias, ss at -40 °C, ff at 80 °C, sf at -40 °C with forward bias, fs at 80 °C with reverse bias, a gm/ID request at 0 °C, a width request at 55 °C and IC = 20 at -10 °C, at lengths between and on the stored ones, and the small nfet_01v8 pair (W = L = 0.5 um). The currents of two pfet_01v8_lvt cases (pl_sf_cold_fwd lowered, pl_fs_hot_rev raised) were changed after that device's narrow widths were dropped, so that their widths lie inside 2 to 64 um. Their IC, corner, temperature and VSB are unchanged.

The SKY130 results of the `make test` run at commit b2acf30 (a clean clone, `.ci/run`) are given in the following table. The errors are predicted minus simulated.

| Case | Device | Point | VGS predicted (mV) | VGS simulated (mV) | VGS error (mV) | gm/ID error | sigma(Vos) error |
|---|---|---|---|---|---|---|---|
| nf_weak | nfet_01v8 | tt, 25 °C, L 1.5, IC 0.05, 0.2 uA | 507.35 | 505.72 | +1.63 | +0.0 % | -4.7 % |
| nf_moderate | nfet_01v8 | tt, 25 °C, L 2, IC 3, 1 uA | 719.44 | 719.27 | +0.18 | -2.7 % | -12.3 % |
| nf_forward | nfet_01v8 | tt, 25 °C, VSB -0.3 V, L 1, IC 0.5, 0.5 uA | 531.42 | 530.95 | +0.47 | +1.0 % |  |
| nf_reverse | nfet_01v8 | tt, 25 °C, VSB 0.4 V, L 1, IC 0.5, 0.5 uA | 692.40 | 691.84 | +0.56 | -1.4 % |  |
| nf_ss_cold | nfet_01v8 | ss, -40 °C, L 3, IC 2, 1 uA | 718.29 | 716.83 | +1.47 | -0.3 % |  |
| nf_ff_hot | nfet_01v8 | ff, 80 °C, L 0.7, IC 0.03, 0.1 uA | 450.83 | 446.70 | +4.13 | -0.4 % |  |
| nf_sf_cold_fwd | nfet_01v8 | sf, -40 °C, VSB -0.3 V, L 4, IC 0.2, 0.5 uA | 477.09 | 476.17 | +0.92 | +3.1 % |  |
| nf_fs_hot_rev | nfet_01v8 | fs, 80 °C, VSB 0.4 V, L 0.5, IC 5, 8 uA | 985.51 | 979.46 | +6.05 | +0.5 % |  |
| nf_gmid | nfet_01v8 | tt, 0 °C, L 1, gm/ID 18, 1 uA | 661.89 | 661.12 | +0.77 | -0.5 % |  |
| nf_width | nfet_01v8 | tt, 55 °C, L 2, W 10, 1 uA | 527.59 | 526.85 | +0.74 | +0.0 % |  |
| nf_strong | nfet_01v8 | tt, -10 °C, L 4, IC 20, 4 uA | 972.10 | 972.65 | -0.55 | -0.1 % |  |
| nf_small_pair | nfet_01v8 | tt, 25 °C, L 0.5, W 0.5, 0.2 uA | 611.16 | 609.53 | +1.63 | -0.6 % | +5.2 % |
| nl_weak | nfet_01v8_lvt | tt, 25 °C, L 1.5, IC 0.05, 0.2 uA | 378.04 | 376.25 | +1.79 | -0.4 % | +9.5 % |
| nl_moderate | nfet_01v8_lvt | tt, 25 °C, L 2, IC 3, 1 uA | 571.83 | 571.79 | +0.04 | -0.3 % | +5.0 % |
| nl_forward | nfet_01v8_lvt | tt, 25 °C, VSB -0.3 V, L 1, IC 0.5, 0.5 uA | 444.49 | 442.68 | +1.81 | +2.5 % |  |
| nl_reverse | nfet_01v8_lvt | tt, 25 °C, VSB 0.4 V, L 1, IC 0.5, 0.5 uA | 571.13 | 571.47 | -0.33 | -2.2 % |  |
| nl_ss_cold | nfet_01v8_lvt | ss, -40 °C, L 3, IC 2, 1 uA | 569.35 | 569.28 | +0.07 | -0.5 % |  |
| nl_ff_hot | nfet_01v8_lvt | ff, 80 °C, L 0.7, IC 0.03, 0.1 uA | 339.49 | 337.07 | +2.42 | -0.4 % |  |
| nl_sf_cold_fwd | nfet_01v8_lvt | sf, -40 °C, VSB -0.3 V, L 4, IC 0.2, 0.5 uA | 337.42 | 336.96 | +0.46 | +1.5 % |  |
| nl_fs_hot_rev | nfet_01v8_lvt | fs, 80 °C, VSB 0.4 V, L 0.5, IC 5, 8 uA | 809.44 | 806.70 | +2.74 | -1.9 % |  |
| nl_gmid | nfet_01v8_lvt | tt, 0 °C, L 1, gm/ID 18, 1 uA | 566.02 | 565.53 | +0.49 | -0.3 % |  |
| nl_width | nfet_01v8_lvt | tt, 55 °C, L 2, W 10, 1 uA | 417.47 | 417.61 | -0.14 | +0.1 % |  |
| nl_strong | nfet_01v8_lvt | tt, -10 °C, L 4, IC 20, 2 uA | 781.67 | 780.12 | +1.55 | -0.3 % |  |
| pl_weak | pfet_01v8_lvt | tt, 25 °C, L 1.5, IC 0.05, 0.1 uA | 328.10 | 330.97 | -2.87 | -1.5 % | -9.8 % |
| pl_moderate | pfet_01v8_lvt | tt, 25 °C, L 2, IC 3, 1 uA | 569.39 | 568.17 | +1.22 | +1.9 % | -11.5 % |
| pl_forward | pfet_01v8_lvt | tt, 25 °C, VSB -0.3 V, L 1, IC 0.5, 0.5 uA | 356.21 | 353.53 | +2.67 | +3.4 % |  |
| pl_reverse | pfet_01v8_lvt | tt, 25 °C, VSB 0.4 V, L 1, IC 0.5, 0.5 uA | 534.60 | 537.48 | -2.88 | -2.8 % |  |
| pl_ss_cold | pfet_01v8_lvt | ss, -40 °C, L 3, IC 2, 1 uA | 715.86 | 715.07 | +0.80 | -0.2 % |  |
| pl_ff_hot | pfet_01v8_lvt | ff, 80 °C, L 0.7, IC 0.03, 0.1 uA | 62.86 | 74.98 | -12.12 | +0.2 % |  |
| pl_sf_cold_fwd | pfet_01v8_lvt | sf, -40 °C, VSB -0.3 V, L 4, IC 0.2, 0.2 uA | 557.22 | 553.94 | +3.28 | +2.7 % |  |
| pl_fs_hot_rev | pfet_01v8_lvt | fs, 80 °C, VSB 0.4 V, L 0.5, IC 5, 4 uA | 401.87 | 396.44 | +5.44 | -5.6 % |  |
| pl_gmid | pfet_01v8_lvt | tt, 0 °C, L 1, gm/ID 15, 1 uA | 549.69 | 548.20 | +1.49 | -0.2 % |  |
| pl_width | pfet_01v8_lvt | tt, 55 °C, L 2, W 10, 1 uA | 475.88 | 476.50 | -0.62 | -0.0 % |  |
| pl_strong | pfet_01v8_lvt | tt, -10 °C, L 4, IC 20, 2 uA | 811.11 | 812.07 | -0.96 | +0.2 % |  |
| pr_weak | pfet_01v8 | tt, 25 °C, L 1.5, IC 0.05, 0.1 uA | refused, no table | | | | |
| pr_moderate | pfet_01v8 | tt, 25 °C, L 2, IC 3, 1 uA | refused, no table | | | | |
| pr_forward | pfet_01v8 | tt, 25 °C, VSB -0.3 V, L 1, IC 0.5, 0.5 uA | refused, no table | | | | |
| pr_reverse | pfet_01v8 | tt, 25 °C, VSB 0.4 V, L 1, IC 0.5, 0.5 uA | refused, no table | | | | |

The worst errors are -12.12 mV of VGS (pl_ff_hot, where pfet_01v8_lvt at ff, 80 °C needs only 75 mV of VSG), -5.6 % of gm/ID (pl_fs_hot_rev) and -12.3 % of sigma(Vos) (nf_moderate). The four pfet_01v8 cases are refused for want of a table and stand in `signoff/pending`.

`tests/cases/proof_sg13g2.tcl` is built the same way for sg13_lv_nmos and sg13_lv_pmos, with pair seeds of its own, and adds three cases of the release-3 sense device (W = L = 2 um, 0.5 uA) at both ends of its uncompensated spread and under 0.3 V of forward bias at ss, -40 °C. The current of one case (pm_sf_cold_fwd) was halved after the widths above 16 um were dropped, so that its width lies inside the tables. Its IC, corner, temperature and VSB are unchanged. The results of the same `make test` run are given in the following table.

| Case | Device | Point | VGS predicted (mV) | VGS simulated (mV) | VGS error (mV) | gm/ID error | sigma(Vos) error |
|---|---|---|---|---|---|---|---|
| nm_weak | sg13_lv_nmos | tt, 25 °C, L 1.5, IC 0.05, 0.2 uA | 132.68 | 132.00 | +0.68 | -0.1 % | +15.9 % |
| nm_moderate | sg13_lv_nmos | tt, 25 °C, L 2, IC 3, 2 uA | 328.31 | 328.79 | -0.47 | -0.0 % | +7.8 % |
| nm_forward | sg13_lv_nmos | tt, 25 °C, VSB -0.3 V, L 1, IC 0.5, 0.5 uA | 205.51 | 206.22 | -0.70 | +1.3 % |  |
| nm_reverse | sg13_lv_nmos | tt, 25 °C, VSB 0.4 V, L 1, IC 0.5, 0.5 uA | 298.67 | 298.38 | +0.29 | -0.8 % |  |
| nm_ss_cold | sg13_lv_nmos | ss, -40 °C, L 3, IC 2, 1 uA | 352.41 | 352.24 | +0.17 | -0.0 % |  |
| nm_ff_hot | sg13_lv_nmos | ff, 80 °C, L 0.7, IC 0.03, 0.1 uA | 53.90 | 52.77 | +1.13 | +0.0 % |  |
| nm_sf_cold_fwd | sg13_lv_nmos | sf, -40 °C, VSB -0.3 V, L 4, IC 0.2, 0.5 uA | 170.09 | 169.74 | +0.35 | +2.4 % |  |
| nm_fs_hot_rev | sg13_lv_nmos | fs, 80 °C, VSB 0.4 V, L 0.5, IC 5, 8 uA | 433.77 | 433.60 | +0.17 | +0.6 % |  |
| nm_gmid | sg13_lv_nmos | tt, 0 °C, L 1, gm/ID 20, 1 uA | 308.92 | 309.26 | -0.34 | -0.1 % |  |
| nm_width | sg13_lv_nmos | tt, 55 °C, L 2, W 10, 1 uA | 148.97 | 149.17 | -0.20 | -0.1 % |  |
| nm_strong | sg13_lv_nmos | tt, -10 °C, L 4, IC 20, 4 uA | 507.36 | 507.30 | +0.06 | +0.0 % |  |
| nm_sense_ss_cold | sg13_lv_nmos | ss, -40 °C, L 2, W 2, 0.5 uA | 326.06 | 326.04 | +0.01 | -0.0 % |  |
| nm_sense_ss_fwd | sg13_lv_nmos | ss, -40 °C, VSB -0.3 V, L 2, W 2, 0.5 uA | 284.42 | 284.75 | -0.33 | +0.9 % |  |
| nm_sense_ff_hot | sg13_lv_nmos | ff, 80 °C, L 2, W 2, 0.5 uA | 159.15 | 159.18 | -0.04 | +0.0 % |  |
| nm_small_pair | sg13_lv_nmos | tt, 25 °C, L 0.5, W 0.5, 0.2 uA | 257.96 | 260.01 | -2.05 | +0.3 % | -4.5 % |
| pm_weak | sg13_lv_pmos | tt, 25 °C, L 1.5, IC 0.05, 0.1 uA | 275.06 | 274.00 | +1.07 | -0.1 % | -10.9 % |
| pm_moderate | sg13_lv_pmos | tt, 25 °C, L 2, IC 3, 1 uA | 448.89 | 448.96 | -0.07 | +0.1 % | +5.2 % |
| pm_forward | sg13_lv_pmos | tt, 25 °C, VSB -0.3 V, L 1, IC 0.5, 0.5 uA | 295.48 | 296.39 | -0.90 | +1.2 % |  |
| pm_reverse | sg13_lv_pmos | tt, 25 °C, VSB 0.4 V, L 1, IC 0.5, 0.5 uA | 428.01 | 426.63 | +1.37 | -0.4 % |  |
| pm_ss_cold | sg13_lv_pmos | ss, -40 °C, L 3, IC 2, 1 uA | 476.76 | 476.17 | +0.60 | -0.0 % |  |
| pm_ff_hot | sg13_lv_pmos | ff, 80 °C, L 0.7, IC 0.03, 0.1 uA | 168.40 | 167.24 | +1.16 | -0.4 % |  |
| pm_sf_cold_fwd | sg13_lv_pmos | sf, -40 °C, VSB -0.3 V, L 4, IC 0.2, 0.1 uA | 268.76 | 269.34 | -0.58 | +1.1 % |  |
| pm_fs_hot_rev | sg13_lv_pmos | fs, 80 °C, VSB 0.4 V, L 0.5, IC 5, 4 uA | 602.24 | 601.62 | +0.62 | +1.3 % |  |
| pm_gmid | sg13_lv_pmos | tt, 0 °C, L 1, gm/ID 20, 1 uA | 413.25 | 413.33 | -0.08 | -0.1 % |  |
| pm_width | sg13_lv_pmos | tt, 55 °C, L 2, W 10, 1 uA | 367.65 | 367.26 | +0.39 | +0.0 % |  |
| pm_strong | sg13_lv_pmos | tt, -10 °C, L 4, IC 20, 2 uA | 628.56 | 628.47 | +0.09 | +0.1 % |  |

The worst SG13G2 errors are -2.05 mV of VGS (nm_small_pair), +2.4 % of gm/ID (nm_sf_cold_fwd) and +15.9 % of sigma(Vos) (nm_weak). The first run of this list, before the widths were cut at 16 um, missed pm_sf_cold_fwd by 15.05 mV: its W of 26 um lay between the stored 16 and 64 um, across the PMOS threshold step of section 2.1.

Before the tables had a width axis, the same list, run with the single W = 4 um row, missed VGS by up to 43.5 mV (pfet_01v8_lvt, W = 1.28 um) and 39.2 mV (nfet_01v8, W = 0.79 um, IC = 20), which led to the width axis of section 2.1.

The faults of the following table are patches that signoff's faults check applies to a copy of the project, where `ilibs prove sky130` and, as faults of their own, `ilibs prove sg13g2` must fail and print `MISS (not listed)`. The SG13G2 entries stand in the SKY130 configuration until the SG13G2 port has one.

| Fault | Patch | Cases that miss |
|---|---|---|
| n dropped from the gm/ID relation | `tests/faults/drop_slope_factor.patch` | 34 of 38 (every case with a table) |
| Sign of the body term reversed | `tests/faults/flip_body_sign.patch` | 12 of 38 (every case with a table and VSB not 0) |
| The same two patches, `ilibs prove sg13g2` | as above | 26 of 26, and 9 of 26 (every case with VSB not 0) |

## 8 Refused devices

The regular PMOS `pfet_01v8` has no table. Its model conducts through a steep path at low current and through the main channel above it. At tt, -40 °C, L = 0.5 um (read off the raw sweep of the same run), gm/ID peaks at 35.3 /V at 17 pA, where 1/(UT gm/ID) is 1.41, and 1/(UT gm/ID) lies between 1.9 and 2.4 from 1 nA to 1 uA. (These figures are for W = 4 um.) The plateau therefore spans less than one decade in 155 of the device's 600 curves, at every corner and mostly at -40 °C and -10 °C, and the reduction refuses them. In the curves it accepts, the plateau it finds is the steep path's, which does not describe the device where a design would bias it. The blocks do not use this device (ILIBS Architecture, section 5.2), and the refusal stands in `signoff/pending`.

pfet_01v8_lvt shows a milder form of the same hump at narrow widths. At tt, -40 °C, L = 4 um and W = 0.42 um its gm/ID peaks at 29.4 /V near 12 pA and falls to about 21 /V from 1 nA, so the plateau spans 0.88 decades. Its widths below 2 um are therefore not swept, and `ilibs size` refuses them with the stored range named.

## 9 Run time

The full SKY130 characterisation writes 36 decks (20 sweeps and 16 mismatch decks). On this 8-core machine it took 38.3 s of wall time with 8 workers and 254 s of CPU time. The 2-worker time was not measured again after the width axis was added (it was 98.5 s with the single width). The proof writes 39 decks. With the gate sweeps of section 7 it took 24.6 s of wall time with 8 workers and 178 s of CPU time (21 s and about 150 s with the servo decks).

The full SG13G2 characterisation writes 18 decks (10 sweeps and 8 mismatch decks) and took 12.7 s of wall time with 8 workers and 78 s of CPU time. It rewrote both tables with no deviation from the committed ones (`ilibs compare`). The SG13G2 proof writes 31 decks and took 3.6 s of wall time and 17 s of CPU time. These three times were measured one after the other on this machine with nothing else running, at the state that follows commit b2acf30.

`ilibs size` was timed against one ngspice `.op` at the same point (ID = 1 uA, L = 1 um, IC = 1, tt, 25 °C), the second being the proof's servo bias deck for that point, before the proof moved to gate sweeps, as whole processes in turn, five runs each after a warm-up, on this machine. The medians are given in the following table. `ilibs size` also prints the 25 stored corners and temperatures.

| Device | ilibs size (s) | ngspice .op (s) | Ratio |
|---|---|---|---|
| nfet_01v8 | 0.106 | 3.375 | 0.031 |
| nfet_01v8_lvt | 0.108 | 3.353 | 0.033 |
| pfet_01v8_lvt | 0.096 | 3.424 | 0.028 |

The comparison was not repeated on SG13G2.

## 10 Known limits

The tables hold VSB = 0 gm/ID only, so the solver takes the same n(IC) under body bias. The forward and reverse cases show gm/ID errors of up to 3.4 % (SKY130) and 2.4 % (SG13G2). The Pelgrom figures come from 25 °C and tt only, and the proof holds them at tt and 25 °C only. The solver does not know the number of fingers: a SKY130 device wider than 7 um is one wide device in both the tables and the proof, and on SG13G2, whose threshold moves with the finger's width, the tables stop at 16 um (section 2.1).

The body term is linear, fitted over 0.4 V. On SG13G2 the secant slope rises from 0.148 at 0.3 V to 0.174 at 0.6 V of forward bias (section 4.3), and the solver refuses a VSB beyond ±0.4 V rather than extrapolate.

On SG13G2 the stored n at -40 °C carries about 2 % of solver noise and Ispec_sq about 6 % for the narrowest devices, because ngspice's default tolerances act on the weak-inversion currents and the PSP operating points do not converge at tighter ones (section 3). The CI subset reproduces the committed rows exactly only because it keeps every length in its decks.
