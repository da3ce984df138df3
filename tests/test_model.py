import math
import re
from pathlib import Path

import numpy as np
import pytest

from geoladder import model
from geoladder.measure import MeasurementError
from geoladder.model import NetlistError

ROOT = Path(__file__).resolve().parent.parent
F = 1e-15

# Typed-in MIM values for tests/cases/model_core.spice
MIM = {(10e-6, 10e-6): 150 * F, (10e-6, 20e-6): 300 * F, (16e-6, 16e-6): 384 * F}


def core(case_dir, name="model_core.spice"):
    return (case_dir / name).read_text()


# Netlist reading

@pytest.mark.parametrize("word, value", [
    ("2f", 2e-15), ("1.5e-15", 1.5e-15), ("18u", 18e-6), ("1.5meg", 1.5e6), ("2M", 2e-3), ("4.7pF", 4.7e-12),
])
def test_spice_number_reads_suffixes(word, value):
    assert model.spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["", "f2", "abc", "1e400"])
def test_spice_number_rejects_garbage(word):
    with pytest.raises(NetlistError):
        model.spice_number(word)


def test_capacitance_matrix_of_the_typed_in_core(case_dir):
    matrix = model.capacitance_matrix(model.capacitors(core(case_dir)), MIM)
    expected = np.array([
        # n1p    n1n    n2p    n2n   outp   outn
        [153.5, -152.0, 0.0, 0.0, 0.0, 0.0],
        [-152.0, 152.5, 0.0, 0.0, 0.0, 0.0],
        [0.0, 0.0, 303.0, 0.0, -3.0, 0.0],
        [0.0, 0.0, 0.0, 4.0, 0.0, 0.0],
        [0.0, 0.0, -3.0, 0.0, 153.0, -150.0],
        [0.0, 0.0, 0.0, 0.0, -150.0, 150.0],
    ]) * F
    np.testing.assert_allclose(matrix, expected, rtol=1e-12, atol=1e-21)


def test_a_cells_own_mim_is_left_out_but_counts_once_moved_to_the_arrays(case_dir):
    text = core(case_dir)
    before = model.capacitance_matrix(model.capacitors(text), MIM)
    moved = text.replace("X2 outp xt3_sense cap_cmim", "X2 outp vss cap_cmim")
    after = model.capacitance_matrix(model.capacitors(moved), MIM)
    assert after[4, 4] - before[4, 4] == pytest.approx(384 * F, rel=1e-12)


def test_only_simulated_sizes_are_asked_for(case_dir):
    elements = model.capacitors(core(case_dir))
    asked = {value for kind, a, b, value in elements
             if kind == "mim" and all(net in model.LADDER_NODES or net in model.GROUNDS for net in (a, b))}
    assert asked == {(10e-6, 10e-6), (10e-6, 20e-6)}
    with pytest.raises(NetlistError, match="no simulated value"):
        model.capacitance_matrix(elements, {(10e-6, 10e-6): 150 * F})


def test_subcircuits_are_flattened_with_instance_paths(case_dir):
    elements = model.capacitors(core(case_dir, "model_hierarchy.spice"))
    assert sorted(elements) == sorted([
        ("mim", "n1p", "n1n", (10e-6, 10e-6)),
        ("mim", "n1p", "vss", (10e-6, 10e-6)),
        ("mim", "n1p", "xt1.sense", (16e-6, 16e-6)),
    ])


def test_a_garbled_capacitor_line_fails(case_dir):
    with pytest.raises(NetlistError, match="line 4"):
        model.capacitors(core(case_dir, "model_garbled.spice"))


@pytest.mark.parametrize("text, words", [
    ("* nothing here\n", "no .subckt ladder_core"),
    (".subckt ladder_core a b\nC1 a b 1p\n", "has no .ends"),
    (".subckt ladder_core n1p vss\nX1 n1p vss cap_cmim w=10u\n.ends\n", "needs two nets, w and l"),
    (".subckt ladder_core n1p vss\nX1 n1p vss cap_rfcmim w=10u l=10u\n.ends\n", "cap_rfcmim"),
    (".subckt ladder_core n1p vss\nC1 n1p vss one\n.ends\n", "not a SPICE number"),
    ("+ C1 a b 1p\n", "continuation"),
])
def test_broken_netlists_fail(text, words):
    with pytest.raises(NetlistError, match=re.escape(words)):
        model.capacitors(text)


def test_a_node_without_capacitance_fails(case_dir):
    text = core(case_dir).replace("Cw4 n2n\n+ vdd 4f\n", "")
    with pytest.raises(NetlistError, match="n2n"):
        model.capacitance_matrix(model.capacitors(text), MIM)


def test_a_missing_include_fails(tmp_path):
    conditions = type("Conditions", (), {"netlist": f'.include "{tmp_path / "gone.spice"}"\n'})()
    with pytest.raises(NetlistError, match="gone.spice"):
        model.netlist_text(conditions)


# Fits

@pytest.mark.parametrize("g3", [-2e-4, 3e-5])
def test_cubic_coefficient_of_a_known_polynomial(g3):
    volts = np.arange(-0.2, 0.2001, 0.01)
    amperes = 5e-7 + 1e-4 * volts + 1e-6 * volts ** 2 + g3 * volts ** 3
    assert model.cubic_coefficient(volts, amperes) == pytest.approx(g3, rel=1e-6)


def test_cubic_coefficient_of_a_compressing_pair_is_negative():
    volts = np.linspace(-0.2, 0.2, 41)
    amperes = 1e-5 * np.tanh(volts / 0.5)
    # tanh(x) = x - x^3 / 3 + 2 x^5 / 15, so g3 lies near -1e-5 / 3 / 0.5^3
    assert model.cubic_coefficient(volts, amperes) == pytest.approx(-1e-5 / 3 / 0.125, rel=0.1)


@pytest.mark.parametrize("volts, amperes", [
    ([0.0, 0.1, 0.2], [0.0, 1.0, 2.0]),
    ([0.0, 0.1, 0.2, 0.3, 0.4, 0.5], [0.0, 1.0, 2.0, float("nan"), 4.0, 5.0]),
    ([0.0, 0.1, 0.2, 0.3, 0.4, 0.5], [0.0, 1.0]),
])
def test_cubic_coefficient_rejects_bad_sweeps(volts, amperes):
    with pytest.raises(MeasurementError):
        model.cubic_coefficient(volts, amperes)


def test_noise_fit_recovers_white_and_flicker():
    freq = np.geomspace(10, 1e6, 51)
    density = 2.5e-24 + 2.0e-20 / freq
    white, flicker = model.noise_fit(freq, density)
    assert white == pytest.approx(2.5e-24, rel=1e-6)
    assert flicker == pytest.approx(2.0e-20, rel=1e-6)


def test_noise_fit_of_a_white_floor_has_no_flicker():
    freq = np.geomspace(10, 1e6, 51)
    white, flicker = model.noise_fit(freq, np.full_like(freq, 4e-24))
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(0, abs=1e-30)


@pytest.mark.parametrize("freq, density", [
    (np.geomspace(10, 1e6, 51), 1e-24 * (1 + (np.geomspace(10, 1e6, 51) / 1e5) ** 2)),
    (np.geomspace(10, 1e6, 51), -np.ones(51)),
    (np.geomspace(10, 1e6, 3), np.ones(3)),
    (np.geomspace(10, 1e6, 51)[::-1], np.ones(51)),
    (np.geomspace(10, 1e6, 51), np.ones(50)),
])
def test_noise_fit_rejects_bad_spectra(freq, density):
    with pytest.raises(MeasurementError):
        model.noise_fit(freq, density)


# Worst over codes

def test_worst_error_picks_the_largest_in_either_direction():
    transistors = {0: 0.70e6, 16: 1.00e6, 31: 1.30e6}
    low_at_zero = {0: 0.68e6, 16: 1.01e6, 31: 1.30e6}
    high_at_thirty_one = {0: 0.70e6, 16: 0.99e6, 31: 1.34e6}
    error, code = model.worst_error(low_at_zero, transistors)
    assert (error, code) == (pytest.approx(100 * 0.02 / 0.70), 0)
    error, code = model.worst_error(high_at_thirty_one, transistors)
    assert (error, code) == (pytest.approx(100 * 0.04 / 1.30), 31)


def test_worst_error_does_not_depend_on_order():
    transistors = {31: 1.30e6, 0: 0.70e6}
    models = {0: 0.71e6, 31: 1.27e6}
    assert model.worst_error(models, transistors) == model.worst_error(dict(reversed(models.items())), transistors)
    assert model.worst_error(models, transistors)[1] == 31


@pytest.mark.parametrize("models, transistors", [
    ({0: 1e6, 16: 1e6}, {0: 1e6}),
    ({}, {}),
    ({0: 1e6}, {0: 0.0}),
    ({0: float("nan")}, {0: 1e6}),
    ({0: -1e6}, {0: 1e6}),
])
def test_worst_error_rejects_missing_or_garbled_cutoffs(models, transistors):
    with pytest.raises(MeasurementError):
        model.worst_error(models, transistors)


# Model ladder

def test_model_ladder_has_the_core_topology():
    instances = {}
    for line in (ROOT / "cells/ladder_core.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[-1].startswith("gm_"):
            instances[words[0][1:].lower()] = (words[1:5], words[-1])
    parameters = model.CellParameters(gm=1e-4, g3=0, tau=0, gout=1e-6, cin=0, cout=0, white=0, flicker=0)
    characterised = model.Characterisation(16, 0.6, parameters, parameters)
    capacitances = np.eye(len(model.LADDER_NODES)) * 1e-12
    deck = model.ladder_deck(Path("/model.osdi"), characterised, capacitances, "op")
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("N"):
            found[words[0][1:].lower()] = (words[1:5], words[-1].removesuffix("_model"))
    assert found == instances
    assert len(found) == 7


def test_model_card_holds_every_parameter():
    parameters = model.CellParameters(gm=7e-5, g3=-2e-4, tau=1.7e-9, gout=3e-7, cin=2e-13, cout=4e-13,
                                      white=2.5e-24, flicker=2e-20)
    card = model.CellParameters.card(parameters, "gm_cell_model")
    values = dict(word.split("=") for word in card.split()[3:])
    assert set(values) == set(model.CellParameters.__dataclass_fields__)
    assert float(values["g3"]) == pytest.approx(-2e-4)
    assert float(values["tau"]) == pytest.approx(1.7e-9)
    va = (ROOT / "model/transconductor.va").read_text()
    for name in values:
        assert re.search(rf"parameter real {name}\b", va)
    assert not math.isnan(float(values["white"]))
