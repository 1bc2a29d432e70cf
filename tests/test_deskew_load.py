# ==============================================================================
# test_deskew_load.py
# Deskew latch constraints from lib/ tried with a load on Q
# ==============================================================================

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from splitdelay import corners
from splitdelay.characterise import measure, waveform
from splitdelay.characterise.__main__ import read_netlist
from splitdelay.characterise.cells import CELLS
from splitdelay.characterise.measure import CharError
from splitdelay.spice import JOBS
from splitdelay.sta import StaError, braced, group_body

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIBRARIES = ROOT / "lib"
CONFIG    = ROOT / "signoff" / "splitdelay.toml"
CASES     = ROOT / "tests" / "cases" / "deskew_load"

CELL      = "sds_deskew_latch"
CORNERS   = ("tt", "ss")
LOADS_PF  = measure.LOADS_PF
EDGES     = ("rise", "fall")

TIMING    = re.compile(r"\btiming\s*\(\s*\)\s*\{")
COMMENT   = re.compile(r"/\*.*?\*/", re.DOTALL)


# ------------------------------------------------------------------------------
# Stated constraints
# ------------------------------------------------------------------------------

def timing_groups(body, where):
    return [braced(body, found.end(), f"{where} timing group") for found in TIMING.finditer(body)]


def values(group, table, count, where):
    """The numbers of the one table of that name in a group, row after row."""
    found = re.findall(rf"\b{table}\s*\(\s*\w+\s*\)\s*\{{\s*values\s*\(([^)]*)\)", group)
    if len(found) != 1:
        raise StaError(f"{where}: {len(found)} {table} tables, expected one")
    numbers = [text.strip().strip('"').strip()
               for text in found[0].replace("\\", " ").replace('"', ",").split(",")]
    numbers = [text for text in numbers if text]
    if len(numbers) != count:
        raise StaError(f"{where}: {table} holds {len(numbers)} values, expected {count}")
    try:
        return [float(text) for text in numbers]
    except ValueError:
        raise StaError(f"{where}: {table} holds {' '.join(numbers)!r}, not numbers") from None


def one_value(group, table, where):
    return values(group, table, 1, where)[0]


def stated(text, where):
    """{(kind, data edge): ns} of D's setup and hold to CK falling, and
    ("pulse", "high"): CK's minimum high pulse, from a Liberty file's text."""
    body = group_body(COMMENT.sub(" ", text), "cell", CELL, where)
    found = {}
    for pin, wanted in (("D", ("setup_falling", "hold_falling")), ("CK", ("min_pulse_width",))):
        pin_where = f"{where}: cell {CELL} pin {pin}"
        for group in timing_groups(group_body(body, "pin", pin, f"{where}: cell {CELL}"), pin_where):
            kind = re.search(r"\btiming_type\s*:\s*(\w+)\s*;", group)
            if kind is None or kind.group(1) not in wanted:
                continue
            name = kind.group(1).split("_")[0]
            label = f"{where}: {CELL} {pin} {kind.group(1)}"
            if name == "min":
                keys = {("pulse", "high"): "rise_constraint"}
            else:
                keys = {(name, "rise"): "rise_constraint", (name, "fall"): "fall_constraint"}
            for key, table in keys.items():
                if key in found:
                    raise StaError(f"{label} is given twice")
                found[key] = one_value(group, table, label)
    needed = [(kind, edge) for kind in ("setup", "hold") for edge in EDGES] + [("pulse", "high")]
    missing = [f"{kind} {edge}" for kind, edge in needed if (kind, edge) not in found]
    if missing:
        raise StaError(f"{where}: {CELL} has no {', '.join(missing)}")
    return found


def clock_to_q(text, where, slew_ns, load_pf):
    """{Q edge: ns} of the CK rising to Q table at one slew and load."""
    body = group_body(COMMENT.sub(" ", text), "cell", CELL, where)
    pin = group_body(body, "pin", "Q", f"{where}: cell {CELL}")
    groups = [group for group in timing_groups(pin, f"{where}: cell {CELL} pin Q")
              if re.search(r'\brelated_pin\s*:\s*"?CK"?\s*;', group)]
    if len(groups) != 1:
        raise StaError(f"{where}: {CELL} has {len(groups)} timing groups from CK to Q, expected one")
    row, column = measure.SLEWS_NS.index(slew_ns), measure.LOADS_PF.index(load_pf)
    size = len(measure.SLEWS_NS) * len(measure.LOADS_PF)
    return {edge: values(groups[0], f"cell_{edge}", size, f"{where}: {CELL} CK to Q")[
                row * len(measure.LOADS_PF) + column]
            for edge in EDGES}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def point(folder, corner, kind, edge, load_pf, value_ns, netlist, shape):
    """(works, what was seen, Q's delay after the opening edge or None) of one
    stated constraint, or of a long pulse, with load_pf on Q."""
    cell = CELLS[CELL]
    try:
        if kind in ("pulse", "long"):
            width = value_ns if kind == "pulse" else measure.LONG_PULSE_NS
            works, delay = measure.try_pulse(folder, cell, corner, edge, width, netlist, shape,
                                             load_pf=load_pf)
            return works, f"{width * 1e3:.1f} ps high pulse, data {edge}", delay
        works, offset = measure.try_constraint(folder, cell, corner, kind, edge, value_ns,
                                               netlist, shape, load_pf=load_pf)
        return works, f"data {edge} {offset * 1e3:+.1f} ps from CK falling", None
    except CharError as error:
        return False, str(error), None


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("deskew_load")
    netlist = read_netlist(EXTRACTED, CELLS[CELL])
    shape = waveform.load(CONFIG)
    known = corners.load()
    jobs = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for name in CORNERS:
            path = LIBRARIES / f"splitdelay_{name}.lib"
            limits = stated(path.read_text(), str(path))
            for load in LOADS_PF:
                for kind in ("setup", "hold", "pulse", "long"):
                    for edge in EDGES:
                        value = limits[(kind, edge) if kind in ("setup", "hold") else
                                       ("pulse", "high")]
                        where = folder / f"{name}_{load * 1e3:g}fF_{kind}_{edge}"
                        jobs[name, load, kind, edge] = pool.submit(
                            point, where, known[name], kind, edge, load, value, netlist, shape)
        return {key: job.result() for key, job in jobs.items()}


def check(results, corner, load, kind, edge):
    works, seen, _ = results[corner, load, kind, edge]
    print(f"\n{CELL} {corner}, {load * 1e3:g} fF on Q, stated {kind}: {seen}, "
          f"{'works' if works else 'fails'}")
    assert works, seen


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("load", LOADS_PF)
@pytest.mark.parametrize("corner", CORNERS)
def test_stated_setup_takes_the_new_data(results, corner, load, edge):
    check(results, corner, load, "setup", edge)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("load", LOADS_PF)
@pytest.mark.parametrize("corner", CORNERS)
def test_stated_hold_keeps_the_old_data(results, corner, load, edge):
    check(results, corner, load, "hold", edge)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("load", LOADS_PF)
@pytest.mark.parametrize("corner", CORNERS)
def test_stated_high_pulse_takes_data(results, corner, load, edge):
    check(results, corner, load, "pulse", edge)


# The characterisation takes the minimum pulse with Q open. With 15 fF or more
# on Q, Q comes more than 1% later after that pulse than after a long one.
PUSHED_OUT_PF = (0.015, 0.035)
PUSH_MISS = "with {:g} fF on Q the stated pulse delays Q by more than 1% against a long pulse"


def pushed_out(load):
    if load not in PUSHED_OUT_PF:
        return load
    # Only the comparison may fail: a run without a delay still fails the test
    return pytest.param(load, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                      reason=PUSH_MISS.format(load * 1e3)))


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("load", [pushed_out(load) for load in LOADS_PF])
@pytest.mark.parametrize("corner", CORNERS)
def test_stated_high_pulse_delays_q_little(results, corner, load, edge):
    _, short_seen, short = results[corner, load, "pulse", edge]
    _, long_seen, long = results[corner, load, "long", edge]
    if short is None or long is None:
        pytest.fail(f"Q has no delay: {short_seen}; {long_seen}")
    print(f"\n{CELL} {corner}, {load * 1e3:g} fF on Q, data {edge}: Q {short * 1e3:.1f} ps "
          f"after the stated pulse opens, {long * 1e3:.1f} ps after a long one "
          f"({short / long - 1:+.2%})")
    assert short <= (1 + measure.PUSH_OUT_SHARE) * long


# Q's delay after a long pulse is the Liberty's CK to Q arc, taken by another
# deck, at the table point of the pulse's own edges and 6 fF
ARC_SLEW_NS = measure.CONSTRAINT_SLEW_NS
ARC_LOAD_PF = 0.006
ARC_LIMIT_PS = 1.0


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_long_pulse_delay_against_the_liberty(results, corner, edge):
    path = LIBRARIES / f"splitdelay_{corner}.lib"
    table = clock_to_q(path.read_text(), str(path), ARC_SLEW_NS, ARC_LOAD_PF)[edge]
    _, seen, delay = results[corner, ARC_LOAD_PF, "long", edge]
    if delay is None:
        pytest.fail(f"Q has no delay: {seen}")
    print(f"\n{CELL} {corner}, CK rising to Q {edge}: {delay * 1e3:.2f} ps after a long pulse, "
          f"{table * 1e3:.2f} ps in {path.name}")
    assert abs(delay - table) * 1e3 <= ARC_LIMIT_PS


# ------------------------------------------------------------------------------
# Reader of the stated constraints
# ------------------------------------------------------------------------------

def test_reader_finds_the_hand_written_cell():
    found = stated((CASES / "deskew.lib").read_text(), "deskew.lib")
    assert found == {("setup", "rise"): -0.0394, ("setup", "fall"): 0.1101,
                     ("hold", "rise"): 0.0488, ("hold", "fall"): -0.0884,
                     ("pulse", "high"): 0.2195}


@pytest.mark.parametrize("change, message", [
    (("setup_falling", "hold_rising"), "has no setup rise, setup fall"),
    (("min_pulse_width", "minimum_period"), "has no pulse high"),
    (('"0.11010"', '"0.11010, 0.12"'), "holds 2 values"),
    (('"0.04880"', '"early"'), "not numbers"),
    (("timing_type : hold_falling;", "timing_type : setup_falling;"), "given twice"),
    (("cell (sds_deskew_latch)", "cell (sds_other)"), "no cell sds_deskew_latch"),
])
def test_reader_refuses_a_garbled_cell(change, message):
    text = (CASES / "deskew.lib").read_text().replace(*change)
    with pytest.raises(StaError, match=message):
        stated(text, "deskew.lib")


def test_reader_finds_the_clock_to_q_point():
    found = clock_to_q((CASES / "deskew.lib").read_text(), "deskew.lib", 0.06, 0.006)
    assert found == {"rise": 0.411, "fall": 0.311}


@pytest.mark.parametrize("change, message", [
    (('"0.401, 0.411, 0.421, 0.431", \\\n', ""), "holds 12 values, expected 16"),
    (("cell_fall (delay_template)", "fall_transition (delay_template)"), "0 cell_fall tables"),
    (('related_pin : "D";', 'related_pin : "CK";'), "2 timing groups from CK to Q"),
    (('"0.301, 0.311', '"0.301, late'), "not numbers"),
])
def test_clock_to_q_reader_refuses_a_garbled_table(change, message):
    text = (CASES / "deskew.lib").read_text()
    assert change[0] in text
    with pytest.raises(StaError, match=message):
        clock_to_q(text.replace(*change), "deskew.lib", 0.06, 0.006)


def test_a_negative_load_is_refused():
    with pytest.raises(CharError, match="negative"):
        measure.output_load(-0.001)


@pytest.mark.parametrize("load, line", [(0.0, None), (0.035, "CLq q 0 0.035p")])
def test_the_decks_carry_the_load_on_q(load, line):
    cell = CELLS[CELL]
    tt = corners.load()["tt"]
    for deck in (measure.constraint_deck(cell, tt, "setup", "rise", 0.1, load_pf=load),
                 measure.pulse_deck(cell, tt, "rise", 0.3, load_pf=load)):
        loads = [text for text in deck.splitlines() if text.startswith("CL")]
        assert loads == ([line] if line else [])
