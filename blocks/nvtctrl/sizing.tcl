# ------------------------------------------------------------------
# sizing.tcl  NVTCTRL device sizes on SKY130
# ------------------------------------------------------------------

# Read by `ilibs size --request`. Currents in A, lengths and widths in um,
# at tt and 25 C. A device drawn as several equal units is listed once,
# as one unit with its share of the current. Schematic instances are
# named after the row they take their size from (Xamp_cs_3 is a unit of
# amp_cs), and tests/unit/sizing.test holds every instance to its row.

kit sky130

# ptat core: one N1, eight N2 units, two PMOS units per branch
device ptat_n1      nfet_01v8      --id 0.5e-6    --l 2 --w 8
device ptat_n2      nfet_01v8      --id 62.5e-9   --l 2 --w 8    --vsb 0.07
device ptat_p       pfet_01v8_lvt  --id 0.25e-6   --l 4 --w 1

# start-up, at the currents of the zero-current state
device start_pull   pfet_01v8      --id 0.3e-6    --l 4 --w 0.42
device start_sense  nfet_01v8      --id 0.3e-6    --l 1 --w 1
device start_kick   nfet_01v8      --id 6.5e-6    --l 1 --w 1

# ptat outputs: five PMOS units to the sense cell, one NMOS unit to
# the tail, six to the second stage
device out_sense    pfet_01v8_lvt  --id 0.25e-6   --l 4 --w 1
device out_tail     nfet_01v8      --id 0.5e-6    --l 2 --w 8
device out_stage    nfet_01v8      --id 0.5e-6    --l 2 --w 8

# sense, four units in the isolated well, forward biased
device sense        nfet_01v8      --id 0.3125e-6 --l 4 --w 1    --vsb -0.3

# amp: four input units per side, two mirror units per side, twenty-four
# second-stage units at the mirror's current density
device amp_in       nfet_01v8_lvt  --id 62.5e-9   --l 4 --w 10   --vsb 0.2
device amp_mirror   pfet_01v8_lvt  --id 0.125e-6  --l 4 --w 4
device amp_cs       pfet_01v8_lvt  --id 0.125e-6  --l 4 --w 4

# bandgap reference: thirteen PMOS source units (four each to A, B and
# VTREF, one to the bias), two mirror units per side, one bias diode and
# four tail units
device bgr_p        pfet_01v8_lvt  --id 79e-9     --l 4 --w 16
device bgr_load     pfet_01v8_lvt  --id 76e-9     --l 4 --w 16
device bgr_bias     nfet_01v8      --id 79e-9     --l 4 --w 1
device bgr_tail     nfet_01v8      --id 76e-9     --l 4 --w 1

# The sixteen input units carry 19 nA each in the loop (IC 0.0055) and
# the kick device 28 uA in the zero-current state (IC 40), both outside
# the stored IC of 0.01 to 30, so bgr_in and bgr_kick have no row.

# bandgap start-up, at the currents of the zero-current state
device bgr_pull     pfet_01v8      --id 0.3e-6    --l 4 --w 0.42
device bgr_sense    nfet_01v8_lvt  --id 0.3e-6    --l 4 --w 0.42

# bandgap start-up out of the low-current state: the comparator's tail,
# its two input units (bodies at VDD) and its two mirror units at the
# running point, and the hold device at 1 uA, over three times the
# amplifier's tail of 0.3 uA, which it must overcome while it holds
device bgr_cmp_tail pfet_01v8_lvt  --id 9.5e-9    --l 4 --w 1
device bgr_cmp_in   pfet_01v8_lvt  --id 9.3e-9    --l 4 --w 1    --vsb 0.34
device bgr_cmp_load nfet_01v8      --id 9.3e-9    --l 4 --w 0.42
device bgr_hold     nfet_01v8      --id 1e-6      --l 2 --w 0.42
