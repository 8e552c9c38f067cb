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
    else
        failed=$((failed + 1))
        echo "FAIL  $name"
        tail -n 30 "build/tests/$name.txt"
    fi
}

# unit tests
step tiler tclsh tests/unit/tiler.test
step guard_ring_cases "$PYTHON_EXE" tests/unit/test_guard_ring.py

# own layout checks on the built cells
step guard_ring_nvt_sense "$PYTHON_EXE" checks/guard_ring.py build/gds/nvt_sense.gds

# sign-off: a verdict of OPEN or PASS, never FAIL or ERROR
for config in $CONFIGS; do
    name=$(basename "$config" .toml)
    step "signoff_$name" signoff run "$config"
    tail -n 1 "build/tests/signoff_$name.txt"
    grep -E '^(PASS|FAIL|N/A|OPEN)  ' "build/tests/signoff_$name.txt" || true
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
