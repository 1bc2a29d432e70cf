# ==============================================================================
# routed_report.py
# Figures of the routed block sampler8_pnr
# ==============================================================================

import argparse
import math
import re
import shlex
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from splitdelay import block
from splitdelay import spec as spec_module
from splitdelay.report import digest, markdown_table, shown


DEF_PATH     = "build/block/sampler8_pnr.def"
WIRE_PATH    = "build/block/wire_length.rpt"
SPEC_PATH    = "spec/sampler.toml"
REPORT_PATH  = "reports/routed_block.md"
NETLIST_PATH = "build/block/netlist/sampler8_pnr.v"

BUILD_COMMANDS = [
    f"python3 -m splitdelay.block --verilog {NETLIST_PATH} --place build/block/place.tcl",
    f"SDS_BLOCK_NETLIST={NETLIST_PATH} openroad -exit -no_init -threads 4 "
    "blocks/sampler8_pnr/pnr.tcl > build/block/pnr.log 2>&1",
    "python3 blocks/sampler8_pnr/merge_gds.py",
]

# DEF orientation of each placement orientation in ROWS
DEF_ORIENT = {"R0": "N", "MX": "FS"}
ORIENTS    = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}

# Default wire widths of the signal routing layers, from the kit's technology LEF (um)
WIRE_WIDTH = {"Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20}

# OpenROAD's wire report measures every wire as its drawn box, long side less
# short side. A segment's box reaches half the wire width past each end unless
# the DEF writes an extension there (0 at pin ends), so the report gives w/2
# less than the DEF's centre line for every zero end. RECT patches count as
# long side less short side too, and vias not at all. This rule gives all 40
# nets of the routed block to the nanometre (CLK is 7.2 um of segment and 7.0
# in the report). The report prints every net to the database unit, so the
# totals may differ by one unit per net of rounding and no more.
TOLERANCE_UNITS_PER_NET = 1

TAP_KINDS      = ("tap_d", "tap_d_n", "tap_ck")
NET_PROPERTIES = {"USE", "SOURCE", "WEIGHT", "PATTERN"}
WIRE_HEADER    = ["tool", "net", "total_wl", "#pins"]
INTEGER        = re.compile(r"^[+-]?\d+$")
VIA_NAME       = re.compile(r"^[A-Za-z_][^()*;+]*$")
SECTIONS       = {"VIAS", "NONDEFAULTRULES", "REGIONS", "COMPONENTMASKSHIFT", "COMPONENTS",
                  "PINS", "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS",
                  "SCANCHAINS", "GROUPS", "STYLES", "PROPERTYDEFINITIONS"}


class RoutedError(Exception):
    pass


# ------------------------------------------------------------------------------
# DEF statements
# ------------------------------------------------------------------------------

@dataclass
class Statement:
    line: int
    words: list


def statements(text, path):
    """Every statement of a DEF as its words, without the ';'. END lines give two words."""
    found, words, start = [], [], None
    for number, raw in enumerate(text.splitlines(), 1):
        for word in raw.replace("(", " ( ").replace(")", " ) ").split():
            if start is None:
                start = number
            if word == ";":
                found.append(Statement(start, words))
                words, start = [], None
            elif word == "END" and not words:
                words = ["END"]
            elif words == ["END"]:
                found.append(Statement(start, ["END", word]))
                words, start = [], None
            elif word == "END":
                raise RoutedError(f"{path}:{start}: statement {' '.join(words[:3])} ... "
                                  f"has no ';' before END on line {number}")
            else:
                words.append(word)
    if words:
        raise RoutedError(f"{path}:{start}: the file ends inside a statement")
    return found


def split_sections(found, path):
    """Top-level statements and {section: (count, header line, statements)}."""
    top, sections = [], {}
    index = 0
    while index < len(found):
        statement = found[index]
        name = statement.words[0] if statement.words else ""
        if name not in SECTIONS:
            top.append(statement)
            index += 1
            continue

        end = index + 1
        while end < len(found) and found[end].words != ["END", name]:
            end += 1
        if end == len(found):
            raise RoutedError(f"{path}:{statement.line}: {name} has no END {name}")
        if name in sections:
            raise RoutedError(f"{path}:{statement.line}: a second {name} section")
        count = statement.words[1] if len(statement.words) == 2 else None
        sections[name] = (count, statement.line, found[index + 1:end])
        index = end + 1
    return top, sections


def section(sections, name, path):
    if name not in sections:
        raise RoutedError(f"{path}: no {name} section")
    count, line, body = sections[name]
    if count is None or not INTEGER.match(count):
        raise RoutedError(f"{path}:{line}: {name} does not give its count")
    return int(count), line, body


def check_count(name, count, line, found, path):
    if count != len(found):
        raise RoutedError(f"{path}:{line}: {name} announces {count} statements but holds {len(found)}")


def read_text(path):
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise RoutedError(f"cannot read {path} (not UTF-8 text)") from None
    except OSError as error:
        raise RoutedError(f"cannot read {path} ({error.strerror})") from None


def integer(word, where):
    if not INTEGER.match(word):
        raise RoutedError(f"{where}: {word!r} is not an integer")
    return int(word)


def point(words, at, where, stars=False):
    """The point '( x y [ext] )' at words[at], and the index after it."""
    if at >= len(words) or words[at] != "(":
        raise RoutedError(f"{where}: a point was expected")
    try:
        close = words.index(")", at)
    except ValueError:
        raise RoutedError(f"{where}: a point is not closed") from None
    inside = words[at + 1:close]
    if len(inside) not in (2, 3):
        raise RoutedError(f"{where}: point ( {' '.join(inside)} ) is not ( x y [extension] )")
    values = []
    for word in inside[:2]:
        values.append(None if stars and word == "*" else integer(word, where))
    extension = integer(inside[2], where) if len(inside) == 3 else None
    return (values[0], values[1], extension), close + 1


# ------------------------------------------------------------------------------
# Routed DEF
# ------------------------------------------------------------------------------

@dataclass
class Component:
    name: str
    cell: str
    status: str
    x: int
    y: int
    orient: str
    line: int


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    sites: int
    step: int


@dataclass
class Net:
    name: str
    line: int
    lengths: Counter = field(default_factory=Counter)   # centre line, by layer
    segments: Counter = field(default_factory=Counter)
    zero_ends: int = 0
    trimmed: float = 0
    patches: int = 0
    patch_length: int = 0
    vias: Counter = field(default_factory=Counter)

    @property
    def length(self):
        return sum(self.lengths.values())

    @property
    def expected(self):
        """Length that the wire report should give, by the rule above."""
        return self.length - self.trimmed + self.patch_length


@dataclass
class Design:
    path: Path
    name: str
    units: int
    die: tuple
    rows: list
    components: dict
    nets: dict


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise RoutedError(f"no DEF {path}")
    text = read_text(path)
    top, sections = split_sections(statements(text, path), path)

    heads = {}
    rows = []
    for statement in top:
        words = statement.words
        if words and words[0] in ("DESIGN", "UNITS", "DIEAREA"):
            if words[0] in heads:
                raise RoutedError(f"{path}:{statement.line}: a second {words[0]}")
            heads[words[0]] = statement
        elif words and words[0] == "ROW":
            rows.append(read_row(statement, path))
    for name in ("DESIGN", "UNITS", "DIEAREA"):
        if name not in heads:
            raise RoutedError(f"{path}: no {name} statement")
    if not rows:
        raise RoutedError(f"{path}: no ROW statements")

    design_words = heads["DESIGN"].words
    if len(design_words) != 2:
        raise RoutedError(f"{path}:{heads['DESIGN'].line}: DESIGN does not give one name")
    units_words = heads["UNITS"].words
    where = f"{path}:{heads['UNITS'].line}"
    if len(units_words) != 4 or units_words[1:3] != ["DISTANCE", "MICRONS"]:
        raise RoutedError(f"{where}: UNITS is not UNITS DISTANCE MICRONS n")
    units = integer(units_words[3], where)
    if units <= 0:
        raise RoutedError(f"{where}: {units} database units per um")

    die_words = heads["DIEAREA"].words
    where = f"{path}:{heads['DIEAREA'].line}"
    low, at = point(die_words, 1, where)
    high, at = point(die_words, at, where)
    if at != len(die_words) or low[2] is not None or high[2] is not None:
        raise RoutedError(f"{where}: DIEAREA is not one rectangle")

    count, line, body = section(sections, "COMPONENTS", path)
    components = {}
    for statement in body:
        component = read_component(statement, path)
        if component.name in components:
            raise RoutedError(f"{path}:{statement.line}: component {component.name} is listed twice")
        components[component.name] = component
    check_count("COMPONENTS", count, line, components, path)

    count, line, body = section(sections, "NETS", path)
    nets = {}
    for statement in body:
        net = read_net(statement, path, units)
        if net.name in nets:
            raise RoutedError(f"{path}:{statement.line}: net {net.name} is listed twice")
        nets[net.name] = net
    check_count("NETS", count, line, nets, path)

    return Design(path, design_words[1], units, (low[0], low[1], high[0], high[1]),
                  sorted(rows, key=lambda row: row.y), components, nets)


def read_row(statement, path):
    words = statement.words
    where = f"{path}:{statement.line}"
    if len(words) != 13 or words[6] != "DO" or words[8] != "BY" or words[10] != "STEP":
        raise RoutedError(f"{where}: cannot read ROW ({' '.join(words)})")
    if words[5] not in ORIENTS:
        raise RoutedError(f"{where}: row orientation {words[5]!r}")
    if integer(words[9], where) != 1 or integer(words[12], where) != 0:
        raise RoutedError(f"{where}: row {words[1]} is not one site high")
    return Row(words[1], words[2], integer(words[3], where), integer(words[4], where),
               words[5], integer(words[7], where), integer(words[11], where))


def read_component(statement, path):
    words = statement.words
    where = f"{path}:{statement.line}"
    if len(words) < 3 or words[0] != "-":
        raise RoutedError(f"{where}: cannot read the component line ({' '.join(words)})")
    name, cell = words[1], words[2]
    place = None
    at = 3
    while at < len(words):
        if words[at] != "+" or at + 1 >= len(words):
            raise RoutedError(f"{where}: component {name}: cannot read {' '.join(words[at:])}")
        keyword = words[at + 1]
        if keyword in ("FIXED", "PLACED", "COVER", "UNPLACED") and place:
            raise RoutedError(f"{where}: component {name} is placed twice")
        if keyword in ("FIXED", "PLACED", "COVER"):
            (x, y, extension), at = point(words, at + 2, f"{where}: component {name}")
            if extension is not None or at >= len(words) or words[at] not in ORIENTS:
                raise RoutedError(f"{where}: component {name}: cannot read its place")
            place = (keyword, x, y, words[at])
            at += 1
        elif keyword == "UNPLACED":
            place = ("UNPLACED", None, None, None)
            at += 2
        elif keyword in ("SOURCE", "WEIGHT") and at + 2 < len(words):
            at += 3
        else:
            raise RoutedError(f"{where}: component {name}: cannot read + {keyword}")
    if place is None:
        raise RoutedError(f"{where}: component {name} has no place")
    return Component(name, cell, *place, statement.line)


def read_net(statement, path, units):
    words = statement.words
    where = f"{path}:{statement.line}"
    if len(words) < 2 or words[0] != "-":
        raise RoutedError(f"{where}: cannot read the net line ({' '.join(words[:6])})")
    net = Net(words[1], statement.line)
    where = f"{where}: net {net.name}"

    # Connections
    at = 2
    while at < len(words) and words[at] == "(":
        if at + 3 >= len(words) or words[at + 3] != ")":
            raise RoutedError(f"{where}: cannot read connection {' '.join(words[at:at + 4])}")
        at += 4

    # Properties and wiring
    while at < len(words):
        if words[at] != "+" or at + 1 >= len(words):
            raise RoutedError(f"{where}: cannot read {' '.join(words[at:at + 6])}")
        keyword = words[at + 1]
        if keyword == "ROUTED":
            end = at + 2
            while end < len(words) and words[end] != "+":
                end += 1
            paths, start = [], at + 2
            for index in range(at + 2, end + 1):
                if index == end or words[index] == "NEW":
                    paths.append(words[start:index])
                    start = index + 1
            for wire in paths:
                read_path(net, wire, where, units)
            at = end
        elif keyword in NET_PROPERTIES and at + 2 < len(words):
            at += 3
        else:
            raise RoutedError(f"{where}: cannot read + {keyword}")
    return net


def read_path(net, words, where, units):
    """Adds one ROUTED or NEW path to the net."""
    text = " ".join(words)
    if len(words) < 2:
        raise RoutedError(f"{where}: cannot read the path '{text}'")
    layer = words[0]
    if layer not in WIRE_WIDTH:
        raise RoutedError(f"{where}: path on {layer}, whose wire width is not known here")
    width = round(WIRE_WIDTH[layer] * units)

    start, at = point(words, 1, f"{where}: path '{text}'")
    if at == len(words):
        raise RoutedError(f"{where}: path '{text}' has neither a wire nor a via")

    if words[at] == "(":
        end, at = point(words, at, f"{where}: path '{text}'", stars=True)
        if at != len(words):
            raise RoutedError(f"{where}: path '{text}' goes on past its second point")
        x = start[0] if end[0] is None else end[0]
        y = start[1] if end[1] is None else end[1]
        if x != start[0] and y != start[1]:
            raise RoutedError(f"{where}: path '{text}' is not straight")
        length = abs(x - start[0]) + abs(y - start[1])
        ends = [start[2], end[2]]
        box = length + sum(width / 2 if extension is None else extension for extension in ends)
        net.lengths[layer] += length
        net.segments[layer] += 1
        net.zero_ends += ends.count(0)
        net.trimmed += length - abs(box - width)
    elif words[at] == "RECT":
        if len(words) != at + 7 or words[at + 1] != "(" or words[-1] != ")":
            raise RoutedError(f"{where}: cannot read the patch '{text}'")
        x1, y1, x2, y2 = (integer(word, where) for word in words[at + 2:at + 6])
        net.patches += 1
        net.patch_length += abs(abs(x2 - x1) - abs(y2 - y1))
    elif words[at] in ("MASK", "VIRTUAL", "+"):
        raise RoutedError(f"{where}: cannot read {words[at]} in path '{text}'")
    elif not VIA_NAME.match(words[at]):
        raise RoutedError(f"{where}: cannot read {words[at]!r} in path '{text}'")
    else:
        if at + 1 != len(words):
            raise RoutedError(f"{where}: path '{text}' goes on past its via")
        net.vias[words[at]] += 1


# ------------------------------------------------------------------------------
# Wire report
# ------------------------------------------------------------------------------

def read_wire(path):
    """{net: (length in um, pins)} from OpenROAD's report_wire_length file."""
    path = Path(path)
    if not path.is_file():
        raise RoutedError(f"no wire report {path}")
    lines = read_text(path).splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered or numbered[0][1] != WIRE_HEADER:
        raise RoutedError(f"{path}: the first line is not '{' '.join(WIRE_HEADER)}'")

    found = {}
    for number, words in numbered[1:]:
        where = f"{path}:{number}"
        if len(words) != 4 or words[0] != "drt:":
            raise RoutedError(f"{where}: cannot read '{' '.join(words)}'")
        name = words[1]
        try:
            length = float(words[2])
        except ValueError:
            raise RoutedError(f"{where}: {name} has length {words[2]!r}") from None
        if not math.isfinite(length) or length < 0:
            raise RoutedError(f"{where}: {name} has length {words[2]}")
        pins = integer(words[3], where)
        if name in found:
            raise RoutedError(f"{where}: {name} is listed twice")
        found[name] = (length, pins)
    if not found:
        raise RoutedError(f"{path}: no nets")
    return found


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def um(value, units):
    return value / units


def dbu(value, units):
    return round(value * units)


def expected_components(template):
    """{name: (cell, row)} of every instance and tap of the block."""
    found = {name: (cell, row) for row, _, name, cell, _ in block.instances()}
    for row, _, _ in block.ROWS:
        for name in block.tap_names(row, template):
            found[name] = (block.TAP, row)
    return found


def block_nets():
    found = {net for *_, pins in block.instances() for net in pins.values() if net}
    return found | {"D", "D_N", "CLK", "VCTRL"} | {f"Q[{i}]" for i in range(block.STAGES)}


def tap_nets():
    return [f"{kind}[{i}]" for kind in TAP_KINDS for i in range(block.STAGES)]


def show(value, units):
    return f"{um(value, units):.3f}"


def check_rows(design, geometry, template):
    units, path = design.units, design.path
    if len(design.rows) != len(block.ROWS):
        raise RoutedError(f"{path}: {len(design.rows)} rows, the block has {len(block.ROWS)}")
    x0 = dbu(geometry["core"][0], units)
    for found, (name, _, orient) in zip(design.rows, block.ROWS):
        y = dbu(geometry["rows"][name], units)
        if (found.y, found.orient) != (y, DEF_ORIENT[orient]):
            raise RoutedError(f"{path}: row {found.name} at y {show(found.y, units)} um {found.orient}, "
                              f"the {name} row belongs at {show(y, units)} um {DEF_ORIENT[orient]}")
        if found.x != x0:
            raise RoutedError(f"{path}: row {found.name} starts at x {show(found.x, units)} um, "
                              f"not at the core's {show(x0, units)} um")
        if found.site != template["site_name"] or found.step != dbu(template["site_width"], units):
            raise RoutedError(f"{path}: row {found.name} is not of {template['site_name']} sites "
                              f"{template['site_width']} um apart")
    widths = {found.sites * found.step for found in design.rows}
    if len(widths) != 1:
        raise RoutedError(f"{path}: the rows are not all one width")

    die = tuple(dbu(value, units) for value in geometry["die"])
    if design.die != die:
        raise RoutedError(f"{path}: die {' '.join(show(v, units) for v in design.die)} um, "
                          f"the placement has {' '.join(show(v, units) for v in die)} um")


def core(design, template):
    first, last = design.rows[0], design.rows[-1]
    height = dbu(template["height"], design.units)
    return (first.x, first.y, first.x + first.sites * first.step, last.y + height)


def check_core_width(design, template):
    site = dbu(template["site_width"], design.units)
    hand = (2 * template["tap_sites"] + (block.STAGES + 1) * template["stage_sites"]) * site
    left, _, right, _ = core(design, template)
    if right - left != hand:
        raise RoutedError(f"{design.path}: the core is {show(right - left, design.units)} um wide, "
                          f"but two taps and {block.STAGES + 1} stage pitches make "
                          f"{show(hand, design.units)} um")
    return hand


def check_components(design, geometry, template):
    units, path = design.units, design.path
    expected = expected_components(template)
    found = design.components
    extra = sorted(set(found) - set(expected))
    missing = sorted(set(expected) - set(found))
    if extra:
        raise RoutedError(f"{path}: component {extra[0]} is not in the block"
                          + (f" ({len(extra)} such)" if len(extra) > 1 else ""))
    if missing:
        raise RoutedError(f"{path}: no component {missing[0]}"
                          + (f" ({len(missing)} missing)" if len(missing) > 1 else ""))

    orient = {name: DEF_ORIENT[o] for name, _, o in block.ROWS}
    for name, (cell, row_name) in expected.items():
        component = found[name]
        where = f"{path}:{component.line}: {name}"
        if component.cell != cell:
            raise RoutedError(f"{where} is a {component.cell}, not a {cell}")
        if component.status != "FIXED":
            raise RoutedError(f"{where} is {component.status}, not FIXED")
        y = dbu(geometry["rows"][row_name], units)
        if (component.y, component.orient) != (y, orient[row_name]):
            raise RoutedError(f"{where} at y {show(component.y, units)} um {component.orient}, "
                              f"the {row_name} row is at {show(y, units)} um {orient[row_name]}")


def columns(design, geometry, template):
    """[(x, names)] for columns 0 to STAGES, after checking each."""
    units, path = design.units, design.path
    stage = dbu(geometry["stage"], units)
    members = {}
    for row, column, name, _, _ in block.instances():
        members.setdefault(column, []).append(name)
    for row in ("sample", "deskew"):
        members[block.STAGES] += [name for name in block.tap_names(row, template)
                                  if "_fill_" in name]

    found = []
    for column in range(block.STAGES + 1):
        names = [name for name, _, _ in expected_rows_order(members[column], template)]
        stage_names = [name for name in names if not name.startswith("tap_")]
        places = {name: design.components[name].x for name in stage_names}
        if len(set(places.values())) != 1:
            listed = ", ".join(f"{name} at {show(x, units)}" for name, x in places.items())
            raise RoutedError(f"{path}: column {column} is not at one x ({listed} um)")
        x = places[stage_names[0]]
        planned = dbu(geometry["columns"][column], units)
        if x != planned:
            raise RoutedError(f"{path}: column {column} is at x {show(x, units)} um, "
                              f"the placement has {show(planned, units)} um")

        inside = {name for name, component in design.components.items()
                  if x <= component.x < x + stage}
        if inside != set(names):
            strays = sorted(inside ^ set(names))
            raise RoutedError(f"{path}: column {column} from x {show(x, units)} um "
                              f"{'holds' if strays[0] in inside else 'lacks'} {strays[0]}")
        found.append((x, names))
    return found


def expected_rows_order(names, template):
    """Names sorted from the top row down, then by name."""
    rows = expected_components(template)
    order = [name for name, _, _ in reversed(block.ROWS)]
    return sorted(((name, *rows[name]) for name in names),
                  key=lambda item: (order.index(item[2]), natural(item[0])))


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def check_nets(design, wire):
    path = design.path
    nets, reported, expected = set(design.nets), set(wire), block_nets()
    problems = [
        (nets - reported,   "{}: net {} is not in the wire report"),
        (reported - nets,   "the wire report lists {1}, which is not a net of {0}"),
        (expected - nets,   "{}: no net {}"),
        (nets - expected,   "{}: net {} is not in the block"),
    ]
    for names, message in problems:
        if names:
            raise RoutedError(message.format(path, min(names, key=natural)))


@dataclass
class Totals:
    segments: int
    trimmed: float
    patches: int
    patch_length: int
    zero_ends: int
    expected: float
    reported: float
    tolerance: float


def wire_totals(design, wire):
    nets = design.nets.values()
    units = design.units
    totals = Totals(
        segments=sum(net.length for net in nets),
        trimmed=sum(net.trimmed for net in nets),
        patches=sum(net.patches for net in nets),
        patch_length=sum(net.patch_length for net in nets),
        zero_ends=sum(net.zero_ends for net in nets),
        expected=sum(net.expected for net in nets),
        reported=math.fsum(length for length, _ in wire.values()),
        tolerance=TOLERANCE_UNITS_PER_NET * len(design.nets) / units,
    )
    difference = totals.reported - um(totals.expected, units)
    if abs(difference) > totals.tolerance:
        raise RoutedError(f"the wire report totals {totals.reported:.3f} um, but the DEF's paths "
                          f"give {um(totals.expected, units):.3f} um by the report's rule "
                          f"({difference:+.3f} um, tolerance {totals.tolerance:.3f} um)")
    return totals


def extremes(lengths):
    """(longest names, longest, shortest names, shortest) of {name: length}."""
    if not lengths:
        raise RoutedError("no tap nets to compare")
    longest, shortest = max(lengths.values()), min(lengths.values())
    return ([name for name, value in lengths.items() if value == longest], longest,
            [name for name, value in lengths.items() if value == shortest], shortest)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def compact(names):
    """name_0, name_1 ... name_6 written as 'name_0 to name_6'."""
    shown_names, index = [], 0
    while index < len(names):
        match = re.fullmatch(r"(.*_)(\d+)", names[index])
        end = index
        if match:
            while (end + 1 < len(names)
                   and names[end + 1] == f"{match[1]}{int(match[2]) + end + 1 - index}"):
                end += 1
        if end - index >= 2:
            shown_names.append(f"{names[index]} to {names[end]}")
        else:
            shown_names += names[index:end + 1]
        index = end + 1
    return ", ".join(shown_names)


def stages(kind, names):
    indices = [int(name[len(kind) + 1:-1]) for name in names]
    if len(indices) == 1:
        return f"{kind}[{indices[0]}]"
    runs = []
    for index in indices:
        if runs and index == runs[-1][1] + 1:
            runs[-1][1] = index
        else:
            runs.append([index, index])
    spans = [f"{low}" if low == high else f"{low}, {high}" if high == low + 1 else f"{low} to {high}"
             for low, high in runs]
    return f"{kind}[i], i = {', '.join(spans)}"


def area(value, units):
    return value / units / units


def report(design, wire, template, checked, command, paths):
    units = design.units
    hand, totals = checked["hand"], checked["totals"]
    left, bottom, right, top = core(design, template)
    die_width, die_height = design.die[2] - design.die[0], design.die[3] - design.die[1]
    core_area = (right - left) * (top - bottom)
    site = dbu(template["site_width"], units)
    height = dbu(template["height"], units)
    widths = {cell: template["stage_sites"] * site for _, cell, _ in block.ROWS}
    widths[block.TAP] = template["tap_sites"] * site
    counts = Counter(component.cell for component in design.components.values())
    cell_area = sum(widths[cell] * height * count for cell, count in counts.items())
    cells = [cell for _, cell, _ in block.ROWS]
    stacked = f"{', '.join(cells[:-1])} and {cells[-1]}"

    lines = [
        f"<!-- Written by splitdelay.routed_report, from `{command}`. "
        "Regenerate it, do not edit it. -->",
        "",
        f"# Routed block {design.name}",
        "",
        f"The block {design.name} is the {block.STAGES}-stage sampler core, placed by "
        f"splitdelay.block and routed by OpenROAD. Its four rows hold, from the bottom, "
        f"{stacked}, and every stage takes one column of all four rows. A dummy column "
        f"after the last stage loads the last taps. The figures below are read from the routed "
        f"DEF and from OpenROAD's wire-length report, which are listed in section 5.",
        "",
        "## 1 Block",
        "",
        f"The die is {show(die_width, units)} um by {show(die_height, units)} um "
        f"({area(die_width * die_height, units):.2f} um²). The core is "
        f"{show(right - left, units)} um by {show(top - bottom, units)} um "
        f"({area(core_area, units):.2f} um²), with its lower left corner at "
        f"({show(left, units)}, {show(bottom, units)}) um.",
        "",
        "The rows are listed below from the bottom. The placement's MX is written as FS in the DEF.",
        "",
    ]
    row_cells = {name: cell for name, cell, _ in block.ROWS}
    lines += markdown_table(
        ["Row", "Cell", "y (um)", "Orientation", "Sites"],
        [[name, row_cells[name], show(row.y, units), f"{orient} ({row.orient})", row.sites]
         for row, (name, _, orient) in zip(design.rows, block.ROWS)],
        right=(2, 4))
    lines += [
        "",
        f"The block holds the instances below. Their areas follow the template, in which every "
        f"row cell is one stage pitch wide and {block.TAP} is {template['tap_sites']} sites wide, "
        f"all {show(height, units)} um high.",
        "",
    ]
    order = [cell for _, cell, _ in block.ROWS] + [block.TAP]
    lines += markdown_table(
        ["Cell", "Width (um)", "Instances", "Area (um²)"],
        [[cell, show(widths[cell], units), counts[cell],
          f"{area(widths[cell] * height * counts[cell], units):.2f}"] for cell in order]
        + [["Total", "", sum(counts.values()), f"{area(cell_area, units):.2f}"]])
    lines += [
        "",
        f"The cells cover {area(cell_area, units):.2f} um² of the core's "
        f"{area(core_area, units):.2f} um², a utilisation of {100 * cell_area / core_area:.1f}%. "
        f"The core width agrees with the template's figure of two tap widths and one stage "
        f"pitch per column, 2 × {show(widths[block.TAP], units)} + {block.STAGES + 1} × "
        f"{show(template['stage_sites'] * site, units)} = {show(hand, units)} um.",
        "",
        "## 2 Stage columns",
        "",
        f"Every column is placed at one x, given below with its instances from the top row "
        f"down. Column {block.STAGES} is the dummy column. Its latch rows hold fill taps "
        f"instead of latches.",
        "",
    ]
    lines += markdown_table(
        ["Column", "x (um)", "Instances"],
        [[column, show(x, units), compact(names)]
         for column, (x, names) in enumerate(checked["columns"])],
        right=(0, 1))

    layers = Counter()
    segments = Counter()
    vias = Counter()
    for net in design.nets.values():
        layers.update(net.lengths)
        segments.update(net.segments)
        vias.update(net.vias)
    difference = totals.reported - um(totals.expected, units)
    halves = sorted({width / 2 for width in WIRE_WIDTH.values()})
    half = f"{halves[0]:.3f} um" if len(halves) == 1 else "half the wire width"
    lines += [
        "",
        "## 3 Wiring",
        "",
        "The routed length of the signal nets on each layer is summed below from the path "
        "segments in the DEF's NETS section, between the points that the DEF gives.",
        "",
    ]
    lines += markdown_table(
        ["Layer", "Segments", "Length (um)"],
        [[layer, segments[layer], show(layers[layer], units)] for layer in sorted(layers)]
        + [["Total", sum(segments.values()), show(totals.segments, units)]])
    lines += [
        "",
        f"OpenROAD's wire report measures each wire as its drawn box, long side less short side. "
        f"A box reaches half the wire width past each end of its segment unless the DEF writes "
        f"an extension there, so the report gives {half} less for every end written with "
        f"zero extension. It also counts the RECT patches, long side less short side, and no "
        f"vias. The two totals compare as follows.",
        "",
    ]
    lines += markdown_table(
        ["Figure", "Length (um)"],
        [["DEF path segments", show(totals.segments, units)],
         [f"Ends with zero extension ({totals.zero_ends})", f"-{show(totals.trimmed, units)}"],
         [f"RECT patches ({totals.patches})", f"+{show(totals.patch_length, units)}"],
         ["Expected report total", show(totals.expected, units)],
         ["Wire report total", f"{totals.reported:.3f}"],
         ["Wire report less DEF path segments", f"{totals.reported - um(totals.segments, units):+.3f}"],
         ["Wire report less expected total", f"{difference + 0.0:+.3f}"]])
    lines += [
        "",
        f"The wire report must lie within {totals.tolerance:.3f} um of the expected total. That "
        f"is {1000 * TOLERANCE_UNITS_PER_NET / units:g} nm for each of the {len(design.nets)} "
        f"nets, because the report gives every length to the database unit.",
        "",
        f"The NETS section holds {sum(vias.values())} vias, counted by name below.",
        "",
    ]
    lines += markdown_table(["Via", "Count"], [[name, vias[name]] for name in sorted(vias)])

    lengths = {name: wire[name][0] for name in tap_nets()}
    lines += [
        "",
        "## 4 Tap nets",
        "",
        "Each stage drives a data tap pair (tap_d, tap_d_n) and a clock tap (tap_ck). Their "
        "routed lengths from the wire report are given below.",
        "",
    ]
    lines += markdown_table(
        ["Stage", "tap_d (um)", "tap_d_n (um)", "tap_ck (um)"],
        [[i] + [f"{lengths[f'{kind}[{i}]']:.3f}" for kind in TAP_KINDS]
         for i in range(block.STAGES)],
        right=(0, 1, 2, 3))
    lines += [
        "",
        "The longest and the shortest net of each kind are compared below.",
        "",
    ]
    rows = []
    for kind in TAP_KINDS:
        longest_names, longest, shortest_names, shortest = checked["extremes"][kind]
        rows.append([kind, stages(kind, longest_names), f"{longest:.3f}",
                     stages(kind, shortest_names), f"{shortest:.3f}", f"{longest - shortest:.3f}"])
    lines += markdown_table(
        ["Kind", "Longest", "Length (um)", "Shortest", "Length (um)", "Spread (um)"], rows,
        right=(2, 4, 5))
    lines += [
        "",
        "Unequal tap wiring moves the sample spacing, because the wiring of each tap net adds "
        "to the load and the delay of the element that drives it. The block's extracted timing "
        "is not simulated here.",
        "",
        "## 5 Run",
        "",
        "The block was built and this report written by the commands below, run in turn from "
        f"the project's root (make routed-report). OpenROAD routes the netlist {NETLIST_PATH} "
        "that the first command writes, and signoff's rebuilt check compares it with the "
        "committed blocks/sampler8_pnr/sampler8_pnr.v.",
        "",
        "```",
        *BUILD_COMMANDS,
        command,
        "```",
        "",
        "The report was read from the inputs below.",
        "",
    ]
    lines += markdown_table(
        ["Input", "File", "sha256"],
        [["Routed DEF", shown(paths["def"]), digest(paths["def"])],
         ["Wire report", shown(paths["wire"]), digest(paths["wire"])],
         ["Spec", shown(paths["spec"]), digest(paths["spec"])]],
        right=())
    return "\n".join(lines) + "\n"


def routed_report(def_path, wire_path, spec_path, command):
    spec = spec_module.load(spec_path)
    template = spec.template
    geometry = block.geometry(template)
    design = read_def(def_path)
    wire = read_wire(wire_path)

    if design.name != block.MODULE:
        raise RoutedError(f"{design.path}: DESIGN {design.name}, not {block.MODULE}")
    check_rows(design, geometry, template)
    check_components(design, geometry, template)
    check_nets(design, wire)
    checked = {
        "hand":     check_core_width(design, template),
        "columns":  columns(design, geometry, template),
        "totals":   wire_totals(design, wire),
        "extremes": {kind: extremes({name: wire[name][0] for name in tap_nets()
                                     if name.startswith(f"{kind}[")})
                     for kind in TAP_KINDS},
    }
    paths = {"def": def_path, "wire": wire_path, "spec": spec_path}
    return report(design, wire, template, checked, command, paths)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.routed_report",
                                     description="Report of the routed block.")
    parser.add_argument("--def", dest="def_path", default=DEF_PATH)
    parser.add_argument("--wire", default=WIRE_PATH)
    parser.add_argument("--spec", default=SPEC_PATH)
    parser.add_argument("--report", default=REPORT_PATH)
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "splitdelay.routed_report",
                          "--def", args.def_path, "--wire", args.wire,
                          "--spec", args.spec, "--report", args.report])
    try:
        text = routed_report(args.def_path, args.wire, args.spec, command)
    except (RoutedError, spec_module.SpecError, block.BlockError) as error:
        print(f"routed_report: {error}", file=sys.stderr)
        return 1
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
