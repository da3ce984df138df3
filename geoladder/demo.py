"""The filter at one corner by hand: response at code 16, production trim, a table and a plot."""

import argparse
import sys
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=spice.CORNERS)
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    folder = args.folder or spice.ROOT / "build/demo" / args.corner
    conditions = filterbench.Conditions.from_environment(args.corner, folder)

    try:
        middle = filterbench.ac_response(conditions, 16, "code16")
        record = benches.trim(conditions)
        trimmed = filterbench.ac_response(conditions, record.code, "trimmed")
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rows = [("code 16", 16, *middle), (f"trimmed, code {record.code}", record.code, *trimmed)]
    print(f"channel_filter, schematic, {args.corner} corner (hand run in {folder})")
    print("| Response | Code | Cutoff (MHz) | DC gain (dB) | Ripple (dB) | Attenuation at 3 MHz (dB) |")
    print("|---|---|---|---|---|---|")
    for label, code, freq, gain in rows:
        cutoff = measure.cutoff_hz(freq, gain)
        print(f"| {label} | {code} | {cutoff / 1e6:.4f} | {measure.dc_gain_db(freq, gain):.2f} | "
              f"{measure.ripple_db(freq, gain, cutoff):.3f} | {measure.attenuation_db(freq, gain, 3e6):.2f} |")
    print("Trim measurements (code, MHz): " + ", ".join(f"{code} {cutoff / 1e6:.4f}" for code, cutoff in record.measured))

    path = folder / f"response_{args.corner}.png"
    plot({label: (freq, gain) for label, _, freq, gain in rows}, path, f"channel_filter, {args.corner}, schematic")
    print(f"plot: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
