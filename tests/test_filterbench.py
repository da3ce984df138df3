import re

import numpy as np
import pytest

from geoladder import benches, filterbench, spice
from geoladder.measure import MeasurementError
from geoladder.trim import bits

TARGET = 1.0e6


def law(code):
    """Cutoff of a part whose best code for 1.0 MHz is 19."""
    return 0.70e6 * 1.019 ** code


class FakeNgspice:
    """Stands in for spice.run: reads the trim pins, sweeps and wrdata lines of a deck and writes analytic
    responses, so that each file holds the cutoff of the code that was set when it was written."""

    def __init__(self, cases, cutoff=law, skip=(), transient=None):
        self.cases, self.cutoff, self.skip, self.transient = cases, cutoff, set(skip), transient
        self.runs, self.decks = [], []

    def __call__(self, text, folder, name="run"):
        self.runs.append(name)
        self.decks.append(text)
        code = int(re.search(r"(?m)^\.param code=(\d+)$", text)[1])
        pins = bits(code)
        sweep = None
        for line in text.splitlines():
            if match := re.fullmatch(r"alter vtrim(\d) dc = (\$&supply|0)", line):
                pins[int(match[1])] = int(match[2] != "0")
            elif match := re.fullmatch(r"ac dec 40 (\S+) (\S+)", line):
                sweep = self.cases.sweep(float(match[1]), float(match[2]), 40)
            elif match := re.fullmatch(r"tran \S+ (\S+) .*", line):
                sweep = float(match[1])
            elif match := re.fullmatch(r"wrdata (\S+) (\S+)", line):
                code = sum(bit << index for index, bit in enumerate(pins))
                if code in self.skip:
                    continue
                if match[2] == "vout":
                    times = self.cases.uneven_times(sweep, 100, seed=code)
                    self.cases.wrdata(folder / match[1], times, self.transient(times))
                else:
                    self.cases.wrdata(folder / match[1], sweep, self.cases.gain_db(sweep, self.cutoff(code)))
        return ""


@pytest.fixture
def conditions(tmp_path):
    return filterbench.Conditions(".temp 85\n.param vdd=1.08\n", "", tmp_path)


@pytest.fixture
def ngspice(cases, monkeypatch):
    fake = FakeNgspice(cases)
    monkeypatch.setattr(spice, "run", fake)
    return fake


# Trim search in batched runs

def test_trim_reads_each_code_from_its_own_file(conditions, ngspice):
    record = benches.trim(conditions)
    assert record.code == 19
    assert ngspice.runs == ["trim_codes0_16_31", "trim_codes19_18_20"]
    for code, cutoff in record.measured:
        assert cutoff == pytest.approx(law(code), rel=2e-3)


def test_trim_runs_at_27_c_and_1v2(conditions, ngspice):
    benches.trim(conditions)
    for deck in ngspice.decks:
        assert ".temp 27\n" in deck and ".param vdd=1.2\n" in deck


def test_swapped_codes_are_read_in_their_order(conditions, ngspice):
    first, second = filterbench.ac_responses(conditions, [22, 5], "pair", 10e3, 3e6)
    assert benches.measure.cutoff_hz(*first) == pytest.approx(law(22), rel=2e-3)
    assert benches.measure.cutoff_hz(*second) == pytest.approx(law(5), rel=2e-3)


def test_each_code_sets_every_pin_and_has_its_own_analysis(conditions, ngspice):
    filterbench.ac_responses(conditions, [5, 26], "pair", 10e3, 3e6)
    deck = ngspice.decks[0]
    control = deck[deck.index(".control"):]
    blocks = control.split("destroy all")
    assert len(blocks) == 3
    for code, block in zip((5, 26), blocks):
        pins = re.findall(r"(?m)^alter vtrim(\d) dc = (\S+)$", block)
        assert pins == [(str(index), "$&supply" if bit else "0") for index, bit in enumerate(bits(code))]
        assert block.count("\nac dec 40 10000 3e+06\n") == 1
        assert f"wrdata pair_code{code}.txt gain_db" in block
    assert ".option klu noopiter" in deck
    assert "save v(outp) v(outn)" in control


def test_missing_response_fails_naming_its_file(conditions, cases, monkeypatch):
    monkeypatch.setattr(spice, "run", FakeNgspice(cases, skip={16}))
    with pytest.raises(MeasurementError, match=r"trim_code16\.txt: no such file"):
        benches.trim(conditions)


def test_stale_response_is_not_read(conditions, cases, monkeypatch):
    freq = cases.sweep(10e3, 3e6, 40)
    cases.wrdata(conditions.folder / "trim_code16.txt", freq, cases.gain_db(freq, law(16)))
    monkeypatch.setattr(spice, "run", FakeNgspice(cases, skip={16}))
    with pytest.raises(MeasurementError, match=r"trim_code16\.txt: no such file"):
        benches.trim(conditions)


@pytest.mark.parametrize("codes", [[], [3, 3], [32], [True], [4.0]])
def test_bad_code_lists_are_refused(conditions, ngspice, codes):
    with pytest.raises(ValueError):
        filterbench.ac_responses(conditions, codes, "bad")
    assert ngspice.runs == []


# THD window

def test_thd_drops_the_settling_period(conditions, cases, monkeypatch):
    period = 1 / benches.THD_FREQUENCY

    def settling(times):
        early = cases.tone(times, {2: -20.0, 3: -20.0})
        return np.where(times < 0.8 * period, early, cases.tone(times, {3: -46.0}))

    fake = FakeNgspice(cases, transient=settling)
    monkeypatch.setattr(spice, "run", fake)
    figures = benches.thd_figures(conditions)
    assert figures["code"] == 19
    assert figures["thd_dbc"] == pytest.approx(-46.0, abs=0.3)
    assert fake.runs[-1] == "thd"
    assert f"tran 1.25e-08 {benches.THD_PERIODS * period:g} 0 2.5e-08" in fake.decks[-1]


def test_thd_keeps_fewer_periods_than_it_runs():
    assert 1 <= benches.THD_KEPT <= benches.THD_PERIODS - 1
