# ------------------------------------------------------------------
# prefix.tcl  Sizing case rows whose names share a prefix
# ------------------------------------------------------------------

kit sky130

device a_b     nfet_01v8      --id 0.5e-6   --l 1  --w 1
device a_b_c   pfet_01v8_lvt  --id 0.25e-6  --l 4  --w 2
