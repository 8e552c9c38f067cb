# ==============================================================================
#  make_cases.py : GDS test cases for the guard ring check
# ==============================================================================

import os
import random
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
#  Layers
# ------------------------------------------------------------------------------

DNWELL     = (64, 18)
NWELL      = (64, 20)
TAP        = (65, 44)
NSDM       = (93, 44)
LICON1     = (66, 44)
LI1        = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
MET1_LABEL = (68, 5)

# Upper stack above met1, bottom first: each cut with the metal on it.
UPPER = [
    ("via",  (68, 44), "met2", (69, 20)),
    ("via2", (69, 44), "met3", (70, 20)),
    ("via3", (70, 44), "met4", (71, 20)),
]

# Label layers of the conductors a VDD text may sit on.
LABELS = {
    "li1":  (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

DBU = 0.001


def box(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(DBU))


def draw(layout, cell, layer, region):
    cell.shapes(layout.layer(*layer)).insert(region)


def label(layout, cell, text, x, y, layer=MET1_LABEL):
    cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))


def cut(x, y):
    return box(x - 0.085, y - 0.085, x + 0.085, y + 0.085)


# ------------------------------------------------------------------------------
#  Deep n-well with guard ring
# ------------------------------------------------------------------------------

def guard(layout, cell, x0, ring=True, outside=0.40, inside=1.03, gap=False,
          taps=True, strap=None):
    """10 um deep n-well at x0 with n-well ring, tap ring and met1 strap."""
    draw(layout, cell, DNWELL, box(x0, 0, x0 + 10, 10))

    if ring:
        well = box(x0 - outside, -outside, x0 + 10 + outside, 10 + outside)
        well -= box(x0 + inside, inside, x0 + 10 - inside, 10 - inside)
        if gap:
            well -= box(x0 + 8.5, 4.75, x0 + 11, 5.25)
        draw(layout, cell, NWELL, well)

    if not taps:
        return

    # tap and li1 rings
    tap = box(x0 - 0.1, -0.1, x0 + 10.1, 10.1) - box(x0 + 0.5, 0.5, x0 + 9.5, 9.5)
    draw(layout, cell, TAP, tap)
    draw(layout, cell, NSDM, tap.sized(125))
    draw(layout, cell, LI1, tap)
    for step in range(17):
        draw(layout, cell, LICON1, cut(x0 + 0.2, 1.0 + 0.5 * step))

    # met1 strap on the left side
    for step in range(5):
        draw(layout, cell, MCON, cut(x0 + 0.2, 4.0 + 0.5 * step))
    draw(layout, cell, MET1, box(x0 - 3, 3.8, x0 + 0.5, 6.2))
    if strap:
        label(layout, cell, strap, x0 - 2.5, 5.0)


def climb(layout, cell, x0, top, leave_out=()):
    """Stack from the met1 strap up to metal TOP, VDD label on TOP.

    Each cut sits 0.5 um above the one below it, inside a 2 x 2.4 um
    plate of every metal; a cut or metal named in LEAVE_OUT is not drawn.
    """
    for step, (cut_name, cut_layer, metal_name, metal_layer) in enumerate(UPPER):
        if cut_name not in leave_out:
            draw(layout, cell, cut_layer, cut(x0 - 2.0, 4.5 + 0.5 * step))
        if metal_name not in leave_out:
            draw(layout, cell, metal_layer, box(x0 - 3, 3.8, x0 - 1, 6.2))
        if metal_name == top:
            label(layout, cell, "VDD", x0 - 2.5, 5.0, LABELS[top])
            return
    raise ValueError("no metal %s above met1" % top)


def supply_stub(layout, cell, x0):
    """VDD label on a met1 stub not connected to any tap."""
    draw(layout, cell, MET1, box(x0 - 3, 12, x0 - 1, 13))
    label(layout, cell, "VDD", x0 - 2, 12.5)


# ------------------------------------------------------------------------------
#  Cases
# ------------------------------------------------------------------------------

def case_clean(layout, top):
    guard(layout, top, 0, strap="VDD")


def case_gap(layout, top):
    guard(layout, top, 0, gap=True, strap="VDD")


def case_inside(layout, top):
    guard(layout, top, 0, inside=1.00, strap="VDD")


def case_outside(layout, top):
    guard(layout, top, 0, outside=0.38, strap="VDD")


def case_vss(layout, top):
    guard(layout, top, 0, strap="VSS")
    supply_stub(layout, top, 0)


def case_noring(layout, top):
    guard(layout, top, 0, ring=False, strap="VDD")


def case_notaps(layout, top):
    guard(layout, top, 0, taps=False)
    supply_stub(layout, top, 0)


def case_left_bad(layout, top):
    guard(layout, top, 0, ring=False, taps=False)
    guard(layout, top, 20, strap="VDD")


def case_right_bad(layout, top):
    guard(layout, top, 0, strap="VDD")
    guard(layout, top, 20, ring=False, taps=False)


def case_hier(layout, top):
    child = layout.create_cell("ring")
    guard(layout, child, 0)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(5.0, 0.0)))
    label(layout, top, "VDD", 2.5, 5.0)


def case_novdd(layout, top):
    guard(layout, top, 0, strap="VSS")


def case_nodnwell(layout, top):
    supply_stub(layout, top, 0)


# VDD on li1, on met1 as pin and drawing text, and on each upper metal
def case_li1(layout, top):
    guard(layout, top, 0)
    label(layout, top, "VDD", 5.0, 0.2, LABELS["li1"])


def case_pin(layout, top):
    guard(layout, top, 0)
    label(layout, top, "VDD", -2.5, 5.0, (68, 16))


def case_text(layout, top):
    guard(layout, top, 0)
    label(layout, top, "VDD", -2.5, 5.0, (68, 20))


# Rings tied to VDD up the stack to a label on metal TOP, with no cut or
# metal left out, and the same stacks broken at one cut or one metal:
# name, TOP, left out
CLIMBS = [
    ("met2",   "met2", ()),
    ("met3",   "met3", ()),
    ("met4",   "met4", ()),
    ("novia",  "met2", ("via",)),
    ("novia2", "met3", ("via2",)),
    ("novia3", "met4", ("via3",)),
    ("nomet2", "met4", ("met2",)),
    ("nomet3", "met4", ("met3",)),
]


def case_climb(top_metal, leave_out):
    def build(layout, top):
        guard(layout, top, 0)
        climb(layout, top, 0, top_metal, leave_out)
    return build


CASES = {
    "clean":     case_clean,
    "gap":       case_gap,
    "inside":    case_inside,
    "outside":   case_outside,
    "vss":       case_vss,
    "noring":    case_noring,
    "notaps":    case_notaps,
    "left_bad":  case_left_bad,
    "right_bad": case_right_bad,
    "hier":      case_hier,
    "novdd":     case_novdd,
    "nodnwell":  case_nodnwell,
    "li1":       case_li1,
    "pin":       case_pin,
    "text":      case_text,
}
CASES.update((name, case_climb(metal, leave_out)) for name, metal, leave_out in CLIMBS)


def write_all(folder):
    os.makedirs(folder, exist_ok=True)
    for name, build in CASES.items():
        layout = db.Layout()
        layout.dbu = DBU
        build(layout, layout.create_cell(name))
        layout.write(os.path.join(folder, name + ".gds"))

    # Fixed seed so the garbled file is the same on every run.
    noise = random.Random(130).randbytes(4096)
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(noise)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUTPUT_FOLDER")
    write_all(sys.argv[1])
