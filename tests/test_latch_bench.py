# ==============================================================================
# test_latch_bench.py
# Tests for the sampling latch flip offset bench
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from splitdelay.bench import latch
from splitdelay.bench import BenchError
from splitdelay.bench.latch import (
    CLOCK_PS, READ_PS, SETTLE_PS, STEP_MOVE, STOP_PS, SWEEP_MATCH, Bracket, Flip, Point, Run,
    Runner, Study, bench_files, bisect, cell_netlists, checked_flip, checks, deck, find_flip,
    level, read_log, read_run, report, rf_target, run_study, step_count, sweep_delays,
    sweep_flip,
)
from splitdelay.corners import Corner
from splitdelay.spice import Netlist, SpiceError

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "latch"
NETLISTS = CASES / "netlists"

TT = Corner("tt", "tt", 3.3, 27, 1.82)
SS = Corner("ss", "ss", 3.0, 125, 1.84)


class Decide:
    """Gives early until the flip, then the other value, and keeps every call."""

    def __init__(self, flip, early=True):
        self.flip  = flip
        self.early = early
        self.calls = []

    def __call__(self, value):
        self.calls.append(value)
        return self.early if value < self.flip else not self.early


def run(delay, offset, high, clock=775.0):
    return Run(delay, clock, clock + offset, 3.3 if high else 0.0, high)


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("early", [True, False])
def test_flip_found_within_resolution(early):
    decide = Decide(123.456, early)
    bracket = bisect(decide, 0.0, 300.0, 0.1)
    assert bracket.low < 123.456 <= bracket.high
    assert bracket.high - bracket.low <= 0.1
    assert bracket.early is early and bracket.late is (not early)
    assert bracket.runs == len(decide.calls) == 2 + 12
    assert decide.calls[:2] == [0.0, 300.0]


@pytest.mark.parametrize("flip", [0.01, 299.99])
def test_flip_just_inside_each_end(flip):
    bracket = bisect(Decide(flip), 0.0, 300.0, 0.1)
    assert bracket.low < flip <= bracket.high
    assert bracket.high - bracket.low <= 0.1


@pytest.mark.parametrize("flip", [-0.01, 0.0, 300.01])
def test_flip_just_outside_the_bracket_raises(flip):
    # A flip at the low end itself leaves both ends on the late side
    with pytest.raises(BenchError, match="no flip between 0 and 300"):
        bisect(Decide(flip), 0.0, 300.0, 0.1)


@pytest.mark.parametrize("outcome", [True, False])
def test_no_flip_raises_after_the_two_ends(outcome):
    calls = []

    def decide(value):
        calls.append(value)
        return outcome

    with pytest.raises(BenchError, match=f"both ends give {outcome}"):
        bisect(decide, 10.0, 20.0, 0.1)
    assert calls == [10.0, 20.0]


@pytest.mark.parametrize("failing_call", [1, 2, 3, 7])
def test_decide_raising_propagates(failing_call):
    calls = []

    def decide(value):
        calls.append(value)
        if len(calls) == failing_call:
            raise BenchError(f"run {len(calls)} failed")
        return value < 50.0

    with pytest.raises(BenchError, match=f"run {failing_call} failed"):
        bisect(decide, 0.0, 300.0, 0.1)
    assert len(calls) == failing_call


def test_resolution_larger_than_the_bracket_runs_only_the_ends():
    decide = Decide(2.0)
    bracket = bisect(decide, 0.0, 5.0, 10.0)
    assert (bracket.low, bracket.high, bracket.runs) == (0.0, 5.0, 2)
    assert decide.calls == [0.0, 5.0]


@pytest.mark.parametrize("width, steps", [
    (300.0, 12), (800.0, 13), (819.2, 13), (819.21, 14),
    (0.1, 0), (0.1001, 1), (0.4, 2), (0.4001, 3), (0.05, 0),
])
def test_step_count_by_width(width, steps):
    assert step_count(width, 0.1) == steps


@pytest.mark.parametrize("low, high, resolution, message", [
    (5.0, 5.0, 0.1, "is empty"),
    (6.0, 5.0, 0.1, "is empty"),
    (0.0, 5.0, 0.0, "not positive"),
    (0.0, 5.0, -0.1, "not positive"),
    (math.nan, 5.0, 0.1, "low end is nan"),
    (0.0, math.inf, 0.1, "high end is inf"),
    (0.0, 5.0, math.nan, "resolution is nan"),
])
def test_bad_bracket_raises_before_any_run(low, high, resolution, message):
    decide = Decide(2.0)
    with pytest.raises(BenchError, match=message):
        bisect(decide, low, high, resolution)
    assert decide.calls == []


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("q, high", [(1.981, True), (3.3, True), (1.319, False), (0.0, False)])
def test_q_clear_of_the_mid_band(q, high):
    assert level(q, 3.3, "run") is high


@pytest.mark.parametrize("q", [1.979, 1.65, 1.321, math.nan])
def test_q_in_the_mid_band_raises(q):
    with pytest.raises(BenchError, match="run: Q is"):
        level(q, 3.3, "run")


def test_good_log_gives_a_run():
    result = read_log((CASES / "good.log").read_text(), 100.0, 3.3, "tt/rise_0/step_00")
    assert result.clock == pytest.approx(775.120)
    assert result.data == pytest.approx(365.394)
    assert result.offset == pytest.approx(365.394 - 775.120)
    assert result.q == 3.3 and result.high


@pytest.mark.parametrize("case, message", [
    ("garbled.log",   "data_cross gave '3.65394e-1O', not a number"),
    ("missing.log",   "no result for measure q_end"),
    ("failed.log",    "measure q_end failed"),
    ("aborted.log",   "the simulation was aborted"),
    ("unsettled.log", "Q is 1.650 V"),
])
def test_bad_logs_raise_naming_the_run(case, message):
    with pytest.raises(SpiceError, match=re.escape(message)) as caught:
        read_log((CASES / case).read_text(), 100.0, 3.3, "tt/rise_0/step_03")
    assert "tt/rise_0/step_03" in str(caught.value)


def test_empty_log_raises():
    with pytest.raises(SpiceError, match="no result for measure ck_cross"):
        read_log("", 100.0, 3.3, "run")


def measures(clock_ps, data_ps=900.0, q=3.3):
    return {"ck_cross": clock_ps * 1e-12, "data_cross": data_ps * 1e-12, "q_end": q}


def test_ck_read_exactly_the_settling_time_before_q_passes():
    result = read_run(measures(READ_PS - SETTLE_PS - 0.01), 500.0, 3.3, "run")
    assert result.high


def test_ck_too_late_for_q_to_settle_raises():
    with pytest.raises(BenchError, match="under the 2000 ps it needs to settle"):
        read_run(measures(READ_PS - SETTLE_PS + 0.01), 500.0, 3.3, "run")


@pytest.mark.parametrize("clock, data, name", [
    (-1.0, 900.0, "CK"), (775.0, 0.0, "D/D_N"), (775.0, READ_PS + 1.0, "D/D_N"),
    (math.nan, 900.0, "CK"),
])
def test_crossing_outside_the_run_raises(clock, data, name):
    with pytest.raises(BenchError, match=re.escape(f"{name} crossing")):
        read_run(measures(clock, data), 500.0, 3.3, "run")


# ------------------------------------------------------------------------------
# Flips and the sweep
# ------------------------------------------------------------------------------

def bracket_of(early, late):
    return Bracket(early.delay, late.delay, early, late, 15, (early, late))


def test_flip_offset_is_the_mean_of_the_bounding_runs():
    flip = checked_flip(Point(TT, "rise", 0), bracket_of(run(532.8, 23.10, True),
                                                         run(532.9, 23.20, False)), 0.1, "run")
    assert flip.offset == pytest.approx(23.15)
    assert flip.centre == pytest.approx(532.85)


@pytest.mark.parametrize("edge, early_high", [("rise", False), ("fall", True)])
def test_early_data_that_was_not_taken_raises(edge, early_high):
    bracket = bracket_of(run(532.8, 23.1, early_high), run(532.9, 23.2, not early_high))
    with pytest.raises(BenchError, match="the latch did not take D"):
        checked_flip(Point(TT, edge, 0), bracket, 0.1, "run")


@pytest.mark.parametrize("late_offset, good", [(23.299, True), (23.301, False), (22.901, True),
                                               (22.899, False)])
def test_bounding_runs_at_most_twice_the_resolution_apart(late_offset, good):
    bracket = bracket_of(run(532.8, 23.1, True), run(532.9, late_offset, False))
    if good:
        checked_flip(Point(TT, "rise", 0), bracket, 0.1, "run")
    else:
        with pytest.raises(BenchError, match="over twice the 0.1 ps resolution"):
            checked_flip(Point(TT, "rise", 0), bracket, 0.1, "run")


def test_sweep_delays_are_one_ps_apart_around_the_centre():
    delays = sweep_delays(532.85)
    assert len(delays) == 11
    assert delays[0] == pytest.approx(527.85) and delays[-1] == pytest.approx(537.85)
    assert delays[5] == 532.85
    assert all(b - a == pytest.approx(1.0) for a, b in zip(delays, delays[1:]))


@pytest.mark.parametrize("early", [True, False])
@pytest.mark.parametrize("order", [1, -1])
def test_sweep_flip_in_either_order(early, order):
    runs = [run(500.0 + step, 20.0 + step, early if step < 3 else not early) for step in range(6)]
    assert sweep_flip(runs[::order]) == pytest.approx(22.5)


@pytest.mark.parametrize("outcome", [True, False])
def test_sweep_without_a_flip_raises(outcome):
    runs = [run(500.0 + step, 20.0 + step, outcome) for step in range(6)]
    with pytest.raises(BenchError, match="never flips"):
        sweep_flip(runs)


def test_sweep_flipping_twice_raises():
    runs = [run(500.0 + step, 20.0 + step, step in (2, 3)) for step in range(6)]
    with pytest.raises(BenchError, match="flips 2 times"):
        sweep_flip(runs)


def test_sweep_of_one_run_raises():
    with pytest.raises(BenchError, match="at least two runs"):
        sweep_flip([run(500.0, 20.0, True)])


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target, value, met", [
    (rf_target(20.0), 0.999, True), (rf_target(20.0), 1.0, False), (rf_target(20.0), 1.001, False),
    (SWEEP_MATCH, 1.0, True), (SWEEP_MATCH, 1.001, False),
    (STEP_MOVE, 0.0199, True), (STEP_MOVE, 0.02, False),
])
def test_targets_just_past_each_limit(target, value, met):
    assert target.met(value) is met


def test_rf_limit_follows_the_spacing():
    assert rf_target(20.0).limit == "under 1 ps"
    assert rf_target(40.0).met(1.5)


def test_target_of_nan_raises():
    with pytest.raises(BenchError, match="not a finite figure"):
        rf_target(20.0).met(math.nan)


# ------------------------------------------------------------------------------
# Decks and netlists
# ------------------------------------------------------------------------------

def instances(text, cell):
    return [line.split()[1:-1] for line in text.splitlines()
            if line.startswith("X") and line.split()[-1] == cell]


@pytest.mark.parametrize("loads", [0, 2])
def test_deck_drives_the_latch_through_the_elements(loads):
    text = deck(Point(TT, "rise", loads), 512.25)
    assert instances(text, "sds_sample_latch") == [["d", "d_n", "ck", "q", "vdd", "vss"]]
    assert instances(text, "sds_data_delay") == [
        ["a", "a_n", "d1", "d1_n", "vdd", "vss"], ["d1", "d1_n", "d", "d_n", "vdd", "vss"],
        ["d", "d_n", "d3", "d3_n", "vdd", "vss"]]
    assert instances(text, "sds_clock_delay") == [
        ["c0", "vctrl", "c1", "vdd", "vss"], ["c1", "vctrl", "ck", "vdd", "vss"],
        ["ck", "vctrl", "c3", "vdd", "vss"]]
    assert instances(text, "latch_clock_pin") == [["ck", "vdd", "vss"]]
    assert instances(text, "flop_data_pin") == [["q", "vdd", "vss"]] * loads


def test_deck_sources_and_measures():
    text = deck(Point(SS, "fall", 0), 512.25).splitlines()
    assert "VA a vss pwl(0 3 512.250000p 3 562.250000p 0)" in text
    assert "VAN a_n vss pwl(0 0 512.250000p 0 562.250000p 3)" in text
    assert f"VCK c0 vss pwl(0 0 {CLOCK_PS:.6f}p 0 {CLOCK_PS + 50:.6f}p 3)" in text
    assert "VC vctrl vss 1.84" in text
    assert ".lib cornerMOShv.lib mos_ss" in text and ".temp 125" in text
    assert ".meas tran ck_cross when v(ck)=1.5 rise=1" in text
    assert ".meas tran data_cross when v(d)=v(d_n) cross=1" in text
    assert f".meas tran q_end find v(q) at={READ_PS:g}p" in text
    assert "set num_threads=1" in text and "set rndseed=1" in text


@pytest.mark.parametrize("step, line", [(1.0, f".tran 1p {STOP_PS:g}p 0 1p"),
                                        (0.5, f".tran 0.5p {STOP_PS:g}p 0 0.5p")])
def test_deck_has_a_maximum_step(step, line):
    assert line in deck(Point(TT, "rise", 0), 500.0, step).splitlines()


def test_stop_time_is_off_the_picosecond_grid():
    assert STOP_PS % 0.5 != 0
    assert STOP_PS > READ_PS


def test_q_load_has_the_deskew_data_pin_sizes():
    assert "sg13_hv_nmos w=0.5u l=0.45u" in latch.Q_LOAD
    assert "sg13_hv_pmos w=1.0u l=0.45u" in latch.Q_LOAD
    files = bench_files(cell_netlists(NETLISTS / "good"))
    assert ".subckt latch_clock_pin" in files["loads.spice"]
    assert ".subckt flop_data_pin" in files["loads.spice"]


def test_every_cell_comes_from_the_one_folder():
    netlists = cell_netlists(NETLISTS / "good")
    assert list(netlists) == ["sds_data_delay", "sds_clock_delay", "sds_sample_latch"]
    assert all(netlist.path.parent == NETLISTS / "good" for netlist in netlists.values())
    assert netlists["sds_sample_latch"].rewritten == 2
    assert netlists["sds_data_delay"].rewritten == 0
    cells = bench_files(netlists)["cells.spice"]
    assert "XMP_B QB S VDD VDD sg13_hv_pmos" in cells
    for cell in netlists:
        assert f".subckt {cell} " in cells


@pytest.mark.parametrize("folder, message", [
    ("wrong_ports", "ports D_N D CK Q VDD VSS, expected D D_N CK Q VDD VSS"),
    ("missing",     "sds_sample_latch"),
    ("garbled",     "no .subckt line"),
    ("nothing",     "sds_data_delay"),
])
def test_bad_netlist_folder_raises(folder, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        cell_netlists(NETLISTS / folder)


# ------------------------------------------------------------------------------
# Runs with a stand-in simulator
# ------------------------------------------------------------------------------

CK_PS   = 775.0
PATH_PS = 265.0
TITLE   = re.compile(r"^\* sample latch, (\w+), data (\w+), (\d) Q loads, data at (\S+) ps, "
                     r"step (\S+) ps$", re.MULTILINE)


def stand_in(flips, step_move=0.003, sweep_move=0.0, upset=()):
    """A simulator whose latch flips at the given pin offsets, and its call log.

    Sweep runs see the flip moved by sweep_move, and those named in upset
    give the other Q."""
    calls = []

    def simulate(folder, text, files, names):
        corner, edge, loads, delay, step = TITLE.search(text).groups()
        folder = Path(folder)
        calls.append((folder, float(delay)))
        supply = {"tt": 3.3, "ss": 3.0}[corner]
        flip = flips[(corner, edge, int(loads))] + (step_move if float(step) < 1 else 0.0)
        if folder.name.startswith("sweep"):
            flip += sweep_move
        offset = float(delay) + PATH_PS - CK_PS
        taken = (offset < flip) != (folder.name in upset)
        high = taken if edge == "rise" else not taken
        return {"ck_cross": CK_PS * 1e-12, "data_cross": (float(delay) + PATH_PS) * 1e-12,
                "q_end": supply if high else 0.0}

    return simulate, calls


FLIPS = {("tt", "rise", 0): 23.15, ("tt", "fall", 0): 23.26, ("tt", "rise", 2): 24.40,
         ("tt", "fall", 2): 24.35, ("ss", "rise", 0): 18.02, ("ss", "fall", 0): 18.10,
         ("ss", "rise", 2): 19.01, ("ss", "fall", 2): 19.20}


def test_runner_numbers_its_folders(monkeypatch, tmp_path):
    simulate, calls = stand_in(FLIPS)
    monkeypatch.setattr(latch, "simulate", simulate)
    runner = Runner(Point(TT, "rise", 0), tmp_path / "tt" / "rise_0", {})
    first, second = runner(500.0), runner(600.0)
    assert [folder.name for folder, _ in calls] == ["step_00", "step_01"]
    assert first.high and not second.high
    assert first.offset == pytest.approx(500.0 + PATH_PS - CK_PS)


def test_find_flip_with_the_stand_in(monkeypatch, tmp_path):
    simulate, calls = stand_in(FLIPS)
    monkeypatch.setattr(latch, "simulate", simulate)
    flip = find_flip(Point(TT, "fall", 2), tmp_path, {})
    assert flip.offset == pytest.approx(24.35, abs=0.05)
    assert flip.runs == len(calls) == 15
    assert calls[0][1] == CLOCK_PS + latch.EARLY_PS
    assert calls[1][1] == CLOCK_PS + latch.LATE_PS
    assert {folder.parent for folder, _ in calls} == {tmp_path / "tt" / "fall_2"}


def test_study_with_the_stand_in(monkeypatch, tmp_path):
    simulate, calls = stand_in(FLIPS)
    monkeypatch.setattr(latch, "simulate", simulate)
    study, errors = run_study([TT, SS], tmp_path, {}, jobs=3)
    assert errors == []
    for (corner, edge, loads), value in FLIPS.items():
        assert study.flip(corner, edge, loads).offset == pytest.approx(value, abs=0.05)
    assert study.rise_fall("ss", 2) == pytest.approx(19.01 - 19.20, abs=0.1)
    assert study.load_effect("tt", "rise") == pytest.approx(24.40 - 23.15, abs=0.1)
    assert len(study.sweep) == 11
    assert study.swept == pytest.approx(23.15, abs=0.55)
    assert study.fine[1.0].offset == pytest.approx(23.15, abs=0.01)
    assert study.step_move == pytest.approx(0.003, abs=0.01)
    assert study.transients == len(calls) == 8 * 15 + 11 + 2 * 8
    assert len({folder for folder, _ in calls}) == len(calls)
    assert all(target.met(value) for target, _, value, _ in checks(study, rf_target(20.0)))


def test_study_stops_on_a_failed_bisection(monkeypatch, tmp_path):
    flips = dict(FLIPS)
    flips[("ss", "fall", 0)] = 900.0
    simulate, _ = stand_in(flips)
    monkeypatch.setattr(latch, "simulate", simulate)
    study, errors = run_study([TT, SS], tmp_path, {}, jobs=3)
    assert study is None
    assert len(errors) == 1 and "no flip between" in errors[0]


def fake_study(rise_fall_ps=0.11):
    flips = {}
    for corner in (TT, SS):
        for edge in ("rise", "fall"):
            for loads in (0, 2):
                offset = 23.0 + loads * 0.6 + (rise_fall_ps if edge == "rise" else 0.0)
                early, late = run(532.8, offset - 0.05, edge == "rise"), run(532.9, offset + 0.05, edge != "rise")
                flips[Point(corner, edge, loads)] = Flip(
                    Point(corner, edge, loads),
                    Bracket(532.8, 532.9, early, late, 15,
                            (run(100.0, -410.0, edge == "rise"), run(900.0, 390.0, edge != "rise"))))
    point = Point(TT, "rise", 0)
    centre = flips[point].offset
    sweep = [run(528.0 + step, centre - 5.3 + step, step <= 5) for step in range(11)]
    fine = {1.0: flips[point], 0.5: flips[point]}
    return Study({"tt": TT, "ss": SS}, flips, sweep, fine, 754.0)


def test_rise_fall_is_judged_in_both_orders():
    target = rf_target(20.0)
    for value in (1.2, -1.2):
        found = [(name, where, met) for name, where, met in
                 ((t.name, w, t.met(v)) for t, w, v, _ in checks(fake_study(value), target))
                 if name == "latch_rf"]
        assert len(found) == 4 and not any(met for _, _, met in found)
    assert fake_study(-1.2).rise_fall("tt", 0) == pytest.approx(-1.2)
    assert fake_study(1.2).rise_fall("tt", 0) == pytest.approx(1.2)


def test_report_names_the_command_netlists_and_verdicts(tmp_path):
    netlists = cell_netlists(NETLISTS / "good")
    text = report(fake_study(1.2), "python3 -m splitdelay.bench.latch --report r.md", netlists,
                  tmp_path, rf_target(20.0), 4)
    assert text.startswith("<!-- Written by splitdelay.bench.latch, from "
                           "`python3 -m splitdelay.bench.latch --report r.md`.")
    assert "| tt     |       0 |    +24.20 |    +23.00 |            +1.20 | not met |" in text
    assert "latch_rf at tt, 0 Q loads (1.20 ps against under 1 ps)" in text
    assert "| sds_sample_latch | " in text and "|                 2 |" in text
    assert "The study ran 161 transients with 4 workers in 12 min 34 s of wall time." in text
    assert "| tt     | rise      |       0 | -410 to +390 |" in text


def test_report_of_met_figures(tmp_path):
    netlists = cell_netlists(NETLISTS / "good")
    text = report(fake_study(0.11), "command", netlists, tmp_path, rf_target(20.0), 4)
    assert "Every target in the table is met." in text
    assert "+0.11 | met " in text
    assert "M lines of sg13_hv_nmos and sg13_hv_pmos are rewritten" in text
    extracted = {cell: Netlist(netlist.path, netlist.text, 0) for cell, netlist in netlists.items()}
    text = report(fake_study(0.11), "command", extracted, tmp_path, rf_target(20.0), 4)
    assert "already call the kit's subcircuits and are included unchanged" in text


# Pin offsets of the report study, each with a third decimal so that the
# precision of every figure shows
REPORT_FLIPS = {("tt", "rise", 0): 23.184, ("tt", "rise", 2): 23.713, ("tt", "fall", 0): 23.262,
                ("tt", "fall", 2): 23.641, ("ss", "rise", 0): 18.026, ("ss", "rise", 2): 17.853,
                ("ss", "fall", 0): 18.109, ("ss", "fall", 2): 19.188}
REPORT_ENDS  = {"tt": (-376.8, 423.2), "ss": (-381.6, 418.4)}


def report_study():
    corners = {"tt": TT, "ss": SS}
    flips = {}
    for (name, edge, loads), offset in REPORT_FLIPS.items():
        point, taken = Point(corners[name], edge, loads), edge == "rise"
        first, last = REPORT_ENDS[name]
        flips[point] = Flip(point, Bracket(532.8, 532.9, run(532.8, offset - 0.05, taken),
                                           run(532.9, offset + 0.05, not taken), 15,
                                           (run(100.0, first, taken), run(900.0, last, not taken))))

    # Sweep flips between its fifth and sixth runs, 0.427 ps early
    sweep = [Run(527.613 + step, CK_PS, CK_PS + 18.257 + step, 3.287 if step < 5 else 0.013,
                 step < 5) for step in range(11)]

    point = Point(TT, "rise", 0)
    fine = {1.0: Flip(point, Bracket(532.83, 532.84, run(532.83, 23.171, True),
                                     run(532.84, 23.181, False), 8)),
            0.5: Flip(point, Bracket(532.83, 532.84, run(532.83, 23.1794, True),
                                     run(532.84, 23.1894, False), 9))}
    return Study(corners, flips, sweep, fine, 348.0)


def report_text():
    return report(report_study(), "command", cell_netlists(NETLISTS / "good"),
                  ROOT / "build" / "bench" / "latch", rf_target(20.0), 8)


def section(text, number):
    """Lines of one numbered section, from its heading to the next heading."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"## {number} "))
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("## ")),
               len(lines))
    return lines[start:end]


def test_report_states_the_q_thresholds():
    assert ("The clock source edge starts at 400 ps in every run, and only the data source edge "
            "is moved. Q is read at 3400 ps, at least 2000 ps after CK crosses half the supply. "
            "Q above 60% of the supply is read as high and below 40% as low, and a run whose Q "
            "lies in between fails. The transient has a maximum step of 1 ps, and every ngspice "
            "run uses one thread.") in section(report_text(), 1)


def test_report_bisection_section():
    lines = section(report_text(), 2)
    assert ("Each offset is found by bisection of the data source edge from 300 ps before to 500 "
            "ps after the clock source edge. Both ends are run first, and a bracket whose ends give "
            "the same Q fails. The 800 ps bracket is then halved 13 times, to 0.098 ps, within the "
            "0.1 ps resolution. The offset is the mean of the pin offsets of the two runs that bound "
            "the final bracket (the early and late runs below), and those two must lie within 0.2 "
            "ps of each other. The table gives the starting bracket as pin offsets, and the "
            "transients include both ends.") in lines
    assert lines[-11:] == [
        "| Corner | Data edge | Q loads | Bracket (ps) | Early run (ps) | Late run (ps) | Flip offset (ps) | Transients |",
        "|--------|-----------|--------:|-------------:|---------------:|--------------:|-----------------:|-----------:|",
        "| tt     | rise      |       0 | -377 to +423 |         +23.13 |        +23.23 |           +23.18 |         15 |",
        "| tt     | rise      |       2 | -377 to +423 |         +23.66 |        +23.76 |           +23.71 |         15 |",
        "| tt     | fall      |       0 | -377 to +423 |         +23.21 |        +23.31 |           +23.26 |         15 |",
        "| tt     | fall      |       2 | -377 to +423 |         +23.59 |        +23.69 |           +23.64 |         15 |",
        "| ss     | rise      |       0 | -382 to +418 |         +17.98 |        +18.08 |           +18.03 |         15 |",
        "| ss     | rise      |       2 | -382 to +418 |         +17.80 |        +17.90 |           +17.85 |         15 |",
        "| ss     | fall      |       0 | -382 to +418 |         +18.06 |        +18.16 |           +18.11 |         15 |",
        "| ss     | fall      |       2 | -382 to +418 |         +19.14 |        +19.24 |           +19.19 |         15 |",
        "",
    ]


def test_report_load_section():
    assert section(report_text(), 4) == [
        "## 4 Load on Q",
        "",
        "The table gives the move of the flip offset from 0 to 2 loads on Q. Like rise − fall, "
        "each move is known to 0.1 ps.",
        "",
        "| Corner | Data edge | 0 loads (ps) | 2 loads (ps) | 2 − 0 (ps) |",
        "|--------|-----------|-------------:|-------------:|-----------:|",
        "| tt     | rise      |       +23.18 |       +23.71 |      +0.53 |",
        "| tt     | fall      |       +23.26 |       +23.64 |      +0.38 |",
        "| ss     | rise      |       +18.03 |       +17.85 |      -0.17 |",
        "| ss     | fall      |       +18.11 |       +19.19 |      +1.08 |",
        "",
    ]


def test_report_sweep_section():
    assert section(report_text(), 5) == [
        "## 5 Sweep cross-check",
        "",
        "At tt with rising data and 0 loads on Q, the data source edge was also swept in 1 ps "
        "steps, from 5 ps before to 5 ps after the middle of the final bracket. The runs are listed "
        "below, with the source edge given from the clock source edge.",
        "",
        "| Data source edge (ps) | Pin offset (ps) | Q (V) | Q read as |",
        "|----------------------:|----------------:|------:|-----------|",
        "|               +127.61 |          +18.26 |  3.29 | high      |",
        "|               +128.61 |          +19.26 |  3.29 | high      |",
        "|               +129.61 |          +20.26 |  3.29 | high      |",
        "|               +130.61 |          +21.26 |  3.29 | high      |",
        "|               +131.61 |          +22.26 |  3.29 | high      |",
        "|               +132.61 |          +23.26 |  0.01 | low       |",
        "|               +133.61 |          +24.26 |  0.01 | low       |",
        "|               +134.61 |          +25.26 |  0.01 | low       |",
        "|               +135.61 |          +26.26 |  0.01 | low       |",
        "|               +136.61 |          +27.26 |  0.01 | low       |",
        "|               +137.61 |          +28.26 |  0.01 | low       |",
        "",
        "The sweep flips once, and its flip is taken as the mean of the pin offsets of the two runs "
        "either side, +22.76 ps. The bisection gave +23.18 ps, so the two differ by -0.43 ps "
        "against a limit of at most 1 ps. The middle run of the sweep lies on the bisected flip, so "
        "methods that agree differ by about half a sweep step.",
        "",
    ]


def test_report_time_step_section():
    assert section(report_text(), 6) == [
        "## 6 Time step",
        "",
        "At the same point the flip was bisected again at 0.01 ps resolution, from 0.25 ps before "
        "to 0.25 ps after the final bracket of section 2, once with a maximum step of 1 ps and once "
        "with 0.5 ps.",
        "",
        "| Maximum step (ps) | Early run (ps) | Late run (ps) | Flip offset (ps) | Transients |",
        "|------------------:|---------------:|--------------:|-----------------:|-----------:|",
        "|                 1 |        +23.171 |       +23.181 |          +23.176 |          8 |",
        "|               0.5 |        +23.179 |       +23.189 |          +23.184 |          9 |",
        "",
        "Halving the step moves the flip by +0.008 ps against a limit of under 0.02 ps.",
        "",
    ]


def test_report_aligns_each_table_column():
    rules = [line for line in report_text().splitlines() if line.startswith("|-")]
    assert rules == [
        "|--------|--------|-----------:|----------------:|----------:|",
        "|------------------------|------------:|------------:|",
        "|--------|-----------|--------:|-------------:|---------------:|--------------:|-----------------:|-----------:|",
        "|--------|--------:|----------:|----------:|-----------------:|---------|",
        "|--------|-----------|-------------:|-------------:|-----------:|",
        "|----------------------:|----------------:|------:|-----------|",
        "|------------------:|---------------:|--------------:|-----------------:|-----------:|",
        "|------------------|--------------------------------------------------------|--------------|------------------:|",
        "|-------------|-------------------------------------------------|---------------|---------------------|---------:|---------|",
    ]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def fake_kit(monkeypatch, tmp_path):
    spiceinit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def test_main_writes_the_report_and_passes(monkeypatch, tmp_path, capsys):
    fake_kit(monkeypatch, tmp_path)
    simulate, _ = stand_in(FLIPS)
    monkeypatch.setattr(latch, "simulate", simulate)
    target = tmp_path / "latch.md"
    status = latch.main(["--netlists", str(NETLISTS / "good"), "--out", str(tmp_path / "runs"),
                         "--report", str(target), "-j", "3"])
    assert status == 0
    assert "Every target in the table is met." in target.read_text()
    assert "sweep flip" in capsys.readouterr().out


def test_main_fails_on_a_missed_figure(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path)
    flips = dict(FLIPS)
    flips[("ss", "rise", 2)] = FLIPS[("ss", "fall", 2)] + 1.3
    simulate, _ = stand_in(flips)
    monkeypatch.setattr(latch, "simulate", simulate)
    target = tmp_path / "latch.md"
    status = latch.main(["--netlists", str(NETLISTS / "good"), "--out", str(tmp_path / "runs"),
                         "--report", str(target)])
    assert status == 1
    assert "Not met: latch_rf at ss, 2 Q loads" in target.read_text()


@pytest.mark.parametrize("sweep_move, status", [(0.9, 0), (-0.9, 0), (1.3, 1), (-1.3, 1)])
def test_main_fails_on_a_sweep_far_from_the_bisection(monkeypatch, tmp_path, sweep_move, status):
    fake_kit(monkeypatch, tmp_path)
    simulate, _ = stand_in(FLIPS, sweep_move=sweep_move)
    monkeypatch.setattr(latch, "simulate", simulate)
    target = tmp_path / "latch.md"
    assert latch.main(["--netlists", str(NETLISTS / "good"), "--out", str(tmp_path / "runs"),
                       "--report", str(target)]) == status
    assert ("Not met: sweep_match" in target.read_text()) is (status == 1)


def test_main_fails_on_a_sweep_that_flips_twice(monkeypatch, tmp_path, capsys):
    fake_kit(monkeypatch, tmp_path)
    simulate, _ = stand_in(FLIPS, upset=("sweep_00",))
    monkeypatch.setattr(latch, "simulate", simulate)
    target = tmp_path / "latch.md"
    status = latch.main(["--netlists", str(NETLISTS / "good"), "--out", str(tmp_path / "runs"),
                         "--report", str(target)])
    assert status == 1
    assert "the sweep flips 2 times" in capsys.readouterr().err
    assert not target.exists()


def test_main_fails_without_ngspice(monkeypatch, tmp_path, capsys):
    fake_kit(monkeypatch, tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    target = tmp_path / "latch.md"
    status = latch.main(["--netlists", str(NETLISTS / "good"), "--out", str(tmp_path / "runs"),
                         "--report", str(target)])
    assert status == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err
    assert not target.exists()


@pytest.mark.parametrize("folder", ["missing", "wrong_ports"])
def test_main_fails_on_a_bad_netlist_folder(monkeypatch, tmp_path, capsys, folder):
    fake_kit(monkeypatch, tmp_path)
    simulate, calls = stand_in(FLIPS)
    monkeypatch.setattr(latch, "simulate", simulate)
    status = latch.main(["--netlists", str(NETLISTS / folder), "--out", str(tmp_path / "runs")])
    assert status == 1
    assert "sds_sample_latch" in capsys.readouterr().err
    assert calls == []


def test_main_fails_without_the_kit(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status = latch.main(["--netlists", str(NETLISTS / "good"), "--out", str(tmp_path / "runs")])
    assert status == 1
    assert "no .spiceinit" in capsys.readouterr().err
