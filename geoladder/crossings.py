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

from . import benches, filterbench, measure, spice, specification

ROOT = spice.ROOT
REPORT = ROOT / "doc/crossings.rst"
MISMATCH_SEEDS = range(1, 11)

# The ranges held over, and the extreme corners whose MOS and passives are crossed
HELD = specification.row("cutoff_held")
SLOW, FAST = spice.CORNERS["slow_cold"], spice.CORNERS["fast_hot"]


def bounds(name):
    """(least, greatest) of a row of the specification, None where open."""
    found = specification.row(name)
    return found.least, found.greatest


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    temp: float
    vdd: float

    def cards(self, seed=None):
        return spice.header("typical", self.vdd, self.temp, seed, self.process, self.passives)


COLD, HOT = min(HELD.values("temp")), max(HELD.values("temp"))
LOW, HIGH = min(HELD.values("vdd")), max(HELD.values("vdd"))
CROSSINGS = [
    Crossing(f"slow MOS, {SLOW['passives']} passives, cold, {LOW:g} V", SLOW["process"], SLOW["passives"], COLD, LOW),
    Crossing(f"fast MOS, {FAST['passives']} passives, hot, {LOW:g} V", FAST["process"], FAST["passives"], HOT, LOW),
] + [
    Crossing(f"{mos} MOS, {passives} passives, {temp:g} C, {vdd:g} V", mos, passives, temp, vdd)
    for mos, passives in ((SLOW["process"], FAST["passives"]), (FAST["process"], SLOW["passives"]))
    for temp in (COLD, HOT) for vdd in (LOW, HIGH)
]


@dataclass(frozen=True)
class Bench:
    block: str
    deck: str
    limits: dict                       # figure: (least, greatest), None where open
    top: bool = False
    params: tuple = ()
    worst: dict = field(default_factory=dict)  # figure printed more than once: min or max


# Rows of the specification where a bench stands for one, working bounds elsewhere
BENCHES = [
    Bench("bias_gen", "benches/blocks/bias_startup.sp", {"settle_us": bounds("startup"), "vcm_final": (0.35, 1.0)}),
    Bench("trim_dac", "benches/blocks/dac_law.sp", {"saturation_margin_v_31": (0, None),
                                                   "ratio_0_16": bounds("trim_range_low"),
                                                   "ratio_31_16": bounds("trim_range_high")}),
    Bench("vcm_gen", "benches/blocks/vcm_char.sp", {"input_tail_margin_min": (0, None), "loop_tail_margin_min": (0, None)}),
    Bench("gm_cell, gm_input at code 0", "benches/cell.sp", {"gm_cell_gain": bounds("cell_gain")},
          top=True, params=("code=0",)),
    Bench("gm_cell, gm_input at code 31", "benches/cell.sp", {"gm_cell_gain": bounds("cell_gain")},
          top=True, params=("code=31",)),
    Bench("cmfb_amp loops at code 31", "benches/cmfb.sp", {"phase_margin_deg": bounds("cmfb_phase_margin")}, top=True,
          params=("code=31",), worst={"phase_margin_deg": min}),
    Bench("ladder_core", "benches/core.sp", {"f3db_mhz": bounds("lowpass")}, top=True),
]

# The whole filter: production trim with the crossing's models, then the code held there
FILTER_LIMITS = {"cutoff_error_pct": bounds("cutoff_held"), "ripple_db": bounds("ripple"),
                 "attenuation_3mhz_db": bounds("attenuation_3mhz")}

# THD cold on the low supply, where the loop cells' pairs have the least headroom, for the parts
# that trim low (bcs passives) and a fast part that trims high
THD_LIMITS = {"thd_dbc": bounds("thd")}
THD_CROSSINGS = [
    Crossing(f"{mos} MOS, {passives} passives, {COLD:g} C, {LOW:g} V", mos, passives, COLD, LOW)
    for mos, passives in ((FAST["process"], FAST["passives"]), (FAST["process"], SLOW["passives"]),
                          (SLOW["process"], FAST["passives"]))
]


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


def filter_conditions(crossing, folder, seed=None):
    return filterbench.Conditions(crossing.cards(seed), spice.cell_includes(extracted=True), folder)


def one(task):
    """(kind, block, crossing name, figures or None, misses or error text)."""
    kind, item, crossing, seed, folder = task
    try:
        if kind == "block":
            figures = run_bench(item, crossing, folder)
            return kind, item.block, crossing.name, figures, judge(figures, item.limits)
        if kind == "thd":
            figures = benches.thd_figures(filter_conditions(crossing, folder))
            return kind, item, crossing.name, figures, judge(figures, THD_LIMITS)
        figures = benches.trim_figures(filter_conditions(crossing, folder, seed))
        return kind, item, crossing.name, figures, judge(figures, FILTER_LIMITS)
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        return kind, item if isinstance(item, str) else item.block, crossing.name, None, [f"run failed: {error}"]


def tasks(build):
    found = [("thd", "channel_filter THD (trim, then held)", crossing, None, build / f"thd{index}")
             for index, crossing in enumerate(THD_CROSSINGS)]
    for index, crossing in enumerate(CROSSINGS):
        for number, bench in enumerate(BENCHES):
            found.append(("block", bench, crossing, None, build / f"x{index}" / f"b{number}"))
        found.append(("filter", "channel_filter (trim, then held)", crossing, None, build / f"x{index}" / "filter"))
    hot = Crossing(f"slow_cold models, {HOT:g} C, {LOW:g} V", SLOW["process"], SLOW["passives"], HOT, LOW)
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
        f"The whole filter was trimmed at {filterbench.TRIM_TEMP:g} C and {filterbench.TRIM_VDD:g} V with the "
        "crossing's models and measured with that code held at the crossing, and "
        f"{len(MISMATCH_SEEDS)} mismatch samples of the same trim bench ran with slow_cold's models at "
        f"{HOT:g} C and {LOW:g} V. The THD bench of the sign-off ran, trimmed the same way, at {COLD:g} C and "
        f"{LOW:g} V with fast MOS and either passive corner and with slow MOS and bcs passives. None of these runs is part of the sign-off. Each run is judged by the limits "
        "of the sign-off's own rows, read from signoff/channel_filter.toml and its locked limits, where the "
        "bench stands for one (startup, trim_range_low, trim_range_high, cell_gain, cmfb_phase_margin, lowpass, "
        "cutoff_held, ripple, attenuation_3mhz, thd), and by the working bounds of geoladder/crossings.py for the "
        "rest of the bias, DAC and vcm benches. The other figures are shown as printed.",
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
        limits = {"filter": FILTER_LIMITS, "thd": THD_LIMITS}.get(kind) or next(
            bench.limits for bench in BENCHES if bench.block == block)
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
