# ------------------------------------------------------------------
# proof_sky130.tcl  Fixed proof cases of ilibs on SKY130
# ------------------------------------------------------------------

# Currents in A, lengths and widths in um, VSB in V in the device's own
# sign (negative is forward bias), temperatures in C. A case with --pair
# also runs 60 mismatch pairs with that seed.

# nfet_01v8
case nf_weak          nfet_01v8      --id 0.2e-6  --l 1.5 --ic 0.05 --pair 2101
case nf_moderate      nfet_01v8      --id 1e-6    --l 2   --ic 3    --pair 2102
case nf_forward       nfet_01v8      --id 0.5e-6  --l 1   --ic 0.5  --vsb -0.3
case nf_reverse       nfet_01v8      --id 0.5e-6  --l 1   --ic 0.5  --vsb 0.4
case nf_ss_cold       nfet_01v8      --id 1e-6    --l 3   --ic 2    --corner ss --temp -40
case nf_ff_hot        nfet_01v8      --id 0.1e-6  --l 0.7 --ic 0.03 --corner ff --temp 80
case nf_sf_cold_fwd   nfet_01v8      --id 0.5e-6  --l 4   --ic 0.2  --corner sf --temp -40 --vsb -0.3
case nf_fs_hot_rev    nfet_01v8      --id 8e-6    --l 0.5 --ic 5    --corner fs --temp 80 --vsb 0.4
case nf_gmid          nfet_01v8      --id 1e-6    --l 1   --gmid 18 --temp 0
case nf_width         nfet_01v8      --id 1e-6    --l 2   --w 10    --temp 55
case nf_strong        nfet_01v8      --id 4e-6    --l 4   --ic 20   --temp -10
case nf_small_pair    nfet_01v8      --id 0.2e-6  --l 0.5 --w 0.5   --pair 2103

# nfet_01v8_lvt
case nl_weak          nfet_01v8_lvt  --id 0.2e-6  --l 1.5 --ic 0.05 --pair 2201
case nl_moderate      nfet_01v8_lvt  --id 1e-6    --l 2   --ic 3    --pair 2202
case nl_forward       nfet_01v8_lvt  --id 0.5e-6  --l 1   --ic 0.5  --vsb -0.3
case nl_reverse       nfet_01v8_lvt  --id 0.5e-6  --l 1   --ic 0.5  --vsb 0.4
case nl_ss_cold       nfet_01v8_lvt  --id 1e-6    --l 3   --ic 2    --corner ss --temp -40
case nl_ff_hot        nfet_01v8_lvt  --id 0.1e-6  --l 0.7 --ic 0.03 --corner ff --temp 80
case nl_sf_cold_fwd   nfet_01v8_lvt  --id 0.5e-6  --l 4   --ic 0.2  --corner sf --temp -40 --vsb -0.3
case nl_fs_hot_rev    nfet_01v8_lvt  --id 8e-6    --l 0.5 --ic 5    --corner fs --temp 80 --vsb 0.4
case nl_gmid          nfet_01v8_lvt  --id 1e-6    --l 1   --gmid 18 --temp 0
case nl_width         nfet_01v8_lvt  --id 1e-6    --l 2   --w 10    --temp 55
case nl_strong        nfet_01v8_lvt  --id 2e-6    --l 4   --ic 20   --temp -10

# pfet_01v8_lvt
case pl_weak          pfet_01v8_lvt  --id 0.1e-6  --l 1.5 --ic 0.05 --pair 2301
case pl_moderate      pfet_01v8_lvt  --id 1e-6    --l 2   --ic 3    --pair 2302
case pl_forward       pfet_01v8_lvt  --id 0.5e-6  --l 1   --ic 0.5  --vsb -0.3
case pl_reverse       pfet_01v8_lvt  --id 0.5e-6  --l 1   --ic 0.5  --vsb 0.4
case pl_ss_cold       pfet_01v8_lvt  --id 1e-6    --l 3   --ic 2    --corner ss --temp -40
case pl_ff_hot        pfet_01v8_lvt  --id 0.1e-6  --l 0.7 --ic 0.03 --corner ff --temp 80
case pl_sf_cold_fwd   pfet_01v8_lvt  --id 0.2e-6  --l 4   --ic 0.2  --corner sf --temp -40 --vsb -0.3
case pl_fs_hot_rev    pfet_01v8_lvt  --id 4e-6    --l 0.5 --ic 5    --corner fs --temp 80 --vsb 0.4
case pl_gmid          pfet_01v8_lvt  --id 1e-6    --l 1   --gmid 15 --temp 0
case pl_width         pfet_01v8_lvt  --id 1e-6    --l 2   --w 10    --temp 55
case pl_strong        pfet_01v8_lvt  --id 2e-6    --l 4   --ic 20   --temp -10
case pl_narrow        pfet_01v8_lvt  --id 0.1e-6  --l 1   --w 1
case pl_body_moderate pfet_01v8_lvt  --id 1e-6    --l 2.26 --ic 3.1 --temp 12 --vsb -0.25

# pfet_01v8
case pr_weak          pfet_01v8      --id 0.1e-6  --l 1.5 --ic 0.05 --pair 2401
case pr_moderate      pfet_01v8      --id 1e-6    --l 2   --ic 3
case pr_forward       pfet_01v8      --id 0.5e-6  --l 1   --ic 0.5  --vsb -0.3
case pr_reverse       pfet_01v8      --id 0.5e-6  --l 1   --ic 0.5  --vsb 0.4
