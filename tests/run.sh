#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh  Unit tests, own checks and sign-off, with one count
# ------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
passed=0
failed=0

step() {
    local name=$1
    shift
    if "$@" >"build/tests/$name.txt" 2>&1; then
        passed=$((passed + 1))
        echo "PASS  $name"
        grep -h 'MISS (listed' "build/tests/$name.txt" | sed 's/^ */      /' || true
    else
        failed=$((failed + 1))
        echo "FAIL  $name"
        tail -n 30 "build/tests/$name.txt"
    fi
}

# unit tests
step tiler tclsh tests/unit/tiler.test
step leaf tclsh tests/unit/leaf.test
step tiler_string tclsh tests/unit/tiler_string.test
step tiler_join tclsh tests/unit/tiler_join.test
step guard_ring_cases "$PYTHON_EXE" tests/unit/test_guard_ring.py
step ilibs tclsh tests/unit/ilibs.test
step ilibs_solve tclsh tests/unit/ilibs_solve.test
step ilibs_vdd tclsh tests/unit/ilibs_vdd.test
step corners tclsh tests/unit/corners.test
step window tclsh tests/unit/window.test
step sizing tclsh tests/unit/sizing.test
step devices_cases tclsh tests/unit/devices.test
step spread_cases tclsh tests/unit/spread.test
step loop_margin_cases tclsh tests/unit/loop_margin.test
step layout_quiet bash tests/unit/layout_quiet.sh
step compare_cases tclsh tests/unit/compare.test
step declared tclsh tests/unit/declared.test
step supply_cases tclsh tests/unit/supply.test

# sizing tool: a fixed subset characterised again and held against the tables
step ilibs_subset ./ilibs/bin/ilibs characterise sky130 --devices nfet_01v8 \
    --corners tt,ss --temps -40,80 --lengths 1 --out build/ilibs/subset --work build/ilibs/subset_work
step ilibs_compare ./ilibs/bin/ilibs compare build/ilibs/subset/nfet_01v8.tsv ilibs/data/sky130/nfet_01v8.tsv
step ilibs_hand tclsh tests/unit/ilibs_hand.test
# on SG13G2 every length stays in the subset's decks: the sweep's solver
# noise at low current depends on the deck's other instances
step ilibs_subset_sg13g2 ./ilibs/bin/ilibs characterise sg13g2 --devices sg13_lv_nmos \
    --corners tt,ff --temps -40,80 --out build/ilibs/subset_sg13g2 --work build/ilibs/subset_sg13g2_work
step ilibs_compare_sg13g2 ./ilibs/bin/ilibs compare build/ilibs/subset_sg13g2/sg13_lv_nmos.tsv \
    ilibs/data/sg13g2/sg13_lv_nmos.tsv

# sizing tool: every prediction of the fixed case list against ngspice
step ilibs_prove ./ilibs/bin/ilibs prove sky130
step ilibs_prove_sg13g2 ./ilibs/bin/ilibs prove sg13g2

# the SG13G2 sense device's uncompensated spread and forward-body correction
step sense_body tclsh tests/unit/sense_body.test
step sense_body_sg13g2 make -s sense-body-sg13g2

# own layout checks on the built cells
step guard_ring_nvt_sense "$PYTHON_EXE" checks/guard_ring.py build/gds/nvt_sense.gds

# VTREF window of the sense cell and the divider over the corners
step window_study make -s window
step vref_study make -s vref

# Miller capacitor at tt_room against its drawn area. The old run is
# removed first, so that a failed bench cannot leave a stale log.
rm -rf build/sim/cm
step cm_bench signoff sim signoff/nvtctrl_sky130.toml cm --corner tt_room --out build/sim/cm
step nvt_cm tclsh tests/unit/nvt_cm.test build/sim/cm/spec/cm/tt_room/run.log

# PTAT core on schematic at tt_room against its law, from a fresh run
rm -rf build/sim/ptat_room
step ptat_bench signoff sim signoff/nvtctrl_sky130.toml ptat --corner tt_room --schematic --samples 0 \
    --out build/sim/ptat_room
step ptat_hand tclsh tests/unit/ptat_hand.test build/sim/ptat_room/spec/ptat/tt_room/run.log

# amplifier on schematic at tt_room against its hand figures, from a
# fresh run that prints the gain devices' operating point
rm -rf build/sim/amp_room
step amp_bench signoff sim signoff/nvtctrl_sky130.toml amp --corner tt_room --schematic --samples 0 \
    --at devices=1 --out build/sim/amp_room
step amp_hand tclsh tests/unit/amp_hand.test build/sim/amp_room/spec/amp/tt_room_devices_1.0/run.log

# bandgap on schematic at the three tt corners against its hand value,
# from fresh runs
rm -rf build/sim/bgr_room build/sim/bgr_cold build/sim/bgr_hot
step bgr_bench_room signoff sim signoff/nvtctrl_sky130.toml bgr --corner tt_room --schematic --samples 0 \
    --out build/sim/bgr_room
step bgr_bench_cold signoff sim signoff/nvtctrl_sky130.toml bgr --corner tt_cold --schematic --samples 0 \
    --out build/sim/bgr_cold
step bgr_bench_hot signoff sim signoff/nvtctrl_sky130.toml bgr --corner tt_hot --schematic --samples 0 \
    --out build/sim/bgr_hot
step bgr_hand tclsh tests/unit/bgr_hand.test build/sim/bgr_room/spec/bgr/tt_room/run.log \
    build/sim/bgr_cold/spec/bgr/tt_cold/run.log build/sim/bgr_hot/spec/bgr/tt_hot/run.log

# PTAT and amplifier benches, schematic against extracted at every corner
step ptat make -s ptat
cat build/tests/ptat.txt
step amp make -s amp
cat build/tests/amp.txt

# body loop of the nvtctrl schematic, every figure at every corner
step loop make -s loop
cat build/tests/loop.txt

# start-up and the VS spread of the nvtctrl schematic
step startup make -s startup
cat build/tests/startup.txt
step spread make -s spread
cat build/tests/spread.txt

# sizing rows against the top schematic's operating point
step devices make -s devices

# sign-off: a verdict of OPEN or PASS, never FAIL or ERROR
for config in $CONFIGS; do
    name=$(basename "$config" .toml)
    step "signoff_$name" signoff run "$config"
    tail -n 1 "build/tests/signoff_$name.txt"
    grep -E '^(PASS|FAIL|N/A|OPEN)  ' "build/tests/signoff_$name.txt" || true
done

# margin of the quarter-Cm fault at every corner, from signoff's own run
step quarter_cm_margin tclsh blocks/nvtctrl/corners.tcl loop.pm_deg \
    --out build/signoff/nvtctrl_sky130/faults/quarter_cm/run
cat build/tests/quarter_cm_margin.txt

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
