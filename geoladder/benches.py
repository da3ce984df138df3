"""The trim, noise and thd command benches: production trim on the transistors, then the row's measurement."""

import argparse
import sys

from . import filterbench, measure
from .trim import search

TARGET_HZ = 1e6
THD_AMPLITUDE = 0.1  # 200 mVppd differential
THD_FREQUENCY = 200e3
# The filter settles within the first period of the tone. The last two of three periods read within
# 0.005 dB of the last five of eight (typical, slow_cold, and fast_hot at -20 C and 1.08 V).
THD_PERIODS = 3
THD_KEPT = 2


def trim(conditions):
    """Run the production trim procedure at 27 C and 1.2 V, as the test floor does."""
    floor = conditions.at(filterbench.TRIM_TEMP, filterbench.TRIM_VDD)

    # The search reads only cutoffs, so its sweeps stop at 3 MHz. The codes of each step share one run.
    def cutoffs(codes):
        return [measure.cutoff_hz(freq, gain) for freq, gain in filterbench.ac_responses(floor, codes, "trim", 10e3, 3e6)]

    return search(cutoffs, TARGET_HZ)


def trim_figures(conditions):
    record = trim(conditions)
    freq, gain = filterbench.ac_response(conditions, record.code, "held")
    cutoff = measure.cutoff_hz(freq, gain)
    return {
        "code": record.code,
        "trim_cutoff_mhz": record.cutoff_hz / 1e6,
        "trim_measurements": len(record.measured),
        "trim_bound_hit": int(record.bound_hit),
        "f3db_mhz": cutoff / 1e6,
        "cutoff_error_pct": abs(cutoff - TARGET_HZ) / TARGET_HZ * 100,
        "dc_gain_db": measure.dc_gain_db(freq, gain),
        "ripple_db": measure.ripple_db(freq, gain, cutoff),
        "attenuation_3mhz_db": measure.attenuation_db(freq, gain, 3e6),
    }


def noise_summary(ngspice_total, density_total):
    """The noise row's figure is the larger of ngspice's inoise_total and the density integral, in uVrms."""
    if not (ngspice_total > 0 and density_total > 0):
        raise measure.MeasurementError(f"noise totals of {ngspice_total:g} and {density_total:g} V rms are not both positive")
    return {
        "input_noise_uvrms": max(ngspice_total, density_total) * 1e6,
        "ngspice_total_uvrms": ngspice_total * 1e6,
        "density_integral_uvrms": density_total * 1e6,
        "integral_gap_pct": abs(ngspice_total - density_total) / min(ngspice_total, density_total) * 100,
    }


def noise_figures(conditions):
    record = trim(conditions)
    return {"code": record.code, **noise_summary(*filterbench.noise_total(conditions, record.code, "noise"))}


def thd_figures(conditions):
    record = trim(conditions)
    time, signal = filterbench.transient(conditions, record.code, "thd", THD_AMPLITUDE, THD_FREQUENCY, THD_PERIODS)
    return {"code": record.code, "thd_dbc": measure.thd_dbc(time, signal, THD_FREQUENCY, periods=THD_KEPT)}


FIGURES = {"trim": trim_figures, "noise": noise_figures, "thd": thd_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="A command bench of the sign-off, or the same by hand at one corner.")
    parser.add_argument("bench", choices=FIGURES)
    filterbench.add_hand_options(parser)
    args = parser.parse_args(argv)
    return filterbench.run_bench(FIGURES[args.bench], args)


if __name__ == "__main__":
    sys.exit(main())
