"""Reader of the SPICE netlists: the hand-written cells, the extracted core and the runs' decks.

It imports only the standard library, because the layout scripts load it inside KLayout.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
COMMENT = re.compile(r"\s\$|^\$|;")


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    """One .subckt as written: its name, ports and element lines, each with its line number."""
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Element:
    """One element line split into its name, positional words and parameters."""
    number: int
    name: str
    nodes: list
    parameters: dict

    @property
    def kind(self):
        return self.name[0].lower()


def spice_number(word):
    """A SPICE value such as 2.1f, 18u or 1.5meg."""
    found = SPICE_NUMBER.fullmatch(word.strip())
    if not found:
        raise NetlistError(f"{word!r} is not a SPICE number")
    value = float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{word!r} is not finite")
    return value


def micrometres(word):
    """A size such as 16u or 0.5e-6 in um."""
    return round(spice_number(word) * 1e6, 9)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, as (line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = COMMENT.split(raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def subcircuits(text):
    """{name: Subcircuit} of every .subckt in a netlist, names and nets in the case written."""
    found, current = {}, None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            current = found[words[1]] = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            current.elements.append((number, line))
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return found


def element(number, line):
    """An element line as an Element; parameters keep their case of value and get lower-case keys."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            if not key or not value:
                raise NetlistError(f"line {number}: {word!r} is not a parameter")
            parameters[key.lower()] = value
    return Element(number, words[0], nodes, parameters)


def instance(number, line):
    """(nets, subcircuit, parameters) of an X line."""
    found = element(number, line)
    if found.kind != "x" or len(found.nodes) < 2:
        raise NetlistError(f"line {number}: {line!r} is not an instance")
    return found.nodes[:-1], found.nodes[-1], found.parameters


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None


def read(path):
    """subcircuits() of a file, with the file named in any error."""
    text = read_text(path)
    try:
        return subcircuits(text)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


def subcircuit(cells, name, where="the netlist"):
    if name not in cells:
        raise NetlistError(f"{where} has no .subckt {name}")
    return cells[name]
