# ==============================================================================
# test_characterise.py
# Tests for the Liberty characterisation of the row cells
# ==============================================================================

import math
import os
import random
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from pytest import approx

from splitdelay import corners
from splitdelay.characterise import __main__ as characterise
from splitdelay.characterise import liberty, measure, verilog, waveform
from splitdelay.characterise.cells import CELLS, complement_of, deck_groups
from splitdelay.characterise.measure import ArcPoint, CharError
from splitdelay.netlist import ports
from splitdelay.spice import simulate

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
MODELS    = ROOT / "verilog"
SPEC      = ROOT / "spec" / "sampler.toml"
OUTPUTS   = CASES / "outputs"

SLEWS     = measure.SLEWS_NS
LOADS     = measure.LOADS_PF

# Elements of the stand-in netlists, for the hand figures
RC_OHM    = 10e3      # rc.spice
UP_OHM    = 20e3      # switch.spice
DOWN_OHM  = 10e3
LEAK_OHM  = 2e6
TAP_OHM   = 1e6       # tap/sds_tap.spice
PIN_A_PF  = 0.010     # pin_cap.spice
PIN_V_PF  = 0.004
PAIR_A_PF = 0.010     # pair_cap.spice
PAIR_N_PF = 0.012
PAIR_X_PF = 0.002

# An ideal switch turns between time points, so the switched stand-ins run at
# a finer step than the cells
SWITCH_STEP_PS = 1.0

STEP_LIMIT     = 40       # bisection steps bisect_constraint allows
SWEEP_STEP_NS  = 0.005
SWEEP_POINTS   = 7


def corner(name):
    return corners.load()[name]


TT = corner("tt")
SS = corner("ss")


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def runs_of(cell, constraints=None):
    """Made-up results of every run of a cell, each figure distinct."""
    found = {("leakage",): [10.0 * (index + 1) for index in range(len(cell.states))]}
    for pin in cell.inputs:
        found[("capacitance", pin)] = (0.0021, 0.0023)
    for arcs in deck_groups(cell):
        for i in range(len(SLEWS)):
            for j in range(len(LOADS)):
                points = {}
                for k, arc in enumerate(arcs):
                    shift = 0.01 * i + 0.001 * j + 0.05 * k
                    points[arc] = ArcPoint(0.1 + shift, 0.2 + shift, 0.3 + shift, 0.4 + shift,
                                           1.0 + shift, 0.5 + shift, 1.5, 1.25)
                found[("arcs", arcs, i, j)] = points
    if cell.latch:
        constraints = constraints or {("setup", "rise"): 0.030, ("setup", "fall"): -0.020,
                                      ("hold", "rise"): 0.010, ("hold", "fall"): -0.050}
        for (kind, edge), boundary in constraints.items():
            found[("constraint", kind, edge)] = (boundary, 12)
        found[("pulse", "rise")] = (0.250, 14)
        found[("pulse", "fall")] = (0.270, 14)
    return found


def result_of(cell, constraints=None):
    return characterise.assemble(cell, TT, runs_of(cell, constraints))


def groups(text, opening):
    """Every Liberty group whose header starts with opening, up to its closing brace."""
    found = []
    start = text.find(opening)
    while start >= 0:
        depth = 0
        for index in range(start, len(text)):
            if text[index] == "{":
                depth += 1
            elif text[index] == "}":
                depth -= 1
                if depth == 0:
                    found.append(text[start:index + 1])
                    break
        else:
            raise AssertionError(f"{opening} is never closed")
        start = text.find(opening, index)
    return found


def group(text, opening):
    found = groups(text, opening)
    assert len(found) == 1, f"{len(found)} groups {opening}"
    return found[0]


def table(text, kind):
    body = group(text, f"{kind} (").split("values", 1)[1]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', body)]


PWL_SOURCE = re.compile(r"^V\S+ (\S+) 0 pwl\((.*)\)$", re.MULTILINE)
HELD       = re.compile(r"^VH(\S+) \S+ 0 (\S+)$", re.MULTILINE)


def sources(deck):
    """{node: [(ns, V)]} of the PWL sources of a deck."""
    found = {}
    for node, body in PWL_SOURCE.findall(deck):
        words = body.split()
        assert len(words) % 2 == 0, f"odd PWL {body}"
        found[node] = [(float(time.removesuffix("n")), float(volts))
                       for time, volts in zip(words[::2], words[1::2])]
    return found


def flat(points):
    return [value for point in points for value in point]


def moves(points):
    """Intervals (ns) over which a PWL source moves."""
    return [(min(first[0], second[0]), max(first[0], second[0]))
            for first, second in zip(points, points[1:]) if first[1] != second[1]]


def window(deck, name):
    """Start in ns and end (a time in ns or a vector) of a charge measure."""
    match = re.search(rf"^meas tran {name} integ i\(\S+\) from=(\S+)n to=(\S+)$", deck,
                      re.MULTILINE)
    assert match, f"no charge measure {name}"
    end = match.group(2)
    return float(match.group(1)), float(end[:-1]) if end.endswith("n") else end


def stimulus_decks(cell, shape=waveform.RAMP):
    """(label, deck) of every deck of a cell that carries a PWL source."""
    for arcs in deck_groups(cell):
        for slew in SLEWS:
            yield (f"{arcs[0].related} to {arcs[0].pin} at {slew:g} ns",
                   measure.arc_deck(cell, arcs, TT, slew, LOADS[0], shape))
    for pin in cell.inputs:
        yield f"{pin} capacitance", measure.capacitance_deck(cell, pin, TT, shape)
    if cell.latch:
        for kind, bracket in (("setup", measure.SETUP_BRACKET_NS),
                              ("hold", measure.HOLD_BRACKET_NS)):
            for edge in ("rise", "fall"):
                for offset in bracket:
                    yield (f"{kind} {edge} at {offset:g} ns",
                           measure.constraint_deck(cell, TT, kind, edge, offset, shape))
        for edge in ("rise", "fall"):
            for width in (measure.shortest_pulse(shape), measure.PULSE_LIMIT_NS):
                yield (f"pulse {edge} of {width:g} ns",
                       measure.pulse_deck(cell, TT, edge, width, shape))


def command(tmp_path, *extra):
    return ["--spec", str(SPEC), "--models", str(MODELS), "--netlists", str(EXTRACTED),
            "--out", str(tmp_path / "runs"), "--lib", str(tmp_path / "lib"),
            "--verilog", str(tmp_path / "verilog"), "-j", "2", *map(str, extra)]


def one_line(text):
    assert text.endswith("\n") and text.count("\n") == 1, f"not one line: {text!r}"
    return text


def random_bytes():
    return random.Random(14).randbytes(512)


def snapshot(folder):
    return {path: path.read_bytes() for path in Path(folder).rglob("*") if path.is_file()}


# ------------------------------------------------------------------------------
# Arc figures
# ------------------------------------------------------------------------------

CLOCK_ARCS = deck_groups(CELLS["sds_clock_delay"])[0]
DATA_ARCS  = deck_groups(CELLS["sds_data_delay"])[0]
DECK_SLEW  = 0.06
DECK_LOAD  = 0.006


def plan_of(name, arcs):
    return measure.timeline(CELLS[name], arcs, TT, DECK_SLEW, waveform.RAMP)


def arc_values():
    """Measures of a clock element deck in seconds and coulombs: the output
    rises at the first edge (0.15 ns) and falls at the second (1.95 ns)."""
    return {"in0_0": 0.15e-9, "out0_0_mid": 0.25e-9, "out0_0_a": 0.20e-9, "out0_0_b": 0.28e-9,
            "in0_1": 1.95e-9, "out0_1_mid": 2.20e-9, "out0_1_a": 2.15e-9, "out0_1_b": 2.21e-9,
            "q0": -2e-13, "q1": -1e-13, "end0": 0.9e-9, "end1": 2.9e-9,
            "level_y_0": 3.2}


def clock_point(values):
    cell = CELLS["sds_clock_delay"]
    return measure.arc_points(cell, CLOCK_ARCS, values, 3.3, DECK_LOAD,
                              plan_of("sds_clock_delay", CLOCK_ARCS))[CLOCK_ARCS[0]]


def test_arc_point_in_ns_and_pj():
    point = clock_point(arc_values())
    assert point.delay_rise == approx(0.10)
    assert point.delay_fall == approx(0.25)
    assert point.slew_rise == approx(0.08)
    assert point.slew_fall == approx(0.06)
    # 0.2 pC and 0.1 pC delivered by VDD at 3.3 V; the output, risen to 3.2 V,
    # took C·3.2 V·3.3 V of the first
    assert point.energy_rise == approx(0.66 - DECK_LOAD * 3.2 * 3.3)
    assert point.energy_fall == approx(0.33)
    # windows open 50 ps before each 100 ps ramp begins
    assert point.window_rise == approx(0.9 - 0.05)
    assert point.window_fall == approx(2.9 - 1.85)


@pytest.mark.parametrize("later, earlier, name", [
    ("out0_0_mid", "in0_0",    "rise delay"),
    ("out0_1_mid", "in0_1",    "fall delay"),
    ("out0_0_b",   "out0_0_a", "rise transition"),
    ("out0_1_b",   "out0_1_a", "fall transition"),
])
@pytest.mark.parametrize("gap, accepted", [(1e-15, True), (0.0, False), (-1e-15, False)])
def test_arc_point_needs_positive_times(later, earlier, name, gap, accepted):
    values = arc_values()
    values[later] = values[earlier] + gap
    if accepted:
        clock_point(values)
    else:
        with pytest.raises(CharError, match=name):
            clock_point(values)


@pytest.mark.parametrize("name", measure.arc_names(CELLS["sds_clock_delay"], CLOCK_ARCS))
def test_arc_point_refuses_a_missing_measure(name):
    values = arc_values()
    del values[name]
    with pytest.raises(CharError, match=f"no measure {name}"):
        clock_point(values)


@pytest.mark.parametrize("event", [0, 1])
@pytest.mark.parametrize("past, accepted", [(-1e-6, True), (1e-6, False)])
def test_an_output_must_settle_before_the_next_edge(event, past, accepted):
    values = arc_values()
    limit = plan_of("sds_clock_delay", CLOCK_ARCS).ends[event]
    values[f"end{event}"] = (limit + past) * 1e-9
    if accepted:
        clock_point(values)
    else:
        with pytest.raises(CharError, match="energy window ends .* when the next edge begins"):
            clock_point(values)


def test_data_element_arcs_start_at_the_driving_pin():
    cell = CELLS["sds_data_delay"]
    assert [(arc.related, arc.pin, arc.sense) for arc in DATA_ARCS] == [
        ("A_N", "Y", "negative_unate"), ("A", "Y_N", "negative_unate")]
    # the first edge raises A and lowers A_N: Y rises, Y_N falls
    assert measure.event_edges(cell, DATA_ARCS, 0) == [("fall", "rise"), ("rise", "fall")]
    assert measure.event_edges(cell, DATA_ARCS, 1) == [("rise", "fall"), ("fall", "rise")]

    # both arcs see the same crossings
    values = arc_values()
    for key in [key for key in values if key.startswith(("in0_", "out0_"))]:
        values[key.replace("0_", "1_", 1)] = values[key]
    values["level_y_n_1"] = 3.2
    points = measure.arc_points(cell, DATA_ARCS, values, 3.3, DECK_LOAD,
                                plan_of("sds_data_delay", DATA_ARCS))
    to_y, to_y_n = points[DATA_ARCS[0]], points[DATA_ARCS[1]]
    assert (to_y.delay_rise, to_y.delay_fall) == approx((0.10, 0.25))
    assert (to_y_n.delay_fall, to_y_n.delay_rise) == approx((0.10, 0.25))
    # one output rises at each edge, and its load's C·V² is taken off either arc
    assert to_y.energy_rise == to_y_n.energy_fall == approx(0.66 - DECK_LOAD * 3.2 * 3.3)
    assert to_y.energy_fall == to_y_n.energy_rise == approx(0.33 - DECK_LOAD * 3.2 * 3.3)


def test_data_deck_drives_both_pins_and_loads_both_outputs():
    cell = CELLS["sds_data_delay"]
    deck = measure.arc_deck(cell, DATA_ARCS, TT, DECK_SLEW, DECK_LOAD)
    found = sources(deck)
    assert [volts for _, volts in found["a"]][:3] == [0, 0, 3.3]
    assert [volts for _, volts in found["a_n"]][:3] == [3.3, 3.3, 0]
    assert "CLy y 0 0.006p" in deck and "CLy_n y_n 0 0.006p" in deck
    assert "meas tran in0_0 when v(a_n)=1.65 fall=1 td=0.05n" in deck
    assert "meas tran out0_0_mid when v(y)=1.65 rise=1 td=0.05n" in deck
    assert "meas tran in1_0 when v(a)=1.65 rise=1 td=0.05n" in deck
    assert "meas tran out1_0_mid when v(y_n)=1.65 fall=1 td=0.05n" in deck
    # settled within 1% of each rail
    assert "meas tran settle_y_0 when v(y)=3.267 rise=1 td=0.05n" in deck
    assert "meas tran settle_y_n_0 when v(y_n)=0.033 fall=1 td=0.05n" in deck


# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

def test_capacitances_from_charges():
    # the source gives 33 fC on the way up and takes back 66 fC on the way down
    rise, fall = measure.capacitances({"q0": -33e-15, "q1": 66e-15}, 3.3)
    assert (rise, fall) == approx((0.010, 0.020))


@pytest.mark.parametrize("q0, q1, name", [
    (33e-15,  66e-15,  "rise"),
    (0.0,     66e-15,  "rise"),
    (-33e-15, -66e-15, "fall"),
    (-33e-15, 0.0,     "fall"),
])
def test_capacitance_of_the_wrong_sign_is_refused(q0, q1, name):
    with pytest.raises(CharError, match=f"{name} capacitance"):
        measure.capacitances({"q0": q0, "q1": q1}, 3.3)


# ------------------------------------------------------------------------------
# Latch decisions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share, high", [
    (measure.HIGH_SHARE + 1e-6, True),
    (measure.LOW_SHARE - 1e-6,  False),
])
def test_captured_reads_the_rails(share, high):
    assert measure.captured({"qread": share * 3.3}, 3.3, "run") is high


@pytest.mark.parametrize("share", [
    measure.HIGH_SHARE, measure.HIGH_SHARE - 1e-6, 0.5, measure.LOW_SHARE + 1e-6, measure.LOW_SHARE,
])
def test_captured_refuses_a_level_between(share):
    with pytest.raises(CharError, match="run 7: Q is .* neither high nor low"):
        measure.captured({"qread": share * 3.3}, 3.3, "run 7")


@pytest.mark.parametrize("high, key, share, still", [
    (True,  "qmin", measure.DELAY_AT + 1e-6, True),
    (True,  "qmin", measure.DELAY_AT - 1e-6, False),
    (False, "qmax", measure.DELAY_AT - 1e-6, True),
    (False, "qmax", measure.DELAY_AT + 1e-6, False),
])
def test_held_still_at_half_the_swing(high, key, share, still):
    values = {"qmin": 0.0, "qmax": 3.3}
    values[key] = share * 3.3
    assert measure.held_still(values, 3.3, high) is still


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

LATE_NS = 0.0001


class StandIn:
    """Works on the given offset ranges; reads each offset a little late."""

    def __init__(self, *ranges):
        self.ranges = ranges
        self.calls = []

    def __call__(self, offset):
        self.calls.append(offset)
        return any(low <= offset < high for low, high in self.ranges), offset + LATE_NS


@pytest.mark.parametrize("kind, bracket", [
    ("setup", measure.SETUP_BRACKET_NS),
    ("hold",  measure.HOLD_BRACKET_NS),
])
@pytest.mark.parametrize("share", [0.137, 0.861])
def test_bisection_closes_on_the_step(kind, bracket, share):
    step = bracket[0] + share * (bracket[1] - bracket[0])
    run = StandIn((step, math.inf))
    boundary, measured, count = measure.bisect_constraint(run, kind, "rise")
    assert step <= boundary <= step + measure.RESOLUTION_NS
    assert measured == approx(boundary + LATE_NS, abs=1e-12)
    assert count == len(run.calls)
    assert run.calls[:2] == list(bracket)


@pytest.mark.parametrize("kind, bracket", [("setup", [-0.4, 0.6]), ("hold", [-0.6, 0.4])])
def test_default_brackets(kind, bracket):
    run = StandIn((0.0, math.inf))
    measure.bisect_constraint(run, kind, "rise")
    assert run.calls[:2] == bracket


@pytest.mark.parametrize("ranges, message", [
    (((-math.inf, math.inf),), "works at -0.4 ns already"),
    ((),                       "fails at 0.6 ns"),
    (((-math.inf, 0.0),),      "works at -0.4 ns already"),
])
def test_bracket_without_a_flip_raises(ranges, message):
    run = StandIn(*ranges)
    with pytest.raises(CharError, match=message):
        measure.bisect_constraint(run, "setup", "rise", bracket=(-0.4, 0.6))


@pytest.mark.parametrize("resolution, closes", [
    (2.0 ** -STEP_LIMIT,         True),
    (2.0 ** -STEP_LIMIT * 0.999, False),
])
def test_bisection_step_limit(resolution, closes):
    run = StandIn((1 / 3, math.inf))
    if closes:
        boundary, _, count = measure.bisect_constraint(run, "setup", "rise", (0.0, 1.0), resolution)
        assert count == STEP_LIMIT + 2
        assert 1 / 3 <= boundary <= 1 / 3 + resolution
    else:
        with pytest.raises(CharError, match="did not close"):
            measure.bisect_constraint(run, "setup", "rise", (0.0, 1.0), resolution)


# The bisection relies on a larger offset always helping, as its docstring
# says. With a run that flips twice it still returns a true flip, one of the two.
@pytest.mark.parametrize("ranges", [
    ((-0.30, -0.20), (0.05, math.inf)),
    ((0.05, 0.15), (0.30, math.inf)),
])
def test_run_flipping_twice_gives_one_of_its_flips(ranges):
    run = StandIn(*ranges)
    boundary, _, _ = measure.bisect_constraint(run, "setup", "rise")
    assert run(boundary)[0]
    assert not run(boundary - measure.RESOLUTION_NS)[0]
    assert any(low <= boundary <= low + measure.RESOLUTION_NS for low, _ in ranges)


class FakeLatch:
    """Stands in for ngspice in run_constraint. The latch takes the new data on
    one side of the boundary offset, and for glitch_ns past a hold boundary Q
    swings through half its supply before it settles back."""

    def __init__(self, kind, edge, boundary, glitch_ns=0.0):
        self.kind, self.edge, self.boundary, self.glitch = kind, edge, boundary, glitch_ns
        self.calls = 0
        self.folders = []

    def __call__(self, folder, deck, files, names):
        self.calls += 1
        self.folders.append(Path(folder))
        offset = float(re.search(r"offset (\S+) ns", deck).group(1))
        supply = TT.vdd
        new = 1 if self.edge == "rise" else 0
        if self.kind == "setup":
            level = new if offset >= self.boundary else 1 - new
        else:
            level = 1 - new if offset >= self.boundary else new
        glitching = self.kind == "hold" and self.boundary <= offset < self.boundary + self.glitch
        top, bottom = level, level
        if glitching:
            top, bottom = (0.6, 0) if level == 0 else (1, 0.4)
        data = 1.8 - offset if self.kind == "setup" else 1.8 + offset
        return {"qread": level * supply, "qmax": top * supply, "qmin": bottom * supply,
                "tck": 1.8e-9, "tdata": data * 1e-9}


@pytest.mark.parametrize("kind, glitch", [("setup", 0.0), ("hold", 0.0), ("hold", 0.010)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_run_constraint_verdicts(monkeypatch, tmp_path, kind, edge, glitch):
    boundary = 0.0437 if kind == "setup" else -0.0413
    fake = FakeLatch(kind, edge, boundary, glitch)
    monkeypatch.setattr(measure, "simulate", fake)
    found, runs = measure.run_constraint(tmp_path, CELLS["sds_deskew_latch"], TT, kind, edge, "")
    assert boundary + glitch <= found <= boundary + glitch + measure.RESOLUTION_NS + 1e-6
    assert runs == fake.calls


def test_constraint_run_folders_count_from_one_without_gaps(monkeypatch, tmp_path):
    fake = FakeLatch("setup", "rise", 0.0437)
    monkeypatch.setattr(measure, "simulate", fake)
    _, runs = measure.run_constraint(tmp_path, CELLS["sds_deskew_latch"], TT, "setup", "rise", "")
    assert fake.folders == [tmp_path / f"{number:02d}" for number in range(1, runs + 1)]


# ------------------------------------------------------------------------------
# Pulse width
# ------------------------------------------------------------------------------

def pulse_reader(values):
    return lambda names: {name: values[name] for name in names}


@pytest.mark.parametrize("edge, level, back, works", [
    ("rise", 1.0, 0.5 + 1e-6, True),
    ("rise", 1.0, 0.5 - 1e-6, False),
    ("fall", 0.0, 0.5 - 1e-6, True),
    ("fall", 0.0, 0.5 + 1e-6, False),
    ("rise", 0.0, 0.0,        False),
    ("fall", 1.0, 1.0,        False),
])
def test_pulse_verdict(edge, level, back, works):
    values = {"qread": level * 3.3, "topen": 2.0e-9, "tq": 2.3e-9, "qback": back * 3.3}
    found, delay = measure.pulse_verdict("run", pulse_reader(values), 3.3, edge)
    assert found is works
    if level == (edge == "rise"):
        assert delay == approx(0.3)
    else:
        assert delay is None


def test_pulse_verdict_refuses_q_between_the_rails():
    values = {"qread": 0.5 * 3.3, "topen": 2.0e-9, "tq": 2.3e-9, "qback": 3.3}
    with pytest.raises(CharError, match="neither high nor low"):
        measure.pulse_verdict("run", pulse_reader(values), 3.3, "rise")


@pytest.mark.parametrize("share", [0.137, 0.861])
def test_pulse_bisection_closes_on_the_step(share):
    step = 0.1 + share * 1.9
    calls = []

    def run(width):
        calls.append(width)
        return width >= step

    width, count = measure.bisect_pulse(run, 0.1, 2.0)
    assert step <= width <= step + measure.RESOLUTION_NS
    assert count == len(calls) and calls[:2] == [0.1, 2.0]


@pytest.mark.parametrize("low_works, high_works, message", [
    (True,  True,  "works with a 0.1 ns pulse already"),
    (False, False, "fails with a 2 ns pulse"),
])
def test_pulse_bracket_without_a_flip_raises(low_works, high_works, message):
    with pytest.raises(CharError, match=message):
        measure.bisect_pulse(lambda width: high_works if width > 1 else low_works, 0.1, 2.0)


class FakePulse:
    """Stands in for ngspice in run_pulse: Q takes the data in a pulse of at
    least takes_ns, falls back below back_ns, and comes later by slope ns per
    ns of pulse short of flat_ns."""

    def __init__(self, takes_ns, back_ns=0.0, flat_ns=0.0, slope=0.0, edge="rise"):
        self.takes, self.back, self.flat, self.slope, self.edge = (takes_ns, back_ns, flat_ns,
                                                                   slope, edge)
        self.calls = 0

    def __call__(self, folder, deck, files, names):
        self.calls += 1
        width = float(re.search(r"width (\S+) ns", deck).group(1))
        taken = width >= self.takes
        new = 1.0 if self.edge == "rise" else 0.0
        level = new if taken else 1 - new
        away = 1 - new if width < self.back else new
        delay = 0.4 + self.slope * max(0.0, self.flat - width)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        lines = [f"qread = {level * 3.3:g}", f"topen = 3e-09", f"tq = {3e-9 + delay * 1e-9:.9g}",
                 f"qback = {away * 3.3:g}"]
        (folder / "ngspice.log").write_text("\n".join(lines) + "\n")
        return {}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("fake, least", [
    (dict(takes_ns=0.150),                                0.150),
    (dict(takes_ns=0.150, back_ns=0.210),                 0.210),
    # 1% of the 0.4 ns delay is 4 ps, reached 0.04 ns short of 0.3 ns
    (dict(takes_ns=0.150, flat_ns=0.300, slope=0.1),      0.260),
])
def test_run_pulse_finds_the_least_width(monkeypatch, tmp_path, edge, fake, least):
    stand_in = FakePulse(edge=edge, **fake)
    monkeypatch.setattr(measure, "simulate", stand_in)
    width, runs = measure.run_pulse(tmp_path, CELLS["sds_sample_latch"], TT, edge, "")
    assert least <= width <= least + measure.RESOLUTION_NS + 1e-9
    assert runs == stand_in.calls


def test_run_pulse_refuses_a_latch_that_never_takes_data(monkeypatch, tmp_path):
    monkeypatch.setattr(measure, "simulate", FakePulse(takes_ns=5.0))
    with pytest.raises(CharError, match="does not take data rise in a 2.5 ns pulse"):
        measure.run_pulse(tmp_path, CELLS["sds_sample_latch"], TT, "rise", "")


# ------------------------------------------------------------------------------
# Control block
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_latest_takes_the_larger_measure_in_ngspice(tmp_path, first, second):
    deck = "\n".join(["* latest", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
                      f"let one = {first}", f"let two = {second}",
                      *measure.latest("last", ["one", "two"]), ".endc", ".end", ""])
    assert simulate(tmp_path, deck, {}, ["last"])["last"] == approx(2.5)


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("boundary", [0.04, -0.04])
def test_margin_by_hand(boundary):
    assert characterise.margin(boundary) == approx(
        characterise.MARGIN_NS + characterise.MARGIN_SHARE * 0.04)
    assert characterise.margin(0.0) == approx(characterise.MARGIN_NS)


def test_assemble_by_hand():
    cell = CELLS["sds_deskew_latch"]
    arcs = deck_groups(cell)[0]
    arc = arcs[0]
    found = runs_of(cell)
    found[("leakage",)] = [10e3, 20e3, 30e3, 40e3]
    result = characterise.assemble(cell, TT, found)
    mean_nw = 25e3

    # leakage over each window comes off; the loads' C·V² was taken off by the run
    rise, fall = result["internal"][(arc.related, arc.pin)]
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            point = found[("arcs", arcs, i, j)][arc]
            assert rise[i][j] == approx(point.energy_rise - mean_nw * 1e-9 * 1.5e-9 * 1e12)
            assert fall[i][j] == approx(point.energy_fall - mean_nw * 1e-9 * 1.25e-9 * 1e12)

    i, j = len(SLEWS) - 1, len(LOADS) - 1
    grid = result["arcs"][(arc.related, arc.pin)]
    assert grid[i][j] is found[("arcs", arcs, i, j)][arc]
    assert result["capacitance"] == {"D": (0.0021, 0.0023), "CK": (0.0021, 0.0023)}
    margin = characterise.MARGIN_NS + characterise.MARGIN_SHARE * 0.020
    assert result["constraints"][("setup", "fall")] == approx(-0.020 + margin)
    assert result["counts"][("setup", "fall")] == (-0.020, 12)


@pytest.mark.parametrize("rise, fall", [(0.250, 0.270), (0.270, 0.250)])
def test_pulse_width_takes_the_wider_data_edge(rise, fall):
    cell = CELLS["sds_sample_latch"]
    found = runs_of(cell)
    found[("pulse", "rise")], found[("pulse", "fall")] = (rise, 14), (fall, 13)
    result = characterise.assemble(cell, TT, found)
    assert result["pulse"] == approx(0.270 + characterise.margin(0.270))
    assert result["counts"][("pulse", "rise")] == (rise, 14)


@pytest.mark.parametrize("name, keys", [
    ("sds_tap",          [""]),
    ("sds_data_delay",   ["!A & A_N", "A & !A_N"]),
    ("sds_clock_delay",  ["!A", "A"]),
    ("sds_sample_latch", ["!D & !CK & D_N", "D & !CK & !D_N", "!D & CK & D_N", "D & CK & !D_N"]),
    ("sds_deskew_latch", ["!D & !CK", "D & !CK", "!D & CK", "D & CK"]),
])
def test_leakage_when_strings(name, keys):
    result = result_of(CELLS[name])
    assert result["leakage"] == {key: 10.0 * (index + 1) for index, key in enumerate(keys)}


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, states", [
    ("sds_tap",          [{}]),
    ("sds_data_delay",   [{"A": 0, "A_N": 1}, {"A": 1, "A_N": 0}]),
    ("sds_clock_delay",  [{"A": 0}, {"A": 1}]),
    ("sds_sample_latch", [{"D": d, "D_N": 1 - d, "CK": ck} for ck in (0, 1) for d in (0, 1)]),
    ("sds_deskew_latch", [{"D": d, "CK": ck} for ck in (0, 1) for d in (0, 1)]),
])
def test_legal_states(name, states):
    def order(state):
        return sorted(state.items())

    found = [dict(state) for state in CELLS[name].states]
    assert sorted(found, key=order) == sorted(states, key=order)
    assert all(state["D"] != state["D_N"] for state in found if "D_N" in state)


@pytest.mark.parametrize("name, pin, partner", [
    ("sds_data_delay",   "A",   "A_N"),
    ("sds_data_delay",   "A_N", "A"),
    ("sds_sample_latch", "D",   "D_N"),
    ("sds_sample_latch", "D_N", "D"),
    ("sds_sample_latch", "CK",  None),
    ("sds_deskew_latch", "D",   None),
    ("sds_clock_delay",  "A",   None),
])
def test_complement_both_ways(name, pin, partner):
    assert complement_of(CELLS[name], pin) == partner


@pytest.mark.parametrize("name", list(CELLS))
def test_ports_match_the_extracted_netlists(name):
    assert tuple(ports(EXTRACTED / f"{name}.spice")) == CELLS[name].ports


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

def block_of(name, constraints=None):
    cell = CELLS[name]
    return verilog.specify(cell, result_of(cell, constraints), "tt")


def test_specify_carries_one_grid_point():
    cell = CELLS["sds_deskew_latch"]
    result = result_of(cell)
    block = verilog.specify(cell, result, "tt")
    for arc, path in zip(cell.arcs, ["(D => Q)", "(posedge CK => (Q +: D))"]):
        point = result["arcs"][(arc.related, arc.pin)][verilog.SLEW_INDEX][verilog.LOAD_INDEX]
        assert f"{path} = ({point.delay_rise:.4f}, {point.delay_fall:.4f});" in block
    assert f"{SLEWS[verilog.SLEW_INDEX]:g} ns input transition" in block
    assert f"{LOADS[verilog.LOAD_INDEX]:g} pF" in block


@pytest.mark.parametrize("name, clock_edge", [
    ("sds_deskew_latch", "negedge"),
    ("sds_sample_latch", "posedge"),
])
@pytest.mark.parametrize("swap", [False, True])
def test_setuphold_takes_the_worst_edge(name, clock_edge, swap):
    setup, hold = (0.030, -0.020), (0.010, -0.050)
    if swap:
        setup, hold = setup[::-1], hold[::-1]
    block = block_of(name, {("setup", "rise"): setup[0], ("setup", "fall"): setup[1],
                            ("hold", "rise"): hold[0], ("hold", "fall"): hold[1]})
    worst_setup = 0.030 + characterise.MARGIN_NS + characterise.MARGIN_SHARE * 0.030
    worst_hold = 0.010 + characterise.MARGIN_NS + characterise.MARGIN_SHARE * 0.010
    assert f"$setuphold({clock_edge} CK, D, {worst_setup:.4f}, {worst_hold:.4f});" in block
    partner = f"$setuphold({clock_edge} CK, D_N, {worst_setup:.4f}, {worst_hold:.4f});"
    assert (partner in block) is (name == "sds_sample_latch")


@pytest.mark.parametrize("name, opening", [
    ("sds_deskew_latch", "posedge"),
    ("sds_sample_latch", "negedge"),
])
def test_specify_carries_the_open_pulse(name, opening):
    width = 0.270 + characterise.margin(0.270)
    assert f"$width({opening} CK, {width:.4f});" in block_of(name)


def test_specify_of_the_pair_pins():
    block = block_of("sds_data_delay")
    assert "(A_N => Y) = " in block and "(A => Y_N) = " in block
    assert "(A => Y) = " not in block
    assert "(D_N => Q) = " in block_of("sds_sample_latch")


def test_model_without_specify_gets_one_before_endmodule():
    text = read("plain.v")
    block = block_of("sds_clock_delay")
    written = verilog.with_specify(text, block)
    assert block + "\nendmodule" in written
    assert written.replace(block, "", 1) == text


def test_model_with_specify_gets_it_replaced():
    text = read("plain.v")
    cell = CELLS["sds_clock_delay"]
    old = verilog.specify(cell, result_of(cell), "ss")
    new = block_of("sds_clock_delay")
    written = verilog.with_specify(verilog.with_specify(text, old), new)
    assert written.count("endspecify") == 1
    assert "Delays at tt" in written and "Delays at ss" not in written


def test_specify_written_twice_gives_the_same_text():
    text = read("plain.v")
    block = block_of("sds_clock_delay")
    once = verilog.with_specify(text, block)
    assert verilog.with_specify(once, block) == once


def test_hand_written_specify_is_replaced():
    written = verilog.with_specify(read("hand_specify.v"), block_of("sds_clock_delay"))
    assert written.count("endspecify") == 1


@pytest.mark.parametrize("text", [
    "module sds_clock_delay;\n    assign Y = A;\n",
    "module sds_clock_delay;\nendmodule\nmodule spare;\nendmodule\n",
])
def test_model_without_a_single_endmodule_is_refused(text):
    with pytest.raises(CharError, match="no single endmodule"):
        verilog.with_specify(text, block_of("sds_clock_delay"))


def test_tap_gets_no_specify():
    text = (MODELS / "sds_tap.v").read_text()
    block = verilog.specify(CELLS["sds_tap"], result_of(CELLS["sds_tap"]), "tt")
    assert block == ""
    assert verilog.with_specify(text, block) == text


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def library_text():
    entries = [(cell, 12.5, result_of(cell)) for cell in CELLS.values()]
    return liberty.library("splitdelay_tt", TT, "tests", entries)


def test_liberty_header():
    text = library_text()
    assert text.count("{") == text.count("}")
    assert 'time_unit : "1ns";' in text
    assert "capacitive_load_unit (1, pf);" in text
    assert 'leakage_power_unit : "1nW";' in text
    for edge in ("rise", "fall"):
        assert f"input_threshold_pct_{edge} : {measure.DELAY_AT * 100:g};" in text
        assert f"output_threshold_pct_{edge} : {measure.DELAY_AT * 100:g};" in text
        assert f"slew_lower_threshold_pct_{edge} : {measure.SLEW_LOW * 100:g};" in text
        assert f"slew_upper_threshold_pct_{edge} : {measure.SLEW_HIGH * 100:g};" in text
    template = group(text, "lu_table_template (delay_template)")
    assert f'index_1 ("{", ".join(f"{slew:g}" for slew in SLEWS)}");' in template
    assert f'index_2 ("{", ".join(f"{load:g}" for load in LOADS)}");' in template
    assert f"voltage : {TT.vdd:g};" in text and f"temperature : {TT.temp:g};" in text


@pytest.mark.parametrize("name", ["splitdelay_tt", "splitdelay_ss"])
def test_grid_of_the_committed_library(name):
    text = (ROOT / "lib" / f"{name}.lib").read_text()
    for opening in ("lu_table_template (delay_template)", "power_lut_template (energy_template)"):
        body = group(text, opening)
        slews, loads = (re.search(rf'index_{axis} \("([^"]*)"\);', body).group(1).split(",")
                        for axis in (1, 2))
        assert [float(slew) for slew in slews] == list(SLEWS)
        assert [float(load) for load in loads] == list(LOADS)


@pytest.mark.parametrize("name", list(CELLS))
def test_liberty_cell(name):
    cell = CELLS[name]
    text = group(library_text(), f"cell ({name})")
    assert "area : 12.5000;" in text
    for pin in cell.inputs:
        body = group(text, f"pin ({pin})")
        assert "direction : input;" in body
        assert "rise_capacitance : 0.002100;" in body
        assert "fall_capacitance : 0.002300;" in body
        assert "capacitance : 0.002200;" in body
        assert ("max_transition : 0.35;" in body) is (pin not in cell.bias)
    for pin in cell.outputs:
        body = group(text, f"pin ({pin})")
        assert "direction : output;" in body
        assert f'function : "{cell.functions[pin]}";' in body
        assert f"max_capacitance : {max(LOADS):g};" in body
        arcs = [arc for arc in cell.arcs if arc.pin == pin]
        timings = groups(body, "timing ()")
        powers = groups(body, "internal_power ()")
        assert len(timings) == len(powers) == len(arcs)
        for arc, timing, power in zip(arcs, timings, powers):
            assert f'related_pin : "{arc.related}";' in timing
            assert f"timing_type : {arc.kind};" in timing
            assert f"timing_sense : {arc.sense};" in timing
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                assert len(table(timing, kind)) == len(SLEWS)
            for kind in ("rise_power", "fall_power"):
                assert len(table(power, kind)) == len(SLEWS)
    leakage = groups(text, "leakage_power ()")
    assert len(leakage) == len(cell.states)
    assert f"cell_leakage_power : {10.0 * (len(cell.states) + 1) / 2:.5f};" in text


def test_liberty_tables_run_slew_down_and_load_across():
    text = group(library_text(), "cell (sds_clock_delay)")
    timing = group(group(text, "pin (Y)"), "timing ()")
    expected = [[round(0.1 + 0.01 * i + 0.001 * j, 5) for j in range(len(LOADS))]
                for i in range(len(SLEWS))]
    assert table(timing, "cell_rise") == [approx(row) for row in expected]
    assert table(timing, "cell_fall") == [approx([value + 0.1 for value in row])
                                          for row in expected]
    # one number as printed: the delay at the first slew and load, in ns
    assert '"0.10000, 0.10100, ' in timing


@pytest.mark.parametrize("name, edge", [
    ("sds_deskew_latch", "falling"),
    ("sds_sample_latch", "rising"),
])
def test_liberty_constraints(name, edge):
    cell = CELLS[name]
    result = result_of(cell)
    text = group(group(library_text(), f"cell ({name})"), "pin (D)")
    for kind in ("setup", "hold"):
        timing, = [body for body in groups(text, "timing ()") if f"{kind}_{edge}" in body]
        assert 'related_pin : "CK";' in timing
        for data_edge in ("rise", "fall"):
            value = round(result["constraints"][(kind, data_edge)], 5)
            assert table(timing, f"{data_edge}_constraint") == [[value]]
    latch = group(group(library_text(), f"cell ({name})"), "latch (IQ, IQN)")
    assert f'enable : "{cell.latch.enable}";' in latch


def test_d_n_constraints_mirror_d():
    cell = CELLS["sds_sample_latch"]
    result = result_of(cell)
    text = group(group(library_text(), "cell (sds_sample_latch)"), "pin (D_N)")
    for kind in ("setup", "hold"):
        timing, = [body for body in groups(text, "timing ()") if f"{kind}_rising" in body]
        # D_N rises in the run where D falls
        assert table(timing, "rise_constraint") == [[round(result["constraints"][(kind, "fall")], 5)]]
        assert table(timing, "fall_constraint") == [[round(result["constraints"][(kind, "rise")], 5)]]


@pytest.mark.parametrize("name, attribute, other", [
    ("sds_sample_latch", "fall_constraint", "rise_constraint"),
    ("sds_deskew_latch", "rise_constraint", "fall_constraint"),
])
def test_liberty_pulse_width_of_the_open_phase(name, attribute, other):
    text = group(group(library_text(), f"cell ({name})"), "pin (CK)")
    timing = group(text, "timing ()")
    assert "timing_type : min_pulse_width;" in timing
    assert table(timing, attribute) == [[round(0.270 + characterise.margin(0.270), 5)]]
    assert other not in timing
    assert 'index_1 ("0.06");' in group(library_text(), "lu_table_template (pulse_template)")


def test_liberty_states_vctrl_and_the_last_slew():
    text = library_text()
    assert f"  default_max_transition : {max(SLEWS):g};" in text
    assert f'  comment : "sds_clock_delay tables hold with VCTRL at {TT.vctrl:g} V";' in text
    assert f"/* The sds_clock_delay tables hold with VCTRL at {TT.vctrl:g} V. */" in text


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "sds_data_delay",
    "sds_clock_delay",
    "sds_sample_latch",
    "sds_deskew_latch",
])
def test_stimulus_times_increase(name):
    backwards = []
    for label, deck in stimulus_decks(CELLS[name]):
        assert "set num_threads=1" in deck
        found = sources(deck)
        assert found, f"{label}: no PWL source"
        for node, points in found.items():
            times = [time for time, _ in points]
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                backwards.append(f"{label}: {node}")
    assert not backwards


@pytest.mark.parametrize("name", ["sds_sample_latch", "sds_deskew_latch"])
def test_latch_clock_arc_windows_see_only_the_opening_edge(name):
    cell = CELLS[name]
    latch = cell.latch
    arcs, = [arcs for arcs in deck_groups(cell) if arcs[0].related == latch.clock]
    crowded = []
    for slew in SLEWS:
        deck = measure.arc_deck(cell, arcs, TT, slew, LOADS[0])
        plan = measure.timeline(cell, arcs, TT, slew, waveform.RAMP)
        found = sources(deck)
        clock = moves(found[measure.node(latch.clock)])
        data = moves(found[measure.node(latch.data_in)])
        assert len(clock) == 4 and len(data) == 2

        # The clock closes, opens, closes and opens; the opening edges are measured,
        # and each window may last until the next edge begins
        opening = [(low + high) / 2 for low, high in (clock[1], clock[3])]
        assert opening == approx(list(plan.events))
        for index, start in enumerate(opening):
            begin, end = window(deck, f"q{index}")
            assert begin == approx(plan.begins[index]) and end == f"$&end{index}"
            last = plan.ends[index]
            for low, high in clock:
                if low < last and high > begin and not low < start < high:
                    crowded.append(f"{slew:g} ns: clock edge {low:g} to {high:g} ns "
                                   f"in window {index}")
            for low, high in data:
                if low < last and high > begin:
                    crowded.append(f"{slew:g} ns: D edge {low:g} to {high:g} ns in window {index}")
        for low, high in data:
            for clock_low, clock_high in clock:
                if low < clock_high and high > clock_low:
                    crowded.append(f"{slew:g} ns: D moves while the clock moves")
    assert not crowded


def test_sample_latch_d_n_mirrors_d_at_every_point():
    mirrored = 0
    for label, deck in stimulus_decks(CELLS["sds_sample_latch"]):
        found = sources(deck)
        if "d" not in found or "d_n" not in found:
            continue
        assert [time for time, _ in found["d_n"]] == [time for time, _ in found["d"]], label
        total = [d + d_n for (_, d), (_, d_n) in zip(found["d"], found["d_n"])]
        assert total == approx([TT.vdd] * len(total)), label
        mirrored += 1
    # both arc decks at every slew, the two capacitance decks of the pair, the
    # eight constraint decks and the four pulse decks
    assert mirrored == 2 * len(SLEWS) + 2 + 8 + 4


# Deck edge times in ns, for a straight ramp of 0.1 ns (0.06 ns from 20% to 80%)
def test_combinational_deck_times():
    cell = CELLS["sds_clock_delay"]
    deck = measure.arc_deck(cell, CLOCK_ARCS, TT, 0.06, LOADS[0])
    assert flat(sources(deck)["a"]) == approx(flat([(0, 0), (0.1, 0), (0.2, 3.3), (1.9, 3.3), (2.0, 0)]))
    assert ".options klu" in deck
    assert ".tran 5p 3.75n 0 5p" in deck
    assert window(deck, "q0") == (approx(0.05), "$&end0")
    assert window(deck, "q1") == (approx(1.85), "$&end1")


def test_latch_clock_arc_deck_times():
    cell = CELLS["sds_deskew_latch"]
    deck = measure.arc_deck(cell, deck_groups(cell)[1], TT, 0.06, LOADS[0])
    found = sources(deck)
    assert flat(found["ck"]) == approx(flat([(0, 3.3), (0.1, 3.3), (0.2, 0), (2.8, 0), (2.9, 3.3),
                                  (5.45, 3.3), (5.55, 0), (8.15, 0), (8.25, 3.3)]))
    assert flat(found["d"]) == approx(flat([(0, 0), (1.45, 0), (1.55, 3.3), (6.8, 3.3), (6.9, 0)]))
    assert ".tran 5p 10.8n 0 5p" in deck


@pytest.mark.parametrize("kind, edge, data, watch", [
    ("setup", "rise", [(0, 0), (0.85, 0), (0.95, 3.3)], 0.8),
    ("hold",  "fall", [(0, 3.3), (1.25, 3.3), (1.35, 0)], 1.0),
])
def test_constraint_deck_times(kind, edge, data, watch):
    deck = measure.constraint_deck(CELLS["sds_deskew_latch"], TT, kind, edge, 0.2)
    found = sources(deck)
    assert flat(found["ck"]) == approx(flat([(0, 3.3), (1.05, 3.3), (1.15, 0)]))
    assert flat(found["d"]) == approx(flat(data))
    assert "meas tran qread find v(q) at=3.1n" in deck
    assert f"meas tran qmax max v(q) from={watch:g}n to=3.1n" in deck
    assert ".tran 5p 3.15037n 0 5p" in deck


def test_pulse_deck_times():
    deck = measure.pulse_deck(CELLS["sds_sample_latch"], TT, "fall", 0.3)
    found = sources(deck)
    # closes at 0.15 ns, D falls at 1.45 ns, opens at 2.75 ns for 0.3 ns
    assert flat(found["ck"]) == approx(flat([(0, 0), (0.1, 0), (0.2, 3.3), (2.7, 3.3), (2.8, 0),
                                  (3.0, 0), (3.1, 3.3)]))
    assert flat(found["d"]) == approx(flat([(0, 3.3), (1.4, 3.3), (1.5, 0)]))
    assert flat(found["d_n"]) == approx(flat([(0, 0), (1.4, 0), (1.5, 3.3)]))
    assert "meas tran topen when v(ck)=1.65 fall=1 td=2.65n" in deck
    assert "meas tran tq when v(q)=1.65 fall=1 td=2.65n" in deck
    assert "meas tran qback max v(q) from=$&tq to=5.05n" in deck


def test_bias_pin_moves_about_its_level():
    deck = measure.capacitance_deck(CELLS["sds_clock_delay"], "VCTRL", TT)
    levels = [volts for _, volts in sources(deck)["vctrl"]]
    assert min(levels) == approx(TT.vctrl - measure.BIAS_SWING / 2)
    assert max(levels) == approx(TT.vctrl + measure.BIAS_SWING / 2)
    assert "VBVCTRL" not in deck


@pytest.mark.parametrize("name, pin", [
    ("sds_clock_delay",  "A"),
    ("sds_data_delay",   "A"),
    ("sds_data_delay",   "A_N"),
    ("sds_deskew_latch", "D"),
    ("sds_deskew_latch", "CK"),
    ("sds_sample_latch", "D"),
    ("sds_sample_latch", "D_N"),
    ("sds_sample_latch", "CK"),
])
def test_capacitance_deck_starts_from_a_legal_state(name, pin):
    cell = CELLS[name]
    deck = measure.capacitance_deck(cell, pin, TT)
    held = {other: round(float(level) / TT.vdd) for other, level in HELD.findall(deck)}
    partner = complement_of(cell, pin)
    assert set(held) == set(cell.inputs) - set(cell.bias) - {pin, partner}
    found = sources(deck)
    held[pin] = round(found[pin.lower()][0][1] / TT.vdd)
    assert held[pin] == 0
    # the partner moves the other way, from the opposite level
    if partner:
        held[partner] = round(found[partner.lower()][0][1] / TT.vdd)
        pin_levels = [volts for _, volts in found[pin.lower()]]
        partner_levels = [volts for _, volts in found[partner.lower()]]
        assert [a + b for a, b in zip(pin_levels, partner_levels)] == approx(
            [TT.vdd] * len(pin_levels))
    assert held in [dict(state) for state in cell.states]


# ------------------------------------------------------------------------------
# Command line refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("extra, message", [
    (["--corner", "nokit"],                                      "no corner nokit"),
    (["--cells", "sds_absent"],                                  "no cell sds_absent"),
    (["--netlists", "{absent}"],                                 "no netlist"),
    (["--netlists", CASES / "wrong_ports", "--cells", "sds_clock_delay"],
     "ports A Y VCTRL VDD VSS, expected A VCTRL Y VDD VSS"),
    (["--netlists", CASES / "garbled", "--cells", "sds_clock_delay"], "no .subckt line"),
    (["--netlists", CASES / "renamed", "--cells", "sds_clock_delay"],
     "renamed/sds_clock_delay.spice: .subckt sds_clock_dly, expected sds_clock_delay"),
])
def test_main_refuses(tmp_path, capsys, extra, message):
    extra = [str(word).format(absent=tmp_path / "absent") for word in extra]
    code = characterise.main(command(tmp_path, *extra))
    error = one_line(capsys.readouterr().err)
    assert code != 0
    assert error.startswith("characterise: ") and message in error
    assert not list(tmp_path.rglob("*.lib"))
    assert not (tmp_path / "runs").exists()


def test_main_refuses_a_netlist_of_random_bytes(tmp_path, capsys):
    netlist = tmp_path / "random" / "sds_clock_delay.spice"
    netlist.parent.mkdir()
    netlist.write_bytes(random_bytes())
    code = characterise.main(command(tmp_path, "--netlists", netlist.parent,
                                     "--cells", "sds_clock_delay"))
    error = one_line(capsys.readouterr().err)
    assert code != 0
    assert error.startswith(f"characterise: {netlist}: not a text netlist, byte ")
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("jobs", ["0", "-3"])
def test_main_refuses_fewer_than_one_worker(tmp_path, capsys, jobs):
    with pytest.raises(SystemExit) as stop:
        characterise.main(command(tmp_path, "--cells", "sds_tap", "--corner", "tt",
                                  "--netlists", CASES / "tap", "-j", jobs))
    assert stop.value.code == 2
    assert capsys.readouterr().err.endswith(": error: -j needs at least one worker\n")
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("target, source, message", [
    ("lib/splitdelay_tt.lib", None,                        "not text, byte "),
    ("verilog/sds_tap.v",     OUTPUTS / "tap_and_spare.v", "also holds module spare"),
])
def test_main_keeps_outputs_it_cannot_account_for(tmp_path, capsys, target, source, message):
    path = tmp_path / target
    path.parent.mkdir()
    path.write_bytes(source.read_bytes() if source else random_bytes())
    before = snapshot(tmp_path)
    code = characterise.main(command(tmp_path, "--cells", "sds_tap", "--corner", "tt",
                                     "--netlists", CASES / "tap"))
    error = one_line(capsys.readouterr().err)
    assert code != 0
    assert error.startswith(f"characterise: {path}") and message in error
    assert snapshot(tmp_path) == before


def test_partial_run_leaves_the_committed_views(tmp_path):
    for folder in ("lib", "verilog"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for folder, source in (("spec", SPEC), ("signoff", ROOT / "signoff" / "splitdelay.toml")):
        (tmp_path / folder).mkdir()
        shutil.copy(source, tmp_path / folder)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(CASES / "tap" / "sds_tap.spice", tmp_path / "build" / "extracted")
    before = snapshot(tmp_path)
    result = subprocess.run([sys.executable, "-m", "splitdelay.characterise", "--cells", "sds_tap",
                             "--corner", "tt", "--lib", "lib", "--verilog", "verilog"],
                            cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert one_line(result.stderr) == (
        "characterise: lib/splitdelay_tt.lib also holds sds_data_delay sds_clock_delay "
        "sds_sample_latch sds_deskew_latch, which --cells leaves out. "
        "Name them too or give another --lib.\n")
    assert snapshot(tmp_path) == before


# ------------------------------------------------------------------------------
# Command line runs in ngspice
# ------------------------------------------------------------------------------

def test_main_writes_the_tap(tmp_path, capsys):
    code = characterise.main(command(tmp_path, "--cells", "sds_tap", "--corner", "tt",
                                     "--netlists", CASES / "tap"))
    assert code == 0, capsys.readouterr().err
    text = group((tmp_path / "lib" / "splitdelay_tt.lib").read_text(), "cell (sds_tap)")
    power = float(re.search(r"cell_leakage_power : (\S+);", text).group(1))
    assert power == approx(TT.vdd ** 2 / TAP_OHM * 1e9, rel=1e-4)
    assert "when" not in text
    assert (tmp_path / "verilog" / "sds_tap.v").read_text() == (MODELS / "sds_tap.v").read_text()


@pytest.mark.parametrize("name, runs", [
    ("sds_tap",         1),
    ("sds_clock_delay", 1 + 2 + len(SLEWS) * len(LOADS)),
])
def test_main_reports_the_first_failure_and_a_count(tmp_path, capsys, name, runs):
    code = characterise.main(command(tmp_path, "--cells", name, "--corner", "tt",
                                     "--netlists", CASES / "broken"))
    summary, detail = capsys.readouterr().err.splitlines()
    first = tmp_path / "runs" / "tt" / name / "leakage" / "state0"
    assert code != 0
    assert summary.startswith(f"characterise: {runs} of {runs} runs failed, the first "
                              f"tt/{name}/leakage: {first}: ngspice exited ")
    assert detail.startswith(f"characterise: {first / 'ngspice.log'}: Error: unknown subckt: ")
    assert not list(tmp_path.rglob("*.lib"))


def test_main_replaces_only_a_library_of_its_own_cells(tmp_path, capsys):
    library = tmp_path / "lib" / "splitdelay_tt.lib"
    library.parent.mkdir()
    for source, error in ((OUTPUTS / "tap_and_latch.lib", "also holds sds_deskew_latch, "),
                          (OUTPUTS / "tap_only.lib",      "")):
        shutil.copy(source, library)
        code = characterise.main(command(tmp_path, "--cells", "sds_tap", "--corner", "tt",
                                         "--netlists", CASES / "tap"))
        found = capsys.readouterr().err
        assert (code != 0) is bool(error) and error in found, found
        assert (library.read_bytes() == source.read_bytes()) is bool(error)
    assert "cell (sds_deskew_latch)" not in library.read_text()


def test_main_without_a_model_writes_no_liberty(tmp_path, capsys):
    (tmp_path / "models").mkdir()
    code = characterise.main(command(tmp_path, "--cells", "sds_tap", "--corner", "tt",
                                     "--netlists", CASES / "tap", "--models", tmp_path / "models"))
    error = one_line(capsys.readouterr().err)
    assert code != 0 and "sds_tap.v" in error
    assert not list(tmp_path.rglob("*.lib"))


# ------------------------------------------------------------------------------
# Against hand figures in ngspice
# ------------------------------------------------------------------------------

def ramp_response(tau, ramp, share):
    """Time from the middle of a straight input ramp until an RC output reaches
    share of its swing, for a share reached after the ramp is over."""
    spread = 2 * tau / ramp * math.sinh(ramp / (2 * tau))
    return tau * math.log(spread / (1 - share))


def test_pin_capacitance_of_plain_capacitors(tmp_path):
    cell = CELLS["sds_clock_delay"]
    netlist = read("pin_cap.spice")
    found = measure.run_capacitance(tmp_path / "a", cell, "A", TT, netlist)
    assert found == approx((PIN_A_PF, PIN_A_PF), rel=0.02)
    # VCTRL moves only BIAS_SWING about its level and must still give its own capacitor
    found = measure.run_capacitance(tmp_path / "vctrl", cell, "VCTRL", TT, netlist)
    assert found == approx((PIN_V_PF, PIN_V_PF), rel=0.02)


def test_rc_delay_and_transition(tmp_path):
    cell = CELLS["sds_clock_delay"]
    slew, load = min(SLEWS), max(LOADS)
    tau = RC_OHM * load * 1e-3
    ramp = waveform.duration(waveform.RAMP, slew)
    assert ramp_response(tau, ramp, measure.SLEW_LOW) > ramp / 2
    assert cell.window_ns > ramp_response(tau, ramp, 1 - measure.SETTLED_SHARE) + ramp

    point = measure.run_arcs(tmp_path, cell, CLOCK_ARCS, TT, slew, load,
                             read("rc.spice"))[CLOCK_ARCS[0]]
    delay = ramp_response(tau, ramp, measure.DELAY_AT)
    transition = (ramp_response(tau, ramp, measure.SLEW_HIGH)
                  - ramp_response(tau, ramp, measure.SLEW_LOW))
    assert delay == approx(math.log(2) * tau, rel=0.002)
    assert transition == approx(math.log(4) * tau)
    # 1% leaves room for the time step and still catches a factor of 2
    assert (point.delay_rise, point.delay_fall) == approx((delay, delay), rel=0.01)
    assert (point.slew_rise, point.slew_fall) == approx((transition, transition), rel=0.01)


def test_switched_delay_and_transition(tmp_path):
    cell = CELLS["sds_clock_delay"]
    slew, load = SLEWS[1], LOADS[1]
    point = measure.run_arcs(tmp_path, cell, CLOCK_ARCS, TT, slew, load, read("switch.spice"),
                             step_ps=SWITCH_STEP_PS)[CLOCK_ARCS[0]]
    # the switches turn at the input's 50% point, so the ramp drops out; pull-up and
    # pull-down differ by a factor 2 to show a swapped edge
    up, down = UP_OHM * load * 1e-3, DOWN_OHM * load * 1e-3
    assert point.delay_rise == approx(math.log(2) * up, rel=0.02)
    assert point.delay_fall == approx(math.log(2) * down, rel=0.02)
    assert point.slew_rise == approx(math.log(4) * up, rel=0.02)
    assert point.slew_fall == approx(math.log(4) * down, rel=0.02)
    # each window closes when the output is within 1% of its rail, ln(100) time
    # constants after the switches turn
    begins = measure.timeline(cell, CLOCK_ARCS, TT, slew, waveform.RAMP).begins
    events = measure.timeline(cell, CLOCK_ARCS, TT, slew, waveform.RAMP).events
    assert point.window_rise == approx(events[0] - begins[0] + math.log(100) * up, rel=0.02)
    assert point.window_fall == approx(events[1] - begins[1] + math.log(100) * down, rel=0.02)


def test_switched_energy_and_leakage(tmp_path):
    cell = CELLS["sds_clock_delay"]
    arc = CLOCK_ARCS[0]
    netlist = read("switch.spice")
    i, j = 1, 1
    slew, load = SLEWS[i], LOADS[j]
    leak_w = TT.vdd ** 2 / LEAK_OHM
    # A rising output takes C·V from VDD through the pull-up, so C·V² of energy,
    # which the run takes off; a falling one discharges to VSS and takes nothing
    load_pj = load * TT.vdd ** 2

    point = measure.run_arcs(tmp_path / "arc", cell, CLOCK_ARCS, TT, slew, load, netlist,
                             step_ps=SWITCH_STEP_PS)[arc]
    assert point.energy_rise == approx(leak_w * point.window_rise * 1e3, abs=0.02 * load_pj)
    assert point.energy_fall == approx(leak_w * point.window_fall * 1e3, abs=0.02 * load_pj)

    leakage = measure.run_leakage(tmp_path / "leakage", cell, TT, netlist, cell.states)
    assert leakage == approx([leak_w * 1e9] * len(cell.states), rel=1e-3)

    found = {("leakage",): leakage, ("capacitance", "A"): (0.01, 0.01),
             ("capacitance", "VCTRL"): (0.004, 0.004)}
    for row in range(len(SLEWS)):
        for column in range(len(LOADS)):
            found[("arcs", CLOCK_ARCS, row, column)] = {arc: point}
    rise, fall = characterise.assemble(cell, TT, found)["internal"][(arc.related, arc.pin)]
    # with the load's C·V² and the leakage taken off, nothing is left
    assert rise[i][j] == approx(0.0, abs=0.02 * load_pj)
    assert fall[i][j] == approx(0.0, abs=0.02 * load_pj)


def test_pair_capacitance_with_the_partner_moving_the_other_way(tmp_path):
    cell = CELLS["sds_data_delay"]
    netlist = read("pair_cap.spice")
    # the coupling capacitor sees twice the swing, as the partner moves the other way
    assert measure.run_capacitance(tmp_path / "a", cell, "A", TT, netlist) == approx(
        (PAIR_A_PF + 2 * PAIR_X_PF,) * 2, rel=0.02)
    assert measure.run_capacitance(tmp_path / "a_n", cell, "A_N", TT, netlist) == approx(
        (PAIR_N_PF + 2 * PAIR_X_PF,) * 2, rel=0.02)


def test_leakage_of_a_resistor(tmp_path):
    cell = CELLS["sds_tap"]
    found = measure.run_leakage(tmp_path, cell, SS, read("tap/sds_tap.spice"), cell.states)
    assert found == approx([SS.vdd ** 2 / TAP_OHM * 1e9], rel=1e-3)


def test_arc_without_an_output_edge_fails(tmp_path):
    cell = CELLS["sds_clock_delay"]
    with pytest.raises(CharError, match="measure out0_0_mid failed"):
        measure.run_arcs(tmp_path, cell, CLOCK_ARCS, TT, SLEWS[0], LOADS[0],
                         read("pin_cap.spice"))


# ------------------------------------------------------------------------------
# Constraints against a sweep
# ------------------------------------------------------------------------------

def works_at(values, kind, supply):
    """The latch's verdict for a rising D, judged apart from run_constraint."""
    level = values["qread"]
    assert min(level, supply - level) < 0.1 * supply, f"Q reads {level} V"
    high = level > supply / 2
    if kind == "setup":
        return high
    return not high and values["qmax"] < supply / 2


def sweep(folder, cell, kind, offsets, netlist):
    def run(offset):
        deck = measure.constraint_deck(cell, TT, kind, "rise", offset)
        values = simulate(folder / f"{offset * 1000:+.0f}ps", deck, {"cell.spice": netlist},
                          ["qread", "qmax"])
        return works_at(values, kind, TT.vdd)

    with ThreadPoolExecutor(max_workers=len(offsets)) as pool:
        return list(pool.map(run, offsets))


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_against_a_sweep(tmp_path, kind):
    cell = CELLS["sds_deskew_latch"]
    netlist = characterise.read_netlist(EXTRACTED, cell)
    boundary, runs = measure.run_constraint(tmp_path / "bisection", cell, TT, kind, "rise", netlist)
    assert runs == len(list((tmp_path / "bisection").iterdir()))

    centre = round(boundary / SWEEP_STEP_NS) * SWEEP_STEP_NS
    offsets = [centre + SWEEP_STEP_NS * (k - SWEEP_POINTS // 2) for k in range(SWEEP_POINTS)]
    works = sweep(tmp_path / "sweep", cell, kind, offsets, netlist)
    assert works == sorted(works) and not works[0] and works[-1], works
    first = works.index(True)
    flip = (offsets[first - 1] + offsets[first]) / 2
    assert abs(flip - boundary) <= SWEEP_STEP_NS
