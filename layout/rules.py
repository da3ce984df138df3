"""LU.b and the wide-metal spacing rules of SG13G2, measured on a GDS with klayout.db."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layers
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0

# Wide-metal spacing: (wider than, run above, least space), all in um
WIDE_RULES = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    **{name: [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)] for name in ("Metal2", "Metal3", "Metal4", "Metal5")},
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

CIRCLE_POINTS = 64


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    value_um: float
    box: db.DBox

    def __str__(self):
        return f"{self.rule}: {self.value_um:.3f} um at {self.box}"


def read(path):
    """The flattened regions of a GDS's single top cell, by layer."""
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
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _distance_to_edges(point, edges):
    best = math.inf
    for edge in edges:
        ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        dx, dy = bx - ax, by - ay
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
        best = min(best, math.hypot(point.x - ax - t * dx, point.y - ay - t * dy))
    return best


def latchup(layout, top):
    """Parts of N+ active outside NWell that lie farther than 20 um from every contacted substrate tie."""
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        return []

    # A 64-gon inscribed in the 20 um circle: at most 0.1% short of the true reach, never beyond it.
    reach = TIE_REACH_UM / layout.dbu
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(reach * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    covered = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    tie_edges = list(ties.edges())

    found = []
    for piece in (nplus - covered).each():
        far = max((_distance_to_edges(point, tie_edges) for point in piece.each_point_hull()), default=math.inf)
        found.append(Violation("LU.b", far * layout.dbu, piece.bbox().to_dtype(layout.dbu)))
    return sorted(found, key=lambda violation: -violation.value_um)


def wide_metal(layout, top):
    """Spaces beside wide lines that are below the wide-metal rule of their layer."""
    found = []
    dbu = layout.dbu
    for name, rules in WIDE_RULES.items():
        metal = region(layout, top, METALS[name])
        for wider, run, space in rules:
            half = round(wider / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                           round(run / dbu) + 1, None)
            for pair in pairs.each():
                found.append(Violation(f"{name} space beside lines wider than {wider:g} um", pair.distance() * dbu,
                                       pair.bbox().to_dtype(dbu)))
    return sorted(found, key=lambda violation: violation.value_um)


def check(path):
    """(LU.b violations, farthest first; wide-metal violations, closest first)."""
    layout, top = read(path)
    if all(region(layout, top, layer).is_empty() for layer in (ACTIV, *METALS.values())):
        raise LayoutError(f"{path}: no active area and no metal, so there is nothing to check")
    return latchup(layout, top), wide_metal(layout, top)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        latch, wide = check(args.gds)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for violation in latch + wide:
        print(violation)
    print(f"lu_b_violations = {len(latch)}")
    print(f"lu_b_farthest_um = {latch[0].value_um:.3f}" if latch else "lu_b_farthest_um = none")
    print(f"wide_metal_violations = {len(wide)}")
    print(f"wide_metal_closest_um = {wide[0].value_um:.3f}" if wide else "wide_metal_closest_um = none")
    return 1 if latch or wide else 0


if __name__ == "__main__":
    sys.exit(main())
