"""Long records of the whole filter on transistors and with the behavioural model, outside the sign-off
(make records)."""

import argparse
import io
import math
import os
import re
import resource
import subprocess
import sys
import time
from collections import deque
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import benches, filterbench, measure, model, spice
from .measure import MeasurementError
from .trim import CODES

ROOT = spice.ROOT
BUILD = ROOT / "build/records"
TRIAL = BUILD / "trial"
TARGET_HZ = benches.TARGET_HZ
RECORDS = ("thd", "noise", "cutoff", "mismatch", "model")
NETLIST = ("the extracted ladder core (build/extracted/ladder_core.spice, capacitance only) with bias_gen, "
           "trim_dac and vcm_gen on their schematics")

# THD
THD_AMPLITUDES_MVPPD = (50, 100, 200, 300, 400)
THD_FREQUENCIES_KHZ = (50, 100, 200, 300)
THD_AMPLITUDE_SWEEP_KHZ = 200
THD_FREQUENCY_SWEEP_MVPPD = 200
THD_LIMIT_DBC = -40.0
THD_SETS = {
    "typical": {"corner": "typical", "temp": 27, "sweeps": ("amplitude", "frequency")},
    "fast_cold": {"corner": "fast_hot", "temp": -20, "sweeps": ("amplitude",)},
}

# Noise
NOISE_CODES = (0, 8, 16, 24, 31)
NOISE_TEMP = 85
NOISE_START, NOISE_STOP = 1e3, 1e6
NOISE_LIMIT_UVRMS = 150.0
NOISE_STRETCH_UVRMS = 100.0
NOISE_SPOTS_HZ = (1e3, 10e3, 100e3)
# ngspice integrates each noise source on its own and we integrate their sum, which agree to about
# 0.1% at 20 points a decade. A wider gap means a file was misread.
NOISE_TOTAL_AGREEMENT = 0.01

# Cutoff over temperature and supply
SWEEP_CORNERS = ("typical", "slow_cold", "fast_hot")
SWEEP_TEMPS = (-20, 27, 85)
SWEEP_SUPPLIES = (1.08, 1.2, 1.32)
TRIM_BAND_PCT = 3.0
HELD_BAND_PCT = 10.0
RIPPLE_LIMIT_DB = 1.0
ATTENUATION_LIMIT_DB = 26.0

def dac_sweep_analysis(deck=ROOT / "benches/dac.sp"):
    """The .control body of the sign-off's dac deck, which sweeps every code by alter and writes dac<k>.txt."""
    found = re.search(r"(?ms)^\.control\n(.*?)^\.endc", Path(deck).read_text())
    if not found or "wrdata dac" not in found[1]:
        raise ValueError(f"{deck} has no .control block that writes dac<k>.txt")
    return found[1]

# Mismatch
MISMATCH_CORNER = "slow_cold"
MISMATCH_TEMP = 85
MISMATCH_VDD = 1.08
MISMATCH_SEEDS = 100

# Behavioural model, each corner at its own supply and temperature
MODEL_AGREEMENT_PCT = 3.0


@dataclass(frozen=True)
class Limit:
    figure: str
    about: str
    unit: str
    least: float = None
    greatest: float = None
    magnitude: bool = False

    def misses(self, value):
        value = abs(value) if self.magnitude else value
        return (self.least is not None and value < self.least) or (self.greatest is not None and value > self.greatest)

    def text(self):
        if self.magnitude:
            return f"within {self.greatest:g} {self.unit}"
        bound = f"at most {self.greatest:g}" if self.greatest is not None else f"at least {self.least:g}"
        return f"{bound} {self.unit}"


MISMATCH_LIMITS = (
    Limit("trim_error_pct", "Cutoff error after trim at 27 C, 1.2 V", "%", greatest=TRIM_BAND_PCT, magnitude=True),
    Limit("held_error_pct", "Cutoff error with the code held at 85 C, 1.08 V", "%", greatest=HELD_BAND_PCT,
          magnitude=True),
    Limit("ripple_db", "Passband ripple", "dB", greatest=RIPPLE_LIMIT_DB),
    Limit("attenuation_3mhz_db", "Attenuation at 3 MHz", "dB", least=ATTENUATION_LIMIT_DB),
)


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


def _power_law_integral(low, high, low_power, high_power):
    """Integral of a power density taken as a power law from (low, low_power) to (high, high_power)."""
    ratio = high / low
    slope = np.log(high_power / low_power) / np.log(ratio) + 1
    flat = np.abs(slope) < 1e-9
    safe = np.where(flat, 1.0, slope)
    return low_power * low * np.where(flat, np.log(ratio), (ratio ** safe - 1) / safe)


def _densities(freq, *densities):
    for density in densities:
        freq, checked = measure._arrays(freq, density, ("freq", "density"))
        if freq[0] <= 0 or np.any(checked <= 0):
            raise MeasurementError("a noise integral needs positive frequencies and densities")
    return freq, [np.asarray(density, dtype=float) for density in densities]


def band_rms(freq, density):
    """RMS noise over the whole sweep from a density in V/sqrt(Hz), as a power law between points
    (exact for white and 1/f noise at any spacing)."""
    freq, (density,) = _densities(freq, density)
    power = density ** 2
    return float(math.sqrt(np.sum(_power_law_integral(freq[:-1], freq[1:], power[:-1], power[1:]))))


def ngspice_input_total(freq, input_density, output_density):
    """The input-referred total as ngspice integrates it.

    ngspice starts each step from the previous point's output noise but refers it through the current
    point's gain. Where the gain falls toward the band edge this reads above the integral of its own
    input-referred density, most at the low codes whose cutoff lies inside the band.
    """
    freq, (input_density, output_density) = _densities(freq, input_density, output_density)
    gain = output_density / input_density
    start = (output_density[:-1] / gain[1:]) ** 2
    return float(math.sqrt(np.sum(_power_law_integral(freq[:-1], freq[1:], start, input_density[1:] ** 2))))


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


# Report helpers

def list_table(header, rows):
    """An rst list-table; every row must have the header's number of cells, each on one line."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        if len(row) != len(header):
            raise ValueError(f"a table row has {len(row)} cells, but the header has {len(header)}: {row!r}")
        for index, cell in enumerate(row):
            text = str(cell)
            if "\n" in text or not text.strip():
                raise ValueError(f"a table cell must be one line of text, not {text!r}")
            lines.append(f"   {'*' if index == 0 else ' '} - {text}")
    return "\n".join(lines) + "\n"


def run_description(head, status):
    """`make records` at the commit, plus local changes when git status lists any."""
    if not re.fullmatch(r"[0-9a-f]{4,40}", head.strip()):
        raise ValueError(f"{head!r} is not a short commit hash")
    changes = " with local changes" if status.strip() else ""
    return f"``make records`` at commit {head.strip()}{changes}"


def current_run():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout
    return run_description(head, status)


def corner_text(corner, temp=None, vdd=None):
    values = spice.CORNERS[corner]
    temp = values["temp"] if temp is None else temp
    vdd = values["vdd"] if vdd is None else vdd
    return f"{corner} models ({values['process']} MOS, {values['passives']} passives), {temp:g} C, {vdd:g} V"


def joined(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# Runs

@dataclass
class Task:
    record: str
    kind: str
    key: tuple
    folder: Path
    settings: dict = field(default_factory=dict)

    @property
    def label(self):
        return f"{self.record} {self.kind} " + " ".join(str(part) for part in self.key)


@dataclass
class Result:
    task: Task
    figures: dict = None
    error: str = None
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def extracted(corner, folder, seed=None, temp=None, vdd=None):
    return filterbench.Conditions.from_environment(corner, folder, seed, temp, vdd, extracted=True)


def run_trim(task):
    record = benches.trim(extracted(task.settings["corner"], task.folder, temp=task.settings["temp"]))
    return {"code": record.code, "trim_cutoff_mhz": record.cutoff_hz / 1e6, "measured": len(record.measured),
            "bound_hit": int(record.bound_hit), "out_of_range": int(record.out_of_range)}


def run_thd(task):
    settings = task.settings
    conditions = extracted(settings["corner"], task.folder, temp=settings["temp"])
    frequency = settings["khz"] * 1e3
    time_points, signal = filterbench.transient(conditions, settings["code"], "thd", settings["mvppd"] / 2000,
                                                frequency, benches.THD_PERIODS)
    return {"thd_dbc": measure.thd_dbc(time_points, signal, frequency, periods=benches.THD_KEPT)}


def clear(folder, pattern):
    """Remove the files of an earlier run, which would otherwise pass for this run's if it stopped early."""
    for path in Path(folder).glob(pattern):
        path.unlink()


def run_noise(task):
    clear(task.folder, "noise_density.txt")
    conditions = extracted("typical", task.folder, temp=NOISE_TEMP)
    analysis = (f"noise v(outp,outn) vsig dec 20 {NOISE_START:g} {NOISE_STOP:g}\n"
                "wrdata noise_density.txt noise1.inoise_spectrum noise1.onoise_spectrum\n"
                "print noise2.inoise_total\nprint noise2.onoise_total")
    log = spice.run(filterbench.deck(conditions, task.settings["code"], analysis), task.folder, "noise")
    return noise_reading(task.folder, "noise", log)


def run_sweep(task):
    clear(task.folder, "dac*.txt")
    settings = task.settings
    conditions = extracted(settings["corner"], task.folder, temp=settings["temp"], vdd=settings["vdd"])
    spice.run(filterbench.deck(conditions, 0, dac_sweep_analysis(), options=".option klu"), task.folder, "sweep")
    return sweep_reading(task.folder)


def run_sample(task):
    conditions = extracted(MISMATCH_CORNER, task.folder, task.settings["seed"], MISMATCH_TEMP, MISMATCH_VDD)
    return sample_figures(benches.trim_figures(conditions))


class ModelLadder:
    """The model ladder at one set of conditions: compiled model, node capacitances and a fit a code."""

    def __init__(self, corner, folder, temp=None, vdd=None):
        self.conditions = extracted(corner, folder, temp=temp, vdd=vdd)
        model.compile_model(folder)
        text = model.netlist_text(self.conditions)
        self.defined = set(model.subcircuits(text))
        self.capacitances = model.node_capacitances(self.conditions, text)

    def characterise(self, code):
        return model.characterise(self.conditions, code, self.defined)


def run_model_cutoff(task):
    """Model cutoff and ripple of every code at the corner's own supply and temperature."""
    ladder = ModelLadder(task.settings["corner"], task.folder)
    cutoffs, ripples = [], []
    for code in range(CODES):
        freq, gain = model.ac_response(ladder.conditions, ladder.characterise(code), ladder.capacitances,
                                       f"model_code{code}")
        cutoff = measure.cutoff_hz(freq, gain)
        cutoffs.append(cutoff)
        ripples.append(measure.ripple_db(freq, gain, cutoff))
    return {"cutoffs_hz": cutoffs, "ripples_db": ripples}


def run_model_thd(task):
    """Model THD at every point of a THD set, at the code its trim picked on the transistors."""
    settings = task.settings
    ladder = ModelLadder(settings["corner"], task.folder, temp=settings["temp"])
    characterised = ladder.characterise(settings["code"])
    points = {}
    for mvppd, khz in thd_points(settings["set"]):
        frequency = khz * 1e3
        time_points, signal = model.transient(ladder.conditions, characterised, ladder.capacitances,
                                              f"thd_{mvppd}_{khz}", mvppd / 2000, frequency, benches.THD_PERIODS)
        points[(mvppd, khz)] = measure.thd_dbc(time_points, signal, frequency, periods=benches.THD_KEPT)
    return {"code": settings["code"], "thd_dbc": points}


def run_model_noise(task):
    """Model input-referred noise of every code, integrated over the band."""
    ladder = ModelLadder("typical", task.folder, temp=NOISE_TEMP)
    totals = []
    for code in range(CODES):
        freq, density = model.noise_density(ladder.conditions, ladder.characterise(code), ladder.capacitances,
                                            f"noise_code{code}", NOISE_START, NOISE_STOP)
        totals.append(band_rms(freq, density) * 1e6)
    return {"input_density_uvrms": totals}


RUNNERS = {"trim": run_trim, "thd": run_thd, "noise": run_noise, "sweep": run_sweep, "sample": run_sample,
           "model_cutoff": run_model_cutoff, "model_thd": run_model_thd, "model_noise": run_model_noise}


def execute(task):
    wall, cpu = time.monotonic(), cpu_seconds()
    try:
        figures, error = RUNNERS[task.kind](task), None
    except (spice.SimulationError, MeasurementError, ValueError, OSError) as failure:
        figures, error = None, str(failure)
    return Result(task, figures, error, cpu_seconds() - cpu, time.monotonic() - wall)


def thd_points(name):
    sweeps = THD_SETS[name]["sweeps"]
    points = [(mvppd, THD_AMPLITUDE_SWEEP_KHZ) for mvppd in THD_AMPLITUDES_MVPPD]
    if "frequency" in sweeps:
        points += [(THD_FREQUENCY_SWEEP_MVPPD, khz) for khz in THD_FREQUENCIES_KHZ
                   if (THD_FREQUENCY_SWEEP_MVPPD, khz) not in points]
    return points


def tasks(build, only, seeds):
    """The first tasks in the order they should start. The THD points follow their trims."""
    found = []
    # The THD sets' trims feed the transistor points, the model points or both.
    follow = tuple(record for record in ("thd", "model") if record in only)
    if follow:
        for name, values in THD_SETS.items():
            found.append(Task("thd", "trim", (name,), build / "thd" / name / "trim",
                              {"corner": values["corner"], "temp": values["temp"], "set": name, "follow": follow}))
    if "cutoff" in only:
        for corner in SWEEP_CORNERS:
            for temp in SWEEP_TEMPS:
                for vdd in SWEEP_SUPPLIES:
                    found.append(Task("cutoff", "sweep", (corner, temp, vdd),
                                      build / "cutoff" / f"{corner}_{temp}C_{vdd:g}V",
                                      {"corner": corner, "temp": temp, "vdd": vdd}))
    if "noise" in only:
        for code in NOISE_CODES:
            found.append(Task("noise", "noise", (code,), build / "noise" / f"code{code}", {"code": code}))
    if "model" in only:
        for corner in SWEEP_CORNERS:
            found.append(Task("model", "model_cutoff", (corner,), build / "model" / f"cutoff_{corner}",
                              {"corner": corner}))
        found.append(Task("model", "model_noise", ("typical",), build / "model" / "noise", {}))
    if "mismatch" in only:
        for seed in range(1, seeds + 1):
            found.append(Task("mismatch", "sample", (seed,), build / "mismatch" / f"seed{seed}", {"seed": seed}))
    return found


def follow_ups(result):
    task = result.task
    if task.kind != "trim":
        return [], []
    name = task.settings["set"]
    values = THD_SETS[name]
    follow = task.settings["follow"]
    points = []
    if "model" in follow:
        points.append(Task("model", "model_thd", (name,), task.folder.parent.parent.parent / "model" / f"thd_{name}",
                           {"corner": values["corner"], "temp": values["temp"], "set": name}))
    if "thd" in follow:
        points += [Task("thd", "thd", (name, mvppd, khz), task.folder.parent / f"{mvppd}mvppd_{khz}khz",
                        {"corner": values["corner"], "temp": values["temp"], "mvppd": mvppd, "khz": khz, "set": name})
                   for mvppd, khz in thd_points(name)]
    ready, skipped = [], []
    for point in points:
        if result.error:
            skipped.append(Result(point, error=f"not run, because the trim failed ({result.error})"))
        else:
            point.settings["code"] = result.figures["code"]
            ready.append(point)
    return ready, skipped


def summary(result):
    if result.error:
        return f"failed: {result.error}"
    figures = result.figures
    kind = result.task.kind
    if kind == "trim":
        return f"code {figures['code']}, {figures['trim_cutoff_mhz']:.4f} MHz"
    if kind == "thd":
        return f"{figures['thd_dbc']:.2f} dBc"
    if kind == "noise":
        return f"{figures['input_uvrms']:.2f} uVrms input, {figures['output_uvrms']:.2f} uVrms output"
    if kind == "model_cutoff":
        cutoffs = figures["cutoffs_hz"]
        return f"model {cutoffs[0] / 1e6:.4f} to {cutoffs[-1] / 1e6:.4f} MHz"
    if kind == "model_thd":
        return "model " + ", ".join(f"{thd:.1f}" for thd in figures["thd_dbc"].values()) + " dBc"
    if kind == "model_noise":
        totals = figures["input_density_uvrms"]
        return f"model {totals[0]:.1f} to {totals[-1]:.1f} uVrms input"
    if kind == "sweep":
        cutoffs = figures["cutoffs_hz"]
        return f"{cutoffs[0] / 1e6:.4f} to {cutoffs[-1] / 1e6:.4f} MHz, ripple up to {max(figures['ripples_db']):.3f} dB"
    return (f"code {figures['code']}, trim {figures['trim_error_pct']:+.2f} %, held {figures['held_error_pct']:+.2f} %, "
            f"ripple {figures['ripple_db']:.3f} dB")


def run_all(first, workers):
    queue = deque(first)
    results, running = [], {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        while queue or running:
            while queue and len(running) < workers:
                task = queue.popleft()
                running[pool.submit(execute, task)] = task
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                task = running.pop(future)
                try:
                    result = future.result()
                except Exception as crash:
                    result = Result(task, error=f"the worker crashed ({type(crash).__name__}: {crash})")
                results.append(result)
                print(f"{task.label}: {summary(result)} ({result.cpu_seconds:.0f} s CPU)", flush=True)
                ready, skipped = follow_ups(result)
                queue.extendleft(reversed(ready))
                for one in skipped:
                    results.append(one)
                    print(f"{one.task.label}: {summary(one)}", flush=True)
    return results


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    return plt


def save(figure, path):
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    pyplot().close(figure)

    # A palette of 64 colours keeps the plots near a third of their full-colour size.
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def plain_log_axis(axis):
    from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

    axis.set_major_locator(LogLocator(subs=(1, 2, 3, 5)))
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(NullFormatter())


def plot_thd(results, path):
    plt = pyplot()
    figure, (by_amplitude, by_frequency) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for name, label in (("typical", "typical, 27 C"), ("fast_cold", "fast_hot models, -20 C")):
        points = {result.task.key[1:]: result.figures["thd_dbc"] for result in results
                  if result.task.kind == "thd" and result.task.key[0] == name and result.figures}
        amplitudes = [(mvppd, points[(mvppd, THD_AMPLITUDE_SWEEP_KHZ)]) for mvppd in THD_AMPLITUDES_MVPPD
                      if (mvppd, THD_AMPLITUDE_SWEEP_KHZ) in points]
        frequencies = [(khz, points[(THD_FREQUENCY_SWEEP_MVPPD, khz)]) for khz in THD_FREQUENCIES_KHZ
                       if (THD_FREQUENCY_SWEEP_MVPPD, khz) in points]
        if amplitudes:
            by_amplitude.plot(*zip(*amplitudes), marker="o", label=label)
        if frequencies and "frequency" in THD_SETS[name]["sweeps"]:
            by_frequency.plot(*zip(*frequencies), marker="o", label=label)
    for axes, xlabel, title in ((by_amplitude, "amplitude (mVppd)", f"at {THD_AMPLITUDE_SWEEP_KHZ} kHz"),
                                (by_frequency, "frequency (kHz)", f"at {THD_FREQUENCY_SWEEP_MVPPD} mVppd")):
        axes.axhline(THD_LIMIT_DBC, color="red", linewidth=0.8, linestyle="--", label="limit")
        axes.set_xlabel(xlabel)
        axes.set_ylabel("THD (dBc)")
        axes.set_title(title)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    save(figure, path)


def plot_noise(readings, path):
    plt = pyplot()
    figure, (inputs, outputs) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for code, reading in sorted(readings.items()):
        inputs.loglog(reading["freq"], reading["input_density"] * 1e9, label=f"code {code}")
        outputs.loglog(reading["freq"], reading["output_density"] * 1e9, label=f"code {code}")
    for axes, title in ((inputs, "input-referred"), (outputs, "output")):
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("density (nV/√Hz)")
        axes.set_title(f"{title}, typical, {NOISE_TEMP} C")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8)
        plain_log_axis(axes.yaxis)
    save(figure, path)


def plot_cutoff(sweeps, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    codes = np.arange(CODES)
    for corner in SWEEP_CORNERS:
        rows = [sweeps[key]["cutoffs_hz"] for key in sweeps if key[0] == corner]
        if not rows:
            continue
        spread = np.array(rows) / 1e6
        middle = sweeps.get((corner, filterbench.TRIM_TEMP, filterbench.TRIM_VDD))
        colour = None
        if middle:
            (line,) = axes.plot(codes, np.array(middle["cutoffs_hz"]) / 1e6, marker=".", label=f"{corner}, 27 C, 1.2 V")
            colour = line.get_color()
        axes.fill_between(codes, spread.min(axis=0), spread.max(axis=0), alpha=0.2, color=colour)
    axes.axhspan(1 - TRIM_BAND_PCT / 100, 1 + TRIM_BAND_PCT / 100, color="grey", alpha=0.3, label="0.97 to 1.03 MHz")
    axes.set_xlabel("trim code")
    axes.set_ylabel("cutoff (MHz)")
    axes.set_title("cutoff against code, shaded over -20 to 85 C and 1.08 to 1.32 V", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_mismatch(samples, path):
    plt = pyplot()
    figure, (errors, ripples) = plt.subplots(1, 2, figsize=(8.0, 3.2))
    errors.hist([figures["held_error_pct"] for figures in samples.values()], bins=20)
    errors.axvline(-HELD_BAND_PCT, color="red", linewidth=0.8, linestyle="--")
    errors.axvline(HELD_BAND_PCT, color="red", linewidth=0.8, linestyle="--")
    errors.set_xlabel("held cutoff error from 1.0 MHz (%)")
    ripples.hist([figures["ripple_db"] for figures in samples.values()], bins=20)
    ripples.axvline(RIPPLE_LIMIT_DB, color="red", linewidth=0.8, linestyle="--")
    ripples.set_xlabel("passband ripple (dB)")
    for axes in (errors, ripples):
        axes.set_ylabel("samples")
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"{len(samples)} samples, {MISMATCH_CORNER} models, {MISMATCH_TEMP} C, {MISMATCH_VDD:g} V",
                    fontsize=10)
    save(figure, path)


def plot_model(results, path):
    plt = pyplot()
    figure, (cutoff, thd, noise) = plt.subplots(1, 3, figsize=(10.5, 3.3))
    sweeps = {result.task.key: result.figures for result in results if result.task.kind == "sweep" and result.figures}
    for result in results:
        if result.task.kind != "model_cutoff" or not result.figures:
            continue
        corner = result.task.key[0]
        values = spice.CORNERS[corner]
        reading = sweeps.get((corner, values["temp"], values["vdd"]))
        if reading:
            errors, _ = model_errors(result.figures["cutoffs_hz"], reading["cutoffs_hz"])
            cutoff.plot(np.arange(CODES), errors, marker=".", label=corner)
    cutoff.axhline(-MODEL_AGREEMENT_PCT, color="red", linewidth=0.8, linestyle="--")
    cutoff.axhline(MODEL_AGREEMENT_PCT, color="red", linewidth=0.8, linestyle="--")
    cutoff.set_xlabel("trim code")
    cutoff.set_ylabel("model - transistors (%)")
    cutoff.set_title("cutoff", fontsize=10)

    for result in results:
        if result.task.kind != "model_thd" or not result.figures:
            continue
        name = result.task.key[0]
        model_points = result.figures["thd_dbc"]
        amplitudes = [(mvppd, model_points[(mvppd, khz)]) for mvppd, khz in model_points if khz == THD_AMPLITUDE_SWEEP_KHZ]
        (line,) = thd.plot(*zip(*sorted(amplitudes)), label=f"{name}, model")
        transistors = sorted((one.task.key[1], one.figures["thd_dbc"]) for one in results
                             if one.task.kind == "thd" and one.figures and one.task.key[0] == name
                             and one.task.key[2] == THD_AMPLITUDE_SWEEP_KHZ)
        if transistors:
            thd.plot(*zip(*transistors), linestyle="none", marker="o", color=line.get_color(),
                     label=f"{name}, transistors")
    thd.axhline(THD_LIMIT_DBC, color="red", linewidth=0.8, linestyle="--")
    thd.set_xlabel(f"amplitude at {THD_AMPLITUDE_SWEEP_KHZ} kHz (mVppd)")
    thd.set_ylabel("THD (dBc)")
    thd.set_title("THD", fontsize=10)

    for result in results:
        if result.task.kind == "model_noise" and result.figures:
            noise.plot(np.arange(CODES), result.figures["input_density_uvrms"], label="model")
    transistors = sorted((one.task.key[0], one.figures["input_density_uvrms"]) for one in results
                         if one.task.kind == "noise" and one.figures)
    if transistors:
        noise.plot(*zip(*transistors), linestyle="none", marker="o", label="transistors")
    noise.set_xlabel("trim code")
    noise.set_ylabel("input-referred (uVrms)")
    noise.set_title(f"noise, 1 kHz to 1 MHz, typical, {NOISE_TEMP} C", fontsize=10)
    for axes in (cutoff, thd, noise):
        axes.grid(True, linewidth=0.3)
        if axes.get_legend_handles_labels()[0]:
            axes.legend(fontsize=7)
    save(figure, path)


# Report sections

def failures(results):
    # Errors name run folders under the repository, which the report gives relative to it.
    rows = [[result.task.label, f"``{result.error.replace(f'{ROOT}/', '')}``"] for result in results if result.error]
    if not rows:
        return ""
    return ("These runs failed and are counted as misses:\n\n" + list_table(["Run", "Error"], rows) + "\n")


def thd_section(results, plots):
    trims = {result.task.key[0]: result for result in results if result.task.kind == "trim"}
    points = [result for result in results if result.task.kind == "thd"]
    conditions = []
    for name, values in THD_SETS.items():
        if name in trims:
            trim = trims[name]
            code = f"code {trim.figures['code']}" if trim.figures else "no code, because its trim failed"
            conditions.append(f"The {name} set runs with {corner_text(values['corner'], values['temp'])}, at {code}.")
    lines = [
        "THD against amplitude and frequency", "-----------------------------------", "",
        " ".join(conditions) + " Each code was picked by the production trim at 27 C and 1.2 V with the set's own "
        f"models. The netlist is {NETLIST}, without mismatch. The amplitude sweep runs at "
        f"{THD_AMPLITUDE_SWEEP_KHZ} kHz and the frequency sweep at {THD_FREQUENCY_SWEEP_MVPPD} mVppd. THD is read "
        f"as the thd bench reads it, from harmonics 2 to 9 in the last {benches.THD_KEPT} of {benches.THD_PERIODS} "
        "periods at the output. Note that the filter attenuates every harmonic above its cutoff (from the 4th "
        "harmonic of 300 kHz and the 5th of 200 kHz), so at the higher frequencies the figure understates the "
        "distortion made inside the ladder. The fast_cold set is the sign-off's thd_fast_cold row, the corner "
        "with the worst THD.",
        "",
    ]

    rows, at_row, above, failed = [], [], [], []
    order = list(THD_SETS)
    for result in sorted(points, key=lambda one: (order.index(one.task.key[0]), one.task.key[2], one.task.key[1])):
        name, mvppd, khz = result.task.key
        values = THD_SETS[name]
        where = f"{name} at {mvppd} mVppd and {khz} kHz"
        if result.figures:
            thd = result.figures["thd_dbc"]
            shown, verdict = f"{thd:.2f}", "met" if thd <= THD_LIMIT_DBC else "above -40 dBc"
            if (mvppd, khz) == (THD_FREQUENCY_SWEEP_MVPPD, THD_AMPLITUDE_SWEEP_KHZ):
                at_row.append((name, thd))
            elif thd > THD_LIMIT_DBC:
                above.append(f"{where} ({thd:.1f} dBc)")
        else:
            shown, verdict = "failed", "run failed"
            failed.append(where)
        rows.append([values["corner"], f"{values['temp']:g}", f"{spice.CORNERS[values['corner']]['vdd']:g}",
                     result.task.settings.get("code", "none"), mvppd, khz, shown, verdict])
    lines.append(list_table(["Models", "Temp (C)", "Supply (V)", "Code", "Amplitude (mVppd)", "Frequency (kHz)",
                             "THD (dBc)", "Against -40 dBc"], rows))
    lines += ["", f".. image:: {plots}/records_thd.png", ""]

    verdicts = []
    if at_row:
        missed = [name for name, thd in at_row if thd > THD_LIMIT_DBC]
        figures = joined([f"{thd:.1f} dBc in the {name} set" for name, thd in at_row])
        verdicts.append(f"At 200 mVppd and 200 kHz, where the specification's -40 dBc applies, THD is {figures}, "
                        + (f"so the {joined(missed)} set misses it." if missed else "which meets it."))
    verdicts.append(f"Away from that point these exceed -40 dBc: {joined(above)}." if above
                    else "Every other point is below -40 dBc as well.")
    if failed:
        verdicts.append(f"These points did not run: {joined(failed)}.")
    lines.append(" ".join(verdicts))
    lines += ["", failures([result for result in results if result.task.record == "thd" and result.error])]
    return "\n".join(lines)


def noise_section(results, plots):
    readings = {result.task.key[0]: result.figures for result in results
                if result.task.kind == "noise" and result.figures}
    spots = " / ".join(f"{at / 1e3:g} kHz" for at in NOISE_SPOTS_HZ)
    lines = [
        "Noise against the trim code", "---------------------------", "",
        f"Each code runs .noise at {corner_text('typical', NOISE_TEMP)}, from {NOISE_START / 1e3:g} kHz to "
        f"{NOISE_STOP / 1e6:g} MHz at 20 points a decade, flicker noise included. The netlist is {NETLIST}, "
        "without mismatch. The input-referred density is referred to the differential source, and the output "
        "density is taken across outp and outn. The input-referred total is ngspice's inoise_total, as in the "
        "sign-off's noise row, and the limit is judged on it. ngspice refers the noise at the start of each "
        "integration step through the gain at its end, so where the gain falls toward the band edge this total "
        "reads above the integral of the input-referred density itself, which is shown beside it. The gap is "
        "largest at the low codes, whose cutoff lies inside the band. Both totals were checked against the "
        "written densities.",
        "",
    ]
    rows, misses = [], []
    for code in NOISE_CODES:
        reading = readings.get(code)
        if reading is None:
            rows.append([code] + ["failed"] * 5 + ["run failed"])
            misses.append(f"code {code} (run failed)")
            continue
        total = reading["input_uvrms"]
        verdict = "met" if total <= NOISE_LIMIT_UVRMS else "above 150 uVrms"
        if total > NOISE_LIMIT_UVRMS:
            misses.append(f"code {code} ({total:.1f} uVrms)")
        elif total > NOISE_STRETCH_UVRMS:
            verdict = "met, above the 100 uVrms stretch goal"
        rows.append([code, f"{total:.1f}", f"{reading['input_density_uvrms']:.1f}", f"{reading['output_uvrms']:.1f}",
                     " / ".join(f"{value:.0f}" for value in reading["input_spots_nv"]),
                     " / ".join(f"{value:.0f}" for value in reading["output_spots_nv"]), verdict])
    lines.append(list_table(["Code", "Input-referred, inoise_total (uVrms)", "Input-referred, density integral (uVrms)",
                             "Output (uVrms)",
                             f"Input density at {spots} (nV/√Hz)", f"Output density at {spots} (nV/√Hz)",
                             "Against 150 uVrms"], rows))
    lines += ["", f".. image:: {plots}/records_noise.png", ""]
    if misses:
        lines.append(f"These codes exceed the specification's 150 uVrms or did not run: {joined(misses)}.")
    else:
        lines.append("Every code meets the specification's 150 uVrms of integrated input-referred noise.")
    lines += ["", failures([result for result in results if result.task.record == "noise" and result.error])]
    return "\n".join(lines)


def cutoff_section(results, plots):
    sweeps = {result.task.key: result.figures for result in results if result.task.kind == "sweep" and result.figures}
    lines = [
        "Cutoff and ripple over temperature and supply", "---------------------------------------------", "",
        f"One deck a condition runs the control block of benches/dac.sp, which sweeps all {CODES} codes by alter from 10 kHz to 3 MHz at "
        f"40 points a decade, with KLU (AC only). The netlist is {NETLIST}, without mismatch. Each corner's models "
        f"run at every pair of {joined([f'{temp:g}' for temp in SWEEP_TEMPS])} C and "
        f"{joined([f'{vdd:g}' for vdd in SWEEP_SUPPLIES])} V. The held code is the code nearest 1.0 MHz in the "
        "corner's own sweep at 27 C and 1.2 V, which is the code the production trim picks, and the table shows "
        "it held at every condition. Ripple is read at every code, and the worst code is shown too.",
        "",
    ]
    try:
        codes = held_codes(sweeps)
    except MeasurementError as error:
        codes = {}
        lines += [f"No held code could be found: {error}.", ""]
    rows, misses, wide = [], [], []
    for corner in SWEEP_CORNERS:
        for temp in SWEEP_TEMPS:
            for vdd in SWEEP_SUPPLIES:
                reading = sweeps.get((corner, temp, vdd))
                if reading is None:
                    rows.append([corner, f"{temp:g}", f"{vdd:g}"] + ["failed"] * 8)
                    misses.append(f"{corner} at {temp:g} C and {vdd:g} V (run failed)")
                    continue
                cutoffs = np.array(reading["cutoffs_hz"]) / 1e6
                ripples = reading["ripples_db"]
                worst = int(np.argmax(ripples))
                code = codes.get(corner)
                if code is None:
                    held = ["none", "none", "none", "none"]
                else:
                    error = (cutoffs[code] - 1.0) * 100
                    band = TRIM_BAND_PCT if (temp, vdd) == (filterbench.TRIM_TEMP, filterbench.TRIM_VDD) else HELD_BAND_PCT
                    if abs(error) > band:
                        misses.append(f"{corner} at {temp:g} C and {vdd:g} V, cutoff {error:+.2f} % at code {code}")
                    if ripples[code] > RIPPLE_LIMIT_DB:
                        misses.append(f"{corner} at {temp:g} C and {vdd:g} V, ripple {ripples[code]:.3f} dB at code {code}")
                    held = [code, f"{cutoffs[code]:.4f}", f"{error:+.2f}", f"{ripples[code]:.3f}"]
                if ripples[worst] > RIPPLE_LIMIT_DB and worst != code:
                    wide.append(f"{corner} at {temp:g} C and {vdd:g} V ({ripples[worst]:.3f} dB at code {worst})")
                rows.append([corner, f"{temp:g}", f"{vdd:g}", f"{cutoffs[0]:.4f}", f"{cutoffs[16]:.4f}",
                             f"{cutoffs[31]:.4f}", *held, f"{ripples[worst]:.3f} (code {worst})"])
    lines.append(list_table(["Models", "Temp (C)", "Supply (V)", "Code 0 (MHz)", "Code 16 (MHz)", "Code 31 (MHz)",
                             "Held code", "Held cutoff (MHz)", "Error (%)", "Ripple at held code (dB)",
                             "Worst ripple, any code (dB)"], rows))
    lines += ["", f".. image:: {plots}/records_cutoff.png", ""]
    if misses:
        lines.append("These figures miss the specification's rows (3 % after trim at 27 C and 1.2 V, 10 % held, "
                     f"1 dB of ripple at the held code) or did not run: {joined(misses)}.")
    else:
        lines.append("The held code meets the specification's 3 % at 27 C and 1.2 V, its 10 % at every other "
                     "condition and its 1 dB of ripple everywhere.")
    if wide:
        lines.append(f"The ripple also exceeds 1 dB at codes that the trim does not pick there: {joined(wide)}.")
    lines += ["", failures([result for result in results if result.task.record == "cutoff" and result.error])]
    return "\n".join(lines)


def mismatch_section(results, plots, seeds):
    done = {result.task.key[0]: result for result in results if result.task.kind == "sample"}
    samples = {seed: result.figures for seed, result in done.items() if result.figures}
    cpu = [result.cpu_seconds for result in done.values() if result.figures]
    lines = [
        "Mismatch at slow_cold, 85 C, 1.08 V", "-----------------------------------", "",
        f"Each of the fixed seeds 1 to {seeds} draws one mismatch sample with {MISMATCH_CORNER}'s models "
        f"({spice.CORNERS[MISMATCH_CORNER]['process']} MOS, {spice.CORNERS[MISMATCH_CORNER]['passives']} passives, "
        "mismatch libraries). The production trim runs at 27 C and 1.2 V on the sample, and the code it picks is "
        f"held at {MISMATCH_TEMP} C and {MISMATCH_VDD:g} V. The netlist is {NETLIST}. "
        f"A sample took {np.mean(cpu) if cpu else float('nan'):.0f} s of CPU on average (one trim and one held run).",
        "",
    ]
    if len(samples) >= 2:
        rows = []
        for limit in MISMATCH_LIMITS:
            found = statistics(samples, limit)
            rows.append([limit.about, f"{found['mean']:+.3f}" if limit.magnitude else f"{found['mean']:.3f}",
                         f"{found['sigma']:.3f}", f"{found['worst']:.3f} (seed {found['worst_seed']})",
                         limit.text(), f"{found['met']} of {len(done)}"])
        lines.append(list_table(["Figure", "Mean", "Sigma", "Worst", "Limit", "Samples meeting it"], rows))
        codes = [figures["code"] for figures in samples.values()]
        trimmed = [figures["trim_cutoff_mhz"] for figures in samples.values()]
        bound = sum(figures["trim_bound_hit"] for figures in samples.values())
        lines += ["", f"The trim picked codes {min(codes)} to {max(codes)}, with trimmed cutoffs from {min(trimmed):.4f} "
                  f"to {max(trimmed):.4f} MHz at 27 C, and stopped at its measurement bound in {bound} samples.", ""]
    else:
        lines += ["Fewer than two samples ran, so there are no statistics.", ""]

    miss_rows = []
    for seed in sorted(done):
        result = done[seed]
        if result.error:
            miss_rows.append([seed, "none", "run failed", "run failed", "run failed", result.error])
            continue
        figures = result.figures
        misses = sample_misses(figures)
        if misses:
            miss_rows.append([seed, figures["code"], f"{figures['trim_error_pct']:+.2f}",
                              f"{figures['held_error_pct']:+.2f}", f"{figures['ripple_db']:.3f}", "; ".join(misses)])
    if miss_rows:
        lines.append(f"{len(miss_rows)} of {len(done)} samples miss a row of the specification or did not run:")
        lines += ["", list_table(["Seed", "Code", "Trim error (%)", "Held error (%)", "Ripple (dB)", "Misses"],
                                 miss_rows)]
    else:
        lines.append(f"All {len(done)} samples meet the specification's four rows.")
    if len(samples) >= 2:
        lines += ["", f".. image:: {plots}/records_mismatch.png", ""]
    return "\n".join(lines) + "\n"


def model_section(results, plots):
    sweeps = {result.task.key: result.figures for result in results if result.task.kind == "sweep" and result.figures}
    lines = [
        "Behavioural model against the transistors", "-----------------------------------------", "",
        "The model ladder of model/transconductor.va runs with the cells fitted on their schematics at each "
        "corner and code, biased through the real bias_gen, trim_dac and vcm_gen, and with the node capacitances "
        "of the extracted core, as the sign-off's model bench builds it (geoladder/model.py). Here it runs at "
        f"all {CODES} codes, at each corner's own supply and temperature, and its figures stand beside the "
        "transistor records above. The model carries no mismatch.",
        "",
    ]
    rows, misses = [], []
    for corner in SWEEP_CORNERS:
        values = spice.CORNERS[corner]
        result = next((one for one in results if one.task.kind == "model_cutoff" and one.task.key == (corner,)), None)
        reading = sweeps.get((corner, values["temp"], values["vdd"]))
        if result is None or not result.figures or reading is None:
            why = "the model run failed" if result is None or not result.figures else "the transistor sweep is missing"
            rows.append([corner] + ["none"] * 5 + [why])
            misses.append(f"{corner} ({why})")
            continue
        errors, worst = model_errors(result.figures["cutoffs_hz"], reading["cutoffs_hz"])
        verdict = "met" if abs(errors[worst]) <= MODEL_AGREEMENT_PCT else "above 3 %"
        if verdict != "met":
            misses.append(f"{corner} ({errors[worst]:+.2f} % at code {worst})")
        model_mhz = np.array(result.figures["cutoffs_hz"]) / 1e6
        rows.append([corner_text(corner), f"{model_mhz[0]:.4f}", f"{model_mhz[16]:.4f}", f"{model_mhz[31]:.4f}",
                     f"{errors[worst]:+.2f} (code {worst})", f"{max(result.figures['ripples_db']):.3f}", verdict])
    lines.append(list_table(["Models", "Model, code 0 (MHz)", "Model, code 16 (MHz)", "Model, code 31 (MHz)",
                             "Largest error from the transistors (%)", "Model's worst ripple (dB)",
                             "Against 3 %"], rows))
    lines.append("")
    lines.append("These cutoffs miss the specification's 3 % of model agreement or did not run: "
                 f"{joined(misses)}." if misses else
                 f"The model's cutoff lies within the specification's 3 % of the transistors' at every code of every corner.")
    lines.append("")

    rows = []
    for result in results:
        if result.task.kind != "model_thd":
            continue
        name = result.task.key[0]
        if not result.figures:
            rows.append([name, "none", "none", "none", "failed", "failed"])
            continue
        transistors = {one.task.key[1:]: one.figures["thd_dbc"] for one in results
                       if one.task.kind == "thd" and one.figures and one.task.key[0] == name}
        for (mvppd, khz), thd in sorted(result.figures["thd_dbc"].items(), key=lambda item: (item[0][1], item[0][0])):
            other = transistors.get((mvppd, khz))
            rows.append([name, result.figures["code"], mvppd, khz, f"{thd:.2f}",
                         "not run" if other is None else f"{other:.2f}"])
    if rows:
        lines += ["The model's THD comes from its cubic term alone, fitted over +-0.2 V of cell input. It runs at the "
                  "code that the production trim picked on the transistors for each THD set.", "",
                  list_table(["Set", "Code", "Amplitude (mVppd)", "Frequency (kHz)", "Model THD (dBc)",
                              "Transistors' THD (dBc)"], rows), ""]

    noise = next((one for one in results if one.task.kind == "model_noise"), None)
    if noise is not None:
        if noise.figures:
            totals = noise.figures["input_density_uvrms"]
            transistors = {one.task.key[0]: one.figures["input_density_uvrms"] for one in results
                           if one.task.kind == "noise" and one.figures}
            rows = [[code, f"{totals[code]:.1f}",
                     f"{transistors[code]:.1f}" if code in transistors else "not run"] for code in range(CODES)
                    if code in transistors or code % 4 == 0 or code == CODES - 1]
            lines += [f"The model's noise is each cell's white and flicker output current, fitted on its schematic, "
                      f"at {corner_text('typical', NOISE_TEMP)}. Both columns integrate the input-referred density "
                      "over 1 kHz to 1 MHz.", "",
                      list_table(["Code", "Model (uVrms)", "Transistors (uVrms)"], rows), ""]
        else:
            lines += [f"The model's noise run failed: {noise.error}", ""]
    lines += [f".. image:: {plots}/records_model.png", ""]
    lines += ["", failures([result for result in results if result.task.record == "model" and result.error])]
    return "\n".join(lines)


def report(results, only, seeds, workers, wall, cpu, run, plots="plots"):
    corners = [[name, values["process"], values["passives"], f"{values['temp']:g}", f"{values['vdd']:g}"]
               for name, values in spice.CORNERS.items()]
    lines = [
        ".. This file is generated by python3 -m geoladder.records (geoladder/records.py, make records). Do not edit.",
        "",
        "Long records",
        "============",
        "",
        "These records are too long for the sign-off. The first four simulate the whole channel_filter on "
        f"transistors in ngspice, one thread a run, with {NETLIST}, and the last runs the behavioural model "
        "beside them. They were made by {run}, in {wall / 60:.1f} minutes of wall time and "
        f"{cpu / 3600:.2f} CPU-hours on {workers} workers. The models of each corner are the sign-off's:",
        "",
        list_table(["Corner", "MOS", "Passives", "Temp (C)", "Supply (V)"], corners),
        "A run that failed is listed in its record with its error.",
        "",
    ]
    if set(only) != set(RECORDS) or ("mismatch" in only and seeds != MISMATCH_SEEDS):
        lines += [f"This is a trial run of {joined(sorted(only))} only"
                  f"{f', with {seeds} mismatch seeds' if 'mismatch' in only else ''}.", ""]
    sections = {"thd": thd_section, "noise": noise_section, "cutoff": cutoff_section, "model": model_section}
    for name in RECORDS:
        if name not in only:
            continue
        text = mismatch_section(results, plots, seeds) if name == "mismatch" else sections[name](results, plots)
        lines += [text.rstrip("\n"), ""]
    return "\n".join(lines)


def write_plots(results, folder):
    folder.mkdir(parents=True, exist_ok=True)
    kinds = {result.task.kind for result in results if result.figures}
    if "thd" in kinds:
        plot_thd(results, folder / "records_thd.png")
    if "noise" in kinds:
        plot_noise({result.task.key[0]: result.figures for result in results
                    if result.task.kind == "noise" and result.figures}, folder / "records_noise.png")
    if "sweep" in kinds:
        plot_cutoff({result.task.key: result.figures for result in results
                     if result.task.kind == "sweep" and result.figures}, folder / "records_cutoff.png")
    if kinds & {"model_cutoff", "model_thd", "model_noise"}:
        plot_model(results, folder / "records_model.png")
    samples = {result.task.key[0]: result.figures for result in results
               if result.task.kind == "sample" and result.figures}
    if len(samples) >= 2:
        plot_mismatch(samples, folder / "records_mismatch.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the filter on transistors and with the model; "
                                                 "writes doc/records.rst.")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--only", action="append", choices=RECORDS, help="run this record alone (repeatable)")
    parser.add_argument("--seeds", type=int, default=MISMATCH_SEEDS, help="mismatch samples, seeds 1 to N")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--output", type=Path,
                        help="folder of the report and its plots/; doc/ for a whole run, build/records/trial otherwise")
    args = parser.parse_args(argv)
    only = tuple(args.only or RECORDS)
    if not 1 <= args.seeds <= MISMATCH_SEEDS:
        parser.error(f"--seeds must lie from 1 to {MISMATCH_SEEDS}")
    whole = set(only) == set(RECORDS) and args.seeds == MISMATCH_SEEDS
    output = args.output or (ROOT / "doc" if whole else TRIAL)

    # Inside a sign-off bench the environment's header would replace every corner of these records.
    if "SIGNOFF_HEADER" in os.environ:
        parser.error("the records run outside the sign-off; unset SIGNOFF_HEADER")
    try:
        spice.cell_includes(extracted=True)
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    run = current_run()
    wall, cpu = time.monotonic(), cpu_seconds()
    results = run_all(tasks(args.build, only, args.seeds), args.workers)
    wall, cpu = time.monotonic() - wall, cpu_seconds() - cpu

    write_plots(results, output / "plots")
    path = output / "records.rst"
    path.write_text(report(results, only, args.seeds, args.workers, wall, cpu, run))
    failed = [result for result in results if result.error]
    print(f"records: {len(results)} runs, {len(failed)} failed, {wall / 60:.1f} min wall, {cpu / 3600:.2f} CPU-hours; "
          f"see {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
