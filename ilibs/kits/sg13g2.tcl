# ------------------------------------------------------------------
# sg13g2.tcl  IHP SG13G2 low-voltage devices, model sections and sweep ranges
# ------------------------------------------------------------------

dict set kit name            sg13g2
dict set kit pdk             ihp-sg13g2
dict set kit models          libs.tech/ngspice/models/cornerMOSlv.lib
# the init file loads the PSP model from $PDK_ROOT/$PDK
dict set kit spiceinit       libs.tech/ngspice/.spiceinit
dict set kit env             {PDK ihp-sg13g2}
dict set kit corners         {tt ss ff sf fs}
dict set kit sections        {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
dict set kit mismatch        mos_tt_mismatch
dict set kit mismatch_corner tt
dict set kit vdd             1.2
dict set kit vgs_min         -0.4
dict set kit vgs_max         1.5
dict set kit temps           {-40 -10 25 55 80}
# the subcircuits take metres
dict set kit instance        {X@name @d @g @s @b @model w=@wu l=@lu}

# Lengths and widths in um. The model has no width bins, but its threshold
# moves with the width of a finger: at L = 1 um and a fixed current per
# width the NMOS VGS falls by about 15 mV for each doubling of W from 4 um
# up, and above 20 um the PMOS VSG rises by up to 140 mV (L = 4 um, tt,
# 25 C), against measured devices whose threshold settles above a few um
# (IHP-Open-PDK issue 46, "VTH vs. W"). The tables therefore stop at 16 um:
# a wider device is drawn as fingers or units of at most 16 um.
set lengths  {0.5 1 2 4}
set widths   {0.3 1 2 4 8 16}
set mismatch {0.3 1 2.5 6 16}

# Current floor of the EKV fit, A per square. The PSP curves have no path
# below the main channel, so the floor lies under the weak-inversion plateau.
set floor 1e-11

dict set kit devices sg13_lv_nmos [dict create polarity n model sg13_lv_nmos \
    lengths $lengths widths $widths mismatch_widths $mismatch floor $floor]
dict set kit devices sg13_lv_pmos [dict create polarity p model sg13_lv_pmos \
    lengths $lengths widths $widths mismatch_widths $mismatch floor $floor]
