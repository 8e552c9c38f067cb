# ==============================================================================
#  guard_ring.py : deep n-well guard ring and VDD tie check
# ==============================================================================

import argparse
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
#  SKY130 GDS layers and ring rule
# ------------------------------------------------------------------------------

DNWELL = (64, 18)
NWELL  = (64, 20)
TAP    = (65, 44)
NSDM   = (93, 44)

# Contact stack from tap to met4, bottom first.
STACK = [
    ("licon1", (66, 44)),
    ("li1",    (67, 20)),
    ("mcon",   (67, 44)),
    ("met1",   (68, 20)),
    ("via",    (68, 44)),
    ("met2",   (69, 20)),
    ("via2",   (69, 44)),
    ("met3",   (70, 20)),
    ("via3",   (70, 44)),
    ("met4",   (71, 20)),
]

LABEL_PURPOSES = (5, 16, 20)
SUPPLY_LABEL   = "VDD"

# N-well overlap of deep n-well (SKY130 rules nwell.5a and nwell.7).
RING_OUTSIDE = 0.40
RING_INSIDE  = 1.03

MAX_GAPS_SHOWN = 5


class CheckError(Exception):
    pass


def box_um(box, dbu):
    return "(%.3f, %.3f)-(%.3f, %.3f) um" % (
        box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
#  Input
# ------------------------------------------------------------------------------

def load(path, top_name):
    if not os.path.isfile(path):
        raise CheckError("no such file: %s" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError("cannot read %s: %s" % (path, str(error).splitlines()[0]))

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError("cell %s not found in %s" % (top_name, path))
        return layout, top

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError("%s has %d top cells (%s), name one with --top"
                         % (path, len(tops), names))
    return layout, tops[0]


def supply_labels(layout, top):
    """Top-cell VDD texts as (stack layer name, position) pairs."""
    found = []
    for name, (number, _) in STACK:
        if name not in ("li1", "met1", "met2", "met3", "met4"):
            continue
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == SUPPLY_LABEL:
                    found.append((name, shape.text_pos))
    return found


# ------------------------------------------------------------------------------
#  Taps tied to VDD
# ------------------------------------------------------------------------------

def supply_taps(layout, top, ntaps, labels):
    """N-tap area that the stack connects to a VDD label."""
    # Register copies, because the extractor takes ownership of registered regions.
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    taps = ntaps.dup()
    l2n.register(taps, "ntap")
    regions = {}
    for name, layer in STACK:
        regions[name] = flat_region(layout, top, layer)
        l2n.register(regions[name], name)

    l2n.connect(taps)
    lower = taps
    for name, _ in STACK:
        l2n.connect(regions[name])
        l2n.connect(lower, regions[name])
        lower = regions[name]
    l2n.extract_netlist()

    tied = db.Region()
    for name, position in labels:
        net = l2n.probe_net(regions[name], position)
        if net is not None:
            tied += l2n.shapes_of_net(net, taps, True)
    return tied.merged()


# ------------------------------------------------------------------------------
#  Ring check
# ------------------------------------------------------------------------------

def check_ring(dnwell, nwell, ntaps, tied, dbu):
    """Failure lines for one deep n-well polygon."""
    where = "dnwell %s" % box_um(dnwell.bbox(), dbu)
    well = db.Region(dnwell)
    band = well.sized(round(RING_OUTSIDE / dbu)) - well.sized(-round(RING_INSIDE / dbu))
    failures = []

    gaps = list((band - nwell).each())
    gaps.sort(key=lambda poly: (poly.bbox().left, poly.bbox().bottom))
    for gap in gaps[:MAX_GAPS_SHOWN]:
        failures.append("%s: n-well ring gap at %s" % (where, box_um(gap.bbox(), dbu)))
    if len(gaps) > MAX_GAPS_SHOWN:
        failures.append("%s: %d more ring gaps" % (where, len(gaps) - MAX_GAPS_SHOWN))

    ring = nwell.interacting(band & nwell)
    ring_taps = ntaps & ring
    if ring_taps.is_empty():
        failures.append("%s: no n-tap on the n-well ring" % where)
        return failures, 0

    loose = ring_taps - tied
    for tap in loose.each():
        failures.append("%s: n-tap at %s not tied to %s"
                        % (where, box_um(tap.bbox(), dbu), SUPPLY_LABEL))
    return failures, ring_taps.count()


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def run(path, top_name, allow_none):
    layout, top = load(path, top_name)
    dbu = layout.dbu

    dnwells = list(flat_region(layout, top, DNWELL).each())
    if not dnwells:
        if allow_none:
            print("guard_ring: PASS %s (no deep n-well, --allow-none)" % top.name)
            return 0
        print("guard_ring: FAIL %s has no deep n-well (pass --allow-none if that is intended)"
              % top.name)
        return 1

    labels = supply_labels(layout, top)
    if not labels:
        raise CheckError("no %s label on li1 or met1..met4 in cell %s" % (SUPPLY_LABEL, top.name))

    nwell = flat_region(layout, top, NWELL)
    ntaps = (flat_region(layout, top, TAP) & flat_region(layout, top, NSDM)).merged()
    tied = supply_taps(layout, top, ntaps, labels)

    dnwells.sort(key=lambda poly: (poly.bbox().left, poly.bbox().bottom))
    failures = []
    tap_count = 0
    for dnwell in dnwells:
        lines, taps = check_ring(dnwell, nwell, ntaps, tied, dbu)
        failures += lines
        tap_count += taps

    if failures:
        for line in failures:
            print("guard_ring: FAIL %s %s" % (top.name, line))
        return 1

    print("guard_ring: PASS %s (%d deep n-wells, %d n-tap areas tied to %s)"
          % (top.name, len(dnwells), tap_count, SUPPLY_LABEL))
    return 0


def main():
    parser = argparse.ArgumentParser(description="Deep n-well guard ring check.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the single top cell)")
    parser.add_argument("--allow-none", action="store_true",
                        help="pass a layout without deep n-well")
    args = parser.parse_args()

    try:
        return run(args.gds, args.top, args.allow_none)
    except CheckError as error:
        print("guard_ring: ERROR %s" % error, file=sys.stderr)
        return 2

    # A crash must not read as a rule failure.
    except Exception as error:
        print("guard_ring: ERROR check aborted: %s" % str(error).splitlines()[0], file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
