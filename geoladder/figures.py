"""Figures of the trim DAC sweep and of the start-up and latch-release transients, from the files the benches write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError, cutoff_hz, print_figures, read_wrdata

CODES = 32


def trim_steps(cutoffs):
    """Largest adjacent step in percent and the range ratios about code 16, from the 32 cutoffs in code order."""
    values = np.asarray(cutoffs, dtype=float)
    if values.shape != (CODES,):
        raise MeasurementError(f"the trim sweep needs {CODES} cutoffs, one for each code, and has {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("every cutoff of the trim sweep must be a positive number")

    # A falling step counts by its size, since the trim search needs a monotonic law.
    steps = np.abs(np.diff(values)) / np.minimum(values[:-1], values[1:]) * 100
    return {
        "largest_step_pct": float(steps.max()),
        "largest_step_code": int(steps.argmax()),
        "lowest_cutoff_ratio": float(values[0] / values[16]),
        "highest_cutoff_ratio": float(values[31] / values[16]),
        "monotonic": int(bool(np.all(np.diff(values) > 0))),
    }


def settle_time(time, signal, after, tolerance):
    """Time from `after` until the signal last leaves a band of +-tolerance about its final value."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.size < 10 or time.shape != signal.shape:
        raise MeasurementError("a settling record needs at least 10 points of time and signal")
    if not time[0] <= after < time[-1]:
        raise MeasurementError(f"the settling point {after:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    if tolerance <= 0:
        raise MeasurementError("the settling band must be wider than zero")

    # The final value is the mean of the last 5% of the record, which must lie inside the band itself.
    tail = time >= time[-1] - 0.05 * (time[-1] - after)
    final = signal[tail].mean()
    if np.ptp(signal[tail]) > tolerance:
        raise MeasurementError("the signal is still moving at the end of the record, so its settling time is unknown")

    outside = np.nonzero((np.abs(signal - final) > tolerance) & (time >= after))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    return float(time[min(last + 1, time.size - 1)] - after)


def dac_figures(folder):
    cutoffs = []
    for code in range(CODES):
        freq, (gain,) = read_wrdata(Path(folder) / f"dac{code}.txt", 1)
        cutoffs.append(cutoff_hz(freq, gain))
    found = trim_steps(cutoffs)
    found["cutoff_code0_mhz"] = cutoffs[0] / 1e6
    found["cutoff_code16_mhz"] = cutoffs[16] / 1e6
    found["cutoff_code31_mhz"] = cutoffs[31] / 1e6
    return found


# Intended operating point after start-up
# A dead or latched filter also settles, so every record must end inside these windows. vcm spans
# 0.50 to 0.90 V over the corners and codes; the nodes' common-mode errors are at most 11 mV
# static, more with mismatch; the supply current follows the trim law within 0.68 to 1.48 times
# its typical value (filter_op.sp at codes 0, 16 and 31 of every corner).
VCM_WINDOW_V = (0.35, 1.0)
CM_ERROR_WINDOW_V = 0.03
SUPPLY_CODE16_UA = 344.0
SUPPLY_WINDOW = (0.5, 2.0)
DAC_U, DAC_V = 0.0257, 0.0141


def supply_window_ua(code):
    """Range of supply current that a working filter draws at a trim code, at any corner."""
    law = (1 + DAC_U * code) / (1 - DAC_V * code) / ((1 + 16 * DAC_U) / (1 - 16 * DAC_V))
    return SUPPLY_CODE16_UA * law * SUPPLY_WINDOW[0], SUPPLY_CODE16_UA * law * SUPPLY_WINDOW[1]


def leaves_window(time, signal, after, low, high):
    """Time from `after` until the signal last lies outside [low, high], or None if it ends outside."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or not time[0] <= after < time[-1]:
        raise MeasurementError("a window check needs a record of time and signal that spans the settling point")
    outside = np.nonzero(((signal < low) | (signal > high)) & (time >= after))[0]
    if outside.size and outside[-1] == time.size - 1:
        return None
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1] + 1] - after)


def startup_figures(folder, vdd, pattern="startup_*.txt"):
    """settle_us for each record file, and the supply power of the last one after it has settled.

    A record settles once vcm, the three nodes' common mode and the supply current stay still and inside
    the windows of the intended operating point. One that ends outside a window never settled, and
    counts as the whole record after the ramp.
    """
    found = {"settle_us": [], "settled": []}
    files = sorted(Path(folder).glob(pattern))
    if not files:
        raise MeasurementError(f"{folder} holds no {pattern} record")
    for path in files:
        time, (vcm, error1, error2, error3, supply, ramp_end, code) = read_wrdata(path, 7)
        after = float(ramp_end[0])
        low, high = supply_window_ua(int(round(code[0])))
        windows = [leaves_window(time, vcm, after, *VCM_WINDOW_V),
                   leaves_window(time, 1e6 * supply, after, low, high)]
        windows += [leaves_window(time, error, after, -CM_ERROR_WINDOW_V, CM_ERROR_WINDOW_V)
                    for error in (error1, error2, error3)]
        if any(window is None for window in windows):
            worst, settled = time[-1] - after, 0
        else:
            still = [settle_time(time, vcm, after, 2e-3), settle_time(time, supply, after, 0.01 * abs(supply[-1]))]
            still += [settle_time(time, error, after, 2e-3) for error in (error1, error2, error3)]
            worst, settled = max(windows + still), 1
        found["settle_us"].append(worst * 1e6)
        found["settled"].append(settled)
        window = time >= time[-1] - 10e-6
        current = np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
        found["power_mw"] = abs(current) * vdd * 1e3
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the dac and startup benches.")
    parser.add_argument("what", choices=["dac", "startup", "latch"])
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        if args.what == "dac":
            found = dac_figures(args.folder)
        else:
            vdd = os.environ.get("SIGNOFF_VDD")
            if vdd is None:
                raise MeasurementError("SIGNOFF_VDD is not set, so the supply power can't be computed")
            found = startup_figures(args.folder, float(vdd), f"{args.what}_*.txt")
            if args.what == "latch":
                del found["power_mw"]
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(found)


if __name__ == "__main__":
    sys.exit(main())
