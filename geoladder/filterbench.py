"""The whole-filter testbench: source, load and trim pins around channel_filter, run in ngspice."""

import math
import os
import re
import sys
from pathlib import Path

from . import spice, specification
from .measure import MeasurementError, noise_rms, print_figures, read_wrdata
from .trim import BITS, bits, check_code

ROOT = spice.ROOT

# The production trim's conditions, those of the cutoff_trimmed row
_trimmed = specification.row("cutoff_trimmed")
TRIM_TEMP, TRIM_VDD = _trimmed.values("temp")[0], _trimmed.values("vdd")[0]

# KLU solves the extracted core about a quarter faster and moves a cutoff by ppm. It stays out of .noise,
# which it breaks. ngspice's plain Newton attempt has failed on every operating point of the whole filter
# (100 iterations), and dynamic gmin stepping then starts again from zero. noopiter skips the attempt,
# which saves a third of each operating point and leaves the dac sweep's responses unchanged to the digit.
FAST_OPTIONS = ".option klu noopiter"

# ngspice's inoise_total reads 3.4% above the density integral at 20 points a decade on a trimmed
# response and 13% at code 0. At 200 the two agree within about 1% at any code.
NOISE_POINTS_PER_DECADE = 200


class Conditions:
    """Model cards and netlist for one run, from the sign-off's header where there is one."""

    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)

    @classmethod
    def from_environment(cls, corner="typical", folder=None, seed=None, temp=None, vdd=None, extracted=False):
        """Inside a sign-off command bench, its header and netlist; elsewhere, the hand runner's cards and our own
        cells, with the extracted core where `extracted` is set."""
        if "SIGNOFF_HEADER" in os.environ:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            return cls(header, f'.include "{netlist}"\n', os.environ["SIGNOFF_DIR"])
        netlist = spice.cell_includes(extracted)
        return cls(spice.header(corner, vdd, temp, seed), netlist, folder or ROOT / "build/hand/filter")

    def at(self, temp=None, vdd=None):
        """The same cards at another temperature or supply, as the trim at 27 C and 1.2 V needs."""
        header = self.header
        if temp is not None:
            header, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", header)
            if count != 1:
                raise ValueError("the model header has no single .temp card to change")
        if vdd is not None:
            header, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", header)
            if count != 1:
                raise ValueError("the model header has no single .param vdd card to change")
        return Conditions(header, self.netlist, self.folder)


def add_hand_options(parser, seed=True):
    """The options of a command bench run by hand at one corner, which the sign-off sets by environment."""
    parser.add_argument("--corner", default="typical", choices=spice.CORNERS, help="outside the sign-off only")
    parser.add_argument("--temp", type=float, help="outside the sign-off only")
    parser.add_argument("--vdd", type=float, help="outside the sign-off only")
    if seed:
        parser.add_argument("--seed", type=int, help="outside the sign-off only: a mismatch sample")
    parser.add_argument("--folder", help="outside the sign-off only")
    parser.add_argument("--extracted", action="store_true", help="outside the sign-off only: the extracted core")


def run_bench(figures, args, folder=None):
    """Print a command bench's figures at the run's conditions; 1 with a message when a run or reading fails."""
    try:
        conditions = Conditions.from_environment(args.corner, args.folder or folder, getattr(args, "seed", None),
                                                 args.temp, args.vdd, args.extracted)
        found = figures(conditions)
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(found)


def trim_pins(code):
    """Supply and trim pin sources at one code, decoded by benches/trim_bits.spice."""
    code = check_code(code)
    trims = "\n".join(f"Vtrim{index} trim{index} 0 {{vdd*bit{index}}}" for index in range(BITS))
    return f""".param code={code}
.include "{ROOT}/benches/trim_bits.spice"

Vdd vdd 0 {{vdd}}
{trims}
"""


def deck(conditions, code, analysis, sine=(0, 1), options=""):
    """The testbench of benches/filter_load.spice at one trim code, with a .control body, an optional sine (peak V, Hz)
    and option cards."""
    return f"""* channel_filter at trim code {code}
{conditions.header}{conditions.netlist}.include "{ROOT}/benches/filter_load.spice"
.param sine_volts={sine[0]:g} sine_hz={sine[1]:g}
{trim_pins(code)}{options}
.control
{analysis}
.endc
.end
"""


def ac_response(conditions, code, name, start=1e3, stop=10e6):
    """(freq, gain_db) of v(outp, outn) over v(sig) at one code."""
    return ac_responses(conditions, [code], name, start, stop)[0]


def ac_responses(conditions, codes, name, start=1e3, stop=10e6):
    """[(freq, gain_db), ...] at several codes in one ngspice run, in the order of codes.

    Each code gets its own AC analysis, and so its own operating point from the start. The pins are set by
    alter, as in benches/dac.sp, which saves parsing the netlist again for every code. Each code's response
    is written to {name}_code{code}.txt.
    """
    codes = [check_code(code) for code in codes]
    if not codes or len(set(codes)) != len(codes):
        raise ValueError(f"codes for one run must be distinct and at least one, not {codes}")
    files = [conditions.folder / f"{name}_code{code}.txt" for code in codes]
    for path in files:
        path.unlink(missing_ok=True)

    # Plots are destroyed after each code, so an analysis that fails can't leave the last code's
    # vectors behind for the next wrdata.
    lines = ["save v(outp) v(outn)", "let supply = @vdd[dc]"]
    for code, path in zip(codes, files):
        lines += [f"alter vtrim{index} dc = {'$&supply' if bit else 0}" for index, bit in enumerate(bits(code))]
        lines += [f"ac dec 40 {start:g} {stop:g}", "let gain_db = db(v(outp)-v(outn))", f"wrdata {path.name} gain_db",
                  "destroy all"]
    run_name = f"{name}_codes{'_'.join(map(str, codes))}"
    spice.run(deck(conditions, codes[0], "\n".join(lines), options=FAST_OPTIONS), conditions.folder, run_name)

    responses = []
    for path in files:
        freq, (gain,) = read_wrdata(path, 1)
        responses.append((freq, gain))
    return responses


def noise_total(conditions, code, name, start=1e3, stop=1e6, points=NOISE_POINTS_PER_DECADE):
    """Input-referred noise from start to stop in V rms, as (ngspice's inoise_total, the integral of the
    input-referred density)."""
    analysis = (f"noise v(outp,outn) vsig dec {points} {start:g} {stop:g}\n"
                f"wrdata {name}_density.txt noise1.inoise_spectrum\n"
                "print noise2.inoise_total")
    log = spice.run(deck(conditions, code, analysis), conditions.folder, name)
    found = re.findall(r"(?m)^noise2\.inoise_total\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise spice.SimulationError(f"the noise run printed no single inoise_total; see {conditions.folder / (name + '.log')}")
    freq, (density,) = read_wrdata(conditions.folder / f"{name}_density.txt", 1)
    if not (math.isclose(freq[0], start, rel_tol=1e-6) and math.isclose(freq[-1], stop, rel_tol=1e-6)):
        raise MeasurementError(f"the noise sweep runs from {freq[0]:g} to {freq[-1]:g} Hz, not {start:g} to {stop:g} Hz")
    return float(found[0]), noise_rms(freq, density)


def transient(conditions, code, name, amplitude, frequency, periods):
    """(time, v(outp, outn)) for a sine of the given peak differential amplitude."""
    stop = periods / frequency
    analysis = (f"save v(outp) v(outn)\ntran {1 / frequency / 400:g} {stop:g} 0 {1 / frequency / 200:g}\n"
                f"let vout = v(outp)-v(outn)\nwrdata {name}.txt vout")
    text = deck(conditions, code, analysis, (amplitude, frequency), FAST_OPTIONS)
    spice.run(text, conditions.folder, name)
    time, (signal,) = read_wrdata(conditions.folder / f"{name}.txt", 1)
    return time, signal
