"""The records' runs: tasks, what each runs, and the pool that schedules them with their follow-ups."""

import resource
import time
from collections import deque
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from .. import benches, filterbench, measure, model, spice
from ..measure import MeasurementError
from ..trim import CODES
from .readings import band_rms, dac_sweep_analysis, noise_reading, sample_figures, sweep_reading
from .settings import (MISMATCH_CORNER, MISMATCH_TEMP, MISMATCH_VDD, NOISE_CODES, NOISE_START, NOISE_STOP, NOISE_TEMP,
                       SWEEP_CORNERS, SWEEP_SUPPLIES, SWEEP_TEMPS, THD_SETS, thd_points)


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
    analysis = (f"noise v(outp,outn) vsig dec {filterbench.NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}\n"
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


