"""Plots of the long records."""

import io

import numpy as np

from .. import spice
from ..filterbench import TRIM_TEMP, TRIM_VDD
from ..trim import CODES
from .readings import model_errors
from .settings import (HELD_BAND_PCT, MISMATCH_CORNER, MISMATCH_TEMP, MISMATCH_VDD, MODEL_AGREEMENT_PCT, NOISE_TEMP,
                       RIPPLE_LIMIT_DB, SWEEP_CORNERS, SWEEP_SUPPLIES, SWEEP_TEMPS, THD_AMPLITUDE_SWEEP_KHZ, THD_AMPLITUDES_MVPPD,
                       THD_FREQUENCIES_KHZ, THD_FREQUENCY_SWEEP_MVPPD, THD_LIMIT_DBC, THD_SETS, TRIM_BAND_PCT)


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
    for name, values in THD_SETS.items():
        label = f"{values['corner']} models, {values['temp']:g} C"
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
        middle = sweeps.get((corner, TRIM_TEMP, TRIM_VDD))
        colour = None
        if middle:
            (line,) = axes.plot(codes, np.array(middle["cutoffs_hz"]) / 1e6, marker=".", label=f"{corner}, {TRIM_TEMP:g} C, {TRIM_VDD:g} V")
            colour = line.get_color()
        axes.fill_between(codes, spread.min(axis=0), spread.max(axis=0), alpha=0.2, color=colour)
    axes.axhspan(1 - TRIM_BAND_PCT / 100, 1 + TRIM_BAND_PCT / 100, color="grey", alpha=0.3, label=f"{1 - TRIM_BAND_PCT / 100:g} to {1 + TRIM_BAND_PCT / 100:g} MHz")
    axes.set_xlabel("trim code")
    axes.set_ylabel("cutoff (MHz)")
    axes.set_title(f"cutoff against code, shaded over {SWEEP_TEMPS[0]:g} to {SWEEP_TEMPS[-1]:g} C and "
                   f"{SWEEP_SUPPLIES[0]:g} to {SWEEP_SUPPLIES[-1]:g} V", fontsize=10)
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

