"""Twin balance of the extracted ladder core, from the netlist a bench simulated.

A node's p and n sides must carry the same wiring capacitance to the rest of the core, or a
common-mode or supply disturbance turns into a differential signal. We sum the C elements on each
side, leave out those between the two sides, and give the difference in % of the smaller sum.
"""

import argparse
import sys

from . import netlist
from .measure import print_figures
from .netlist import NetlistError

NODES = (("n1", "n1p", "n1n"), ("n2", "n2p", "n2n"), ("out", "outp", "outn"))


def wiring(text, top="ladder_core"):
    """{net: farads} of the C elements on each net of `top`, and {(a, b): farads} between pairs of nets."""
    core = netlist.subcircuit(netlist.subcircuits(text), top)
    totals, pairs = {}, {}
    for number, line in core.elements:
        if line[0].lower() != "c":
            continue
        found = netlist.element(number, line)
        if len(found.nodes) != 3:
            raise NetlistError(f"line {number}: {line!r} is not a capacitor")
        first, second, value = found.nodes
        try:
            farads = netlist.spice_number(value)
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from None
        if farads < 0:
            raise NetlistError(f"line {number}: negative capacitance {value}")
        for one, other in ((first, second), (second, first)):
            totals[one] = totals.get(one, 0.0) + farads
            pairs[(one, other)] = pairs.get((one, other), 0.0) + farads
    return totals, pairs


def balance(text, top="ladder_core"):
    """{node: (p farads, n farads, mismatch in %)} for every ladder node."""
    totals, pairs = wiring(text, top)
    found = {}
    for node, p, n in NODES:
        sides = []
        for one, other in ((p, n), (n, p)):
            farads = totals.get(one, 0.0) - pairs.get((one, other), 0.0)
            if farads <= 0:
                raise NetlistError(f"{top} has no wiring capacitance on {one} apart from {other}")
            sides.append(farads)
        found[node] = (sides[0], sides[1], abs(sides[0] - sides[1]) / min(sides) * 100)
    return found


def figures(text, top="ladder_core"):
    nodes = balance(text, top)
    result = {"twin_mismatch_pct": max(pct for _, _, pct in nodes.values())}
    for node, (p_farads, n_farads, pct) in nodes.items():
        result[f"twin_{node}_pct"] = pct
        result[f"twin_{node}p_ff"] = p_farads * 1e15
        result[f"twin_{node}n_ff"] = n_farads * 1e15
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m geoladder.twins",
                                     description="Each ladder node's p-to-n wiring capacitance mismatch.")
    parser.add_argument("netlist", help="the netlist the bench simulated, with the extracted ladder_core")
    args = parser.parse_args(argv)
    try:
        found = figures(netlist.read_text(args.netlist))
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(found)


if __name__ == "__main__":
    sys.exit(main())
