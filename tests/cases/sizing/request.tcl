# ------------------------------------------------------------------
# request.tcl  Pair and load rows of the sizing cases
# ------------------------------------------------------------------

kit sky130

device pair   nfet_01v8_lvt  --id 0.25e-6  --l 4  --w 4
device load   pfet_01v8_lvt  --id 0.25e-6  --l 4  --w 2
