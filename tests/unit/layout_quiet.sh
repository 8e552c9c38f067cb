#!/usr/bin/env bash
# ------------------------------------------------------------------
# layout_quiet.sh  make layout output, log tail and failure status
# ------------------------------------------------------------------

set -u
cd "$(dirname "$0")/../.."
out=build/tests/layout_quiet
rm -rf "$out"
mkdir -p "$out"
failures=0

check() {
    if [ "$2" = 0 ]; then
        echo "ok    $1"
    else
        echo "FAIL  $1"
        failures=$((failures + 1))
    fi
}

# good build, one line per cell
make -s layout FLOORPLANS="blocks/nvtctrl/nvt_cm.tcl blocks/nvtctrl/nvt_vref.tcl" \
    LAYOUT_ROOT="$out/good" >"$out/good.txt" 2>&1
check "good build exits 0" $?
cat "$out/good.txt"
[ "$(grep -c '' "$out/good.txt")" = 2 ] &&
    grep -qE "^layout: nvt_cm +23\.92 x +24\.00 um +574 um\^2  $out/good/gds/nvt_cm\.gds$" "$out/good.txt" &&
    grep -qE "^layout: nvt_vref +[0-9.]+ x +[0-9.]+ um +[0-9]+ um\^2  $out/good/gds/nvt_vref\.gds$" "$out/good.txt"
check "good build prints exactly its two cells" $?
[ -s "$out/good/gds/nvt_cm.gds" ] && [ -s "$out/good/gds/nvt_vref.gds" ] && [ -s "$out/good/layout/magic.log" ]
check "good build writes its GDS and log under its own root" $?

# broken floorplan after a good one, over a stale GDS of its cell
mkdir -p "$out/broken/gds"
echo stale >"$out/broken/gds/unknown_leaf.gds"
make -s layout FLOORPLANS="blocks/nvtctrl/nvt_cm.tcl tests/cases/layout/unknown_leaf.tcl" \
    LAYOUT_ROOT="$out/broken" >"$out/broken.txt" 2>&1
status=$?
cat "$out/broken.txt"
[ "$status" != 0 ]
check "broken floorplan fails the build" $?
grep -q "last 30 lines of $out/broken/layout/magic.log" "$out/broken.txt" &&
    grep -q 'invalid command name "leaf::no_such_unit"' "$out/broken.txt"
check "broken floorplan prints the log's tail with its error" $?
! grep -qE '^layout: [a-z_]+ +[0-9]' "$out/broken.txt"
check "broken build reports no cell as built" $?
[ ! -e "$out/broken/gds/unknown_leaf.gds" ]
check "broken build leaves no stale GDS of its cell" $?

# Magic ends with status 0 before the last cell is reported
make -s layout FLOORPLANS="blocks/nvtctrl/nvt_cm.tcl tests/cases/layout/stops_early.tcl" \
    LAYOUT_ROOT="$out/early" >"$out/early.txt" 2>&1
status=$?
cat "$out/early.txt"
[ "$status" != 0 ] && grep -q '1 of 2 cells' "$out/early.txt"
check "a run that stops early fails the build" $?

# Magic missing
make -s layout FLOORPLANS=blocks/nvtctrl/nvt_cm.tcl MAGIC=no_such_magic \
    LAYOUT_ROOT="$out/missing" >"$out/missing.txt" 2>&1
status=$?
cat "$out/missing.txt"
[ "$status" != 0 ] && grep -q 'no_such_magic' "$out/missing.txt"
check "missing Magic fails the build with the log's tail" $?

echo "$failures failed"
[ "$failures" -eq 0 ]
