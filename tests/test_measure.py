import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from geoladder import measure
from geoladder.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


def ac_file(case_dir, name):
    freq, (gain_db, _) = measure.read_wrdata(case_dir / name, 2)
    return freq, gain_db


def analytic_cutoff(cases, first_hz, droop_pole_hz=None):
    level = cases.gain_db(first_hz, 1.0e6, droop_pole_hz) - 3.0
    return brentq(lambda f: cases.gain_db(f, 1.0e6, droop_pole_hz) - level, 0.3e6, 3e6, xtol=1e-3)


def analytic_ripple(cases, first_hz, cutoff_hz, droop_pole_hz=None):
    dense = np.geomspace(first_hz, cutoff_hz / measure.RIPPLE_EDGE_RATIO, 200001)
    gain = cases.gain_db(dense, 1.0e6, droop_pole_hz)
    return gain.max() - gain.min()


# Reading

def test_read_wrdata_returns_scale_and_values(case_dir):
    freq, (gain_db, phase) = measure.read_wrdata(case_dir / "cheby_1mhz.txt", 2)
    assert freq.shape == gain_db.shape == phase.shape == (251,)
    assert freq[0] == pytest.approx(1e3)
    assert freq[-1] == pytest.approx(100e6)
    assert gain_db[0] == pytest.approx(20 * np.log10(0.5), abs=1e-3)


def test_read_wrdata_counts_vectors_from_the_first_row(case_dir):
    assert len(measure.read_wrdata(case_dir / "cheby_1mhz.txt", None)[1]) == 2
    assert len(measure.read_wrdata(case_dir / "tone.txt", None)[1]) == 1


def test_read_wrdata_reads_ngspice_rows(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.00000000e+03 -1.71449205e-04  1.00000000e+03 -6.28310263e-03 \n"
                    " 1.58489319e+03 -4.30648080e-04  1.58489319e+03 -9.95784847e-03 \n")
    freq, (gain_db, phase) = measure.read_wrdata(path, 2)
    assert list(freq) == [1.0e3, 1.58489319e3]
    assert gain_db[1] == -4.30648080e-04
    assert phase[0] == -6.28310263e-03


@pytest.mark.parametrize("name, words", [
    ("empty.txt", "no data rows"),
    ("truncated.txt", "truncated last row"),
    ("text_field.txt", "'-6.0x' is not a number"),
    ("wrong_columns.txt", "has 3 columns, expected 4"),
    ("not_increasing.txt", "not strictly increasing"),
    ("nan.txt", "NaN or infinity"),
])
def test_garbled_files_fail_naming_the_file(case_dir, name, words):
    path = case_dir / name
    with pytest.raises(MeasurementError) as error:
        measure.read_wrdata(path, 2)
    assert str(path) in str(error.value)
    assert words in str(error.value)


def test_missing_file_fails_naming_it(tmp_path):
    path = tmp_path / "missing.txt"
    with pytest.raises(MeasurementError, match="no such file") as error:
        measure.read_wrdata(path, 1)
    assert str(path) in str(error.value)


def test_zero_byte_file_fails(tmp_path):
    path = tmp_path / "zero.txt"
    path.write_text("")
    with pytest.raises(MeasurementError, match="no data rows") as error:
        measure.read_wrdata(path, 1)
    assert str(path) in str(error.value)


def test_short_last_row_is_truncated(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" 1.0e+03 -6.0e+00  1.0e+03 -1.0e+00 \n 2.0e+03 -6.1e+00 \n")
    with pytest.raises(MeasurementError, match="truncated last row"):
        measure.read_wrdata(path, 2)


def test_row_cut_inside_its_last_number_is_truncated(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text(" 1.00000000e+03 -6.02061479e+00 \n 2.00000000e+03 -6.0206")
    with pytest.raises(MeasurementError, match="truncated last row .*no line end"):
        measure.read_wrdata(path, 1)


@pytest.mark.parametrize("field, words", [("inf", "NaN or infinity"), ("-Infinity", "NaN or infinity"),
                                          ("1e999", "too large"), ("1_0", "not a number"), ("0x10", "not a number")])
def test_bad_numbers_fail(tmp_path, field, words):
    path = tmp_path / "bad.txt"
    path.write_text(f" 1.0e+03 -6.0e+00 \n 2.0e+03 {field} \n")
    with pytest.raises(MeasurementError, match=words):
        measure.read_wrdata(path, 1)


def test_vector_count_must_match(case_dir):
    with pytest.raises(MeasurementError, match="expected 2"):
        measure.read_wrdata(case_dir / "cheby_1mhz.txt", 1)


def test_scales_of_different_plots_fail(tmp_path):
    path = tmp_path / "plots.txt"
    path.write_text(" 1.0e+03 -6.0e+00  1.0e+03 -1.0e+00 \n 2.0e+03 -6.1e+00  2.5e+03 -1.1e+00 \n")
    with pytest.raises(MeasurementError, match="different plots"):
        measure.read_wrdata(path, 2)


def test_measurement_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)


# Known responses

@pytest.mark.parametrize("name, cutoff", [("cheby_1mhz.txt", 1.0e6), ("cheby_800khz.txt", 0.8e6)])
def test_cutoff_of_chebyshev_files(case_dir, name, cutoff):
    freq, gain_db = ac_file(case_dir, name)
    assert measure.cutoff_hz(freq, gain_db) == pytest.approx(cutoff, rel=2e-3)


@pytest.mark.parametrize("cutoff", [1.0e6, 0.8e6])
def test_ripple_attenuation_and_gain_of_chebyshev_files(cases, case_dir, cutoff):
    freq, gain_db = ac_file(case_dir, "cheby_1mhz.txt" if cutoff == 1.0e6 else "cheby_800khz.txt")
    measured = measure.cutoff_hz(freq, gain_db)
    assert measure.ripple_db(freq, gain_db, measured) == pytest.approx(0.5, abs=0.05)

    expected = cases.gain_db(1e3, cutoff) - cases.gain_db(3e6, cutoff)
    assert measure.attenuation_db(freq, gain_db) == pytest.approx(expected, abs=0.1)
    assert measure.dc_gain_db(freq, gain_db) == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_attenuation_of_the_ideal_filter_is_35_db(case_dir):
    freq, gain_db = ac_file(case_dir, "cheby_1mhz.txt")
    assert measure.attenuation_db(freq, gain_db, 3e6) == pytest.approx(35.0, abs=0.1)


@pytest.mark.parametrize("cutoff, start, points", [(1.25e6, 1.3e3, 40), (0.7e6, 1.7e3, 40), (1.0e6, 3.1e3, 100)])
def test_cutoff_between_grid_points(cases, cutoff, start, points):
    freq = cases.sweep(start, 50e6, points)
    gain_db = cases.gain_db(freq, cutoff)
    assert measure.cutoff_hz(freq, gain_db) == pytest.approx(cutoff, rel=2e-3)


def test_droop_moves_cutoff_and_ripple(cases, case_dir):
    freq, gain_db = ac_file(case_dir, "cheby_droop.txt")
    expected_cutoff = analytic_cutoff(cases, freq[0], droop_pole_hz=4e6)
    expected_ripple = analytic_ripple(cases, freq[0], expected_cutoff, droop_pole_hz=4e6)
    assert expected_ripple > 0.58

    cutoff = measure.cutoff_hz(freq, gain_db)
    assert cutoff == pytest.approx(expected_cutoff, rel=2e-3)
    assert measure.ripple_db(freq, gain_db, cutoff) == pytest.approx(expected_ripple, abs=0.05)


def test_ac_figures_match_the_parts(case_dir):
    freq, gain_db = ac_file(case_dir, "cheby_800khz.txt")
    figures = measure.ac_figures(freq, gain_db)
    assert figures["f3db_mhz"] == pytest.approx(0.8, rel=2e-3)
    assert figures["attenuation_3mhz_db"] == pytest.approx(measure.attenuation_db(freq, gain_db))
    assert figures["ripple_db"] == pytest.approx(0.5, abs=0.05)
    assert figures["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_passband_dip_below_the_level_is_passed_over(cases):
    freq = cases.sweep(1e3, 30e6)
    gain_db = cases.gain_db(freq, 1.0e6) - 4.0 * np.exp(-((np.log10(freq) - 5.0) / 0.05) ** 2)
    assert measure.cutoff_hz(freq, gain_db) == pytest.approx(1.0e6, rel=2e-3)


# Refused sweeps

def test_sweep_starting_in_the_stopband_fails(case_dir):
    freq, gain_db = ac_file(case_dir, "stopband_start.txt")
    for function in (measure.cutoff_hz, measure.dc_gain_db, measure.attenuation_db):
        with pytest.raises(MeasurementError, match="passband reference"):
            function(freq, gain_db)


def test_first_point_above_10_khz_fails(cases):
    freq = cases.sweep(20e3, 30e6)
    with pytest.raises(MeasurementError, match="above 10000 Hz"):
        measure.cutoff_hz(freq, cases.gain_db(freq, 1.0e6))


def test_coarse_sweep_fails(cases):
    freq = cases.sweep(1e3, 30e6, 20)
    with pytest.raises(MeasurementError, match="wider than 1/40 decade"):
        measure.cutoff_hz(freq, cases.gain_db(freq, 1.0e6))


def test_cutoff_within_a_decade_of_the_first_point_fails(cases):
    freq = cases.sweep(10e3, 30e6)
    with pytest.raises(MeasurementError, match="less than a decade"):
        measure.cutoff_hz(freq, cases.gain_db(freq, 60e3))


def test_sweep_without_a_crossing_fails(cases):
    freq = cases.sweep(1e3, 800e3)
    with pytest.raises(MeasurementError, match="never falls 3 dB"):
        measure.cutoff_hz(freq, cases.gain_db(freq, 1.0e6))


def test_attenuation_outside_the_sweep_fails(cases):
    freq = cases.sweep(1e3, 2e6)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.attenuation_db(freq, cases.gain_db(freq, 1.0e6), 3e6)


def test_ripple_edge_outside_the_sweep_fails(cases):
    freq = cases.sweep(1e3, 2e6)
    gain_db = cases.gain_db(freq, 1.0e6)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.ripple_db(freq, gain_db, 3e6)


@pytest.mark.parametrize("freq, gain_db", [([1e3, 1e3], [0.0, 0.0]), ([1e3], [0.0]), ([1e3, 2e3], [0.0, np.nan]),
                                           ([0.0, 1e3], [0.0, 0.0]), ([1e3, 2e3], [0.0])])
def test_bad_arrays_fail(freq, gain_db):
    with pytest.raises(MeasurementError):
        measure.cutoff_hz(freq, gain_db)


# Distortion

def expected_thd(*levels):
    return 10 * np.log10(sum(10 ** (level / 10) for level in levels))


def test_thd_of_the_tone_file(cases, case_dir):
    time, (signal,) = measure.read_wrdata(case_dir / "tone.txt", 1)
    assert np.ptp(np.diff(time)) > 0.5 * np.mean(np.diff(time))
    thd = measure.thd_dbc(time, signal, cases.F0, periods=5)
    assert thd == pytest.approx(expected_thd(cases.SECOND_DBC, cases.THIRD_DBC), abs=0.3)


def test_thd_on_an_uneven_grid_with_offset(cases):
    time = cases.uneven_times(8.3 / cases.F0, 100, seed=7)
    signal = cases.tone(time, {2: -60.0, 3: -46.0}, offset=0.05)
    thd = measure.thd_dbc(time, signal, cases.F0, periods=6)
    assert thd == pytest.approx(expected_thd(-60.0, -46.0), abs=0.3)


@pytest.mark.parametrize("order", [3, 5, 7, 9])
def test_thd_does_not_depend_on_the_order(cases, order):
    time = cases.uneven_times(6.0 / cases.F0, 100, seed=3)
    signal = cases.tone(time, {2: -60.0, order: -46.0})
    assert measure.thd_dbc(time, signal, cases.F0) == pytest.approx(expected_thd(-60.0, -46.0), abs=0.3)


def test_harmonics_above_the_highest_are_left_out(cases):
    time = cases.uneven_times(6.0 / cases.F0, 100, seed=4)
    assert measure.thd_dbc(time, cases.tone(time, {3: -46.0, 10: -30.0}), cases.F0) == pytest.approx(-46.0, abs=0.3)
    signal = cases.tone(time, {3: -46.0, 7: -30.0})
    assert measure.thd_dbc(time, signal, cases.F0, harmonics=5) == pytest.approx(-46.0, abs=0.3)
    assert measure.thd_dbc(time, signal, cases.F0, harmonics=7) == pytest.approx(expected_thd(-46.0, -30.0), abs=0.3)


def test_thd_uses_the_last_periods(cases):
    time = cases.uneven_times(9.0 / cases.F0, 100, seed=5)
    settled = cases.tone(time, {3: -46.0})
    early = cases.tone(time, {2: -20.0, 3: -20.0})
    signal = np.where(time < 3.5 / cases.F0, early, settled)
    assert measure.thd_dbc(time, signal, cases.F0, periods=5) == pytest.approx(-46.0, abs=0.3)


def test_short_record_fails(cases, case_dir):
    time, (signal,) = measure.read_wrdata(case_dir / "tone_short.txt", 1)
    with pytest.raises(MeasurementError, match="3.5 periods .* fewer than the 5 needed"):
        measure.thd_dbc(time, signal, cases.F0, periods=5)
    assert measure.thd_dbc(time, signal, cases.F0, periods=3) == pytest.approx(expected_thd(-60.0, -46.0), abs=0.3)


@pytest.mark.parametrize("harmonics", [{2: 20.0}, {}])
def test_missing_fundamental_fails(cases, harmonics):
    time = cases.uneven_times(6.0 / cases.F0, 100, seed=6)
    signal = cases.tone(time, harmonics, amplitude=0.1 if harmonics else 0.0)
    with pytest.raises(MeasurementError, match="no fundamental"):
        measure.thd_dbc(time, signal, cases.F0)


def test_wrong_fundamental_fails(cases):
    time = cases.uneven_times(8.0 / cases.F0, 100, seed=8)
    with pytest.raises(MeasurementError, match="no fundamental"):
        measure.thd_dbc(time, cases.tone(time, {3: -46.0}), 0.75 * cases.F0)


@pytest.mark.parametrize("keyword", [{"periods": 0}, {"periods": 2.5}, {"harmonics": 1}, {"harmonics": 64}])
def test_bad_thd_settings_fail(cases, keyword):
    time = cases.uneven_times(6.0 / cases.F0, 100, seed=9)
    with pytest.raises(MeasurementError):
        measure.thd_dbc(time, cases.tone(time, {3: -46.0}), cases.F0, **keyword)


# Command line

def run(*args):
    return subprocess.run([sys.executable, "-m", "geoladder.measure", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def printed(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_command_ac(case_dir):
    done = run("ac", case_dir / "cheby_1mhz.txt")
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert list(figures) == ["f3db_mhz", "dc_gain_db", "ripple_db", "attenuation_3mhz_db"]
    assert figures["f3db_mhz"] == pytest.approx(1.0, rel=2e-3)
    assert figures["attenuation_3mhz_db"] == pytest.approx(35.0, abs=0.1)


def test_command_thd(cases, case_dir):
    done = run("thd", case_dir / "tone.txt", "--f0", "200e3")
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["thd_dbc"] == pytest.approx(expected_thd(-60.0, -46.0), abs=0.3)


@pytest.mark.parametrize("args", [("ac", "truncated.txt"), ("ac", "stopband_start.txt"), ("ac", "missing.txt"),
                                  ("thd", "tone_short.txt", "--f0", "200e3"), ("thd", "text_field.txt", "--f0", "2e5")])
def test_command_fails_on_bad_input(case_dir, args):
    done = run(args[0], case_dir / args[1], *args[2:])
    assert done.returncode != 0
    assert done.stdout == ""
    assert str(case_dir / args[1]) in done.stderr


def test_command_thd_needs_f0(case_dir):
    assert run("thd", case_dir / "tone.txt").returncode != 0


# Case files

def test_case_files_are_current(cases, case_dir, tmp_path):
    cases.main(["--folder", str(tmp_path)])
    written = sorted(path.name for path in tmp_path.glob("*.txt"))
    assert written == sorted(path.name for path in case_dir.glob("*.txt"))
    for name in written:
        text = (case_dir / name).read_text()
        assert text == (tmp_path / name).read_text(), name
        assert text.startswith("# generated by tests/cases/make_cases.py")
        assert len(text) < 50_000 and text.count("\n") < 400
