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
    diff_width          0.15 \
    diff_space          0.27 \
    diff_ext            0.25 \
    poly_width          0.15 \
    poly_space          0.21 \
    poly_endcap         0.13 \
    licon               0.17 \
    licon_gate_space    0.055 \
    diff_licon_end      0.06 \
    diff_licon_side     0.04 \
    pcon_diff_space     0.19 \
    poly_licon_end      0.08 \
    poly_licon_side     0.05 \
    li_width            0.17 \
    li_space            0.17 \
    mcon                0.17 \
    m1_width            0.14 \
    m1_space            0.14 \
    m1_mcon_end         0.06 \
    m1_mcon_side        0.03 \
    via1                0.26 \
    m1_via1_end         0.085 \
    m1_via1_side        0.055 \
    m2_width            0.14 \
    m2_space            0.14 \
    m2_via1_end         0.085 \
    m2_via1_side        0.055 \
    via2                0.28 \
    m2_via2_end         0.085 \
    m2_via2_side        0.04 \
    m3_via2             0.065 \
    m3_width            0.30 \
    m3_space            0.30 \
    bus_width           0.30 \
    pin_width           0.26 \
    riser_width         0.40 \
    tap_width           0.29 \
    tap_ring_width      0.41 \
    tap_licon_end       0.12 \
    nwell_ring_width    2.00 \
    nwell_dnwell_at     1.40 \
    nwell_tap_enclose   0.18 \
    nwell_width         0.84 \
    nwell_space         1.27 \
    ndiff_nwell_space   0.34 \
    ptap_nwell_space    0.13 \
    dnwell_width        3.00 \
    dnwell_space        6.30 \
    nwell_dnwell_out    0.40 \
    nwell_dnwell_in     1.03 \
    dnwell_ndiff_space  0.79 \
    min_gate_pin_l      0.52 \
]
