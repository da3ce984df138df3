"""Draws ladder_core: the seven transconductors in a row, a Metal3 channel above them, and the three
capacitor arrays above the channel. Run with `make layout`; writes build/gds/ladder_core.gds."""

import re
import sys
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from capacitors import cap_array  # noqa: E402
from transconductor import draw_gm_cell, draw_gm_input  # noqa: E402

ROOT = HERE.parent
OUTPUT = ROOT / "build/gds/ladder_core.gds"

# Channel
CHANNEL_GAP = 3.0
TRACK_WIDTH = 0.5
TRACK_PITCH = 2.0
TRACKS = ["vss", "inp", "inn", "vcm", "n1p", "n1n", "n2p", "n2n", "outp", "outn"]
CAP_GAP = 4.0
CAP_SPACE = 6.0
VSS_RISER_X = -6.0
IB_STUB = 2.0

LAYERS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal1_pin": (8, 2), "metal2_pin": (10, 2), "metal3_pin": (30, 2),
          "metal1_text": (8, 25), "metal2_text": (10, 25), "metal3_text": (30, 25)}

CELL_PORTS = ["inp", "inn", "outp", "outn", "ibias", "vcm"]
DRAW = {"gm_cell": draw_gm_cell, "gm_input": draw_gm_input}


def instances():
    """(name, subcircuit, {port: net}) of every instance in cells/ladder_core.spice, in netlist order."""
    text = (ROOT / "cells/ladder_core.spice").read_text()
    body = text.split(".subckt ladder_core", 1)[1].split(".ends", 1)[0]
    found = []
    for line in body.splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        *nets, subcircuit = fields[1:]
        if subcircuit in DRAW:
            ports = CELL_PORTS + ["vdd", "vss"]
        elif subcircuit.startswith("cap_"):
            ports = ["p", "n", "vss"]
        else:
            continue
        if len(nets) != len(ports):
            raise ValueError(f"{fields[0]}: {len(nets)} nets for the {len(ports)} ports of {subcircuit}")
        found.append((fields[0].lower(), subcircuit, dict(zip(ports, nets))))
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

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def via(self, bottom, top, x, y, columns=1):
        stack = self.layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top,
                                                                  "vn_columns": columns, "vn_rows": 2})
        self.place(stack, x, y)

    def label(self, metal, net, x1, y1, x2, y2):
        self.box(f"{metal}_pin", x1, y1, x2, y2)
        self.top.shapes(self.layers[f"{metal}_text"]).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))

    def master(self, subcircuit):
        if subcircuit not in self.masters:
            draw = DRAW.get(subcircuit) or (lambda layout: cap_array(layout, subcircuit))
            self.masters[subcircuit] = draw(self.layout)
        return self.masters[subcircuit]

    def build(self):
        parts = instances()
        cells = [part for part in parts if part[1] in DRAW]
        caps = [part for part in parts if part[1].startswith("cap_")]

        # transconductor row, abutted so the rails join
        x = 0.0
        pins = []
        for name, subcircuit, nets in cells:
            cell, strips = self.master(subcircuit)
            self.place(cell, x, 0)
            pins += [(nets[port], x + strips[port]) for port in CELL_PORTS]
            x += cell.dbbox().width()
        row_width, height = x, cells[0] and self.master(cells[0][1])[0].dbbox().height()

        # channel tracks above the vdd rail
        track_y = {net: height + CHANNEL_GAP + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
        channel_top = track_y[TRACKS[-1]] + TRACK_PITCH
        reach = {net: [] for net in TRACKS}

        # capacitor arrays above the channel, each over the cells of its node
        x = 0.0
        for name, subcircuit, nets in caps:
            cell, strips = self.master(subcircuit)
            bottom = channel_top + CAP_GAP
            self.place(cell, x, bottom)
            for port, (strip_x, _) in strips.items():
                net = nets[port]
                reach[net].append(x + strip_x)
                self.box("metal4", x + strip_x - TRACK_WIDTH / 2, track_y[net], x + strip_x + TRACK_WIDTH / 2,
                         bottom)
                self.via("Metal3", "Metal4", x + strip_x, track_y[net])
            x += cell.dbbox().width() + CAP_SPACE

        # cell pins up to their tracks; bias inputs stop short and become ports
        for net, pin_x in pins:
            if net in track_y:
                reach[net].append(pin_x)
                self.box("metal2", pin_x - TRACK_WIDTH / 2, height, pin_x + TRACK_WIDTH / 2, track_y[net])
                self.via("Metal2", "Metal3", pin_x, track_y[net])
            else:
                self.box("metal2", pin_x - TRACK_WIDTH / 2, height, pin_x + TRACK_WIDTH / 2, height + IB_STUB)
                self.label("metal2", net, pin_x - TRACK_WIDTH / 2, height + IB_STUB - 1,
                           pin_x + TRACK_WIDTH / 2, height + IB_STUB)

        # vss riser from the row's vss rail to the channel's vss track, left of the row
        reach["vss"].append(VSS_RISER_X)
        self.box("metal1", VSS_RISER_X - 1.5, 0, 0, 3)
        self.via("Metal1", "Metal3", VSS_RISER_X, 1.5, columns=2)
        self.box("metal3", VSS_RISER_X - TRACK_WIDTH / 2, 1.5, VSS_RISER_X + TRACK_WIDTH / 2, track_y["vss"])

        # tracks span their pins; the core's inputs run to the left end as ports
        for net, points in reach.items():
            if net in ("inp", "inn"):
                points.append(VSS_RISER_X + 3)
            if not points:
                continue
            y = track_y[net]
            self.box("metal3", min(points) - 0.5, y - TRACK_WIDTH / 2, max(points) + 0.5, y + TRACK_WIDTH / 2)

        # ports
        for net in ("inp", "inn", "outp", "outn", "vcm"):
            left = min(reach[net]) - 0.5
            self.label("metal3", net, left, track_y[net] - TRACK_WIDTH / 2, left + 1, track_y[net] + TRACK_WIDTH / 2)
        self.label("metal1", "vss", 1, 0.5, 3, 2.5)
        self.label("metal1", "vdd", 1, height - 2.5, 3, height - 0.5)
        return self.layout


def main():
    layout = Core().build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"ladder_core: {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__" or re.search(r"klayout", sys.argv[0] if sys.argv else ""):
    main()
