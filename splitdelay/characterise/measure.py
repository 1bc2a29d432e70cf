# ==============================================================================
# measure.py
# ngspice decks and figures of the characterisation
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from splitdelay.spice import SpiceError, parse_measures, simulate
from splitdelay.characterise import waveform
from splitdelay.characterise.cells import complement_of, drive_of

# ------------------------------------------------------------------------------
# Grid and thresholds
# ------------------------------------------------------------------------------

SLEWS_NS   = (0.02, 0.06, 0.15, 0.35)      # input transition, 20% to 80%
LOADS_PF   = (0.002, 0.006, 0.015, 0.035)  # output load
SLEW_LOW   = waveform.SLEW_LOW
SLEW_HIGH  = waveform.SLEW_HIGH
DELAY_AT   = waveform.MIDDLE

# An output has settled within this share of the swing from its rail
SETTLED_SHARE = 0.01

# Simulator: a 5 ps maximum step moved no delay or transition of the
# convergence test by more than 0.2 ps against 1 ps, and KLU gave the same
# figures faster
STEP_PS    = 5.0
KLU        = True

START_NS   = 0.1     # quiet time before the first edge begins
BEGIN_NS   = 0.05    # an energy window opens this long before its edge begins

# A latch is left closed this long before its data moves, and the data this
# long before the latch opens: the sampling latch still regenerates for about
# 1 ns after it closes at ss, and an earlier opening is faster
LATCH_GAP_NS = 1.2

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

# Pulse width: the open pulse after which Q has taken new data no more than
# this share later than after a long pulse
PUSH_OUT_SHARE = 0.01
LONG_PULSE_NS  = 2.5
PULSE_LIMIT_NS = 2.0


class CharError(Exception):
    """A refused input or a failed run, with the run's folder when there is one."""

    def __init__(self, message, folder=None):
        super().__init__(message)
        self.folder = None if folder is None else Path(folder)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def node(pin):
    return pin.lower()


def pwl(name, pin, points):
    """A PWL source from (time ns, volts) corners."""
    body = " ".join(f"{t:.9g}n {v:.6g}" for t, v in points)
    return f"V{name} {node(pin)} 0 pwl({body})"


def edges(start_level, times, slew_ns, supply, shape=waveform.RAMP, low=0.0):
    """Corners of a signal that starts at start_level (0 or 1) and toggles,
    with the 50% point of each edge at the given times."""
    try:
        return waveform.edges(shape, start_level, times, slew_ns, low, low + supply)
    except waveform.WaveformError as error:
        raise CharError(str(error)) from None


def lead(slew_ns, shape):
    """From the start of an edge to its 50% point."""
    return waveform.lead(shape, slew_ns)


def header(title, corner):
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


def tail(stop_ns, measures=(), step_ps=STEP_PS, klu=KLU):
    """The transient, then the measures in the control block."""
    lines = [".options klu"] if klu else []
    lines += [f".tran {step_ps:g}p {stop_ns:.6g}n 0 {step_ps:g}p",
              ".control", "set num_threads=1", "run"]
    lines += list(measures)
    lines += [".endc", ".end", ""]
    return lines


def cross(name, signal, level, edge, after_ns):
    return f"meas tran {name} when v({signal})={level:.6g} {edge}=1 td={after_ns:.9g}n"


def charge(name, source, start_ns, stop):
    """Charge through a source from a time in ns to a time or a vector."""
    end = f"$&{stop}" if isinstance(stop, str) else f"{stop:.9g}n"
    return f"meas tran {name} integ i({source}) from={start_ns:.9g}n to={end}"


def latest(name, names):
    """A vector that holds the largest of some measures."""
    lines = [f"let {name} = {names[0]}"]
    for other in names[1:]:
        lines += [f"if {other} > {name}", f"let {name} = {other}", "end"]
    return lines + [f"print {name}"]


def settle(name, pin, edge, after_ns, supply):
    level = (1 - SETTLED_SHARE) * supply if edge == "rise" else SETTLED_SHARE * supply
    return cross(name, node(pin), level, edge, after_ns)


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


def flip(edge):
    return "fall" if edge == "rise" else "rise"


def event_edges(cell, arcs, event):
    """(related edge, output edge) of each arc at an event of a deck. Event 0
    raises the deck's leading input, or opens a latch onto new data 1; event
    1 does the opposite."""
    found = []
    drive = drive_of(cell, arcs[0].related)
    for arc in arcs:
        if arc.kind == "combinational":
            edge = ("rise", "fall")[event]
            related = edge if arc.related == drive else flip(edge)
            output = related if arc.sense == "positive_unate" else flip(related)
        else:
            related, output = cell.latch.opens, ("rise", "fall")[event]
        found.append((related, output))
    return found


def output_edges(cell, arcs, event):
    """{output: edge} at an event; arcs that disagree on an output are refused."""
    found = {}
    for arc, (_, output) in zip(arcs, event_edges(cell, arcs, event)):
        if found.setdefault(arc.pin, output) != output:
            raise CharError(f"{cell.name}: arcs to {arc.pin} disagree on its edge")
    return found


@dataclass(frozen=True)
class Timeline:
    events:  tuple       # 50% times of the measured input edges, ns
    begins:  tuple       # energy windows open
    ends:    tuple       # latest time by which each event must have settled
    stop:    float
    sources: tuple       # PWL lines


def combinational_timeline(cell, arcs, corner, slew_ns, shape, stretch=1.0):
    supply = corner.vdd
    ahead = lead(slew_ns, shape)
    window = cell.window_ns * stretch
    first = START_NS + ahead
    second = first + window
    events = (first, second)
    held = dict(arcs[0].held)
    lines = [f"VH{pin} {node(pin)} 0 {level * supply:g}" for pin, level in held.items()]
    drive = drive_of(cell, arcs[0].related)
    lines.append(pwl("IN", drive, edges(0, events, slew_ns, supply, shape)))
    partner = complement_of(cell, drive)
    if partner:
        lines.append(pwl("INN", partner, edges(1, events, slew_ns, supply, shape)))
    begins = tuple(event - ahead - BEGIN_NS for event in events)
    ends = (second - ahead - BEGIN_NS, second + window)
    return Timeline(events, begins, ends, ends[-1], tuple(lines))


def latch_timeline(cell, corner, slew_ns, shape, stretch=1.0):
    """Close, move the data while closed, open: the opening edge makes Q
    follow. Each edge is clear of the one before, so that no ramps overlap
    and each energy window holds only its opening edge."""
    latch, supply = cell.latch, corner.vdd
    ahead, data_ahead = lead(slew_ns, shape), lead(CONSTRAINT_SLEW_NS, shape)
    span, data_span = (waveform.duration(shape, slew_ns),
                       waveform.duration(shape, CONSTRAINT_SLEW_NS))
    window = cell.window_ns * stretch
    close_1 = START_NS + ahead
    data_1 = close_1 + span + LATCH_GAP_NS + data_ahead
    first = data_1 + data_span + LATCH_GAP_NS + ahead
    close_2 = first + window + ahead
    data_2 = close_2 + span + LATCH_GAP_NS + data_ahead
    second = data_2 + data_span + LATCH_GAP_NS + ahead
    clock = edges(latch.open_level, [close_1, first, close_2, second], slew_ns, supply, shape)
    lines = [pwl("CK", latch.clock, clock),
             pwl("D", latch.data_in, edges(0, [data_1, data_2], CONSTRAINT_SLEW_NS, supply,
                                           shape))]
    partner = complement_of(cell, latch.data_in)
    if partner:
        lines.append(pwl("DN", partner, edges(1, [data_1, data_2], CONSTRAINT_SLEW_NS, supply,
                                              shape)))
    events = (first, second)
    begins = tuple(event - ahead - BEGIN_NS for event in events)
    ends = (close_2 - ahead, second + window)
    return Timeline(events, begins, ends, ends[-1], tuple(lines))


def timeline(cell, arcs, corner, slew_ns, shape, stretch=1.0):
    """Edges of an arc deck. A stretch spaces them out so that a window
    stretch times as long still ends before the next edge begins."""
    if stretch < 1.0:
        raise CharError(f"a stretch of {stretch:g} would end windows before their outputs settle")
    if arcs[0].kind == "combinational":
        return combinational_timeline(cell, arcs, corner, slew_ns, shape, stretch)
    return latch_timeline(cell, corner, slew_ns, shape, stretch)


def rising_outputs(cell, arcs, event):
    return [pin for pin, edge in output_edges(cell, arcs, event).items() if edge == "rise"]


def arc_names(cell, arcs):
    """Measure names of each arc and event, and of each event's window."""
    names = []
    for index in range(len(arcs)):
        for event in (0, 1):
            names += [f"in{index}_{event}", f"out{index}_{event}_mid",
                      f"out{index}_{event}_a", f"out{index}_{event}_b"]
    names += ["q0", "q1", "end0", "end1"]
    for event in (0, 1):
        names += [f"level_{node(pin)}_{event}" for pin in rising_outputs(cell, arcs, event)]
    return names


def arc_deck(cell, arcs, corner, slew_ns, load_pf, shape=waveform.RAMP, step_ps=STEP_PS,
             klu=KLU, stretch=1.0):
    """Two edges of the arcs' inputs, each making every output switch, with
    the load on each output and the energy drawn from VDD until every output
    has settled (or stretch times as long)."""
    supply = corner.vdd
    names = ", ".join(f"{arc.related} to {arc.pin}" for arc in arcs)
    lines = header(f"{cell.name} {names}, {corner.name}, slew {slew_ns:g} ns, "
                   f"load {load_pf:g} pF", corner)
    lines += biases(cell, corner)
    plan = timeline(cell, arcs, corner, slew_ns, shape, stretch)
    lines += list(plan.sources)
    lines.append(instance(cell))
    lines += [f"CL{node(pin)} {node(pin)} 0 {load_pf:g}p" for pin in cell.outputs]
    lines.append("")

    measures = []
    for event, start in enumerate(plan.events):
        after = start - lead(slew_ns, shape) - 0.05
        for index, (arc, (related, output)) in enumerate(
                zip(arcs, event_edges(cell, arcs, event))):
            measures.append(cross(f"in{index}_{event}", node(arc.related), DELAY_AT * supply,
                                  related, after))
            measures += transition_measures(f"out{index}_{event}", arc.pin, output, after, supply)
        settled = []
        for pin, output in output_edges(cell, arcs, event).items():
            settled.append(f"settle_{node(pin)}_{event}")
            measures.append(settle(settled[-1], pin, output, after, supply))
        measures += latest(f"end{event}", settled)
        begin, close = plan.begins[event], f"end{event}"
        if stretch != 1.0:
            close = f"end{event}s"
            measures.append(f"let {close} = {begin:.9g}e-9 + "
                            f"{stretch:g} * (end{event} - {begin:.9g}e-9)")
        measures.append(charge(f"q{event}", "VDD", begin, close))
        # How far each rising output has charged its load when the window closes
        for pin in rising_outputs(cell, arcs, event):
            measures.append(f"meas tran level_{node(pin)}_{event} find v({node(pin)}) "
                            f"at=$&{close}")
    lines += tail(plan.stop, measures, step_ps, klu)
    return "\n".join(lines)


@dataclass(frozen=True)
class ArcPoint:
    delay_rise:  float      # ns
    delay_fall:  float
    slew_rise:   float
    slew_fall:   float
    energy_rise: float      # pJ from VDD, less the loads it charged
    energy_fall: float
    window_rise: float      # ns over which the energy was drawn
    window_fall: float


def arc_points(cell, arcs, values, supply, load_pf, plan, stretch=1.0):
    """Figures of each arc of one deck from its measures (seconds and coulombs)."""
    for key in arc_names(cell, arcs):
        if key not in values:
            raise CharError(f"no measure {key}")
    energy, window = [], []
    for event in (0, 1):
        settled = values[f"end{event}"] * 1e9
        end = plan.begins[event] + stretch * (settled - plan.begins[event])
        if end > plan.ends[event]:
            raise CharError(f"the energy window ends {end:.4g} ns into the run, after "
                            f"{plan.ends[event]:.4g} ns, when the next edge begins")
        # The VDD source's current is negative while it delivers charge. Each
        # rising output has drawn C·v·VDD for its load so far.
        charged = sum(values[f"level_{node(pin)}_{event}"]
                      for pin in rising_outputs(cell, arcs, event))
        energy.append(-values[f"q{event}"] * supply * 1e12 - load_pf * charged * supply)
        window.append(end - plan.begins[event])

    found = {}
    for index, arc in enumerate(arcs):
        figures = {}
        for event in (0, 1):
            output = event_edges(cell, arcs, event)[index][1]
            start = values[f"in{index}_{event}"]
            delay = (values[f"out{index}_{event}_mid"] - start) * 1e9
            slew = (values[f"out{index}_{event}_b"] - values[f"out{index}_{event}_a"]) * 1e9
            figures[output] = (delay, slew, energy[event], window[event])
        if set(figures) != {"rise", "fall"}:
            raise CharError(f"{cell.name} {arc.related} to {arc.pin}: the deck does not "
                            "move the output both ways")
        for edge in ("rise", "fall"):
            for name, value in ((f"{edge} delay", figures[edge][0]),
                                (f"{edge} transition", figures[edge][1])):
                if value <= 0:
                    raise CharError(f"{arc.related} to {arc.pin}: {name} {value:.4g} ns "
                                    "is not positive")
        found[arc] = ArcPoint(figures["rise"][0], figures["fall"][0],
                              figures["rise"][1], figures["fall"][1],
                              figures["rise"][2], figures["fall"][2],
                              figures["rise"][3], figures["fall"][3])
    return found


def run_arcs(folder, cell, arcs, corner, slew_ns, load_pf, netlist, shape=waveform.RAMP,
             step_ps=STEP_PS, klu=KLU, stretch=1.0):
    """{arc: ArcPoint} of one deck."""
    deck = arc_deck(cell, arcs, corner, slew_ns, load_pf, shape, step_ps, klu, stretch)
    try:
        values = simulate(folder, deck, {"cell.spice": netlist}, arc_names(cell, arcs))
    except SpiceError as error:
        raise CharError(str(error), folder) from None
    plan = timeline(cell, arcs, corner, slew_ns, shape, stretch)
    try:
        return arc_points(cell, arcs, values, corner.vdd, load_pf, plan, stretch)
    except CharError as error:
        raise CharError(f"{folder}: {error}", folder) from None


# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

CAP_SLEW_NS = 0.1


def capacitance_deck(cell, pin, corner, shape=waveform.RAMP, step_ps=STEP_PS, klu=KLU):
    """The pin ramps up and down with its partner moving the other way and the
    other inputs held at a legal level; a latch is held open so that its data
    pins see the input pair."""
    supply = corner.vdd
    lines = header(f"{cell.name} {pin} capacitance, {corner.name}", corner)
    lines += [line for line in biases(cell, corner) if not line.startswith(f"VB{pin} ")]
    held = held_levels(cell, pin)
    partner = complement_of(cell, pin)
    lines += [f"VH{other} {node(other)} 0 {level * supply:g}" for other, level in held.items()
              if other != partner]
    ahead = lead(CAP_SLEW_NS, shape)
    first = START_NS + ahead
    second = first + cell.window_ns
    low, swing = cap_swing(cell, pin, corner)
    lines.append(pwl("P", pin, edges(0, [first, second], CAP_SLEW_NS, swing, shape, low)))
    if partner:
        lines.append(pwl("PN", partner, edges(1, [first, second], CAP_SLEW_NS, supply, shape)))
    lines += [instance(cell), ""]
    measures = [charge("q0", "VP", first - ahead - BEGIN_NS, second - ahead - BEGIN_NS),
                charge("q1", "VP", second - ahead - BEGIN_NS, second + cell.window_ns)]
    lines += tail(second + cell.window_ns, measures, step_ps, klu)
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


def run_capacitance(folder, cell, pin, corner, netlist, shape=waveform.RAMP):
    """(rise, fall) capacitance in pF, from the charge that the pin's source gives."""
    deck = capacitance_deck(cell, pin, corner, shape)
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
    lines = header(f"{cell.name} leakage, {corner.name}, {label}", corner)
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

def constraint_deck(cell, corner, kind, data_edge, offset_ns, shape=waveform.RAMP,
                    step_ps=STEP_PS, klu=KLU, load_pf=0.0):
    """Open latch, data at its old level, closing edge at a fixed time, the
    data edge offset_ns before it (setup) or after it (hold), and load_pf on
    Q; Q is read once the latch has been closed for a while."""
    latch, supply = cell.latch, corner.vdd
    close = START_NS + 1.0
    data_time = close - offset_ns if kind == "setup" else close + offset_ns
    start = 0 if data_edge == "rise" else 1
    lines = header(f"{cell.name} {kind} {data_edge}, {corner.name}, offset {offset_ns:g} ns",
                   corner)
    lines += biases(cell, corner)
    lines.append(pwl("CK", latch.clock, edges(latch.open_level, [close],
                                              CONSTRAINT_SLEW_NS, supply, shape)))
    lines.append(pwl("D", latch.data_in, edges(start, [data_time], CONSTRAINT_SLEW_NS, supply,
                                               shape)))
    partner = complement_of(cell, latch.data_in)
    if partner:
        lines.append(pwl("DN", partner, edges(1 - start, [data_time],
                                              CONSTRAINT_SLEW_NS, supply, shape)))
    read = close + READ_AFTER_NS
    watch = min(close, data_time) - 0.1
    lines += [instance(cell)] + output_load(load_pf) + [""]
    measures = [f"meas tran qread find v(q) at={read:.6g}n",
                f"meas tran qmax max v(q) from={watch:.6g}n to={read:.6g}n",
                f"meas tran qmin min v(q) from={watch:.6g}n to={read:.6g}n",
                cross("tck", node(latch.clock), DELAY_AT * supply, latch.closes, close - 0.3),
                cross("tdata", node(latch.data_in), DELAY_AT * supply, data_edge, 0)]
    lines += tail(read + STOP_AFTER_NS, measures, step_ps, klu)
    return "\n".join(lines)


def output_load(load_pf):
    """A capacitor on Q, none when load_pf is zero."""
    if load_pf < 0:
        raise CharError(f"a load of {load_pf:g} pF on Q is negative")
    return [f"CLq q 0 {load_pf:g}p"] if load_pf else []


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


def try_constraint(folder, cell, corner, kind, data_edge, offset_ns, netlist,
                   shape=waveform.RAMP, step_ps=STEP_PS, klu=KLU, load_pf=0.0):
    """(works, offset in ns from the pins' 50% crossings) of one run: setup
    works when the new data is taken, hold when the old data is kept."""
    deck = constraint_deck(cell, corner, kind, data_edge, offset_ns, shape, step_ps, klu,
                           load_pf)
    try:
        values = simulate(folder, deck, {"cell.spice": netlist},
                          ["qread", "qmax", "qmin", "tck", "tdata"])
    except SpiceError as error:
        raise CharError(str(error), folder) from None
    high = captured(values, corner.vdd, folder)
    new = (data_edge == "rise")
    if kind == "setup":
        works = high == new
    else:
        works = high != new and held_still(values, corner.vdd, high)
    measured = values["tck"] - values["tdata"] if kind == "setup" else \
        values["tdata"] - values["tck"]
    return works, measured * 1e9


def run_constraint(folder, cell, corner, kind, data_edge, netlist, shape=waveform.RAMP,
                   step_ps=STEP_PS, klu=KLU):
    """The bisected boundary offset in ns, from the pins' 50% crossings."""
    counter = {"n": 0}

    def run(offset):
        counter["n"] += 1
        where = Path(folder) / f"{counter['n']:02d}"
        return try_constraint(where, cell, corner, kind, data_edge, offset, netlist, shape,
                              step_ps, klu)

    boundary, measured, runs = bisect_constraint(run, kind, data_edge)
    return measured, runs


# ------------------------------------------------------------------------------
# Minimum pulse width
# ------------------------------------------------------------------------------

def pulse_deck(cell, corner, data_edge, width_ns, shape=waveform.RAMP, step_ps=STEP_PS,
               klu=KLU, load_pf=0.0):
    """The latch closes, its data moves, and it opens for one pulse of
    width_ns between the clock's 50% points, with load_pf on Q; Q is read
    once it has closed again for a while."""
    latch, supply = cell.latch, corner.vdd
    ahead = lead(CONSTRAINT_SLEW_NS, shape)
    span = waveform.duration(shape, CONSTRAINT_SLEW_NS)
    close = START_NS + ahead
    data_time = close + span + LATCH_GAP_NS
    opening = data_time + span + LATCH_GAP_NS
    shut = opening + width_ns
    read = shut + READ_AFTER_NS
    start = 0 if data_edge == "rise" else 1
    lines = header(f"{cell.name} pulse width, {corner.name}, data {data_edge}, "
                   f"width {width_ns:g} ns", corner)
    lines += biases(cell, corner)
    closing = edges(latch.open_level, [close], CONSTRAINT_SLEW_NS, supply, shape)
    try:
        opened = waveform.pulse(shape, 1 - latch.open_level, opening, width_ns,
                                CONSTRAINT_SLEW_NS, 0.0, supply)
    except waveform.WaveformError as error:
        raise CharError(str(error)) from None
    lines.append(pwl("CK", latch.clock, closing + opened[1:]))
    lines.append(pwl("D", latch.data_in, edges(start, [data_time], CONSTRAINT_SLEW_NS, supply,
                                               shape)))
    partner = complement_of(cell, latch.data_in)
    if partner:
        lines.append(pwl("DN", partner, edges(1 - start, [data_time], CONSTRAINT_SLEW_NS,
                                              supply, shape)))
    lines += [instance(cell)] + output_load(load_pf) + [""]
    after = opening - ahead - 0.05
    away = "min" if data_edge == "rise" else "max"
    measures = [f"meas tran qread find v(q) at={read:.6g}n",
                cross("topen", node(latch.clock), DELAY_AT * supply, latch.opens, after),
                cross("tq", "q", DELAY_AT * supply, data_edge, after),
                f"meas tran qback {away} v(q) from=$&tq to={read:.6g}n"]
    lines += tail(read + STOP_AFTER_NS, measures, step_ps, klu)
    return "\n".join(lines)


def pulse_verdict(folder, values_of, supply, data_edge):
    """(works, delay ns) of one pulse run: Q takes the new data, never falls
    back through half its swing, and how long after the opening edge it got
    there; values_of(names) reads measures of the run."""
    high = captured(values_of(["qread"]), supply, folder)
    if high != (data_edge == "rise"):
        return False, None
    values = values_of(["topen", "tq", "qback"])
    back = values["qback"] < DELAY_AT * supply if high else values["qback"] > DELAY_AT * supply
    return not back, (values["tq"] - values["topen"]) * 1e9


def bisect_pulse(run, low, high, resolution=RESOLUTION_NS):
    """The least width at which run(width) gives True, between low (fails)
    and high (works)."""
    if run(low):
        raise CharError(f"the latch works with a {low:g} ns pulse already, "
                        "so the bracket holds no failure")
    if not run(high):
        raise CharError(f"the latch fails with a {high:g} ns pulse, "
                        "so the bracket holds no working width")
    count = 2
    while high - low > resolution:
        middle = (low + high) / 2
        if run(middle):
            high = middle
        else:
            low = middle
        count += 1
        if count > 42:
            raise CharError("pulse width bisection did not close")
    return high, count


def shortest_pulse(shape):
    """A pulse a fifth as wide as its edges' 20% to 80% time, which no latch takes."""
    return CONSTRAINT_SLEW_NS / 5


def try_pulse(folder, cell, corner, data_edge, width_ns, netlist, shape=waveform.RAMP,
              step_ps=STEP_PS, klu=KLU, load_pf=0.0):
    """(works, delay ns) of one open pulse of width_ns, as pulse_verdict gives them."""
    deck = pulse_deck(cell, corner, data_edge, width_ns, shape, step_ps, klu, load_pf)
    try:
        simulate(folder, deck, {"cell.spice": netlist}, [])
        log = (Path(folder) / "ngspice.log").read_text()
        return pulse_verdict(folder, lambda names: parse_measures(log, names, folder),
                             corner.vdd, data_edge)
    except SpiceError as error:
        raise CharError(str(error), folder) from None


def run_pulse(folder, cell, corner, data_edge, netlist, shape=waveform.RAMP, step_ps=STEP_PS,
              klu=KLU):
    """(least open pulse width in ns, runs): Q takes the new data and is no
    more than PUSH_OUT_SHARE later than after a long pulse."""
    counter = {"n": 0}

    def run(width):
        counter["n"] += 1
        where = Path(folder) / f"{counter['n']:02d}"
        return try_pulse(where, cell, corner, data_edge, width, netlist, shape, step_ps, klu)

    works, reference = run(LONG_PULSE_NS)
    if not works:
        raise CharError(f"{folder}: the latch does not take data {data_edge} "
                        f"in a {LONG_PULSE_NS:g} ns pulse", folder)

    def enough(width):
        works, delay = run(width)
        return works and delay <= (1 + PUSH_OUT_SHARE) * reference

    width, _ = bisect_pulse(enough, shortest_pulse(shape), PULSE_LIMIT_NS)
    return width, counter["n"]
