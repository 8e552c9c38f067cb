# ------------------------------------------------------------------
# request.tcl  Three rows for the device reduction's tests
# ------------------------------------------------------------------

kit sky130

device core  nfet_01v8      --id 0.5e-6   --l 2 --w 8
device load  pfet_01v8_lvt  --id 0.25e-6  --l 4 --w 8
device kick  nfet_01v8      --id 6.5e-6   --l 1 --w 1
