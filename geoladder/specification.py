"""The specification's corners and rows, read from the sign-off's configuration of the filter and its locked limits."""

import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/channel_filter.toml"

# A corner that names no passives runs the kit's typical ones, as the sign-off's header does.
TYPICAL_PASSIVES = "typ"


class SpecificationError(ValueError):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise SpecificationError(f"{path}: no such file, so the corners and limits are unknown")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{path}: not readable TOML ({error})") from None


@lru_cache
def load(path=CONFIG):
    """Corners and rows of a configuration together with those of the files it includes."""
    path = Path(path)
    data = _read(path)
    corners, rows = list(data.get("corner", [])), list(data.get("spec", []))
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load(ROOT / name)
        corners += included["corners"]
        rows += included["rows"]
    return {"path": path, "corners": corners, "rows": rows}


def _key(table, key, where):
    if key not in table:
        raise SpecificationError(f"{where} has no {key}")
    return table[key]


def corners(path=CONFIG):
    """{name: {process, vdd, temp, passives}} in the file's order."""
    found = {}
    data = load(path)
    if not data["corners"]:
        raise SpecificationError(f"{data['path']} and its includes name no corner")
    for corner in data["corners"]:
        name = _key(corner, "name", f"a corner of {data['path']}")
        where = f"corner {name} of {data['path']}"
        passives = {corner.get(key, TYPICAL_PASSIVES) for key in ("res", "cap")}
        if len(passives) != 1:
            raise SpecificationError(f"{where} gives res and cap different corners, which the benches can't run")
        found[name] = {"process": _key(corner, "process", where), "vdd": _key(corner, "vdd", where),
                       "temp": _key(corner, "temp", where), "passives": passives.pop()}
    return found


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    least: float = None
    greatest: float = None
    unit: str = ""
    at: dict = field(default_factory=dict)
    corners: tuple = ()

    def bound(self, side):
        """The row's min or max, which must be there."""
        value = self.least if side == "min" else self.greatest
        if value is None:
            raise SpecificationError(f"row {self.name} has no {side}")
        return value

    def values(self, key):
        """The values of one condition in at, as a tuple."""
        value = _key(self.at, key, f"the at of row {self.name}")
        return tuple(value) if isinstance(value, list) else (value,)


def row(name, path=CONFIG):
    data = load(path)
    found = [one for one in data["rows"] if one.get("name") == name]
    if len(found) != 1:
        raise SpecificationError(f"{data['path']} and its includes hold {len(found)} rows named {name}, not one")
    found = found[0]
    return Row(name, found.get("about", ""), found.get("min"), found.get("max"), found.get("unit", ""),
               dict(found.get("at", {})), tuple(found.get("corners", ())))
