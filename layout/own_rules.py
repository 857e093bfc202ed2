"""Latch-up rule LU.b and the wide-metal spacing rules of SG13G2, measured with KLayout.

python3 layout/own_rules.py LAYOUT.gds [TOPCELL]
"""

import sys

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}

LATCHUP_REACH = 20.0

# rule: (space, width above which a line is wide, parallel run above which it counts), um
WIDE_SPACING = {
    "M1.e": ("M1", 0.22, 0.3, 1.0),
    "M1.f": ("M1", 0.6, 10.0, 10.0),
}
for _name in ("M2", "M3", "M4", "M5"):
    WIDE_SPACING[f"{_name}.e"] = (_name, 0.24, 0.39, 1.0)
    WIDE_SPACING[f"{_name}.f"] = (_name, 0.6, 10.0, 10.0)


def load(path, top=None):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(top) if top else layout.top_cell()
    if cell is None:
        raise SystemExit(f"{path}: no cell {top}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def latchup(layout, cell):
    """N+ active in the p-well, and how far its farthest part lies from a p+ substrate tie."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    chip = db.Region(cell.bbox().enlarged(db.Vector(1000, 1000)))
    pwell = chip - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    nactive = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if nactive.is_empty():
        return nactive, 0.0
    if ties.is_empty():
        return nactive, float("inf")

    # reach found in 0.1 um steps, octagonal growth as in the kit's deck
    step = int(round(0.1 / dbu))
    limit = int(round((LATCHUP_REACH + 30.0) / dbu))
    low, high = 0, limit
    if not (nactive - ties.sized(high, 2)).is_empty():
        return nactive - ties.sized(int(round(LATCHUP_REACH / dbu)), 2), float("inf")
    while high - low > step:
        middle = (low + high) // 2
        if (nactive - ties.sized(middle, 2)).is_empty():
            high = middle
        else:
            low = middle
    outside = nactive - ties.sized(int(round(LATCHUP_REACH / dbu)), 2)
    return outside, high * dbu


def wide_spacing(layout, cell, metal, space, width, run):
    dbu = layout.dbu
    shapes = region(layout, cell, METALS[metal])
    half = int(round(width / 2 / dbu))
    wide = shapes.sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs()
    return shapes.separation_check(wide, int(round(space / dbu)), False, db.Region.Euclidian,
                                   None, int(round(run / dbu)) + 1, None)


def measure(path, top=None):
    """{rule: (violations, figure, text)} for LU.b and every wide-metal rule."""
    layout, cell = load(path, top)
    results = {}
    outside, reach = latchup(layout, cell)
    results["LU.b"] = (outside.count(), reach,
                       f"farthest N+ active from a p+ tie {reach:.1f} um, limit {LATCHUP_REACH:.0f} um")
    for rule, (metal, space, width, run) in WIDE_SPACING.items():
        pairs = wide_spacing(layout, cell, metal, space, width, run)
        text = f"space under {space} um beside lines wider than {width} um over more than {run} um"
        results[rule] = (pairs.count(), None, text)
    return results


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    results = measure(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
    failed = 0
    for rule, (count, _, text) in results.items():
        print(f"{rule:6} {count:4} violations  {text}")
        failed += count
    layout, cell = load(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
    box = cell.dbbox()
    print(f"area   {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():,.0f} um2 (bounding box)")
    print("own rules: " + ("PASS" if failed == 0 else f"FAIL, {failed} violations"))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
