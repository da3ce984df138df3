import math

import numpy as np
import pytest

from geoladder import benches
from geoladder.measure import MeasurementError, noise_rms


def grid(points, start=1e3, stop=1e6):
    return np.logspace(math.log10(start), math.log10(stop), int(round(points * math.log10(stop / start))) + 1)


# Lowpass density of known integral: S0 / (1 + (f/fc)^2) integrates to S0 fc (atan(f2/fc) - atan(f1/fc)).
def lowpass(freq, level=80e-9, corner=300e3):
    return level / np.sqrt(1 + (freq / corner) ** 2)


def lowpass_rms(level=80e-9, corner=300e3, start=1e3, stop=1e6):
    return math.sqrt(level ** 2 * corner * (math.atan(stop / corner) - math.atan(start / corner)))


def test_lowpass_density_integrates_to_its_known_value():
    freq = grid(200)
    assert noise_rms(freq, lowpass(freq)) == pytest.approx(lowpass_rms(), rel=1e-4)


def test_white_and_flicker_are_exact_on_a_coarse_grid():
    freq = grid(2)
    assert noise_rms(freq, np.full(freq.size, 50e-9)) == pytest.approx(50e-9 * math.sqrt(1e6 - 1e3), rel=1e-9)
    flicker = np.sqrt(1e-12 / freq)
    assert noise_rms(freq, flicker) == pytest.approx(math.sqrt(1e-12 * math.log(1e3)), rel=1e-9)


def test_density_is_not_taken_as_power():
    # A density of 2 V/sqrt(Hz) over 1 Hz to 101 Hz is 20 V rms, not sqrt(2) times 10.
    assert noise_rms([1.0, 101.0], [2.0, 2.0]) == pytest.approx(20.0, rel=1e-9)


def test_larger_of_the_two_totals_is_the_figure_in_either_order():
    low, high = 93.7e-6, 97.0e-6
    for first, second in ((low, high), (high, low)):
        figures = benches.noise_summary(first, second)
        assert figures["input_noise_uvrms"] == pytest.approx(97.0)
        assert figures["integral_gap_pct"] == pytest.approx(3.5219, rel=1e-4)
    assert benches.noise_summary(high, low)["ngspice_total_uvrms"] == pytest.approx(97.0)
    assert benches.noise_summary(high, low)["density_integral_uvrms"] == pytest.approx(93.7)


@pytest.mark.parametrize("freq, density", [
    ([1e3, 1e4, 1e5], [1e-8, 0.0, 1e-8]),
    ([1e3, 1e4, 1e5], [1e-8, -1e-8, 1e-8]),
    ([0.0, 1e4, 1e5], [1e-8, 1e-8, 1e-8]),
    ([1e3, 1e5, 1e4], [1e-8, 1e-8, 1e-8]),
    ([1e3, 1e4, 1e5], [1e-8, float("nan"), 1e-8]),
    ([1e3], [1e-8]),
    ([1e3, 1e4], [1e-8, 1e-8, 1e-8]),
])
def test_garbled_densities_fail(freq, density):
    with pytest.raises(MeasurementError):
        noise_rms(freq, density)


@pytest.mark.parametrize("totals", [(0.0, 1e-4), (1e-4, -1e-4), (float("nan"), 1e-4)])
def test_totals_that_are_not_noise_fail(totals):
    with pytest.raises(MeasurementError):
        benches.noise_summary(*totals)
