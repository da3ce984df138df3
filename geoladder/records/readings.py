"""Readings of the records' runs: noise totals and densities, cutoff sweeps, model errors and mismatch statistics."""

import math
import re
from pathlib import Path

import numpy as np

from .. import filterbench, measure
from ..measure import MeasurementError
from ..trim import CODES
from .settings import MISMATCH_LIMITS, NOISE_START, NOISE_STOP, NOISE_SPOTS_HZ, NOISE_TOTAL_AGREEMENT, ROOT, TARGET_HZ


def dac_sweep_analysis(deck=ROOT / "benches/dac.sp"):
    """The .control body of the sign-off's dac deck, which sweeps every code by alter and writes dac<k>.txt."""
    found = re.search(r"(?ms)^\.control\n(.*?)^\.endc", Path(deck).read_text())
    if not found or "wrdata dac" not in found[1]:
        raise ValueError(f"{deck} has no .control block that writes dac<k>.txt")
    return found[1]


# Noise readings

def noise_totals(log):
    """The input-referred and output noise totals that the noise run prints, in V rms."""
    totals = {}
    for name in ("inoise_total", "onoise_total"):
        found = re.findall(rf"(?m)^noise2\.{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise MeasurementError(f"the noise run printed {len(found)} values of {name}, not one")
        if not measure.NUMBER.fullmatch(found[0]):
            raise MeasurementError(f"{name} reads {found[0]!r}, not a number")
        value = float(found[0])
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} is {value:g}, not a positive finite noise")
        totals[name] = value
    return totals["inoise_total"], totals["onoise_total"]


def _densities(freq, *densities):
    for density in densities:
        freq, checked = measure._arrays(freq, density, ("freq", "density"))
        if freq[0] <= 0 or np.any(checked <= 0):
            raise MeasurementError("a noise integral needs positive frequencies and densities")
    return freq, [np.asarray(density, dtype=float) for density in densities]


band_rms = measure.noise_rms


def ngspice_input_total(freq, input_density, output_density):
    """The input-referred total as ngspice integrates it.

    ngspice starts each step from the previous point's output noise but refers it through the current
    point's gain. Where the gain falls toward the band edge this reads above the integral of its own
    input-referred density, most at the low codes whose cutoff lies inside the band.
    """
    freq, (input_density, output_density) = _densities(freq, input_density, output_density)
    gain = output_density / input_density
    start = (output_density[:-1] / gain[1:]) ** 2
    return float(math.sqrt(np.sum(measure.power_law_steps(freq[:-1], freq[1:], start, input_density[1:] ** 2))))


def density_at(freq, density, at_hz):
    """Density at one frequency, interpolated in log-log."""
    freq, density = measure._arrays(freq, density, ("freq", "density"))
    if np.any(density <= 0):
        raise MeasurementError("a noise density must be positive")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasurementError(f"{at_hz:g} Hz lies outside the noise sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(10 ** np.interp(np.log10(at_hz), np.log10(freq), np.log10(density)))


def noise_reading(folder, name, log):
    """Densities and totals of one noise run. The written densities must reproduce ngspice's own totals."""
    freq, (input_density, output_density) = measure.read_wrdata(Path(folder) / f"{name}_density.txt", 2)
    input_total, output_total = noise_totals(log)
    if not (math.isclose(freq[0], NOISE_START, rel_tol=1e-6) and math.isclose(freq[-1], NOISE_STOP, rel_tol=1e-6)):
        raise MeasurementError(f"the noise sweep runs from {freq[0]:g} to {freq[-1]:g} Hz, not over the band")
    ours = {"input": ngspice_input_total(freq, input_density, output_density), "output": band_rms(freq, output_density)}
    for what, total in (("input", input_total), ("output", output_total)):
        if abs(ours[what] / total - 1) > NOISE_TOTAL_AGREEMENT:
            raise MeasurementError(f"the {what} densities integrate to {ours[what]:.4g} V rms, but ngspice printed "
                                   f"{total:.4g} V rms")
    return {
        "freq": freq,
        "input_density": input_density,
        "output_density": output_density,
        "input_uvrms": input_total * 1e6,
        "input_density_uvrms": band_rms(freq, input_density) * 1e6,
        "output_uvrms": output_total * 1e6,
        "input_spots_nv": [density_at(freq, input_density, at) * 1e9 for at in NOISE_SPOTS_HZ],
        "output_spots_nv": [density_at(freq, output_density, at) * 1e9 for at in NOISE_SPOTS_HZ],
    }


# Cutoff sweeps

def sweep_reading(folder):
    """Cutoff and ripple of each code from the dac0.txt .. dac31.txt files of one sweep deck."""
    cutoffs, ripples = [], []
    for code in range(CODES):
        path = Path(folder) / f"dac{code}.txt"
        freq, (gain,) = measure.read_wrdata(path, 1)
        try:
            cutoff = measure.cutoff_hz(freq, gain)
            ripples.append(measure.ripple_db(freq, gain, cutoff))
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
        cutoffs.append(cutoff)
    return {"cutoffs_hz": cutoffs, "ripples_db": ripples}


def nearest_code(cutoffs, target_hz=TARGET_HZ):
    """The code whose cutoff lies nearest the target, the lower one on a tie."""
    values = np.asarray(cutoffs, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"a sweep needs {CODES} positive cutoffs, one for each code")
    return int(np.argmin(np.abs(values - target_hz)))


def held_codes(sweeps, trim_temp=filterbench.TRIM_TEMP, trim_vdd=filterbench.TRIM_VDD):
    """{corner: code} of the code nearest the target in each corner's sweep at the trim conditions.

    sweeps maps (corner, temp, vdd) to a reading of sweep_reading.
    """
    codes = {}
    for corner in sorted({key[0] for key in sweeps}):
        reading = sweeps.get((corner, trim_temp, trim_vdd))
        if reading is None:
            raise MeasurementError(f"{corner} has no sweep at {trim_temp:g} C and {trim_vdd:g} V to trim from")
        codes[corner] = nearest_code(reading["cutoffs_hz"])
    return codes


def model_errors(model_hz, transistor_hz):
    """Per-code error of the model's cutoff from the transistors' in %, and the code of the largest magnitude."""
    model_hz = np.asarray(model_hz, dtype=float)
    transistor_hz = np.asarray(transistor_hz, dtype=float)
    for values in (model_hz, transistor_hz):
        if values.shape != (CODES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise MeasurementError(f"a comparison needs {CODES} positive cutoffs, one for each code, on both sides")
    errors = (model_hz - transistor_hz) / transistor_hz * 100
    return errors, int(np.argmax(np.abs(errors)))


# Mismatch statistics

def sample_figures(figures):
    """A sample's figures from benches.trim_figures, with signed errors from the target."""
    try:
        return {
            "code": figures["code"],
            "trim_cutoff_mhz": figures["trim_cutoff_mhz"],
            "trim_error_pct": (figures["trim_cutoff_mhz"] * 1e6 - TARGET_HZ) / TARGET_HZ * 100,
            "held_cutoff_mhz": figures["f3db_mhz"],
            "held_error_pct": (figures["f3db_mhz"] * 1e6 - TARGET_HZ) / TARGET_HZ * 100,
            "ripple_db": figures["ripple_db"],
            "attenuation_3mhz_db": figures["attenuation_3mhz_db"],
            "trim_measurements": figures["trim_measurements"],
            "trim_bound_hit": figures["trim_bound_hit"],
        }
    except KeyError as missing:
        raise MeasurementError(f"the trim bench gave no {missing.args[0]}") from None


def statistics(samples, limit):
    """Mean, sigma, worst and its seed of one figure over {seed: figures}, the worst taken on the side of the limit."""
    seeds = sorted(samples)
    if len(seeds) < 2:
        raise MeasurementError(f"statistics of {limit.figure} need at least two samples, not {len(seeds)}")
    try:
        values = np.array([samples[seed][limit.figure] for seed in seeds], dtype=float)
    except KeyError:
        raise MeasurementError(f"a sample has no {limit.figure}") from None
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{limit.figure} holds NaN or infinity")
    if limit.magnitude:
        index = int(np.argmax(np.abs(values)))
    elif limit.greatest is not None:
        index = int(np.argmax(values))
    else:
        index = int(np.argmin(values))
    return {
        "mean": float(values.mean()),
        "sigma": float(values.std(ddof=1)),
        "worst": float(values[index]),
        "worst_seed": seeds[index],
        "met": int(sum(not limit.misses(value) for value in values)),
    }


def sample_misses(figures, limits=MISMATCH_LIMITS):
    """Text for each limit that one sample misses."""
    misses = []
    for limit in limits:
        if limit.figure not in figures:
            raise MeasurementError(f"the sample has no {limit.figure}")
        if limit.misses(figures[limit.figure]):
            misses.append(f"{limit.figure} {figures[limit.figure]:.3f} {limit.unit}")
    return misses

