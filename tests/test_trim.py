import math

import numpy as np
import pytest

from geoladder import trim
from geoladder.trim import TrimRecord, bits, check_code

TARGET = 1.0e6
U, V = 0.0255, 0.0140


def law(code, f16=1.0e6, u=U, v=V, exponent=0.5):
    """Cutoff of the fed-back DAC law, with an exponent that may follow the code."""
    slope = exponent(code) if callable(exponent) else exponent
    current = (1 + u * code) / (1 - v * code)
    return f16 * (current / ((1 + 16 * u) / (1 - 16 * v))) ** slope


def best_code(cutoffs, target=TARGET):
    errors = [abs(cutoff - target) for cutoff in cutoffs]
    return errors.index(min(errors))


class Part:
    """A filter whose cutoff at each code is a table, counting every measurement and every run."""

    def __init__(self, cutoffs):
        self.cutoffs = list(cutoffs)
        self.calls = []
        self.runs = []

    def __call__(self, codes):
        assert isinstance(codes, tuple) and codes
        for code in codes:
            assert isinstance(code, int) and 0 <= code <= 31
            assert code not in self.calls, f"code {code} measured twice"
            self.calls.append(code)
        self.runs.append(codes)
        return [self.cutoffs[code] for code in codes]


def part_from_law(**law_args):
    return Part([law(code, **law_args) for code in range(32)])


# Corners

@pytest.mark.parametrize("corner", [0.8, 1.0, 1.25])
@pytest.mark.parametrize("exponent", [0.45, 0.52, 0.6])
@pytest.mark.parametrize("u, v", [(U, V), (0.0236, 0.0136), (0.028, 0.016)])
def test_picks_the_best_code_at_every_corner(corner, exponent, u, v):
    part = part_from_law(f16=corner * TARGET, u=u, v=v, exponent=exponent)
    result = trim.search(part)
    best = best_code(part.cutoffs)

    assert result.code == best
    assert not result.out_of_range
    assert len(part.calls) <= 6
    assert part.calls[:3] == [0, 16, 31]
    assert result.cutoff_hz == part.cutoffs[best]
    assert result.error_pct == pytest.approx(100 * (part.cutoffs[best] / TARGET - 1))
    assert result.measured == tuple((code, part.cutoffs[code]) for code in part.calls)


def test_corner_codes_order():
    slow, typical, fast = (trim.search(part_from_law(f16=scale * TARGET)).code for scale in (0.8, 1.0, 1.25))
    assert slow > typical == 16 > fast
    assert slow == best_code([law(code, f16=0.8 * TARGET) for code in range(32)])


def test_exponent_that_falls_with_the_code():
    for corner in (0.8, 1.0, 1.25):
        part = part_from_law(f16=corner * TARGET, exponent=lambda code: 0.62 - 0.12 * code / 31)
        assert trim.search(part).code == best_code(part.cutoffs)


@pytest.mark.parametrize("seed", range(10))
def test_dac_mismatch(seed):
    generator = np.random.default_rng(seed)
    corner = generator.uniform(0.8, 1.25)
    cutoffs = [law(code, f16=corner * TARGET, exponent=0.5) for code in range(32)]
    cutoffs = list(np.array(cutoffs) * (1 + 0.0018 * generator.standard_normal(32)))
    part = Part(cutoffs)
    assert trim.search(part).code == best_code(cutoffs)
    assert len(part.calls) <= 6


@pytest.mark.parametrize("target", np.linspace(law(0) * 1.001, law(31) * 0.999, 41))
def test_every_target_in_range(target):
    part = part_from_law(exponent=0.55)
    result = trim.search(part, target_hz=target)
    assert result.code == best_code(part.cutoffs, target)
    assert len(part.calls) <= 6


def test_fit_follows_a_quadratic_law_exactly():
    cutoffs = [1.0e6 * math.exp(-0.35 + 0.030 * code - 0.0003 * code ** 2) for code in range(32)]
    measured = {code: cutoffs[code] for code in trim.FIT_CODES}
    for code in range(32):
        assert trim.fit_estimate(measured, cutoffs[code]) == code


# Neighbours

def typical_estimate():
    part = part_from_law(f16=0.9 * TARGET)
    result = trim.search(part)
    assert result.estimate == result.code
    assert result.estimate not in (0, 1, 15, 16, 17, 30, 31)
    return part, result.estimate


def test_better_neighbour_above():
    part, estimate = typical_estimate()
    part.calls.clear()
    part.cutoffs[estimate - 1] = 0.970 * TARGET
    part.cutoffs[estimate] = 0.990 * TARGET
    part.cutoffs[estimate + 1] = 1.003 * TARGET
    result = trim.search(part)
    assert result.estimate == estimate
    assert result.code == estimate + 1
    assert result.error_pct == pytest.approx(0.3)


def test_better_neighbour_below():
    part, estimate = typical_estimate()
    part.calls.clear()
    part.cutoffs[estimate - 1] = 0.997 * TARGET
    part.cutoffs[estimate] = 1.010 * TARGET
    part.cutoffs[estimate + 1] = 1.030 * TARGET
    result = trim.search(part)
    assert result.code == estimate - 1
    assert result.error_pct == pytest.approx(-0.3)


@pytest.mark.parametrize("shift", [0, -1])
def test_tie_picks_the_lower_code(shift):
    part, estimate = typical_estimate()
    part.calls.clear()
    low = estimate + shift
    part.cutoffs[estimate - 1:estimate + 2] = [980000.0, 990000.0, 1020000.0]
    part.cutoffs[low], part.cutoffs[low + 1] = 995000.0, 1005000.0
    assert trim.search(part).code == low


def test_each_step_is_one_run():
    part, estimate = typical_estimate()
    assert part.runs == [(0, 16, 31), (estimate, estimate - 1, estimate + 1)]


def test_estimate_at_an_end_measures_one_neighbour():
    part = part_from_law()
    target = part.cutoffs[31] * 0.999
    result = trim.search(part, target_hz=target)
    assert result.code == 31
    assert part.calls == [0, 16, 31, 30]
    assert part.runs == [(0, 16, 31), (30,)]
    assert not result.out_of_range


# Kinked laws

def kinked(f16, kink_code, factor):
    """A DAC law whose carry into kink_code steps by `factor` more than the law, so the fit misses it."""
    return Part([law(code, f16=f16 * TARGET) * (factor if code >= kink_code else 1) for code in range(32)])


@pytest.mark.parametrize("f16, kink_code, factor, estimate, best", [
    (0.84, 28, 1.04, 24, 26),  # kink above the target
    (0.80, 30, 1.05, 26, 28),  # kink above the target, near the end
    (0.84, 20, 1.06, 24, 22),  # kink below the target
    (0.87, 18, 1.06, 23, 20),  # kink below the target, three codes off
])
def test_kink_two_codes_from_the_estimate(f16, kink_code, factor, estimate, best):
    part = kinked(f16, kink_code, factor)
    assert best_code(part.cutoffs) == best
    result = trim.search(part)
    assert result.estimate == estimate
    assert result.code == best
    assert not result.bound_hit
    assert len(part.calls) == len(set(part.calls)) <= trim.MAX_MEASUREMENTS


def test_kink_adds_one_run_a_code():
    part = kinked(0.84, 20, 1.06)
    result = trim.search(part)
    assert part.runs[:2] == [(0, 16, 31), (24, 23, 25)]
    assert result.code == 22
    assert part.runs[2:] == [(22,)]


@pytest.mark.parametrize("kink_code, factor", [(28, 1.04), (20, 1.06)])
def test_kink_is_bracketed(kink_code, factor):
    result = trim.search(kinked(0.84, kink_code, factor))
    measured = dict(result.measured)
    below, above = measured.get(result.code - 1, 0), measured.get(result.code + 1, math.inf)
    assert below <= TARGET <= measured[result.code] or measured[result.code] <= TARGET <= above


def test_bound_stops_a_long_search(monkeypatch):
    monkeypatch.setattr(trim, "MAX_MEASUREMENTS", 6)
    part = kinked(0.87, 18, 1.06)
    result = trim.search(part)
    assert result.bound_hit
    assert len(part.calls) <= 6
    assert result.code != best_code(part.cutoffs)


# Out of range

@pytest.mark.parametrize("target, code", [(2.0e6, 31), (0.3e6, 0)])
def test_target_beyond_the_range_picks_the_end_code(target, code):
    part = part_from_law()
    result = trim.search(part, target_hz=target)
    assert result.code == code
    assert result.out_of_range
    assert result.cutoff_hz == part.cutoffs[code]
    assert result.error_pct == pytest.approx(100 * (part.cutoffs[code] / target - 1))
    assert len(part.calls) == 3


def test_slow_part_too_slow_for_the_target():
    part = part_from_law(f16=0.6 * TARGET)
    result = trim.search(part)
    assert (result.code, result.out_of_range) == (31, True)
    assert result.error_pct < -3


def test_target_at_an_end_is_in_range():
    part = part_from_law()
    result = trim.search(part, target_hz=part.cutoffs[31])
    assert (result.code, result.out_of_range, result.error_pct) == (31, False, 0.0)


# Refused inputs

@pytest.mark.parametrize("code", [-1, 32, 3.5, 16.0, True, "5", None])
def test_bad_codes_are_refused(code):
    with pytest.raises(ValueError):
        bits(code)
    with pytest.raises(ValueError):
        check_code(code)


def test_bits_are_lsb_first():
    assert bits(0) == [0, 0, 0, 0, 0]
    assert bits(1) == [1, 0, 0, 0, 0]
    assert bits(16) == [0, 0, 0, 0, 1]
    assert bits(22) == [0, 1, 1, 0, 1]
    assert bits(31) == [1, 1, 1, 1, 1]
    assert bits(np.int64(6)) == [0, 1, 1, 0, 0]
    assert all(sum(bit << index for index, bit in enumerate(bits(code))) == code for code in range(32))


def test_result_bits():
    result = trim.search(part_from_law(f16=0.9 * TARGET))
    assert result.bits == bits(result.code)
    assert isinstance(result, TrimRecord)


@pytest.mark.parametrize("bad", [math.nan, 0.0, -1.0e6, math.inf, "1e6", None, True])
@pytest.mark.parametrize("at", [0, 16, 31])
def test_bad_measurements_are_refused(bad, at):
    cutoffs = [law(code) for code in range(32)]
    cutoffs[at] = bad
    with pytest.raises(ValueError, match=f"code {at}"):
        trim.search(Part(cutoffs))


def test_bad_neighbour_measurement_is_refused():
    part, estimate = typical_estimate()
    part.calls.clear()
    part.cutoffs[estimate + 1] = math.nan
    with pytest.raises(ValueError, match=f"code {estimate + 1}"):
        trim.search(part)


@pytest.mark.parametrize("returned, words", [
    (lambda cutoffs: cutoffs[:-1], "returned 2 cutoffs, not 3"),
    (lambda cutoffs: cutoffs + cutoffs[:1], "returned 4 cutoffs, not 3"),
    (lambda cutoffs: [], "returned 0 cutoffs, not 3"),
    (lambda cutoffs: cutoffs[0], "not a sequence"),
    (lambda cutoffs: "1e6 1e6 1e6", "not a sequence"),
    (lambda cutoffs: None, "not a sequence"),
])
def test_run_with_the_wrong_count_is_refused(returned, words):
    part = part_from_law()
    with pytest.raises(ValueError, match=f"codes 0, 16, 31 {words}" if "cutoffs" in words else words):
        trim.search(lambda codes: returned(part(codes)))


@pytest.mark.parametrize("target", [0.0, -1.0e6, math.nan, math.inf, "1e6"])
def test_bad_targets_are_refused(target):
    with pytest.raises(ValueError, match="target"):
        trim.search(part_from_law(), target_hz=target)


def test_codes_that_do_not_rise_are_refused():
    cutoffs = [law(code) for code in range(32)]
    cutoffs[16] = cutoffs[0] * 0.99
    with pytest.raises(ValueError, match="does not rise with the code.*broken"):
        trim.search(Part(cutoffs))


def test_flat_fit_codes_are_refused():
    cutoffs = [law(code) for code in range(32)]
    cutoffs[31] = cutoffs[16]
    with pytest.raises(ValueError, match="does not rise"):
        trim.search(Part(cutoffs), target_hz=0.5e6)


def test_flat_neighbour_is_refused():
    part, estimate = typical_estimate()
    part.calls.clear()
    part.cutoffs[estimate + 1] = part.cutoffs[estimate]
    with pytest.raises(ValueError, match="does not rise"):
        trim.search(part)


def test_fold_at_a_neighbour_is_refused():
    part, estimate = typical_estimate()
    part.calls.clear()
    part.cutoffs[estimate + 1] = part.cutoffs[estimate - 1] * 0.999
    with pytest.raises(ValueError, match="does not rise"):
        trim.search(part)
