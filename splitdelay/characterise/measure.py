# ==============================================================================
# measure.py
# ngspice decks and figures of the characterisation
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from splitdelay.spice import SpiceError, simulate
from splitdelay.characterise.cells import complement_of

# ------------------------------------------------------------------------------
# Grid and thresholds
# ------------------------------------------------------------------------------

SLEWS_NS   = (0.02, 0.06, 0.15, 0.35)      # input transition, 20% to 80%
LOADS_PF   = (0.002, 0.006, 0.015, 0.035)  # output load
SLEW_LOW   = 0.2
SLEW_HIGH  = 0.8
DELAY_AT   = 0.5

# A straight ramp from rail to rail whose 20% to 80% time is the slew
RAMP_SHARE = SLEW_HIGH - SLEW_LOW

START_NS   = 0.3
WINDOW_NS  = 3.0
ENERGY_NS  = 1.5     # after the edge, within which an arc's energy is drawn
GAP_NS     = 0.1     # between the end of one ramp and the start of the next

# A latch is left closed this long before its data moves, and the data this
# long before the latch opens: the sampling latch still regenerates and drives
# Q for about 1 ns after it closes at ss, and an earlier opening is faster
LATCH_GAP_NS = 1.2
SETTLE_NS  = 0.5
STEP_PS    = 1.0

# Constraints: one point at a typical edge, bisected to this resolution
CONSTRAINT_SLEW_NS = 0.06
RESOLUTION_NS      = 0.001
SETUP_BRACKET_NS   = (-0.4, 0.6)     # data edge before the closing edge
HOLD_BRACKET_NS    = (-0.6, 0.4)     # data edge after the closing edge
READ_AFTER_NS      = 2.0
# ngspice can abort on its last time point while Q is still resolving; a stop
# off the round times avoids it
STOP_AFTER_NS      = 0.05037
HIGH_SHARE, LOW_SHARE = 0.6, 0.4


class CharError(Exception):
    """A refused input or a failed run, with the run's folder when there is one."""

    def __init__(self, message, folder=None):
        super().__init__(message)
        self.folder = None if folder is None else Path(folder)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def ramp_ns(slew_ns):
    return slew_ns / RAMP_SHARE


def node(pin):
    return pin.lower()


def pwl(name, pin, points):
    """A PWL source from (time ns, volts) corners."""
    body = " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)
    return f"V{name} {node(pin)} 0 pwl({body})"


def edges(start_level, times, slew_ns, supply):
    """Corners of a signal that starts at start_level (0 or 1) and toggles,
    its edges centred on the given times."""
    ramp = ramp_ns(slew_ns)
    level = start_level * supply
    points = [(0.0, level)]
    for time in times:
        points += [(time - ramp / 2, level), (time + ramp / 2, supply - level)]
        level = supply - level
    return points


def header(title, corner, cell):
    return [
        f"* {title}",
        f".lib cornerMOShv.lib {corner.section}",
        f".temp {corner.temp:g}",
        ".include cell.spice",
        "",
        f"VDD vdd 0 {corner.vdd:g}",
        "VSS vss 0 0",
    ]


def instance(cell):
    nodes = []
    for port in cell.ports:
        nodes.append({"VDD": "vdd", "VSS": "vss"}.get(port, node(port)))
    return f"XDUT {' '.join(nodes)} {cell.name}"


def biases(cell, corner):
    return [f"VB{pin} {node(pin)} 0 {corner.vctrl:g}" for pin in cell.bias]


def tail(stop_ns):
    return [f".tran {STEP_PS:g}p {stop_ns:.6g}n 0 {STEP_PS:g}p",
            ".control", "set num_threads=1", "run", ".endc", ".end", ""]


def cross(name, signal, level, edge, after_ns):
    return f".meas tran {name} when v({signal})={level:.6g} {edge}=1 td={after_ns:.6g}n"


def charge(name, source, start_ns, stop_ns):
    return f".meas tran {name} integ i({source}) from={start_ns:.6g}n to={stop_ns:.6g}n"


# ------------------------------------------------------------------------------
# Table points
# ------------------------------------------------------------------------------

def transition_measures(prefix, pin, edge, after_ns, supply):
    """Time at 50% and the 20% to 80% transition of pin's first edge after a time."""
    low, high = SLEW_LOW * supply, SLEW_HIGH * supply
    first, second = (low, high) if edge == "rise" else (high, low)
    return [
        cross(f"{prefix}_mid", node(pin), DELAY_AT * supply, edge, after_ns),
        cross(f"{prefix}_a", node(pin), first, edge, after_ns),
        cross(f"{prefix}_b", node(pin), second, edge, after_ns),
    ]


def arc_deck(cell, arc, corner, slew_ns, load_pf):
    """Two edges of the arc's related pin, each making the output switch, with
    the load on the output and the energy drawn from VDD in each window."""
    supply = corner.vdd
    lines = header(f"{cell.name} {arc.related} to {arc.pin}, {corner.name}, "
                   f"slew {slew_ns:g} ns, load {load_pf:g} pF", corner, cell)
    lines += biases(cell, corner)
    first, second = START_NS + SETTLE_NS, START_NS + SETTLE_NS + WINDOW_NS
    latch = cell.latch

    if arc.kind == "combinational":
        held = dict(arc.held)
        lines += [f"VH{pin} {node(pin)} 0 {level * supply:g}" for pin, level in held.items()]
        lines.append(pwl("IN", arc.related, edges(0, [first, second], slew_ns, supply)))
        partner = complement_of(cell, arc.related)
        if partner:
            lines.append(pwl("INN", partner, edges(1, [first, second], slew_ns, supply)))
        trigger_edges = ("rise", "fall")
    else:
        # Close, move D while closed, open: the opening edge makes Q follow
        # Each edge is a gap clear of the one before, so that no ramps overlap
        # and each energy window holds only its opening edge
        clock, opens = latch.clock, latch.open_level
        ramp, data_ramp = ramp_ns(slew_ns), ramp_ns(CONSTRAINT_SLEW_NS)
        close_1 = START_NS + ramp / 2
        data_1 = close_1 + ramp / 2 + LATCH_GAP_NS + data_ramp / 2
        first = data_1 + data_ramp / 2 + LATCH_GAP_NS + ramp / 2
        close_2 = first + ENERGY_NS + GAP_NS + ramp / 2
        data_2 = close_2 + ramp / 2 + LATCH_GAP_NS + data_ramp / 2
        second = data_2 + data_ramp / 2 + LATCH_GAP_NS + ramp / 2
        lines.append(pwl("CK", clock, edges(opens, [close_1, first, close_2, second],
                                            slew_ns, supply)))
        lines.append(pwl("D", latch.data_in, edges(0, [data_1, data_2],
                                                   CONSTRAINT_SLEW_NS, supply)))
        partner = complement_of(cell, latch.data_in)
        if partner:
            lines.append(pwl("DN", partner, edges(1, [data_1, data_2],
                                                  CONSTRAINT_SLEW_NS, supply)))
        trigger_edges = (latch.opens, latch.opens)

    stop = second + WINDOW_NS
    lines += [instance(cell), f"CL {node(arc.pin)} 0 {load_pf:g}p", ""]
    for index, (start, out_edge) in enumerate(((first, "rise"), (second, "fall"))):
        after = start - 0.25
        lines.append(cross(f"in{index}", node(arc.related), DELAY_AT * supply,
                           trigger_edges[index], after))
        lines += transition_measures(f"out{index}", arc.pin, out_edge, after, supply)
        begin = start - ramp_ns(slew_ns) / 2 - 0.05
        lines.append(charge(f"q{index}", "VDD", begin, start + ENERGY_NS))
    lines += tail(stop)
    return "\n".join(lines)


@dataclass(frozen=True)
class ArcPoint:
    delay_rise: float      # ns
    delay_fall: float
    slew_rise:  float
    slew_fall:  float
    energy_rise: float     # pJ drawn from VDD in each window, before corrections
    energy_fall: float


def arc_point(values, supply):
    """Figures of one arc run from its measures (seconds and coulombs)."""
    for key in ("in0", "out0_mid", "out0_a", "out0_b", "in1", "out1_mid", "out1_a",
                "out1_b", "q0", "q1"):
        if key not in values:
            raise CharError(f"no measure {key}")
    delay_rise = (values["out0_mid"] - values["in0"]) * 1e9
    delay_fall = (values["out1_mid"] - values["in1"]) * 1e9
    slew_rise = (values["out0_b"] - values["out0_a"]) * 1e9
    slew_fall = (values["out1_b"] - values["out1_a"]) * 1e9
    for name, value in (("rise delay", delay_rise), ("fall delay", delay_fall),
                        ("rise transition", slew_rise), ("fall transition", slew_fall)):
        if value <= 0:
            raise CharError(f"{name} {value:.4g} ns is not positive")
    # The VDD source's current is negative while it delivers charge
    return ArcPoint(delay_rise, delay_fall, slew_rise, slew_fall,
                    -values["q0"] * supply * 1e12, -values["q1"] * supply * 1e12)


ARC_MEASURES = ["in0", "out0_mid", "out0_a", "out0_b", "q0",
                "in1", "out1_mid", "out1_a", "out1_b", "q1"]


def run_arc(folder, cell, arc, corner, slew_ns, load_pf, netlist):
    deck = arc_deck(cell, arc, corner, slew_ns, load_pf)
    try:
        values = simulate(folder, deck, {"cell.spice": netlist}, ARC_MEASURES)
    except SpiceError as error:
        raise CharError(str(error), folder) from None
    try:
        return arc_point(values, corner.vdd)
    except CharError as error:
        raise CharError(f"{folder}: {error}", folder) from None


# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

CAP_SLEW_NS = 0.1


def capacitance_deck(cell, pin, corner):
    """The pin ramps up and down with the other inputs held at a legal level;
    a latch is held open so that its data pins see the input pair."""
    supply = corner.vdd
    lines = header(f"{cell.name} {pin} capacitance, {corner.name}", corner, cell)
    lines += [line for line in biases(cell, corner) if not line.startswith(f"VB{pin} ")]
    held = held_levels(cell, pin)
    start = 0
    lines += [f"VH{other} {node(other)} 0 {level * supply:g}" for other, level in held.items()]
    first, second = START_NS + SETTLE_NS, START_NS + SETTLE_NS + WINDOW_NS
    low, swing = cap_swing(cell, pin, corner)
    points = [(t, low + v / supply * swing)
              for t, v in edges(start, [first, second], CAP_SLEW_NS, supply)]
    lines.append(pwl("P", pin, points))
    lines += [instance(cell), ""]
    lines.append(charge("q0", "VP", first - 0.2, first - 0.2 + WINDOW_NS))
    lines.append(charge("q1", "VP", second - 0.2, second - 0.2 + WINDOW_NS))
    lines += tail(second + WINDOW_NS)
    return "\n".join(lines)


def held_levels(cell, pin):
    """The other inputs' levels while pin ramps up from low: the first legal
    state with pin low, and with a latch open unless pin is its clock."""
    latch = cell.latch
    for state in cell.states:
        levels = dict(state)
        if levels.get(pin, 0):
            continue
        if latch and pin != latch.clock and levels[latch.clock] != latch.open_level:
            continue
        return {other: level for other, level in state if other != pin}
    raise CharError(f"{cell.name}: no legal state holds {pin} low")


BIAS_SWING = 0.4     # a bias pin moves this much about its corner level


def cap_swing(cell, pin, corner):
    """Low level and swing of the pin's ramp: rail to rail, or about the
    corner's level for a bias pin."""
    if pin in cell.bias:
        return corner.vctrl - BIAS_SWING / 2, BIAS_SWING
    return 0.0, corner.vdd


def run_capacitance(folder, cell, pin, corner, netlist):
    """(rise, fall) capacitance in pF, from the charge that the pin's source gives."""
    deck = capacitance_deck(cell, pin, corner)
    try:
        values = simulate(folder, deck, {"cell.spice": netlist}, ["q0", "q1"])
    except SpiceError as error:
        raise CharError(str(error), folder) from None
    return capacitances(values, cap_swing(cell, pin, corner)[1])


def capacitances(values, swing):
    """The source's current is negative while it charges the pin."""
    rise, fall = -values["q0"] / swing * 1e12, values["q1"] / swing * 1e12
    for name, value in (("rise", rise), ("fall", fall)):
        if value <= 0:
            raise CharError(f"{name} capacitance {value:.4g} pF is not positive")
    return rise, fall


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def leakage_deck(cell, corner, state):
    """The operating point with the inputs at one legal state."""
    supply = corner.vdd
    label = " ".join(f"{pin}={level}" for pin, level in state) or "no inputs"
    lines = header(f"{cell.name} leakage, {corner.name}, {label}", corner, cell)
    lines += biases(cell, corner)
    lines += [f"VL{pin} {node(pin)} 0 {level * supply:g}" for pin, level in state]
    lines += [instance(cell), "",
              ".control", "set num_threads=1", "op", "print i(VDD)", ".endc", ".end", ""]
    return "\n".join(lines)


def run_leakage(folder, cell, corner, netlist, states):
    """Leakage power in nW of each state."""
    found = []
    for index, state in enumerate(states):
        deck = leakage_deck(cell, corner, state)
        where = Path(folder) / f"state{index}"
        try:
            values = simulate(where, deck, {"cell.spice": netlist}, ["i(VDD)"])
        except SpiceError as error:
            raise CharError(str(error), where) from None
        found.append(abs(values["i(VDD)"]) * corner.vdd * 1e9)
    return found


# ------------------------------------------------------------------------------
# Setup and hold
# ------------------------------------------------------------------------------

def constraint_deck(cell, corner, kind, data_edge, offset_ns):
    """Open latch, data at its old level, closing edge at a fixed time, the
    data edge offset_ns before it (setup) or after it (hold); Q is read once
    the latch has been closed for a while."""
    latch, supply = cell.latch, corner.vdd
    close = START_NS + SETTLE_NS + 1.0
    data_time = close - offset_ns if kind == "setup" else close + offset_ns
    start = 0 if data_edge == "rise" else 1
    lines = header(f"{cell.name} {kind} {data_edge}, {corner.name}, offset {offset_ns:g} ns",
                   corner, cell)
    lines += biases(cell, corner)
    lines.append(pwl("CK", latch.clock, edges(latch.open_level, [close],
                                              CONSTRAINT_SLEW_NS, supply)))
    lines.append(pwl("D", latch.data_in, edges(start, [data_time], CONSTRAINT_SLEW_NS, supply)))
    partner = complement_of(cell, latch.data_in)
    if partner:
        lines.append(pwl("DN", partner, edges(1 - start, [data_time],
                                              CONSTRAINT_SLEW_NS, supply)))
    read = close + READ_AFTER_NS
    watch = min(close, data_time) - 0.1
    lines += [instance(cell), "",
              f".meas tran qread find v(q) at={read:.6g}n",
              f".meas tran qmax max v(q) from={watch:.6g}n to={read:.6g}n",
              f".meas tran qmin min v(q) from={watch:.6g}n to={read:.6g}n",
              cross("tck", node(latch.clock), DELAY_AT * supply, latch.closes, close - 0.3),
              cross("tdata", node(latch.data_in), DELAY_AT * supply, data_edge, 0)]
    lines += tail(read + STOP_AFTER_NS)
    return "\n".join(lines)


def captured(values, supply, where):
    """True when Q reads high, False when low; in between is refused."""
    level = values["qread"]
    if level > HIGH_SHARE * supply:
        return True
    if level < LOW_SHARE * supply:
        return False
    raise CharError(f"{where}: Q is {level:.3g} V, neither high nor low", where)


def held_still(values, supply, high):
    """A held Q must not move through half its swing on the way, even if it
    comes back."""
    if high:
        return values["qmin"] > DELAY_AT * supply
    return values["qmax"] < DELAY_AT * supply


def bisect_constraint(run, kind, data_edge, bracket=None, resolution=RESOLUTION_NS):
    """The least offset at which the latch still works.

    run(offset) gives (works, measured_offset). Setup works when the new data
    is taken, hold when the old data is kept; a larger offset always helps."""
    low, high = bracket or (SETUP_BRACKET_NS if kind == "setup" else HOLD_BRACKET_NS)
    works_low, _ = run(low)
    works_high, at_high = run(high)
    if works_low:
        raise CharError(f"{kind} {data_edge}: the latch works at {low:g} ns already, "
                        f"so the bracket holds no failure")
    if not works_high:
        raise CharError(f"{kind} {data_edge}: the latch fails at {high:g} ns, "
                        f"so the bracket holds no working point")
    count = 0
    while high - low > resolution:
        middle = (low + high) / 2
        works, at_middle = run(middle)
        if works:
            high, at_high = middle, at_middle
        else:
            low = middle
        count += 1
        if count > 40:
            raise CharError(f"{kind} {data_edge}: bisection did not close")
    return high, at_high, count + 2


def run_constraint(folder, cell, corner, kind, data_edge, netlist):
    """The bisected boundary offset in ns, from the pins' 50% crossings."""
    counter = {"n": 0}

    def run(offset):
        counter["n"] += 1
        where = Path(folder) / f"{counter['n']:02d}"
        deck = constraint_deck(cell, corner, kind, data_edge, offset)
        try:
            values = simulate(where, deck, {"cell.spice": netlist},
                              ["qread", "qmax", "qmin", "tck", "tdata"])
        except SpiceError as error:
            raise CharError(str(error), where) from None
        high = captured(values, corner.vdd, where)
        new = (data_edge == "rise")
        if kind == "setup":
            works = high == new
        else:
            works = high != new and held_still(values, corner.vdd, high)
        measured = values["tck"] - values["tdata"] if kind == "setup" else \
            values["tdata"] - values["tck"]
        return works, measured * 1e9

    boundary, measured, runs = bisect_constraint(run, kind, data_edge)
    return measured, runs
