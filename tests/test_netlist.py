import pytest

from geoladder import netlist
from geoladder.netlist import NetlistError

CELL = """* a cell
.subckt pair inp inn outp vss params: w=1u
XM1 d1 inp s1 vss sg13_lv_nmos w=16u
+ l=4u ng=8  $ input device
XA sense vcm ctrl ibias vdd vss cmfb_amp
; a comment line
.ends pair
"""


def test_lines_are_joined_and_names_keep_their_case():
    cells = netlist.subcircuits(CELL)
    assert list(cells) == ["pair"]
    assert cells["pair"].ports == ["inp", "inn", "outp", "vss"]
    (number, line), _ = cells["pair"].elements
    assert number == 3
    device = netlist.element(number, line)
    assert device.name == "XM1"
    assert device.nodes == ["d1", "inp", "s1", "vss", "sg13_lv_nmos"]
    assert device.parameters == {"w": "16u", "l": "4u", "ng": "8"}


def test_an_instance_names_its_subcircuit():
    _, (number, line) = netlist.subcircuits(CELL)["pair"].elements
    assert netlist.instance(number, line) == (["sense", "vcm", "ctrl", "ibias", "vdd", "vss"], "cmfb_amp", {})


@pytest.mark.parametrize("word, um", [("16u", 16.0), ("0.55u", 0.55), ("2.4m", 2400.0), ("5e-7", 0.5)])
def test_sizes_in_micrometres(word, um):
    assert netlist.micrometres(word) == um


@pytest.mark.parametrize("text, words", [
    (".ends\n", "outside a .subckt"),
    (".subckt a x\n.subckt b y\n.ends\n", "inside"),
    (".subckt a x\nR1 x y 1k w=\n.ends\n", "not a parameter"),
])
def test_broken_netlists_fail(text, words):
    with pytest.raises(NetlistError, match=words):
        cells = netlist.subcircuits(text)
        for number, line in cells["a"].elements:
            netlist.element(number, line)


def test_a_missing_file_or_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot be read"):
        netlist.read(tmp_path / "gone.spice")
    (tmp_path / "one.spice").write_text(CELL)
    with pytest.raises(NetlistError, match="no .subckt gm_cell"):
        netlist.subcircuit(netlist.read(tmp_path / "one.spice"), "gm_cell", "one.spice")
