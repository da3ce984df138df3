import subprocess
import sys
from pathlib import Path

import pytest

from geoladder import twins
from geoladder.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent


def known(case_dir):
    return (case_dir / "twins_core.spice").read_text()


def test_each_side_of_the_typed_in_core(case_dir):
    found = twins.figures(known(case_dir))
    expected = {"n1p": 110, "n1n": 109, "n2p": 204, "n2n": 194, "outp": 300, "outn": 324}
    for side, femtofarads in expected.items():
        assert found[f"twin_{side}_ff"] == pytest.approx(femtofarads, rel=1e-9)
    assert found["twin_n1_pct"] == pytest.approx(100 / 109, rel=1e-9)
    assert found["twin_n2_pct"] == pytest.approx(1000 / 194, rel=1e-9)
    assert found["twin_out_pct"] == pytest.approx(8.0, rel=1e-9)


@pytest.mark.parametrize("nload, worst", [("24f", 8.0), ("2f", 1000 / 194)])
def test_the_worst_node_in_either_order(case_dir, nload, worst):
    # node 2 has its p side larger, the output its n side; either may be the worst
    text = known(case_dir).replace("xt3_nload 24f", f"xt3_nload {nload}")
    assert twins.figures(text)["twin_mismatch_pct"] == pytest.approx(worst, rel=1e-9)


def test_the_cli_prints_the_figures(case_dir, capsys):
    assert twins.main([str(case_dir / "twins_core.spice")]) == 0
    assert "twin_mismatch_pct = 8\n" in capsys.readouterr().out


@pytest.mark.parametrize("name, words", [("twins_garbled.spice", "line 4"), ("nothing_here.spice", "cannot be read")])
def test_a_garbled_or_missing_netlist_fails(case_dir, name, words):
    result = subprocess.run([sys.executable, "-m", "geoladder.twins", str(case_dir / name)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


@pytest.mark.parametrize("text, words", [
    ("* no core\n", "no .subckt ladder_core"),
    (".subckt ladder_core n1p n1n\nX0 n1p n1n cap_cmim w=18u l=18u\n.ends\n", "no wiring capacitance on n1p"),
    (".subckt ladder_core n1p n1n\nC0 n1p vss -1f\n.ends\n", "negative"),
])
def test_a_core_without_wiring_fails(text, words):
    with pytest.raises(NetlistError, match=words):
        twins.figures(text)
