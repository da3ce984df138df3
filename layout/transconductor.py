"""Layout of the transconductors gm_cell and gm_input, each with its cmfb_amp, for the ladder core."""

import math
import sys
from pathlib import Path

try:
    import pya
except ImportError:
    import klayout.db as pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoladder import netlist  # noqa: E402

CELLS = ROOT / "cells"

GRID = 0.005
MARGIN = 2.0
RAIL = 3.0
LANDING = 0.7
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.24
TIE_WIDTH = 1.0
STUB_WIDTH = 0.3
PAD = 0.31
ROW_CLEARANCE = 0.3
ITEM_GAP = 0.8
PIN_WIDTH = 0.5
PIN_PITCH = 1.5
CELL_HEIGHT = 229.0

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal1_pin": (8, 2), "metal1_text": (8, 25), "metal2_pin": (10, 2), "metal2_text": (10, 25),
}

PORTS = ["inp", "inn", "outp", "outn", "ibias", "vcm"]


def snap(value):
    return round(value / GRID) * GRID


# Netlist

def _subckt(name, folder):
    """(ports, element words) of subcircuit `name` in folder/name.spice."""
    path = folder / f"{name}.spice"
    cell = netlist.subcircuit(netlist.read(path), name, str(path))
    return cell.ports, [netlist.element(number, line) for number, line in cell.elements]


TERMINALS = {"nmos": "dgsb", "pmos": "dgsb", "rsil": "pnb", "rppd": "pnb", "rhigh": "pnb", "cmim": "tb"}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rsil": "rsil", "rppd": "rppd",
          "rhigh": "rhigh", "cap_cmim": "cmim"}


def read_devices(cell, folder=CELLS, prefix="", mapping=None):
    """Flat device table of a cell: name -> kind, nets, w and l in um, ng."""
    ports, body = _subckt(cell, folder)
    mapping = mapping or {port: port for port in ports}
    devices = {}
    for element in body:
        name, params = element.name, element.parameters
        model, nodes = element.nodes[-1], element.nodes[:-1]
        nets = [mapping.get(node, prefix + node) for node in nodes]
        if model in MODELS:
            kind = MODELS[model]
            device = {"kind": kind, "nets": dict(zip(TERMINALS[kind], nets))}
            for key in ("w", "l"):
                device[key] = netlist.micrometres(params[key])
            device["ng"] = int(params.get("ng", 1))
            devices[prefix + name] = device
        else:
            inner_ports, _ = _subckt(model, folder)
            devices.update(read_devices(model, folder, prefix + name + ".", dict(zip(inner_ports, nets))))
    return devices


# Drawing primitives

class Canvas:
    """Shapes of one cell, with the net of every routed piece kept for a short-circuit check."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.routed = []
        self.pcells = {}
        self.vias = {}

    def box(self, layer, left, bottom, right, top, net=None):
        box = pya.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.cell.shapes(self.layers[layer]).insert(box)
        if net is not None and layer in ("metal1", "metal2"):
            self.routed.append((layer, box, net))
        return box

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, master, x, y):
        trans = pya.DTrans(pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(master.cell_index(), trans))
        return trans

    def via1(self, x, y, net):
        half = PAD / 2
        level = self.vias.setdefault((snap(y), net), [])
        close = [other for other in level if abs(other - x) < PAD + 0.21]
        # Stubs of one net from the rows on both sides of a track can land almost on top of each
        # other. Their pads are bridged and a via that would overlap its neighbour is left out.
        if close:
            other = min(close, key=lambda value: abs(value - x))
            for layer in ("metal1", "metal2"):
                self.box(layer, min(x, other) - half, y - half, max(x, other) + half, y + half, net)
            if abs(other - x) < 0.19 + 0.22:
                return
        level.append(x)
        self.box("metal1", x - half, y - half, x + half, y + half, net)
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal2", x - half, y - half, x + half, y + half, net)

    def stub(self, x, y0, y1, net):
        low, high = min(y0, y1), max(y0, y1)
        half = STUB_WIDTH / 2
        self.box("metal2", x - half, low - PAD / 2, x + half, high + PAD / 2, net)

    def stack(self, x, y):
        for via in ("via2", "via3", "via4"):
            self.box(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for layer in ("metal2", "metal3", "metal4", "metal5"):
            self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def shorts(routed):
    """Pairs of differently named Metal1 or Metal2 pieces that touch or sit closer than the minimum space."""
    found = []
    space = {"metal1": 0.18, "metal2": 0.21}
    for layer in space:
        pieces = sorted((item for item in routed if item[0] == layer), key=lambda item: item[1].left)
        for index, (_, box, net) in enumerate(pieces):
            grown = box.enlarged(space[layer] - 0.001, space[layer] - 0.001)
            for _, other, other_net in pieces[index + 1:]:
                if other.left > grown.right:
                    break
                if other_net != net and grown.overlaps(other):
                    found.append((layer, net, other_net, str(box), str(other)))
    return found


# Devices

class Placed:
    """One drawn item: its outline and the via points of its terminals."""

    def __init__(self, name, left, bottom, right, top):
        self.name = name
        self.left, self.bottom, self.right, self.top = left, bottom, right, top
        self.terminals = []   # (net, x, box or y, whether a Via1 is needed there)


def _activ_box(master, layout):
    region = pya.Region(master.begin_shapes_rec(layout.layer(*LAYERS["activ"])))
    return region.bbox().to_dtype(layout.dbu)


def _metal1_strips(master, layout):
    region = pya.Region(master.begin_shapes_rec(layout.layer(*LAYERS["metal1"]))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda box: box.center().x)


def _gate_fingers(master, layout):
    region = pya.Region(master.begin_shapes_rec(layout.layer(*LAYERS["gatpoly"]))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda box: box.left)


def mos_params(device, units):
    finger = device["w"] / device["ng"]
    if device["ng"] % units:
        raise ValueError(f"ng={device['ng']} does not split into {units} units")
    ng = device["ng"] // units
    return {"w": f"{finger * ng:.4f}u", "l": f"{device['l']:g}u", "ng": str(ng)}


def draw_mos(canvas, kind, params, nets, x, y, gate_side, name):
    """A MOS unit with its gate fingers joined by a contacted GatPoly bar on one side."""
    master = canvas.pcell(kind, params)
    layout = canvas.layout
    activ = _activ_box(master, layout)
    left = x - activ.left
    canvas.place(master, left, y)
    top = y + activ.height()
    placed = Placed(name, x, y - 0.75, x + activ.width(), top + 0.75)

    bar = (top + 0.25, top + 0.65) if gate_side == "top" else (y - 0.65, y - 0.25)
    edge = top if gate_side == "top" else y
    fingers = [finger.moved(pya.DVector(left, y)) for finger in _gate_fingers(master, layout)]
    for finger in fingers:
        canvas.box("gatpoly", finger.left, min(edge, bar[0]), finger.right, max(edge, bar[1]))
    canvas.box("gatpoly", fingers[0].left, bar[0], fingers[-1].right, bar[1])
    centres = [finger.center().x for finger in fingers]
    for centre in centres:
        canvas.box("cont", centre - 0.08, bar[0] + 0.12, centre + 0.08, bar[0] + 0.28)
    strap_left = min(centres[0] - 0.25, fingers[0].left)
    strap_right = max(centres[-1] + 0.25, fingers[-1].right)
    canvas.box("metal1", strap_left, bar[0] + 0.045, strap_right, bar[0] + 0.355, nets["g"])
    placed.terminals.append((nets["g"], centres[0], bar[0] + 0.2, True))

    strips = [strip.moved(pya.DVector(left, y)) for strip in _metal1_strips(master, layout)]
    for index, strip in enumerate(strips):
        net = nets["s"] if index % 2 == 0 else nets["d"]
        canvas.routed.append(("metal1", strip, net))
        placed.terminals.append((net, strip.center().x, strip, True))
    return placed


def split(length, longest):
    """Fewest serial segments no longer than `longest` whose length stays on the grid."""
    count = max(1, math.ceil(length / longest - 1e-9))
    while abs(snap(length / count) - length / count) > 1e-6:
        count += 1
    return count


def draw_resistor(canvas, device, segments, length, x, y, name, nets, up_nets, rotate=False):
    """A kit resistor, in `segments` series segments of `length`; the end facing up takes an up net."""
    kind = device["kind"]
    if abs(snap(length) - length) > 1e-6:
        raise ValueError(f"{name}: {segments} segments of {length} um are off grid")
    params = {"w": f"{device['w']:g}u", "l": f"{length:g}u"}
    if kind != "rsil":
        params["b"] = "0"
    # A 1.4 um rhigh pitch still leaves 0.5 um between the segments' SalBlock (Sal.b, 0.42 um)
    if segments > 1:
        params.update({"NumberOfSegments": segments, "SegmentConnection": "Serial",
                       "SegmentSpacing": "1.4u" if kind == "rhigh" else "2u"})
    master = canvas.pcell(kind, params)
    layout = canvas.layout
    outline = master.dbbox()
    pins = pya.Region(master.begin_shapes_rec(layout.layer(*LAYERS["metal1_pin"]))).merged()
    pads = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in pins.each()),
                  key=lambda box: (box.left, box.bottom))
    first = pads[0]
    last = [pad for pad in pads if pad.left == pads[-1].left]
    last = last[0] if segments % 2 == 0 else last[-1]
    if segments == 1:
        first, last = pads[0], pads[1]
        if first.bottom > last.bottom:
            first, last = last, first

    if rotate:
        turned = pya.DTrans(pya.DTrans.R90, pya.DVector(0, 0)) * outline
        trans = pya.DTrans(pya.DTrans.R90, pya.DVector(snap(x - turned.left), snap(y - turned.bottom)))
        canvas.cell.insert(pya.DCellInstArray(master.cell_index(), trans))
    else:
        trans = canvas.place(master, x - outline.left, y - outline.bottom)
    first, last = trans * first, trans * last
    stacked = abs(first.center().x - last.center().x) < 0.5
    if stacked and last.bottom > first.bottom and nets[0] in up_nets and nets[1] not in up_nets:
        nets = nets[::-1]
    box = trans * outline
    placed = Placed(name, box.left, box.bottom, box.right, box.top)
    same_side = (nets[0] in up_nets) == (nets[1] in up_nets)
    for offset, pad, net in ((-0.27, first, nets[0]), (0.27, last, nets[1])):
        canvas.routed.append(("metal1", pad, net))
        x_via = pad.center().x
        if stacked and same_side:
            if pad.width() < 0.9:
                raise ValueError(f"{name}: both ends leave on one side but the pads are too narrow")
            x_via += offset
        placed.terminals.append((net, x_via, pad, True))
    return placed


def draw_sense_pair(canvas, first, second, segments, x, y, name):
    """Two equal resistors with a shared end as one band of horizontal segments, the upper a mirror
    image of the lower, so the shared ends meet in the middle and every end leaves on the left."""
    ends = [(device["nets"]["p"], device["nets"]["n"]) for device in (first, second)]
    shared = set(ends[0]) & set(ends[1])
    if len(shared) != 1 or (first["w"], first["l"]) != (second["w"], second["l"]):
        raise ValueError(f"{name}: the pair must share exactly one net and its size")
    if segments % 2:
        raise ValueError(f"{name}: an odd segment count leaves the far ends on the right")
    shared = shared.pop()
    outer = [next(net for net in pair if net != shared) for pair in ends]
    length = first["l"] / segments
    if abs(snap(length) - length) > 1e-6:
        raise ValueError(f"{name}: {segments} segments of {length} um are off grid")
    pitch = 1.4
    params = {"w": f"{first['w']:g}u", "l": f"{length:g}u", "b": "0", "NumberOfSegments": segments,
              "SegmentConnection": "Serial", "SegmentSpacing": f"{pitch:g}u"}
    master = canvas.pcell(first["kind"], params)
    layout = canvas.layout
    outline = master.dbbox()
    pins = pya.Region(master.begin_shapes_rec(layout.layer(*LAYERS["metal1_pin"]))).merged()
    pads = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in pins.each()),
                  key=lambda box: (box.bottom, box.left))
    start, end = pads[0], pads[segments - 1]

    # transposed, so the free heads face left
    band_left = x + 2.0
    lower = pya.DTrans(pya.DTrans.M45, pya.DVector(0, 0))
    box = lower * outline
    lower = pya.DTrans(pya.DTrans.M45, pya.DVector(snap(band_left - box.left), snap(y - box.bottom)))
    upper = pya.DTrans(pya.DTrans.R270, pya.DVector(0, 0))
    shift_y = (lower * end).center().y + pitch - (upper * end).center().y
    upper = pya.DTrans(pya.DTrans.R270, pya.DVector(snap(band_left - (upper * outline).left), snap(shift_y)))
    for trans in (lower, upper):
        canvas.cell.insert(pya.DCellInstArray(master.cell_index(), trans))
    band = (lower * outline) + (upper * outline)
    placed = Placed(name, x, band.bottom, band.right, band.top)

    # shared ends joined like the kit's own links, then taken out to the left
    low_start, low_end = lower * start, lower * end
    high_start, high_end = upper * start, upper * end
    canvas.box("metal1", low_end.left, low_end.bottom, low_end.right, high_end.top, shared)
    middle = (low_end.center().y + high_end.center().y) / 2
    x_shared = low_end.left - 0.9
    canvas.box("metal1", x_shared - PAD / 2, middle - 0.15, low_end.right, middle + 0.15, shared)
    x_upper = x_shared - 0.9
    level = high_start.center().y
    canvas.box("metal1", x_upper - PAD / 2, level - 0.15, high_start.right, level + 0.15, outer[1])
    canvas.routed.append(("metal1", low_start, outer[0]))
    placed.terminals += [(outer[0], low_start.center().x, low_start.center().y, True),
                         (shared, x_shared, middle, True), (outer[1], x_upper, level, True)]
    return placed


def draw_mim_pair(canvas, first, second, x, y):
    """Two cap_cmim side by side on one Metal5 bottom plate; each top plate leaves upward to its own via."""
    size = first["w"]
    if first["nets"]["b"] != second["nets"]["b"] or second["w"] != size:
        raise ValueError("the sense capacitors must share their bottom net and size")
    master = canvas.pcell("cmim", {"w": f"{size:g}u", "l": f"{first['l']:g}u"})
    gap = 2.4
    origin_x, origin_y = x + 0.6, y + 0.6
    lefts = [origin_x, origin_x + size + gap]
    for left in lefts:
        canvas.place(master, left, origin_y)
    plate_top = origin_y + first["l"] + 0.6
    canvas.box("metal5", origin_x - 0.6, origin_y - 0.6, lefts[1] + size + 0.6, plate_top)
    placed = Placed("mim", x, y, lefts[1] + size + 0.6, plate_top + 3.0)

    bottom_x, bottom_y = origin_x + size + gap / 2, origin_y + 2.0
    canvas.stack(bottom_x, bottom_y)
    placed.terminals.append((first["nets"]["b"], bottom_x, bottom_y, False))
    for left, device in zip(lefts, (first, second)):
        centre = left + size / 2
        island = plate_top + 0.6
        canvas.box("metal5", centre - 1.0, island, centre + 1.0, island + 2.0)
        canvas.box("topvia1", centre - 0.21, island + 0.79, centre + 0.21, island + 1.21)
        canvas.box("topmetal1", centre - 1.0, origin_y + size - 0.44, centre + 1.0, island + 2.0)
        canvas.stack(centre, island + 1.0)
        placed.terminals.append((device["nets"]["t"], centre, island + 1.0, False))
    return placed


# Cell assembly

class Transconductor:
    """Rows of devices with channels of Metal1 tracks between them and Metal2 trunks on the left."""

    def __init__(self, layout, name, plan, labels=False, check=True, folder=CELLS):
        self.name = name
        self.plan = plan
        self.devices = read_devices(name, folder)
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.labels = labels
        self.check = check
        self.faults = []
        self.used = {}

    def unit_count(self, device_name):
        return sum(row["items"].count(device_name) for row in self.plan["rows"])

    # rows

    def draw_row(self, row, y, x_start):
        """Places a row's items left to right; `y` is the bottom of the row's outline."""
        canvas = self.canvas
        kind = row["kind"]
        up_nets = set(row.get("up", ()))
        base = y + 0.75 if kind in ("nmos", "pmos") else y
        x = x_start
        placed_items = []
        items = [item if isinstance(item, tuple) else (item, {}) for item in row["items"]]
        for index, (item, options) in enumerate(items):
            if item.startswith("gap"):
                x += float(item[3:])
                continue
            if item == "D":
                neighbour = next(name for name, _ in items[index + 1:] + items[:index][::-1]
                                 if name in self.devices)
                device = self.devices[neighbour]
                finger = device["w"] / device["ng"]
                rail = "vss" if kind == "nmos" else "vdd"
                params = {"w": f"{finger:.4f}u", "l": f"{device['l']:g}u", "ng": "1"}
                placed = draw_mos(canvas, kind, params, {"d": rail, "g": rail, "s": rail}, x, base,
                                  row["gate"], "dummy")
            elif ":" in item:
                first, last = item.split(":")
                names = list(self.devices)
                chain = names[names.index(first):names.index(last) + 1]
                device = self.devices[first]
                for one, two in zip(chain, chain[1:]):
                    if self.devices[one]["nets"]["n"] != self.devices[two]["nets"]["p"]:
                        raise ValueError(f"{self.name}: {item} is not a series chain")
                    if (self.devices[two]["w"], self.devices[two]["l"]) != (device["w"], device["l"]):
                        raise ValueError(f"{self.name}: {item} mixes sizes")
                ends = (device["nets"]["p"], self.devices[last]["nets"]["n"])
                placed = draw_resistor(canvas, device, len(chain), device["l"], x, y, item, ends,
                                       up_nets)
                for name in chain:
                    self.used[name] = self.used.get(name, 0) + 1
            elif "|" in item:
                first, second = item.split("|")
                placed = draw_sense_pair(canvas, self.devices[first], self.devices[second],
                                         options["segments"], x, y, item)
                self.used[first] = self.used[second] = 1
            elif "+" in item:
                first, second = item.split("+")
                dx, dy = options["at"]
                placed = draw_mim_pair(canvas, self.devices[first], self.devices[second],
                                       x_start + dx, y + dy)
                self.used[first] = self.used[second] = 1
                placed.left = placed.right = None
            else:
                if item not in self.devices:
                    raise ValueError(f"{self.name}: the plan places {item}, which the netlist lacks")
                device = self.devices[item]
                self.used[item] = self.used.get(item, 0) + 1
                if device["kind"] in ("nmos", "pmos"):
                    params = mos_params(device, self.unit_count(item))
                    placed = draw_mos(canvas, device["kind"], params, device["nets"], x, base,
                                      row["gate"], item)
                else:
                    segments = options.get("segments", 1)
                    if "longest" in options:
                        segments = split(device["l"], options["longest"])
                    nets = (device["nets"]["p"], device["nets"]["n"])
                    rotate = options.get("rotate", False)
                    # A lone segment whose ends both leave on one side is turned, because an rhigh
                    # pad is too narrow for two vias
                    one_side = (nets[0] in up_nets) == (nets[1] in up_nets)
                    if "longest" in options and segments == 1 and one_side:
                        rotate = True
                    placed = draw_resistor(canvas, device, segments, device["l"] / segments, x, y,
                                           item, nets, up_nets, rotate)
            placed_items.append(placed)
            if placed.right is not None:
                x = placed.right + ITEM_GAP
        return placed_items

    # channels

    def build(self):
        plan = self.plan
        canvas = self.canvas
        trunk_x, corridor = self.corridor()
        x_start = MARGIN + corridor + 1.0

        # rows and channels, bottom up
        channels = [{"tracks": {("vss", "shared"): (RAIL / 2, 0.0, RAIL)}, "ties": []}]
        rows = []
        y = RAIL + ROW_CLEARANCE
        for position, row in enumerate(plan["rows"]):
            if position:
                y = self.lay_channel(channels, plan["channels"][position], y)
            items = self.draw_row(row, y, x_start)
            low = min(item.bottom for item in items)
            if low < y - 1e-6:
                raise ValueError(f"{self.name}: row {position} reaches {y - low:.3f} um into its channel")
            top = max(item.top for item in items)
            rows.append({"items": items, "top": top, "bottom": y, "spec": row})
            y = top
        y = self.lay_channel(channels, plan["channels"][len(plan["rows"])], y)
        natural = y - ROW_CLEARANCE + LANDING + RAIL
        height = plan.get("height", CELL_HEIGHT)
        if natural > height + 1e-6:
            raise ValueError(f"{self.name} needs {natural:.2f} um of height, more than {height}")
        channels[-1]["tracks"][("vdd", "shared")] = (height - RAIL - LANDING / 2, 0, 0)

        # stubs from terminals to their channel tracks; the row below a channel uses its lower
        # and shared tracks, the row above its shared and upper ones, so their stubs never meet
        spans = {}
        for index, row in enumerate(rows):
            up_nets = set(row["spec"].get("up", ()))
            for item in row["items"]:
                for net, x, where, needs_via in item.terminals:
                    side = "up" if net in up_nets else "down"
                    number = index + 1 if side == "up" else index
                    parts = ("lower", "shared") if side == "up" else ("upper", "shared")
                    keys = [(net, part) for part in parts if (net, part) in channels[number]["tracks"]]
                    if not keys:
                        raise ValueError(f"{self.name}: net {net} of {item.name} has no track in "
                                         f"channel {number} on the side facing row {index}")
                    track_y = channels[number]["tracks"][keys[0]][0]
                    if isinstance(where, pya.DBox):
                        if where.height() >= 0.9:
                            via_y = where.top - 0.2 if side == "up" else where.bottom + 0.2
                        else:
                            via_y = where.center().y
                    else:
                        via_y = where
                    if needs_via:
                        canvas.via1(x, via_y, net)
                    canvas.stub(x, via_y, track_y, net)
                    canvas.via1(x, track_y, net)
                    spans.setdefault((number,) + keys[0], []).append(x)

        # trunks and pins
        for net, x in trunk_x.items():
            hits = [(number, key, track[0]) for number, channel in enumerate(channels)
                    for key, track in channel["tracks"].items() if key[0] == net]
            if not hits:
                raise ValueError(f"{self.name}: trunk {net} meets no track")
            for number, key, track_y in hits:
                canvas.via1(x, track_y, net)
                spans.setdefault((number,) + key, []).append(x)
            low = min(hit[2] for hit in hits)
            high = max(hit[2] for hit in hits)
            if net in PORTS:
                canvas.box("metal2", x - PIN_WIDTH / 2, low - PAD / 2, x + PIN_WIDTH / 2, height, net)
            else:
                canvas.stub(x, low, high, net)

        # shield strips over the whole height, tied wherever they cross their own net
        for net, x in self.shields:
            for number, channel in enumerate(channels):
                for key, track in channel["tracks"].items():
                    if key[0] == net:
                        canvas.via1(x, track[0], net)
            canvas.stub(x, RAIL / 2, height - RAIL - PAD / 2, net)

        # jumpers join a net's lower and upper tracks at the channel's right end
        right = max(item.right for row in rows for item in row["items"] if item.right is not None)
        for number, channel in enumerate(channels):
            x = max((max(xs) for key, xs in spans.items() if key[0] == number), default=0) + 0.9
            for net in dict.fromkeys(key[0] for key in channel["tracks"]):
                keys = [key for key in channel["tracks"] if key[0] == net]
                if len(keys) < 2 or net in trunk_x:
                    continue
                levels = [channel["tracks"][key][0] for key in keys]
                for key, level in zip(keys, levels):
                    canvas.via1(x, level, net)
                    spans.setdefault((number,) + key, []).append(x)
                canvas.stub(x, min(levels), max(levels), net)
                right = max(right, x)
                x += 0.6
        width = snap(right + MARGIN + 1.0)
        self.width, self.height, self.natural = width, height, natural
        self.channels, self.spans, self.trunk_x = channels, spans, trunk_x

        # rails, with a landing strip under the vdd rail for vias below H - 3
        canvas.box("metal1", 0, 0, width, RAIL, "vss")
        canvas.box("metal1", 0, height - RAIL, width, height, "vdd")
        canvas.box("metal1", MARGIN, height - RAIL - LANDING, width - MARGIN, height - RAIL, "vdd")
        self.ties(channels, width, height)

        # tracks; a net and its twin span the same length in every channel
        reach = {}
        twins = {}
        for first, second in plan.get("twins", ()):
            twins[first], twins[second] = second, first
        for (number, net, part), xs in spans.items():
            for name in (net, twins.get(net)):
                low, high = reach.get((number, name), (min(xs), max(xs)))
                reach[(number, name)] = (min(low, min(xs)), max(high, max(xs)))
        for (number, net, part), xs in spans.items():
            if (number, part) in ((0, "shared"), (len(channels) - 1, "shared")):
                continue
            if (net, part) in channels[number]["ties"]:
                continue
            track_y = channels[number]["tracks"][(net, part)][0]
            low, high = reach[(number, net)]
            start, end = low - 0.3, high + 0.3
            end = max(end, start + 0.9)
            canvas.box("metal1", start, track_y - TRACK_WIDTH / 2, end, track_y + TRACK_WIDTH / 2, net)
        for number, channel in enumerate(channels):
            for net, part in channel["tracks"]:
                if (number, net, part) not in spans and (net, part) not in channel["ties"]:
                    raise ValueError(f"{self.name}: track {net} ({part}) of channel {number} is unused")
                multi = sum(net in (key[0] for key in other["tracks"]) for other in channels) > 1
                if multi and net not in trunk_x:
                    raise ValueError(f"{self.name}: net {net} crosses channels without a trunk")

        self.wells(rows, width, height)
        self.check_counts()
        self.check_top(trunk_x)
        self.faults = shorts(canvas.routed)
        if self.faults and self.check:
            found = self.faults
            raise ValueError(f"{self.name}: {len(found)} spacing faults, first {found[:6]}")
        pins = {net: trunk_x[net] for net in PORTS}
        if self.labels:
            self.label(pins)
        return self.cell, pins

    def lay_channel(self, channels, parts, y):
        """Tracks bottom up from `y`, the top of the row below; returns the next row's bottom."""
        tracks = {}
        ties = []
        y += ROW_CLEARANCE
        for part, nets in zip(("lower", "shared", "upper"), parts):
            for net in nets:
                if net.startswith("tie:"):
                    net = net[4:]
                    y += 0.1
                    tracks[(net, part)] = (y + TIE_WIDTH / 2, y, y + TIE_WIDTH)
                    ties.append((net, part))
                    y += TIE_WIDTH + TRACK_SPACE + 0.1
                elif net.startswith("shield:"):
                    key = (net[7:], f"shield{len(ties)}")
                    tracks[key] = (y + TRACK_WIDTH / 2, y, y + TRACK_WIDTH)
                    ties.append(key)
                    y += TRACK_WIDTH + TRACK_SPACE
                else:
                    tracks[(net, part)] = (y + TRACK_WIDTH / 2, y, y + TRACK_WIDTH)
                    y += TRACK_WIDTH + TRACK_SPACE
        channels.append({"tracks": tracks, "ties": ties})
        return y - TRACK_SPACE + ROW_CLEARANCE

    def corridor(self):
        """x of every trunk, and of the shield strips, left to right from the plan's trunk list.

        The trunks between two pin strips are centred in their gap, and those after the last pin
        strip are centred as if another one followed, so a run of pins and shields listed as a
        mirror image is drawn as one.
        """
        entries = self.plan["trunks"]
        widths = [PIN_WIDTH if net in PORTS else STUB_WIDTH for net in entries]
        positions, shields = {}, []
        ports = [index for index, net in enumerate(entries) if net in PORTS]
        missing = [net for net in PORTS if net not in entries]
        if missing:
            raise ValueError(f"{self.name}: no pin strip for {missing}")

        def needed(first, last):
            return sum(widths[first:last]) + (last - first + 1) * TRACK_SPACE

        # trunks before the first pin strip, packed from the left
        x = MARGIN + 0.3
        centres = {}
        for index in range(ports[0]):
            centres[index] = x + widths[index] / 2
            x += widths[index] + TRACK_SPACE
        previous = x + PIN_WIDTH / 2 - PIN_PITCH
        for number, index in enumerate(ports):
            start = ports[number - 1] + 1 if number else ports[0]
            centre = max(previous + PIN_PITCH, x + PIN_WIDTH / 2,
                         previous + PIN_WIDTH / 2 + needed(start, index) + PIN_WIDTH / 2)
            centres[index] = centre
            self.centre_between(centres, widths, previous, centre, start, index)
            previous = centre
            x = centre + PIN_WIDTH / 2 + TRACK_SPACE
        tail = len(entries)
        following = max(previous + PIN_PITCH, previous + PIN_WIDTH + needed(ports[-1] + 1, tail))
        self.centre_between(centres, widths, previous, following, ports[-1] + 1, tail)
        for index, net in enumerate(entries):
            if net.startswith("shield:"):
                shields.append((net[7:], snap(centres[index])))
            else:
                positions[net] = snap(centres[index])
        right = max(centres[index] + widths[index] / 2 for index in centres)
        self.shields = shields
        return positions, right + TRACK_SPACE - MARGIN

    @staticmethod
    def centre_between(centres, widths, left, right, first, last):
        """Centres the trunks first..last - 1 in the gap between pin strips at `left` and `right`."""
        span = sum(widths[first:last]) + max(0, last - first - 1) * TRACK_SPACE
        x = (left + right) / 2 - span / 2
        for index in range(first, last):
            centres[index] = x + widths[index] / 2
            x += widths[index] + TRACK_SPACE

    def ties(self, channels, width, height):
        canvas = self.canvas
        length = width - 2 * MARGIN - 1.0
        ptap = canvas.pcell("ptap1", {"w": f"{length:.2f}u", "l": "1u"})
        ntap = canvas.pcell("ntap1", {"w": f"{length:.2f}u", "l": "1u"})
        canvas.place(ptap, MARGIN + 0.5, RAIL / 2 - 0.5)
        canvas.place(ntap, MARGIN + 0.5, height - RAIL / 2 - 0.5)
        for channel in channels:
            for net, part in channel["ties"]:
                _, bottom, top = channel["tracks"][(net, part)]
                if part.startswith("shield"):
                    canvas.box("metal1", MARGIN + 0.5, bottom, width - MARGIN - 0.5, top, net)
                    continue
                master = ptap if net == "vss" else ntap
                canvas.place(master, MARGIN + 0.5, bottom)
                canvas.box("metal1", MARGIN + 0.5, bottom + 0.03, width - MARGIN - 0.5, top - 0.03, net)

    def wells(self, rows, width, height):
        pmos_rows = [row for row in rows if row["spec"]["kind"] == "pmos"]
        bottom = min(row["bottom"] for row in pmos_rows) - 0.2
        self.canvas.box("nwell", MARGIN, bottom, width - MARGIN, height - 0.3)

    def check_top(self, trunk_x):
        """Only the pin strips may carry Metal2 or Metal3 above H - 3, where the core's channel begins."""
        layout = self.canvas.layout
        limit = pya.DBox(0, self.height - RAIL, self.width, self.height + 1).to_itype(layout.dbu)
        strips = pya.Region()
        for net in PORTS:
            x = trunk_x[net]
            strips.insert(pya.DBox(x - PIN_WIDTH / 2, self.height - RAIL, x + PIN_WIDTH / 2,
                                   self.height).to_itype(layout.dbu))
        for layer in ("metal2", "metal3"):
            region = pya.Region(self.cell.begin_shapes_rec(self.canvas.layers[layer])) & pya.Region(limit)
            extra = region - strips
            if not extra.is_empty():
                raise ValueError(f"{self.name}: {layer} above H - 3 outside the pin strips at "
                                 f"{extra.bbox().to_dtype(layout.dbu)}")

    def check_counts(self):
        for name, device in self.devices.items():
            if name not in self.used:
                raise ValueError(f"{self.name}: {name} is not placed")
            if device["kind"] in ("nmos", "pmos"):
                units = self.used[name]
                if device["ng"] % units:
                    raise ValueError(f"{self.name}: {name} has ng={device['ng']} in {units} units")

    def label(self, pins):
        canvas = self.canvas
        for net, x in pins.items():
            top = self.height
            canvas.box("metal2_pin", x - PIN_WIDTH / 2, top - 1.0, x + PIN_WIDTH / 2, top)
            self.cell.shapes(canvas.layers["metal2_text"]).insert(pya.DText(net, x, top - 0.5))
        for net, y in (("vss", RAIL / 2), ("vdd", self.height - RAIL / 2)):
            canvas.box("metal1_pin", 0, y - 1.0, 2.0, y + 1.0)
            self.cell.shapes(canvas.layers["metal1_text"]).insert(pya.DText(net, 1.0, y))


# Floor plans
#
# Rows run bottom up. A row item is a device (named once per unit when it is split into equal
# units), "D" for a one-finger dummy of the nearest device's finger, "FIRST:LAST" for a series
# chain of equal resistors drawn as one segmented PCell, "A|B" for the two sense resistors in one
# band, "A+B" for the two sense capacitors over the row, or "gapN". A terminal goes to the channel
# above when its net is in the row's "up" list and to the one below otherwise. Each channel lists
# its tracks bottom up in three parts: those served from the row below, at most one shared by both
# rows, and those served from the row above. "tie:" puts a substrate or well tie under the track.
# Nets on more than one channel need a trunk, and the six ports' trunks carry on up as the pin
# strips.
#
# A resistor can be given a fixed number of serial "segments", or the "longest" segment that its
# row allows, so a change of length in the netlist only changes the segment count. Keep the rhigh
# segments long, because every segment is extracted as a device of its own, and with a few hundred
# of them in the core the filter's operating point needed source stepping. The sense resistors
# are laid across the cell in 200 um segments for that reason. The gm_cell loads fill eight rows
# of four three-finger units, with L1 and L2 alternating along every row and the rows following
# the order ABBAABBA. The gm_input pair is split over two rows the same way.

# gm_cell's loads: eight rows of four 3-finger units between dummies, L1 and L2 alternating along each
# row, the rows in ABBA order, gates facing the channel between each pair of rows
LOAD_ORDER = [("top", "AB"), ("bottom", "BA"), ("top", "BA"), ("bottom", "AB"),
              ("top", "AB"), ("bottom", "BA"), ("top", "BA"), ("bottom", "AB")]
LOAD_ROWS = [{"kind": "pmos", "gate": gate, "up": ["vdd"] if gate == "bottom" else ["outp", "outn", "nload"],
              "items": ["D"] + [f"XL{'1' if side == 'A' else '2'}" for side in pair * 2] + ["D"]}
             for gate, pair in LOAD_ORDER]

GM_CELL = {
    "rows": [
        {"kind": "nmos", "gate": "top", "up": ["ibias", "tail", "r0", "XA.tail", "nload", "nw", "ncas"],
         "items": ["D", "XR0", "XT1", "XT2", "XT3", "XT4", "XMB", "XT5", "XT6", "XT7", "XT8",
                   "XA.XM1", "XT9", "D", "gap1", "XSL", "XR2", "XMD"]},
        {"kind": "res", "up": ["s1", "s2", "q0"],
         "items": [("XRQ", {"rotate": True}), "XRA2:XRA7", "XRA1", "XRB1", "XRB2:XRB7"]},
        {"kind": "nmos", "gate": "top",
         "up": ["d1", "d2", "inp", "inn", "XA.nsense", "ctrl", "sense", "vcm", "x", "ncas",
                "outp", "outn"],
         "items": ["D", "XM1", "XM2", "XM2", "XM1", "XM1", "XM2", "XM2", "XM1", "D", "gap1",
                   "D", "XA.XM3", "XA.XM4", "D", "gap1", "XQ", "gap1",
                   "D", "XC1", "XC2", "XC2", "XC1", "XC1", "XC2", "XC2", "XC1", "D"]},
        {"kind": "res", "up": ["ctrlg"],
         "items": [("XS1|XS2", {"segments": 12}), ("XF1+XF2", {"at": (4.0, 8.0)}),
                   ("XRL", {"longest": 41}), "XRB"]},
        {"kind": "pmos", "gate": "bottom", "up": ["vdd"],
         "items": ["D", "XP0", "XP0", "D", "gap1", "D", "XP2", "XP1", "D"]},
        {"kind": "pmos", "gate": "top", "up": ["x", "nload", "XA.nsense", "ctrl"],
         "items": ["D", "XP0", "XP0", "D", "gap1",
                   "D", "XA.XM5", "XA.XM6", "XA.XM6", "XA.XM5", "D"]},
        {"kind": "pmos", "gate": "bottom", "up": ["vdd"],
         "items": ["D", "XK1", "XK2", "XK2", "XK1", "D"]},
    ] + LOAD_ROWS,
    "channels": [
        None,
        (["ibias", "XA.tail", "tail", "r0", "nload", "nw", "ncas"], [], ["tail", "r0", "a1", "b1"]),
        (["q0", "shield:vss", "s1", "s2"], ["tie:vss"], ["s1", "s2", "shield:vss", "q0", "XA.tail"]),
        (["vcm", "ncas", "sense", "XA.nsense", "x", "ctrl", "shield:vss", "outn", "d1", "inp", "inn", "d2",
          "outp", "shield:vss"], [], ["outn", "sense", "outp", "shield:vss", "x", "nload", "ctrl"]),
        (["ctrlg"], [], ["x", "nload", "nw", "ncas"]),
        ([], ["tie:vdd"], []),
        (["x", "nload", "XA.nsense", "ctrl", "shield:vdd"], [], ["outn", "ctrlg", "outp", "shield:vdd"]),
        ([], ["tie:vdd"], []),
        (["outp", "outn"], ["nload"], ["outp", "outn"]),
        ([], ["tie:vdd"], []),
        (["outp", "outn"], ["nload"], ["outp", "outn"]),
        ([], ["tie:vdd"], []),
        (["outp", "outn"], ["nload"], ["outp", "outn"]),
        ([], ["tie:vdd"], []),
        (["outp", "outn"], ["nload"], ["outp", "outn"]),
        ([], [], []),
    ],
    "trunks": ["vss", "vdd", "tail", "XA.tail", "sense", "XA.nsense", "ctrl", "ctrlg", "x", "nload", "nw",
               "ncas", "vcm", "shield:vss", "outn", "inp", "ibias", "inn", "outp", "shield:vss"],
    "twins": [("inp", "inn"), ("outp", "outn"), ("d1", "d2"), ("s1", "s2"), ("a1", "b1")],
}

GM_INPUT = {
    "rows": [
        {"kind": "nmos", "gate": "top", "up": ["ibias", "tail", "r0", "XA.tail", "nload"],
         "items": ["D", "XR0", "XT1", "XT2", "XT3", "XT4", "XT5", "XT6", "XMB", "XT7", "XT8", "XT9",
                   "XT10", "XT11", "XA.XM1", "XT12", "XT13", "D", "gap1", "XSL"]},
        {"kind": "res", "up": ["s1", "s2", "q0"],
         "items": [("XRQ", {"longest": 22}), "XRA3:XRA18", "XRA2", "XRA1", "XRB1", "XRB2",
                   "XRB3:XRB18", ("XRL", {"segments": 3, "rotate": True})]},
        {"kind": "nmos", "gate": "top",
         "up": ["inp", "inn", "outp", "outn", "XA.nsense", "ctrl", "sense", "vcm", "x"],
         "items": ["D", "XM1", "XM2", "XM2", "XM1", "D", "gap1", "D", "XA.XM3", "XA.XM4", "D",
                   "gap1", "D", "XQ", "D"]},
        {"kind": "nmos", "gate": "bottom", "up": ["vss"],
         "items": ["D", "XM2", "XM1", "XM1", "XM2", "D"]},
        {"kind": "res", "up": ["ctrlg"],
         "items": [("XS1|XS2", {"segments": 6}), ("XF1+XF2", {"at": (4.0, 0.0)}), "XRB"]},
        {"kind": "pmos", "gate": "bottom", "up": ["vdd"],
         "items": ["D", "XL1", "XL2", "XL1", "D", "gap1", "D", "XK1", "XK2", "XK2", "XK1", "D"]},
        {"kind": "pmos", "gate": "top", "up": ["outp", "outn", "nload", "x", "XA.nsense", "ctrl"],
         "items": ["D", "XL2", "XL1", "XL2", "D", "gap1", "D", "XP0", "D", "gap1",
                   "D", "XA.XM5", "XA.XM6", "XA.XM6", "XA.XM5", "D"]},
    ],
    "channels": [
        None,
        (["ibias", "XA.tail", "tail", "r0"], ["nload"],
         ["tail", "r0", "x", "shield:vss", "a2", "a1", "b1", "b2", "shield:vss"]),
        (["q0", "shield:vss", "s1", "s2"], ["tie:vss"], ["s1", "s2", "shield:vss", "q0", "XA.tail"]),
        (["vcm", "XA.nsense", "ctrl", "sense", "x", "shield:vss", "outn", "inp", "inn", "outp", "shield:vss"],
         [], ["s1", "outn", "inp", "inn", "outp", "s2", "shield:vss"]),
        ([], ["tie:vss"], ["shield:vss", "outn", "sense", "outp", "shield:vss", "ctrl"]),
        ([], ["ctrlg"], ["shield:vss", "outn", "nload", "outp", "shield:vss"]),
        ([], ["tie:vdd"], []),
        (["shield:vdd", "outn", "nload", "outp", "shield:vdd", "x", "XA.nsense", "ctrl"], [], []),
    ],
    "trunks": ["vss", "vdd", "tail", "XA.tail", "sense", "XA.nsense", "ctrl", "x", "nload", "vcm", "shield:vss",
               "outn", "s1", "inp", "ibias", "inn", "s2", "outp", "shield:vss"],
    "twins": [("inp", "inn"), ("outp", "outn"), ("s1", "s2"), ("a1", "b1"), ("a2", "b2")],
}


def draw_gm_cell(layout, labels=False):
    return Transconductor(layout, "gm_cell", GM_CELL, labels).build()


def draw_gm_input(layout, labels=False):
    return Transconductor(layout, "gm_input", GM_INPUT, labels).build()
