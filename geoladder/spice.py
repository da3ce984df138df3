"""ngspice runs for hand benches and for the command benches of the sign-off."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import specification

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ("ladder_core", "bias_gen", "trim_dac", "vcm_gen")
EXTRACTED_CORE = ROOT / "build/extracted/ladder_core.spice"

CORNERS = specification.corners()

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open input file|no such command|Undefined parameter|is not a valid .* line|"
                    r"Too (few|many) parameters for subcircuit|measure .* failed", re.M)


class SimulationError(RuntimeError):
    pass


def header(corner="typical", vdd=None, temp=None, seed=None, process=None, passives=None):
    """Model, temperature, supply and option cards, as the sign-off writes them for its command benches.

    process and passives override the corner's, for crossings such as slow MOS with bcs passives.
    """
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    values = CORNERS[corner]
    end = "_mismatch" if seed else ""
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = process or values["process"]
    passives = passives or values["passives"]
    lines = [
        f".lib {folder}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {folder}/cornerRES.lib res_{passives}{end}",
        f".lib {folder}/cornerCAP.lib cap_{passives}{end}",
        f".option seed={seed or 1}",
        ".option method=gear reltol=1e-4 rshunt=1e12",
        f".temp {values['temp'] if temp is None else temp}",
        f".param vdd={values['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


def start_up_file(folder):
    """The kit's start-up file with one thread a run, and wrdata at full precision, since a transient's
    shortest steps print as equal times at fewer digits."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    text = kit.read_text() + "\nset num_threads=1\nset ng_nomodcheck\nset numdgt=15\n"
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck_text, folder, name="run", minutes=30):
    """Run a whole deck in folder and return the log. Any ngspice error raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    if not (folder / ".spiceinit").exists() and "SPICE_USERINIT_DIR" not in os.environ:
        start_up_file(folder)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or (found := ERRORS.search(log)):
        cause = found.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({cause}); see {folder / (name + '.log')}")
    return log


def values(log):
    """{name: value} of every 'name = number' line."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found[name.lower()] = float(word)
    return found


def cell_includes(extracted=False):
    """.include lines of the leaf cells, with the core from `signoff extract` where `extracted` is set."""
    if extracted and not EXTRACTED_CORE.is_file():
        raise SimulationError(f"{EXTRACTED_CORE} is missing: run make layout, then "
                              "signoff extract signoff/ladder_core.toml ladder_core")
    paths = [EXTRACTED_CORE if extracted and name == "ladder_core" else ROOT / f"cells/{name}.spice"
             for name in LEAF_CELLS]
    return "".join(f'.include "{path}"\n' for path in paths)


def hand_deck(deck, cards, top=False, params=(), extracted=False):
    """A deck of benches/ made runnable outside the sign-off: model cards after the title, the leaf cells
    first where `top` is set, and extra .params before .end so that they win."""
    deck = Path(deck).resolve()
    body = deck.read_text().split("\n", 1)
    cells = cell_includes(extracted) if top else ""
    text = body[0] + "\n" + cards + cells + body[1].replace("$ROOT", str(ROOT))
    extra = "".join(f".param {pair}\n" for pair in params)
    text = re.sub(r"(?im)^\.end\s*$", lambda match: extra + ".end", text) if extra else text
    # Relative includes are resolved against the deck's own folder.
    return re.sub(r"(?im)^(\.include\s+)(['\"]?)(?!/)([^'\"\s]+)", lambda m: f"{m[1]}{m[2]}{deck.parent / m[3]}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a hand bench at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical", choices=CORNERS)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a .param placed after the deck's own, so it wins")
    parser.add_argument("--top", action="store_true",
                        help="include the filter's leaf cells first, for the sign-off decks in benches/")
    parser.add_argument("--extracted", action="store_true",
                        help="with --top, the extracted core of build/extracted/ in place of its schematic")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    deck = Path(args.deck).resolve()
    folder = Path(args.folder or ROOT / "build/hand" / f"{deck.stem}-{args.corner}")
    try:
        text = hand_deck(deck, header(args.corner, args.vdd, args.temp, args.seed), args.top, args.param,
                         args.extracted)
        log = run(text, folder)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
