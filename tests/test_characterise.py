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
from splitdelay.characterise import liberty, measure, verilog
from splitdelay.characterise.cells import CELLS, complement_of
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
    for arc in cell.arcs:
        for i in range(len(SLEWS)):
            for j in range(len(LOADS)):
                shift = 0.01 * i + 0.001 * j
                found[("arc", arc.related, arc.pin, i, j)] = ArcPoint(
                    0.1 + shift, 0.2 + shift, 0.3 + shift, 0.4 + shift, 1.0 + shift, 0.5 + shift)
    if cell.latch:
        constraints = constraints or {("setup", "rise"): 0.030, ("setup", "fall"): -0.020,
                                      ("hold", "rise"): 0.010, ("hold", "fall"): -0.050}
        for (kind, edge), boundary in constraints.items():
            found[("constraint", kind, edge)] = (boundary, 12)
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


def moves(points):
    """Intervals (ns) over which a PWL source moves."""
    return [(min(first[0], second[0]), max(first[0], second[0]))
            for first, second in zip(points, points[1:]) if first[1] != second[1]]


def window(deck, name):
    match = re.search(rf"^\.meas tran {name} integ i\(\S+\) from=(\S+)n to=(\S+)n$", deck,
                      re.MULTILINE)
    assert match, f"no charge measure {name}"
    return float(match.group(1)), float(match.group(2))


def stimulus_decks(cell):
    """(label, deck) of every deck of a cell that carries a PWL source."""
    for arc in cell.arcs:
        for slew in SLEWS:
            yield (f"{arc.related} to {arc.pin} at {slew:g} ns",
                   measure.arc_deck(cell, arc, TT, slew, LOADS[0]))
    for pin in cell.inputs:
        yield f"{pin} capacitance", measure.capacitance_deck(cell, pin, TT)
    if cell.latch:
        for kind, bracket in (("setup", measure.SETUP_BRACKET_NS),
                              ("hold", measure.HOLD_BRACKET_NS)):
            for edge in ("rise", "fall"):
                for offset in bracket:
                    yield (f"{kind} {edge} at {offset:g} ns",
                           measure.constraint_deck(cell, TT, kind, edge, offset))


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

def arc_values():
    return {"in0": 1.0e-9, "out0_mid": 1.10e-9, "out0_a": 1.05e-9, "out0_b": 1.13e-9, "q0": -2e-13,
            "in1": 4.0e-9, "out1_mid": 4.25e-9, "out1_a": 4.20e-9, "out1_b": 4.26e-9, "q1": -1e-13}


def test_arc_point_in_ns_and_pj():
    point = measure.arc_point(arc_values(), 3.3)
    assert point.delay_rise == approx(0.10)
    assert point.delay_fall == approx(0.25)
    assert point.slew_rise == approx(0.08)
    assert point.slew_fall == approx(0.06)
    # 0.2 pC and 0.1 pC delivered by VDD at 3.3 V
    assert point.energy_rise == approx(0.66)
    assert point.energy_fall == approx(0.33)


@pytest.mark.parametrize("later, earlier, name", [
    ("out0_mid", "in0",    "rise delay"),
    ("out1_mid", "in1",    "fall delay"),
    ("out0_b",   "out0_a", "rise transition"),
    ("out1_b",   "out1_a", "fall transition"),
])
@pytest.mark.parametrize("gap, accepted", [(1e-15, True), (0.0, False), (-1e-15, False)])
def test_arc_point_needs_positive_times(later, earlier, name, gap, accepted):
    values = arc_values()
    values[later] = values[earlier] + gap
    if accepted:
        measure.arc_point(values, 3.3)
    else:
        with pytest.raises(CharError, match=name):
            measure.arc_point(values, 3.3)


@pytest.mark.parametrize("name", measure.ARC_MEASURES)
def test_arc_point_refuses_a_missing_measure(name):
    values = arc_values()
    del values[name]
    with pytest.raises(CharError, match=f"no measure {name}"):
        measure.arc_point(values, 3.3)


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
# Assembly
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("boundary", [0.04, -0.04])
def test_margin_by_hand(boundary):
    assert characterise.margin(boundary) == approx(
        characterise.MARGIN_NS + characterise.MARGIN_SHARE * 0.04)
    assert characterise.margin(0.0) == approx(characterise.MARGIN_NS)


def test_assemble_by_hand():
    cell = CELLS["sds_deskew_latch"]
    arc = cell.arcs[0]
    found = runs_of(cell)
    found[("leakage",)] = [10e3, 20e3, 30e3, 40e3]
    result = characterise.assemble(cell, TT, found)
    mean_nw = 25e3

    rise, fall = result["internal"][(arc.related, arc.pin)]
    for i, slew in enumerate(SLEWS):
        deck = measure.arc_deck(cell, arc, TT, slew, LOADS[0])
        begin, end = window(deck, "q0")
        assert window(deck, "q1")[1] - window(deck, "q1")[0] == approx(end - begin, abs=1e-5)
        leak_pj = mean_nw * 1e-9 * (end - begin) * 1e-9 * 1e12
        for j, load in enumerate(LOADS):
            point = found[("arc", arc.related, arc.pin, i, j)]
            assert rise[i][j] == approx(point.energy_rise - load * TT.vdd ** 2 - leak_pj, abs=1e-6)
            assert fall[i][j] == approx(point.energy_fall - leak_pj, abs=1e-6)

    i, j = len(SLEWS) - 1, len(LOADS) - 1
    grid = result["arcs"][(arc.related, arc.pin)]
    assert grid[i][j] is found[("arc", arc.related, arc.pin, i, j)]
    assert result["capacitance"] == {"D": (0.0021, 0.0023), "CK": (0.0021, 0.0023)}
    margin = characterise.MARGIN_NS + characterise.MARGIN_SHARE * 0.020
    assert result["constraints"][("setup", "fall")] == approx(-0.020 + margin)
    assert result["counts"][("setup", "fall")] == (-0.020, 12)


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
    arc, = [arc for arc in cell.arcs if arc.related == latch.clock]
    crowded = []
    for slew in SLEWS:
        deck = measure.arc_deck(cell, arc, TT, slew, LOADS[0])
        found = sources(deck)
        clock = moves(found[measure.node(latch.clock)])
        data = moves(found[measure.node(latch.data_in)])
        assert len(clock) == 4 and len(data) == 2

        # The clock closes, opens, closes and opens; the opening edges are measured
        opening = [(low + high) / 2 for low, high in (clock[1], clock[3])]
        for index, start in enumerate(opening):
            begin, end = window(deck, f"q{index}")
            for low, high in clock:
                if low < end and high > begin and not low < start < high:
                    crowded.append(f"{slew:g} ns: clock edge {low:g} to {high:g} ns "
                                   f"in window {index}")
            for low, high in data:
                if low < end and high > begin:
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
    # both arcs at every slew and the eight constraint decks
    assert mirrored == 2 * len(SLEWS) + 8


# Deck edge times in ns
def test_combinational_deck_times():
    cell = CELLS["sds_clock_delay"]
    deck = measure.arc_deck(cell, cell.arcs[0], TT, 0.06, LOADS[0])
    assert sources(deck)["a"] == [(0, 0), (0.75, 0), (0.85, 3.3), (3.75, 3.3), (3.85, 0)]
    assert ".tran 1p 6.8n 0 1p" in deck


def test_latch_clock_arc_deck_times():
    cell = CELLS["sds_deskew_latch"]
    deck = measure.arc_deck(cell, cell.arcs[1], TT, 0.06, LOADS[0])
    found = sources(deck)
    assert found["ck"] == [(0, 3.3), (0.3, 3.3), (0.4, 0), (2.9, 0), (3, 3.3),
                           (4.55, 3.3), (4.65, 0), (7.15, 0), (7.25, 3.3)]
    assert found["d"] == [(0, 0), (1.6, 0), (1.7, 3.3), (5.85, 3.3), (5.95, 0)]
    assert ".tran 1p 10.2n 0 1p" in deck


@pytest.mark.parametrize("kind, edge, data, watch", [
    ("setup", "rise", [(0, 0), (1.55, 0), (1.65, 3.3)], 1.5),
    ("hold",  "fall", [(0, 3.3), (1.95, 3.3), (2.05, 0)], 1.7),
])
def test_constraint_deck_times(kind, edge, data, watch):
    deck = measure.constraint_deck(CELLS["sds_deskew_latch"], TT, kind, edge, 0.2)
    found = sources(deck)
    assert found["ck"] == [(0, 3.3), (1.75, 3.3), (1.85, 0)]
    assert found["d"] == data
    assert ".meas tran qread find v(q) at=3.8n" in deck
    assert f".meas tran qmax max v(q) from={watch:g}n to=3.8n" in deck
    assert ".tran 1p 3.85037n 0 1p" in deck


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
    assert set(held) == set(cell.inputs) - set(cell.bias) - {pin}
    held[pin] = 0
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
    (tmp_path / "spec").mkdir()
    shutil.copy(SPEC, tmp_path / "spec")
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
    ramp = measure.ramp_ns(slew)
    assert ramp_response(tau, ramp, measure.SLEW_LOW) > ramp / 2
    assert measure.WINDOW_NS > 8 * tau

    point = measure.run_arc(tmp_path, cell, cell.arcs[0], TT, slew, load, read("rc.spice"))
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
    point = measure.run_arc(tmp_path, cell, cell.arcs[0], TT, slew, load, read("switch.spice"))
    # the switches turn at the input's 50% point, so the ramp drops out; pull-up and
    # pull-down differ by a factor 2 to show a swapped edge
    up, down = UP_OHM * load * 1e-3, DOWN_OHM * load * 1e-3
    assert point.delay_rise == approx(math.log(2) * up, rel=0.02)
    assert point.delay_fall == approx(math.log(2) * down, rel=0.02)
    assert point.slew_rise == approx(math.log(4) * up, rel=0.02)
    assert point.slew_fall == approx(math.log(4) * down, rel=0.02)


def test_switched_energy_and_leakage(tmp_path):
    cell = CELLS["sds_clock_delay"]
    arc = cell.arcs[0]
    netlist = read("switch.spice")
    i, j = 1, 1
    slew, load = SLEWS[i], LOADS[j]
    begin, end = window(measure.arc_deck(cell, arc, TT, slew, load), "q0")
    leak_w = TT.vdd ** 2 / LEAK_OHM
    leak_pj = leak_w * (end - begin) * 1e-9 * 1e12
    # A rising output takes C·V from VDD through the pull-up, so C·V² of energy;
    # a falling one discharges to VSS and takes nothing
    load_pj = load * TT.vdd ** 2

    point = measure.run_arc(tmp_path / "arc", cell, arc, TT, slew, load, netlist)
    assert point.energy_rise == approx(load_pj + leak_pj, rel=0.02)
    assert point.energy_fall == approx(leak_pj, rel=0.02)

    leakage = measure.run_leakage(tmp_path / "leakage", cell, TT, netlist, cell.states)
    assert leakage == approx([leak_w * 1e9] * len(cell.states), rel=1e-3)

    found = {("leakage",): leakage, ("capacitance", "A"): (0.01, 0.01),
             ("capacitance", "VCTRL"): (0.004, 0.004)}
    for row in range(len(SLEWS)):
        for column in range(len(LOADS)):
            found[("arc", arc.related, arc.pin, row, column)] = point
    rise, fall = characterise.assemble(cell, TT, found)["internal"][(arc.related, arc.pin)]
    # with the load's C·V² and the leakage taken off, nothing is left
    assert rise[i][j] == approx(0.0, abs=0.02 * load_pj)
    assert fall[i][j] == approx(0.0, abs=0.02 * load_pj)


def test_leakage_of_a_resistor(tmp_path):
    cell = CELLS["sds_tap"]
    found = measure.run_leakage(tmp_path, cell, SS, read("tap/sds_tap.spice"), cell.states)
    assert found == approx([SS.vdd ** 2 / TAP_OHM * 1e9], rel=1e-3)


def test_arc_without_an_output_edge_fails(tmp_path):
    cell = CELLS["sds_clock_delay"]
    with pytest.raises(CharError, match="measure out0_mid failed"):
        measure.run_arc(tmp_path, cell, cell.arcs[0], TT, SLEWS[0], LOADS[0], read("pin_cap.spice"))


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
