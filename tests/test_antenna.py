import importlib.util
from pathlib import Path

import pytest

from gds_cases import draw

CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("antenna", Path(__file__).resolve().parent.parent / "layout/antenna.py")
antenna = importlib.util.module_from_spec(spec)
spec.loader.exec_module(antenna)

METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
LIMITS = {"Ant_a": 200.0, "Ant_b": 200.0, "Ant_c": 20.0, "Ant_d": 20.0, "Ant_e": 20000.0, "Ant_f": 500.0}


def nmos(x, plate_um2=0.0, drain_tie=False):
    """An NMOS at x with a 0.2 um2 gate (1 um wide, 0.2 um long) and a Metal1 plate of the given area on its gate.

    The poly pad and its contact sit above the active area. With drain_tie the plate also reaches a
    contact on the drain, which gives the net a diode.
    """
    shapes = [(antenna.ACTIV, x, 0, x + 2, 1), (antenna.GATPOLY, x + 0.9, -0.5, x + 1.1, 1.5),
              (antenna.GATPOLY, x + 0.7, 1.5, x + 1.3, 2.1), (antenna.CONT, x + 0.92, 1.72, x + 1.08, 1.88)]
    if plate_um2:
        shapes.append((METAL1, x + 0.7, 1.5, x + 0.7 + plate_um2 / 2, 3.5))
    if drain_tie:
        shapes += [(antenna.CONT, x + 1.5, 0.42, x + 1.66, 0.58), (METAL1, x + 1.4, 0.3, x + 1.8, 1.6)]
    return shapes


def worst_of(tmp_path, shapes, name="case.gds"):
    return {result.rule: result for result in antenna.worst(antenna.measure(draw(tmp_path, shapes, name)), LIMITS)}


# Our measurement

def test_metal_ratio_of_known_answer(tmp_path):
    # 20 um2 of Metal1 (plus the 0.36 um2 pad's own Metal1 overlap counted in the plate) over 0.2 um2 of gate
    found = worst_of(tmp_path, nmos(0, 20.0))
    assert found["Ant.b"].ratio == pytest.approx(100.0, rel=1e-3)
    assert found["Ant.b"].margin == pytest.approx(100.0, rel=1e-3)
    assert found["Ant.e"].ratio is None
    assert not found["Ant.b"].violated


def test_poly_and_contact_ratios_of_known_answer(tmp_path):
    # poly: 0.2 x 2 finger plus the 0.6 x 0.6 pad, less the 0.2 um2 gate, is 0.56 um2; contact 0.0256 um2
    found = worst_of(tmp_path, nmos(0))
    assert found["Ant.a"].ratio == pytest.approx(2.8, rel=1e-3)
    assert found["Ant.c"].ratio == pytest.approx(0.128, rel=1e-3)


def test_drain_contact_makes_a_diode(tmp_path):
    found = worst_of(tmp_path, nmos(0, 50.0, drain_tie=True))
    assert found["Ant.b"].ratio is None
    assert found["Ant.e"].ratio > 200
    assert not found["Ant.e"].violated


def joined_on_metal2():
    """Two gates joined only on Metal2, the first with 50 um2 of Metal1 and the second with its pad."""
    return nmos(0, 50.0) + nmos(40) + [(METAL1, 40.7, 1.5, 41.3, 2.1), (VIA1, 1.0, 1.8, 1.19, 1.99),
                                       (VIA1, 41.0, 1.8, 41.19, 1.99), (METAL2, 0.9, 1.75, 41.3, 2.05)]


def test_ratio_is_taken_as_each_layer_is_made(tmp_path):
    # When Metal1 is etched the first gate carries 50 um2 alone (ratio 250). The finished net, two
    # gates with 50.4 um2 of Metal1 and 12.1 um2 of Metal2, would read only 156.
    gates = sorted(antenna.measure(draw(tmp_path, joined_on_metal2())), key=lambda gate: gate.box.left)
    assert gates[0].metal == pytest.approx(250 + 12.12 / 0.4, rel=1e-3)
    assert gates[1].metal == pytest.approx(0.36 / 0.2 + 12.12 / 0.4, rel=1e-3)
    found = {result.rule: result for result in antenna.worst(gates, LIMITS)}
    assert found["Ant.b"].violated


@pytest.mark.parametrize("plates", [(10.0, 30.0), (30.0, 10.0)])
def test_worst_of_two_in_either_order(tmp_path, plates):
    found = worst_of(tmp_path, nmos(0, plates[0]) + nmos(40, plates[1]))
    assert found["Ant.b"].ratio == pytest.approx(150.0, rel=1e-3)
    assert found["Ant.b"].gate.box.left == pytest.approx(0.9 if plates[0] > plates[1] else 40.9, abs=1e-3)


def test_ratio_at_the_limit_is_a_violation(tmp_path):
    found = worst_of(tmp_path, nmos(0, 40.0))
    assert found["Ant.b"].ratio == pytest.approx(200.0, rel=1e-3)
    assert found["Ant.b"].violated


def test_missing_layout_fails(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.measure(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream at all")
    with pytest.raises(antenna.AntennaError):
        antenna.measure(path)


def test_layout_without_gates_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no gate"):
        antenna.measure(draw(tmp_path, [(METAL1, 0, 0, 1, 1)]))


def test_kit_limits_are_read():
    found = antenna.limits()
    assert found["Ant_b"] == 200 and found["Ant_d"] == 20


# The kit's report

def test_clean_report_counts_zero():
    counts = antenna.read_report(CASES / "antenna_clean.lyrdb")
    assert len(counts) == 31 and sum(counts.values()) == 0


def test_report_items_are_counted():
    counts = antenna.read_report(CASES / "antenna_violations.lyrdb")
    assert counts["Ant.b_Metal1"] == 1 and counts["Ant.b_TopMetal2"] == 1
    assert sum(counts.values()) == 2


@pytest.mark.parametrize("name, match", [
    ("none.lyrdb", "no such report"),
    ("antenna_garbled.lyrdb", "not a readable report"),
    ("antenna_no_category.lyrdb", "no category Ant.f_TopVia2"),
    ("results_table.md", "not a readable report"),
])
def test_bad_reports_fail(name, match):
    with pytest.raises(antenna.AntennaError, match=match):
        antenna.read_report(CASES / name)


# The kit's deck against our measurement, on either side of the limit

@pytest.mark.parametrize("shapes, violations", [(nmos(0, 36.0), 0), (nmos(0, 44.0), 7), (joined_on_metal2(), 7)])
def test_kit_deck_agrees_with_our_measurement(tmp_path, shapes, violations):
    path = draw(tmp_path, shapes)
    counts = antenna.read_report(antenna.run_deck(path, tmp_path / "run"))
    assert counts["Ant.b_Metal1"] == (1 if violations else 0)
    assert sum(counts.values()) == violations
    found = {result.rule: result for result in antenna.worst(antenna.measure(path), antenna.limits())}
    assert found["Ant.b"].violated == bool(violations)


def test_command_exit_codes(tmp_path, capsys):
    assert antenna.main([str(draw(tmp_path, nmos(0, 20.0), "clean.gds")), "--folder", str(tmp_path / "a")]) == 0
    out = capsys.readouterr().out
    assert "antenna_deck_violations = 0" in out and "ant_b_margin = 100" in out
    assert antenna.main([str(draw(tmp_path, nmos(0, 50.0), "bad.gds")), "--folder", str(tmp_path / "b")]) == 1
    assert antenna.main([str(tmp_path / "none.gds"), "--folder", str(tmp_path / "c")]) == 2
