# ilibs: sizing tool for weak and moderate inversion

## 1 Design

ilibs characterises a kit's transistors with ngspice and stores, per device, process corner, temperature, channel length and width, the EKV parameters that the solver needs: the slope factor n, the specific current per square Ispec_sq, the threshold VT0, the body-effect slopes for forward and reverse bias, and, at every swept source-body voltage, the threshold and the simulated gm/ID at 20 inversion coefficients. Pelgrom coefficients come from Monte Carlo pairs of the kit's mismatch sections. The tables are generated files, committed in `ilibs/data/KIT/` with the command that wrote them in their header. The solver (`ilibs size`) sizes a device or a block's list of devices from the tables alone, and `ilibs prove` holds its predictions against independent ngspice runs. It covers SKY130 (`nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_lvt`) and IHP SG13G2 (`sg13_lv_nmos`, `sg13_lv_pmos`). Everything that differs between the kits is in the kit files `ilibs/kits/KIT.tcl`: model file and sections, init file and its environment, sweep ranges, lengths, widths and the current floor of each device (section 2.2).

The commands are given in the following table. Each takes `--help`.

| Command | Does |
|---|---|
| `ilibs characterise KIT [--devices ...] [--corners ...] [--temps ...] [--lengths ...] [--jobs N] [--out DIR] [--work DIR]` | Writes and runs the decks, reduces the curves and writes one table per device |
| `ilibs compare NEW REFERENCE` | Finds every row of NEW in REFERENCE and fails on a missing row or a column past its limit |
| `ilibs size KIT DEVICE --id I --l L (--ic IC \| --gmid G \| --w W) [--vsb V] [--corner C] [--temp T] [--vdd V] [--data DIR]` | W, L, IC, VGS, gm/ID, the body path gain gmb/gm and pair sigma(Vos) at the asked point, then the same W and L at every stored corner and temperature, with a warning when VGS lies above the supply (section 5) |
| `ilibs size --request FILE [--vdd V] [--data DIR]` | One row per device of a block's request, failing on a row whose VGS lies above the supply (section 6) |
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
| Widths of the sweep devices | 0.42, 1, 2, 4, 7 and 64 um at every length | 0.3, 1, 2, 4, 8 and 16 um |
| VGS | -0.4 V to 2.2 V in 5 mV steps, at VDS = 0.6 V (VDD/2) | -0.4 V to 1.5 V in 5 mV steps, at VDS = 0.6 V |
| VSB | -0.4 V (forward) to 0.4 V (reverse) in 0.1 V steps | The same |
| Mismatch section | tt_mm at 25 °C, `.option seed` fixed per device and length | mos_tt_mismatch at 25 °C, the same seeds |
| Mismatch pairs | 60 pairs at each of the widths 0.42, 1.5, 6, 24 and 64 um, all in one deck per length | 60 pairs at each of 0.3, 1, 2.5, 6 and 16 um |

The sweep deck holds one device per length and width at one corner, with every temperature and body voltage, so a full SKY130 run has 20 sweep decks and 16 mismatch decks. The widths follow the kit's width bins. At a fixed current per square, VGS moves by 10 to 18 mV between W = 0.42 and 7 um for the NMOS devices and by up to 60 mV for pfet_01v8_lvt (L = 0.5 um), and it stays within 1 mV above 7 um. The SKY130 sweep runs to 2.2 V, past the devices' 1.8 V rating, because the stored grid reaches IC = 30 and pfet_01v8 gets there under 0.4 V of reverse bias only near 2.15 V (sf, 80 °C, L = 0.5 um). At 1.8 V that device reaches IC = 17.5 at worst (sf, 80 °C, L = 4 um, W = 64 um, VSB = 0.4 V), so its stored points above that describe a gate drive that no design at the 1.2 V supply applies. The drain stays at 0.6 V, so near the top of the sweep a short wide device leaves saturation and its current stops rising. The reduction reads each curve only up to the first point past IC = 30.

A full SG13G2 run has 10 sweep decks and 8 mismatch decks. The SG13G2 model has no width bins, but its threshold moves with the width of a finger. At L = 1 um, tt, 25 °C and 100 nA per um of width, the NMOS VGS is 202 mV from W = 0.5 to 1 um and falls by about 15 mV for each doubling of W above 4 um, to 127 mV at 64 um and 110 mV at 200 um. At L = 4 um and 10 nA per um, the PMOS VSG is 316 to 318 mV from W = 8 to 16 um, 336 mV at 24 um and 463 mV at 64 um. These figures come from single-finger sweeps run here (`sg13_lv_nmos` and `sg13_lv_pmos` with ng = 1, ngspice-45). Measured devices settle above a few um, as reported in the PDK's issue tracker (IHP-Open-PDK issue 46, "VTH vs. W"). The SG13G2 tables therefore stop at W = 16 um, and a wider device is drawn as fingers or units of at most 16 um, which is what the tables describe.

### 2.2 Reduction

The reduction uses the charge-based EKV relations of the lecture "Weak Inversion Operation" (sections on the inversion coefficient and on current efficiency), in the forms that the solver will use: IC = ID / (Ispec_sq W/L) = q^2 + q, gm n UT / ID = 1 / (1 + q) = 2 / (1 + sqrt(1 + 4 IC)), and VGS - VT = n UT (2q + ln q). gm/ID is taken as the central difference of ln ID over VGS.

n and Ispec_sq describe the main channel, where a design biases the device. Each curve is read only above a current floor, stated per device in the kit file as a current per square and multiplied by W/L. The fit window starts at the greatest gm/ID above the floor, so that leakage at the bottom of the sweep is left out, and ends at the last point whose gm/ID is at least half of that value, which lies near IC = 2 on an ideal curve. Over the window, n and Ispec_sq are fitted to the gm/ID relation in the least-squares sense of ln(gm/ID). For a given Ispec_sq the best n is the geometric mean of 2 / (1 + sqrt(1 + 4 IC)) / (UT gm/ID) over the window, so the fit searches Ispec_sq alone, in quarter-decade steps from 1 pA to 10 mA per square and then by golden-section steps inside the best bracket. The fit needs no flat gm/ID region, so a curve whose plateau is shorter than a decade is still reduced. The steps are given in the following table.

| Quantity | Rule |
|---|---|
| n, Ispec_sq | Least-squares fit of the gm/ID relation over the fit window, as above |
| fit_residual | RMS deviation of ln(gm/ID) from the fitted relation over the window |
| VT0 | Median of VGS - n UT (2q + ln q) over the points with IC between 0.75 and 6, at VSB = 0 |
| VT at each VSB | The same rule on the curve of that VSB, with n and Ispec_sq of VSB = 0 |
| gamma_fwd, gamma_rev | A slope through VT0 fitted to those thresholds over the forward and the reverse points apart, stored as a positive dVT/dVSB |
| gm/ID grids | Simulated gm/ID interpolated in ln ID at 20 log-spaced IC from 0.01 to 30, at every swept VSB, with IC taken from Ispec_sq of VSB = 0 |

The floors are given in the following table. Both SKY130 PMOS models conduct through a steep path at picoamperes below the main channel (section 8), and their floor of 30 nA per square lies above it at every corner and temperature. The NMOS devices of both kits and the SG13G2 PMOS have no such path, so their floor lies under the weak-inversion plateau and the window starts at the gm/ID peak.

| Device | Floor per square |
|---|---|
| nfet_01v8, nfet_01v8_lvt | 10 pA |
| pfet_01v8, pfet_01v8_lvt | 30 nA |
| sg13_lv_nmos, sg13_lv_pmos | 10 pA |

A curve is refused, with the device, corner, temperature, length, width and, for another body voltage, the VSB named, when any limit of the following table is broken. A device with a refused curve gets no table, and the command fails after writing the tables of the other devices.

| Limit | Value |
|---|---|
| Floor | One point of the sweep or more at or above the floor |
| Peak | The greatest gm/ID above the floor not at the top of the sweep |
| Fit window | gm/ID falls to half of its peak within the sweep, and the window holds 10 points or more |
| Fit | Ispec_sq not at an end of the searched range, and fit_residual 0.12 or less |
| n | 1.0 to 3.0 |
| Threshold window | 5 points or more with IC between 0.75 and 6, at every VSB |
| Grid | At every VSB, the sweep must reach IC = 30, and IC = 0.01 must lie above the first point whose gm/ID reaches 80 % of the curve's greatest, below which leakage conducts. The current must rise from there up to the first point past IC = 30 |
| Body slopes | One forward and one reverse point or more, both slopes positive |

Below the floor the grid keeps the simulated gm/ID, so for the SKY130 PMOS at IC = 0.01 to about 0.05 it holds what the model gives there, the low-current path included. The residual limit lies above the greatest residual of the committed tables, 0.098 (nfet_01v8, ss, -40 °C, L = 1 um, W = 1 um). The NMOS curves of SKY130 deviate most, because their gm/ID falls faster than the relation allows between IC = 0.001 and 0.1 and slower towards IC = 1, a shape that no single n follows. On a synthetic EKV curve with a parallel steep path that saturates at IC = 1e-4, the fit above a floor of IC = 0.03 returns n and Ispec_sq within 1 % (`tests/unit/ilibs.test`).

### 2.3 Mismatch

Each mismatch deck sweeps VGS for 60 pairs at each width, every instance drawing its own mismatch. For each pair, ln(I1/I2) is fitted as a straight line in the pair's gm/ID, from the gm/ID peak up to where gm/ID falls to 20 % of it, so that ln(I1/I2) = dbeta/beta - (gm/ID) dVT gives the pair's dVT and dbeta/beta. The stored figures per width are A_VT = sigma(dVT) sqrt(W L), A_beta = sigma(dbeta/beta) sqrt(W L), and the correlation rho of dVT and dbeta/beta over the 60 pairs. The fitted range of areas at a length runs from the narrowest to the widest mismatch width times that length.

## 3 Stored tables

Each device has one tab-separated file, `ilibs/data/KIT/DEVICE.tsv`, with one row per corner, temperature, length and width (600 rows for every device of both kits). Comment lines at the top name the generating command. The columns are given in the following table.

| Column | Unit | Meaning |
|---|---|---|
| corner, temp_c, l_um, w_um | | Process corner, temperature (°C), channel length and width (um) |
| n | | Slope factor |
| ispec_sq_na | nA | Specific current per square |
| fit_residual | | RMS deviation of ln(gm/ID) from the fitted relation |
| vt0_mv | mV | EKV threshold at VSB = 0, in the device's own sign |
| gamma_fwd, gamma_rev | V/V | dVT/dVSB over 0.4 V of forward and of reverse bias |
| mm_area_min_um2, mm_area_max_um2 | um^2 | Fitted range of areas at this length |
| avt_wW_mv_um, abeta_wW_pct_um, rho_wW | mV um, % um | A_VT, A_beta and their correlation at mismatch width W (the same on every row of a length) |
| vt_vsbV_mv | mV | EKV threshold at each other swept VSB = V (-0.4 to +0.4 V) |
| gmid_icX | 1/V | Simulated gm/ID at IC = X, at VSB = 0 |
| gmid_vsbV_icX | 1/V | Simulated gm/ID at IC = X and VSB = V |

CI characterises a fixed subset of each kit again and compares it with the committed rows by `ilibs compare`: nfet_01v8 at tt and ss, -40 and 80 °C, L = 1 um, with its mismatch deck, and sg13_lv_nmos at tt and ff, -40 and 80 °C, every length, with its four mismatch decks. The limits are 0.002 on n and on fit_residual, 0.5 % on Ispec_sq and gm/ID, 0.5 mV on every threshold, 0.002 on the body slopes, 1 % on A_VT and A_beta, and 0.01 on rho.

The SG13G2 subset keeps every length because its sweeps carry solver noise that depends on the other devices in the deck. The figures of the rest of this paragraph were measured with the earlier reduction, which read n from the gm/ID peak deep in weak inversion, where that noise is largest. A subset of sg13_lv_pmos at L = 2 um alone (6 devices in the deck, not 24) missed 110 of the limits against the committed rows, by up to 0.025 in n (1.163 against 1.188, tt, -40 °C, W = 0.3 um), 6 % in Ispec_sq and 1.95 mV in VT0, all at -40 °C and mostly at tt. Its raw currents differed from the full deck's by 2 % near 1 pA and by 0.1 % at 0.27 uA, which are ngspice's default tolerances (abstol 1 pA, reltol 1e-3). Tighter tolerances do not serve the PSP model. On the 24-device deck of sg13_lv_pmos at tt, which takes 5.2 s at the defaults with no failed step, abstol = 1e-15 A made gmin stepping fail at 22 operating points and source stepping at 9 (each rescued by a transient operating point) and took 17.2 s. reltol = 1e-4 with abstol = 1e-14 A still logged 9 failed steps, and reltol = 1e-6 had not ended after about 4 minutes, when it was stopped. With every length in the deck, the subset reproduces the committed rows exactly (deviation 0 in every column, both SG13G2 devices). The stored SG13G2 figures at -40 °C therefore carry about 2 % of solver noise in n and 6 % in Ispec_sq for the narrowest devices (section 10).

## 4 Results

### 4.1 SKY130

The figures of this section come from the committed tables, written by `ilibs characterise sky130` (`make characterise`) on ngspice-45. The EKV parameters at tt, 25 °C and W = 4 um are given in the following table.

| Device | L (um) | n | Ispec_sq (nA) | VT0 (mV) | gamma_fwd | gamma_rev | fit_residual |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.5 | 1.524 | 1103.8 | 666.95 | 0.237 | 0.199 | 0.0376 |
| nfet_01v8 | 1 | 1.488 | 1071.0 | 631.39 | 0.256 | 0.211 | 0.0379 |
| nfet_01v8 | 2 | 1.524 | 1426.4 | 629.06 | 0.260 | 0.218 | 0.0277 |
| nfet_01v8 | 4 | 1.518 | 1349.4 | 610.81 | 0.264 | 0.223 | 0.0269 |
| nfet_01v8_lvt | 0.5 | 1.452 | 1061.5 | 553.76 | 0.188 | 0.157 | 0.0383 |
| nfet_01v8_lvt | 1 | 1.372 | 795.8 | 502.29 | 0.200 | 0.163 | 0.0455 |
| nfet_01v8_lvt | 2 | 1.331 | 705.2 | 475.59 | 0.216 | 0.174 | 0.0464 |
| nfet_01v8_lvt | 4 | 1.295 | 589.5 | 450.77 | 0.225 | 0.183 | 0.0517 |
| pfet_01v8 | 0.5 | 2.049 | 673.1 | 1052.57 | 0.276 | 0.230 | 0.0240 |
| pfet_01v8 | 1 | 2.050 | 716.6 | 1090.10 | 0.290 | 0.238 | 0.0239 |
| pfet_01v8 | 2 | 2.003 | 657.0 | 1103.26 | 0.283 | 0.236 | 0.0225 |
| pfet_01v8 | 4 | 2.041 | 683.7 | 1113.31 | 0.276 | 0.234 | 0.0225 |
| pfet_01v8_lvt | 0.5 | 2.133 | 453.8 | 462.40 | 0.225 | 0.186 | 0.0072 |
| pfet_01v8_lvt | 1 | 2.062 | 448.6 | 520.63 | 0.251 | 0.208 | 0.0026 |
| pfet_01v8_lvt | 2 | 2.007 | 354.2 | 513.76 | 0.249 | 0.209 | 0.0009 |
| pfet_01v8_lvt | 4 | 1.987 | 334.4 | 517.95 | 0.251 | 0.210 | 0.0007 |

Against the earlier reduction, which read n from the gm/ID peak, the NMOS n rose by 4 to 7 % (nfet_01v8 at L = 1 um from 1.411) and Ispec_sq moved by -2 to +18 %, because the fit now spans moderate inversion. pfet_01v8_lvt changed most. Its old n of 1.47 to 1.54 and Ispec_sq of 124 to 167 nA at this point were those of the low-current path (section 8), and its main channel has n of 1.99 to 2.13 and 2.6 to 3.3 times the specific current. Across the whole table n spans 1.415 to 1.711 (nfet_01v8), 1.248 to 1.511 (nfet_01v8_lvt), 1.945 to 2.151 (pfet_01v8) and 1.798 to 2.542 (pfet_01v8_lvt). pfet_01v8 at tt, 25 °C, L = 1 um and W = 4 um has n = 2.050 and Ispec_sq = 716.6 nA.

At L = 1 um and W = 4 um, VT0 of nfet_01v8 spans 588.49 mV (sf, 80 °C) to 679.87 mV (fs, -40 °C), that of pfet_01v8 spans 967.23 mV (fs, 80 °C) to 1213.78 mV (sf, -40 °C), and that of pfet_01v8_lvt spans 258.58 mV (fs, 80 °C) to 802.11 mV (sf, -40 °C). The kit's sf section is therefore the fast NMOS and slow PMOS corner, the reverse of its header's description, as the sense cell showed (ILIBS Architecture, section 5.1). pfet_01v8 needs 1.057 V of VSG at IC = 1 (tt, 25 °C, L = 1 um, 0.5 uA), so at the 1.2 V supply it serves only where its source sits at the rail. The forward body slope of nfet_01v8 at L = 4 um is 0.264 at tt, 25 °C, against the 0.256 that the sense bench measures over 0.4 V of forward bias on the extracted `nvt_sense`.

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
| n, nfet_01v8, tt, -40 °C, L = 1 um | 1.524 | 1.421 (swing of 65.73 mV per decade between the raw points at 0.104 nA and 1.011 nA) | 10 % | Met, ratio 1.073 |
| n, nfet_01v8, tt, 80 °C, L = 1 um | 1.474 | 1.412 (98.94 mV per decade) | 10 % | Met, ratio 1.044 |
| Ispec_sq, nfet_01v8, tt, 25 °C, W = 4 um, L = 1 um | 1071 nA | 431.6 nA (2 n u0 Cox UT^2 of card nshort_model.21) | 10 % | Missed, ratio 2.48 |
| Ispec_sq, nfet_01v8_lvt | 795.8 nA | 450.1 nA (nlowvt_model.21) | 10 % | Missed, ratio 1.77 |
| Ispec_sq, pfet_01v8_lvt | 448.6 nA | 68.14 nA (plowvt_model.20) | 10 % | Missed, ratio 6.58 |
| Ispec_sq, nfet_01v8, tt, 25 °C, W = L = 4 um | 1349 nA | 639.6 nA (square law, below) | 40 % | Missed, ratio 2.11 |
| Ispec_sq, pfet_01v8, tt, 25 °C, W = L = 4 um | 683.7 nA | 344.7 nA (square law) | 40 % | Missed, ratio 1.98 |

The Ispec_sq misses stand in `signoff/pending`. The swing reads n at 0.1 to 1 nA, two decades below the fit window's upper part, so the fitted n lies 4 to 7 % above it. The reduction returns Ispec_sq within 1 % from synthetic EKV curves, with and without a low-current path (`tests/unit/ilibs.test`), so the gap to the card lies between the ideal relation and the model. The card's u0 is a fitting parameter of BSIM4, whose negative mobility coefficient ua and whose moderate-inversion smoothing give the model more current in moderate inversion than u0 and the oxide predict, and the fitted n enters the card figure as well. pfet_01v8_lvt's ratio grew from 3.29 to 6.58 when the fit moved from the low-current path to the main channel.

The square-law figure comes from one deck of diode-connected devices (W = L = 4 um, tt, 25 °C, VGS from 0 to 1.8 V in 2 mV steps, in the device's own sign). A least-squares line is fitted to sqrt(ID) from VT0 + 0.2 V to VT0 + 0.5 V of the stored row, and its slope s gives Ispec_sq = 4 n^2 UT^2 s^2 / (W/L) with the stored n. For nfet_01v8 the slope is 1.0254e-2 sqrt(A)/V and beta_sq = 2 n s^2 is 319.2 uA/V^2, and for pfet_01v8 (VSG from 1.313 to 1.613 V) 5.5987e-3 sqrt(A)/V and 127.9 uA/V^2. Moving the window down or up by 0.1 V changes the figure by +5.4 % and -4.0 % (nfet_01v8) and by +0.4 % and -1.8 % (pfet_01v8). The limit is 40 %, because the fit does not return Ispec_sq even from an ideal EKV curve. At q of 2.7 to 6.7, IC = q^2 + q still bends, and the stored row's own EKV curve reads 1062.2 nA (0.79 of its Ispec_sq, nfet_01v8) and 500.9 nA (0.73, pfet_01v8) through the same fit. The remaining factors of 1.66 and 1.45 lie in the model, whose sqrt(ID) slope falls as VGS rises. The two methods therefore lie a factor of about 2 apart on both devices, and both rows are listed misses.

The relation gm n UT / ID = 1 / (1 + q) with the fitted n does not follow the simulated curves across weak and moderate inversion. The largest deviation of the relation from the stored grid between IC = 0.01 and 1 is given in the following table. It was computed from the committed tables.

| Device | tt, 25 °C, W = 4 um, L = 1 um | Worst row of the table |
|---|---|---|
| nfet_01v8 | +6.2 % at IC = 0.054 | +15.6 % (ss, -40 °C, L = 1 um, W = 1 um, IC = 0.125) |
| nfet_01v8_lvt | +7.5 % at IC = 0.082 | +14.4 % (ss, -40 °C, L = 1 um, W = 0.42 um, IC = 0.125) |
| pfet_01v8 | +5.9 % at IC = 0.023 | +18.3 % (sf, -40 °C, L = 1 um, W = 0.42 um, IC = 0.01) |
| pfet_01v8_lvt | -10.4 % at IC = 0.01 | -17.7 % (ff, 25 °C, L = 0.5 um, W = 0.42 um, IC = 0.01) |

For nfet_01v8 at tt, 25 °C, L = 1 um, the grid gives 1/(UT gm/ID) = 1.74 at IC = 0.125, where the relation gives n (1 + q) = 1.65. The PMOS deviations at IC = 0.01 lie below the floor, where the low-current path adds to the current. The solver therefore takes n at the operating IC from the stored grid (section 5).

### 4.2 SG13G2

The figures of this section come from the committed tables, written by `ilibs characterise sg13g2` on ngspice-45 with the PSP 103.6 model of the kit. The EKV parameters at tt, 25 °C and W = 4 um are given in the following table.

| Device | L (um) | n | Ispec_sq (nA) | VT0 (mV) | gamma_fwd | gamma_rev | fit_residual |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.5 | 1.231 | 713.2 | 275.78 | 0.142 | 0.116 | 0.0063 |
| sg13_lv_nmos | 1 | 1.214 | 753.0 | 246.74 | 0.143 | 0.117 | 0.0048 |
| sg13_lv_nmos | 2 | 1.208 | 771.6 | 228.21 | 0.145 | 0.118 | 0.0037 |
| sg13_lv_nmos | 4 | 1.206 | 780.7 | 214.57 | 0.146 | 0.119 | 0.0028 |
| sg13_lv_pmos | 0.5 | 1.232 | 212.3 | 380.10 | 0.208 | 0.172 | 0.0076 |
| sg13_lv_pmos | 1 | 1.209 | 208.8 | 367.88 | 0.210 | 0.174 | 0.0056 |
| sg13_lv_pmos | 2 | 1.200 | 203.9 | 361.13 | 0.210 | 0.174 | 0.0042 |
| sg13_lv_pmos | 4 | 1.198 | 199.7 | 357.68 | 0.210 | 0.174 | 0.0033 |

The PSP curves follow the EKV relation closely, with a residual of at most 0.0088 (sg13_lv_nmos) and 0.0111 (sg13_lv_pmos) over the whole tables, so the fit moved n by about 1 % and Ispec_sq by less than 3 % from the earlier plateau reading. Against SKY130's nfet_01v8 at the same size and point, the NMOS slope factor is lower (1.21 to 1.23 against 1.49 to 1.52), its threshold is about 385 mV lower (246.74 against 631.39 mV at L = 1 um), and its body effect is weaker (gamma_fwd 0.14 against 0.24 to 0.26). At L = 1 um and W = 4 um, VT0 of sg13_lv_nmos spans 165.72 mV (ff, 80 °C) to 331.20 mV (ss, -40 °C), and that of sg13_lv_pmos spans 291.50 mV (ff, 80 °C) to 439.69 mV (ss, -40 °C). At 25 °C the NMOS VT0 is 206.49 (ff), 226.62 (fs), 246.74 (tt), 268.05 (sf) and 289.45 mV (ss), and the PMOS VT0 is 320.59 (ff), 344.14 (sf), 367.88 (tt), 390.40 (fs) and 413.25 mV (ss). The kit's sf is therefore the slow NMOS and fast PMOS corner, as its name says, unlike SKY130's.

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

The body current of the bench is largest hot: 136 nA at BN = 0.6 V (ff, 80 °C, 0.1 uA), 4.9 nA at 0.5 V and 0.18 nA at 0.4 V, and 1.3 nA at 0.6 V at tt, 25 °C. This model's junction current therefore rises with temperature, as SKY130's does on instances with drawn junction geometry (ILIBS Architecture, section 5.1), so the cold corners that need the most bias draw the least current. Neither kit models the vertical NPN that forward bias turns on.

The reduction (`blocks/nvtctrl_sg13g2/sense_body.tcl`) refuses a log with a missing or repeated corner or row, a value that is not a number, a failed operating point or no end marker (`tests/unit/sense_body.test`).

## 5 Solver

The solver uses the EKV relations of the lecture "Weak Inversion Operation" (sections "Inversion Coefficient", "IC versus Overdrive Voltage" and "Maximum Current Efficiency") and the pair relation of its section "Matching", in the forms of the following table. UT is kT/q at the asked temperature.

| Relation | Form used |
|---|---|
| Inversion coefficient | IC = ID / (Ispec_sq W/L) = q^2 + q |
| Current efficiency | gm/ID = 2 / (1 + sqrt(1 + 4 IC)) / (n(IC, VSB) UT) |
| Gate voltage | VGS = VT + n UT (2q + ln q) at IC = 2, then dVGS = d(ln ID) / (gm/ID) up or down to the asked IC |
| Threshold | VT(VSB), linear between the stored thresholds of the two swept body voltages around VSB |
| Body path gain | gmb/gm = dVGS/dVSB at the asked ID, the difference of VGS at VSB + 0.05 V and VSB - 0.05 V over 0.1 V, one-sided at -0.4 and +0.4 V |
| Pair offset | sigma(Vos)^2 = (A_VT^2 + (A_beta / (gm/ID))^2 - 2 rho A_VT A_beta / (gm/ID)) / (W L) |

The slope factor in the efficiency is taken at the operating IC and VSB, n(IC, VSB) = 2 / (1 + sqrt(1 + 4 IC)) / (UT gm/ID), from the stored gm/ID grids, linear in ln IC between the grid's points and linear in VSB between the swept body voltages, which lie 0.1 V apart. On an ideal EKV curve n(IC, VSB) is the constant n, and the relations reduce to the lecture's. On the kit's curves it departs from the fitted n by up to 18 % between IC = 0.01 and 1 (section 4.1). Under 0.3 V of forward bias the slope of the curve changes as well: with only the VSB = 0 grid, the solver's gm/ID lay up to 3.4 % (SKY130) and 2.4 % (SG13G2) from the proof's simulation, and 7.5 % at one moderate-inversion point (section 7). The gate voltage starts at IC = 2 (q = 1), the middle of the window in which VT0 was read with the same n, and integrates 1 / (gm/ID) over ln ID by Simpson's rule with 200 steps, so that it follows the simulated slope in weak inversion. The body path gain is the ratio that sets how strongly a body-driven loop such as NVTCTRL's acts on the drain current. At a fixed current dID = gm dVGS + gmb dVBS = 0, so the slope of the solver's VGS over VSB gives gmb/gm directly, with the threshold and gm/ID of both body voltages. The offset carries the correlation term because the stored rho of dVT and dbeta/beta is near -1 (NMOS) and +1 (pfet_01v8_lvt). The lecture's form assumes no correlation. With rho = -1, the two terms add.

The figures are blended linearly in temperature and in ln L and ln W between the stored rows, and ln Ispec_sq is blended in place of Ispec_sq. The Pelgrom figures of a length are blended in ln W between the mismatch widths. With `--ic` or `--gmid` the width sets the row whose Ispec_sq sets the width, so W is found by fixed-point passes from the middle of the stored widths, which settle within 1e-9 in a few passes (60 at most, else the request fails). With `--gmid` the IC is found by bisection on the falling side of the blended gm/ID curve above its greatest value.

A request is refused, with the reason printed, when any of the following holds: a current, length, width, IC or gm/ID that is not a positive number (a word, an engineering suffix such as `1u`, nan or inf included); a temperature, length or width outside the stored range; a source-body voltage outside the swept -0.4 to 0.4 V; IC outside 0.01 to 30; a gm/ID above the greatest or below the least of the curve; a size outside the fitted Pelgrom range; a corner that is not stored; none or more than one of `--ic`, `--gmid` and `--w`; or a device without a table. A stored point at another corner or temperature that falls outside a range is printed as refused in the spread list. `tests/unit/ilibs_solve.test` checks each limit on both sides with an ideal EKV table, on which the solver returns VT0 + n UT (2q + ln q) within 50 uV from IC = 0.01 to 30, gmb/gm equal to the threshold's slope within 1e-6, and gm/ID between two body grids within 0.1 %.

The answer's VGS (VSG for a PMOS) is held against the supply, which is the kit's own (1.2 V on both kits) unless `--vdd` gives another. When its magnitude lies above the supply, `ilibs size` prints the table and then a warning on standard error, and it still exits with status 0. For pfet_01v8 at 91.3 uA, L = 1.02 um, IC = 4.509, ff and 0 °C the warning reads `ilibs: warning: VSG 1322.8 mV lies above the 1.2 V supply`. A VGS equal to the supply passes. Only the asked point is held, and the rows of the other corners and temperatures are printed as they are. A `--vdd` that is not a positive number, or that is given twice or without a value, is refused before any table is read. `tests/unit/ilibs_vdd.test` holds an NMOS and a PMOS answer against supplies 10 uV below and above their VGS.

## 6 Sizing requests

A block's request is a Tcl file that names the kit and lists its devices with the options of `ilibs size` (`kit sky130`, an optional `vdd 1.2`, then `device NAME DEVICE --id ... --l ... --w ...`). It is read in a safe interpreter, so it can hold nothing but these three commands. `make` runs `ilibs size --request blocks/nvtctrl/sizing.tcl` on the committed tables, with no simulation. Its output, at tt and 25 °C, is given in the following table. The VGS span runs over the five corners and five stored temperatures at the same W and L.

| Device | Model | ID (uA) | W (um) | L (um) | IC | VGS (mV) | gm/ID (1/V) | gmb/gm | sigma(Vos) (mV) | VGS span (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ptat_n1 | nfet_01v8 | 0.500 | 8.000 | 2.000 | 0.0874 | 530.5 | 22.87 | 0.248 | 1.383 | 457 to 614 |
| ptat_n2 | nfet_01v8 | 0.062 | 8.000 | 2.000 | 0.0109 | 460.8 | 24.92 | 0.249 | 1.382 | 433 to 560 (10 refused) |
| ptat_p | pfet_01v8_lvt | 0.250 | 1.000 | 4.000 | 3.0783 | 640.3 | 8.40 | 0.223 | 7.152 | 425 to 869 |
| start_pull | pfet_01v8 | 0.300 | 0.420 | 4.000 | 4.1356 | 1188.9 | 6.55 | 0.226 | 6.914 | 1080 to 1303 |
| start_sense | nfet_01v8 | 0.300 | 1.000 | 1.000 | 0.4343 | 596.4 | 19.59 | 0.232 | 7.281 | 521 to 686 |
| start_kick | nfet_01v8 | 6.500 | 1.000 | 1.000 | 9.4105 | 827.4 | 7.97 | 0.227 | 7.303 | 775 to 883 |
| out_sense | pfet_01v8_lvt | 0.250 | 1.000 | 4.000 | 3.0783 | 640.3 | 8.40 | 0.223 | 7.152 | 425 to 869 |
| out_tail | nfet_01v8 | 0.500 | 8.000 | 2.000 | 0.0874 | 530.5 | 22.87 | 0.248 | 1.383 | 457 to 614 |
| out_stage | nfet_01v8 | 0.500 | 8.000 | 2.000 | 0.0874 | 530.5 | 22.87 | 0.248 | 1.383 | 457 to 614 |
| sense | nfet_01v8 | 0.312 | 1.000 | 4.000 | 0.9606 | 576.6 | 15.52 | 0.270 | 2.711 | 518 to 643 |
| amp_in | nfet_01v8_lvt | 0.062 | 10.000 | 4.000 | 0.0436 | 376.9 | 27.54 | 0.193 | 1.168 | 303 to 462 |
| amp_mirror | pfet_01v8_lvt | 0.125 | 4.000 | 4.000 | 0.3738 | 484.3 | 15.18 | 0.258 | 3.263 | 244 to 743 |
| amp_cs | pfet_01v8_lvt | 0.125 | 4.000 | 4.000 | 0.3738 | 484.3 | 15.18 | 0.258 | 3.263 | 244 to 743 |

Every row gives the drawn W of one unit, and a device drawn as several equal units is listed once at its share of the current (`doc/nvtctrl_sky130.md`, section 3). Its sigma(Vos) is that of a pair of single units. The PTAT core's N2 unit falls below IC = 0.01 at 55 and 80 °C, the bottom of the stored grid, so those ten points of its span are refused. The start-up rows are sized at the currents of the zero-current state, and start_pull is the only block device of the regular-threshold pfet_01v8. The sense row is one of the four W = 1 um units of the landed `nvt_sense`, at IC = 0.96, where the plan asked for IC 2 to 3 against the kit card's lower Ispec_sq (section 4.1). The input pair runs at W/L = 10 per side, four units of W = 10 um at L = 4 um, and IC = 0.044, where the plan asked for W/L near 64, which would put it below the stored IC of 0.01. The second stage is a pfet_01v8_lvt at the mirror's current density, not the planned nfet_01v8_lvt, for the systematic offset. The tool's predictions at the operating point of the top schematic are set beside its `.op` in section 10 of the generator's datasheet, and all ten compared rows lie within the proof's tolerances.

The supply belongs to the block, so it is stated in the request file by a `vdd` line, and `--vdd` on the command line overrides it for one run, for example to try a lower supply. Without either, the kit's 1.2 V applies. A row whose VGS (VSG for a PMOS) at its own point lies above the supply fails the request. Every row is still printed, then one line per failing row names it on standard error (`ilibs: device hot: VSG 1322.8 mV lies above the 1.2 V supply`), and the command exits with status 1. A `vdd` line that is not one positive number, or a second `vdd` line, stops the file from being read. The NVTCTRL request has no `vdd` line, and its greatest VGS is the 1188.9 mV of start_pull, 11.1 mV under the 1.2 V supply.

## 7 Proof

`ilibs prove KIT` sizes every case of `tests/cases/proof_KIT.tcl` with the solver and writes, for each, decks from code of its own (`ilibs/lib/prove.tcl`), which shares no deck text with the characterisation. Each device has its source at 0, its body at the case's VSB, and its drain held at VDD/2 by a voltage source of its own. The gate is swept over the kit's VGS range in 1 mV steps, and ngspice's `meas dc ... when ... cross=last` gives the gate voltage at which the drain source carries 0.99, 1.00 and 1.01 times ID, interpolating between steps. The last crossing is taken, so that leakage at the low end of the sweep cannot give one. The middle one is VGS, and gm/ID is ln(1.01/0.99) over the VGS difference of the outer two. Two more devices of the same size share the gate, with their bodies 20 mV below and above the case's VSB, and the difference of their gate voltages at ID over 40 mV is gmb/gm. A case with a pair seed adds a deck of 60 pairs from the kit's mismatch section (every instance its own draw, `.option seed` from the case), and sigma(Vos) is the sample deviation of the 60 differences of gate voltage at ID. A deck fails when its log reports an error, a failed measure or operating point or no end marker, or when a measure is missing or not a number. A failed deck or a refused case is a miss.

The plan's decks (ILIBS Architecture, section 3.3) held the drain at VDD/2 with a current source and an ideal high-gain servo on the gate, solved by one `.op`. That servo does not serve the SG13G2 models. With an unbounded servo (gain 10^4) every SG13G2 bias deck settled at a second operating point, with the gate at -6000 V (or at -3.5 V when started from a node set at the right VGS) and the current carried by the model's gate-induced drain leakage. With the gate bounded to the swept range by a tanh of the same gain, the bias decks of three devices converged, but the pair decks did not: 60 NMOS pairs failed gmin and source stepping and ran on in a transient operating point for minutes, and one PMOS pair failed on its own. The sweep has no loop to converge. On SKY130 both forms give the same figures within 0.01 mV of simulated VGS, 0.2 % of gm/ID and 0.0 % of sigma(Vos) on every case of the list below (the servo decks' run against the `make test` run at the commit that brought the sweep, b2acf30). At one point (nfet_01v8, W = L = 4 um, 1 uA) the servo's difference quotient gave 17.397 /V against 17.40 /V from the device's own gm.

The tolerances are 15 mV on VGS, 10 % on gm/ID and on gmb/gm, and 30 % on sigma(Vos). gmb/gm is held on every case, so every kit has body-path cases at VSB = 0 and under forward and reverse bias. A miss fails the command unless `signoff/pending` lists it as `ilibs:KIT:CASE`, and a listed case that passes fails it too. No pair of the list has a size used for the Pelgrom fit, which the command checks. The list holds, for each device, weak and moderate inversion at tt and 25 °C with a pair (pfet_01v8's moderate case has none), 0.3 V forward and 0.4 V reverse bias, ss at -40 °C, ff at 80 °C, sf at -40 °C with forward bias, fs at 80 °C with reverse bias, a gm/ID request at 0 °C, a width request at 55 °C and IC = 20 at -10 °C, at lengths between and on the stored ones, and the small nfet_01v8 pair (W = L = 0.5 um). pfet_01v8 has the first four cases only. Two pfet_01v8_lvt cases test this release's changes: pl_narrow at W = 1 um, below the widths that the earlier reduction refused, and pl_body_moderate at the point where the VSB = 0 grid put gm/ID 7.5 % high under 0.25 V of forward bias. The currents of two pfet_01v8_lvt cases (pl_sf_cold_fwd lowered, pl_fs_hot_rev raised) were changed when that device's narrow widths were dropped, and are kept.

The SKY130 results of `ilibs prove sky130` on the committed tables at commit 3688de1 are given in the following table. The errors are predicted minus simulated, relative for gm/ID, gmb/gm and sigma(Vos).

| Case | Device | Point | VGS predicted (mV) | VGS simulated (mV) | VGS error (mV) | gm/ID error | gmb/gm predicted | gmb/gm error | sigma(Vos) error |
|---|---|---|---|---|---|---|---|---|---|
| nf_weak | nfet_01v8 | tt, 25 °C, L 1.5, IC 0.05, 0.2 uA | 513.63 | 512.09 | +1.54 | -0.2 % | 0.2483 | -0.5 % | -3.7 % |
| nf_moderate | nfet_01v8 | tt, 25 °C, L 2, IC 3, 1 uA | 736.80 | 737.73 | -0.93 | -4.8 % | 0.2310 | +0.3 % | -15.2 % |
| nf_forward | nfet_01v8 | tt, 25 °C, VSB -0.3 V, L 1, IC 0.5, 0.5 uA | 531.19 | 531.64 | -0.45 | -0.5 % | 0.2865 | +0.1 % |  |
| nf_reverse | nfet_01v8 | tt, 25 °C, VSB 0.4 V, L 1, IC 0.5, 0.5 uA | 691.53 | 692.53 | -1.00 | -0.5 % | 0.1934 | +1.6 % |  |
| nf_ss_cold | nfet_01v8 | ss, -40 °C, L 3, IC 2, 1 uA | 724.74 | 723.11 | +1.63 | -0.5 % | 0.2402 | -0.5 % |  |
| nf_ff_hot | nfet_01v8 | ff, 80 °C, L 0.7, IC 0.03, 0.1 uA | 456.71 | 452.48 | +4.23 | -0.5 % | 0.2421 | -0.4 % |  |
| nf_sf_cold_fwd | nfet_01v8 | sf, -40 °C, VSB -0.3 V, L 4, IC 0.2, 0.5 uA | 479.80 | 480.02 | -0.22 | -0.0 % | 0.3082 | -0.1 % |  |
| nf_fs_hot_rev | nfet_01v8 | fs, 80 °C, VSB 0.4 V, L 0.5, IC 5, 8 uA | 1023.60 | 1018.66 | +4.94 | +0.1 % | 0.1799 | +2.6 % |  |
| nf_gmid | nfet_01v8 | tt, 0 °C, L 1, gm/ID 18, 1 uA | 660.96 | 660.95 | +0.01 | -0.6 % | 0.2296 | -0.5 % |  |
| nf_width | nfet_01v8 | tt, 55 °C, L 2, W 10, 1 uA | 527.76 | 526.85 | +0.91 | -0.0 % | 0.2462 | +0.4 % |  |
| nf_strong | nfet_01v8 | tt, -10 °C, L 4, IC 20, 4 uA | 1002.57 | 1004.07 | -1.51 | -0.2 % | 0.2336 | +0.1 % |  |
| nf_small_pair | nfet_01v8 | tt, 25 °C, L 0.5, W 0.5, 0.2 uA | 611.39 | 609.53 | +1.86 | -0.6 % | 0.2201 | +3.2 % | +5.2 % |
| nl_weak | nfet_01v8_lvt | tt, 25 °C, L 1.5, IC 0.05, 0.2 uA | 377.45 | 376.45 | +1.00 | -0.4 % | 0.1966 | -1.0 % | +9.5 % |
| nl_moderate | nfet_01v8_lvt | tt, 25 °C, L 2, IC 3, 1 uA | 570.94 | 571.73 | -0.79 | -0.3 % | 0.1872 | -0.4 % | +5.0 % |
| nl_forward | nfet_01v8_lvt | tt, 25 °C, VSB -0.3 V, L 1, IC 0.5, 0.5 uA | 446.29 | 446.26 | +0.03 | -0.1 % | 0.2301 | -0.3 % |  |
| nl_reverse | nfet_01v8_lvt | tt, 25 °C, VSB 0.4 V, L 1, IC 0.5, 0.5 uA | 574.44 | 575.00 | -0.56 | -0.1 % | 0.1531 | +1.8 % |  |
| nl_ss_cold | nfet_01v8_lvt | ss, -40 °C, L 3, IC 2, 1 uA | 566.07 | 566.17 | -0.10 | -0.5 % | 0.1978 | -0.8 % |  |
| nl_ff_hot | nfet_01v8_lvt | ff, 80 °C, L 0.7, IC 0.03, 0.1 uA | 345.50 | 342.78 | +2.73 | -0.4 % | 0.1917 | -0.4 % |  |
| nl_sf_cold_fwd | nfet_01v8_lvt | sf, -40 °C, VSB -0.3 V, L 4, IC 0.2, 0.5 uA | 333.38 | 334.26 | -0.87 | -0.2 % | 0.2684 | -0.2 % |  |
| nl_fs_hot_rev | nfet_01v8_lvt | fs, 80 °C, VSB 0.4 V, L 0.5, IC 5, 8 uA | 817.98 | 816.58 | +1.40 | -1.8 % | 0.1464 | +2.2 % |  |
| nl_gmid | nfet_01v8_lvt | tt, 0 °C, L 1, gm/ID 18, 1 uA | 565.32 | 565.44 | -0.12 | -0.3 % | 0.1839 | -0.4 % |  |
| nl_width | nfet_01v8_lvt | tt, 55 °C, L 2, W 10, 1 uA | 416.75 | 417.61 | -0.86 | +0.1 % | 0.1973 | -0.3 % |  |
| nl_strong | nfet_01v8_lvt | tt, -10 °C, L 4, IC 20, 2 uA | 790.16 | 789.16 | +0.99 | -0.3 % | 0.1888 | -1.0 % |  |
| pl_weak | pfet_01v8_lvt | tt, 25 °C, L 1.5, IC 0.05, 0.1 uA | 392.70 | 394.04 | -1.34 | -1.3 % | 0.2680 | -1.2 % | -14.9 % |
| pl_moderate | pfet_01v8_lvt | tt, 25 °C, L 2, IC 3, 1 uA | 646.97 | 647.07 | -0.10 | +0.0 % | 0.2196 | -2.8 % | -9.1 % |
| pl_forward | pfet_01v8_lvt | tt, 25 °C, VSB -0.3 V, L 1, IC 0.5, 0.5 uA | 408.18 | 407.38 | +0.80 | -0.6 % | 0.3055 | -1.4 % |  |
| pl_reverse | pfet_01v8_lvt | tt, 25 °C, VSB 0.4 V, L 1, IC 0.5, 0.5 uA | 582.47 | 584.83 | -2.36 | -0.2 % | 0.2111 | +0.4 % |  |
| pl_ss_cold | pfet_01v8_lvt | ss, -40 °C, L 3, IC 2, 1 uA | 813.99 | 813.84 | +0.15 | +0.3 % | 0.2209 | -2.9 % |  |
| pl_ff_hot | pfet_01v8_lvt | ff, 80 °C, L 0.7, IC 0.03, 0.1 uA | 106.96 | 118.19 | -11.23 | -0.4 % | 0.2562 | -3.8 % |  |
| pl_sf_cold_fwd | pfet_01v8_lvt | sf, -40 °C, VSB -0.3 V, L 4, IC 0.2, 0.2 uA | 653.91 | 651.14 | +2.77 | -0.0 % | 0.3284 | -2.9 % |  |
| pl_fs_hot_rev | pfet_01v8_lvt | fs, 80 °C, VSB 0.4 V, L 0.5, IC 5, 4 uA | 448.75 | 448.51 | +0.24 | -1.4 % | 0.1656 | -1.1 % |  |
| pl_gmid | pfet_01v8_lvt | tt, 0 °C, L 1, gm/ID 15, 1 uA | 551.18 | 548.93 | +2.25 | +0.4 % | 0.2523 | -1.6 % |  |
| pl_width | pfet_01v8_lvt | tt, 55 °C, L 2, W 10, 1 uA | 476.82 | 476.50 | +0.32 | -0.0 % | 0.2591 | -1.9 % |  |
| pl_strong | pfet_01v8_lvt | tt, -10 °C, L 4, IC 20, 2 uA | 1003.03 | 1003.93 | -0.90 | -0.1 % | 0.1437 | -4.2 % |  |
| pl_narrow | pfet_01v8_lvt | tt, 25 °C, L 1, W 1, 0.1 uA | 406.25 | 406.17 | +0.08 | +0.0 % | 0.2685 | -2.2 % |  |
| pl_body_moderate | pfet_01v8_lvt | tt, 12 °C, VSB -0.25 V, L 2.26, IC 3.1, 1 uA | 616.36 | 614.66 | +1.70 | +0.1 % | 0.2477 | -3.7 % |  |
| pr_weak | pfet_01v8 | tt, 25 °C, L 1.5, IC 0.05, 0.1 uA | 947.58 | 948.13 | -0.55 | +0.0 % | 0.2741 | +0.1 % | -2.3 % |
| pr_moderate | pfet_01v8 | tt, 25 °C, L 2, IC 3, 1 uA | 1199.77 | 1198.77 | +1.00 | -0.2 % | 0.2411 | -0.4 % |  |
| pr_forward | pfet_01v8 | tt, 25 °C, VSB -0.3 V, L 1, IC 0.5, 0.5 uA | 952.37 | 953.25 | -0.88 | -0.2 % | 0.3189 | -0.3 % |  |
| pr_reverse | pfet_01v8 | tt, 25 °C, VSB 0.4 V, L 1, IC 0.5, 0.5 uA | 1129.25 | 1131.26 | -2.01 | -0.3 % | 0.2145 | +1.6 % |  |

The worst SKY130 errors are -11.23 mV of VGS (pl_ff_hot, where pfet_01v8_lvt at ff, 80 °C needs only 118 mV of VSG), -4.8 % of gm/ID (nf_moderate), -4.2 % of gmb/gm (pl_strong) and -15.2 % of sigma(Vos) (nf_moderate). pfet_01v8 meets every tolerance, within 2.01 mV, 0.3 % of gm/ID and 1.6 % of gmb/gm.

`tests/cases/proof_sg13g2.tcl` is built the same way for sg13_lv_nmos and sg13_lv_pmos, with pair seeds of its own, and adds three cases of the release-3 sense device (W = L = 2 um, 0.5 uA) at both ends of its uncompensated spread and under 0.3 V of forward bias at ss, -40 °C. The current of one case (pm_sf_cold_fwd) was halved when the widths above 16 um were dropped, so that its width lies inside the tables. The results of the same commit are given in the following table.

| Case | Device | Point | VGS predicted (mV) | VGS simulated (mV) | VGS error (mV) | gm/ID error | gmb/gm predicted | gmb/gm error | sigma(Vos) error |
|---|---|---|---|---|---|---|---|---|---|
| nm_weak | sg13_lv_nmos | tt, 25 °C, L 1.5, IC 0.05, 0.2 uA | 131.96 | 131.19 | +0.77 | -0.4 % | 0.1293 | +0.1 % | +15.6 % |
| nm_moderate | sg13_lv_nmos | tt, 25 °C, L 2, IC 3, 2 uA | 326.91 | 327.35 | -0.44 | +0.1 % | 0.1325 | -0.0 % | +8.0 % |
| nm_forward | sg13_lv_nmos | tt, 25 °C, VSB -0.3 V, L 1, IC 0.5, 0.5 uA | 204.90 | 205.38 | -0.49 | -0.1 % | 0.1665 | -0.0 % |  |
| nm_reverse | sg13_lv_nmos | tt, 25 °C, VSB 0.4 V, L 1, IC 0.5, 0.5 uA | 297.04 | 297.53 | -0.49 | +0.0 % | 0.1110 | +2.3 % |  |
| nm_ss_cold | sg13_lv_nmos | ss, -40 °C, L 3, IC 2, 1 uA | 355.67 | 355.32 | +0.35 | -0.0 % | 0.1260 | +0.0 % |  |
| nm_ff_hot | sg13_lv_nmos | ff, 80 °C, L 0.7, IC 0.03, 0.1 uA | 52.68 | 51.53 | +1.14 | -0.0 % | 0.1462 | +0.2 % |  |
| nm_sf_cold_fwd | sg13_lv_nmos | sf, -40 °C, VSB -0.3 V, L 4, IC 0.2, 0.5 uA | 174.68 | 174.63 | +0.05 | +0.4 % | 0.1434 | +0.1 % |  |
| nm_fs_hot_rev | sg13_lv_nmos | fs, 80 °C, VSB 0.4 V, L 0.5, IC 5, 8 uA | 430.34 | 430.55 | -0.21 | +0.0 % | 0.1162 | +1.9 % |  |
| nm_gmid | sg13_lv_nmos | tt, 0 °C, L 1, gm/ID 20, 1 uA | 308.97 | 309.26 | -0.29 | -0.1 % | 0.1302 | +0.3 % |  |
| nm_width | sg13_lv_nmos | tt, 55 °C, L 2, W 10, 1 uA | 148.96 | 149.17 | -0.21 | -0.1 % | 0.1290 | -0.0 % |  |
| nm_strong | sg13_lv_nmos | tt, -10 °C, L 4, IC 20, 4 uA | 505.31 | 505.30 | +0.01 | +0.0 % | 0.1322 | +0.3 % |  |
| nm_sense_ss_cold | sg13_lv_nmos | ss, -40 °C, L 2, W 2, 0.5 uA | 326.15 | 326.04 | +0.10 | -0.0 % | 0.1259 | +0.2 % |  |
| nm_sense_ss_fwd | sg13_lv_nmos | ss, -40 °C, VSB -0.3 V, L 2, W 2, 0.5 uA | 284.84 | 284.75 | +0.09 | +0.2 % | 0.1523 | +0.2 % |  |
| nm_sense_ff_hot | sg13_lv_nmos | ff, 80 °C, L 2, W 2, 0.5 uA | 159.13 | 159.18 | -0.06 | +0.0 % | 0.1409 | +0.2 % |  |
| nm_small_pair | sg13_lv_nmos | tt, 25 °C, L 0.5, W 0.5, 0.2 uA | 257.96 | 260.01 | -2.05 | +0.3 % | 0.1352 | +0.3 % | -4.5 % |
| pm_weak | sg13_lv_pmos | tt, 25 °C, L 1.5, IC 0.05, 0.1 uA | 275.49 | 274.23 | +1.26 | -0.5 % | 0.1945 | +0.5 % | -10.8 % |
| pm_moderate | sg13_lv_pmos | tt, 25 °C, L 2, IC 3, 1 uA | 449.61 | 449.59 | +0.01 | +0.0 % | 0.1891 | +0.3 % | +5.3 % |
| pm_forward | sg13_lv_pmos | tt, 25 °C, VSB -0.3 V, L 1, IC 0.5, 0.5 uA | 297.11 | 297.07 | +0.04 | -0.0 % | 0.2324 | +0.5 % |  |
| pm_reverse | sg13_lv_pmos | tt, 25 °C, VSB 0.4 V, L 1, IC 0.5, 0.5 uA | 427.66 | 427.29 | +0.37 | -0.1 % | 0.1604 | +2.6 % |  |
| pm_ss_cold | sg13_lv_pmos | ss, -40 °C, L 3, IC 2, 1 uA | 479.76 | 479.15 | +0.61 | +0.0 % | 0.1775 | +0.4 % |  |
| pm_ff_hot | sg13_lv_pmos | ff, 80 °C, L 0.7, IC 0.03, 0.1 uA | 168.71 | 167.50 | +1.20 | -0.3 % | 0.2125 | +0.6 % |  |
| pm_sf_cold_fwd | sg13_lv_pmos | sf, -40 °C, VSB -0.3 V, L 4, IC 0.2, 0.1 uA | 269.88 | 269.68 | +0.20 | +0.5 % | 0.2142 | +0.7 % |  |
| pm_fs_hot_rev | sg13_lv_pmos | fs, 80 °C, VSB 0.4 V, L 0.5, IC 5, 4 uA | 602.86 | 602.64 | +0.22 | +0.1 % | 0.1663 | +1.9 % |  |
| pm_gmid | sg13_lv_pmos | tt, 0 °C, L 1, gm/ID 20, 1 uA | 413.38 | 413.34 | +0.05 | -0.1 % | 0.1832 | +0.5 % |  |
| pm_width | sg13_lv_pmos | tt, 55 °C, L 2, W 10, 1 uA | 367.73 | 367.26 | +0.47 | +0.0 % | 0.1954 | +0.5 % |  |
| pm_strong | sg13_lv_pmos | tt, -10 °C, L 4, IC 20, 2 uA | 629.35 | 629.20 | +0.15 | +0.1 % | 0.1941 | +0.3 % |  |

The worst SG13G2 errors are -2.05 mV of VGS (nm_small_pair), -0.5 % of gm/ID (pm_weak), +2.6 % of gmb/gm (pm_reverse) and +15.6 % of sigma(Vos) (nm_weak).

The gm/ID grids at every VSB bring the body-biased cases into line. The gm/ID errors of the cases with VSB not 0, before (VSB = 0 grid only, the `make test` run at commit b2acf30, and pl_body_moderate run on the tables of commit 39c3e6f) and after this change, are given in the following table.

| Device | Worst before | Worst after |
|---|---|---|
| nfet_01v8 | +3.1 % (nf_sf_cold_fwd) | -0.5 % (nf_forward) |
| nfet_01v8_lvt | +2.5 % (nl_forward) | -1.8 % (nl_fs_hot_rev) |
| pfet_01v8_lvt | +7.5 % (pl_body_moderate), -5.6 % (pl_fs_hot_rev) | -1.4 % (pl_fs_hot_rev) |
| pfet_01v8 | no table | -0.3 % (pr_reverse) |
| sg13_lv_nmos | +2.4 % (nm_sf_cold_fwd) | +0.4 % (nm_sf_cold_fwd) |
| sg13_lv_pmos | +1.3 % (pm_fs_hot_rev) | +0.5 % (pm_sf_cold_fwd) |

Before the tables had a width axis, the same list, run with the single W = 4 um row, missed VGS by up to 43.5 mV (pfet_01v8_lvt, W = 1.28 um) and 39.2 mV (nfet_01v8, W = 0.79 um, IC = 20), which led to the width axis of section 2.1.

The faults of the following table are patches that signoff's faults check applies to a copy of the project, where `ilibs prove sky130` and, as faults of their own, `ilibs prove sg13g2` must fail and print `MISS (not listed)`. The SG13G2 entries stand in the SKY130 configuration until the SG13G2 port has one. The counts come from runs of both proofs on copies with each patch applied, at commit 3688de1.

| Fault | Patch | Cases that miss |
|---|---|---|
| n dropped from the gm/ID relation | `tests/faults/drop_slope_factor.patch` | 40 of 40 (sky130) and 26 of 26 (sg13g2) |
| Sign of the body term reversed | `tests/faults/flip_body_sign.patch` | 40 of 40 and 26 of 26, every one on gmb/gm, and on VGS the 15 SKY130 cases with VSB not 0 |

## 8 The low-current path of the SKY130 PMOS

Both SKY130 PMOS models conduct through a steep path at low current and through the main channel above it. The path's 1/(UT gm/ID) is about 1.3 to 1.45, and the main channel's lies near 2.0 to 2.4 before moderate inversion bends it. The value of 1/(UT gm/ID) against the current per square, read off the raw sweeps of the characterisation decks (tt, W = 4 um, L = 1 um), is given in the following table.

| Device, temperature | 10 pA | 100 pA | 1 nA | 3 nA | 10 nA | 30 nA | 100 nA |
|---|---|---|---|---|---|---|---|
| pfet_01v8, -40 °C | 1.47 | 1.81 | 2.29 | 2.38 | 2.36 | 2.29 | 2.36 |
| pfet_01v8, 25 °C | 1.34 | 1.45 | 1.77 | 2.03 | 2.19 | 2.23 | 2.29 |
| pfet_01v8, 80 °C | 1.31 | 1.36 | 1.56 | 1.73 | 1.94 | 2.08 | 2.20 |
| pfet_01v8_lvt, -40 °C | 1.56 | 1.62 | 1.87 | 2.09 | 2.35 | 2.52 | 2.75 |
| pfet_01v8_lvt, 25 °C | 1.54 | 1.56 | 1.69 | 1.82 | 1.98 | 2.18 | 2.45 |

The path hands over to the main channel near 1 nA per square at -40 °C and only near 30 nA per square at 80 °C, which sets the floor of 30 nA per square for both devices (section 2.2). The NMOS devices show no such path. Their 1/(UT gm/ID) has one least value, near 30 pA per square, and rises smoothly from there (by 3.8 % at 1 nA per square for nfet_01v8 at tt, -40 °C). The earlier reduction read n from the global gm/ID peak, which for both PMOS devices is the path's. It refused 155 of pfet_01v8's 600 curves, whose plateau spanned less than a decade, and stored the path's n of about 1.5 for pfet_01v8_lvt, whose widths below 2 um it refused for the same reason (0.88 decades at tt, -40 °C, L = 4 um, W = 0.42 um). With the floor both devices have tables at every width, and the fit's residual stays at or below 0.025 (pfet_01v8) and 0.015 (pfet_01v8_lvt). The path is a property of the kit's models, and the tables do not say whether silicon shows it. Below the floor the stored grid keeps the simulated gm/ID, path included, so a design biased there gets what the models give.

## 9 Run time

The full SKY130 characterisation writes 36 decks (20 sweeps and 16 mismatch decks). On this 8-core machine it took 66.7 s of wall time with 8 workers and 311 s of CPU time. It took 38.3 s and 254 s before this change: the longer sweep to 2.2 V, the fourth device's table and the fits and grids at nine body voltages, which run in the main process as each deck ends, account for the rest. The full SG13G2 characterisation writes 18 decks and took 22.4 s of wall time and 80 s of CPU time. The SKY130 proof writes 48 decks and took 31.3 s of wall time and 207 s of CPU time, and the SG13G2 proof writes 31 decks and took 5.0 s and 19 s. These four times were measured one after the other on this machine with nothing else running, at commit 3688de1.

`ilibs size` reads each table once per process and checks a row of plain decimals in one match, and it keeps the blended figures of every stored row that it uses, the points of the gate integral at the last IC and every answer it has given. The equal units of a block, listed as rows of their own, are therefore solved once. The time of one `ilibs size` (nfet_01v8 at ID = 1 uA, L = 1 um, IC = 1, tt, 25 °C) and of the 13-row NVTCTRL request, each as a ratio to one ngspice `.op` of that nfet_01v8 at the tool's W and VGS, is given in the following table. `tclsh ilibs/bench/speed.tcl` made both columns. Each of its rounds times the `.op` and then the two commands as whole processes, and the ratios are taken to the `.op` of the same round. The figures are the medians of five rounds after a warm-up, at commit 43ecfb9 and, for the earlier column, on a copy of commit e3fb4fd with the same script, one after the other on this machine while other work was running.

| Command | e3fb4fd (s) | Ratio to one `.op` | 43ecfb9 (s) | Ratio to one `.op` |
|---|---|---|---|---|
| One `.op` of nfet_01v8 (ngspice-45, one thread) | 3.239 | 1 | 3.469 | 1 |
| `ilibs size sky130 nfet_01v8 --id 1e-6 --l 1 --ic 1 --corner tt --temp 25` | 0.426 | 0.129 | 0.066 | 0.019 |
| `ilibs size --request blocks/nvtctrl/sizing.tcl` | 3.780 | 1.167 | 0.263 | 0.076 |

The request prints the same table, byte for byte, at both commits, and `ilibs prove sky130` and `ilibs prove sg13g2` print the same figures, because every operation of the arithmetic is kept in its order. The timing was not run on SG13G2.

## 10 Known limits

The NMOS curves of SKY130 follow the EKV gm/ID relation to within a residual of 0.098, and the relation with the fitted n lies up to 15.6 % from their simulated gm/ID between IC = 0.01 and 1 (section 4.1). The solver takes gm/ID from the stored grids, so its predictions do not carry that deviation, but n and Ispec_sq are the best single figures over the window and not a description of every point. The SKY130 PMOS tables are fitted above 30 nA per square only, and at IC below about 0.05 their grid holds the low-current path of section 8. The SKY130 sweep runs to 2.2 V, past the 1.8 V rating, to reach IC = 30 on pfet_01v8. The Pelgrom figures come from 25 °C and tt only, and the proof holds them at tt and 25 °C only. The solver does not know the number of fingers: a SKY130 device wider than 7 um is one wide device in both the tables and the proof, and on SG13G2, whose threshold moves with the finger's width, the tables stop at 16 um (section 2.1).

The threshold and gm/ID are interpolated linearly between body voltages 0.1 V apart, and the solver refuses a VSB beyond ±0.4 V rather than extrapolate. On SG13G2 the secant body slope rises from 0.148 at 0.3 V to 0.174 at 0.6 V of forward bias (section 4.3). gamma_fwd and gamma_rev remain in the tables as the secant slopes over 0.4 V.

On SG13G2 the stored figures at -40 °C carry solver noise for the narrowest devices, because ngspice's default tolerances act on the weak-inversion currents and the PSP operating points do not converge at tighter ones (section 3). The CI subset reproduces the committed rows exactly only because it keeps every length in its decks.
