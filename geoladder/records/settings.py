"""What the long records run, and the specification's limits they are judged by."""

from dataclasses import dataclass

from .. import benches, filterbench, spice, specification

ROOT = spice.ROOT
BUILD = ROOT / "build/records"
TRIAL = BUILD / "trial"
TARGET_HZ = benches.TARGET_HZ
RECORDS = ("thd", "noise", "cutoff", "mismatch", "model")
NETLIST = ("the extracted ladder core (build/extracted/ladder_core.spice, capacitance only) with bias_gen, "
           "trim_dac and vcm_gen on their schematics")

# Rows of the specification
_held = specification.row("cutoff_held")
_fast_cold = specification.row("thd_fast_cold")

# THD
THD_AMPLITUDES_MVPPD = (50, 100, 200, 300, 400)
THD_FREQUENCIES_KHZ = (50, 100, 200, 300)
THD_AMPLITUDE_SWEEP_KHZ = 200
THD_FREQUENCY_SWEEP_MVPPD = 200
THD_LIMIT_DBC = specification.row("thd").bound("max")
THD_SETS = {
    "typical": {"corner": "typical", "temp": spice.CORNERS["typical"]["temp"], "sweeps": ("amplitude", "frequency")},
    "fast_cold": {"corner": _fast_cold.corners[0], "temp": _fast_cold.values("temp")[0], "sweeps": ("amplitude",)},
}

# Noise
NOISE_CODES = (0, 8, 16, 24, 31)
NOISE_TEMP = specification.row("noise").values("temp")[0]
NOISE_START, NOISE_STOP = 1e3, 1e6
NOISE_LIMIT_UVRMS = specification.row("noise").bound("max")
NOISE_STRETCH_UVRMS = specification.row("noise_stretch").bound("max")
NOISE_SPOTS_HZ = (1e3, 10e3, 100e3)
# ngspice integrates each noise source on its own and we integrate their sum, which agree to about
# 0.1% at 20 points a decade, the rule being the same. A wider gap means a file was misread.
NOISE_TOTAL_AGREEMENT = 0.01

# Cutoff over temperature and supply
SWEEP_CORNERS = tuple(spice.CORNERS)
SWEEP_TEMPS = tuple(sorted({*_held.values("temp"), filterbench.TRIM_TEMP}))
SWEEP_SUPPLIES = tuple(sorted({*_held.values("vdd"), filterbench.TRIM_VDD}))
TRIM_BAND_PCT = specification.row("cutoff_trimmed").bound("max")
HELD_BAND_PCT = _held.bound("max")
RIPPLE_LIMIT_DB = specification.row("ripple").bound("max")
ATTENUATION_LIMIT_DB = specification.row("attenuation_3mhz").bound("min")

# Mismatch, at the slow corner hot and at the low supply
MISMATCH_CORNER = "slow_cold"
MISMATCH_TEMP = max(_held.values("temp"))
MISMATCH_VDD = min(_held.values("vdd"))
MISMATCH_SEEDS = 100

# Behavioural model, each corner at its own supply and temperature
MODEL_AGREEMENT_PCT = specification.row("model_agreement").bound("max")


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
    Limit("trim_error_pct", f"Cutoff error after trim at {filterbench.TRIM_TEMP:g} C, {filterbench.TRIM_VDD:g} V", "%",
          greatest=TRIM_BAND_PCT, magnitude=True),
    Limit("held_error_pct", f"Cutoff error with the code held at {MISMATCH_TEMP:g} C, {MISMATCH_VDD:g} V", "%",
          greatest=HELD_BAND_PCT, magnitude=True),
    Limit("ripple_db", "Passband ripple", "dB", greatest=RIPPLE_LIMIT_DB),
    Limit("attenuation_3mhz_db", "Attenuation at 3 MHz", "dB", least=ATTENUATION_LIMIT_DB),
)


def thd_points(name):
    sweeps = THD_SETS[name]["sweeps"]
    points = [(mvppd, THD_AMPLITUDE_SWEEP_KHZ) for mvppd in THD_AMPLITUDES_MVPPD]
    if "frequency" in sweeps:
        points += [(THD_FREQUENCY_SWEEP_MVPPD, khz) for khz in THD_FREQUENCIES_KHZ
                   if (THD_FREQUENCY_SWEEP_MVPPD, khz) not in points]
    return points
