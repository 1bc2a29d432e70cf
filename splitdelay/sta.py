# ==============================================================================
# sta.py
# OpenSTA against ngspice on chains and a skewed pair of the row cells
# ==============================================================================

from __future__ import annotations

import argparse
import hashlib
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from splitdelay import corners as corner_file
from splitdelay.characterise import waveform
from splitdelay.characterise.__main__ import LIBRARY, read_netlist
from splitdelay.characterise.cells import CELLS
from splitdelay.characterise.measure import CharError, header, pwl
from splitdelay.report import command_without_jobs, digest, markdown_table, shown
from splitdelay.spice import JOBS, SpiceError, control, log_error, run_each, simulate, tran

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Stimulus and bounds
# ------------------------------------------------------------------------------

CHAIN         = 5          # timed elements, after the driver and before the load
SLEW_NS       = 0.06
SKEW_NS       = 0.040
STEP_PS       = 5.0
START_NS      = 0.2        # quiet time before the first edge begins
SPACING_NS    = 3.0        # between edges, long enough for seven ss clock elements
BOUND_SHARE   = 0.05
SKEW_FLOOR_PS = 2.0

KINDS     = {"data": "sds_data_delay", "clock": "sds_clock_delay"}
LATCH     = "sds_sample_latch"
EDGES     = ("rise", "fall")
FEEDS     = {"A": "Y", "A_N": "Y_N"}
SOURCES   = {"A": "in", "A_N": "in_n"}
OPPOSITE  = {"rise": "fall", "fall": "rise"}
SKEWS     = {"a_n_late": "A_N 40 ps late", "a_late": "A 40 ps late"}
ANALYSIS  = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


class StaError(SpiceError):
    pass


# ------------------------------------------------------------------------------
# Comparison rule
# ------------------------------------------------------------------------------

def allowed_ps(ngspice_ps, floor_ps=0.0):
    return max(BOUND_SHARE * abs(ngspice_ps), floor_ps)


def within_bound(ngspice_ps, sta_ps, floor_ps=0.0):
    return abs(sta_ps - ngspice_ps) <= allowed_ps(ngspice_ps, floor_ps)


@dataclass(frozen=True)
class Figure:
    comparison: str      # chain or skew
    corner:     str
    case:       str      # data or clock, or a key of SKEWS
    edge:       str      # of the chain input, or of A
    output:     str      # Y or Y_N
    ngspice_ps: float
    sta_ps:     float
    floor_ps:   float = 0.0

    @property
    def difference_ps(self):
        return self.sta_ps - self.ngspice_ps

    @property
    def percent(self):
        return 100 * self.difference_ps / self.ngspice_ps

    @property
    def within(self):
        return within_bound(self.ngspice_ps, self.sta_ps, self.floor_ps)

    def line(self):
        case = SKEWS.get(self.case, self.case)
        verdict = "within" if self.within else "OUTSIDE"
        return (f"{self.corner:3s}  {self.comparison:5s}  {case:14s}  {self.edge:4s}  "
                f"{self.output:3s}  ngspice {self.ngspice_ps:8.2f} ps  "
                f"OpenSTA {self.sta_ps:8.2f} ps  {self.difference_ps:+7.2f} ps  "
                f"{self.percent:+6.2f} %  {verdict}")


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)


def lib_path(folder, corner):
    return Path(folder) / f"{LIBRARY}_{corner}.lib"


def read_lib(path):
    """The text of a Liberty file and the digest of its bytes."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise StaError(f"{path}: no such Liberty file") from None
    except OSError as error:
        raise StaError(f"{path}: cannot read ({error.strerror})") from None
    try:
        text = data.decode()
    except UnicodeDecodeError as error:
        raise StaError(f"{path}: not text, byte {error.start} is not UTF-8") from None
    return text, hashlib.sha256(data).hexdigest()[:12]


def group_body(text, kind, name, where):
    """Text between the braces of the one group kind (name) in text."""
    opening = re.compile(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{')
    found = list(opening.finditer(text))
    if not found:
        raise StaError(f"{where}: no {kind} {name}")
    if len(found) > 1:
        raise StaError(f"{where}: {kind} {name} is given {len(found)} times")
    return braced(text, found[0].end(), f"{where}: {kind} {name}")


def braced(text, start, where):
    """Text from start up to the brace that closes the group opened just before it."""
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise StaError(f"{where} has no closing brace")


def top_level(body):
    """The body without its nested groups."""
    kept, depth = [], 0
    for character in body:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            kept.append(character)
    return "".join(kept)


def pin_capacitance(text, path, cell, pin):
    """The capacitance attribute of a cell's pin in a Liberty file's text, in pF."""
    body = group_body(COMMENT.sub(" ", text), "cell", cell, str(path))
    where = f"{path}: cell {cell}"
    attributes = top_level(group_body(body, "pin", pin, where))
    values = re.findall(r"(?:^|[\s;])capacitance\s*:\s*([^;]*);", attributes)
    if not values:
        raise StaError(f"{where} pin {pin}: no capacitance")
    if len(values) > 1:
        raise StaError(f"{where} pin {pin}: capacitance is given {len(values)} times")
    text = values[0].strip().strip('"')
    try:
        value = float(text)
    except ValueError:
        raise StaError(f"{where} pin {pin}: capacitance {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise StaError(f"{where} pin {pin}: capacitance {text} is not a positive number")
    return value


def tap_load(text, path):
    """What one tap of the data line carries: the next element's A and a
    sampling latch's D."""
    return (pin_capacitance(text, path, KINDS["data"], "A")
            + pin_capacitance(text, path, LATCH, "D"))


def check_cells(text, path, names):
    text = COMMENT.sub(" ", text)
    for name in names:
        group_body(text, "cell", name, str(path))


# ------------------------------------------------------------------------------
# Chain netlists
# ------------------------------------------------------------------------------

def net(pin, index):
    """Net on an output pin of element index: 0 is the driver, whose outputs
    are the chain input, and CHAIN the last timed element."""
    base = {0: "a", CHAIN: "y"}.get(index, f"d{index}")
    return base + ("_n" if pin.endswith("_N") else "")


def connections(cell, index):
    """{port: net} of chain element index; the driver's inputs are the source nodes."""
    found = {}
    for port in cell.ports:
        if port in FEEDS:
            found[port] = net(FEEDS[port], index - 1) if index else SOURCES[port]
        elif port in cell.outputs:
            found[port] = net(port, index)
        elif port in cell.bias:
            found[port] = "vctrl"
        else:
            found[port] = port.lower()
    return found


def spice_instance(cell, index, nets):
    return f"X{index} {' '.join(nets[port] for port in cell.ports)} {cell.name}"


def verilog_instance(cell, index, nets):
    pins = ", ".join(f".{port}({nets[port]})" for port in cell.ports
                     if port not in ("VDD", "VSS"))
    return f"  {cell.name} x{index} ({pins});"


def verilog(top, inputs, outputs, wires, instances):
    lines = [f"module {top} ({', '.join(inputs + outputs)});",
             f"  input  {', '.join(inputs)};",
             f"  output {', '.join(outputs)};"]
    if wires:
        lines.append(f"  wire   {', '.join(wires)};")
    lines += instances
    lines += ["endmodule", ""]
    return "\n".join(lines)


def chain_ports(cell):
    inputs = [net(pin, 0) for pin in cell.outputs]
    if cell.bias:
        inputs.append("vctrl")
    return inputs, [net(pin, CHAIN) for pin in cell.outputs]


def chain_verilog(kind):
    """The timed elements and the load element, as OpenSTA reads them."""
    cell = CELLS[KINDS[kind]]
    inputs, outputs = chain_ports(cell)
    wires, instances = [], []
    for index in range(1, CHAIN + 2):
        nets = connections(cell, index)
        instances.append(verilog_instance(cell, index, nets))
        if index != CHAIN:
            wires += [nets[pin] for pin in cell.outputs]
    return verilog(f"{kind}_chain", inputs, outputs, wires, instances)


def pair_nets():
    return {"A": "a", "A_N": "a_n", "Y": "y", "Y_N": "y_n", "VDD": "vdd", "VSS": "vss"}


def pair_verilog():
    cell = CELLS[KINDS["data"]]
    return verilog("data_pair", ["a", "a_n"], ["y", "y_n"], [],
                   [verilog_instance(cell, 1, pair_nets())])


# ------------------------------------------------------------------------------
# ngspice decks
# ------------------------------------------------------------------------------

def edge_times(shape):
    """50% times of the rising and the falling edge of the earlier input."""
    first = START_NS + waveform.lead(shape, SLEW_NS)
    return first, first + SPACING_NS


def window(shape, times, index):
    """From just before an edge begins to just before the next one does."""
    begin = times[index] - waveform.lead(shape, SLEW_NS) - 0.01
    return begin, begin + SPACING_NS


def source(name, node, shape, start, times, supply):
    return pwl(name, node, waveform.edges(shape, start, times, SLEW_NS, 0.0, supply))


def deck_head(title, corner):
    return header(title, corner) + [".options klu"]


def deck_tail(stop_ns, measures):
    return ["", tran(STEP_PS, stop_ns * 1000), *measures, "", *control(), ".end", ""]


def cross(name, node, level, edge, after_ns):
    return f".meas tran {name} when v({node})={level:.6g} {edge}=1 td={after_ns:.6g}n"


def middle(name, node, edge, after_ns, supply):
    return cross(name, node, waveform.MIDDLE * supply, edge, after_ns)


def transition(name, node, edge, after_ns, supply):
    low, high = waveform.SLEW_LOW * supply, waveform.SLEW_HIGH * supply
    first, second = (low, high) if edge == "rise" else (high, low)
    return [cross(f"{name}_a", node, first, edge, after_ns),
            cross(f"{name}_b", node, second, edge, after_ns)]


def chain_signals(cell):
    """(input net, output net, output pin, inverted) of each output: the
    chain input's Y_N net falls while its Y net rises."""
    return [(net(pin, 0), net(pin, CHAIN), pin, pin.endswith("_N")) for pin in cell.outputs]


def signal_edge(edge, inverted):
    return OPPOSITE[edge] if inverted else edge


def chain_deck(kind, corner, shape):
    """A source drives the driver element, which drives the five timed elements
    and the load element; one rising and one falling edge."""
    cell = CELLS[KINDS[kind]]
    supply = corner.vdd
    times = edge_times(shape)
    lines = deck_head(f"{kind} chain, {corner.name}", corner)
    lines.append(source("IN", "in", shape, 0, times, supply))
    if "A_N" in cell.inputs:
        lines.append(source("INN", "in_n", shape, 1, times, supply))
    if cell.bias:
        lines.append(f"VCTRL vctrl 0 {corner.vctrl:g}")
    lines.append("")
    lines += [spice_instance(cell, index, connections(cell, index))
              for index in range(CHAIN + 2)]

    measures = []
    for index, edge in enumerate(EDGES):
        after = window(shape, times, index)[0]
        for node_in, node_out, pin, inverted in chain_signals(cell):
            own = signal_edge(edge, inverted)
            measures.append(middle(f"i_{node_in}_{index}", node_in, own, after, supply))
            measures += transition(f"s_{node_in}_{index}", node_in, own, after, supply)
            measures.append(middle(f"o_{node_out}_{index}", node_out, own, after, supply))
    lines += deck_tail(times[1] + SPACING_NS, measures)
    return "\n".join(lines)


def skew_inputs(late):
    """(earlier, later) node of the pair."""
    return ("a", "a_n") if late == "a_n_late" else ("a_n", "a")


def skew_deck(corner, shape, late, load_pf):
    """A and A_N from the sources, one of them SKEW_NS behind the other, and
    each output carrying a tap's load."""
    cell = CELLS[KINDS["data"]]
    supply = corner.vdd
    times = edge_times(shape)
    delayed = tuple(time + SKEW_NS for time in times)
    lines = deck_head(f"sds_data_delay, {SKEWS[late]}, {corner.name}", corner)
    lines.append(source("A", "a", shape, 0, times if late == "a_n_late" else delayed, supply))
    lines.append(source("AN", "a_n", shape, 1, delayed if late == "a_n_late" else times, supply))
    lines += ["", spice_instance(cell, 1, pair_nets()),
              f"CY y 0 {load_pf:.6g}p", f"CYN y_n 0 {load_pf:.6g}p"]

    measures = []
    for index, edge in enumerate(EDGES):
        after = window(shape, times, index)[0]
        for node, inverted in (("a", False), ("a_n", True), ("y", False), ("y_n", True)):
            measures.append(middle(f"t_{node}_{index}", node, signal_edge(edge, inverted),
                                   after, supply))
    lines += deck_tail(times[1] + SPACING_NS, measures)
    return "\n".join(lines)


def measure_names(deck):
    return re.findall(r"^\.meas tran (\S+)", deck, re.MULTILINE)


# ------------------------------------------------------------------------------
# ngspice figures
# ------------------------------------------------------------------------------

def settled(values, names, shape, index, where):
    """Times in ns of the measures, each checked to lie in the edge's window."""
    times = edge_times(shape)
    begin, end = window(shape, times, index)
    found = {}
    for name in names:
        time = values[name] * 1e9
        if not begin < time < end:
            raise StaError(f"{where}: measure {name} at {time:.4g} ns lies outside "
                           f"{begin:.4g} to {end:.4g} ns, so the edge did not settle in its window")
        found[name] = time
    return found


@dataclass(frozen=True)
class Drive:
    port:       str
    edge:       str
    arrival_ns: float
    slew_ns:    float


@dataclass(frozen=True)
class Probe:
    port:       str
    edge:       str
    pin:        str       # Y or Y_N of the element
    ngspice_ps: float     # from the earlier input's 50% crossing


def chain_edges(kind, values, shape, where):
    """(drives, probes) of each input edge from the chain deck's measures,
    timed from the 50% crossing of the chain input's A."""
    cell = CELLS[KINDS[kind]]
    found = []
    for index, edge in enumerate(EDGES):
        names = []
        for node_in, node_out, _, _ in chain_signals(cell):
            names += [f"i_{node_in}_{index}", f"s_{node_in}_{index}_a",
                      f"s_{node_in}_{index}_b", f"o_{node_out}_{index}"]
        times = settled(values, names, shape, index, where)
        origin = times[f"i_a_{index}"]
        drives, probes = [], []
        for node_in, node_out, pin, inverted in chain_signals(cell):
            own = signal_edge(edge, inverted)
            slew = times[f"s_{node_in}_{index}_b"] - times[f"s_{node_in}_{index}_a"]
            if slew <= 0:
                raise StaError(f"{where}: {node_in} {own} transition {slew:.4g} ns "
                               "is not positive")
            drives.append(Drive(node_in, own, times[f"i_{node_in}_{index}"] - origin, slew))
            delay = (times[f"o_{node_out}_{index}"] - origin) * 1000
            if delay <= 0:
                raise StaError(f"{where}: delay to {node_out} {delay:.4g} ps is not positive")
            probes.append(Probe(node_out, own, pin, delay))
        found.append((drives, probes))
    return found


def skew_edges(late, values, shape, where):
    """(drives, probes) of each edge of A, timed from the earlier input's 50%
    crossing; OpenSTA takes the nominal arrivals and slew."""
    earlier, later = skew_inputs(late)
    found = []
    for index, edge in enumerate(EDGES):
        names = [f"t_{node}_{index}" for node in ("a", "a_n", "y", "y_n")]
        times = settled(values, names, shape, index, where)
        origin = times[f"t_{earlier}_{index}"]
        edges = {"a": edge, "a_n": OPPOSITE[edge], "y": edge, "y_n": OPPOSITE[edge]}
        drives = [Drive(earlier, edges[earlier], 0.0, SLEW_NS),
                  Drive(later, edges[later], SKEW_NS, SLEW_NS)]
        probes = []
        for node, pin in (("y", "Y"), ("y_n", "Y_N")):
            delay = (times[f"t_{node}_{index}"] - origin) * 1000
            if delay <= 0:
                raise StaError(f"{where}: arrival at {node} {delay:.4g} ps is not positive")
            probes.append(Probe(node, edges[node], pin, delay))
        found.append((drives, probes))
    return found


def analysis_seconds(folder):
    """The analysis time that ngspice's log gives."""
    path = Path(folder) / "ngspice.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise StaError(f"{path}: cannot read ({error.strerror})") from None
    found = ANALYSIS.findall(text)
    if len(found) != 1:
        raise StaError(f"{path}: {len(found)} lines of total analysis time, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise StaError(f"{path}: total analysis time {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise StaError(f"{path}: total analysis time {found[0]} is not a time")
    return value


# ------------------------------------------------------------------------------
# OpenSTA runs
# ------------------------------------------------------------------------------

STARTPOINT = re.compile(r"^Startpoint: (\S+) \(input port clocked by virtual\)$")
ENDPOINT   = re.compile(r"^Endpoint: (\S+) \(output port\)$")
COLUMNS    = re.compile(r"^\s*Delay\s+Time\s+Description$")
RULE       = re.compile(r"^-{20,}$")
ROW        = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(.+?)\s*$")
ARRIVAL    = re.compile(r"^\s+(-?\d+\.\d+)\s+data arrival time$")
GROUP      = re.compile(r"^Path Group: unconstrained$")
PATH_TYPE  = re.compile(r"^Path Type: max$")
UNCLOCKED  = re.compile(r"^\(Path is unconstrained\)$")
HEAD       = (STARTPOINT, ENDPOINT, GROUP, PATH_TYPE, COLUMNS, RULE)
FOOT       = (ARRIVAL, RULE, UNCLOCKED)
MARKER     = re.compile(r"^probe (\S+) (rise|fall)$")
SIGNS      = {"^": "rise", "v": "fall"}
DIGITS     = 5
ROUNDING   = 1.5 * 10 ** -DIGITS


def sta_script(lib, top, drives, loads, probes):
    """Tcl for one edge: a virtual clock launches each driven port at its
    arrival, and each probe reads the worst path to its port and edge."""
    lines = [f"read_liberty {lib}",
             "read_verilog netlist.v",
             f"link_design {top}",
             "create_clock -name virtual -period 100"]
    for drive in drives:
        lines += [f"set_input_delay -{drive.edge} {drive.arrival_ns:.6f} -clock virtual "
                  f"[get_ports {drive.port}]",
                  f"set_input_transition -{drive.edge} {drive.slew_ns:.6f} "
                  f"[get_ports {drive.port}]"]
    for port, load_pf in loads.items():
        lines.append(f"set_load {load_pf:.6f} [get_ports {port}]")
    for probe in probes:
        lines += [f'puts "probe {probe.port} {probe.edge}"',
                  f"report_checks -unconstrained -path_delay max -{probe.edge}_to "
                  f"[get_ports {probe.port}] -format full -digits {DIGITS}"]
    lines += ["exit", ""]
    return "\n".join(lines)


def parse_path(lines, probe, drives, where):
    """Arrival in ns of one full path report, from a driven port at its edge
    to the probe's port at its edge."""
    about = f"{where}: path to {probe.port} {probe.edge}"
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise StaError(f"{about}: no report")
    if lines == ["No paths found."]:
        raise StaError(f"{about}: OpenSTA found no path")
    if len(lines) < 13:
        raise StaError(f"{about}: the report has {len(lines)} of at least 13 lines")

    # Head, rows and foot, each line read or refused
    head, body, foot = lines[:6], lines[6:-3], lines[-3:]
    for line, pattern in zip(head + foot, HEAD + FOOT):
        if not pattern.match(line):
            raise StaError(f"{about}: cannot read {line.strip()!r}")
    rows = []
    for line in body:
        row = ROW.match(line)
        if not row:
            raise StaError(f"{about}: cannot read {line.strip()!r}")
        rows.append((float(row.group(1)), float(row.group(2)), SIGNS[row.group(3)],
                     row.group(4)))
    start = STARTPOINT.match(head[0]).group(1)
    end = ENDPOINT.match(head[1]).group(1)
    arrival = float(ARRIVAL.match(foot[0]).group(1))

    # Ends of the path
    drive = {drive.port: drive for drive in drives}.get(start)
    if drive is None:
        raise StaError(f"{about}: starts at {start}, which is not driven")
    if end != probe.port:
        raise StaError(f"{about}: ends at {end}")
    launch, entry, last = rows[0], rows[1], rows[-1]
    if launch[3] != "input external delay" or entry[3] != f"{start} (in)":
        raise StaError(f"{about}: does not begin with {start}'s input external delay")
    if last[3] != f"{end} (out)":
        raise StaError(f"{about}: does not end at output {end}")
    if launch[2] != drive.edge or entry[2] != drive.edge:
        raise StaError(f"{about}: starts on {start} {entry[2]}, which is not driven")
    if last[2] != probe.edge:
        raise StaError(f"{about}: ends on {end} {last[2]}")
    if abs(launch[1] - drive.arrival_ns) > ROUNDING:
        raise StaError(f"{about}: starts at {launch[1]:.5f} ns, not at {start}'s "
                       f"{drive.arrival_ns:.5f} ns")

    # Each row's time is the one before plus its delay
    time = 0.0
    for delay, total, _, description in rows:
        if abs(time + delay - total) > 2 * ROUNDING:
            raise StaError(f"{about}: {description} at {total:.5f} ns does not add up")
        time = total
    if abs(arrival - time) > ROUNDING:
        raise StaError(f"{about}: arrival {arrival:.5f} ns is not the endpoint's {time:.5f} ns")
    return arrival


def parse_report(text, probes, drives, where):
    """{(port, edge): arrival ns} from the probes' marked reports."""
    sections, current = [], None
    for line in text.splitlines():
        marker = MARKER.match(line)
        if marker:
            current = ((marker.group(1), marker.group(2)), [])
            sections.append(current)
        elif current is not None:
            current[1].append(line)
        elif line.strip():
            raise StaError(f"{where}: {line.strip()}")
    expected = [(probe.port, probe.edge) for probe in probes]
    found = [key for key, _ in sections]
    if found != expected:
        missing = [f"{port} {edge}" for port, edge in expected if (port, edge) not in found]
        raise StaError(f"{where}: no report of {', '.join(missing) or 'the probes in order'}")
    return {key: parse_path(lines, probe, drives, where)
            for (key, lines), probe in zip(sections, probes)}


def run_sta(folder, lib, top, netlist, drives, loads, probes):
    """OpenSTA in its own folder, on a copy of the Liberty text that was read
    and digested ahead of the runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name, text = lib
    (folder / name).write_text(text)
    (folder / "netlist.v").write_text(netlist)
    (folder / "run.tcl").write_text(sta_script(name, top, drives, loads, probes))
    log = folder / "sta.log"
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"],
                                cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
    except FileNotFoundError:
        raise StaError("sta is not on PATH") from None
    log.write_text(result.stdout)
    complaint = re.search(r"^(Error|Warning).*$", result.stdout, re.MULTILINE)
    if complaint:
        raise StaError(f"{log}: {complaint.group(0).strip()}")
    if result.returncode != 0:
        raise StaError(f"{log}: sta exited {result.returncode}")
    return parse_report(result.stdout, probes, drives, log)


def sta_version():
    try:
        result = subprocess.run(["sta", "-version"], stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise StaError("sta is not on PATH") from None
    version = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"\d+(\.\d+)*", version):
        raise StaError(f"sta -version gave {version!r}")
    return version


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Setup:
    shape:    tuple
    netlists: dict        # cell name: netlist text
    libs:     dict        # corner name: Liberty path
    texts:    dict        # corner name: Liberty text
    loads:    dict        # corner name: tap load in pF
    digests:  dict        # path of each netlist and Liberty: its sha256 when read


@dataclass(frozen=True)
class Job:
    comparison: str       # chain or skew
    corner:     corner_file.Corner
    case:       str       # data or clock, or a key of SKEWS

    @property
    def folder(self):
        return Path(self.corner.name) / f"{self.comparison}_{self.case}"


@dataclass(frozen=True)
class Outcome:
    figures:    list
    transients: int
    seconds:    float


def plan(corners):
    todo = []
    for corner in corners:
        todo += [Job("chain", corner, kind) for kind in KINDS]
        todo += [Job("skew", corner, late) for late in SKEWS]
    return todo


def run_job(job, out, setup):
    """ngspice, then OpenSTA at each edge, for one job."""
    folder = Path(out) / job.folder
    spice_folder = folder / "ngspice"
    corner = job.corner
    lib = (setup.libs[corner.name].name, setup.texts[corner.name])
    if job.comparison == "chain":
        cell = KINDS[job.case]
        deck = chain_deck(job.case, corner, setup.shape)
    else:
        cell = KINDS["data"]
        deck = skew_deck(corner, setup.shape, job.case, setup.loads[corner.name])
    values = simulate(spice_folder, deck, {"cell.spice": setup.netlists[cell]},
                      measure_names(deck))
    seconds = analysis_seconds(spice_folder)
    if job.comparison == "chain":
        edges = chain_edges(job.case, values, setup.shape, spice_folder)
        top, netlist, loads, floor = f"{job.case}_chain", chain_verilog(job.case), {}, 0.0
    else:
        edges = skew_edges(job.case, values, setup.shape, spice_folder)
        load = setup.loads[corner.name]
        top, netlist, loads, floor = "data_pair", pair_verilog(), {"y": load, "y_n": load}, \
            SKEW_FLOOR_PS

    figures = []
    for edge, (drives, probes) in zip(EDGES, edges):
        arrivals = run_sta(folder / f"sta_{edge}", lib, top, netlist, drives, loads, probes)
        for probe in probes:
            figures.append(Figure(job.comparison, corner.name, job.case, edge, probe.pin,
                                  probe.ngspice_ps, arrivals[(probe.port, probe.edge)] * 1000,
                                  floor))
    return Outcome(figures, 1, seconds)


def prepare(corners, lib_folder, netlist_folder, config):
    """Checks every input ahead of the runs, so that a missing file stops the
    command before ngspice starts."""
    try:
        shape = waveform.load(config)
    except waveform.WaveformError as error:
        raise StaError(str(error)) from None
    netlists, digests = {}, {}
    for name in KINDS.values():
        try:
            netlists[name] = read_netlist(netlist_folder, CELLS[name])
        except CharError as error:
            raise StaError(str(error)) from None
        path = Path(netlist_folder) / f"{name}.spice"
        digests[path] = digest(path)
    libs, texts, loads = {}, {}, {}
    for corner in corners:
        path = lib_path(lib_folder, corner.name)
        text, digests[path] = read_lib(path)
        check_cells(text, path, [*KINDS.values(), LATCH])
        libs[corner.name], texts[corner.name] = path, text
        loads[corner.name] = tap_load(text, path)
    return Setup(shape, netlists, libs, texts, loads, digests)


def run_all(todo, out, setup, jobs=None):
    def run(job):
        try:
            return run_job(job, out, setup)
        except OSError as error:
            raise StaError(f"{error.filename or Path(out) / job.folder}: {error.strerror}") \
                from None

    return run_each(todo, run, jobs)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def rows_of(figures):
    rows = []
    for figure in figures:
        case = SKEWS.get(figure.case, figure.case)
        rows.append([figure.corner, case, figure.edge, figure.output,
                     f"{figure.ngspice_ps:.2f}", f"{figure.sta_ps:.2f}",
                     f"{figure.difference_ps:+.2f}", f"{figure.percent:+.2f}",
                     "yes" if figure.within else "no"])
    return rows


def report(outcomes, setup, corners, command, version, out):
    figures = [figure for outcome in outcomes for figure in outcome.figures]
    chains = [figure for figure in figures if figure.comparison == "chain"]
    skews = [figure for figure in figures if figure.comparison == "skew"]
    transients = sum(outcome.transients for outcome in outcomes)
    seconds = sum(outcome.seconds for outcome in outcomes)
    shape = "a straight ramp" if setup.shape == waveform.RAMP else \
        "the [models] waveform of signoff/splitdelay.toml"
    libs = " and ".join(f"{shown(path)} (sha256 {setup.digests[path]})"
                        for path in setup.libs.values())
    cells = " and ".join(f"{shown(path)} (sha256 {setup.digests[path]})"
                         for path in setup.digests if path.suffix == ".spice")
    lines = [
        f"<!-- Written by splitdelay.sta, from `{command}`. Regenerate it, do not edit it. -->",
        "",
        "# OpenSTA against ngspice on the row cells",
        "",
        f"OpenSTA {version} reads {libs}. ngspice runs the extracted netlists {cells}, which "
        f"carry their wiring resistance and capacitance, on one thread with KLU and a "
        f"{STEP_PS:g} ps maximum step. Every ngspice source gives the library's input edge, "
        f"{shape}, scaled to a {SLEW_NS * 1000:g} ps 20% to 80% time.",
        "",
        "## 1 Chains",
        "",
        f"A source with {SLEW_NS * 1000:g} ps edges drives one element, which drives "
        f"{CHAIN} timed elements and one more element as the load of the last. Each edge "
        "is timed from the 50% crossing of the first timed element's A to the 50% "
        "crossings of the last one's outputs. OpenSTA reads the timed elements and the "
        "load element as a Verilog netlist. Each of its input ports is launched at the "
        "arrival and with the 20% to 80% transition that ngspice gives at the matching pin "
        f"of the first timed element. The bound is {BOUND_SHARE * 100:g}% of the ngspice "
        "delay.",
        "",
    ]
    lines += markdown_table(
        ["Corner", "Chain", "Edge of A", "Output", "ngspice (ps)", "OpenSTA (ps)",
         "Difference (ps)", "Difference (%)", "Within bound"],
        rows_of(chains), right=(4, 5, 6, 7))
    lines += [
        "",
        "## 2 Skewed inputs",
        "",
        f"One sds_data_delay has A and A_N driven from sources with {SLEW_NS * 1000:g} ps "
        f"edges, one of them {SKEW_NS * 1000:g} ps behind the other. Y and Y_N each carry "
        "the Liberty capacitance of sds_data_delay pin A plus sds_sample_latch pin D. Each "
        "output's arrival is timed from the earlier input's 50% crossing. The bound is "
        f"{BOUND_SHARE * 100:g}% of the ngspice figure or {SKEW_FLOOR_PS:g} ps, whichever "
        "is larger.",
        "",
    ]
    lines += markdown_table(
        ["Corner", "Load (fF)"],
        [[corner.name, f"{setup.loads[corner.name] * 1000:.3f}"] for corner in corners])
    lines.append("")
    lines += markdown_table(
        ["Corner", "Case", "Edge of A", "Output", "ngspice (ps)", "OpenSTA (ps)",
         "Difference (ps)", "Difference (%)", "Within bound"],
        rows_of(skews), right=(4, 5, 6, 7))
    lines += ["", "## 3 Summary", ""]
    for corner in corners:
        counts = []
        for comparison, found in (("chain", chains), ("skew", skews)):
            mine = [figure for figure in found if figure.corner == corner.name]
            missed = sum(1 for figure in mine if not figure.within)
            counts.append(f"{missed} of {len(mine)} {comparison} figures")
        lines.append(f"At {corner.name}, {counts[0]} and {counts[1]} lie outside their bound.")
    lines += [
        "",
        f"The figures took {transients} ngspice transients, whose analysis times add up to "
        f"{seconds:.1f} s. Every figure here comes from `{command}`, and the decks, "
        f"netlists and logs of each run are kept in {shown(out)}/CORNER/RUN/.",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command_line(argv):
    """The command without its worker count, so that the report does not change with it."""
    return command_without_jobs("splitdelay.sta", argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.sta",
                                     description="OpenSTA against ngspice on the row cells.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sta")
    parser.add_argument("--report", type=Path, required=True)
    parser.add_argument("--corner", nargs="+", default=["tt", "ss"])
    parser.add_argument("--lib", type=Path, default=ROOT / "lib",
                        help="folder of the splitdelay_CORNER.lib files")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j needs at least one worker")

    try:
        known = corner_file.load()
        corners = []
        for name in dict.fromkeys(args.corner):
            if name not in known:
                raise StaError(f"--corner: no corner {name} in the locked limits")
            corners.append(known[name])
        setup = prepare(corners, args.lib, args.netlists, ROOT / waveform.CONFIG)
        version = sta_version()
    except (StaError, corner_file.CornerError) as error:
        print(f"sta: {error}", file=sys.stderr)
        return 1

    out = args.out.resolve()
    todo = plan(corners)
    found, errors = run_all(todo, out, setup, args.jobs)

    # The first failure in plan order and its ngspice error stand for the rest
    if errors:
        print(f"sta: {len(errors)} of {len(todo)} runs failed, the first: {errors[0]}",
              file=sys.stderr)
        folder = out / next(job for job in todo if job not in found).folder / "ngspice"
        line = log_error(folder)
        if line:
            print(f"sta: {folder / 'ngspice.log'}: {line}", file=sys.stderr)
        return 1

    outcomes = [found[job] for job in todo]
    for outcome in outcomes:
        for figure in outcome.figures:
            print(figure.line())
    text = report(outcomes, setup, corners, command_line(argv), version, out)
    try:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
    except OSError as error:
        print(f"sta: {args.report}: cannot write ({error.strerror})", file=sys.stderr)
        return 1
    print(args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
