# ------------------------------------------------------------------
# sizing.tcl  NVTCTRL device sizes on SKY130
# ------------------------------------------------------------------

# Read by `ilibs size --request`. Currents in A, lengths and widths in um,
# at tt and 25 C. The PTAT core's eight-unit device is listed as one of its
# units, which carries an eighth of the branch current.

kit sky130

# ptat
device ptat_n1      nfet_01v8      --id 0.5e-6   --l 2 --w 8
device ptat_n2_unit nfet_01v8      --id 62.5e-9  --l 2 --w 8
device ptat_p       pfet_01v8_lvt  --id 0.5e-6   --l 4 --ic 5

# sense
device sense        nfet_01v8      --id 1.25e-6  --l 4 --ic 2.5

# amp
device amp_in       nfet_01v8_lvt  --id 0.25e-6  --l 1 --ic 0.015
device amp_mirror   pfet_01v8_lvt  --id 0.25e-6  --l 4 --w 6.5
device amp_tail     nfet_01v8_lvt  --id 0.5e-6   --l 4 --ic 3
device amp_cs       nfet_01v8_lvt  --id 2e-6     --l 1 --gmid 20
device amp_load     pfet_01v8_lvt  --id 2e-6     --l 4 --ic 5
