"""Latch-up tie distance and wide-metal spacing of a drawn layout."""

import math
import sys
from pathlib import Path

import klayout.db as db

# layers as (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0

# (layer, width above which a line is wide, run above which the rule applies, least space), um
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
] + [
    (metal, width, run, space)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# Sides of the polygon that stands in for the tie distance circle. Its corners lie on the
# circle, so the check errs by at most 1 - cos(pi/64), 0.12 %, towards a finding.
CIRCLE_SIDES = 64


class LayoutError(RuntimeError):
    """A layout that cannot be checked."""


def read(path):
    """The layout at path and its single top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def um(layout, value):
    return int(round(value / layout.dbu))


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def latchup(layout, top, distance=TIE_DISTANCE):
    """Parts of N+ active in the substrate farther than distance from a substrate tie."""
    outside = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    activ = region(layout, top, ACTIV)
    p_plus = region(layout, top, PSD)
    n_active = activ - (p_plus + region(layout, top, NSD_BLOCK)) - outside
    ties = (activ & p_plus) - outside
    if n_active.is_empty():
        return []
    if ties.is_empty():
        return [p.bbox() for p in n_active.each()]
    reach = ties.minkowski_sum(circle(um(layout, distance)))
    far = n_active - reach
    return [p.bbox() for p in far.each()]


def wide_spacing(layout, top, rules=WIDE_RULES):
    """Spaces beside wide lines under their least value, as (rule, box) pairs."""
    findings = []
    for metal, width, run, space in rules:
        lines = region(layout, top, METALS[metal])
        if lines.is_empty():
            continue
        half = um(layout, width / 2)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = lines.separation_check(wide, um(layout, space), False, db.Region.Euclidian,
                                       None, um(layout, run) + 1, None)
        name = f"{metal} beside a line wider than {width} um over {run} um: {space} um"
        findings += [(name, pair.bbox()) for pair in pairs.each()]
    return findings


def place(layout, box):
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})"


def check(path):
    """Print every finding; return how many there are."""
    layout, top = read(path)
    print(f"rules: {path}, top cell {top.name}", flush=True)

    far = latchup(layout, top)
    print(f"LU.b, N+ active within {TIE_DISTANCE} um of a substrate tie: {len(far)} findings")
    for box in far[:20]:
        print(f"  N+ active too far from a tie at {place(layout, box)}")

    spaces = wide_spacing(layout, top)
    print(f"wide-line spacing: {len(spaces)} findings")
    for name, box in spaces[:20]:
        print(f"  {name}, at {place(layout, box)}")
    return len(far) + len(spaces)


def main(paths):
    if not paths:
        print("usage: python -m scgain.rules LAYOUT.gds ...", file=sys.stderr)
        return 2
    try:
        findings = sum(check(path) for path in paths)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"rules: {findings} findings in all")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
