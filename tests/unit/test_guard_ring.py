# ==============================================================================
#  test_guard_ring.py : unit tests for the guard ring check
# ==============================================================================

import os
import subprocess
import sys
import tempfile

ROOT      = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CHECK     = os.path.join(ROOT, "checks", "guard_ring.py")
GENERATOR = os.path.join(ROOT, "tests", "cases", "guard_ring", "make_cases.py")

LEFT  = "dnwell (0.000, 0.000)-(10.000, 10.000) um"
RIGHT = "dnwell (20.000, 0.000)-(30.000, 10.000) um"

# ------------------------------------------------------------------------------
#  Cases: name, GDS, extra arguments, exit code, required text, forbidden text
# ------------------------------------------------------------------------------

CASES = [
    ("clean",         "clean.gds",     [],                0, ["PASS clean (1 deep n-wells"], []),
    ("hierarchy",     "hier.gds",      [],                0, ["PASS hier (1 deep n-wells"], []),
    ("gap 0.5 um",    "gap.gds",       [],                1, ["ring gap at (8.970, 4.750)-(10.400, 5.250) um"], []),
    ("inside 1.00",   "inside.gds",    [],                1, ["ring gap at (1.000, 1.000)-(9.000, 9.000) um"], []),
    ("outside 0.38",  "outside.gds",   [],                1, ["ring gap at (-0.400, -0.400)-(10.400, 10.400) um"], []),
    ("taps on VSS",   "vss.gds",       [],                1, ["not tied to VDD"], ["ring gap"]),
    ("no ring",       "noring.gds",    [],                1, ["ring gap", "no n-tap on the n-well ring"], []),
    ("no taps",       "notaps.gds",    [],                1, ["no n-tap on the n-well ring"], ["ring gap"]),
    ("left bad",      "left_bad.gds",  [],                1, [LEFT], [RIGHT]),
    ("right bad",     "right_bad.gds", [],                1, [RIGHT], [LEFT]),
    ("no dnwell",     "nodnwell.gds",  [],                1, ["has no deep n-well"], []),
    ("allow none",    "nodnwell.gds",  ["--allow-none"],  0, ["PASS nodnwell"], []),
    ("no VDD label",  "novdd.gds",     [],                2, ["no VDD label"], []),
    ("missing file",  "missing.gds",   [],                2, ["no such file"], []),
    ("garbled GDS",   "garbled.gds",   [],                2, ["cannot read"], []),
    ("missing top",   "clean.gds",     ["--top", "nosuch"], 2, ["cell nosuch not found"], []),
    # VDD on li1, on met1 as pin and as drawing text, and up each via to met4
    ("VDD on li1",    "li1.gds",       [],                0, ["PASS li1 (1 deep n-wells, 1 n-tap"], []),
    ("VDD met1 pin",  "pin.gds",       [],                0, ["PASS pin (1 deep n-wells, 1 n-tap"], []),
    ("VDD met1 text", "text.gds",      [],                0, ["PASS text (1 deep n-wells, 1 n-tap"], []),
    ("VDD on met2",   "met2.gds",      [],                0, ["PASS met2 (1 deep n-wells, 1 n-tap"], []),
    ("VDD on met3",   "met3.gds",      [],                0, ["PASS met3 (1 deep n-wells, 1 n-tap"], []),
    ("VDD on met4",   "met4.gds",      [],                0, ["PASS met4 (1 deep n-wells, 1 n-tap"], []),
    ("no via",        "novia.gds",     [],                1, ["not tied to VDD"], ["ring gap"]),
    ("no via2",       "novia2.gds",    [],                1, ["not tied to VDD"], ["ring gap"]),
    ("no via3",       "novia3.gds",    [],                1, ["not tied to VDD"], ["ring gap"]),
    ("no met2",       "nomet2.gds",    [],                1, ["not tied to VDD"], ["ring gap"]),
    ("no met3",       "nomet3.gds",    [],                1, ["not tied to VDD"], ["ring gap"]),
]


def run_case(folder, case):
    name, gds, extra, code, required, forbidden = case
    result = subprocess.run([sys.executable, CHECK, os.path.join(folder, gds)] + extra,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    problems = []

    if result.returncode != code:
        problems.append("exit code %d, expected %d" % (result.returncode, code))

    # result line format for each exit code
    lines = result.stdout.splitlines()
    if code == 0 and not (len(lines) == 1 and lines[0].startswith("guard_ring: PASS")):
        problems.append("expected one PASS line")
    failing = [line for line in lines if line.startswith("guard_ring: FAIL")]
    if code == 1 and (not lines or len(failing) != len(lines)):
        problems.append("expected only FAIL lines")
    if code == 2 and ("PASS" in output or not result.stderr.startswith("guard_ring: ERROR")):
        problems.append("expected an ERROR message on stderr")

    problems += ["missing text: %s" % text for text in required if text not in output]
    problems += ["unexpected text: %s" % text for text in forbidden if text in output]
    return name, problems, output


def main():
    passed = failed = 0
    with tempfile.TemporaryDirectory() as folder:
        subprocess.run([sys.executable, GENERATOR, folder], check=True)
        for case in CASES:
            name, problems, output = run_case(folder, case)
            if problems:
                failed += 1
                print("FAIL  %s: %s" % (name, "; ".join(problems)))
                print("      " + output.strip().replace("\n", "\n      "))
            else:
                passed += 1
                print("ok    %s" % name)

    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
