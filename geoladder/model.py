"""The model bench: Verilog-A transconductors fitted to the cells, and their ladder against the transistors."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from . import filterbench, measure, netlist, spice
from .netlist import NetlistError, spice_number
from .trim import check_code

ROOT = spice.ROOT
VERILOG_A = ROOT / "model/transconductor.va"
CELL_FILES = ("gm_cell", "gm_input", "cmfb_amp")

CODES = (0, 16, 31)
REPORTED_CODE = 16
LADDER_NODES = ("n1p", "n1n", "n2p", "n2n", "outp", "outn")
GROUNDS = ("vss", "0")

# Characterisation
GAIN_HZ = 1e3
CAP_HZ = 1e6
SWEEP_VOLTS = 0.2
SWEEP_STEP = 0.01
NOISE_BAND = (10.0, 1e6)

# Both benches stop at 3 MHz, as the trim's do, to keep the extracted runs short.
SWEEP_HZ = (10e3, 3e6)

SOURCE_OHMS = 1e3
LOAD_FARADS = 1e-12


@dataclass(frozen=True)
class CellParameters:
    """One transconductor, differential figures: gm, gout in S, g3 in A/V^3, the lag of gm as a pole tau in s,
    cin, cout in F, noise in A^2/Hz."""
    gm: float
    g3: float
    tau: float
    gout: float
    cin: float
    cout: float
    white: float
    flicker: float

    def card(self, name):
        values = " ".join(f"{field}={getattr(self, field):.6e}" for field in self.__dataclass_fields__)
        return f".model {name} transconductor {values}"


@dataclass(frozen=True)
class Characterisation:
    """Both cells at one corner and code, from their schematics."""
    code: int
    vcm: float
    gm_cell: CellParameters
    gm_input: CellParameters


# Small fits

def _finite(name, *arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    for array in arrays:
        if array.ndim != 1 or array.shape != arrays[0].shape:
            raise measure.MeasurementError(f"{name}: the inputs must be 1-D arrays of one length")
        if not np.all(np.isfinite(array)):
            raise measure.MeasurementError(f"{name}: the inputs hold NaN or infinity")
    return arrays


def cubic_coefficient(volts, amperes):
    """g3 of a least-squares cubic through a DC transfer curve."""
    volts, amperes = _finite("cubic fit", volts, amperes)
    if np.unique(volts).size < 6:
        raise measure.MeasurementError(f"cubic fit: {np.unique(volts).size} distinct drive levels, at least 6 needed")
    scale = np.max(np.abs(volts))
    coefficients = np.polynomial.polynomial.polyfit(volts / scale, amperes, 3)
    return float(coefficients[3] / scale ** 3)


def noise_fit(freq, density):
    """(white, flicker) of density = white + flicker / f, both in A^2/Hz, fitted with equal weight per point
    in relative terms."""
    freq, density = _finite("noise fit", freq, density)
    if freq.size < 4:
        raise measure.MeasurementError(f"noise fit: {freq.size} points, at least 4 needed")
    if np.any(freq <= 0) or np.any(density <= 0):
        raise measure.MeasurementError("noise fit: frequencies and densities must be positive")
    if np.any(np.diff(freq) <= 0):
        raise measure.MeasurementError("noise fit: the frequencies are not strictly increasing")
    basis = np.column_stack([np.ones_like(freq), 1 / freq]) / density[:, None]
    (white, flicker), _ = nnls(basis, np.ones_like(freq))
    fitted = white + flicker / freq
    worst = float(np.max(np.abs(fitted / density - 1)))
    if worst > 0.3:
        raise measure.MeasurementError(f"noise fit: white plus 1/f misses the density by up to {100 * worst:.0f}%")
    return float(white), float(flicker)


def worst_error(model_hz, transistor_hz):
    """(error in %, code) of the largest |model - transistors| / transistors over the codes of both dicts."""
    if not model_hz or set(model_hz) != set(transistor_hz):
        raise measure.MeasurementError(f"the model's codes {sorted(model_hz)} and the transistors' "
                                       f"{sorted(transistor_hz)} differ")
    worst = None
    for code in sorted(model_hz):
        model, transistors = model_hz[code], transistor_hz[code]
        for value in (model, transistors):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise measure.MeasurementError(f"code {code}: cutoff {value!r} is not a positive frequency")
        error = abs(model - transistors) / transistors * 100
        if worst is None or error > worst[0]:
            worst = (error, code)
    return worst


# Netlists

def subcircuits(text):
    """{name: (ports, [(line number, element line)])} of every .subckt, names and ports in lower case."""
    return {name.lower(): ([port.lower() for port in cell.ports], cell.elements)
            for name, cell in netlist.subcircuits(text).items()}


def _instance(number, line):
    """(nets, subcircuit, {parameter: text}) of an X line, in lower case."""
    nets, model, parameters = netlist.instance(number, line)
    return [net.lower() for net in nets], model.lower(), parameters


def capacitors(text, top="ladder_core"):
    """The capacitors of one subcircuit, flattened: ('c', a, b, farads) for C elements and
    ('mim', a, b, (w, l)) for cap_cmim instances. Nets inside an instance get the instance path, x1.net."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"the netlist has no .subckt {top}")
    found = []

    def walk(name, mapping, path, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} nests deeper than 20 levels")
        for number, line in cells[name][1]:
            kind = line[0].lower()
            if kind == "c":
                words = line.split()
                if len(words) < 4:
                    raise NetlistError(f"line {number}: {line!r} is not a capacitor")
                a, b = (mapping(word.lower()) for word in words[1:3])
                try:
                    value = spice_number(words[3].split("=")[-1])
                except NetlistError as error:
                    raise NetlistError(f"line {number}: {error}") from None
                found.append(("c", a, b, value))
            elif kind == "x":
                nets, model, parameters = _instance(number, line)
                if model in cells:
                    ports = cells[model][0]
                    if len(ports) != len(nets):
                        raise NetlistError(f"line {number}: {len(nets)} nets for the {len(ports)} ports of {model}")
                    inner = f"{path}{line.split()[0].lower()}."
                    table = {port: mapping(net) for port, net in zip(ports, nets)}
                    walk(model, lambda net, table=table, inner=inner: table.get(net, inner + net), inner, depth + 1)
                elif model == "cap_cmim":
                    if len(nets) != 2 or "w" not in parameters or "l" not in parameters:
                        raise NetlistError(f"line {number}: a cap_cmim needs two nets, w and l")
                    try:
                        # Rounded to 1 pm, so that 10u and 10e-6 give one key.
                        size = tuple(round(spice_number(parameters[key]), 12) for key in ("w", "l"))
                    except NetlistError as error:
                        raise NetlistError(f"line {number}: {error}") from None
                    found.append(("mim", mapping(nets[0]), mapping(nets[1]), size))
                elif model.startswith("cap_"):
                    raise NetlistError(f"line {number}: {model} is not a capacitor that this bench reads")

    walk(top, lambda net: net, "", 0)
    return found


def capacitance_matrix(elements, mim_farads, nodes=LADDER_NODES, grounds=GROUNDS):
    """Maxwell capacitance matrix among nodes, every other net at AC ground.

    Every C element on a node counts. A cap_cmim counts only with both ends on nodes or ground, because one
    with an end on another net (a cell's sense node) belongs to a cell, whose characterisation holds it.
    """
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for kind, a, b, value in elements:
        if kind == "mim":
            if not all(net in index or net in grounds for net in (a, b)):
                continue
            if value not in mim_farads:
                raise NetlistError(f"no simulated value for a cap_cmim of w={value[0]:g} l={value[1]:g}")
            farads = mim_farads[value]
        elif kind == "c":
            farads = value
        else:
            raise NetlistError(f"unknown element kind {kind!r}")
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one], index[one]] += farads
                if other in index:
                    matrix[index[one], index[other]] -= farads
    if np.any(np.diag(matrix) <= 0):
        missing = [node for node, value in zip(nodes, np.diag(matrix)) if value <= 0]
        raise NetlistError(f"no capacitance found on {', '.join(missing)}")
    return matrix


def netlist_text(conditions):
    """The run's netlist, with its .include files read in."""
    def expand(text, folder, depth):
        if depth > 10:
            raise NetlistError("includes nest deeper than 10 levels")
        parts = []
        for line in text.splitlines():
            found = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
            if found:
                path = Path(found[1]) if Path(found[1]).is_absolute() else folder / found[1]
                try:
                    parts.append(expand(path.read_text(), path.parent, depth + 1))
                except OSError as error:
                    raise NetlistError(f"cannot read the included {path}: {error}") from None
            else:
                parts.append(line)
        return "\n".join(parts)

    return expand(conditions.netlist, ROOT, 0)


# Simulation helpers

def _values(log, names, deck):
    found = spice.values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"{deck}: ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def compile_model(folder):
    """Compile the Verilog-A model into folder and return the .osdi path."""
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise spice.SimulationError("openvaf is not on PATH, so the Verilog-A model cannot be compiled")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "transconductor.osdi"
    output.unlink(missing_ok=True)
    done = subprocess.run([openvaf, str(VERILOG_A), "-o", str(output)], capture_output=True, text=True)
    if done.returncode or not output.is_file():
        raise spice.SimulationError(f"openvaf failed on {VERILOG_A}:\n{done.stdout}{done.stderr}")
    return output


# Cell characterisation
# The extracted core is flat and holds no cells, so the cells are characterised on their schematics, biased
# through the bias_gen, trim_dac and vcm_gen of the run's netlist.

CELLS = {"cell": ("gm_cell", "ib2"), "input": ("gm_input", "ib1")}


def _cell_block(prefix, subcircuit, bias):
    return f"""
* {subcircuit}
E{prefix}dp {prefix}xp hold drive 0 0.5
E{prefix}dn {prefix}xn hold drive 0 -0.5
V{prefix}ip {prefix}xp {prefix}inp 0
V{prefix}in {prefix}xn {prefix}inn 0
E{prefix}hp {prefix}yp hold outdrive 0 0.5
E{prefix}hn {prefix}yn hold outdrive 0 -0.5
V{prefix}op {prefix}outp {prefix}yp 0
V{prefix}on {prefix}outn {prefix}yn 0
X{prefix} {prefix}inp {prefix}inn {prefix}outp {prefix}outn {bias} vcm vdd 0 {subcircuit}
H{prefix}1 {prefix}half 0 V{prefix}op 0.5
H{prefix}2 {prefix}sense {prefix}half V{prefix}on -0.5
"""


def _cell_control(prefix):
    return f"""
let {prefix}_out = (i(v{prefix}op) - i(v{prefix}on)) / 2
let {prefix}_in = (i(v{prefix}ip) - i(v{prefix}in)) / 2
"""


def characterisation_deck(conditions, code, defined):
    """One deck for both cells at one code: op, admittances with the outputs held at vcm, a DC sweep of the
    input and the output current noise."""
    check_code(code)
    includes = "".join(f'.include "{ROOT}/cells/{name}.spice"\n' for name in CELL_FILES if name not in defined)
    cells = "".join(_cell_block(prefix, subcircuit, bias) for prefix, (subcircuit, bias) in CELLS.items())
    loads = "\n".join(f"XB{index} ib{index} ib{index} 0 0 sg13_lv_nmos w=16u l=2u ng=2" for index in range(3, 8))
    omega = 2 * math.pi * CAP_HZ
    # ngspice gives one point for 'ac lin 2', so a decade sweep puts GAIN_HZ first and CAP_HZ last.
    ac = f"ac dec 1 {GAIN_HZ:g} {CAP_HZ:g}"
    last = round(math.log10(CAP_HZ / GAIN_HZ))
    sweep = f"dc vdrive {-SWEEP_VOLTS:g} {SWEEP_VOLTS:g} {SWEEP_STEP:g}"
    noise = f"dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}"
    control = ["op", "let vcm_volts = v(vcm)", "print vcm_volts", ac]
    for prefix in CELLS:
        control += [_cell_control(prefix).strip(),
                    f"let {prefix}_gm = real({prefix}_out[0])",
                    f"let {prefix}_phase = cph({prefix}_out[{last}])",
                    f"let {prefix}_cin = imag({prefix}_in[{last}]) / {omega:.9e}",
                    f"print {prefix}_gm {prefix}_phase {prefix}_cin"]
    control += ["alter vdrive acmag=0", "alter voutdrive acmag=1", ac]
    for prefix in CELLS:
        control += [_cell_control(prefix).strip(),
                    f"let {prefix}_gout = -real({prefix}_out[0])",
                    f"let {prefix}_cout = -imag({prefix}_out[{last}]) / {omega:.9e}",
                    f"print {prefix}_gout {prefix}_cout"]
    control += [sweep]
    for prefix in CELLS:
        control += [_cell_control(prefix).strip(), f"wrdata {prefix}_dc_code{code}.txt {prefix}_out"]
    control += ["alter vdrive acmag=1", "alter voutdrive acmag=0"]
    for prefix in CELLS:
        # The spectrum is the plot before the integrated noise that the run leaves current.
        control += [f"noise v({prefix}sense) vdrive {noise}", "setplot previous",
                    f"wrdata {prefix}_noise_code{code}.txt onoise_spectrum"]
    body = "\n".join(control)
    return f"""* gm_cell and gm_input at trim code {code}, outputs held at vcm
{conditions.header}{conditions.netlist}{includes}{filterbench.trim_pins(code)}
* bias chain as in channel_filter, spare outputs into a tail-unit diode
Xbias iref vdd 0 bias_gen
Xdac iref trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 trim_dac
Xvcm ib8 vcm vdd 0 vcm_gen
{loads}

* A copy of vcm feeds the drives and holds, so their currents never load vcm_gen.
Ehold hold 0 vcm 0 1
Vdrive drive 0 dc 0 ac 1
Voutdrive outdrive 0 dc 0 ac 0
{cells}
.control
{body}
.endc
.end
"""


def characterise(conditions, code, defined=None):
    """Characterisation of gm_cell and gm_input at one code, from their schematics."""
    if defined is None:
        defined = set(subcircuits(netlist_text(conditions)))
    name = f"cells_code{code}"
    folder = conditions.folder
    log = spice.run(characterisation_deck(conditions, code, defined), folder, name)
    names = ["vcm_volts"] + [f"{prefix}_{field}" for prefix in CELLS for field in ("gm", "phase", "cin", "gout", "cout")]
    found = _values(log, names, folder / f"{name}.sp")
    cells = {}
    for prefix in CELLS:
        volts, (amperes,) = measure.read_wrdata(folder / f"{prefix}_dc_code{code}.txt", 1)
        freq, (density,) = measure.read_wrdata(folder / f"{prefix}_noise_code{code}.txt", 1)
        white, flicker = noise_fit(freq, density ** 2)
        gm, gout = found[f"{prefix}_gm"], found[f"{prefix}_gout"]
        if gm <= 0 or gout <= 0:
            raise measure.MeasurementError(f"code {code}: {CELLS[prefix][0]} has gm {gm:g} S and gout {gout:g} S, "
                                           "so it is not working as a transconductor")
        phase = found[f"{prefix}_phase"]
        if not -math.pi / 2 < phase <= 0:
            raise measure.MeasurementError(f"code {code}: {CELLS[prefix][0]} has a gm phase of "
                                           f"{math.degrees(phase):.3g} degrees at {CAP_HZ:g} Hz, not a lag")
        tau = math.tan(-phase) / (2 * math.pi * CAP_HZ)
        cells[prefix] = CellParameters(gm=gm, g3=cubic_coefficient(volts, amperes), tau=tau, gout=gout,
                                       cin=found[f"{prefix}_cin"], cout=found[f"{prefix}_cout"],
                                       white=white, flicker=flicker)
    return Characterisation(code, found["vcm_volts"], cells["cell"], cells["input"])


# Node capacitances

def mim_values(conditions, sizes, name="mim"):
    """{(w, l): farads} of cap_cmim instances at the run's corner, from an AC run under its model cards."""
    sizes = sorted(set(sizes))
    if not sizes:
        raise NetlistError("there is no cap_cmim to simulate")
    lines = []
    for index, (width, length) in enumerate(sizes):
        lines.append(f"V{index} t{index} 0 dc 0 ac 1")
        lines.append(f"X{index} t{index} 0 cap_cmim w={width:.6e} l={length:.6e}")
    omega = 2 * math.pi * CAP_HZ
    control = [f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}"]
    for index in range(len(sizes)):
        control.append(f"let mim{index} = -imag(i(v{index})) / {omega:.9e}")
        control.append(f"print mim{index}")
    text = f"* cap_cmim sizes of the ladder core\n{conditions.header}" + "\n".join(lines) + \
        "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    log = spice.run(text, conditions.folder, name)
    found = _values(log, [f"mim{index}" for index in range(len(sizes))], conditions.folder / f"{name}.sp")
    return {size: found[f"mim{index}"] for index, size in enumerate(sizes)}


def node_capacitances(conditions, text=None):
    """Maxwell capacitance matrix among LADDER_NODES in the run's ladder_core, MIM values at its corner."""
    elements = capacitors(text if text is not None else netlist_text(conditions))
    sizes = [value for kind, a, b, value in elements
             if kind == "mim" and all(net in LADDER_NODES or net in GROUNDS for net in (a, b))]
    return capacitance_matrix(elements, mim_values(conditions, sizes))


# Model ladder

def ladder_deck(osdi, characterised, capacitances, analysis, sine=(0, 1)):
    """The ladder of model transconductors with the bench's source and ADC load."""
    if any(float(value) < 0 for value in capacitances.sum(axis=1)):
        raise NetlistError("the capacitance matrix has a negative capacitance to ground")
    lines = []
    for i, node in enumerate(LADDER_NODES):
        ground = capacitances[i].sum()
        if ground > 0:
            lines.append(f"Cg{node} {node} 0 {ground:.6e}")
        for j in range(i + 1, len(LADDER_NODES)):
            if capacitances[i, j] < 0:
                lines.append(f"Cc{node}{LADDER_NODES[j]} {node} {LADDER_NODES[j]} {-capacitances[i, j]:.6e}")
    wiring = "\n".join(lines)
    return f"""* model ladder at trim code {characterised.code}
{characterised.gm_cell.card("gm_cell_model")}
{characterised.gm_input.card("gm_input_model")}
Vcm vcm 0 {characterised.vcm:.6f}

* differential source about vcm
Vsig sig 0 dc 0 ac 1 sin(0 {sine[0]:g} {sine[1]:g})
Ep srcp vcm sig 0 0.5
En srcn vcm sig 0 -0.5
Rsp srcp inp {SOURCE_OHMS:g}
Rsn srcn inn {SOURCE_OHMS:g}

* ladder, as ladder_core
Ngin inp inn n1p n1n vcm gm_input_model
Nt1 n1n n1p n1p n1n vcm gm_cell_model
Ng12 n2n n2p n1p n1n vcm gm_cell_model
Ng21 n1p n1n n2p n2n vcm gm_cell_model
Ng23 outn outp n2p n2n vcm gm_cell_model
Ng32 n2p n2n outp outn vcm gm_cell_model
Nt3 outn outp outp outn vcm gm_cell_model

* node capacitances of the core
{wiring}

* ADC load
Clp outp 0 {LOAD_FARADS:g}
Cln outn 0 {LOAD_FARADS:g}

.control
pre_osdi {osdi}
{analysis}
.endc
.end
"""


def _run_ladder(conditions, characterised, capacitances, name, analysis, sine=(0, 1)):
    osdi = compile_model(conditions.folder)
    text = ladder_deck(osdi, characterised, capacitances, analysis, sine)
    return spice.run(text, conditions.folder, name)


def ac_response(conditions, characterised, capacitances, name, start=SWEEP_HZ[0], stop=SWEEP_HZ[1]):
    """(freq, gain_db) of the model ladder, v(outp, outn) over v(sig)."""
    analysis = f"ac dec 40 {start:g} {stop:g}\nlet gain_db = db(v(outp)-v(outn))\nwrdata {name}.txt gain_db"
    _run_ladder(conditions, characterised, capacitances, name, analysis)
    freq, (gain,) = measure.read_wrdata(conditions.folder / f"{name}.txt", 1)
    return freq, gain


def noise_density(conditions, characterised, capacitances, name, start=1e3, stop=1e6):
    """(freq, input-referred noise density in V/sqrt(Hz)) of the model ladder."""
    analysis = (f"noise v(outp,outn) vsig dec 20 {start:g} {stop:g}\nsetplot previous\n"
                f"wrdata {name}.txt inoise_spectrum")
    _run_ladder(conditions, characterised, capacitances, name, analysis)
    freq, (density,) = measure.read_wrdata(conditions.folder / f"{name}.txt", 1)
    return freq, density


def transient(conditions, characterised, capacitances, name, amplitude, frequency, periods):
    """(time, v(outp, outn)) of the model ladder for a sine of the given peak differential amplitude."""
    stop = periods / frequency
    analysis = (f"tran {1 / frequency / 400:g} {stop:g} 0 {1 / frequency / 200:g}\n"
                f"let vout = v(outp)-v(outn)\nwrdata {name}.txt vout")
    _run_ladder(conditions, characterised, capacitances, name, analysis, (amplitude, frequency))
    time, (signal,) = measure.read_wrdata(conditions.folder / f"{name}.txt", 1)
    return time, signal


# Bench

def model_figures(conditions):
    # Compile first, so that a missing openvaf stops the bench before any simulation.
    compile_model(conditions.folder)
    text = netlist_text(conditions)
    defined = set(subcircuits(text))
    capacitances = node_capacitances(conditions, text)

    figures, model_hz, transistor_hz, reported = {}, {}, {}, None
    for code in CODES:
        characterised = characterise(conditions, code, defined)
        freq, gain = ac_response(conditions, characterised, capacitances, f"model_code{code}")
        model_hz[code] = measure.cutoff_hz(freq, gain)
        freq, gain = filterbench.ac_response(conditions, code, f"transistors_code{code}", *SWEEP_HZ)
        transistor_hz[code] = measure.cutoff_hz(freq, gain)
        if code == REPORTED_CODE:
            reported = characterised

    error, _ = worst_error(model_hz, transistor_hz)
    figures["cutoff_error_pct"] = error
    for code in CODES:
        figures[f"f3db_code{code}_mhz"] = model_hz[code] / 1e6
        figures[f"transistor_f3db_code{code}_mhz"] = transistor_hz[code] / 1e6
    for prefix, cell in (("gm_cell", reported.gm_cell), ("gm_input", reported.gm_input)):
        figures[f"schematic_{prefix}_gm_code{REPORTED_CODE}_us"] = cell.gm * 1e6
        figures[f"schematic_{prefix}_gain_code{REPORTED_CODE}"] = cell.gm / cell.gout
        figures[f"schematic_{prefix}_g3_code{REPORTED_CODE}_ua_v3"] = cell.g3 * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model bench of the sign-off, or the same by hand at one corner.")
    filterbench.add_hand_options(parser, seed=False)
    args = parser.parse_args(argv)
    return filterbench.run_bench(model_figures, args, ROOT / "build/hand" / f"model-{args.corner}")


if __name__ == "__main__":
    sys.exit(main())
