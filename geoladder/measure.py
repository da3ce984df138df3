"""Figures of the filter from ngspice wrdata files: cutoff, gain, ripple, attenuation and THD.

The cutoff is taken exactly 3 dB below the gain at the first point of the sweep, which must lie deep
in the passband. A passband dip must never be read as the cutoff, so we use the last downward crossing
of that level, the one after which the response stays below it up to the end of the sweep, and
interpolate it linearly in log f.
"""

import argparse
import math
import numbers
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

# Sweep rules
FIRST_POINT_MAX_HZ = 10e3
MIN_POINTS_PER_DECADE = 40
MIN_DECADES_BELOW_CUTOFF = 1.0

# Ratio of the -3 dB frequency to the ripple edge of the third-order 0.5 dB Chebyshev prototype.
RIPPLE_EDGE_RATIO = 1.1675

ATTENUATION_HZ = 3e6

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.I)


class MeasurementError(ValueError):
    pass


# Reading wrdata files

def read_wrdata(path, vectors=1):
    """Read an ngspice wrdata file of `vectors` real vectors and return (scale, (value1, ..., valueN)).

    ngspice writes a (scale, value) column pair per vector. With vectors=None the count is taken from
    the first row. Lines starting with '#' are comments.
    """
    path = Path(path)
    if vectors is not None and (not isinstance(vectors, int) or isinstance(vectors, bool) or vectors < 1):
        raise ValueError(f"vectors must be a positive integer or None, not {vectors!r}")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped and not stripped.startswith("#"):
            rows.append((number, stripped.split()))
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    # ngspice ends every row with a newline, so a file that stops mid-line was cut short.
    last_number = rows[-1][0]
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: truncated last row (line {last_number} has no line end)")

    columns = 2 * vectors if vectors is not None else len(rows[0][1])
    if columns % 2:
        raise MeasurementError(f"{path}: line {rows[0][0]} has {columns} columns, but wrdata writes a "
                               "(scale, value) pair per real vector")
    table = np.empty((len(rows), columns))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != columns:
            if index == len(rows) - 1 and len(fields) < columns:
                raise MeasurementError(f"{path}: truncated last row (line {number} has {len(fields)} of "
                                       f"{columns} columns)")
            raise MeasurementError(f"{path}: line {number} has {len(fields)} columns, expected {columns} "
                                   f"({columns // 2} vectors)")
        for column, field in enumerate(fields):
            if NOT_FINITE.fullmatch(field):
                raise MeasurementError(f"{path}: line {number}, column {column + 1} is NaN or infinity ({field})")
            if not NUMBER.fullmatch(field):
                raise MeasurementError(f"{path}: line {number}, column {column + 1}: {field!r} is not a number")
            table[index, column] = float(field)
    if not np.all(np.isfinite(table)):
        line = rows[int(np.nonzero(~np.isfinite(table).all(axis=1))[0][0])][0]
        raise MeasurementError(f"{path}: line {line} holds a number too large for a double")

    scale = table[:, 0]
    for column in range(2, columns, 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasurementError(f"{path}: the scale of vector {column // 2 + 1} differs from the first, "
                                   "so the vectors come from different plots")
    steps = np.diff(scale)
    if np.any(steps <= 0):
        line = rows[int(np.nonzero(steps <= 0)[0][0]) + 1][0]
        raise MeasurementError(f"{path}: the scale is not strictly increasing at line {line}")
    return scale, tuple(table[:, column] for column in range(1, columns, 2))


# Frequency response

def _arrays(x, y, names):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasurementError(f"{names[0]} and {names[1]} must be 1-D arrays of one length, "
                               f"not {x.shape} and {y.shape}")
    if x.size < 2:
        raise MeasurementError(f"{names[0]} has {x.size} points, too few to measure")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{names[0]} or {names[1]} holds NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{names[0]} is not strictly increasing")
    return x, y


def _sweep(freq, gain_db):
    """Check that a sweep can give a reference gain and an accurate crossing."""
    freq, gain_db = _arrays(freq, gain_db, ("freq", "gain_db"))
    if freq[0] <= 0:
        raise MeasurementError(f"the sweep starts at {freq[0]:g} Hz, but a logarithmic scale needs positive "
                               "frequencies")
    if freq[0] > FIRST_POINT_MAX_HZ:
        raise MeasurementError(f"the sweep starts at {freq[0]:g} Hz, above {FIRST_POINT_MAX_HZ:g} Hz, so its "
                               "first point cannot serve as the passband reference")

    # Linear interpolation in log f reads the crossing up to 0.55% low at 20 points a decade, and
    # within 0.15% from 40 on. The tolerance only absorbs the rounding of ngspice's own grid.
    widest = np.max(np.diff(np.log10(freq)))
    if widest > 1.0 / MIN_POINTS_PER_DECADE * (1 + 1e-3):
        raise MeasurementError(f"the sweep has a step of {widest:.3g} decade, wider than 1/{MIN_POINTS_PER_DECADE} "
                               "decade")
    return freq, gain_db


def _at(freq, values, at_hz, what):
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasurementError(f"{what} at {at_hz:g} Hz lies outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(np.log10(at_hz), np.log10(freq), values))


def dc_gain_db(freq, gain_db):
    """Passband reference: the gain at the first point of the sweep."""
    freq, gain_db = _sweep(freq, gain_db)
    return float(gain_db[0])


def cutoff_hz(freq, gain_db):
    """-3 dB frequency: the last downward crossing of the reference gain less 3 dB."""
    freq, gain_db = _sweep(freq, gain_db)
    level = gain_db[0] - 3.0
    above = np.nonzero(gain_db >= level)[0]
    last = int(above[-1])
    if last == freq.size - 1:
        raise MeasurementError(f"the gain never falls 3 dB below its reference of {gain_db[0]:.3f} dB "
                               f"up to {freq[-1]:g} Hz")

    low, high = np.log10(freq[last]), np.log10(freq[last + 1])
    fraction = (gain_db[last] - level) / (gain_db[last] - gain_db[last + 1])
    cutoff = 10 ** (low + fraction * (high - low))
    if cutoff < freq[0] * 10 ** MIN_DECADES_BELOW_CUTOFF:
        raise MeasurementError(f"the cutoff {cutoff:g} Hz lies less than a decade above the first point "
                               f"{freq[0]:g} Hz, so the reference is not inside the passband")
    return float(cutoff)


def ripple_db(freq, gain_db, cutoff):
    """Peak-to-peak gain over the passband, from the first point up to cutoff / RIPPLE_EDGE_RATIO."""
    freq, gain_db = _sweep(freq, gain_db)
    if not (isinstance(cutoff, numbers.Real) and math.isfinite(cutoff) and cutoff > 0):
        raise MeasurementError(f"cutoff must be a positive frequency, not {cutoff!r}")
    edge = cutoff / RIPPLE_EDGE_RATIO
    band = gain_db[freq < edge]
    if band.size < 2:
        raise MeasurementError(f"the passband up to {edge:g} Hz holds fewer than two points of the sweep")
    band = np.append(band, _at(freq, gain_db, edge, "the ripple edge"))
    return float(band.max() - band.min())


def attenuation_db(freq, gain_db, at_hz=ATTENUATION_HZ):
    """Reference gain less the gain at at_hz."""
    freq, gain_db = _sweep(freq, gain_db)
    return float(gain_db[0] - _at(freq, gain_db, at_hz, "the attenuation"))


def ac_figures(freq, gain_db):
    """The ac bench's figures of one response, in the units that the benches print."""
    cutoff = cutoff_hz(freq, gain_db)
    return {
        "f3db_mhz": cutoff / 1e6,
        "dc_gain_db": dc_gain_db(freq, gain_db),
        "ripple_db": ripple_db(freq, gain_db, cutoff),
        "attenuation_3mhz_db": attenuation_db(freq, gain_db, ATTENUATION_HZ),
    }


# Distortion

def thd_dbc(time, signal, f0, periods=5, harmonics=9, samples_per_period=128):
    """THD of the last `periods` whole periods of f0, from harmonic 2 up to `harmonics`, in dBc.

    ngspice's time step is not uniform, so the window is resampled by a cubic spline onto a grid of
    exactly periods * samples_per_period points, which puts every harmonic on its own FFT bin.
    The fundamental must carry at least half of the window's AC power, otherwise the tone is taken
    as missing (a dead output or a wrong f0).
    """
    time, signal = _arrays(time, signal, ("time", "signal"))
    if not (isinstance(f0, numbers.Real) and math.isfinite(f0) and f0 > 0):
        raise MeasurementError(f"f0 must be a positive frequency, not {f0!r}")
    if not isinstance(periods, numbers.Integral) or isinstance(periods, bool) or periods < 1:
        raise MeasurementError(f"periods must be a positive integer, not {periods!r}")
    if not isinstance(harmonics, numbers.Integral) or not 2 <= harmonics < samples_per_period // 2:
        raise MeasurementError(f"harmonics must be an integer from 2 to {samples_per_period // 2 - 1}, "
                               f"not {harmonics!r}")

    span = periods / f0
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        held = (time[-1] - time[0]) * f0
        raise MeasurementError(f"the record holds {held:.3g} periods of {f0:g} Hz, fewer than the {periods} needed")
    start = max(start, time[0])

    count = periods * samples_per_period
    grid = start + np.arange(count) * (span / count)
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    resampled = CubicSpline(time[first:], signal[first:])(grid)

    power = np.abs(np.fft.rfft(resampled)) ** 2
    fundamental = power[periods]
    ac_power = power[1:].sum()
    if ac_power == 0 or fundamental < 0.5 * ac_power:
        raise MeasurementError(f"no fundamental at {f0:g} Hz: it carries "
                               f"{0 if ac_power == 0 else 100 * fundamental / ac_power:.3g}% of the AC power")
    distortion = power[periods * np.arange(2, harmonics + 1)].sum()
    if distortion == 0:
        raise MeasurementError("the harmonics hold exactly zero power, which no simulated waveform gives")
    return float(10 * np.log10(distortion / fundamental))


# Noise

def power_law_steps(low, high, low_power, high_power):
    """Integral of a power density over each step, taken as a power law from (low, low_power) to
    (high, high_power), the rule that ngspice applies between its points."""
    ratio = high / low
    slope = np.log(high_power / low_power) / np.log(ratio) + 1
    flat = np.abs(slope) < 1e-9
    safe = np.where(flat, 1.0, slope)
    return low_power * low * np.where(flat, np.log(ratio), (ratio ** safe - 1) / safe)


def noise_rms(freq, density):
    """RMS noise over the sweep from a density in V/sqrt(Hz), taken as a power law between points.

    The rule is exact for white and 1/f noise at any spacing. ngspice's own inoise_total refers each
    step through the gain at the step's upper end, so where the gain falls it reads high by about the
    gain's fall over one step.
    """
    freq, density = _arrays(freq, density, ("freq", "density"))
    if freq[0] <= 0 or np.any(density <= 0):
        raise MeasurementError("a noise integral needs positive frequencies and densities")
    power = density ** 2
    return float(math.sqrt(np.sum(power_law_steps(freq[:-1], freq[1:], power[:-1], power[1:]))))


# Command line

def _named(path, function, *args):
    try:
        return function(*args)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def print_figures(figures):
    """Print 'name = value' lines, a list as one line per value. Returns 1, having printed nothing, if any is not finite."""
    lines = []
    for name, value in figures.items():
        for one in value if isinstance(value, list) else [value]:
            if not math.isfinite(one):
                print(f"error: {name} is not finite", file=sys.stderr)
                return 1
            lines.append(f"{name} = {one:.6g}")
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m geoladder.measure",
                                     description="Figures of the filter from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)
    ac = commands.add_parser("ac", help="cutoff, DC gain, ripple and attenuation from 'wrdata FILE vdb(out) ...'")
    ac.add_argument("file")
    thd = commands.add_parser("thd", help="THD of a transient from 'wrdata FILE v(outp,outn)'")
    thd.add_argument("file")
    thd.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    thd.add_argument("--periods", type=int, default=5)
    thd.add_argument("--harmonics", type=int, default=9, help="highest harmonic included")
    args = parser.parse_args(argv)

    try:
        if args.command == "ac":
            freq, (gain_db, *_) = read_wrdata(args.file, None)
            figures = _named(args.file, ac_figures, freq, gain_db)
        elif args.command == "thd":
            time, (signal,) = read_wrdata(args.file, 1)
            figures = {"thd_dbc": _named(args.file, thd_dbc, time, signal, args.f0, args.periods, args.harmonics)}
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
