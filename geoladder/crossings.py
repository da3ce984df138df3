"""Each block's shortest bench at the crossings of the specification's ranges, outside the sign-off.

`make crossings` runs this and writes doc/crossings.rst, failures included.
"""

import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, filterbench, measure, spice

ROOT = spice.ROOT
REPORT = ROOT / "doc/crossings.rst"
MISMATCH_SEEDS = range(1, 11)


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    temp: float
    vdd: float

    def cards(self, seed=None):
        return spice.header("typical", self.vdd, self.temp, seed, self.process, self.passives)


CROSSINGS = [
    Crossing("slow MOS, wcs passives, cold, 1.08 V", "ss", "wcs", -20, 1.08),
    Crossing("fast MOS, bcs passives, hot, 1.08 V", "ff", "bcs", 85, 1.08),
] + [
    Crossing(f"{mos} MOS, {passives} passives, {temp} C, {vdd} V", mos, passives, temp, vdd)
    for mos, passives in (("ss", "bcs"), ("ff", "wcs")) for temp in (-20, 85) for vdd in (1.08, 1.32)
]


@dataclass(frozen=True)
class Bench:
    block: str
    deck: str
    limits: dict                       # figure: (least, greatest), None where open
    top: bool = False
    params: tuple = ()
    worst: dict = field(default_factory=dict)  # figure printed more than once: min or max


BENCHES = [
    Bench("bias_gen", "benches/blocks/bias_startup.sp", {"settle_us": (None, 50), "vcm_final": (0.35, 1.0)}),
    Bench("trim_dac", "benches/blocks/dac_law.sp", {"saturation_margin_v_31": (0, None), "ratio_0_16": (None, 0.75),
                                                   "ratio_31_16": (1.25, None)}),
    Bench("vcm_gen", "benches/blocks/vcm_char.sp", {"input_tail_margin_min": (0, None), "loop_tail_margin_min": (0, None)}),
    Bench("gm_cell, gm_input at code 0", "benches/cell.sp", {"gm_cell_gain": (100, None)},
          top=True, params=("code=0",)),
    Bench("gm_cell, gm_input at code 31", "benches/cell.sp", {"gm_cell_gain": (100, None)},
          top=True, params=("code=31",)),
    Bench("cmfb_amp loops at code 31", "benches/cmfb.sp", {"phase_margin_deg": (55, None)}, top=True,
          params=("code=31",), worst={"phase_margin_deg": min}),
    Bench("ladder_core", "benches/core.sp", {"f3db_mhz": (0.7, 1.4)}, top=True),
]

# The whole filter: trim at 27 C and 1.2 V with the crossing's models, then the code held there
FILTER_LIMITS = {"cutoff_error_pct": (None, 10), "ripple_db": (None, 1), "attenuation_3mhz_db": (26, None)}


def judge(figures, limits):
    """The figures that miss their limits, or are missing, as text."""
    misses = []
    for name, (least, greatest) in limits.items():
        if name not in figures:
            misses.append(f"{name} not printed")
        elif least is not None and figures[name] < least or greatest is not None and figures[name] > greatest:
            misses.append(f"{name} {figures[name]:.4g}")
    return misses


def run_bench(bench, crossing, folder):
    deck = spice.hand_deck(ROOT / bench.deck, crossing.cards(), bench.top, bench.params, extracted=True)
    log = spice.run(deck, folder, Path(bench.deck).stem)
    found = {}
    for name, word in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        name = name.lower()
        value = float(word)
        pick = bench.worst.get(name)
        found[name] = pick(found[name], value) if pick and name in found else value
    if bench.deck == "benches/core.sp":
        freq, (gain,) = measure.read_wrdata(Path(folder) / "core.txt", 1)
        found.update(measure.ac_figures(freq, gain))
    return found


def run_filter(crossing, folder, seed=None):
    conditions = filterbench.Conditions(crossing.cards(seed), spice.cell_includes(extracted=True), folder)
    return benches.trim_figures(conditions)


def one(task):
    """(kind, block, crossing name, figures or None, misses or error text)."""
    kind, item, crossing, seed, folder = task
    try:
        if kind == "block":
            figures = run_bench(item, crossing, folder)
            return kind, item.block, crossing.name, figures, judge(figures, item.limits)
        figures = run_filter(crossing, folder, seed)
        return kind, item, crossing.name, figures, judge(figures, FILTER_LIMITS)
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        return kind, item if isinstance(item, str) else item.block, crossing.name, None, [f"run failed: {error}"]


def tasks(build):
    found = []
    for index, crossing in enumerate(CROSSINGS):
        for number, bench in enumerate(BENCHES):
            found.append(("block", bench, crossing, None, build / f"x{index}" / f"b{number}"))
        found.append(("filter", "channel_filter (trim, then held)", crossing, None, build / f"x{index}" / "filter"))
    hot = Crossing("slow_cold models, 85 C, 1.08 V", "ss", "wcs", 85, 1.08)
    for seed in MISMATCH_SEEDS:
        found.append(("filter", f"channel_filter, mismatch seed {seed}", hot, seed, build / f"seed{seed}"))
    return found


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "geoladder"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return done.stdout.strip() + (" with uncommitted changes to the cells or benches" if dirty else "")


def shown(figures, limits):
    shown_too = ("code", "f3db_mhz", "gm_input_gain", "margin_mv", "load_margin_mv", "input_stack_margin_mv")
    names = list(limits) + [name for name in shown_too if name not in limits]
    return ", ".join(f"{name} {figures[name]:.4g}" for name in names if figures and name in figures)


def report(results, seconds, workers):
    misses = [result for result in results if result[4]]
    lines = [
        "Crossings",
        "=========",
        "",
        ".. This file is generated by ``make crossings`` (geoladder/crossings.py). Do not edit.",
        "",
        f"Each block's shortest bench was run once at the crossings below, on the extracted core where a bench "
        "holds it and on the schematics of the other blocks, from commit "
        f"{commit()}, on {datetime.date.today().isoformat()}, in {seconds / 60:.1f} minutes on {workers} workers. "
        "The whole filter was trimmed at 27 C and 1.2 V with the crossing's models and measured with that code "
        "held at the crossing, and ten mismatch samples of the same trim bench ran with slow_cold's models at "
        "85 C and 1.08 V. None of these runs is part of the sign-off. Each run is judged by the limits in "
        "geoladder/crossings.py: the sign-off's own rows where the bench stands for one (cell_gain, "
        "cutoff_held, ripple, attenuation_3mhz, cmfb_phase_margin, lowpass), and working bounds for the "
        "bias, DAC and vcm benches. The other figures are shown as printed.",
        "",
        f"{len(results)} runs, {len(misses)} with a miss or a failed run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Block",
        "     - Figures",
        "     - Result",
    ]
    for kind, block, crossing, figures, problems in results:
        limits = FILTER_LIMITS if kind == "filter" else next(bench.limits for bench in BENCHES if bench.block == block)
        lines += [f"   * - {crossing}", f"     - {block}", f"     - {shown(figures, limits) or 'none'}",
                  f"     - {'; '.join(problems) if problems else 'met'}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossings; writes doc/crossings.rst.")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--build", default=str(ROOT / "build/crossings"))
    args = parser.parse_args(argv)
    start = datetime.datetime.now()
    work = tasks(Path(args.build))
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(one, work))
    seconds = (datetime.datetime.now() - start).total_seconds()
    REPORT.write_text(report(results, seconds, args.workers))
    for result in results:
        if result[4]:
            print(f"{result[2]}: {result[1]}: {'; '.join(result[4])}")
    print(f"crossings: {len(results)} runs, {sum(1 for result in results if result[4])} with a miss; see {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
