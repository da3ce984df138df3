"""Production trim of the filter's cutoff through its 5-bit code.

We measure the cutoff at codes 0, 16 and 31 and fit ln f as a quadratic in the code through those
three points. The DAC's law, (1 + u·k)/(1 - v·k) raised to the trim sensitivity, makes ln f nearly
linear in the code with a mild curvature, which the quadratic follows to within a third of a step.
A real DAC can have a kink at a carry that the fit does not see, so after the estimate and its two
neighbours we keep measuring outward until the nearest measured code and a measured neighbour of it
lie on either side of the target. With a rising law no unmeasured code can then be nearer.
"""

import math
import numbers
from dataclasses import dataclass

import numpy as np

CODES = 32
BITS = 5
FIT_CODES = (0, 16, 31)
TARGET_HZ = 1.0e6
MAX_MEASUREMENTS = 12


@dataclass(frozen=True)
class TrimRecord:
    code: int
    cutoff_hz: float
    error_pct: float
    measured: tuple
    target_hz: float
    estimate: int
    out_of_range: bool
    bound_hit: bool = False

    @property
    def bits(self):
        return bits(self.code)


def check_code(code):
    """Return code as an int, or raise ValueError unless it is an integer from 0 to 31."""
    if not isinstance(code, numbers.Integral) or isinstance(code, bool):
        raise ValueError(f"trim code must be an integer, not {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} lies outside 0 to {CODES - 1}")
    return int(code)


def bits(code):
    """Trim pins trim0..trim4 of a code, LSB first."""
    code = check_code(code)
    return [(code >> bit) & 1 for bit in range(BITS)]


def _cutoffs(measure, codes):
    """Cutoffs at several codes from one call of measure, checked one by one."""
    codes = tuple(codes)
    values = measure(codes)
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise ValueError(f"the measurement of codes {', '.join(map(str, codes))} returned {values!r}, "
                         "not a sequence of cutoffs")
    if len(values) != len(codes):
        raise ValueError(f"the measurement of codes {', '.join(map(str, codes))} returned {len(values)} cutoffs, "
                         f"not {len(codes)}")
    found = {}
    for code, value in zip(codes, values):
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the cutoff measured at code {code} is {value!r}, not a positive finite frequency")
        found[code] = float(value)
    return found


def _check_monotonic(measured):
    ordered = sorted(measured.items())
    for (low_code, low), (high_code, high) in zip(ordered, ordered[1:]):
        if high <= low:
            raise ValueError(f"the cutoff does not rise with the code: {low:.6g} Hz at code {low_code} and "
                             f"{high:.6g} Hz at code {high_code}, so the filter or its trim DAC is broken")


def _nearest(codes, cutoffs, target):
    """Code whose cutoff lies nearest the target, the lower one on a tie."""
    errors = np.abs(np.asarray(cutoffs, dtype=float) - target)
    return int(codes[int(np.argmin(errors))])


def fit_estimate(measured, target_hz):
    """Code nearest the target on the quadratic fit of ln f through the three fit codes."""
    codes = np.array(FIT_CODES, dtype=float)
    coefficients = np.polyfit(codes, np.log([measured[code] for code in FIT_CODES]), 2)
    everywhere = np.arange(CODES)
    return _nearest(everywhere, np.exp(np.polyval(coefficients, everywhere)), target_hz)


def search(measure, target_hz=TARGET_HZ):
    """Find the code whose measured cutoff is nearest target_hz.

    measure(codes) returns the cutoffs in Hz at a tuple of codes, in their order, so that a bench can
    simulate the codes of one step in a single run. At most MAX_MEASUREMENTS codes are measured, and
    the record says when that bound stopped the search before the target was bracketed.
    """
    if not isinstance(target_hz, numbers.Real) or not math.isfinite(target_hz) or target_hz <= 0:
        raise ValueError(f"the target cutoff must be a positive frequency, not {target_hz!r}")
    target_hz = float(target_hz)

    # Fit points
    measured = _cutoffs(measure, FIT_CODES)
    _check_monotonic(measured)

    # Out of reach
    lowest, highest = measured[FIT_CODES[0]], measured[FIT_CODES[-1]]
    out_of_range = not lowest <= target_hz <= highest
    bound_hit = False
    if out_of_range:
        estimate = code = FIT_CODES[0] if target_hz < lowest else FIT_CODES[-1]
    else:
        estimate = fit_estimate(measured, target_hz)
        wanted = [estimate, estimate - 1, estimate + 1]

        # Outward until bracketed
        while True:
            missing = [c for c in wanted if 0 <= c < CODES and c not in measured]
            if len(measured) + len(missing) > MAX_MEASUREMENTS:
                bound_hit = True
                break
            if missing:
                measured.update(_cutoffs(measure, missing))
            _check_monotonic(measured)
            ordered = sorted(measured)
            code = _nearest(ordered, [measured[c] for c in ordered], target_hz)
            wanted = [code + 1] if measured[code] < target_hz else [code - 1] if measured[code] > target_hz else []
            if all(c in measured for c in wanted if 0 <= c < CODES):
                break
        ordered = sorted(measured)
        code = _nearest(ordered, [measured[c] for c in ordered], target_hz)

    cutoff = measured[code]
    return TrimRecord(
        code=code,
        cutoff_hz=cutoff,
        error_pct=100 * (cutoff - target_hz) / target_hz,
        measured=tuple(measured.items()),
        target_hz=target_hz,
        estimate=estimate,
        out_of_range=out_of_range,
        bound_hit=bound_hit,
    )
