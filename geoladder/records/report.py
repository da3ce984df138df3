"""doc/records.rst, written from the records' results."""

import re
import subprocess

import numpy as np

from .. import benches, spice
from ..filterbench import NOISE_POINTS_PER_DECADE, TRIM_TEMP, TRIM_VDD
from ..measure import MeasurementError
from ..trim import CODES
from .readings import held_codes, model_errors, sample_misses, statistics
from .settings import (HELD_BAND_PCT, MISMATCH_CORNER, MISMATCH_LIMITS, MISMATCH_SEEDS, MISMATCH_TEMP, MISMATCH_VDD,
                       MODEL_AGREEMENT_PCT, NETLIST, NOISE_CODES, NOISE_LIMIT_UVRMS, NOISE_SPOTS_HZ, NOISE_START,
                       NOISE_STOP, NOISE_STRETCH_UVRMS, NOISE_TEMP, RECORDS, RIPPLE_LIMIT_DB, ROOT, SWEEP_CORNERS,
                       SWEEP_SUPPLIES, SWEEP_TEMPS, THD_AMPLITUDE_SWEEP_KHZ, THD_FREQUENCY_SWEEP_MVPPD, THD_LIMIT_DBC,
                       THD_SETS, TRIM_BAND_PCT)

TRIM_AT = f"{TRIM_TEMP:g} C and {TRIM_VDD:g} V"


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
        " ".join(conditions) + f" Each code was picked by the production trim at {TRIM_AT} with the set's own "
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
            shown, verdict = f"{thd:.2f}", "met" if thd <= THD_LIMIT_DBC else f"above {THD_LIMIT_DBC:g} dBc"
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
                             "THD (dBc)", f"Against {THD_LIMIT_DBC:g} dBc"], rows))
    lines += ["", f".. image:: {plots}/records_thd.png", ""]

    verdicts = []
    if at_row:
        missed = [name for name, thd in at_row if thd > THD_LIMIT_DBC]
        figures = joined([f"{thd:.1f} dBc in the {name} set" for name, thd in at_row])
        verdicts.append(f"At 200 mVppd and 200 kHz, where the specification's {THD_LIMIT_DBC:g} dBc applies, THD is {figures}, "
                        + (f"so the {joined(missed)} set misses it." if missed else "which meets it."))
    verdicts.append(f"Away from that point these exceed {THD_LIMIT_DBC:g} dBc: {joined(above)}." if above
                    else f"Every other point is below {THD_LIMIT_DBC:g} dBc as well.")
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
        f"{NOISE_STOP / 1e6:g} MHz at {NOISE_POINTS_PER_DECADE} points a decade, as the sign-off's "
        f"noise bench does, flicker noise included. The netlist is {NETLIST}, "
        "without mismatch. The input-referred density is referred to the differential source, and the output "
        "density is taken across outp and outn. ngspice refers both ends of each integration step through the "
        "gain at its upper end, so where the gain falls toward the band edge its inoise_total reads above the "
        "integral of the input-referred density, most at the low codes whose cutoff lies inside the band. Both "
        "totals are shown, and the limit is judged on the larger, as in the sign-off's noise row. Both were "
        "checked against the written densities.",
        "",
    ]
    rows, misses = [], []
    for code in NOISE_CODES:
        reading = readings.get(code)
        if reading is None:
            rows.append([code] + ["failed"] * 5 + ["run failed"])
            misses.append(f"code {code} (run failed)")
            continue
        total = max(reading["input_uvrms"], reading["input_density_uvrms"])
        verdict = "met" if total <= NOISE_LIMIT_UVRMS else f"above {NOISE_LIMIT_UVRMS:g} uVrms"
        if total > NOISE_LIMIT_UVRMS:
            misses.append(f"code {code} ({total:.1f} uVrms)")
        elif total > NOISE_STRETCH_UVRMS:
            verdict = f"met, above the {NOISE_STRETCH_UVRMS:g} uVrms stretch goal"
        rows.append([code, f"{reading['input_uvrms']:.1f}", f"{reading['input_density_uvrms']:.1f}", f"{reading['output_uvrms']:.1f}",
                     " / ".join(f"{value:.0f}" for value in reading["input_spots_nv"]),
                     " / ".join(f"{value:.0f}" for value in reading["output_spots_nv"]), verdict])
    lines.append(list_table(["Code", "Input-referred, inoise_total (uVrms)", "Input-referred, density integral (uVrms)",
                             "Output (uVrms)",
                             f"Input density at {spots} (nV/√Hz)", f"Output density at {spots} (nV/√Hz)",
                             f"Against {NOISE_LIMIT_UVRMS:g} uVrms"], rows))
    lines += ["", f".. image:: {plots}/records_noise.png", ""]
    if misses:
        lines.append(f"These codes exceed the specification's {NOISE_LIMIT_UVRMS:g} uVrms or did not run: {joined(misses)}.")
    else:
        lines.append(f"Every code meets the specification's {NOISE_LIMIT_UVRMS:g} uVrms of integrated input-referred noise.")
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
        f"corner's own sweep at {TRIM_AT}, which is the code the production trim picks, and the table shows "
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
                    band = TRIM_BAND_PCT if (temp, vdd) == (TRIM_TEMP, TRIM_VDD) else HELD_BAND_PCT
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
        lines.append(f"These figures miss the specification's rows ({TRIM_BAND_PCT:g} % after trim at {TRIM_AT}, "
                     f"{HELD_BAND_PCT:g} % held, {RIPPLE_LIMIT_DB:g} dB of ripple at the held code) or did not run: "
                     f"{joined(misses)}.")
    else:
        lines.append(f"The held code meets the specification's {TRIM_BAND_PCT:g} % at {TRIM_AT}, its "
                     f"{HELD_BAND_PCT:g} % at every other condition and its {RIPPLE_LIMIT_DB:g} dB of ripple everywhere.")
    if wide:
        lines.append(f"The ripple also exceeds {RIPPLE_LIMIT_DB:g} dB at codes that the trim does not pick there: {joined(wide)}.")
    lines += ["", failures([result for result in results if result.task.record == "cutoff" and result.error])]
    return "\n".join(lines)


def mismatch_section(results, plots, seeds):
    done = {result.task.key[0]: result for result in results if result.task.kind == "sample"}
    samples = {seed: result.figures for seed, result in done.items() if result.figures}
    cpu = [result.cpu_seconds for result in done.values() if result.figures]
    title = f"Mismatch at {MISMATCH_CORNER}, {MISMATCH_TEMP:g} C, {MISMATCH_VDD:g} V"
    lines = [
        title, "-" * len(title), "",
        f"Each of the fixed seeds 1 to {seeds} draws one mismatch sample with {MISMATCH_CORNER}'s models "
        f"({spice.CORNERS[MISMATCH_CORNER]['process']} MOS, {spice.CORNERS[MISMATCH_CORNER]['passives']} passives, "
        f"mismatch libraries). The production trim runs at {TRIM_AT} on the sample, and the code it picks is "
        f"held at {MISMATCH_TEMP:g} C and {MISMATCH_VDD:g} V. The netlist is {NETLIST}. "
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
                  f"to {max(trimmed):.4f} MHz at {TRIM_TEMP:g} C, and stopped at its measurement bound in {bound} samples.", ""]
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
        verdict = "met" if abs(errors[worst]) <= MODEL_AGREEMENT_PCT else f"above {MODEL_AGREEMENT_PCT:g} %"
        if verdict != "met":
            misses.append(f"{corner} ({errors[worst]:+.2f} % at code {worst})")
        model_mhz = np.array(result.figures["cutoffs_hz"]) / 1e6
        rows.append([corner_text(corner), f"{model_mhz[0]:.4f}", f"{model_mhz[16]:.4f}", f"{model_mhz[31]:.4f}",
                     f"{errors[worst]:+.2f} (code {worst})", f"{max(result.figures['ripples_db']):.3f}", verdict])
    lines.append(list_table(["Models", "Model, code 0 (MHz)", "Model, code 16 (MHz)", "Model, code 31 (MHz)",
                             "Largest error from the transistors (%)", "Model's worst ripple (dB)",
                             f"Against {MODEL_AGREEMENT_PCT:g} %"], rows))
    lines.append("")
    lines.append(f"These cutoffs miss the specification's {MODEL_AGREEMENT_PCT:g} % of model agreement or did not run: "
                 f"{joined(misses)}." if misses else
                 f"The model's cutoff lies within the specification's {MODEL_AGREEMENT_PCT:g} % of the transistors' at every code of every corner.")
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
        ".. This file is generated by python3 -m geoladder.records (geoladder/records/, make records). Do not edit.",
        "",
        "Long records",
        "============",
        "",
        "These records are too long for the sign-off. The first four simulate the whole channel_filter on "
        f"transistors in ngspice, one thread a run, with {NETLIST}, and the last runs the behavioural model "
        f"beside them. They were made by {run}, in {wall / 60:.1f} minutes of wall time and "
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


