# ------------------------------------------------------------------
# proof_sg13g2.tcl  Fixed proof cases of ilibs on IHP SG13G2
# ------------------------------------------------------------------

# Currents in A, lengths and widths in um, VSB in V in the device's own
# sign (negative is forward bias), temperatures in C. A case with --pair
# also runs 60 mismatch pairs with that seed. The sense cases hold the
# release-3 sense device (W = L = 2 um, 0.5 uA) at both ends of its
# uncompensated spread (ss, -40 C and ff, 80 C) and under 0.3 V of
# forward bias.

# sg13_lv_nmos
case nm_weak          sg13_lv_nmos  --id 0.2e-6  --l 1.5 --ic 0.05 --pair 3101
case nm_moderate      sg13_lv_nmos  --id 2e-6    --l 2   --ic 3    --pair 3102
case nm_forward       sg13_lv_nmos  --id 0.5e-6  --l 1   --ic 0.5  --vsb -0.3
case nm_reverse       sg13_lv_nmos  --id 0.5e-6  --l 1   --ic 0.5  --vsb 0.4
case nm_ss_cold       sg13_lv_nmos  --id 1e-6    --l 3   --ic 2    --corner ss --temp -40
case nm_ff_hot        sg13_lv_nmos  --id 0.1e-6  --l 0.7 --ic 0.03 --corner ff --temp 80
case nm_sf_cold_fwd   sg13_lv_nmos  --id 0.5e-6  --l 4   --ic 0.2  --corner sf --temp -40 --vsb -0.3
case nm_fs_hot_rev    sg13_lv_nmos  --id 8e-6    --l 0.5 --ic 5    --corner fs --temp 80 --vsb 0.4
case nm_gmid          sg13_lv_nmos  --id 1e-6    --l 1   --gmid 20 --temp 0
case nm_width         sg13_lv_nmos  --id 1e-6    --l 2   --w 10    --temp 55
case nm_strong        sg13_lv_nmos  --id 4e-6    --l 4   --ic 20   --temp -10
case nm_sense_ss_cold sg13_lv_nmos  --id 0.5e-6  --l 2   --w 2     --corner ss --temp -40
case nm_sense_ss_fwd  sg13_lv_nmos  --id 0.5e-6  --l 2   --w 2     --corner ss --temp -40 --vsb -0.3
case nm_sense_ff_hot  sg13_lv_nmos  --id 0.5e-6  --l 2   --w 2     --corner ff --temp 80
case nm_small_pair    sg13_lv_nmos  --id 0.2e-6  --l 0.5 --w 0.5   --pair 3103

# sg13_lv_pmos
case pm_weak          sg13_lv_pmos  --id 0.1e-6  --l 1.5 --ic 0.05 --pair 3201
case pm_moderate      sg13_lv_pmos  --id 1e-6    --l 2   --ic 3    --pair 3202
case pm_forward       sg13_lv_pmos  --id 0.5e-6  --l 1   --ic 0.5  --vsb -0.3
case pm_reverse       sg13_lv_pmos  --id 0.5e-6  --l 1   --ic 0.5  --vsb 0.4
case pm_ss_cold       sg13_lv_pmos  --id 1e-6    --l 3   --ic 2    --corner ss --temp -40
case pm_ff_hot        sg13_lv_pmos  --id 0.1e-6  --l 0.7 --ic 0.03 --corner ff --temp 80
case pm_sf_cold_fwd   sg13_lv_pmos  --id 0.1e-6  --l 4   --ic 0.2  --corner sf --temp -40 --vsb -0.3
case pm_fs_hot_rev    sg13_lv_pmos  --id 4e-6    --l 0.5 --ic 5    --corner fs --temp 80 --vsb 0.4
case pm_gmid          sg13_lv_pmos  --id 1e-6    --l 1   --gmid 20 --temp 0
case pm_width         sg13_lv_pmos  --id 1e-6    --l 2   --w 10    --temp 55
case pm_strong        sg13_lv_pmos  --id 2e-6    --l 4   --ic 20   --temp -10
