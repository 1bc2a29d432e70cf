# ==============================================================================
# elements.py
# Extracted delay benches of the data and clock elements
# ==============================================================================

from __future__ import annotations

import argparse
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from splitdelay import corners as corner_file
from splitdelay.bench import BenchError, Target, verdict
from splitdelay.corners import PROCESSES, Corner, CornerError
from splitdelay.netlist import NetlistError, devices, ports
from splitdelay.report import ROOT, corner_table, digest, markdown_table, shown, signed
from splitdelay.spec import SpecError
from splitdelay.spec import load as load_spec
from splitdelay.spice import (
    KIT_MOS, Netlist, SpiceError, control, kit_spiceinit, run_each, simulate,
    subcircuit_calls, tran,
)

# ------------------------------------------------------------------------------
# Stimulus and sweep
# ------------------------------------------------------------------------------

# VCTRL points around each corner's own VCTRL, besides the ends of the range
SLOPE_DELTA  = 0.15
NEAR_DELTA   = 0.05

# Sizing window of the clock element: the tt trim must land here
TRIM_WINDOW  = (1.65, 1.95)

STEP_PS      = 2.0
PERIOD_PS    = 10000.0
START_PS     = 200.0
EDGE_PS      = 50.0
CHAIN        = 5
MEASURED     = 3

PORTS = {
    "sds_data_delay":  ["A", "A_N", "Y", "Y_N", "VDD", "VSS"],
    "sds_clock_delay": ["A", "VCTRL", "Y", "VDD", "VSS"],
}

# Latch pins as gate loads, l = 0.45 um
LOADS = """\
.subckt latch_data_pin IN VDD VSS
XMN VSS IN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP VDD IN VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends latch_data_pin

.subckt latch_clock_pin IN VDD VSS
XMN VSS IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP VDD IN VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
.ends latch_clock_pin
"""

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

DD_TYPICAL = Target("dd_typical",    "Dd mean at tt",                        "152 to 168 ps",  low=152.0, high=168.0)
DD_RF      = Target("dd_rf",         "Dd, magnitude of rise − fall",         "under 1 ps",     below=1.0)
DC_RATIO   = Target("dc_tune_ratio", "Dc(1.2 V) / Dc(2.5 V)",                "at least 1.8",   low=1.8)
DC_DUTY    = Target("dc_duty",       "Dc, largest magnitude of rise − fall", "at most 30 ps",  high=30.0)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Delay:
    rise: float
    fall: float

    @property
    def mean(self):
        return (self.rise + self.fall) / 2

    @property
    def skew(self):
        return self.rise - self.fall


def delay_pair(values, prefix, where):
    edges = {}
    for edge in ("rise", "fall"):
        name = f"{prefix}_{edge}"
        if name not in values:
            raise BenchError(f"{where}: no result for measure {name}")
        picoseconds = values[name] * 1e12
        if not math.isfinite(picoseconds) or picoseconds <= 0:
            raise BenchError(f"{where}: measure {name} gave {picoseconds:.6g} ps, not a positive delay")
        edges[edge] = picoseconds
    return Delay(edges["rise"], edges["fall"])


def at_vctrl(points, vctrl):
    for key, delay in points.items():
        if abs(key - vctrl) < 1e-9:
            return delay
    raise BenchError(f"no clock delay measured at VCTRL = {vctrl:g} V")


def largest_skew(points):
    if not points:
        raise BenchError("no clock delays to compare")
    vctrl = max(points, key=lambda key: abs(points[key].skew))
    return vctrl, points[vctrl].skew


def tune_ratio(points, low, high):
    slow, fast = at_vctrl(points, low).mean, at_vctrl(points, high).mean
    if not fast > 0 or not slow > 0:
        raise BenchError(f"tuning ratio from non-positive delays {slow:g} and {fast:g} ps")
    return slow / fast


def slope(points, centre, delta=SLOPE_DELTA):
    """Change of the mean Dc over delta volts, centred on centre."""
    below = at_vctrl(points, centre - delta).mean
    above = at_vctrl(points, centre + delta).mean
    return (above - below) / 2


def trim_point(points, target_ps):
    """VCTRL at which the mean Dc equals target_ps, by linear interpolation, or None."""
    if len(points) < 2:
        raise BenchError("a trim point needs at least two clock delays")
    ordered = sorted((vctrl, delay.mean - target_ps) for vctrl, delay in points.items())
    crossings = set()
    for (v0, e0), (v1, e1) in zip(ordered, ordered[1:]):
        if e0 == 0:
            crossings.add(v0)
        elif e1 == 0:
            crossings.add(v1)
        elif (e0 < 0) != (e1 < 0):
            crossings.add(v0 + (v1 - v0) * e0 / (e0 - e1))
    if len(crossings) > 1:
        raise BenchError(f"Dc crosses {target_ps:.1f} ps more than once: "
                         + ", ".join(f"{vctrl:.3f} V" for vctrl in sorted(crossings)))
    return crossings.pop() if crossings else None


def flattening(points):
    ordered = sorted((vctrl, delay.mean) for vctrl, delay in points.items())
    slopes = [(d1 - d0) / (v1 - v0) for (v0, d0), (v1, d1) in zip(ordered, ordered[1:])]
    return (len(slopes) >= 2 and all(value < 0 for value in slopes)
            and all(a < b for a, b in zip(slopes, slopes[1:])))


def in_trim_window(vctrl):
    low, high = TRIM_WINDOW
    return vctrl is not None and low <= vctrl <= high


def bracket(points, vctrl):
    ordered = sorted(points)
    for low, high in zip(ordered, ordered[1:]):
        if low <= vctrl <= high:
            return low, high
    raise BenchError(f"VCTRL {vctrl:g} V is outside the measured points")


def sweep(corner, low, high):
    """VCTRL points of one corner: the range's ends and five around its own VCTRL."""
    centre = corner.vctrl
    around = [round(centre + offset, 6)
              for offset in (-SLOPE_DELTA, -NEAR_DELTA, 0.0, NEAR_DELTA, SLOPE_DELTA)]
    if not (low < around[0] and around[-1] < high):
        raise BenchError(f"corner {corner.name}: VCTRL {centre:g} V lies within {SLOPE_DELTA:g} V "
                         f"of the range {low:g} to {high:g} V")
    return tuple([low] + around + [high])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def delay_measure(name, trig, targ, level, edge, after_ps):
    return (f".meas tran {name} trig v({trig}) val={level:.6g} {edge}=1 td={after_ps:g}p "
            f"targ v({targ}) val={level:.6g} {edge}=1 td={after_ps:g}p")


def edge_measures(prefix, node_in, node_out, supply, after_ps):
    return [delay_measure(f"{prefix}_{edge}", node_in, node_out, supply / 2, edge, after_ps)
            for edge in ("rise", "fall")]


def pulse(name, node, low, high, period_ps=PERIOD_PS):
    width = period_ps / 2 - EDGE_PS
    return (f"{name} {node} vss pulse({low:g} {high:g} {START_PS:g}p {EDGE_PS:g}p {EDGE_PS:g}p "
            f"{width:g}p {period_ps:g}p)")


def study_sources(corner):
    return [f".lib cornerMOShv.lib {corner.section}", f".temp {corner.temp:g}", ".include cells.spice"]


def header(title, corner, sources=None):
    """Deck lines ahead of the stimulus. Sources, when given, stand in for the study's
    models, temperature and cells."""
    return [
        f"* {title}",
        *(study_sources(corner) if sources is None else sources),
        ".include loads.spice",
        "",
        f"VDD vdd 0 {corner.vdd:g}",
        "VSS vss 0 0",
    ]


def data_deck(corner, step_ps=STEP_PS, sources=None):
    supply = corner.vdd
    lines = header(f"data chain, {corner.name}, step {step_ps:g} ps", corner, sources)
    lines += [
        pulse("VA", "in", 0, supply),
        pulse("VAN", "in_n", supply, 0),
        "",
        "X0 in in_n d0 d0_n vdd vss sds_data_delay",
    ]
    lines += [f"X{index} d{index - 1} d{index - 1}_n d{index} d{index}_n vdd vss sds_data_delay"
              for index in range(1, CHAIN + 2)]
    lines.append("")
    for index in range(1, CHAIN + 1):
        lines += [f"XL{index} d{index} vdd vss latch_data_pin",
                  f"XL{index}N d{index}_n vdd vss latch_data_pin"]
    lines += ["", tran(step_ps, 2 * PERIOD_PS)]
    lines += edge_measures("dd", f"d{MEASURED - 1}", f"d{MEASURED}", supply, PERIOD_PS)
    lines += ["", *control(), ".end", ""]
    return "\n".join(lines)


def clock_deck(corner, vctrl, step_ps=STEP_PS, sources=None):
    supply = corner.vdd
    lines = header(f"clock chain, {corner.name}, VCTRL {vctrl:g} V, step {step_ps:g} ps", corner,
                   sources)
    lines += [
        f"VC vctrl vss {vctrl:g}",
        pulse("VA", "c0", 0, supply),
        "",
    ]
    lines += [f"X{index} c{index - 1} vctrl c{index} vdd vss sds_clock_delay"
              for index in range(1, CHAIN + 2)]
    lines.append("")
    for index in range(1, CHAIN + 1):
        lines += [f"XS{index} c{index} vdd vss latch_clock_pin",
                  f"XK{index} c{index} vdd vss latch_clock_pin"]
    lines += ["", tran(step_ps, 2 * PERIOD_PS)]
    lines += edge_measures("dc", f"c{MEASURED - 1}", f"c{MEASURED}", supply, PERIOD_PS)
    lines += ["", *control(), ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Netlists and runs
# ------------------------------------------------------------------------------

def cell_netlist(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    try:
        found = ports(path, cell)
    except NetlistError as error:
        raise BenchError(f"{cell}: {error}") from None
    if found != PORTS[cell]:
        raise BenchError(f"{path}: ports {' '.join(found)}, expected {' '.join(PORTS[cell])}")
    text, rewritten = subcircuit_calls(path.read_text())
    return Netlist(path, text, rewritten)


@dataclass(frozen=True)
class Job:
    corner: Corner
    bench:  str
    vctrl:  float | None
    step:   float

    @property
    def folder(self):
        if self.bench == "clock":
            return Path(self.corner.name) / f"clock_{self.vctrl:.2f}"
        if self.step != STEP_PS:
            return Path(self.corner.name) / f"data_step_{self.step:g}ps"
        return Path(self.corner.name) / "data"

    @property
    def prefix(self):
        return "dd" if self.bench == "data" else "dc"


def jobs(corners, low, high, step_ps=STEP_PS):
    """Data and clock runs of each corner, and the first corner's data at half the step."""
    found = []
    for corner in corners:
        found.append(Job(corner, "data", None, step_ps))
        found += [Job(corner, "clock", vctrl, step_ps) for vctrl in sweep(corner, low, high)]
    if corners:
        found.append(Job(corners[0], "data", None, step_ps / 2))
    return found


def run_job(job, out, netlists):
    if job.bench == "data":
        deck = data_deck(job.corner, job.step)
    else:
        deck = clock_deck(job.corner, job.vctrl, job.step)
    folder = out / job.folder
    files = {"cells.spice": netlists[job.bench].text, "loads.spice": LOADS}
    values = simulate(folder, deck, files, [f"{job.prefix}_rise", f"{job.prefix}_fall"])
    return delay_pair(values, job.prefix, folder)


def run_all(todo, out, netlists):
    return run_each(todo, lambda job: run_job(job, out, netlists))


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Results:
    corners: dict         # name -> Corner
    data:    dict         # name -> Delay
    clock:   dict         # name -> {vctrl: Delay}
    step:    float
    finer:   Delay | None  # first corner's data at half the step

    @classmethod
    def collect(cls, results, step_ps=STEP_PS):
        corners, data, clock, finer = {}, {}, {}, None
        for job, delay in results.items():
            corners.setdefault(job.corner.name, job.corner)
            if job.bench == "clock":
                clock.setdefault(job.corner.name, {})[job.vctrl] = delay
            elif job.step == step_ps:
                data[job.corner.name] = delay
            else:
                finer = delay
        return cls(corners, data, clock, step_ps, finer)

    def trim(self, name, dt_ps):
        target = self.data[name].mean + dt_ps
        return target, trim_point(self.clock[name], target)


def table_lines(results, timing):
    low, high = timing.vctrl_min_v, timing.vctrl_max_v
    lines = ["corner  bench  vctrl_v  rise_ps  fall_ps  mean_ps  rise-fall_ps"]
    for corner, delay in results.data.items():
        lines.append(f"{corner:6s}  data       -  {delay.rise:7.1f}  {delay.fall:7.1f}  "
                     f"{delay.mean:7.1f}  {delay.skew:12.2f}")
    for corner, points in results.clock.items():
        for vctrl, delay in sorted(points.items()):
            lines.append(f"{corner:6s}  clock  {vctrl:7.2f}  {delay.rise:7.1f}  {delay.fall:7.1f}  "
                         f"{delay.mean:7.1f}  {delay.skew:12.2f}")
    if results.finer is not None:
        delay = results.finer
        first = next(iter(results.corners))
        lines.append(f"{first:6s}  data       -  {delay.rise:7.1f}  {delay.fall:7.1f}  "
                     f"{delay.mean:7.1f}  {delay.skew:12.2f}  (step {results.step / 2:g} ps)")
    for corner, points in results.clock.items():
        centre = results.corners[corner].vctrl
        vctrl, skew = largest_skew(points)
        lines.append(f"{corner}: Dc ratio {tune_ratio(points, low, high):.3f}, largest |rise-fall| "
                     f"{abs(skew):.2f} ps at {vctrl:g} V, slope at {centre:g} V "
                     f"{slope(points, centre):.1f} ps per {SLOPE_DELTA:g} V")
        if corner in results.data:
            target, trim = results.trim(corner, timing.dt_ps)
            where = f"{trim:.3f} V" if trim is not None else "outside the measured VCTRL"
            lines.append(f"{corner}: Dc = {target:.1f} ps at {where}")
    return lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def trim_section(results, timing):
    dt = timing.dt_ps
    lines = [
        "## 5 Trim point",
        "",
        f"The trim asks for Dc = Dd + {dt:g} ps at each corner. The VCTRL that gives it is "
        "interpolated linearly between the two measured points on either side of it, which lie "
        f"{NEAR_DELTA:g} V apart near the corner's own VCTRL. The table compares it with the "
        "VCTRL at which the corner's views are characterised.",
        "",
    ]
    rows, notes = [], []
    for name, corner in results.corners.items():
        target, trim = results.trim(name, dt)
        if trim is None:
            means = [delay.mean for delay in results.clock[name].values()]
            side = "slower" if target < min(means) else "faster"
            rows.append([name, f"{results.data[name].mean:.1f}", f"{target:.1f}", "none", "none",
                         f"{corner.vctrl:.2f}", "none"])
            notes.append(
                f"At {name} Dc is {side} than {target:.1f} ps at every measured VCTRL "
                f"({min(means):.1f} to {max(means):.1f} ps), so there is no trim point in the sweep.")
            continue
        low, high = bracket(results.clock[name], trim)
        rows.append([name, f"{results.data[name].mean:.1f}", f"{target:.1f}",
                     f"{low:.2f} to {high:.2f}", f"{trim:.3f}", f"{corner.vctrl:.2f}",
                     signed(trim - corner.vctrl, 3)])
        if flattening(results.clock[name]):
            notes.append(
                f"At {name} the measured Dc falls less steeply at each higher VCTRL. If it keeps "
                "that shape between the points, the straight line lies above the curve, and the "
                "true trim point is at a slightly lower VCTRL than the interpolated one.")
    lines += markdown_table(
        ["Corner", "Dd (ps)", "Target Dc (ps)", "Between (V)", "Trim (V)", "Corner VCTRL (V)",
         "Trim − corner (V)"], rows)
    lines.append("")
    if "tt" in results.corners:
        _, trim = results.trim("tt", dt)
        window = TRIM_WINDOW
        place = "inside" if in_trim_window(trim) else "outside"
        lines += [f"The tt trim lies {place} the sizing window of {window[0]:g} to {window[1]:g} V.",
                  ""]
    for note in notes:
        lines += [note, ""]
    return lines


def report(results, timing, command, netlists, out, made_by_make, schematics=None):
    low, high = timing.vctrl_min_v, timing.vctrl_max_v
    data_path, clock_path = netlists["data"].path, netlists["clock"].path
    rewritten = sum(netlist.rewritten for netlist in netlists.values())
    if rewritten:
        devices = (f"{rewritten} M lines of sg13_hv_nmos and sg13_hv_pmos were rewritten as X lines, "
                   "since the kit defines both devices as subcircuits.")
    else:
        devices = ("Their devices are already calls of the kit's sg13_hv_nmos and sg13_hv_pmos "
                   "subcircuits with pre_layout=0, so they are included unchanged.")
    resistors = sum(1 for netlist in netlists.values() for line in netlist.text.splitlines()
                    if line[:1].upper() == "R")
    wiring = ("the wiring capacitance and the wire resistance of the signal nets "
              f"({resistors} resistors in all)" if resistors else "the wiring capacitance")
    lines = [
        f"<!-- Written by splitdelay.bench.elements, from `{command}`. Regenerate it, do not edit it. -->",
        "",
        "# Extracted delay elements",
        "",
        f"These are the figures of the data element sds_data_delay and the clock element "
        f"sds_clock_delay taken on their extracted netlists, {shown(data_path)} "
        f"(sha256 {digest(data_path)}) and {shown(clock_path)} (sha256 {digest(clock_path)}). "
        f"The netlists are flat, keep the schematic's port order and carry {wiring}. "
        f"{devices} Each bench is a chain of five elements with a sixth as the load of the fifth "
        f"tap, and the third element is timed from its A to its Y at half the supply.",
        "",
    ]
    if made_by_make:
        lines += [
            "Every figure here comes from `make first-elements`, which runs "
            "`signoff extract signoff/splitdelay.toml sds_tap sds_data_delay sds_clock_delay` "
            f"and then `{command}`.",
            "",
        ]
    else:
        lines += [f"Every figure here comes from `{command}`.", ""]
    lines += [
        f"The decks, netlists and ngspice logs of each run are kept in {shown(out)}/CORNER/RUN/.",
        "",
        "## 1 Conditions",
        "",
        "The corners below were run, each with the kit's cornerMOShv.lib section. They are the "
        "sign-off corners of the locked specification, whose VCTRL is the one at which the views "
        "are characterised.",
        "",
    ]
    lines += corner_table(results.corners.values())
    lines += [
        "",
        "The data chain is driven from ideal differential sources with 50 ps edges through one more "
        "data element, so the first element of the chain sees real edges. Each data tap carries a "
        "sampling-latch data pin on Y and on Y_N. The clock chain is driven from an ideal source with "
        "50 ps edges, VCTRL comes from a DC source, and each clock tap carries a sampling-latch clock "
        "pin and a deskew-latch clock pin. The pins are modelled as the gates below, l = 0.45 um, with "
        "source, drain and bulk on their rails.",
        "",
    ]
    lines += markdown_table(
        ["Load", "nmos W (um)", "pmos W (um)"],
        [["latch data pin", "1.0", "2.0"], ["latch clock pin", "0.3", "0.6"]])
    lines += [
        "",
        f"Both edges are taken in the second period of a {PERIOD_PS / 1000:g} ns input, after the "
        f"chain has settled. The transient has a maximum step of {results.step:g} ps, and every "
        "ngspice run uses one thread.",
        "",
        "## 2 Data element",
        "",
        "Dd rise runs from A rising through half the supply to Y rising through half the supply, and "
        "Dd fall from A falling to Y falling.",
        "",
    ]
    lines += markdown_table(
        ["Corner", "Rise (ps)", "Fall (ps)", "Mean (ps)", "Rise − fall (ps)"],
        [[corner, f"{delay.rise:.1f}", f"{delay.fall:.1f}", f"{delay.mean:.1f}", f"{delay.skew:+.2f}"]
         for corner, delay in results.data.items()])
    lines += [
        "",
        "## 3 Clock element",
        "",
        f"Dc is measured in the same way at {low:g} V, at {high:g} V, and at five points within "
        f"{SLOPE_DELTA:g} V of each corner's own VCTRL.",
        "",
    ]
    rows = []
    for corner, points in results.clock.items():
        for vctrl, delay in sorted(points.items()):
            rows.append([corner, f"{vctrl:.2f}", f"{delay.rise:.1f}", f"{delay.fall:.1f}",
                         f"{delay.mean:.1f}", f"{delay.skew:+.2f}"])
    lines += markdown_table(
        ["Corner", "VCTRL (V)", "Rise (ps)", "Fall (ps)", "Mean (ps)", "Rise − fall (ps)"], rows)
    lines += [
        "",
        f"The summary below takes the tuning ratio from the means at {low:g} V and {high:g} V, and "
        f"the slope from the means {SLOPE_DELTA:g} V below and above the corner's VCTRL, given per "
        f"{SLOPE_DELTA:g} V.",
        "",
    ]
    rows = []
    for corner, points in results.clock.items():
        centre = results.corners[corner].vctrl
        vctrl, skew = largest_skew(points)
        rows.append([corner, f"{tune_ratio(points, low, high):.3f}", f"{skew:+.2f}", f"{vctrl:.2f}",
                     f"{centre:.2f}", f"{slope(points, centre):+.1f}"])
    lines += markdown_table(
        ["Corner", f"Dc({low:g} V) / Dc({high:g} V)", "Largest rise − fall (ps)", "At VCTRL (V)",
         "Corner VCTRL (V)", f"Slope (ps per {SLOPE_DELTA:g} V)"], rows)

    first = next(iter(results.corners))
    coarse, finer = results.data[first], results.finer
    lines += [
        "",
        "## 4 Time step",
        "",
        f"The {first} data bench was run again with the maximum step halved to {results.step / 2:g} ps.",
        "",
    ]
    lines += markdown_table(
        ["Maximum step (ps)", "Rise (ps)", "Fall (ps)", "Mean (ps)", "Rise − fall (ps)"],
        [[f"{step:g}", f"{delay.rise:.2f}", f"{delay.fall:.2f}", f"{delay.mean:.2f}", f"{delay.skew:+.2f}"]
         for step, delay in ((results.step, coarse), (results.step / 2, finer))],
        right=(0, 1, 2, 3, 4))
    lines += [
        "",
        f"Halving the step moves the mean by {signed(finer.mean - coarse.mean, 3)} ps and "
        f"rise − fall by {signed(finer.skew - coarse.skew, 3)} ps.",
        "",
    ]
    lines += trim_section(results, timing)

    checks = []
    if "tt" in results.data:
        mean = results.data["tt"].mean
        checks.append((DD_TYPICAL, "tt", mean, f"{mean:.1f} ps"))
    for corner, delay in results.data.items():
        checks.append((DD_RF, corner, abs(delay.skew), f"{abs(delay.skew):.2f} ps"))
    for corner, points in results.clock.items():
        ratio = tune_ratio(points, low, high)
        checks.append((DC_RATIO, corner, ratio, f"{ratio:.3f}"))
    for corner, points in results.clock.items():
        skew = abs(largest_skew(points)[1])
        checks.append((DC_DUTY, corner, skew, f"{skew:.2f} ps"))
    lines += [
        "## 6 Targets",
        "",
        "The locked targets of the elements are compared below with the figures above.",
        "",
    ]
    lines += markdown_table(
        ["Target", "Figure", "Limit", "Corner", "Measured", "Result"],
        [[check.name, check.about, check.limit, corner, text, verdict(check, value)]
         for check, corner, value, text in checks],
        right=(4,))
    missed = [f"{check.name} at {corner} ({text} against {check.limit})"
              for check, corner, value, text in checks if not check.met(value)]
    lines.append("")
    if missed:
        lines.append("Not met: " + "; ".join(missed) + ".")
    else:
        lines.append("Every target in the table is met.")
    lines.append("")
    if schematics is not None:
        lines += sizes_section(schematics)
    return "\n".join(lines)


def sizes_section(schematics):
    """Device sizes of the measured schematics and the slice they are drawn in."""
    template = load_spec(ROOT / "spec" / "sampler.toml").template
    pitch = template["stage_sites"] * template["site_width"]
    lines = [
        "## 7 Sizes",
        "",
        "The figures above are for the device sizes below, read from the exported schematics "
        "(L = 0.45 um throughout, W summed over the fingers).",
        "",
    ]
    rows = []
    for cell in ("sds_data_delay", "sds_clock_delay"):
        for name, device in devices(schematics / f"{cell}.spice").items():
            rows.append([cell, name, device["model"], f"{device['w']:.2f}", str(device["ng"])])
    lines += markdown_table(["Cell", "Device", "Model", "W (um)", "Fingers"], rows, right=(3, 4))
    lines += [
        "",
        f"Both cells are drawn one stage pitch wide ({pitch:.2f} um, {template['stage_sites']} sites) "
        f"and one slice high ({template['height']:.2f} um), as spec/sampler.toml sets. The layout "
        "generators draw these sizes inside that frame, so the template was not changed.",
        "",
    ]
    return lines


# ------------------------------------------------------------------------------
# Sign-off command benches
# ------------------------------------------------------------------------------

BENCHES = {"data_delay": "sds_data_delay", "clock_delay": "sds_clock_delay"}

SIGNOFF_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                     "SIGNOFF_SEED", "SIGNOFF_VCTRL", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                     "SIGNOFF_DIR")


@dataclass(frozen=True)
class Setting:
    corner:  Corner
    seed:    int | None
    header:  Path
    netlist: Path
    folder:  Path


def environment_number(environ, name):
    text = environ[name]
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is {text!r}, not a finite number")
    return value


def environment_path(environ, name, directory=False):
    text = environ[name]
    if not text:
        raise BenchError(f"{name} is empty")
    path = Path(text)
    if directory and not path.is_dir():
        raise BenchError(f"{name}: no folder {path}")
    if not directory and not path.is_file():
        raise BenchError(f"{name}: no file {path}")
    return path.resolve()


def setting(environ):
    """Corner, seed and files of one sign-off run, from its SIGNOFF_* variables."""
    missing = [name for name in SIGNOFF_VARIABLES if name not in environ]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set (the bench runs under signoff)")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS"):
        if not environ[name]:
            raise BenchError(f"{name} is empty")
    process = environ["SIGNOFF_PROCESS"]
    if process not in PROCESSES:
        raise BenchError(f"SIGNOFF_PROCESS is {process!r}, not one of {', '.join(PROCESSES)}")

    # SIGNOFF_SEED is set but empty outside mismatch samples
    seed = environ["SIGNOFF_SEED"]
    if seed and not re.fullmatch(r"\d+", seed):
        raise BenchError(f"SIGNOFF_SEED is {seed!r}, not a whole number")

    vdd = environment_number(environ, "SIGNOFF_VDD")
    if vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD is {vdd:g} V, not a supply")
    corner = Corner(environ["SIGNOFF_CORNER"], process, vdd,
                    environment_number(environ, "SIGNOFF_TEMP"),
                    environment_number(environ, "SIGNOFF_VCTRL"))

    header  = environment_path(environ, "SIGNOFF_HEADER")
    netlist = environment_path(environ, "SIGNOFF_NETLIST")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if re.search(r"\s", str(path)):
            raise BenchError(f"{name}: ngspice cannot include {path}, it holds a space")
    folder = environment_path(environ, "SIGNOFF_DIR", directory=True)
    return Setting(corner, int(seed) if seed else None, header, netlist, folder)


def signoff_sources(setting):
    return [f".include {setting.header}", f".include {setting.netlist}"]


def check_signoff_netlist(path, cell):
    """The cell's ports, as the chains connect them, and no M lines of kit devices."""
    text = Path(path).read_text()
    found = None
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell:
            found = [token for token in tokens[2:] if "=" not in token]
            break
    if found is None:
        raise BenchError(f"{path}: no .subckt {cell}")
    if found != PORTS[cell]:
        raise BenchError(f"{path}: ports {' '.join(found)}, expected {' '.join(PORTS[cell])}")

    # The netlist is included as it stands, so M lines of the kit's subcircuit devices
    # cannot be rewritten here.
    if KIT_MOS.search(text):
        raise BenchError(f"{path}: M lines of sg13_hv_nmos or sg13_hv_pmos, which the kit "
                         "defines as subcircuits")


def signoff_jobs(bench, corner, low, high):
    if bench == "data_delay":
        return [Job(corner, "data", None, STEP_PS)]
    return [Job(corner, "clock", vctrl, STEP_PS) for vctrl in sweep(corner, low, high)]


def run_signoff_job(job, setting):
    sources = signoff_sources(setting)
    if job.bench == "data":
        deck = data_deck(job.corner, job.step, sources)
    else:
        deck = clock_deck(job.corner, job.vctrl, job.step, sources)
    folder = setting.folder / job.folder.name
    names = [f"{job.prefix}_rise", f"{job.prefix}_fall"]
    values = simulate(folder, deck, {"loads.spice": LOADS}, names)
    return delay_pair(values, job.prefix, folder)


def data_figures(delay):
    return {"dd_ps": delay.mean, "rf_ps": abs(delay.skew)}


def clock_figures(points, vctrl, low, high):
    _, skew = largest_skew(points)
    return {"tune_ratio": tune_ratio(points, low, high),
            "duty_ps":    abs(skew),
            "dc_ps":      at_vctrl(points, vctrl).mean}


def figure_lines(figures):
    """name = value lines, with digits enough that rounding moves no figure across a limit."""
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
        lines.append(f"{name} = {value:.10g}")
    return lines


def run_lines(found):
    lines = ["corner  bench  vctrl_v  rise_ps  fall_ps  mean_ps  rise-fall_ps"]
    for job, delay in sorted(found.items(), key=lambda item: item[0].vctrl or 0.0):
        vctrl = "-" if job.vctrl is None else f"{job.vctrl:.2f}"
        lines.append(f"{job.corner.name:6s}  {job.bench:5s}  {vctrl:>7s}  {delay.rise:7.1f}  "
                     f"{delay.fall:7.1f}  {delay.mean:7.1f}  {delay.skew:12.2f}")
    return lines


def signoff_bench(bench, environ, timing):
    """Runs one bench at signoff's corner and returns its output lines."""
    run = setting(environ)
    check_signoff_netlist(run.netlist, BENCHES[bench])
    kit_spiceinit()
    low, high = timing.vctrl_min_v, timing.vctrl_max_v
    todo = signoff_jobs(bench, run.corner, low, high)

    found, errors = run_each(todo, lambda job: run_signoff_job(job, run))
    if errors:
        raise BenchError(f"{len(errors)} of {len(todo)} runs failed: " + "; ".join(errors))
    if bench == "data_delay":
        figures = data_figures(found[todo[0]])
    else:
        points = {job.vctrl: delay for job, delay in found.items()}
        figures = clock_figures(points, run.corner.vctrl, low, high)
    return run_lines(found) + figure_lines(figures)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def one_line(error):
    return " ".join(str(error).split())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        known = corner_file.load()
        timing = load_spec(ROOT / "spec" / "sampler.toml").timing
    except (CornerError, SpecError) as error:
        print(f"elements: {error}", file=sys.stderr)
        return 1

    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.bench.elements",
                                     description="Delay of the extracted data and clock elements.")
    parser.add_argument("--corner", nargs="+", choices=list(known))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bench" / "elements")
    parser.add_argument("--report", type=Path, help="write the report here, needs every corner")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--signoff", choices=list(BENCHES),
                        help="run as signoff's command bench, at the corner of its SIGNOFF_* variables")
    args = parser.parse_args(argv)

    if args.signoff:
        if args.corner or args.report:
            parser.error("--signoff takes its corner from signoff, not from --corner or --report")
        try:
            lines = signoff_bench(args.signoff, os.environ, timing)
        except (SpiceError, OSError) as error:
            print(f"elements: {args.signoff}: {one_line(error)}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0

    names = list(dict.fromkeys(args.corner or known))
    if args.report and set(names) != set(known):
        parser.error("--report needs every corner")

    try:
        netlists = {"data":  cell_netlist(args.netlists, "sds_data_delay"),
                    "clock": cell_netlist(args.netlists, "sds_clock_delay")}
        kit_spiceinit()
        todo = jobs([known[name] for name in names], timing.vctrl_min_v, timing.vctrl_max_v)
    except SpiceError as error:
        print(f"elements: {error}", file=sys.stderr)
        return 1

    out = args.out.resolve()
    found, errors = run_all(todo, out, netlists)
    for error in errors:
        print(f"elements: {error}", file=sys.stderr)
    if errors:
        return 1

    results = Results.collect(found)
    try:
        print("\n".join(table_lines(results, timing)))
        if args.report:
            command = shlex.join(["python3", "-m", "splitdelay.bench.elements", *argv])
            made_by_make = argv == ["--report", "reports/first_elements.md"]
            text = report(results, timing, command, netlists, out, made_by_make,
                          ROOT / "build" / "xschem")
            args.report.parent.mkdir(parents=True, exist_ok=True)
            args.report.write_text(text)
            print(args.report)
    except SpiceError as error:
        print(f"elements: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
