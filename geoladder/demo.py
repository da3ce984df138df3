"""The filter by hand: response at code 16 and production trim at one corner, on the extracted core unless
the schematic is asked for, or the datasheet's response over the corners and codes."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import benches, filterbench, measure, spice


def plot(curves, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for label, (freq, gain) in curves.items():
        axes.semilogx(freq, gain, label=label)
    axes.set_xlim(1e4, 1e7)
    axes.set_ylim(-60, 5)
    axes.axvline(1e6, color="grey", linewidth=0.6)
    axes.axvline(3e6, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


DATASHEET_PLOT = spice.ROOT / "doc/plots/response_corners.png"
DATASHEET_CODES = (0, 16, 31)


def corner_responses(corner):
    """Responses of the extracted core at one corner: codes 0, 16, 31 and the trimmed code."""
    conditions = filterbench.Conditions.from_environment(corner, spice.ROOT / "build/demo/datasheet" / corner,
                                                         extracted=True)
    curves = {f"code {code}": filterbench.ac_response(conditions, code, f"code{code}") for code in DATASHEET_CODES}
    record = benches.trim(conditions)
    curves[f"trimmed, code {record.code}"] = filterbench.ac_response(conditions, record.code, "trimmed")
    return corner, curves


def datasheet_plot(path=DATASHEET_PLOT, workers=3):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    with ProcessPoolExecutor(workers) as pool:
        found = dict(pool.map(corner_responses, spice.CORNERS))

    figure, panels = pyplot.subplots(1, len(found), figsize=(9.6, 3.2), dpi=100, sharey=True)
    for axes, (corner, curves) in zip(panels, found.items()):
        for label, (freq, gain) in curves.items():
            axes.semilogx(freq, gain, label=label, linewidth=1.6 if label.startswith("trimmed") else 0.9)
            print(f"{corner} {label}: cutoff {measure.cutoff_hz(freq, gain) / 1e6:.4f} MHz")
        axes.set_xlim(1e5, 1e7)
        axes.set_ylim(-50, 0)
        axes.axvline(1e6, color="grey", linewidth=0.6)
        axes.axvline(3e6, color="grey", linewidth=0.6, linestyle="--")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("frequency (Hz)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=6, loc="lower left")
    panels[0].set_ylabel("gain (dB)", fontsize=8)
    figure.suptitle("channel_filter response, extracted core (make response)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    print(f"plot: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=spice.CORNERS)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--datasheet", action="store_true",
                        help="every corner on the extracted core, into " + str(DATASHEET_PLOT.relative_to(spice.ROOT)))
    parser.add_argument("--schematic", action="store_true",
                        help="the core's schematic in place of the drawn and extracted core")
    args = parser.parse_args(argv)
    if args.datasheet:
        try:
            datasheet_plot()
        except (spice.SimulationError, measure.MeasurementError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    core = "schematic" if args.schematic else "extracted"
    folder = args.folder or spice.ROOT / "build/demo" / f"{args.corner}-{core}"
    if args.schematic:
        netlist = ("the schematic of ladder_core (cells/ladder_core.spice), not the drawn core that the sign-off "
                   "judges, with bias_gen, trim_dac and vcm_gen")
    else:
        netlist = ("the drawn ladder_core as extracted by signoff (build/extracted/ladder_core.spice), with bias_gen, "
                   "trim_dac and vcm_gen on their schematics")

    try:
        conditions = filterbench.Conditions.from_environment(args.corner, folder, extracted=not args.schematic)
        middle = filterbench.ac_response(conditions, 16, "code16")
        record = benches.trim(conditions)
        trimmed = filterbench.ac_response(conditions, record.code, "trimmed")
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rows = [("code 16", 16, *middle), (f"trimmed, code {record.code}", record.code, *trimmed)]
    print(f"channel_filter at the {args.corner} corner on {netlist} (hand run in {folder})")
    print("| Response | Code | Cutoff (MHz) | DC gain (dB) | Ripple (dB) | Attenuation at 3 MHz (dB) |")
    print("|---|---|---|---|---|---|")
    for label, code, freq, gain in rows:
        cutoff = measure.cutoff_hz(freq, gain)
        print(f"| {label} | {code} | {cutoff / 1e6:.4f} | {measure.dc_gain_db(freq, gain):.2f} | "
              f"{measure.ripple_db(freq, gain, cutoff):.3f} | {measure.attenuation_db(freq, gain, 3e6):.2f} |")
    print("Trim measurements (code, MHz): " + ", ".join(f"{code} {cutoff / 1e6:.4f}" for code, cutoff in record.measured))

    path = folder / f"response_{args.corner}.png"
    plot({label: (freq, gain) for label, _, freq, gain in rows}, path, f"channel_filter, {args.corner}, {core} core")
    print(f"plot: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
