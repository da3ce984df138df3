"""Draws ladder_core: two rows of transconductors and capacitor arrays facing one Metal3 channel.
Run with `make layout`; writes build/gds/ladder_core.gds."""

import re
import sys
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

from capacitors import cap_array  # noqa: E402
from geoladder import netlist  # noqa: E402
from transconductor import draw_gm_cell, draw_gm_input  # noqa: E402

OUTPUT = ROOT / "build/gds/ladder_core.gds"

# Floor plan, left to right; the upper row is turned over so that its pins face the channel
LOWER_ROW = ["xgin", "xt1", "xg12", "xg21", "xg23"]
UPPER_ROW = ["xc1", "xc2", "xg32", "xt3", "xc3"]
ARRAY_SHAPES = {"cap_c1": (6, 8), "cap_c2": (5, 8)}
ITEM_GAP = 2.0

# Channel, bottom up. Each node's two tracks lie side by side between vss shields, so both see
# the same neighbours, and a pin or strip that crosses one of them crosses the other as well.
TRACKS = ["vcm", "vss", "inp", "inn", "vss", "n1p", "n1n", "vss", "n2p", "n2n", "vss", "outp", "outn", "vss"]
TWINS = [("inp", "inn"), ("n1p", "n1n"), ("n2p", "n2n"), ("outp", "outn")]
CHANNEL_GAP = 2.5
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.5
IB_STUB = 2.0
PORT_START = 1.0

# Rails: the vss riser on the left joins the lower row's vss rail to the shields and the arrays,
# and the strap on the right joins both rows' vss rails
VSS_RISER_X = -1.5
STRAP_WIDTH = 1.5

LAYERS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal1_pin": (8, 2), "metal2_pin": (10, 2), "metal3_pin": (30, 2),
          "metal1_text": (8, 25), "metal2_text": (10, 25), "metal3_text": (30, 25)}

CELL_PORTS = ["inp", "inn", "outp", "outn", "ibias", "vcm"]
DRAW = {"gm_cell": draw_gm_cell, "gm_input": draw_gm_input}


def instances():
    """(name, subcircuit, {port: net}) of every instance in cells/ladder_core.spice, in netlist order."""
    path = ROOT / "cells/ladder_core.spice"
    core = netlist.subcircuit(netlist.read(path), "ladder_core", str(path))
    found = []
    for number, line in core.elements:
        if line[0].lower() != "x":
            continue
        nets, subcircuit, _ = netlist.instance(number, line)
        if subcircuit in DRAW:
            ports = CELL_PORTS + ["vdd", "vss"]
        elif subcircuit.startswith("cap_"):
            ports = ["p", "n", "vss"]
        else:
            continue
        name = line.split()[0].lower()
        if len(nets) != len(ports):
            raise ValueError(f"{name}: {len(nets)} nets for the {len(ports)} ports of {subcircuit}")
        found.append((name, subcircuit, dict(zip(ports, nets))))
    return found


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("ladder_core")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.masters = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, cell, x, y, turned=False):
        trans = pya.DTrans(pya.DTrans.M0 if turned else pya.DTrans.R0, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via(self, bottom, top, x, y, columns=1):
        stack = self.layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top,
                                                                  "vn_columns": columns, "vn_rows": 2})
        self.place(stack, x, y)

    def label(self, metal, net, x1, y1, x2, y2):
        self.box(f"{metal}_pin", x1, y1, x2, y2)
        self.top.shapes(self.layers[f"{metal}_text"]).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))

    def master(self, subcircuit):
        if subcircuit not in self.masters:
            if subcircuit in DRAW:
                self.masters[subcircuit] = DRAW[subcircuit](self.layout)
            else:
                self.masters[subcircuit] = cap_array(self.layout, subcircuit, shape=ARRAY_SHAPES[subcircuit])
        return self.masters[subcircuit]

    def build(self):
        parts = {name: (subcircuit, nets) for name, subcircuit, nets in instances()}
        if sorted(parts) != sorted(LOWER_ROW + UPPER_ROW):
            raise ValueError(f"the floor plan places {sorted(LOWER_ROW + UPPER_ROW)}, the netlist holds {sorted(parts)}")
        height = max(self.master(parts[name][0])[0].dbbox().height() for name in LOWER_ROW)

        # lower row, abutted so the rails join; pins face up
        x = 0.0
        pins = []
        for name in LOWER_ROW:
            subcircuit, nets = parts[name]
            if subcircuit not in DRAW:
                raise ValueError(f"{name}: the lower row holds transconductors only")
            cell, strips = self.master(subcircuit)
            self.place(cell, x, 0)
            pins += [(nets[port], x + strips[port], "up") for port in CELL_PORTS]
            x += cell.dbbox().width()
        lower_right = x

        # channel
        track_y = [height + CHANNEL_GAP + TRACK_WIDTH / 2 + index * TRACK_PITCH for index in range(len(TRACKS))]
        levels = {}
        for net, y in zip(TRACKS, track_y):
            levels.setdefault(net, []).append(y)
        bottom = track_y[-1] + TRACK_WIDTH / 2 + CHANNEL_GAP
        top = bottom + height

        # upper row, turned over; cells abut and arrays keep a gap
        x = 0.0
        strips_down = []
        upper_cells = []
        previous = None
        for name in UPPER_ROW:
            subcircuit, nets = parts[name]
            cell, strips = self.master(subcircuit)
            if previous is not None and not (previous in DRAW and subcircuit in DRAW):
                x += ITEM_GAP
            if subcircuit in DRAW:
                self.place(cell, x, top, turned=True)
                pins += [(nets[port], x + strips[port], "down") for port in CELL_PORTS]
                upper_cells.append((x, x + cell.dbbox().width()))
            else:
                if cell.dbbox().height() > height:
                    raise ValueError(f"{name}: {subcircuit} is taller than the row")
                self.place(cell, x, bottom)
                strips_down += [(nets[port], x + strip_x) for port, (strip_x, _) in strips.items()]
            x += cell.dbbox().width()
            previous = subcircuit
        upper_right = x

        # cell pins to their tracks; bias inputs stop short and become ports
        reach = {net: [] for net in TRACKS}
        for net, pin_x, side in pins:
            edge = height if side == "up" else bottom
            if net in levels:
                y = self.nearest(levels[net], edge)
                reach[net].append(pin_x)
                self.box("metal2", pin_x - TRACK_WIDTH / 2, edge, pin_x + TRACK_WIDTH / 2, y)
                self.via("Metal2", "Metal3", pin_x, y)
            else:
                step = IB_STUB if side == "up" else -IB_STUB
                self.box("metal2", pin_x - TRACK_WIDTH / 2, edge, pin_x + TRACK_WIDTH / 2, edge + step)
                self.label("metal2", net, pin_x - TRACK_WIDTH / 2, edge + step / 2, pin_x + TRACK_WIDTH / 2, edge + step)

        # array strips down to their tracks; vss lands on the top shield
        for net, strip_x in strips_down:
            y = self.nearest(levels[net], bottom)
            reach[net].append(strip_x)
            self.box("metal4", strip_x - TRACK_WIDTH / 2, y, strip_x + TRACK_WIDTH / 2, bottom)
            self.via("Metal3", "Metal4", strip_x, y)

        # vss riser from the lower row's vss rail up to the channel's shields, left of the rows
        self.box("metal1", VSS_RISER_X - 1.5, 0, 0, 3)
        self.via("Metal1", "Metal3", VSS_RISER_X, 1.5, columns=2)
        self.box("metal3", VSS_RISER_X - TRACK_WIDTH / 2, 1.5, VSS_RISER_X + TRACK_WIDTH / 2, levels["vss"][-1])

        # tracks span their pins, each node's pair the same length; shields run the whole channel
        for first, second in TWINS:
            both = reach[first] + reach[second]
            reach[first], reach[second] = list(both), list(both)
        for net in ("inp", "inn"):
            reach[net].append(PORT_START)
        right = max(max(points) for net, points in reach.items() if points and net != "vss") + 1.0
        for net, y in zip(TRACKS, track_y):
            if net == "vss":
                left, end = VSS_RISER_X - TRACK_WIDTH / 2, right
            else:
                if not reach[net]:
                    raise ValueError(f"channel track {net} meets no pin")
                left, end = min(reach[net]) - 0.5, max(reach[net]) + 0.5
            self.box("metal3", left, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
            if net in ("inp", "inn", "outp", "outn", "vcm"):
                self.label("metal3", net, left, y - TRACK_WIDTH / 2, left + 1, y + TRACK_WIDTH / 2)

        # upper row's vdd rail to the lower row's at both ends of its cells, across the channel
        first_left, last_right = upper_cells[0][0], upper_cells[-1][1]
        for x1, x2 in ((first_left - STRAP_WIDTH, first_left), (last_right, last_right + STRAP_WIDTH)):
            self.box("metal1", x1, height - 3, x2, bottom + 3)

        # upper row's vss rail along the top to a strap down the right side to the lower row's
        strap_x = max(lower_right, upper_right) + 0.5 + STRAP_WIDTH / 2
        self.box("metal1", last_right, top - 3, strap_x + STRAP_WIDTH / 2, top)
        self.box("metal1", lower_right, 0, strap_x + STRAP_WIDTH / 2, 3)
        self.box("metal2", strap_x - STRAP_WIDTH / 2, 0, strap_x + STRAP_WIDTH / 2, top)
        for y in (1.5, top - 1.5):
            self.via("Metal1", "Metal2", strap_x, y, columns=2)

        # supply ports on the lower row's rails
        self.label("metal1", "vss", 1, 0.5, 3, 2.5)
        self.label("metal1", "vdd", 1, height - 2.5, 3, height - 0.5)
        return self.layout

    @staticmethod
    def nearest(levels, edge):
        return min(levels, key=lambda y: abs(y - edge))


def main():
    layout = Core().build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"ladder_core: {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__" or re.search(r"klayout", sys.argv[0] if sys.argv else ""):
    main()
