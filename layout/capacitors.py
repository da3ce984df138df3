"""Common-centroid cap_cmim arrays of the ladder core (cap_c1, cap_c2)."""

import itertools
import math
import random
import re
import sys
from pathlib import Path

try:
    import pya
except ImportError:
    import klayout.db as pya

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
from cap_arrays import ARRAYS, UNIT  # noqa: E402

# GDS layers
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METAL4_TEXT = (50, 25)
METAL4_PIN = (50, 2)

# Kit rules used here (um)
VIA4_SIZE, VIA4_SPACE = 0.19, 0.22
TOPVIA1_SIZE, TOPVIA1_SPACE = 0.42, 0.42
TOPMETAL1_SPACE = 1.64
PLATE_MARGIN = 0.6

# Drawn sizes (um)
TRACK = 2.0
TAB = 4.0
TRACK_SPACE = 1.2
TOPMETAL1_CLEARANCE = 1.76

# Ring dummies tie both plates in a band this far beyond the MIM, so that their TopVia1 row keeps
# 1.2 um from the MIM edge and their Via4 row lands on the Metal4 ring below.
EDGE = 3.2
STRIP_WIDTH = 1.0
STRIP_TOP = 5.5
COLUMN_TRACK_BOTTOM = 3.5
RING_BOTTOM = 6.0
RING_WIDTH = 2.0

SWAP = {"A": "B", "B": "A", "P": "N", "N": "P", "D": "D"}


def unit_size():
    sizes = dict(re.findall(r"(\w)=([\d.]+)u", UNIT))
    return float(sizes["w"]), float(sizes["l"])


# Unit map

def grids(units, pitch_x, pitch_y, even):
    """Rows and columns of the inner grid, shortest outline (ring included) first."""
    choices = []
    for rows in range(2 if even else 1, units + 1, 2 if even else 1):
        columns = math.ceil(units / rows)
        if even and columns % 2:
            columns += 1
        perimeter = (columns + 2) * pitch_x + (rows + 2) * pitch_y
        choices.append((round(perimeter, 3), rows * columns, rows, columns))
    return [(rows, columns) for _, _, rows, columns in sorted(choices)]


def unit_map(half, grounded, rows, columns):
    """Inner grid of A, B, P, N and D, row 0 at the bottom.

    Units come in groups of four placed by both mirrors: a unit, its turn by 180 degrees, and the
    two mirror images with plates swapped (A for B, P for N). Every group has its centroid on the
    centre, and A, B alternate as on a checkerboard. Odd counts go to the paired search below.
    """
    if rows % 2 or columns % 2 or half % 2 or grounded % 2:
        return paired_map(half, grounded, rows, columns)
    quadrant = [(i, j) for i in range(rows // 2) for j in range(columns // 2)]
    fill = len(quadrant) - (half + grounded) // 2
    if not 0 <= fill <= rows // 2:
        raise ValueError(f"{rows} x {columns} does not suit {half} + {grounded} unit pairs")

    # Fill dummies at the corners, then up the outer columns
    fillers = [(i, 0) for i in range(fill)]
    free = [s for s in quadrant if s not in fillers]
    free.sort(key=lambda s: ((2 * s[0] - rows + 1) ** 2 + (2 * s[1] - columns + 1) ** 2, s))

    # Grounded groups spread evenly from the centre outwards
    count = grounded // 2
    spread = {free[math.floor((k + 0.5) * len(free) / count)] for k in range(count)}

    cells = {}
    for i, j in quadrant:
        if (i, j) in fillers:
            kind = "D"
        else:
            kind = ("PN" if (i, j) in spread else "AB")[(i + j) % 2]
        cells[(i, j)] = cells[(rows - 1 - i, columns - 1 - j)] = kind
        cells[(i, columns - 1 - j)] = cells[(rows - 1 - i, j)] = SWAP[kind]
    return [[cells[(i, j)] for j in range(columns)] for i in range(rows)]


def paired_map(half, grounded, rows, columns, seed=7, restarts=10, steps=6000):
    """Pairs turned by 180 degrees with plates swapped, oriented by annealing to a common centroid."""
    def partner(slot):
        return rows - 1 - slot[0], columns - 1 - slot[1]

    leaders = [(i, j) for i in range(rows) for j in range(columns) if (i, j) < partner((i, j))]
    centre = [(rows // 2, columns // 2)] if rows % 2 and columns % 2 else []
    fill = rows * columns - 2 * (half + grounded) - len(centre)
    if fill < 0 or fill % 2:
        raise ValueError(f"{rows} x {columns} cannot hold {half} + {grounded} unit pairs")

    # Fill dummies at the ends of the outer columns
    outer = [s for s in leaders if s[1] in (0, columns - 1)]
    outer.sort(key=lambda s: (-abs(2 * s[0] - rows + 1), s[1]))
    for fillers in list(itertools.combinations(outer, fill // 2))[:20]:
        free = [s for s in leaders if s not in fillers]
        if search_may_succeed(half, grounded, rows, columns, free):
            cells = search(half, grounded, rows, columns, fillers, free, seed, restarts, steps)
            if cells:
                for slot in centre:
                    cells[slot] = "D"
                return [[cells[(i, j)] for j in range(columns)] for i in range(rows)]
    raise ValueError(f"no common-centroid map for {half} + {grounded} unit pairs")


def search_may_succeed(half, grounded, rows, columns, free):
    """Parity test: a signed sum of offsets can only vanish if these conditions hold."""
    if rows % 2 == 0 or columns % 2 == 0:
        if half % 2 or grounded % 2:
            return False
    if rows % 2 == 0 and columns % 2 == 0:
        return sum(i + j - (rows + columns - 2) // 2 for i, j in free) % 2 == 0
    if rows % 2 and columns % 2:
        return (sum(i - rows // 2 for i, _ in free) % 2 == 0
                and sum(j - columns // 2 for _, j in free) % 2 == 0)
    return True


def search(half, grounded, rows, columns, fillers, free, seed, restarts, steps):
    """Annealing over the kind (floating or grounded) and the orientation of every pair."""
    def partner(slot):
        return rows - 1 - slot[0], columns - 1 - slot[1]

    def offset(slot):
        return 2 * slot[0] - rows + 1, 2 * slot[1] - columns + 1

    def build(kinds, signs):
        cells = {}
        for slot in fillers:
            cells[slot] = cells[partner(slot)] = "D"
        for slot, kind, sign in zip(free, kinds, signs):
            first = ("A" if kind == "F" else "P") if sign > 0 else ("B" if kind == "F" else "N")
            cells[slot], cells[partner(slot)] = first, SWAP[first]
        return cells

    def cost(kinds, signs):
        error = 0
        for group in "FG":
            sx = sum(sign * offset(s)[0] for s, k, sign in zip(free, kinds, signs) if k == group)
            sy = sum(sign * offset(s)[1] for s, k, sign in zip(free, kinds, signs) if k == group)
            error += abs(sx) + abs(sy)
        cells = build(kinds, signs)
        alike = sum(1 for (i, j), t in cells.items() if t != "D"
                    for other in ((i + 1, j), (i, j + 1)) if cells.get(other) == t)
        unmirrored = sum(1 for (i, j), t in cells.items() if cells[(i, columns - 1 - j)] != t)
        return error + alike + 0.25 * unmirrored, error

    generator = random.Random(seed)
    best = None
    for _ in range(restarts):
        kinds = ["F"] * half + ["G"] * grounded
        generator.shuffle(kinds)
        signs = [generator.choice((1, -1)) for _ in free]
        current, error = cost(kinds, signs)
        for step in range(steps):
            temperature = 3.0 * (1 - step / steps) + 0.05
            trial_kinds, trial_signs = kinds[:], signs[:]
            first = generator.randrange(len(free))
            if generator.random() < 0.5:
                trial_signs[first] = -trial_signs[first]
            else:
                second = generator.randrange(len(free))
                trial_kinds[first], trial_kinds[second] = trial_kinds[second], trial_kinds[first]
                trial_signs[first], trial_signs[second] = trial_signs[second], trial_signs[first]
            trial, trial_error = cost(trial_kinds, trial_signs)
            if trial <= current or generator.random() < math.exp((current - trial) / temperature):
                kinds, signs, current, error = trial_kinds, trial_signs, trial, trial_error
                if error == 0 and (best is None or current < best[0]):
                    best = current, build(kinds, signs)
    return best[1] if best else None


def full_map(name, pitch_x, pitch_y, shape=None):
    half, grounded, _ = ARRAYS[name]
    even = half % 2 == 0 and grounded % 2 == 0
    choices = [shape] if shape else grids(2 * (half + grounded), pitch_x, pitch_y, even)[:8]
    for rows, columns in choices:
        try:
            inner = unit_map(half, grounded, rows, columns)
        except ValueError:
            continue
        ring = ["D"] * (columns + 2)
        return [ring] + [["D"] + row + ["D"] for row in inner] + [ring]
    raise ValueError(f"no unit map for {name}")


def map_text(units):
    return "\n".join(" ".join(row) for row in reversed(units))


# Drawing helpers

class Painter:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)
        return shape

    def vias(self, layer, area, size, space, inset):
        """Fill area, less inset on every side, with a centred grid of square vias."""
        x1, y1, x2, y2 = area.left + inset, area.bottom + inset, area.right - inset, area.top - inset
        pitch = size + space
        count_x = int((x2 - x1 + space) / pitch + 1e-6)
        count_y = int((y2 - y1 + space) / pitch + 1e-6)
        if count_x < 1 or count_y < 1:
            raise ValueError(f"no room for a via in {area}")
        start_x = snap((x1 + x2 - count_x * pitch + space) / 2)
        start_y = snap((y1 + y2 - count_y * pitch + space) / 2)
        for column in range(count_x):
            for row in range(count_y):
                x, y = snap(start_x + column * pitch), snap(start_y + row * pitch)
                self.box(layer, x, y, x + size, y + size)

    def via(self, layer, x, y, size):
        """One square via centred on (x, y)."""
        left, bottom = snap(x - size / 2), snap(y - size / 2)
        self.box(layer, left, bottom, left + size, bottom + size)


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# Array

def plan(layout, name, shape=None):
    """Unit cell, channel sizes and unit map of one array, of inner rows and columns `shape` if given."""
    width, length = unit_size()
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
    if unit is None:
        raise RuntimeError("PCell cmim of library SG13_dev not found (set KLAYOUT_PATH to the kit)")
    top_plate = pya.Region(unit.begin_shapes_rec(layout.layer(*TOPMETAL1))).bbox().to_dtype(layout.dbu)
    column_gap = 2 * PLATE_MARGIN + 2 * TRACK + TRACK_SPACE
    row_gap = snap(2 * TOPMETAL1_CLEARANCE + TOPMETAL1_SPACE + 2 * TRACK - 2 * (PLATE_MARGIN + top_plate.bottom))
    pitch_x = width + 2 * PLATE_MARGIN + column_gap
    pitch_y = length + 2 * PLATE_MARGIN + row_gap
    return {"unit": unit, "width": width, "length": length, "inset_x": top_plate.left,
            "inset_y": top_plate.bottom, "column_gap": column_gap, "row_gap": row_gap,
            "pitch_x": pitch_x, "pitch_y": pitch_y, "units": full_map(name, pitch_x, pitch_y, shape)}


def cap_array(layout, name, labels=False, shape=None):
    """Draw cap_c1 or cap_c2 and return (cell, {port: (x, y)}) with the strip centre at the bottom edge."""
    sizes = plan(layout, name, shape)
    unit, units = sizes["unit"], sizes["units"]
    width, length, inset_x, inset_y = sizes["width"], sizes["length"], sizes["inset_x"], sizes["inset_y"]
    column_gap, row_gap, pitch_x, pitch_y = (sizes[key] for key in ("column_gap", "row_gap", "pitch_x", "pitch_y"))
    rows, columns = len(units), len(units[0])

    def x0(column):
        return EDGE + column * pitch_x

    def y0(row):
        return RING_BOTTOM + EDGE + row * pitch_y

    total_width = x0(columns - 1) + width + EDGE
    total_height = y0(rows - 1) + length + EDGE

    cell = layout.create_cell(name)
    paint = Painter(layout, cell)

    # Tracks of column channel j (left of column j) and row channel k (below row k)
    def column_tracks(j):
        left = x0(j) - column_gap
        return (left, left + TRACK), (left + TRACK + TRACK_SPACE, left + 2 * TRACK + TRACK_SPACE)

    def row_tracks(k):
        bottom = y0(k) - PLATE_MARGIN - row_gap
        n_low = bottom - PLATE_MARGIN - inset_y + TOPMETAL1_CLEARANCE
        p_high = y0(k) + inset_y - TOPMETAL1_CLEARANCE
        return (p_high - TRACK, p_high), (n_low, n_low + TRACK)

    def strap(k):
        (p_low, _), (_, n_high) = row_tracks(k)
        return n_high + 0.02, p_low - 0.02

    # Units
    for row in range(rows):
        for column in range(columns):
            cell.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(pya.DVector(x0(column), y0(row)))))

    # Column channels: Metal5 tracks p (left) and n (right) over the full height
    for j in range(1, columns):
        for left, right in column_tracks(j):
            paint.box(METAL5, left, COLUMN_TRACK_BOTTOM, right, total_height)

    # Inner dummies tie their top plate through gaps cut in the p track below and the n track above.
    # Every track piece still reaches the column tracks, so the cuts leave the mesh whole.
    cuts = {}
    for row in range(1, rows - 1):
        for column in range(1, columns - 1):
            if units[row][column] == "D":
                middle_x = x0(column) + width / 2
                gap = pya.DBox(middle_x - TAB / 2 - TOPMETAL1_SPACE, 0, middle_x + TAB / 2 + TOPMETAL1_SPACE, 0)
                cuts.setdefault((row, "p"), []).append(gap)
                cuts.setdefault((row + 1, "n"), []).append(gap)

    # Row channels: TopMetal1 tracks p (upper) and n (lower), Metal4 vss strap between them
    track_left = column_tracks(1)[0][0]
    track_right = column_tracks(columns - 1)[1][1]
    for k in range(1, rows):
        (p_low, p_high), (n_low, n_high) = row_tracks(k)
        for net, low, high in (("p", p_low, p_high), ("n", n_low, n_high)):
            track = pya.Region(pya.DBox(track_left, low, track_right, high).to_itype(layout.dbu))
            for gap in cuts.get((k, net), []):
                track -= pya.Region(pya.DBox(gap.left, low, gap.right, high).to_itype(layout.dbu))
            cell.shapes(layout.layer(*TOPMETAL1)).insert(track)
        paint.box(METAL4, 0, strap(k)[0], total_width, strap(k)[1])
        for j in range(1, columns):
            (p_left, p_right), (n_left, n_right) = column_tracks(j)
            for (left, right), (low, high) in (((p_left, p_right), (p_low, p_high)),
                                               ((n_left, n_right), (n_low, n_high))):
                paint.via(TOPVIA1, (left + right) / 2, (low + high) / 2, TOPVIA1_SIZE)

    # vss ring on Metal4
    paint.box(METAL4, 0, RING_BOTTOM, RING_WIDTH, total_height)
    paint.box(METAL4, total_width - RING_WIDTH, RING_BOTTOM, total_width, total_height)
    paint.box(METAL4, 0, RING_BOTTOM, total_width, RING_BOTTOM + RING_WIDTH)
    paint.box(METAL4, 0, total_height - RING_WIDTH, total_width, total_height)

    # Plate taps
    for row in range(rows):
        for column in range(columns):
            kind = units[row][column]
            left, bottom = x0(column), y0(row)
            right, top = left + width, bottom + length
            middle_x, middle_y = left + width / 2, bottom + length / 2
            ring = row in (0, rows - 1) or column in (0, columns - 1)

            if kind in "AP":
                (_, p_high), _ = row_tracks(row)
                paint.box(TOPMETAL1, middle_x - TAB / 2, p_high, middle_x + TAB / 2, bottom + inset_y + TAB)
            if kind in "BN":
                _, (n_low, _) = row_tracks(row + 1)
                paint.box(TOPMETAL1, middle_x - TAB / 2, top - inset_y - TAB, middle_x + TAB / 2, n_low)
            if kind == "A":
                (_, _), (n_left, _) = column_tracks(column)
                paint.box(METAL5, n_left, middle_y - TAB / 2, left, middle_y + TAB / 2)
            if kind == "B":
                (_, p_right), _ = column_tracks(column + 1)
                paint.box(METAL5, right, middle_y - TAB / 2, p_right, middle_y + TAB / 2)

            # Bottom plates on vss: Metal5 tabs to the Metal4 straps
            inner_dummy = kind == "D" and not ring
            if kind == "P" or inner_dummy:
                low, high = strap(row)
                tab = paint.box(METAL5, middle_x - TAB / 2, low, middle_x + TAB / 2, bottom)
                paint.vias(VIA4, tab & pya.DBox(0, low, total_width, high), VIA4_SIZE, VIA4_SPACE, 0.1)
            if kind == "N" or inner_dummy:
                low, high = strap(row + 1)
                tab = paint.box(METAL5, middle_x - TAB / 2, top, middle_x + TAB / 2, high)
                paint.vias(VIA4, tab & pya.DBox(0, low, total_width, high), VIA4_SIZE, VIA4_SPACE, 0.1)

            if inner_dummy:
                (p_low, p_high), _ = row_tracks(row)
                _, (n_low, n_high) = row_tracks(row + 1)
                paint.box(TOPMETAL1, middle_x - TAB / 2, p_low, middle_x + TAB / 2, bottom + inset_y + TAB)
                paint.box(TOPMETAL1, middle_x - TAB / 2, top - inset_y - TAB, middle_x + TAB / 2, n_high)
                for level in ((p_low + p_high) / 2, (n_low + n_high) / 2):
                    paint.via(TOPVIA1, middle_x, level, TOPVIA1_SIZE)

            # Ring dummies: both plates to the ring through an outward band of Metal5
            if kind == "D" and ring:
                if row == 0:
                    outward = (0, -1)
                elif row == rows - 1:
                    outward = (0, 1)
                else:
                    outward = (-1, 0) if column == 0 else (1, 0)
                tie_ring_dummy(paint, left, bottom, width, length, inset_x, inset_y, outward)

    # Ports: Metal4 strips that end on the bottom edge, p and n on mirror-image tracks
    jp = (columns - 1) // 2
    jn = columns - jp
    p_x = round(sum(column_tracks(jp)[0]) / 2, 3)
    n_x = round(sum(column_tracks(jn)[1]) / 2, 3)
    vss_x = RING_WIDTH / 2
    pins = {"p": (p_x, 0.0), "n": (n_x, 0.0), "vss": (vss_x, 0.0)}
    for port, (x, _) in pins.items():
        top = RING_BOTTOM + RING_WIDTH if port == "vss" else STRIP_TOP
        strip = paint.box(METAL4, x - STRIP_WIDTH / 2, 0, x + STRIP_WIDTH / 2, top)
        if port != "vss":
            overlap = strip & pya.DBox(0, COLUMN_TRACK_BOTTOM, total_width, STRIP_TOP)
            paint.vias(VIA4, overlap, VIA4_SIZE, VIA4_SPACE, 0.1)
        if labels:
            pin = pya.DBox(x - STRIP_WIDTH / 2, 0, x + STRIP_WIDTH / 2, 3.0)
            cell.shapes(layout.layer(*METAL4_PIN)).insert(pin)
            cell.shapes(layout.layer(*METAL4_TEXT)).insert(pya.DText(port, pya.DTrans(pya.DVector(x, 1.5))))

    return cell, pins


def tie_ring_dummy(paint, left, bottom, width, length, inset_x, inset_y, outward):
    """Metal5 band beyond the plate edge, TopVia1 row to a TopMetal1 tab and Via4 row to the ring."""
    dx, dy = outward
    if dy:
        edge = bottom if dy < 0 else bottom + length
        near, far = edge + dy * PLATE_MARGIN, edge + dy * EDGE
        paint.box(METAL5, left - PLATE_MARGIN, near, left + width + PLATE_MARGIN, far)
        via_row = pya.DBox(left + 2, edge + dy * 1.2, left + width - 2, edge + dy * (1.2 + TOPVIA1_SIZE))
        plate_edge = edge - dy * inset_y
        paint.box(TOPMETAL1, left + 1.5, plate_edge - dy * TAB, left + width - 1.5,
                  edge + dy * (1.2 + TOPVIA1_SIZE + 0.42))
        ring_row = pya.DBox(left + 1, far - dy * 0.2, left + width - 1, far - dy * (0.2 + VIA4_SIZE))
    else:
        edge = left if dx < 0 else left + width
        near, far = edge + dx * PLATE_MARGIN, edge + dx * EDGE
        paint.box(METAL5, near, bottom - PLATE_MARGIN, far, bottom + length + PLATE_MARGIN)
        via_row = pya.DBox(edge + dx * 1.2, bottom + 2, edge + dx * (1.2 + TOPVIA1_SIZE), bottom + length - 2)
        plate_edge = edge - dx * inset_x
        paint.box(TOPMETAL1, plate_edge - dx * TAB, bottom + 1.5, edge + dx * (1.2 + TOPVIA1_SIZE + 0.42),
                  bottom + length - 1.5)
        ring_row = pya.DBox(far - dx * 0.2, bottom + 1, far - dx * (0.2 + VIA4_SIZE), bottom + length - 1)
    paint.vias(TOPVIA1, via_row, TOPVIA1_SIZE, TOPVIA1_SPACE, 0)
    paint.vias(VIA4, ring_row, VIA4_SIZE, VIA4_SPACE, 0)


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ARRAYS:
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        cell, pins = cap_array(layout, name, labels=True)
        box = cell.dbbox()
        layout.write(str(folder / f"{name}.gds"))
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, pins "
              + ", ".join(f"{port} x={x:.2f}" for port, (x, _) in pins.items()))
        print(map_text(plan(layout, name)["units"]))


if __name__ == "__main__":
    main(Path(globals().get("out", ROOT / "build" / "gds")))
