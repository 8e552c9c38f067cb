# ------------------------------------------------------------------
# rules.tcl  SKY130 numbers for the leaf cells and the tiler
# ------------------------------------------------------------------

# All values in um. Contacts (licon, mcon, via1, via2) are the areas Magic
# paints, from which it cuts the kit's squares.
set ::rules [dict create \
    kit                 sky130 \
    grid                0.005 \
    track_pitch         0.48 \
    pitch_x             0.46 \
    diff_space          0.27 \
    poly_endcap         0.13 \
    licon               0.17 \
    licon_gate_space    0.055 \
    diff_licon_end      0.06 \
    pcon_diff_space     0.19 \
    pcon_pdiff_space    0.235 \
    poly_licon_end      0.08 \
    m1_space            0.14 \
    via1                0.26 \
    via2                0.28 \
    via3                0.32 \
    via2_m3_end         0.065 \
    m3_space            0.30 \
    m3_min_area         0.24 \
    bus_width           0.30 \
    pin_width           0.26 \
    riser_width         0.40 \
    tap_width           0.29 \
    tap_ring_width      0.41 \
    tap_licon_end       0.12 \
    nwell_ring_width    2.00 \
    nwell_dnwell_at     1.40 \
    nwell_space         1.27 \
    nwell_ndiff_space   0.34 \
    min_gate_pin_l      0.52 \
    min_fet_w           0.42 \
    nwell_enclosure     0.18 \
    latchup_distance    15.0 \
]

# MOS devices: model, polarity, and the W (per finger) and L that the
# model bins of sky130_fd_pr cover
set ::rules [dict merge $::rules [dict create fets [dict create \
    nfet      {model nfet_01v8      polarity n  w {0.36 100}  l {0.15 100}} \
    nfet_lvt  {model nfet_01v8_lvt  polarity n  w {0.42 100}  l {0.15 100}} \
    pfet      {model pfet_01v8      polarity p  w {0.42 100}  l {0.15 100}} \
    pfet_lvt  {model pfet_01v8_lvt  polarity p  w {0.42 100}  l {0.35 100}}]]]

# MiM capacitor
set ::rules [dict merge $::rules [dict create \
    mim_width_min       1.00 \
    mim_space           0.84 \
    mim_m3_surround     0.14 \
    mim_contact_inset   0.08 \
    mim_metal_space     1.34 \
]]

# xhigh_po resistor
set ::rules [dict merge $::rules [dict create \
    res_width           0.35 \
    res_head            2.16 \
    res_l_delta         0.16 \
    res_min_l           0.50 \
    res_space           0.21 \
    m2_space            0.14 \
    via_end             0.03 \
    mcon                0.17 \
    mcon_m1_end         0.06 \
]]
