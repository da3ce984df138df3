"""Antenna rules of SG13G2 on a GDS: the kit's antenna deck, and our own worst ratio of each rule."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rules  # noqa: E402

# GDS layers
ACTIV, GATPOLY, CONT, NSD_BLOCK, PSD = (1, 0), (5, 0), (6, 0), (7, 21), (14, 0)
TEXT_PURPOSE = 25

# Metals and vias in the order they are made, as the kit's deck connects them
STACK = [
    ("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)), ("Metal3", (30, 0)),
    ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)), ("Metal5", (67, 0)), ("TopVia1", (125, 0)),
    ("TopMetal1", (126, 0)), ("TopVia2", (133, 0)), ("TopMetal2", (134, 0)),
]
METALS = [name for name, _ in STACK if "Metal" in name]
VIAS = [name for name, _ in STACK if "Via" in name]

# The deck counts a net as protected when its diffusion exceeds this area (um2).
DIODE_AREA_UM2 = 0.16

# (rule, what is summed, whether the net has a diode, the kit's JSON key)
RULES = [
    ("Ant.a", "poly", None, "Ant_a"),
    ("Ant.c", "contact", None, "Ant_c"),
    ("Ant.b", "metal", False, "Ant_b"),
    ("Ant.d", "via", False, "Ant_d"),
    ("Ant.e", "metal", True, "Ant_e"),
    ("Ant.f", "via", True, "Ant_f"),
]

# Every category that the kit's antenna deck writes, violations or not
CATEGORIES = (["Ant.a", "Ant.c"] + [f"Ant.{rule}_{name}" for name in METALS for rule in "be"]
              + [f"Ant.{rule}_{name}" for name in VIAS for rule in "df"] + ["Ant.g", "Ant.h", "Ant.i"])

DECK_MINUTES = 10


class AntennaError(RuntimeError):
    pass


def kit_drc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set, so the kit's antenna deck can't be found")
    folder = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
    if not (folder / "run_drc.py").is_file():
        raise AntennaError(f"{folder / 'run_drc.py'}: no such file")
    return folder


def limits(drc=None):
    """The antenna ratios of the kit's rule files, merged as its deck merges them (the default file wins)."""
    drc = Path(drc) if drc else kit_drc()
    files = [drc / "../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json", drc / "rule_decks/sg13g2_tech_default.json"]
    merged = {}
    for path in files:
        if not path.is_file():
            continue
        try:
            merged.update(json.loads(path.read_text())["drc_rules"])
        except (ValueError, KeyError) as error:
            raise AntennaError(f"{path}: no readable drc_rules ({error})") from None
    found = {}
    for _, _, _, key in RULES:
        if key not in merged:
            raise AntennaError(f"the kit's rule files under {drc} give no {key}")
        found[key] = float(merged[key])
    return found


# Our own measurement

@dataclass
class Gate:
    box: db.DBox
    poly: float = 0.0
    contact: float = 0.0
    metal: float = 0.0
    via: float = 0.0
    diode: bool = False
    net: str = ""

    @property
    def where(self):
        centre = self.box.center()
        return f"({centre.x:.2f}, {centre.y:.2f}) um" + (f" on net {self.net}" if self.net else "")


def _read(path):
    try:
        return rules.read(path)
    except rules.LayoutError as error:
        raise AntennaError(str(error)) from None


def measure(path):
    """Every gate of the layout with its ratios, summed over the steps of fabrication as the kit's deck sums them.

    Each metal or via adds its area on the gate's net, over the net's gate area, with the net as it stands
    once that layer is made (the layers above not yet connected). A net has a diode when its diffusion,
    with every layer connected, exceeds 0.16 um2.
    """
    layout, top = _read(path)
    top.flatten(-1, True)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(gds, name):
        index = layout.find_layer(*gds)
        return netlist.make_layer(layout.layer(*gds) if index is None else index, name)

    activ, gatpoly, contact, nsd_block, psd = (layer(gds, name) for gds, name in
                                               ((ACTIV, "activ"), (GATPOLY, "gatpoly"), (CONT, "cont"),
                                                (NSD_BLOCK, "nsd_block"), (PSD, "psd")))
    gate = gatpoly & activ
    if gate.is_empty():
        raise AntennaError(f"{path}: no gate (GatPoly over Activ), so there is nothing to check")
    poly_on_field = gatpoly - activ
    diffusion = (activ - gatpoly - (psd + nsd_block)) + ((activ - gatpoly) & psd)
    for region, name in ((gate, "gate"), (poly_on_field, "poly_on_field"), (diffusion, "diffusion")):
        netlist.register(region, name)

    # Gate, poly and contacts first. Each layer must be declared conductive in itself as well.
    for region in (gate, poly_on_field, contact, diffusion):
        netlist.connect(region)
    for first, second in ((poly_on_field, gate), (gate, contact), (poly_on_field, contact), (diffusion, contact)):
        netlist.connect(first, second)
    netlist.extract_netlist()
    gates = {}
    for shape in netlist.evaluate_nets(gate, {"p": poly_on_field, "c": contact},
                                       "put('poly', area(p) / area); put('contact', area(c) / area)").each():
        key = shape.bbox()
        if key in gates:
            raise AntennaError(f"{path}: two gates share the box {key.to_dtype(layout.dbu)}, so they can't be told apart")
        properties = shape.properties()
        gates[key] = Gate(key.to_dtype(layout.dbu), properties["poly"], properties["contact"])

    # Then each metal and via in turn
    below = contact
    for name, gds in STACK:
        current = layer(gds, name)
        netlist.connect(current)
        netlist.connect(below, current)
        netlist.extract_netlist()
        kind = "metal" if "Metal" in name else "via"
        for shape in netlist.evaluate_nets(gate, {"x": current}, "put('ratio', area(x) / area)").each():
            record = gates.get(shape.bbox())
            if record is None:
                raise AntennaError(f"{path}: a gate at {shape.bbox().to_dtype(layout.dbu)} appeared after "
                                   f"{name} was connected")
            setattr(record, kind, getattr(record, kind) + shape.properties()["ratio"])
        below = current

    # Pin texts name the nets, once every layer is in.
    for name, gds in STACK:
        index = layout.find_layer(gds[0], TEXT_PURPOSE)
        if index is not None:
            netlist.connect(netlist.layer_by_name(name), netlist.make_text_layer(index, f"{name}_text"))
    netlist.reset_extracted()
    netlist.extract_netlist()
    for shape in netlist.evaluate_nets(gate, {"d": diffusion}, "put('diode', area(d)); put('net', net.name)").each():
        record = gates[shape.bbox()]
        record.diode = shape.properties()["diode"] > DIODE_AREA_UM2
        record.net = shape.properties()["net"] or ""
    return list(gates.values())


@dataclass(frozen=True)
class Worst:
    rule: str
    limit: float
    gates: int
    ratio: float = None
    gate: Gate = None

    @property
    def margin(self):
        return None if self.ratio is None else self.limit - self.ratio

    @property
    def violated(self):
        # The deck flags a ratio equal to its limit as well.
        return self.ratio is not None and self.ratio >= self.limit


def worst(gates, ratios):
    """The largest ratio of each rule over the gates it applies to, given the kit's ratios by JSON key."""
    found = []
    for rule, kind, diode, key in RULES:
        applies = [gate for gate in gates if diode is None or gate.diode == diode]
        if not applies:
            found.append(Worst(rule, ratios[key], 0))
            continue
        largest = max(applies, key=lambda gate: getattr(gate, kind))
        found.append(Worst(rule, ratios[key], len(applies), getattr(largest, kind), largest))
    return found


# The kit's deck

def top_cell(path):
    layout, top = _read(path)
    return top.name


def run_deck(path, folder, drc=None, minutes=DECK_MINUTES):
    """Run the kit's antenna deck alone on one thread; the path of its report."""
    drc = Path(drc) if drc else kit_drc()
    path, folder = Path(path).resolve(), Path(folder).resolve()
    top = top_cell(path)

    # An earlier report would otherwise stand in for a run that wrote none.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [sys.executable, str(drc / "run_drc.py"), f"--path={path}", "--antenna_only", "--mp=1",
               "--density_thr=1", f"--run_dir={folder}", f"--topcell={top}"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"the kit's antenna deck ran past {minutes} minutes on {path}") from None
    (folder / "run_drc.out").write_text(done.stdout + done.stderr)
    report = folder / f"{path.stem}_{top}_antenna.lyrdb"
    if not report.is_file():
        raise AntennaError(f"the kit's antenna deck wrote no {report.name} (exit code {done.returncode}); "
                           f"see {folder / 'run_drc.out'}")
    return report


def read_report(path):
    """{category: violations} of a KLayout report database, with every category of the antenna deck present."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no such report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: not a readable report ({error})") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise AntennaError(f"{path}: not a KLayout report database with categories and items")
    counts = {category.findtext("name"): 0 for category in root.find("categories").findall("category")}
    missing = [name for name in CATEGORIES if name not in counts]
    if missing:
        raise AntennaError(f"{path}: the report has no category {', '.join(missing)}")
    for item in root.find("items").findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in counts:
            raise AntennaError(f"{path}: an item of unknown category {name!r}")
        counts[name] += 1
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="The kit's antenna deck and our own worst ratio of each rule on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--folder", default="build/antenna", help="run folder of the kit's deck, emptied first")
    args = parser.parse_args(argv)
    try:
        counts = read_report(run_deck(args.gds, args.folder))
        found = worst(measure(args.gds), limits())
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 2

    deck = sum(counts.values())
    for name, count in counts.items():
        if count:
            print(f"kit's deck: {name}: {count} violations")
    print(f"antenna_deck_violations = {deck}")
    print(f"antenna_deck_rules = {len(counts)}")
    for result in found:
        label = result.rule.replace(".", "_").lower()
        if result.ratio is None:
            print(f"{result.rule}: no gate it applies to")
            print(f"{label}_worst_ratio = none")
            print(f"{label}_margin = none")
            continue
        print(f"{result.rule}: worst ratio {result.ratio:.4g} against {result.limit:g} over {result.gates} gates, "
              f"at the gate centred at {result.gate.where}")
        print(f"{label}_worst_ratio = {result.ratio:.4g}")
        print(f"{label}_margin = {result.margin:.4g}")
    presence = ["Ant.g", "Ant.h", "Ant.i"]
    print(f"{', '.join(presence)} (diode size and wells): no ratio, so no margin is computed; the deck counts "
          f"{sum(counts[name] for name in presence)} violations")
    ours = [result for result in found if result.violated]
    for result in ours:
        print(f"our measurement: {result.rule} ratio {result.ratio:.4g} reaches {result.limit:g}")
    return 1 if deck or ours else 0


if __name__ == "__main__":
    sys.exit(main())
