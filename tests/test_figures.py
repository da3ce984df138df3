import numpy as np
import pytest

from geoladder.figures import leaves_window, startup_figures, supply_window_ua, trim_steps, settle_time
from geoladder.measure import MeasurementError


def law(u=0.0255, v=0.0140, exponent=0.5):
    codes = np.arange(32)
    return 1e6 * ((1 + u * codes) / (1 - v * codes)) ** exponent


def test_steps_of_a_known_law():
    cutoffs = law()
    found = trim_steps(cutoffs)
    steps = np.diff(cutoffs) / cutoffs[:-1] * 100
    assert found["largest_step_pct"] == pytest.approx(steps.max(), rel=1e-9)
    assert found["lowest_cutoff_ratio"] == pytest.approx(cutoffs[0] / cutoffs[16])
    assert found["highest_cutoff_ratio"] == pytest.approx(cutoffs[31] / cutoffs[16])
    assert found["lowest_cutoff_ratio"] < 1 < found["highest_cutoff_ratio"]
    assert found["monotonic"] == 1


@pytest.mark.parametrize("where", [3, 27])
def test_one_large_step_is_found_wherever_it_lies(where):
    cutoffs = law()
    cutoffs[where + 1:] *= 1.04
    found = trim_steps(cutoffs)
    assert found["largest_step_code"] == where
    assert found["largest_step_pct"] > 4


def test_a_falling_step_counts_by_its_size():
    cutoffs = law()
    cutoffs[10] = cutoffs[9] * 0.97
    found = trim_steps(cutoffs)
    assert found["monotonic"] == 0
    assert found["largest_step_pct"] == pytest.approx(max(3 / 0.97, (cutoffs[11] / cutoffs[10] - 1) * 100), rel=1e-6)


@pytest.mark.parametrize("cutoffs", [law()[:31], np.r_[law()[:31], np.nan], np.r_[law()[:31], -1.0]])
def test_a_short_or_broken_sweep_fails(cutoffs):
    with pytest.raises(MeasurementError):
        trim_steps(cutoffs)


def first_order(time, start, final, tau, after):
    return np.where(time < after, start, final + (start - final) * np.exp(-(time - after) / tau))


def test_settling_of_a_first_order_step():
    time = np.linspace(0, 100e-6, 20001)
    signal = first_order(time, 0.0, 0.6, 2e-6, 10e-6)
    # 0.6 V settles into 2 mV after tau*ln(300)
    assert settle_time(time, signal, 10e-6, 2e-3) == pytest.approx(2e-6 * np.log(300), rel=0.01)


def test_settling_is_measured_from_the_given_point_and_either_sign():
    time = np.linspace(0, 100e-6, 20001)
    rising = first_order(time, 0.0, 0.6, 2e-6, 10e-6)
    falling = first_order(time, 1.2, 0.6, 2e-6, 10e-6)
    assert settle_time(time, rising, 10e-6, 2e-3) == pytest.approx(settle_time(time, falling, 10e-6, 2e-3), rel=0.01)
    assert settle_time(time, rising, 5e-6, 2e-3) == pytest.approx(5e-6 + 2e-6 * np.log(300), rel=0.01)


def test_a_late_glitch_sets_the_settling_time():
    time = np.linspace(0, 100e-6, 20001)
    signal = np.full_like(time, 0.6)
    signal[(time > 40e-6) & (time < 41e-6)] += 0.01
    assert settle_time(time, signal, 10e-6, 2e-3) == pytest.approx(31e-6, abs=0.1e-6)


def test_a_signal_still_moving_fails():
    time = np.linspace(0, 100e-6, 2001)
    with pytest.raises(MeasurementError):
        settle_time(time, time * 1e3, 10e-6, 2e-3)


def test_a_point_outside_the_record_fails():
    time = np.linspace(0, 100e-6, 2001)
    with pytest.raises(MeasurementError):
        settle_time(time, np.ones_like(time), 200e-6, 2e-3)


def test_startup_figures_need_a_record(tmp_path):
    with pytest.raises(MeasurementError):
        startup_figures(tmp_path, 1.2)


def startup_record(folder, vcm_final=0.6, supply_final=344e-6, error_final=0.0, code=16, name="startup_0.txt"):
    time = np.linspace(0, 100e-6, 4001)
    vcm = first_order(time, 0.0, vcm_final, 2e-6, 10e-6)
    supply = first_order(time, 0.0, supply_final, 1e-6, 10e-6)
    error = first_order(time, -0.3, error_final, 3e-6, 10e-6)
    columns = [vcm, error, error * 0.5, error * 0.25, supply, np.full_like(time, 10e-6), np.full_like(time, code)]
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / name, rows)


def test_startup_power_and_settling_from_a_record(tmp_path):
    startup_record(tmp_path)
    found = startup_figures(tmp_path, 1.2)
    assert found["power_mw"] == pytest.approx(0.344 * 1.2, rel=1e-3)
    # the node error of 0.3 V with 3 us settles into 2 mV last, after 3 us ln(150)
    assert found["settle_us"] == [pytest.approx(3 * np.log(150), rel=0.02)]
    assert found["settled"] == [1]


@pytest.mark.parametrize("case", [
    {"vcm_final": 0.0},           # vcm latched at vss
    {"vcm_final": 1.2},           # vcm at the supply
    {"error_final": 0.05},        # a node's common mode away from vcm
    {"error_final": -0.05},
    {"supply_final": 100e-6},     # dead bias
    {"supply_final": 250e-6, "code": 31},  # enough at code 16, too little at code 31
])
def test_a_dead_or_latched_filter_never_settles(tmp_path, case):
    startup_record(tmp_path, **case)
    found = startup_figures(tmp_path, 1.2)
    assert found["settled"] == [0]
    assert found["settle_us"] == [pytest.approx(90.0)]


def test_the_same_current_settles_at_code_16(tmp_path):
    startup_record(tmp_path, supply_final=250e-6, code=16)
    assert startup_figures(tmp_path, 1.2)["settled"] == [1]


def test_the_worst_of_two_ramps_is_kept_in_order(tmp_path):
    startup_record(tmp_path, name="startup_0.txt")
    startup_record(tmp_path, vcm_final=0.0, name="startup_1.txt")
    assert startup_figures(tmp_path, 1.2)["settled"] == [1, 0]
    startup_record(tmp_path, vcm_final=0.0, name="startup_0.txt")
    startup_record(tmp_path, name="startup_1.txt")
    assert startup_figures(tmp_path, 1.2)["settled"] == [0, 1]


def test_supply_window_follows_the_code():
    low0, high0 = supply_window_ua(0)
    low31, high31 = supply_window_ua(31)
    assert supply_window_ua(16) == pytest.approx((172.0, 688.0))
    assert low0 < low31 and high0 < high31
    assert high31 / supply_window_ua(16)[1] == pytest.approx(1.75, rel=0.02)


def test_window_entry_time():
    time = np.linspace(0, 100e-6, 10001)
    signal = first_order(time, 0.0, 0.6, 2e-6, 10e-6)
    # enters 0.35 V at tau ln(0.6/0.25)
    assert leaves_window(time, signal, 10e-6, 0.35, 1.0) == pytest.approx(2e-6 * np.log(0.6 / 0.25), rel=0.01)
    assert leaves_window(time, signal, 10e-6, 0.7, 1.0) is None
    with pytest.raises(MeasurementError):
        leaves_window(time, signal, 200e-6, 0.35, 1.0)


def test_a_garbled_startup_record_fails(tmp_path):
    (tmp_path / "startup_0.txt").write_text("0 0.1 0 0.2\n1e-6 0.3 1e-6 x\n")
    with pytest.raises(MeasurementError):
        startup_figures(tmp_path, 1.2)


def test_printed_figures_refuse_a_value_that_is_not_finite(capsys):
    from geoladder.measure import print_figures
    assert print_figures({"thd_dbc": -45.25, "settle_us": [3.5, 0.0]}) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["thd_dbc = -45.25", "settle_us = 3.5", "settle_us = 0"]
    assert print_figures({"f3db_mhz": 1.0, "ripple_db": float("nan")}) == 1
    assert capsys.readouterr().out == ""


def test_latch_records_are_read_apart_from_start_up_records(tmp_path):
    startup_record(tmp_path, name="startup_0.txt")
    startup_record(tmp_path, vcm_final=0.0, name="latch_0.txt")
    assert startup_figures(tmp_path, 1.2)["settled"] == [1]
    assert startup_figures(tmp_path, 1.2, "latch_*.txt")["settled"] == [0]
    (tmp_path / "startup_0.txt").unlink()
    with pytest.raises(MeasurementError, match="no startup"):
        startup_figures(tmp_path, 1.2)
