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

# Margins: the tie reach is bisected to this resolution on a finer circle, and spaces beside wide
# lines are looked for up to this far beyond their rule.
REACH_RESOLUTION_UM = 0.001
MARGIN_CIRCLE_POINTS = 256
SPACE_WINDOW_UM = 1.0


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


def _nplus_and_ties(layout, top):
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    return nplus, ties


def _reach(ties, radius_um, dbu, points):
    """The area within radius_um of a tie, by a polygon inscribed in the circle (never beyond the true reach)."""
    if ties.is_empty():
        return db.Region()
    reach = radius_um / dbu
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / points)),
                                  round(reach * math.sin(2 * math.pi * k / points)))
                         for k in range(points)])
    return ties.minkowski_sum(circle).merged()


def latchup(layout, top):
    """Parts of N+ active outside NWell that lie farther than 20 um from every contacted substrate tie."""
    nplus, ties = _nplus_and_ties(layout, top)
    if nplus.is_empty():
        return []

    # A 64-gon inscribed in the 20 um circle: at most 0.1% short of the true reach, never beyond it.
    covered = _reach(ties, TIE_REACH_UM, layout.dbu, CIRCLE_POINTS)
    tie_edges = list(ties.edges())

    found = []
    for piece in (nplus - covered).each():
        far = max((_distance_to_edges(point, tie_edges) for point in piece.each_point_hull()), default=math.inf)
        found.append(Violation("LU.b", far * layout.dbu, piece.bbox().to_dtype(layout.dbu)))
    return sorted(found, key=lambda violation: -violation.value_um)


def farthest_from_tie(layout, top):
    """The largest distance in um from any N+ point to its nearest tie, within 20 um; None without N+.

    The farthest point may lie inside an edge or inside the N+ (halfway between two ties), so the reach
    that just covers every N+ shape is bisected instead of measuring from corners. The result is never
    below the true distance. Beyond 20 um it is infinity, and latchup() gives the distances there.
    """
    nplus, ties = _nplus_and_ties(layout, top)
    if nplus.is_empty():
        return None

    def covered(radius):
        return (nplus - _reach(ties, radius, layout.dbu, MARGIN_CIRCLE_POINTS)).is_empty()

    if not covered(TIE_REACH_UM):
        return math.inf
    low, high = 0.0, TIE_REACH_UM
    while high - low > REACH_RESOLUTION_UM:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


def _beside(metal, wide, space, run, dbu):
    """Edge pairs of metal closer than space to a wide line over more than run.

    Shielding stays off: a wide line's own edges lie on the metal's, and with shielding they hide the
    space to a neighbour that is wide as well.
    """
    return metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1,
                                  None, False)


@dataclass(frozen=True)
class Spacing:
    rule: str
    space_um: float
    closest_um: float = None  # None: no metal within the window beside a wide line
    wide_lines: bool = True

    @property
    def margin_um(self):
        return None if self.closest_um is None else self.closest_um - self.space_um


def _wide_lines(layout, top):
    """(layer, wider, run, space, metal, wide lines) of every wide-metal rule."""
    for name, rules in WIDE_RULES.items():
        metal = region(layout, top, METALS[name])
        for wider, run, space in rules:
            half = round(wider / 2 / layout.dbu)
            yield name, wider, run, space, metal, metal.sized(-half).sized(half)


def wide_metal_spacings(layout, top):
    """The closest space beside wide lines under each wide-metal rule, looked for up to 1 um past the rule."""
    found = []
    for name, wider, run, space, metal, wide in _wide_lines(layout, top):
        rule = f"{name} space beside lines wider than {wider:g} um"
        if wide.is_empty():
            found.append(Spacing(rule, space, wide_lines=False))
            continue
        pairs = _beside(metal, wide, space + SPACE_WINDOW_UM, run, layout.dbu)
        closest = min((pair.distance() * layout.dbu for pair in pairs.each()), default=None)
        found.append(Spacing(rule, space, closest))
    return found


def wide_metal(layout, top):
    """Spaces beside wide lines that are below the wide-metal rule of their layer."""
    found = []
    dbu = layout.dbu
    for name, wider, run, space, metal, wide in _wide_lines(layout, top):
        if wide.is_empty():
            continue
        for pair in _beside(metal, wide, space, run, dbu).each():
            found.append(Violation(f"{name} space beside lines wider than {wider:g} um", pair.distance() * dbu,
                                   pair.bbox().to_dtype(dbu)))
    return sorted(found, key=lambda violation: violation.value_um)


def check(path):
    """(LU.b violations, farthest first; wide-metal violations, closest first)."""
    layout, top = read(path)
    if all(region(layout, top, layer).is_empty() for layer in (ACTIV, *METALS.values())):
        raise LayoutError(f"{path}: no active area and no metal, so there is nothing to check")
    return latchup(layout, top), wide_metal(layout, top)


def margins(path):
    """(farthest N+ from a tie in um or None, Spacing of each wide-metal rule)."""
    layout, top = read(path)
    return farthest_from_tie(layout, top), wide_metal_spacings(layout, top)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS, with the margin of each.")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        latch, wide = check(args.gds)
        farthest, spacings = margins(args.gds)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for violation in latch + wide:
        print(violation)

    # LU.b
    if latch:
        farthest = latch[0].value_um
    print(f"lu_b_violations = {len(latch)}")
    if farthest is None:
        print("LU.b: no N+ active outside NWell")
        print("lu_b_margin_um = none")
    else:
        print(f"LU.b: farthest N+ lies {farthest:.3f} um from a tie, against {TIE_REACH_UM:g} um")
        print(f"lu_b_farthest_um = {farthest:.3f}")
        print(f"lu_b_margin_um = {TIE_REACH_UM - farthest:.3f}")

    # Wide metal
    print(f"wide_metal_violations = {len(wide)}")
    for spacing in spacings:
        if not spacing.wide_lines:
            print(f"{spacing.rule}: no such line")
        elif spacing.closest_um is None:
            print(f"{spacing.rule}: nothing within {spacing.space_um + SPACE_WINDOW_UM:g} um, "
                  f"margin above {SPACE_WINDOW_UM:g} um")
        else:
            print(f"{spacing.rule}: closest {spacing.closest_um:.3f} um against {spacing.space_um:g} um, "
                  f"margin {spacing.margin_um:.3f} um")
    measured = [spacing for spacing in spacings if spacing.margin_um is not None]
    if measured:
        least = min(measured, key=lambda spacing: spacing.margin_um)
        print(f"wide_metal_margin_um = {least.margin_um:.3f}")
    elif any(spacing.wide_lines for spacing in spacings):
        print(f"wide_metal_margin_um = above {SPACE_WINDOW_UM:g}")
    else:
        print("wide_metal_margin_um = none")
    return 1 if latch or wide else 0


if __name__ == "__main__":
    sys.exit(main())
