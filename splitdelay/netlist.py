# ==============================================================================
# netlist.py
# Schematic export and netlist parsing of the cells
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import namedtuple
from pathlib import Path

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("sds_tap", "sds_data_delay", "sds_clock_delay", "sds_sample_latch", "sds_deskew_latch")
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


Finding = namedtuple("Finding", "kind text fragment")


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


def source(cell, schematic):
    if schematic is None:
        if cell is None:
            raise NetlistError("export needs a cell name or a schematic")
        schematic = ROOT / "xschem" / f"{cell}.sch"
    schematic = Path(schematic).resolve()
    if cell is None:
        cell = schematic.stem
    if schematic.stem != cell:
        raise NetlistError(f"{schematic} netlists as .subckt {schematic.stem}, not {cell}")
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    return schematic, cell


def export(cell=None, out_dir=ROOT / "build" / "xschem", lvs=True, schematic=None):
    schematic, cell = source(cell, schematic)
    check_properties(schematic)
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    target.unlink(missing_ok=True)

    # Give each run its own HOME: xschem crashes without one, and parallel
    # exports sharing one would trip over each other's state
    with tempfile.TemporaryDirectory(prefix="xschem_home_", dir=out_dir) as home:
        (Path(home) / ".xschem").mkdir()
        # The kit's xschemrc appends XSCHEM_USER_LIBRARY_PATH, where the
        # cells' own symbols are found
        env = dict(os.environ, HOME=home, PDK=PDK, XSCHEM_USER_LIBRARY_PATH=str(schematic.parent))
        script = f"set top_is_subckt 1; set lvs_netlist {int(lvs)}; set undo_type memory"

        # Send the messages to a log file, because xschem points its stdout
        # and stderr at /dev/null when they are not a terminal
        log = Path(home) / "xschem.log"
        command = [
            "xschem", "--rcfile", str(xschemrc()), "--tcl", script,
            "-n", "-s", "-q", "-x", "-l", str(log),
            "-o", str(out_dir), "-N", target.name, str(schematic),
        ]
        try:
            result = subprocess.run(command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True, errors="replace")
        except FileNotFoundError:
            raise NetlistError("xschem is not on PATH") from None
        output = log.read_text(errors="replace") if log.is_file() else ""

    output += result.stdout + result.stderr
    findings = scan(output)
    if findings or result.returncode != 0:
        raise NetlistError(complaint(schematic, result.returncode, findings, output))
    check(target, cell, "M" if lvs else "X", schematic)
    return target


def check(path, cell, prefix, schematic):
    if not path.is_file():
        raise NetlistError(f"{schematic}: xschem wrote no {path}")
    text = path.read_text()

    # missing.sym stands in for every symbol xschem cannot find
    placeholders = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if placeholders:
        raise NetlistError(f"{schematic}: {path} holds a missing symbol: {placeholders[0]}")

    lines = logical_lines(text)
    if not any(line.split()[:2] == [".subckt", cell] for line in lines):
        raise NetlistError(f"{schematic}: {path} has no '.subckt {cell}' line")
    if not any(line[0].upper() == prefix for line in lines):
        raise NetlistError(f"{schematic}: {path} has no {prefix} line")


# ------------------------------------------------------------------------------
# Device properties
# ------------------------------------------------------------------------------

MOS_SYMBOL     = re.compile(r"(^|/)sg13_[hl]v_[np]mos\.sym$")
MOS_PROPERTIES = ("name", "l", "w", "ng", "m", "model", "spiceprefix")
SIZES          = ("l", "w")
COUNTS         = ("ng", "m")

INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} \S+ \S+ \S+ \S+ \{", re.MULTILINE)
PROPERTY = re.compile(r'(?P<key>[^\s=]+)=(?P<value>"(?:[^"\\]|\\.)*"|[^\s"]*)|(?P<stray>\S+)')


def check_properties(schematic):
    """Refuse a MOS instance whose properties xschem would netlist garbled or drop."""
    text = Path(schematic).read_text(errors="replace")
    for instance in INSTANCE.finditer(text):
        symbol = instance["symbol"]
        if MOS_SYMBOL.search(symbol):
            check_instance(schematic, text, symbol, instance.start(), instance.end())


def check_instance(schematic, text, symbol, begin, start):
    # Properties run to the first brace that is not escaped
    end = start
    while end < len(text) and (text[end] != "}" or text[end - 1] == "\\"):
        end += 1
    if end == len(text):
        raise NetlistError(f"{schematic}: line {line_of(text, begin)}: "
                           f"{Path(symbol).stem} has no closing brace")

    tokens = list(PROPERTY.finditer(text, start, end))
    names = [token["value"] for token in tokens if token["key"] == "name" and token["value"]]
    device = names[0] if names else f"unnamed {Path(symbol).stem}"

    def fail(position, problem):
        raise NetlistError(f"{schematic}: line {line_of(text, position)}: {device}: {problem}")

    found = {}
    for token in tokens:
        key = token["key"]
        if token["stray"]:
            fail(token.start(), f"stray text {token['stray']!r} is no name=value property")
        if key not in MOS_PROPERTIES:
            fail(token.start(), f"unknown property {key} in {token[0]!r}")
        if key in found:
            fail(token.start(), f"property {key} is given twice")
        found[key] = token

    missing = [key for key in MOS_PROPERTIES if key not in found]
    if missing:
        fail(begin, f"no {', '.join(missing)} property")

    for key in MOS_PROPERTIES:
        value = found[key]["value"]
        if not value:
            fail(found[key].start(), f"property {key} is empty")
        problem = value_problem(key, value) if key in SIZES + COUNTS else None
        if problem:
            fail(found[key].start(), f"property {key} is {value!r}, {problem}")


def value_problem(key, text):
    try:
        value = number(text)
    except NetlistError:
        return "not a number"
    if key in COUNTS and (value != int(value) or value < 1):
        return "not a positive integer"
    if value <= 0:
        return "not positive"
    return None


def line_of(text, position):
    return text.count("\n", 0, position) + 1


# ------------------------------------------------------------------------------
# xschem messages
# ------------------------------------------------------------------------------

STARTUP = re.compile(r"Using run time directory XSCHEM_SHAREDIR = \S")

QUIET = (
    STARTUP,
    re.compile(r"Sourcing \S.* init file$"),
    re.compile(r"MODELS_(NGSPICE|XYCE): \S"),
    re.compile(r"-{5,}\S"),
)

REPORTS = (
    ("missing symbol",  re.compile(r"l_s_d\(\): Symbol not found: (?P<fragment>.+)")),
    ("unreadable line", re.compile(r"SKIPPING \|(?P<fragment>.*)\|")),
    ("unreadable line", re.compile(r"WARNING: missing fields for ")),
    ("Tcl error",       re.compile(r"tcleval\(\): .* failed")),
    ("netlist check",   re.compile(r"(Error|Warning): ")),
)


def scan(output):
    """Findings in xschem's messages, empty only for a clean run."""
    lines = output.splitlines()
    if not any(line.strip() for line in lines):
        return [Finding("no output", "xschem printed nothing, so the run cannot be judged", None)]

    findings = []
    if not any(STARTUP.match(line) for line in lines):
        findings.append(Finding("no start-up banner",
                                "xschem's start-up banner is absent, so the log is incomplete", None))

    skipped = None
    continues = False
    for line in lines:
        # Unknown records come back verbatim between these two markers
        if skipped is not None:
            if line == "END SKIP RECORD":
                findings.append(skip_record(skipped))
                skipped = None
            else:
                skipped.append(line)
            continue
        if line == "SKIP RECORD":
            skipped = []
            continues = False
            continue

        # Tcl errors carry their reason on an indented second line
        if line[:1].isspace() and line.strip() and continues:
            findings[-1] = findings[-1]._replace(text=f"{findings[-1].text} {line.strip()}")
            continue

        continues = False
        if not line.strip() or any(pattern.match(line) for pattern in QUIET):
            continue
        for kind, pattern in REPORTS:
            match = pattern.match(line)
            if match:
                fragment = match.groupdict().get("fragment")
                findings.append(Finding(kind, line, fragment.strip() if fragment else None))
                continues = True
                break
        else:
            findings.append(Finding("unrecognised", line, None))

    if skipped is not None:
        findings.append(skip_record(skipped + ["(no END SKIP RECORD)"]))
    return findings


def skip_record(lines):
    content = [line for line in lines if line.strip()]
    return Finding("unreadable line", "SKIP RECORD " + " / ".join(content),
                   content[0].strip() if content else None)


def complaint(schematic, code, findings, output):
    text = schematic.read_text(errors="replace").splitlines()
    if not findings:
        tail = [line for line in output.splitlines() if line.strip()][-3:]
        return f"{schematic}: xschem exited {code} and named no problem: {' | '.join(tail) or 'no output'}"

    lines = [f"{schematic}: xschem exited {code} and reported"]
    for finding in findings:
        where = locate(text, finding)
        lines.append(f"  {finding.kind}: {finding.text}" + (f" (near line {where})" if where else ""))
    return "\n".join(lines)


def locate(text, finding):
    if not finding.fragment:
        return None
    fragment = finding.fragment
    if finding.kind == "missing symbol":
        fragment = "{" + fragment + "}"
    for number, line in enumerate(text, 1):
        if fragment in line:
            return number
    return None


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
    try:
        return logical_lines(path.read_text())
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text netlist, byte {error.start} is not UTF-8") from None
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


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
        "w":     microns(params, "w"),
        "l":     microns(params, "l"),
        "ng":    integer(params.get("ng", "1"), line),
        "m":     integer(params.get("m", "1"), line),
    }


def microns(params, key):
    try:
        return round(number(params[key]) * 1e6, 6)
    except NetlistError:
        raise NetlistError(f"parameter {key}={params[key]} is not a number") from None


def devices(path):
    found = {}
    for line in read_lines(path):
        if line.startswith("."):
            continue
        if line[0].upper() not in "MX" or len(line.split()[0]) < 2:
            raise NetlistError(f"{path}: not a MOS device line: {line!r}")
        name = line.split()[0][1:]
        if name in found:
            raise NetlistError(f"{path}: instance {name} appears twice")
        try:
            found[name] = device(line)
        except NetlistError as error:
            raise NetlistError(f"{path}: {name}: {error}") from None
    return found


def ports(path, cell=None):
    """Ports of the first .subckt, or of the one named cell (ngspice ignores case)."""
    heads = []
    for line in read_lines(path):
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"{path}: subckt without a name: {line!r}")
            heads.append(tokens)
    if not heads:
        raise NetlistError(f"no .subckt line in {path}")
    if cell is not None:
        named = [tokens for tokens in heads if tokens[1].lower() == cell.lower()]
        if not named:
            found = " ".join(tokens[1] for tokens in heads)
            raise NetlistError(f"{path}: .subckt {found}, expected {cell}")
        heads = named
    return [token for token in heads[0][2:] if "=" not in token]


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
