import math
from pathlib import Path

import numpy as np
import pytest

from geoladder.records import readings, report, runs, settings
from geoladder.measure import MeasurementError
from geoladder.records.runs import Result, Task
from geoladder.records.settings import Limit
from geoladder.trim import CODES

BAND = 10 ** (np.arange(61) / 20) * 1e3


def write_columns(path, scale, *vectors):
    rows = []
    for index, point in enumerate(scale):
        rows.append("".join(f" {point:.10e} {vector[index]:.10e}" for vector in vectors) + "\n")
    Path(path).write_text("".join(rows))


def noise_log(input_total, output_total):
    return (f"Circuit: channel_filter\nnoise2.inoise_total = {input_total:.10e}\n"
            f"noise2.onoise_total = {output_total:.10e}\n")


# Noise totals from the log

def test_noise_totals_reads_both():
    assert readings.noise_totals(noise_log(1.1e-4, 4.6e-5)) == (pytest.approx(1.1e-4), pytest.approx(4.6e-5))


@pytest.mark.parametrize("log, words", [
    ("noise2.inoise_total = 1e-4\n", "0 values of onoise_total"),
    ("noise2.inoise_total = 1e-4\nnoise2.inoise_total = 2e-4\nnoise2.onoise_total = 1e-5\n", "2 values of inoise_total"),
    ("noise2.inoise_total = 1e-4x\nnoise2.onoise_total = 1e-5\n", "not a number"),
    ("noise2.inoise_total = nan\nnoise2.onoise_total = 1e-5\n", "not a number"),
    ("noise2.inoise_total = 0\nnoise2.onoise_total = 1e-5\n", "not a positive"),
    ("", "0 values of inoise_total"),
])
def test_noise_totals_rejects_missing_or_garbled(log, words):
    with pytest.raises(MeasurementError, match=words):
        readings.noise_totals(log)


# Noise integrals

def test_band_rms_of_white_noise():
    density = np.full(BAND.size, 10e-9)
    assert readings.band_rms(BAND, density) == pytest.approx(10e-9 * math.sqrt(1e6 - 1e3), rel=1e-9)


def test_band_rms_of_flicker_noise_is_exact():
    density = 300e-9 * np.sqrt(1e3 / BAND)
    expected = 300e-9 * math.sqrt(1e3 * math.log(1e3))
    assert readings.band_rms(BAND, density) == pytest.approx(expected, rel=1e-9)
    assert readings.band_rms(BAND[::5], density[::5]) == pytest.approx(expected, rel=1e-9)


def test_band_rms_rejects_bad_input():
    with pytest.raises(MeasurementError, match="positive"):
        readings.band_rms(BAND, np.zeros(BAND.size))
    with pytest.raises(MeasurementError):
        readings.band_rms(BAND, np.ones(BAND.size - 1))
    with pytest.raises(MeasurementError, match="strictly increasing"):
        readings.band_rms(BAND[::-1], np.ones(BAND.size))


def test_ngspice_input_total_equals_the_integral_at_constant_gain():
    output = 300e-9 * np.sqrt(1e3 / BAND) + 20e-9
    assert readings.ngspice_input_total(BAND, output / 0.5, output) == pytest.approx(
        readings.band_rms(BAND, output / 0.5), rel=1e-9)


def test_ngspice_input_total_refers_the_step_start_through_the_far_gain():
    # White output of 1 V/rtHz over 1 to 2 kHz while the gain halves: ngspice's step runs at 2 V/rtHz
    # throughout, the input density itself rises from 1 to 2 V/rtHz as f^1.
    freq = np.array([1e3, 2e3])
    output = np.ones(2)
    gain = np.array([1.0, 0.5])
    assert readings.ngspice_input_total(freq, output / gain, output) == pytest.approx(2 * math.sqrt(1e3))
    assert readings.band_rms(freq, output / gain) == pytest.approx(math.sqrt(1e3 * 7 / 3))


def test_density_at_interpolates_in_log_log():
    density = 300e-9 * np.sqrt(1e3 / BAND)
    assert readings.density_at(BAND, density, 3.7e4) == pytest.approx(300e-9 * math.sqrt(1e3 / 3.7e4), rel=1e-9)
    with pytest.raises(MeasurementError, match="outside the noise sweep"):
        readings.density_at(BAND, density, 2e6)
    with pytest.raises(MeasurementError, match="positive"):
        readings.density_at(BAND, -density, 1e4)


def write_noise(folder, gain=0.4):
    output = 300e-9 * np.sqrt(1e3 / BAND) + 40e-9
    output = output / (1 + (BAND / 0.8e6) ** 6)
    inputs = output / (gain / (1 + (BAND / 0.8e6) ** 6))
    write_columns(folder / "noise_density.txt", BAND, inputs, output)
    return inputs, output


def test_noise_reading_known_answer(tmp_path):
    inputs, output = write_noise(tmp_path)
    log = noise_log(readings.ngspice_input_total(BAND, inputs, output), readings.band_rms(BAND, output))
    reading = readings.noise_reading(tmp_path, "noise", log)
    assert reading["input_uvrms"] == pytest.approx(readings.ngspice_input_total(BAND, inputs, output) * 1e6, rel=1e-6)
    assert reading["input_density_uvrms"] == pytest.approx(readings.band_rms(BAND, inputs) * 1e6, rel=1e-6)
    assert reading["input_density_uvrms"] < reading["input_uvrms"]
    assert reading["output_uvrms"] == pytest.approx(readings.band_rms(BAND, output) * 1e6, rel=1e-6)
    assert reading["input_spots_nv"][0] == pytest.approx(340 / 0.4, rel=1e-3)
    assert reading["output_spots_nv"][0] == pytest.approx(340, rel=1e-3)


def test_noise_reading_catches_a_misread_density(tmp_path):
    inputs, output = write_noise(tmp_path)
    total = readings.band_rms(BAND, output)
    with pytest.raises(MeasurementError, match="output densities integrate"):
        readings.noise_reading(tmp_path, "noise", noise_log(readings.ngspice_input_total(BAND, inputs, output),
                                                           2 * total))
    write_columns(tmp_path / "noise_density.txt", BAND, output, inputs)
    with pytest.raises(MeasurementError, match="integrate"):
        readings.noise_reading(tmp_path, "noise", noise_log(readings.ngspice_input_total(BAND, inputs, output), total))


def test_noise_reading_rejects_a_missing_file_or_another_band(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        readings.noise_reading(tmp_path, "noise", noise_log(1e-4, 1e-5))
    write_columns(tmp_path / "noise_density.txt", BAND[:-1], np.ones(60), np.ones(60))
    with pytest.raises(MeasurementError, match="not over the band"):
        readings.noise_reading(tmp_path, "noise", noise_log(1e-4, 1e-5))


# Cutoff sweeps

def cutoff_law(code):
    return 0.72e6 * (1.27 / 0.72) ** (code / 31)


def write_sweep(folder, cases, law=cutoff_law):
    freq = cases.sweep(10e3, 3e6, 40)
    for code in range(32):
        write_columns(folder / f"dac{code}.txt", freq, cases.gain_db(freq, law(code)))


def test_sweep_reading_known_cutoffs(tmp_path, cases):
    write_sweep(tmp_path, cases)
    reading = readings.sweep_reading(tmp_path)
    assert reading["cutoffs_hz"] == pytest.approx([cutoff_law(code) for code in range(32)], rel=2e-3)
    assert reading["ripples_db"] == pytest.approx([0.5] * 32, abs=0.04)


def test_sweep_reading_rejects_a_missing_or_garbled_code(tmp_path, cases):
    write_sweep(tmp_path, cases)
    (tmp_path / "dac17.txt").unlink()
    with pytest.raises(MeasurementError, match="dac17.txt: no such file"):
        readings.sweep_reading(tmp_path)
    freq = cases.sweep(10e3, 3e6, 40)
    write_columns(tmp_path / "dac17.txt", freq, np.full(freq.size, -6.0))
    with pytest.raises(MeasurementError, match="dac17.txt: the gain never falls"):
        readings.sweep_reading(tmp_path)


def test_nearest_code_from_either_side():
    low = [cutoff_law(code) for code in range(32)]
    code = readings.nearest_code(low)
    assert code == int(np.argmin(np.abs(np.array(low) - 1e6)))
    below = [0.5e6 + 0.01e6 * code for code in range(32)]
    below[20] = 0.995e6
    below[21:] = [1.02e6 + 0.01e6 * step for step in range(11)]
    assert readings.nearest_code(below) == 20
    above = list(below)
    above[20], above[21] = 0.97e6, 1.004e6
    assert readings.nearest_code(above) == 21


def test_nearest_code_takes_the_lower_code_on_a_tie_and_rejects_short_sweeps():
    cutoffs = [0.5e6 + 0.04e6 * code for code in range(32)]
    cutoffs[12], cutoffs[13] = 0.99e6, 1.01e6
    assert readings.nearest_code(cutoffs) == 12
    with pytest.raises(MeasurementError, match="32 positive cutoffs"):
        readings.nearest_code(cutoffs[:31])
    with pytest.raises(MeasurementError, match="32 positive cutoffs"):
        readings.nearest_code(cutoffs[:31] + [math.nan])


def test_held_codes_reads_each_corner_at_the_trim_conditions():
    law = {"cutoffs_hz": [cutoff_law(code) for code in range(32)], "ripples_db": [0.5] * 32}
    shifted = {"cutoffs_hz": [cutoff_law(code) * 1.1 for code in range(32)], "ripples_db": [0.5] * 32}
    sweeps = {("typical", 27, 1.2): law, ("fast_hot", 27, 1.2): shifted, ("fast_hot", 85, 1.08): law}
    codes = readings.held_codes(sweeps)
    assert codes["typical"] == readings.nearest_code(law["cutoffs_hz"])
    assert codes["fast_hot"] == readings.nearest_code(shifted["cutoffs_hz"]) < codes["typical"]
    with pytest.raises(MeasurementError, match="slow_cold has no sweep at 27 C"):
        readings.held_codes({**sweeps, ("slow_cold", 85, 1.08): law})


# Mismatch statistics

HELD = Limit("held_error_pct", "held", "%", greatest=10, magnitude=True)
RIPPLE = Limit("ripple_db", "ripple", "dB", greatest=1)
ATTENUATION = Limit("attenuation_3mhz_db", "attenuation", "dB", least=26)


def samples_of(figure, values):
    return {seed: {figure: value} for seed, value in enumerate(values, start=1)}


def test_statistics_known_answer():
    found = readings.statistics(samples_of("ripple_db", [0.5, 0.6, 0.7, 1.2]), RIPPLE)
    assert found["mean"] == pytest.approx(0.75)
    assert found["sigma"] == pytest.approx(np.std([0.5, 0.6, 0.7, 1.2], ddof=1))
    assert (found["worst"], found["worst_seed"], found["met"]) == (1.2, 4, 3)


@pytest.mark.parametrize("limit, values, worst", [
    (RIPPLE, [0.55, 0.95], 0.95),
    (RIPPLE, [0.95, 0.55], 0.95),
    (ATTENUATION, [30.0, 27.0], 27.0),
    (ATTENUATION, [27.0, 30.0], 27.0),
    (HELD, [4.0, -7.0], -7.0),
    (HELD, [-7.0, 4.0], -7.0),
    (HELD, [-4.0, 7.0], 7.0),
])
def test_statistics_takes_the_worst_on_the_limit_side_in_either_order(limit, values, worst):
    found = readings.statistics(samples_of(limit.figure, values), limit)
    assert found["worst"] == worst
    assert found["worst_seed"] == values.index(worst) + 1


def test_statistics_rejects_missing_or_garbled_samples():
    with pytest.raises(MeasurementError, match="at least two"):
        readings.statistics(samples_of("ripple_db", [0.5]), RIPPLE)
    with pytest.raises(MeasurementError, match="has no ripple_db"):
        readings.statistics({1: {"ripple_db": 0.5}, 2: {"code": 3}}, RIPPLE)
    with pytest.raises(MeasurementError, match="NaN"):
        readings.statistics(samples_of("ripple_db", [0.5, math.nan]), RIPPLE)


def test_limits_judge_both_sides_and_magnitudes():
    assert HELD.misses(-10.5) and HELD.misses(10.5)
    assert not HELD.misses(-9.9) and not HELD.misses(9.9)
    assert ATTENUATION.misses(25.9) and not ATTENUATION.misses(26.1)
    assert RIPPLE.misses(1.01) and not RIPPLE.misses(0.99)


def figures(**changes):
    base = {"code": 28, "trim_cutoff_mhz": 0.99, "f3db_mhz": 0.96, "ripple_db": 0.58, "attenuation_3mhz_db": 35.6,
            "trim_measurements": 6, "trim_bound_hit": 0}
    base.update(changes)
    return base


def test_sample_figures_keeps_the_sign_of_the_errors():
    found = readings.sample_figures(figures(trim_cutoff_mhz=1.02, f3db_mhz=0.95))
    assert found["trim_error_pct"] == pytest.approx(2.0)
    assert found["held_error_pct"] == pytest.approx(-5.0)
    with pytest.raises(MeasurementError, match="no f3db_mhz"):
        readings.sample_figures({key: value for key, value in figures().items() if key != "f3db_mhz"})


def test_sample_misses_lists_each_row():
    assert readings.sample_misses(readings.sample_figures(figures())) == []
    misses = readings.sample_misses(readings.sample_figures(figures(trim_cutoff_mhz=0.965, f3db_mhz=0.89,
                                                                  ripple_db=1.1, attenuation_3mhz_db=25)))
    assert [miss.split()[0] for miss in misses] == ["trim_error_pct", "held_error_pct", "ripple_db",
                                                    "attenuation_3mhz_db"]
    with pytest.raises(MeasurementError, match="no ripple_db"):
        readings.sample_misses({"trim_error_pct": 1, "held_error_pct": 1})


# Report

def test_list_table_layout():
    text = report.list_table(["A", "B"], [[1, "x"], [2, "y"]])
    assert text.splitlines() == [".. list-table::", "   :header-rows: 1", "", "   * - A", "     - B", "   * - 1",
                                 "     - x", "   * - 2", "     - y"]


@pytest.mark.parametrize("rows", [[[1]], [[1, 2, 3]], [[1, "two\nlines"]], [[1, " "]]])
def test_list_table_rejects_garbled_rows(rows):
    with pytest.raises(ValueError):
        report.list_table(["A", "B"], rows)


def test_run_description():
    assert report.run_description("34a05c7\n", "") == "``make records`` at commit 34a05c7"
    assert report.run_description("34a05c7", " M Makefile\n") == "``make records`` at commit 34a05c7 with local changes"
    with pytest.raises(ValueError):
        report.run_description("fatal: not a git repository", "")


def sample_result(seed, error=None, **changes):
    task = Task("mismatch", "sample", (seed,), Path("build"), {"seed": seed})
    if error:
        return Result(task, error=error)
    return Result(task, readings.sample_figures(figures(**changes)), cpu_seconds=60)


def test_mismatch_section_lists_every_miss_and_failure_by_seed():
    results = [sample_result(1), sample_result(2, f3db_mhz=0.88), sample_result(3, error="ngspice failed"),
               sample_result(4, ripple_db=0.61)]
    text = report.mismatch_section(results, "plots", 4)
    assert "2 of 4 samples miss" in text
    table = text[text.index("2 of 4 samples miss"):]
    assert "   * - 2" in table and "held_error_pct -12.000 %" in table
    assert "   * - 3" in table and "ngspice failed" in table
    assert "   * - 1" not in table and "   * - 4" not in table
    assert "-12.000 (seed 2)" in text
    assert "3 of 4" in text


def thd_results(at_row_dbc):
    trim = Result(Task("thd", "trim", ("typical",), Path("t"), {"set": "typical"}), {"code": 14})
    loud = Task("thd", "thd", ("typical", 400, 200), Path("a"), {"code": 14})
    row = Task("thd", "thd", ("typical", 200, 200), Path("b"), {"code": 14})
    broken = Task("thd", "thd", ("typical", 50, 200), Path("c"), {"code": 14})
    return [trim, Result(loud, {"thd_dbc": -38.5}), Result(row, {"thd_dbc": at_row_dbc}),
            Result(broken, error="timestep too small")]


def test_thd_section_names_points_above_the_limit_and_failed_runs():
    text = report.thd_section(thd_results(-50.8), "plots")
    assert "THD is -50.8 dBc in the typical set, which meets it." in text
    assert "Away from that point these exceed -40 dBc: typical at 400 mVppd and 200 kHz (-38.5 dBc)." in text
    assert "These points did not run: typical at 50 mVppd and 200 kHz." in text
    assert "timestep too small" in text


def test_thd_section_says_when_the_specification_point_misses():
    text = report.thd_section(thd_results(-39.5), "plots")
    assert "THD is -39.5 dBc in the typical set, so the typical set misses it." in text


def test_follow_ups_of_a_failed_trim_are_reported_not_dropped():
    trim = Task("thd", "trim", ("fast_cold",), Path("build/thd/fast_cold/trim"),
                {"corner": "fast_hot", "temp": -20, "set": "fast_cold", "follow": ("thd",)})
    ready, skipped = runs.follow_ups(Result(trim, error="the cutoff does not rise"))
    assert ready == [] and len(skipped) == len(settings.THD_AMPLITUDES_MVPPD)
    assert all("the cutoff does not rise" in one.error for one in skipped)
    ready, skipped = runs.follow_ups(Result(trim, {"code": 7}))
    assert skipped == [] and {task.settings["code"] for task in ready} == {7}
    assert sorted(task.key[1] for task in ready) == list(settings.THD_AMPLITUDES_MVPPD)


def test_a_trim_feeds_the_model_points_as_well():
    trim = Task("thd", "trim", ("typical",), Path("build/thd/typical/trim"),
                {"corner": "typical", "temp": 27, "set": "typical", "follow": ("thd", "model")})
    ready, skipped = runs.follow_ups(Result(trim, {"code": 17}))
    kinds = [task.kind for task in ready]
    assert skipped == [] and kinds.count("model_thd") == 1 and kinds.count("thd") == 8
    assert ready[0].folder == Path("build/model/thd_typical") and ready[0].settings["code"] == 17
    ready, skipped = runs.follow_ups(Result(trim, error="no operating point"))
    assert ready == [] and len(skipped) == 9


def test_typical_thd_points_hold_the_common_point_once():
    points = settings.thd_points("typical")
    assert len(points) == len(set(points)) == 8
    assert (200, 200) in points


def test_limit_text():
    assert HELD.text() == "within 10 %"
    assert RIPPLE.text() == "at most 1 dB"
    assert ATTENUATION.text() == "at least 26 dB"


# Model against transistors

def test_model_errors_known_answer():
    transistors = np.linspace(0.7e6, 1.3e6, CODES)
    model = transistors * (1 - 0.003)
    model[5] = transistors[5] * 1.02
    errors, worst = readings.model_errors(model, transistors)
    assert errors[0] == pytest.approx(-0.3)
    assert errors[5] == pytest.approx(2.0)
    assert worst == 5


@pytest.mark.parametrize("first, second, expected", [(-2.5, 1.5, 3), (1.5, -2.5, 9)])
def test_model_errors_worst_by_magnitude_in_both_orders(first, second, expected):
    transistors = np.full(CODES, 1e6)
    model = transistors.copy()
    model[3] = 1e6 * (1 + first / 100)
    model[9] = 1e6 * (1 + second / 100)
    errors, worst = readings.model_errors(model, transistors)
    assert worst == expected
    assert errors[worst] == pytest.approx(-2.5)


@pytest.mark.parametrize("model", [np.full(CODES - 1, 1e6), np.r_[np.full(CODES - 1, 1e6), np.nan],
                                   np.r_[np.full(CODES - 1, 1e6), -1e6]])
def test_model_errors_refuse_bad_sweeps(model):
    with pytest.raises(MeasurementError):
        readings.model_errors(model, np.full(CODES, 1e6))
    with pytest.raises(MeasurementError):
        readings.model_errors(np.full(CODES, 1e6), model)


def test_dac_sweep_analysis_is_the_dac_decks_own(tmp_path):
    analysis = readings.dac_sweep_analysis()
    assert "save v(outp) v(outn)" in analysis and "wrdata dac{$&k}.txt" in analysis
    (tmp_path / "plain.sp").write_text("* no control\n.end\n")
    with pytest.raises(ValueError):
        readings.dac_sweep_analysis(tmp_path / "plain.sp")


def test_failures_give_run_folders_relative_to_the_repository():
    task = Task("cutoff", "sweep", ("typical", -20, 1.2), Path("build/records/cutoff/x"))
    text = report.failures([Result(task, error=f"{settings.ROOT}/build/records/cutoff/x/sweep.sp: ngspice failed")])
    assert "``build/records/cutoff/x/sweep.sp: ngspice failed``" in text and str(settings.ROOT) not in text
