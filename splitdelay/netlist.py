# ==============================================================================
# netlist.py
# Schematic export and netlist parsing of the cells
# ==============================================================================

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("sds_tap", "sds_data_delay", "sds_clock_delay")
PDK = "ihp-sg13g2"

SCALE = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Export
# ------------------------------------------------------------------------------

def xschemrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    rc = Path(pdk_root) / PDK / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise NetlistError(f"no xschemrc at {rc}")
    return rc


def export(cell, out_dir=ROOT / "build" / "xschem", lvs=True):
    schematic = (ROOT / "xschem" / f"{cell}.sch").resolve()
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    target.unlink(missing_ok=True)

    # Give each run its own HOME: xschem crashes without one, and parallel
    # exports sharing one would trip over each other's state
    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="xschem_home_", dir=build.resolve()) as home:
        (Path(home) / ".xschem").mkdir()
        env = dict(os.environ, HOME=home, PDK=PDK)
        script = f"set top_is_subckt 1; set lvs_netlist {int(lvs)}; set undo_type memory"
        command = [
            "xschem", "--rcfile", str(xschemrc()), "--tcl", script,
            "-n", "-s", "-q", "-x", "-o", str(out_dir), "-N", target.name, str(schematic),
        ]
        try:
            result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
        except FileNotFoundError:
            raise NetlistError("xschem is not on PATH") from None

    if result.returncode != 0:
        detail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise NetlistError(f"xschem exited {result.returncode} on {cell}: {' | '.join(detail)}")
    check(target, cell, "M" if lvs else "X")
    return target


def check(path, cell, prefix):
    if not path.is_file():
        raise NetlistError(f"xschem wrote no {path}")
    lines = logical_lines(path.read_text())
    if not any(line.split()[:2] == [".subckt", cell] for line in lines):
        raise NetlistError(f"{path} has no '.subckt {cell}' line")
    if not any(line[0].upper() == prefix for line in lines):
        raise NetlistError(f"{path} has no {prefix} line")


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    return logical_lines(path.read_text())


def number(text):
    value = text.strip().lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if value.endswith(suffix):
            try:
                return float(value[: -len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(value)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def integer(text, line):
    value = number(text)
    if value != int(value) or value < 1:
        raise NetlistError(f"count {text!r} is not a positive integer: {line!r}")
    return int(value)


def device(line):
    tokens = line.split()
    nodes = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"malformed parameter {token!r}: {line!r}")
            params[key.lower()] = value
    if len(nodes) != 5 or tokens[1:6] != nodes:
        raise NetlistError(f"expected D G S B and model before parameters: {line!r}")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"missing w or l: {line!r}")

    drain, gate, source, bulk, model = nodes
    return {
        "model": model,
        "d":     drain,
        "g":     gate,
        "s":     source,
        "b":     bulk,
        "w":     round(number(params["w"]) * 1e6, 6),
        "l":     round(number(params["l"]) * 1e6, 6),
        "ng":    integer(params.get("ng", "1"), line),
        "m":     integer(params.get("m", "1"), line),
    }


def devices(path):
    found = {}
    for line in read_lines(path):
        if line.startswith("."):
            continue
        if line[0].upper() not in "MX" or len(line.split()[0]) < 2:
            raise NetlistError(f"not a MOS device line: {line!r}")
        name = line.split()[0][1:]
        if name in found:
            raise NetlistError(f"instance {name} appears twice in {path}")
        found[name] = device(line)
    return found


def ports(path):
    for line in read_lines(path):
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"subckt without a name: {line!r}")
            return [token for token in tokens[2:] if "=" not in token]
    raise NetlistError(f"no .subckt line in {path}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.netlist",
                                     description="Export LVS netlists of the cells.")
    parser.add_argument("cells", nargs="*", metavar="CELL", default=list(CELLS))
    parser.add_argument("--out", default=str(ROOT / "build" / "xschem"))
    args = parser.parse_args(argv)

    for cell in args.cells:
        try:
            path = export(cell, args.out)
        except NetlistError as error:
            print(f"netlist: {error}", file=sys.stderr)
            return 1
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
