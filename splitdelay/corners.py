# ==============================================================================
# corners.py
# Sign-off corners read from the locked limits file
# ==============================================================================

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
LIMITS    = ROOT / "signoff" / "splitdelay.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    vctrl:   float

    @property
    def section(self):
        return f"mos_{self.process}"


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def _corner(table, where):
    name = table.get("name")
    if not isinstance(name, str) or not name:
        raise CornerError(f"{where}: no name")
    where = f"{where} ({name})"
    process = table.get("process")
    if process not in PROCESSES:
        raise CornerError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
    params = table.get("params")
    if not isinstance(params, dict):
        raise CornerError(f"{where}: no params table, so no vctrl")
    return Corner(name, process, _number(table, "vdd", where), _number(table, "temp", where),
                  _number(params, "vctrl", f"{where} params"))


def read(path=LIMITS):
    """The limits file as a TOML document."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CornerError(f"{path}: cannot read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: not valid TOML ({error})") from None


def load(path=LIMITS):
    """{name: Corner} of every [[corner]] in the file, in its order."""
    path = Path(path)
    document = read(path)
    tables = document.get("corner")
    if not isinstance(tables, list) or not tables:
        raise CornerError(f"{path}: no [[corner]] tables")
    corners = {}
    for index, table in enumerate(tables, 1):
        corner = _corner(table, f"{path}: corner {index}")
        if corner.name in corners:
            raise CornerError(f"{path}: corner {corner.name} is given twice")
        corners[corner.name] = corner
    return corners
