# ------------------------------------------------------------------
# unused.tcl  Sizing case rows with a tail that nothing uses
# ------------------------------------------------------------------

kit sky130

device pair   nfet_01v8_lvt  --id 0.25e-6  --l 4  --w 4
device load   pfet_01v8_lvt  --id 0.25e-6  --l 4  --w 2
device tail   nfet_01v8      --id 0.5e-6   --l 2  --w 1
