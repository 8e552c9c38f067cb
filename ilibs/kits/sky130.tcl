# ------------------------------------------------------------------
# sky130.tcl  SKY130 devices, model sections and sweep ranges
# ------------------------------------------------------------------

dict set kit name            sky130
dict set kit pdk             sky130A
dict set kit models          libs.tech/combined/sky130.lib.spice
dict set kit spiceinit       libs.tech/combined/spinit
dict set kit corners         {tt ss ff sf fs}
dict set kit mismatch        tt_mm
dict set kit mismatch_corner tt
dict set kit vdd             1.2
dict set kit vgs_min         -0.4
# pfet_01v8 reaches IC = 30 under 0.4 V of reverse bias only near 2.15 V
dict set kit vgs_max         2.2
dict set kit temps           {-40 -10 25 55 80}
dict set kit instance        {X@name @d @g @s @b @model w=@w l=@l}

# Lengths and widths in um. The sweep widths follow the kit's width bins,
# inside which VT moves by up to 60 mV (pfet_01v8_lvt), and above 7 um no
# bin changes. The mismatch widths span the areas that the solver may be
# asked for.
set lengths  {0.5 1 2 4}
set widths   {0.42 1 2 4 7 64}
set mismatch {0.42 1.5 6 24 64}

# Current floors of the EKV fit, A per square. The NMOS curves have no
# path below the main channel, so their floor lies under the weak-inversion
# plateau. Both PMOS models conduct through a steep path at picoamperes,
# whose gm/ID reaches the main channel's only near 30 nA per square at
# 80 C, so the fit reads them from there up.
set floor_n 1e-11
set floor_p 3e-8

dict set kit devices nfet_01v8 [dict create polarity n model sky130_fd_pr__nfet_01v8 \
    lengths $lengths widths $widths mismatch_widths $mismatch floor $floor_n]
dict set kit devices pfet_01v8 [dict create polarity p model sky130_fd_pr__pfet_01v8 \
    lengths $lengths widths $widths mismatch_widths $mismatch floor $floor_p]
dict set kit devices nfet_01v8_lvt [dict create polarity n model sky130_fd_pr__nfet_01v8_lvt \
    lengths $lengths widths $widths mismatch_widths $mismatch floor $floor_n]
dict set kit devices pfet_01v8_lvt [dict create polarity p model sky130_fd_pr__pfet_01v8_lvt \
    lengths $lengths widths $widths mismatch_widths $mismatch floor $floor_p]
