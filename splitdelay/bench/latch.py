# ==============================================================================
# latch.py
# Flip offset symmetry bench of the sampling latch
# ==============================================================================

from __future__ import annotations

import argparse
import math
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from operator import attrgetter
from pathlib import Path

from splitdelay import corners as corner_file
from splitdelay.bench import BenchError, Target, elements
from splitdelay.bench.elements import EDGE_PS, header
from splitdelay.corners import CornerError
from splitdelay.netlist import NetlistError, ports
from splitdelay.report import ROOT, corner_table, digest, markdown_table, shown, signed
from splitdelay.spec import SpecError
from splitdelay.spec import load as load_spec
from splitdelay.spice import (
    JOBS, Netlist, SpiceError, control, kit_spiceinit, parse_measures, simulate,
    subcircuit_calls, tran,
)

# ------------------------------------------------------------------------------
# Stimulus and search
# ------------------------------------------------------------------------------

STEP_PS        = 1.0
CLOCK_PS       = 400.0
RESOLUTION_PS  = 0.1

# Data source edge against the clock source edge at the bracket ends
EARLY_PS       = -300.0
LATE_PS        = 500.0

# Q is read late because runs within a fraction of a picosecond of the flip at
# ss left Q near mid-rail 1.2 ns after CK.
READ_PS        = 3400.0
SETTLE_PS      = 2000.0
MID_BAND       = 0.1

# Keep the stop time off the 0.5 ps grid. ngspice 45 aborted with "timestep too
# small" at the final point in most runs that stopped on a whole picosecond.
STOP_PS        = 3420.37

SWEEP_STEP_PS  = 1.0
SWEEP_SPAN     = 5
FINE_PS        = 0.01
FINE_MARGIN_PS = 0.25

EDGES          = ("rise", "fall")
EDGE_WORDS     = {"rise": "rising", "fall": "falling"}
Q_LOADS        = (0, 2)
CHECK_POINT    = ("tt", "rise", 0)
RF_SHARE       = 0.05
MEASURES       = ["ck_cross", "data_cross", "q_end"]

PORTS = {
    "sds_data_delay":   elements.PORTS["sds_data_delay"],
    "sds_clock_delay":  elements.PORTS["sds_clock_delay"],
    "sds_sample_latch": ["D", "D_N", "CK", "Q", "VDD", "VSS"],
}

# Deskew latch D pin as a gate load, l = 0.45 um
Q_LOAD = """\
.subckt flop_data_pin IN VDD VSS
XMN VSS IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP VDD IN VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
.ends flop_data_pin
"""

SWEEP_MATCH = Target("sweep_match", "sweep flip against bisection, magnitude", "at most 1 ps",
                     high=1.0)
STEP_MOVE   = Target("step_move", "move of the flip on halving the step, magnitude",
                     "under 0.02 ps", below=0.02)


def rf_target(spacing_ps):
    limit = RF_SHARE * spacing_ps
    return Target("latch_rf", "flip offset, magnitude of rise − fall",
                  f"under {limit:g} ps", below=limit)


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bracket:
    low:   float
    high:  float
    early: object
    late:  object
    runs:  int
    ends:  tuple = ()


def step_count(width, resolution):
    # Round the ratio so that a width of exactly 2**n resolutions takes n steps
    ratio = round(width / resolution, 9)
    return max(0, math.ceil(math.log2(ratio)))


def bisect(decide, low, high, resolution, bit=bool):
    """Final bracket of the flip of bit(decide(x)) between low and high."""
    for name, value in (("low end", low), ("high end", high), ("resolution", resolution)):
        if not math.isfinite(value):
            raise BenchError(f"bisection {name} is {value}")
    if not low < high:
        raise BenchError(f"bisection bracket {low:g} to {high:g} is empty")
    if not resolution > 0:
        raise BenchError(f"bisection resolution {resolution:g} is not positive")
    steps = step_count(high - low, resolution)

    early, late = decide(low), decide(high)
    ends = (early, late)
    if bit(early) == bit(late):
        raise BenchError(f"no flip between {low:g} and {high:g}, both ends give {bit(early)}")

    for _ in range(steps):
        middle = (low + high) / 2
        outcome = decide(middle)
        if bit(outcome) == bit(early):
            low, early = middle, outcome
        else:
            high, late = middle, outcome
    return Bracket(low, high, early, late, 2 + steps, ends)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    delay: float
    clock: float
    data:  float
    q:     float
    high:  bool

    @property
    def offset(self):
        return self.data - self.clock


def level(q, supply, where):
    if not math.isfinite(q):
        raise BenchError(f"{where}: Q is {q} V")
    if q >= supply * (0.5 + MID_BAND):
        return True
    if q <= supply * (0.5 - MID_BAND):
        return False
    raise BenchError(f"{where}: Q is {q:.3f} V at {READ_PS:g} ps, within {MID_BAND * supply:.2f} V "
                     "of mid-rail, so the latch has not settled")


def read_log(text, delay, supply, where):
    return read_run(parse_measures(text, MEASURES, where), delay, supply, where)


def read_run(values, delay, supply, where):
    clock, data = values["ck_cross"] * 1e12, values["data_cross"] * 1e12
    for name, value in (("CK", clock), ("D/D_N", data)):
        if not 0 < value < READ_PS:
            raise BenchError(f"{where}: {name} crossing at {value:.6g} ps, outside the run")
    if READ_PS - clock < SETTLE_PS:
        raise BenchError(f"{where}: Q is read {READ_PS - clock:.0f} ps after CK, under the "
                         f"{SETTLE_PS:g} ps it needs to settle")
    q = values["q_end"]
    return Run(delay, clock, data, q, level(q, supply, where))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    corner: object
    edge:   str
    loads:  int

    @property
    def folder(self):
        return Path(self.corner.name) / f"{self.edge}_{self.loads}"


def ramp(name, node, start, end, at_ps):
    return (f"{name} {node} vss pwl(0 {start:g} {at_ps:.6f}p {start:g} "
            f"{at_ps + EDGE_PS:.6f}p {end:g})")


def deck(point, delay_ps, step_ps=STEP_PS):
    corner, supply = point.corner, point.corner.vdd
    low, high = (0, supply) if point.edge == "rise" else (supply, 0)
    title = (f"sample latch, {corner.name}, data {point.edge}, {point.loads} Q loads, "
             f"data at {delay_ps:.6f} ps, step {step_ps:g} ps")
    lines = header(title, corner)
    lines += [
        f"VC vctrl vss {corner.vctrl:g}",
        "",
        ramp("VA", "a", low, high, delay_ps),
        ramp("VAN", "a_n", high, low, delay_ps),
        ramp("VCK", "c0", 0, supply, CLOCK_PS),
        "",
        "XD1 a a_n d1 d1_n vdd vss sds_data_delay",
        "XD2 d1 d1_n d d_n vdd vss sds_data_delay",
        "XD3 d d_n d3 d3_n vdd vss sds_data_delay",
        "XC1 c0 vctrl c1 vdd vss sds_clock_delay",
        "XC2 c1 vctrl ck vdd vss sds_clock_delay",
        "XC3 ck vctrl c3 vdd vss sds_clock_delay",
        "XK ck vdd vss latch_clock_pin",
        "",
        "XDUT d d_n ck q vdd vss sds_sample_latch",
    ]
    lines += [f"XQ{index} q vdd vss flop_data_pin" for index in range(1, point.loads + 1)]
    lines += [
        "",
        tran(step_ps, STOP_PS),
        f".meas tran ck_cross when v(ck)={supply / 2:g} rise=1",
        ".meas tran data_cross when v(d)=v(d_n) cross=1",
        f".meas tran q_end find v(q) at={READ_PS:g}p",
        "",
        *control(),
        ".end",
        "",
    ]
    return "\n".join(lines)


def transient(point, folder, files, delay_ps, step_ps=STEP_PS):
    values = simulate(folder, deck(point, delay_ps, step_ps), files, MEASURES)
    return read_run(values, delay_ps, point.corner.vdd, folder)


class Runner:
    """Runs one deck per call, each in its own numbered folder."""

    def __init__(self, point, folder, files, step_ps=STEP_PS, name="step"):
        self.point  = point
        self.folder = Path(folder)
        self.files  = files
        self.step   = step_ps
        self.name   = name
        self.count  = 0

    def __call__(self, delay_ps):
        folder = self.folder / f"{self.name}_{self.count:02d}"
        self.count += 1
        return transient(self.point, folder, self.files, delay_ps, self.step)


# ------------------------------------------------------------------------------
# Flips
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Flip:
    point:   Point
    bracket: Bracket

    @property
    def offset(self):
        return (self.bracket.early.offset + self.bracket.late.offset) / 2

    @property
    def centre(self):
        return (self.bracket.low + self.bracket.high) / 2

    @property
    def runs(self):
        return self.bracket.runs


def checked_flip(point, bracket, resolution, where):
    early, late = bracket.early, bracket.late
    if early.high != (point.edge == "rise"):
        raise BenchError(f"{where}: early data left Q {'high' if early.high else 'low'} for a "
                         f"{point.edge} of D, so the latch did not take D")
    spread = abs(late.offset - early.offset)
    if not spread <= 2 * resolution:
        raise BenchError(f"{where}: the runs bounding the flip are {spread:.3f} ps apart at the "
                         f"pins, over twice the {resolution:g} ps resolution")
    return Flip(point, bracket)


def find_flip(point, out, files, low=CLOCK_PS + EARLY_PS, high=CLOCK_PS + LATE_PS,
              resolution=RESOLUTION_PS, step_ps=STEP_PS, name="step"):
    where = out / point.folder
    runner = Runner(point, where, files, step_ps, name)
    bracket = bisect(runner, low, high, resolution, bit=attrgetter("high"))
    return checked_flip(point, bracket, resolution, where)


def sweep_delays(centre):
    return [centre + index * SWEEP_STEP_PS for index in range(-SWEEP_SPAN, SWEEP_SPAN + 1)]


def sweep_flip(runs):
    """Pin offset of the one flip in a sweep, from the two runs either side of it."""
    if len(runs) < 2:
        raise BenchError("a sweep needs at least two runs")
    ordered = sorted(runs, key=attrgetter("delay"))
    flips = [(before, after) for before, after in zip(ordered, ordered[1:])
             if before.high != after.high]
    if not flips:
        raise BenchError(f"the sweep from {ordered[0].delay:g} to {ordered[-1].delay:g} ps "
                         "never flips")
    if len(flips) > 1:
        where = ", ".join(f"{before.delay:g} to {after.delay:g} ps" for before, after in flips)
        raise BenchError(f"the sweep flips {len(flips)} times ({where})")
    before, after = flips[0]
    return (before.offset + after.offset) / 2


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def cell_netlists(folder, cells=None):
    """{cell: Netlist} of each cell's extracted netlist in folder, with the ports
    that cells (default PORTS) gives it."""
    found = {}
    for cell, expected in (PORTS if cells is None else cells).items():
        path = Path(folder) / f"{cell}.spice"
        try:
            names = ports(path, cell)
        except (NetlistError, OSError) as error:
            raise BenchError(f"{cell}: {error}") from None
        if names != expected:
            raise BenchError(f"{path}: ports {' '.join(names)}, expected {' '.join(expected)}")
        text, rewritten = subcircuit_calls(path.read_text())
        found[cell] = Netlist(path, text, rewritten)
    return found


def bench_files(netlists):
    cells = "\n".join(netlist.text for netlist in netlists.values())
    return {"cells.spice": cells, "loads.spice": elements.LOADS + Q_LOAD}


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@dataclass
class Study:
    corners: dict
    flips:   dict
    sweep:   list
    fine:    dict
    seconds: float = 0.0

    def flip(self, corner, edge, loads):
        for point, flip in self.flips.items():
            if (point.corner.name, point.edge, point.loads) == (corner, edge, loads):
                return flip
        raise BenchError(f"no flip found at {corner} {edge} {loads}")

    @property
    def checked(self):
        return self.flip(*CHECK_POINT)

    @property
    def swept(self):
        return sweep_flip(self.sweep)

    @property
    def step_move(self):
        return self.fine[STEP_PS / 2].offset - self.fine[STEP_PS].offset

    @property
    def transients(self):
        return (sum(flip.runs for flip in self.flips.values()) + len(self.sweep)
                + sum(flip.runs for flip in self.fine.values()))

    def rise_fall(self, corner, loads):
        return self.flip(corner, "rise", loads).offset - self.flip(corner, "fall", loads).offset

    def load_effect(self, corner, edge):
        return self.flip(corner, edge, Q_LOADS[-1]).offset - self.flip(corner, edge, Q_LOADS[0]).offset


def points(corners):
    return [Point(corner, edge, loads)
            for corner in corners for edge in EDGES for loads in Q_LOADS]


def gather(futures):
    results, errors = {}, []
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except (SpiceError, OSError) as error:
            errors.append(str(error))
    return results, errors


def run_study(corners, out, files, jobs=JOBS):
    todo = points(corners)
    checked = [point for point in todo
               if (point.corner.name, point.edge, point.loads) == CHECK_POINT]
    if not checked:
        return None, [f"no corner {CHECK_POINT[0]} for the sweep and step checks"]
    point = checked[0]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {each: pool.submit(find_flip, each, out, files) for each in todo}
        flips, errors = gather(futures)
        if errors:
            return None, errors

        # Sweep and step checks at one point
        first = flips[point]
        delays = sweep_delays(first.centre)
        sweeps = {delay: pool.submit(transient, point, out / point.folder / f"sweep_{index:02d}",
                                     files, delay)
                  for index, delay in enumerate(delays)}
        low = first.bracket.low - FINE_MARGIN_PS
        high = first.bracket.high + FINE_MARGIN_PS
        fines = {step: pool.submit(find_flip, point, out, files, low, high, FINE_PS, step,
                                   f"fine_{step:g}ps")
                 for step in (STEP_PS, STEP_PS / 2)}
        swept, sweep_errors = gather(sweeps)
        fine, fine_errors = gather(fines)

    errors = sweep_errors + fine_errors
    if errors:
        return None, errors
    return Study({corner.name: corner for corner in corners}, flips,
                 [swept[delay] for delay in delays], fine), []


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def checks(study, rf):
    """(target, where, value, text) of every judged figure."""
    found = []
    for corner in study.corners:
        for loads in Q_LOADS:
            value = study.rise_fall(corner, loads)
            found.append((rf, f"{corner}, {loads} Q loads", abs(value), f"{abs(value):.2f} ps"))
    point = "{}, {}, {} Q loads".format(*CHECK_POINT)
    match = abs(study.swept - study.checked.offset)
    found.append((SWEEP_MATCH, point, match, f"{match:.2f} ps"))
    move = abs(study.step_move)
    found.append((STEP_MOVE, point, move, f"{move:.3f} ps"))
    return found


def table_lines(study, rf):
    lines = ["corner  edge  loads  flip_ps  transients"]
    for point, flip in study.flips.items():
        lines.append(f"{point.corner.name:6s}  {point.edge:4s}  {point.loads:5d}  "
                     f"{flip.offset:7.2f}  {flip.runs:10d}")
    for corner in study.corners:
        for loads in Q_LOADS:
            lines.append(f"{corner}: rise - fall with {loads} Q loads "
                         f"{study.rise_fall(corner, loads):+.2f} ps")
    lines.append(f"sweep flip {study.swept:.2f} ps, bisection {study.checked.offset:.2f} ps")
    lines.append(f"step {STEP_PS:g} ps: {study.fine[STEP_PS].offset:.3f} ps, "
                 f"step {STEP_PS / 2:g} ps: {study.fine[STEP_PS / 2].offset:.3f} ps")
    lines.append(f"{study.transients} transients in {study.seconds:.0f} s")
    for target, where, value, text in checks(study, rf):
        lines.append(f"{target.name} at {where}: {text}, {'met' if target.met(value) else 'not met'}")
    return lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def duration(seconds):
    minutes, seconds = divmod(round(seconds), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def bracket_span(flip):
    first, last = flip.bracket.ends
    return f"{signed(first.offset, 0)} to {signed(last.offset, 0)}"


def report(study, command, netlists, out, rf, jobs):
    folder = shown(next(iter(netlists.values())).path.parent)
    if any(netlist.rewritten for netlist in netlists.values()):
        devices = ("M lines of sg13_hv_nmos and sg13_hv_pmos are rewritten as X lines, since the "
                   "kit defines both devices as subcircuits.")
    else:
        devices = "The netlists already call the kit's subcircuits and are included unchanged."
    steps = step_count(LATE_PS - EARLY_PS, RESOLUTION_PS)
    final = (LATE_PS - EARLY_PS) / 2 ** steps
    lines = [
        f"<!-- Written by splitdelay.bench.latch, from `{command}`. Regenerate it, do not edit it. -->",
        "",
        "# Sampling latch flip offset",
        "",
        "The sampling latch sds_sample_latch is a differential regenerative latch. It follows D and "
        "D_N while CK is low, decides on the rising edge of CK and holds the decision on Q while CK "
        "is high. The figures below place that decision in time for rising and falling data, whose "
        "offsets must agree so that both data edges are sampled at the same instant.",
        "",
        f"Every figure here comes from `{command}`, on the netlists in {folder} listed in section 7.",
        "",
        f"The decks, netlists and ngspice logs of each run are kept in {shown(out)}/CORNER/EDGE_LOADS/RUN/.",
        "",
        "## 1 Conditions",
        "",
        "The sign-off corners below were run, each with the kit's cornerMOShv.lib section and its "
        "own VCTRL.",
        "",
    ]
    lines += corner_table(study.corners.values())
    lines += [
        "",
        f"The data comes from ideal complementary sources with {EDGE_PS:g} ps edges through two "
        "sds_data_delay elements in series. The second element's Y and Y_N drive D and D_N and a "
        "third data element, the tap's own load. The clock is an ideal edge through two "
        "sds_clock_delay elements at the corner's VCTRL, and the second element's Y drives CK, a "
        "third clock element and a deskew-latch clock pin. Q carries none or two deskew-latch data "
        "pins. The pins are modelled as the gates below, l = 0.45 um, with source, drain and bulk "
        "on their rails.",
        "",
    ]
    lines += markdown_table(
        ["Load", "nmos W (um)", "pmos W (um)"],
        [["deskew latch clock pin", "0.3", "0.6"], ["deskew latch data pin", "0.5", "1.0"]])
    lines += [
        "",
        f"The clock source edge starts at {CLOCK_PS:g} ps in every run, and only the data source "
        f"edge is moved. Q is read at {READ_PS:g} ps, at least {SETTLE_PS:g} ps after CK crosses "
        f"half the supply. Q above {50 + 100 * MID_BAND:g}% of the supply is read as high and "
        f"below {50 - 100 * MID_BAND:g}% as low, and a run whose Q lies in between fails. The "
        f"transient has a maximum step of {STEP_PS:g} ps, and every ngspice run uses one thread.",
        "",
        "## 2 Flip offset",
        "",
        "The offset is the time at which D and D_N cross at the latch pins minus the time at which "
        "CK rises through half the supply at its pin, both taken with .meas. A positive offset "
        "means that data arriving after CK is still taken.",
        "",
        f"Each offset is found by bisection of the data source edge from {-EARLY_PS:g} ps before "
        f"to {LATE_PS:g} ps after the clock source edge. Both ends are run first, and a bracket "
        f"whose ends give the same Q fails. The {LATE_PS - EARLY_PS:g} ps bracket is then halved "
        f"{steps} times, to {final:.3f} ps, within the {RESOLUTION_PS:g} ps resolution. The offset "
        "is the mean of the pin offsets of the two runs that bound the final bracket (the early and "
        f"late runs below), and those two must lie within {2 * RESOLUTION_PS:g} ps of each other. "
        "The table gives the starting bracket as pin offsets, and the transients include both ends.",
        "",
    ]
    rows = []
    for point, flip in study.flips.items():
        rows.append([point.corner.name, point.edge, str(point.loads), bracket_span(flip),
                     signed(flip.bracket.early.offset, 2), signed(flip.bracket.late.offset, 2),
                     signed(flip.offset, 2), str(flip.runs)])
    lines += markdown_table(
        ["Corner", "Data edge", "Q loads", "Bracket (ps)", "Early run (ps)", "Late run (ps)",
         "Flip offset (ps)", "Transients"], rows, right=(2, 3, 4, 5, 6, 7))
    lines += [
        "",
        "## 3 Rise and fall",
        "",
        f"The magnitude of rise − fall must stay {rf.limit}, which is {100 * RF_SHARE:g}% of the "
        f"{rf.below / RF_SHARE:g} ps sample spacing. Each offset lies within {RESOLUTION_PS / 2:g} ps "
        f"of the flip it bounds, so the difference is known to {RESOLUTION_PS:g} ps.",
        "",
    ]
    rows = []
    for corner in study.corners:
        for loads in Q_LOADS:
            rise, fall = (study.flip(corner, edge, loads).offset for edge in EDGES)
            value = rise - fall
            rows.append([corner, str(loads), signed(rise, 2), signed(fall, 2), signed(value, 2),
                         "met" if rf.met(abs(value)) else "not met"])
    lines += markdown_table(
        ["Corner", "Q loads", "Rise (ps)", "Fall (ps)", "Rise − fall (ps)", "Result"], rows,
        right=(1, 2, 3, 4))
    lines += [
        "",
        "## 4 Load on Q",
        "",
        f"The table gives the move of the flip offset from {Q_LOADS[0]} to {Q_LOADS[-1]} loads on "
        f"Q. Like rise − fall, each move is known to {RESOLUTION_PS:g} ps.",
        "",
    ]
    rows = []
    for corner in study.corners:
        for edge in EDGES:
            none, loaded = (study.flip(corner, edge, loads).offset for loads in Q_LOADS)
            rows.append([corner, edge, signed(none, 2), signed(loaded, 2),
                         signed(study.load_effect(corner, edge), 2)])
    lines += markdown_table(
        ["Corner", "Data edge", f"{Q_LOADS[0]} loads (ps)", f"{Q_LOADS[-1]} loads (ps)",
         f"{Q_LOADS[-1]} − {Q_LOADS[0]} (ps)"], rows, right=(2, 3, 4))

    corner, edge, loads = CHECK_POINT
    reach = SWEEP_SPAN * SWEEP_STEP_PS
    checked = study.checked
    swept = study.swept
    lines += [
        "",
        "## 5 Sweep cross-check",
        "",
        f"At {corner} with {EDGE_WORDS[edge]} data and {loads} loads on Q, the data source edge "
        f"was also swept in {SWEEP_STEP_PS:g} ps steps, from {reach:g} ps before to {reach:g} ps "
        "after the middle of the final bracket. The runs are listed below, with the source edge "
        "given from the clock source edge.",
        "",
    ]
    lines += markdown_table(
        ["Data source edge (ps)", "Pin offset (ps)", "Q (V)", "Q read as"],
        [[f"{run.delay - CLOCK_PS:+.2f}", signed(run.offset, 2), f"{run.q:.2f}",
          "high" if run.high else "low"] for run in study.sweep],
        right=(0, 1, 2))
    match = swept - checked.offset
    lines += [
        "",
        f"The sweep flips once, and its flip is taken as the mean of the pin offsets of the two "
        f"runs either side, {signed(swept, 2)} ps. The bisection gave {signed(checked.offset, 2)} "
        f"ps, so the two differ by {signed(match, 2)} ps against a limit of {SWEEP_MATCH.limit}. "
        "The middle run of the sweep lies on the bisected flip, so methods that agree differ by "
        "about half a sweep step.",
        "",
        "## 6 Time step",
        "",
        f"At the same point the flip was bisected again at {FINE_PS:g} ps resolution, from "
        f"{FINE_MARGIN_PS:g} ps before to {FINE_MARGIN_PS:g} ps after the final bracket of section "
        f"2, once with a maximum step of {STEP_PS:g} ps and once with {STEP_PS / 2:g} ps.",
        "",
    ]
    lines += markdown_table(
        ["Maximum step (ps)", "Early run (ps)", "Late run (ps)", "Flip offset (ps)", "Transients"],
        [[f"{step:g}", signed(flip.bracket.early.offset, 3), signed(flip.bracket.late.offset, 3),
          signed(flip.offset, 3), str(flip.runs)] for step, flip in study.fine.items()],
        right=(0, 1, 2, 3, 4))
    lines += [
        "",
        f"Halving the step moves the flip by {signed(study.step_move, 3)} ps against a limit of "
        f"{STEP_MOVE.limit}.",
        "",
        "## 7 Netlists",
        "",
        f"Every cell was taken from {folder}. {devices}",
        "",
    ]
    lines += markdown_table(
        ["Cell", "Netlist", "sha256", "Rewritten M lines"],
        [[cell, shown(netlist.path), digest(netlist.path), str(netlist.rewritten)]
         for cell, netlist in netlists.items()],
        right=(3,))
    lines += [
        "",
        "## 8 Run",
        "",
        f"The study ran {study.transients} transients with {jobs} workers in "
        f"{duration(study.seconds)} of wall time. Each bisection runs its transients one after "
        "another, and the bisections run side by side.",
        "",
        "## 9 Targets",
        "",
        "The figures above are compared below with their limits.",
        "",
    ]
    found = checks(study, rf)
    lines += markdown_table(
        ["Target", "Figure", "Limit", "Point", "Measured", "Result"],
        [[target.name, target.about, target.limit, where, text,
          "met" if target.met(value) else "not met"] for target, where, value, text in found],
        right=(4,))
    missed = [f"{target.name} at {where} ({text} against {target.limit})"
              for target, where, value, text in found if not target.met(value)]
    lines.append("")
    if missed:
        lines.append("Not met: " + "; ".join(missed) + ".")
    else:
        lines.append("Every target in the table is met.")
    lines.append("")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.bench.latch",
                                     description="Flip offset of the sampling latch for both data edges.")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bench" / "latch")
    parser.add_argument("--report", type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j needs at least one worker")

    try:
        known = corner_file.load()
        rf = rf_target(load_spec(ROOT / "spec" / "sampler.toml").timing.dt_ps)
        netlists = cell_netlists(args.netlists)
        kit_spiceinit()
    except (CornerError, SpecError, SpiceError) as error:
        print(f"latch: {error}", file=sys.stderr)
        return 1

    out = args.out.resolve()
    start = time.monotonic()
    study, errors = run_study(list(known.values()), out, bench_files(netlists), args.jobs)
    for error in errors:
        print(f"latch: {error}", file=sys.stderr)
    if study is None:
        return 1
    study.seconds = time.monotonic() - start

    try:
        print("\n".join(table_lines(study, rf)))
        missed = [target for target, _, value, _ in checks(study, rf) if not target.met(value)]
        if args.report:
            command = shlex.join(["python3", "-m", "splitdelay.bench.latch", *argv])
            text = report(study, command, netlists, out, rf, args.jobs)
            args.report.parent.mkdir(parents=True, exist_ok=True)
            args.report.write_text(text)
            print(args.report)
    except SpiceError as error:
        print(f"latch: {error}", file=sys.stderr)
        return 1
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
