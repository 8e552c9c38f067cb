# ------------------------------------------------------------------
# sky130.tcl  SKY130 devices, model sections and sweep ranges
# ------------------------------------------------------------------

dict set kit name      sky130
dict set kit pdk       sky130A
dict set kit models    libs.tech/combined/sky130.lib.spice
dict set kit spiceinit libs.tech/combined/spinit
dict set kit corners   {tt ss ff sf fs}
dict set kit mismatch  tt_mm
dict set kit vdd       1.2
dict set kit vgs_min   -0.4
dict set kit vgs_max   1.8
dict set kit temps     {-40 -10 25 55 80}
dict set kit instance  {X@name @d @g @s @b @model w=@w l=@l}

# Lengths and widths in um. The sweep width is the same at every length.
# The mismatch widths span the areas that the solver may be asked for.
set lengths  {0.5 1 2 4}
set mismatch {0.42 1.5 6 24 64}

dict set kit devices nfet_01v8 [dict create polarity n model sky130_fd_pr__nfet_01v8 \
    lengths $lengths width 4 mismatch_widths $mismatch]
dict set kit devices pfet_01v8 [dict create polarity p model sky130_fd_pr__pfet_01v8 \
    lengths $lengths width 4 mismatch_widths $mismatch]
dict set kit devices nfet_01v8_lvt [dict create polarity n model sky130_fd_pr__nfet_01v8_lvt \
    lengths $lengths width 4 mismatch_widths $mismatch]
dict set kit devices pfet_01v8_lvt [dict create polarity p model sky130_fd_pr__pfet_01v8_lvt \
    lengths $lengths width 4 mismatch_widths $mismatch]
