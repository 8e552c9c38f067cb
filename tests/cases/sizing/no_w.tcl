# ------------------------------------------------------------------
# no_w.tcl  Sizing case rows, the load sized by IC
# ------------------------------------------------------------------

kit sky130

device pair   nfet_01v8_lvt  --id 0.25e-6  --l 4  --w 4
device load   pfet_01v8_lvt  --id 0.25e-6  --l 4  --ic 5
