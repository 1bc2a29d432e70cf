# ==============================================================================
# test_elements.py
# Tests for the extracted element benches
# ==============================================================================

import math
import re
import shutil
from pathlib import Path

import pytest

from splitdelay.bench import elements
from splitdelay.corners import Corner
from splitdelay.netlist import NetlistError
from splitdelay.spec import load as load_spec
from splitdelay.bench import BenchError
from splitdelay.bench.elements import (
    DC_DUTY, DC_RATIO, DD_RF, DD_TYPICAL, Delay, Job, Results, cell_netlist, clock_deck,
    data_deck, delay_pair, edge_measures, flattening, in_trim_window, jobs, largest_skew, report,
    slope, sweep, table_lines, trim_point, tune_ratio,
)
from splitdelay.report import markdown_table, signed
from splitdelay.spice import Netlist, SpiceError, control, parse_measures, simulate, subcircuit_calls, tran

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "elements"
NAMES  = ["dd_rise", "dd_fall"]
TIMING = load_spec(ROOT / "spec" / "sampler.toml").timing

TT = Corner("tt", "tt", 3.3, 27, 1.82)
SS = Corner("ss", "ss", 3.0, 125, 1.84)



def clock_points(*rows):
    return {vctrl: Delay(rise, fall) for vctrl, rise, fall in rows}


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def test_good_log_gives_both_delays():
    values = parse_measures((CASES / "good.log").read_text(), NAMES, "run/tt/data")
    assert values == {"dd_rise": 1.460308e-10, "dd_fall": 1.460191e-10}
    delay = delay_pair(values, "dd", "run/tt/data")
    assert delay.rise == pytest.approx(146.0308)
    assert delay.fall == pytest.approx(146.0191)


@pytest.mark.parametrize("case, message", [
    ("missing_measure.log", "no result for measure dd_fall"),
    ("failed_measure.log",  "measure dd_fall failed"),
    ("garbled.log",         "dd_rise gave '1.46O308e-10', not a number"),
])
def test_bad_logs_raise_naming_the_run(case, message):
    with pytest.raises(SpiceError, match=re.escape(message)) as caught:
        parse_measures((CASES / case).read_text(), NAMES, "run/tt/data")
    assert "run/tt/data" in str(caught.value)


@pytest.mark.parametrize("lines", [
    "dd_rise = failed\ndd_fall = 1.4e-10\n",
    "dd_rise = nan\ndd_fall = 1.4e-10\n",
    "dd_rise = inf\ndd_fall = 1.4e-10\n",
    "dd_rise =\ndd_fall = 1.4e-10\n",
    "dd_rise = 1.4e-10\ndd_rise = 1.5e-10\ndd_fall = 1.4e-10\n",
    "dd_rise = 1.4e-10\ndd_fall = 1.4e-10\ndoAnalyses: TRAN:  Timestep too small\n",
    "dd_risen = 1.4e-10\ndd_fall = 1.4e-10\n",
])
def test_garbled_values_raise(lines):
    with pytest.raises(SpiceError):
        parse_measures(lines, NAMES, "run")


def test_empty_log_raises():
    with pytest.raises(SpiceError, match="no result"):
        parse_measures("", NAMES, "run")


@pytest.mark.parametrize("rise, fall", [(0.0, 1.4e-10), (1.4e-10, -2e-12)])
def test_non_positive_delay_raises(rise, fall):
    with pytest.raises(BenchError, match="not a positive delay"):
        delay_pair({"dd_rise": rise, "dd_fall": fall}, "dd", "run")


def test_delay_pair_needs_both_edges():
    with pytest.raises(BenchError, match="dd_fall"):
        delay_pair({"dd_rise": 1.4e-10}, "dd", "run")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_mean_and_skew_by_hand():
    delay = Delay(150.0, 146.0)
    assert delay.mean == 148.0
    assert delay.skew == 4.0


@pytest.mark.parametrize("rows", [
    [(1.2, 300.0, 290.0), (2.5, 120.0, 140.0)],
    [(2.5, 120.0, 140.0), (1.2, 300.0, 290.0)],
])
def test_largest_skew_in_either_order(rows):
    assert largest_skew(clock_points(*rows)) == (2.5, -20.0)


@pytest.mark.parametrize("rows", [
    [(1.2, 300.0, 330.0), (2.5, 120.0, 100.0)],
    [(2.5, 120.0, 100.0), (1.2, 300.0, 330.0)],
])
def test_largest_skew_picks_magnitude_not_sign(rows):
    assert largest_skew(clock_points(*rows)) == (1.2, -30.0)


def test_largest_skew_of_nothing_raises():
    with pytest.raises(BenchError):
        largest_skew({})


def test_ratio_and_slope_by_hand():
    points = clock_points((1.2, 290.0, 310.0), (1.67, 205.0, 195.0), (1.82, 190.0, 190.0),
                          (1.97, 181.0, 179.0), (2.5, 150.0, 150.0))
    assert tune_ratio(points, 1.2, 2.5) == pytest.approx(300.0 / 150.0)
    # means 200 ps at 1.67 V and 180 ps at 1.97 V: -20 ps over 0.3 V
    assert slope(points, 1.82) == pytest.approx(-10.0)


def test_ratio_and_slope_need_their_points():
    points = clock_points((1.2, 300.0, 300.0), (1.8, 190.0, 190.0))
    with pytest.raises(BenchError, match="2.5 V"):
        tune_ratio(points, 1.2, 2.5)
    with pytest.raises(BenchError, match="1.65 V"):
        slope(points, 1.8)


def test_trim_point_interpolates_by_hand():
    points = clock_points((1.2, 300.0, 300.0), (1.65, 200.0, 200.0), (1.95, 180.0, 180.0),
                          (2.5, 150.0, 150.0))
    # 186 ps lies 0.7 of the way from 200 ps to 180 ps
    assert trim_point(points, 186.0) == pytest.approx(1.65 + 0.7 * 0.3)
    assert trim_point(points, 200.0) == pytest.approx(1.65)
    assert trim_point(points, 150.0) == pytest.approx(2.5)


@pytest.mark.parametrize("rows, target, expected", [
    # a point 1 ps above the target, and its neighbours on either side of it
    [((1.2, 301.0, 301.0), (1.8, 181.0, 181.0), (2.5, 150.0, 150.0)), 180.0,
     1.8 + 0.7 * 1.0 / 31.0],
    [((1.2, 301.0, 301.0), (1.8, 181.0, 181.0), (2.5, 181.5, 181.5)), 180.0, None],
    [((1.2, 301.0, 301.0), (1.8, 181.0, 181.0), (2.5, 180.5, 180.5)), 180.0, None],
    # and 1 ps below
    [((1.2, 300.0, 300.0), (1.8, 179.0, 179.0), (2.5, 150.0, 150.0)), 180.0,
     1.2 + 0.6 * 120.0 / 121.0],
    [((1.2, 179.5, 179.5), (1.8, 179.0, 179.0), (2.5, 150.0, 150.0)), 180.0, None],
])
def test_trim_point_with_an_error_of_one_ps(rows, target, expected):
    found = trim_point(clock_points(*rows), target)
    if expected is None:
        assert found is None
    else:
        assert found == pytest.approx(expected)


@pytest.mark.parametrize("target", [149.9, 300.1])
def test_trim_point_outside_the_sweep_is_none(target):
    points = clock_points((1.2, 300.0, 300.0), (1.8, 190.0, 190.0), (2.5, 150.0, 150.0))
    assert trim_point(points, target) is None


def test_trim_point_crossing_twice_raises():
    points = clock_points((1.2, 300.0, 300.0), (1.8, 150.0, 150.0), (2.5, 200.0, 200.0))
    with pytest.raises(BenchError, match="more than once"):
        trim_point(points, 180.0)


@pytest.mark.parametrize("target, value, met", [
    (DD_TYPICAL, 151.99, False),
    (DD_TYPICAL, 152.00, True),
    (DD_TYPICAL, 168.00, True),
    (DD_TYPICAL, 168.01, False),
    (DD_RF,      0.99,   True),
    (DD_RF,      1.00,   False),
    (DC_RATIO,   1.799,  False),
    (DC_RATIO,   1.800,  True),
    (DC_DUTY,    30.00,  True),
    (DC_DUTY,    30.01,  False),
])
def test_targets_just_past_each_limit(target, value, met):
    assert target.met(value) is met


@pytest.mark.parametrize("vctrl, inside", [
    (1.6499, False), (1.65, True), (1.8 - 0.15, True), (1.95, True), (1.9501, False), (None, False),
])
def test_trim_window_edges(vctrl, inside):
    assert in_trim_window(vctrl) is inside


@pytest.mark.parametrize("rows, shape", [
    [((1.2, 300.0, 300.0), (1.8, 180.0, 180.0), (2.5, 150.0, 150.0)), True],
    [((1.2, 300.0, 300.0), (1.8, 250.0, 250.0), (2.5, 150.0, 150.0)), False],
    [((1.2, 300.0, 300.0), (1.8, 180.0, 180.0), (2.5, 190.0, 190.0)), False],
    [((1.2, 300.0, 300.0), (2.5, 150.0, 150.0)), False],
])
def test_flattening_needs_falling_and_easing_slopes(rows, shape):
    assert flattening(clock_points(*rows)) is shape


def test_signed_has_no_negative_zero():
    assert signed(-0.0004, 3) == "+0.000"
    assert signed(-0.0006, 3) == "-0.001"


def test_target_of_nan_raises():
    with pytest.raises(BenchError):
        DD_TYPICAL.met(math.nan)


# ------------------------------------------------------------------------------
# Decks and netlists
# ------------------------------------------------------------------------------

def instances(deck, cell):
    found = {}
    for line in deck.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and tokens[-1] == cell:
            found[tokens[0]] = tokens[1:-1]
    return found


def measured_nodes(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(f".meas tran {name} "))
    return re.findall(r"v\((\w+)\)", line)


def test_data_deck_times_the_third_element_from_a_to_y():
    deck = data_deck(TT)
    chain = instances(deck, "sds_data_delay")
    assert len(chain) == 7
    a, _, y, _, _, _ = chain["X3"]
    assert measured_nodes(deck, "dd_rise") == [a, y]
    assert measured_nodes(deck, "dd_fall") == [a, y]
    assert "rise=1" in deck and "fall=1" in deck
    loads = instances(deck, "latch_data_pin")
    assert sorted(node for node, _, _ in loads.values()) == sorted(
        [f"d{index}" for index in range(1, 6)] + [f"d{index}_n" for index in range(1, 6)])


def test_data_chain_passes_both_rails_on():
    chain = instances(data_deck(TT), "sds_data_delay")
    assert chain["X0"] == ["in", "in_n", "d0", "d0_n", "vdd", "vss"]
    for index in range(1, elements.CHAIN + 2):
        assert chain[f"X{index}"] == [f"d{index - 1}", f"d{index - 1}_n", f"d{index}",
                                      f"d{index}_n", "vdd", "vss"]


def test_delay_measure_line():
    assert elements.delay_measure("dd_rise", "d2", "d3", 1.65, "rise", 10000.0) == (
        ".meas tran dd_rise trig v(d2) val=1.65 rise=1 td=10000p "
        "targ v(d3) val=1.65 rise=1 td=10000p")


@pytest.mark.parametrize("deck", [data_deck(TT), clock_deck(SS, 1.84)])
def test_decks_end_with_one_thread_and_a_fixed_seed(deck):
    assert deck.splitlines()[-5:] == [".control", "set num_threads=1", "set rndseed=1", ".endc",
                                      ".end"]


def test_tt_deck_supply_sources_and_models():
    lines = data_deck(TT).splitlines()
    assert lines[0].startswith("* ")
    assert ".lib cornerMOShv.lib mos_tt" in lines
    assert ".temp 27" in lines
    assert "VDD vdd 0 3.3" in lines
    assert "VSS vss 0 0" in lines
    assert "VA in vss pulse(0 3.3 200p 50p 50p 4950p 10000p)" in lines
    assert "VAN in_n vss pulse(3.3 0 200p 50p 50p 4950p 10000p)" in lines
    assert all("val=1.65 " in line for line in lines if line.startswith(".meas"))
    assert "set num_threads=1" in lines
    assert ".tran 2p 20000p 0 2p" in lines


def test_clock_deck_times_the_third_element_from_a_to_y():
    deck = clock_deck(SS, 1.65)
    chain = instances(deck, "sds_clock_delay")
    assert len(chain) == 6
    a, vctrl, y, _, _ = chain["X3"]
    assert vctrl == "vctrl"
    assert measured_nodes(deck, "dc_rise") == [a, y]
    assert "VC vctrl vss 1.65" in deck
    assert ".lib cornerMOShv.lib mos_ss" in deck and ".temp 125" in deck
    loads = instances(deck, "latch_clock_pin")
    assert sorted(node for node, _, _ in loads.values()) == sorted(
        [f"c{index}" for index in range(1, 6)] * 2)


def test_loads_have_the_budget_sizes():
    assert "sg13_hv_nmos w=1.0u l=0.45u" in elements.LOADS
    assert "sg13_hv_pmos w=2.0u l=0.45u" in elements.LOADS
    assert "sg13_hv_nmos w=0.3u l=0.45u" in elements.LOADS
    assert "sg13_hv_pmos w=0.6u l=0.45u" in elements.LOADS


def test_m_lines_of_kit_devices_become_subcircuit_calls():
    text = ("MMP1 X A VDD VDD sg13_hv_pmos w=4.68u l=0.45u ng=2 m=1\n"
            "X0 x A VDD VDD sg13_hv_pmos w=2.34u l=0.45u pre_layout=0\n"
            "Cw0 A VDD 1e-16\n")
    assert subcircuit_calls(text) == (text.replace("MMP1", "XMP1", 1), 1)


def test_schematic_netlist_is_rewritten_and_counted(tmp_path):
    (tmp_path / "sds_clock_delay.spice").write_text(
        ".subckt sds_clock_delay A VCTRL Y VDD VSS\n"
        "MMP1 X A VDD VDD sg13_hv_pmos w=4.68u l=0.45u ng=2 m=1\n"
        "MMN1 X A S1 VSS sg13_hv_nmos w=3.0u l=0.45u ng=2 m=1\n"
        ".ends\n")
    netlist = cell_netlist(tmp_path, "sds_clock_delay")
    assert netlist.rewritten == 2
    assert "XMP1 X A VDD VDD sg13_hv_pmos" in netlist.text


def test_netlist_with_wrong_port_order_raises(tmp_path):
    (tmp_path / "sds_clock_delay.spice").write_text(
        ".subckt sds_clock_delay VCTRL A Y VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="expected A VCTRL Y VDD VSS"):
        cell_netlist(tmp_path, "sds_clock_delay")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(BenchError, match="sds_data_delay"):
        cell_netlist(tmp_path, "sds_data_delay")


def fake_netlists(tmp_path):
    netlists = {}
    for name in ("data", "clock"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* netlist\n")
        netlists[name] = Netlist(path, "", 0)
    return netlists


def fake_results():
    tt = clock_points((1.2, 280.0, 284.0), (1.67, 160.0, 158.0), (1.77, 150.0, 150.0),
                      (1.82, 146.0, 146.0), (1.87, 142.5, 142.5), (1.97, 138.0, 138.0),
                      (2.5, 126.0, 126.0))
    ss = clock_points((1.2, 280.0, 284.0), (1.69, 160.0, 158.0), (1.79, 150.0, 150.0),
                      (1.84, 146.0, 146.0), (1.89, 142.5, 142.5), (1.99, 138.0, 138.0),
                      (2.5, 126.0, 126.0))
    return Results({"tt": TT, "ss": SS}, {"tt": Delay(146.0, 146.0), "ss": Delay(213.0, 214.5)},
                   {"tt": tt, "ss": ss}, 2.0, Delay(146.1, 146.0))


def test_report_judges_targets(tmp_path):
    results = fake_results()
    text = report(results, TIMING, "python3 -m splitdelay.bench.elements --report r.md",
                  fake_netlists(tmp_path), tmp_path, made_by_make=False)
    assert text.startswith("<!-- Written by splitdelay.bench.elements")
    assert "dd_typical at tt (146.0 ps against 152 to 168 ps)" in text
    assert "dd_rf at ss (1.50 ps against under 1 ps)" in text
    assert "dd_rf at tt" not in text.split("Not met:")[1]
    # tt: Dd + 20 ps = 166 ps, 116 of the 123 ps from 282 ps at 1.2 V to 159 ps at 1.67 V
    trim = 1.2 + 0.47 * 116.0 / 123.0
    assert f"| tt     |   146.0 |          166.0 | 1.20 to 1.67 |    {trim:.3f} |" in text
    assert f"{trim - 1.82:+.3f} |" in text
    assert any(f"tt: Dc = 166.0 ps at {trim:.3f} V" == line for line in table_lines(results, TIMING))
    assert "The tt trim lies outside the sizing window of 1.65 to 1.95 V." in text
    # ss: 233.75 ps lies between 282 ps at 1.2 V and 159 ps at 1.69 V
    assert "| ss     |   213.8 |          233.8 | 1.20 to 1.69 |" in text
    assert "true trim point is at a slightly lower VCTRL" in text
    assert "included unchanged" in text
    assert "| tt     | mos_tt |        3.3 |              27 |      1.82 |" in text
    assert "| Corner | VCTRL (V) | Rise (ps) | Fall (ps) | Mean (ps) | Rise − fall (ps) |" in text
    # summary: 282 / 126, largest rise-fall -4 ps at 1.2 V, (138 - 159) / 2 over 0.15 V
    assert ("| tt     |                 2.238 |                    -4.00 |         1.20 |"
            "             1.82 |                 -10.5 |") in text
    assert "| dd_typical    | Dd mean at tt                        | 152 to 168 ps | tt     | 146.0 ps | not met |" in text
    assert f"The decks, netlists and ngspice logs of each run are kept in {tmp_path}/CORNER/RUN/." in text


def test_report_trim_outside_the_sweep(tmp_path):
    results = fake_results()
    results.data["ss"] = Delay(300.0, 300.0)
    text = report(results, TIMING, "command", fake_netlists(tmp_path), tmp_path, made_by_make=False)
    assert "At ss Dc is faster than 320.0 ps at every measured VCTRL (126.0 to 282.0 ps)" in text
    assert "| ss     |   300.0 |          320.0 |         none |     none |             1.84 |" in text


def test_report_of_an_rc_netlist_counts_its_resistors(tmp_path):
    netlists = fake_netlists(tmp_path)
    netlists["data"] = Netlist(netlists["data"].path, "Rw0 A A__1 35.9\nRw1 Y Y__1 18.2\n", 0)
    text = report(fake_results(), TIMING, "command", netlists, tmp_path, made_by_make=False)
    assert "wire resistance of the signal nets (2 resistors in all)" in text


# ------------------------------------------------------------------------------
# Runs and results
# ------------------------------------------------------------------------------

def test_sweep_takes_the_range_and_five_points_around_the_corner():
    assert sweep(TT, 1.2, 2.5) == (1.2, 1.67, 1.77, 1.82, 1.87, 1.97, 2.5)
    assert sweep(SS, 1.2, 2.5) == (1.2, 1.69, 1.79, 1.84, 1.89, 1.99, 2.5)


@pytest.mark.parametrize("vctrl, good", [(1.351, True), (1.35, False), (2.349, True), (2.35, False)])
def test_sweep_refuses_a_corner_near_the_range_ends(vctrl, good):
    corner = Corner("tt", "tt", 3.3, 27, vctrl)
    if good:
        assert len(sweep(corner, 1.2, 2.5)) == 7
    else:
        with pytest.raises(BenchError, match="within 0.15 V of the range"):
            sweep(corner, 1.2, 2.5)


def test_jobs_cover_each_corner_and_one_finer_step():
    todo = jobs([TT, SS], 1.2, 2.5)
    assert len(todo) == 2 * (1 + 7) + 1
    assert [job.vctrl for job in todo if job.corner == SS and job.bench == "clock"] == list(
        sweep(SS, 1.2, 2.5))
    finer = [job for job in todo if job.step != elements.STEP_PS]
    assert finer == [Job(TT, "data", None, elements.STEP_PS / 2)]
    assert str(finer[0].folder) == "tt/data_step_1ps"
    assert str(todo[0].folder) == "tt/data"
    assert str(todo[1].folder) == "tt/clock_1.20"
    assert {job.prefix for job in todo if job.bench == "clock"} == {"dc"}
    assert todo[0].prefix == "dd"


def test_jobs_of_one_corner_time_its_data_at_half_the_step():
    todo = jobs([SS], 1.2, 2.5)
    assert [job.corner for job in todo] == [SS] * 9
    assert todo[-1] == Job(SS, "data", None, elements.STEP_PS / 2)


def test_results_sort_the_runs_by_corner_bench_and_step():
    todo = jobs([TT, SS], 1.2, 2.5)
    found = {job: Delay(100.0 + index, 100.0) for index, job in enumerate(todo)}
    results = Results.collect(found)
    assert list(results.corners) == ["tt", "ss"]
    assert results.corners["ss"] is SS
    assert results.data == {"tt": Delay(100.0, 100.0), "ss": Delay(108.0, 100.0)}
    assert sorted(results.clock["tt"]) == list(sweep(TT, 1.2, 2.5))
    assert results.clock["ss"][1.84] == Delay(112.0, 100.0)
    assert results.finer == Delay(116.0, 100.0)
    assert results.step == elements.STEP_PS
    assert results.trim("tt", 20.0)[0] == pytest.approx(120.0)


def stand_in_simulate(failures=None):
    """A simulator that times each run from its folder name, and its call log.

    failures maps CORNER/RUN to aborted, negative or missing."""
    failures = failures or {}
    calls = []

    def simulate(folder, deck, files, names):
        folder = Path(folder)
        calls.append((folder, deck, files, names))
        failure = failures.get(f"{folder.parent.name}/{folder.name}")
        if failure == "aborted":
            raise SpiceError(f"{folder}: the simulation was aborted, see ngspice.log")
        if folder.name.startswith("clock_"):
            mean = 400.0 - 100.0 * float(folder.name.removeprefix("clock_"))
        else:
            mean = 149.0 if folder.name == "data" else 150.0
        rise, fall = names
        values = {rise: (mean + 1.0) * 1e-12, fall: (mean - 1.0) * 1e-12}
        if failure == "negative":
            values[fall] = -values[fall]
        if failure == "missing":
            del values[fall]
        return values

    return simulate, calls


def run_netlists(tmp_path):
    return {"data":  Netlist(tmp_path / "sds_data_delay.spice", "* data cells\n", 0),
            "clock": Netlist(tmp_path / "sds_clock_delay.spice", "* clock cells\n", 0)}


def test_run_all_gives_a_delay_for_every_job(tmp_path, monkeypatch):
    simulate, calls = stand_in_simulate()
    monkeypatch.setattr(elements, "simulate", simulate)
    netlists = run_netlists(tmp_path)
    todo = jobs([TT, SS], 1.2, 2.5)
    found, errors = elements.run_all(todo, tmp_path, netlists)
    assert errors == []
    assert list(found) == todo
    edges = {str(job.folder): (delay.rise, delay.fall) for job, delay in found.items()}
    assert edges["tt/data"] == pytest.approx((150.0, 148.0))
    assert edges["tt/data_step_1ps"] == pytest.approx((151.0, 149.0))
    assert edges["ss/clock_1.20"] == pytest.approx((281.0, 279.0))
    assert edges["ss/clock_2.50"] == pytest.approx((151.0, 149.0))

    # one run per job, in its own folder, with its own cells
    assert sorted(folder for folder, _, _, _ in calls) == sorted(tmp_path / job.folder for job in todo)
    for folder, deck, files, names in calls:
        bench = "clock" if folder.name.startswith("clock_") else "data"
        assert files == {"cells.spice": netlists[bench].text, "loads.spice": elements.LOADS}
        assert names == (["dc_rise", "dc_fall"] if bench == "clock" else ["dd_rise", "dd_fall"])
        assert deck.startswith(f"* {bench} chain, {folder.parent.name}, ")


def test_run_all_keeps_the_good_runs_and_names_each_failed_one(tmp_path, monkeypatch):
    simulate, _ = stand_in_simulate({"ss/clock_1.84": "aborted", "tt/data": "negative",
                                     "tt/clock_2.50": "missing"})
    monkeypatch.setattr(elements, "simulate", simulate)
    todo = jobs([TT, SS], 1.2, 2.5)
    found, errors = elements.run_all(todo, tmp_path, run_netlists(tmp_path))
    assert errors == [
        f"{tmp_path / 'tt' / 'data'}: measure dd_fall gave -148 ps, not a positive delay",
        f"{tmp_path / 'tt' / 'clock_2.50'}: no result for measure dc_fall",
        f"{tmp_path / 'ss' / 'clock_1.84'}: the simulation was aborted, see ngspice.log",
    ]
    assert sorted(str(job.folder) for job in todo if job not in found) == [
        "ss/clock_1.84", "tt/clock_2.50", "tt/data"]
    assert len(found) == len(todo) - 3


def write_netlists(folder):
    folder.mkdir()
    for cell, pins in elements.PORTS.items():
        (folder / f"{cell}.spice").write_text(f".subckt {cell} {' '.join(pins)}\n.ends\n")


def test_main_prints_the_table_without_a_report(tmp_path, monkeypatch, capsys):
    write_netlists(tmp_path / "netlists")
    seen = []

    def fake_run_all(todo, out, netlists):
        seen.append((todo, out))
        return {job: Delay(150.0, 150.0) if job.bench == "data" else Delay(200.0, 200.0)
                for job in todo}, []

    monkeypatch.setattr(elements, "run_all", fake_run_all)
    monkeypatch.setattr(elements, "kit_spiceinit", lambda: "")
    code = elements.main(["--corner", "ss", "--netlists", str(tmp_path / "netlists"),
                          "--out", str(tmp_path / "runs")])
    assert code == 0
    todo, out = seen[0]
    assert {job.corner.name for job in todo} == {"ss"}
    assert out == (tmp_path / "runs").resolve()
    printed = capsys.readouterr().out
    assert printed.startswith("corner  bench  vctrl_v")
    assert "ss: Dc = 170.0 ps at outside the measured VCTRL" in printed
    assert not list(tmp_path.glob("*.md"))


def test_main_writes_the_report(tmp_path, monkeypatch, capsys):
    write_netlists(tmp_path / "netlists")
    schematics = tmp_path / "build" / "xschem"
    schematics.mkdir(parents=True)
    for cell in ("sds_clock_delay", "sds_data_delay"):
        shutil.copy(ROOT / "tests" / "cases" / "netlist" / "good.spice", schematics / f"{cell}.spice")

    # 300 ps at 1.2 V, 140 ps at 2.5 V, and a line through 200 ps at 1.8 V between
    def mean_ps(job):
        if job.bench == "data":
            return 160.0
        return {1.2: 300.0, 2.5: 140.0}.get(job.vctrl, 200.0 - 100.0 * (job.vctrl - 1.8))

    monkeypatch.setattr(elements, "run_all", lambda todo, out, netlists: (
        {job: Delay(mean_ps(job), mean_ps(job)) for job in todo}, []))
    monkeypatch.setattr(elements, "kit_spiceinit", lambda: "")
    monkeypatch.setattr(elements, "ROOT", tmp_path)
    (tmp_path / "spec").mkdir()
    shutil.copy(ROOT / "spec" / "sampler.toml", tmp_path / "spec" / "sampler.toml")
    target = tmp_path / "r.md"
    code = elements.main(["--report", str(target), "--netlists", str(tmp_path / "netlists"),
                          "--out", str(tmp_path / "runs")])
    assert code == 0
    text = target.read_text()
    assert f"`python3 -m splitdelay.bench.elements --report {target} --netlists" in text
    # Dc = 180 ps at 2.0 V on the line through 200 ps at 1.8 V
    assert "No trim point" not in text
    assert "| tt     |   160.0 |          180.0 | 1.97 to 2.50 |" in text
    assert "## 7 Sizes" in text
    assert capsys.readouterr().out.rstrip().endswith(str(target))


def test_main_report_needs_every_corner(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        elements.main(["--corner", "tt", "--report", str(tmp_path / "r.md")])
    assert caught.value.code == 2
    assert "--report needs every corner" in capsys.readouterr().err


def test_main_without_netlists_fails(tmp_path, capsys):
    assert elements.main(["--netlists", str(tmp_path / "absent")]) == 1
    assert capsys.readouterr().err.startswith("elements: sds_data_delay: no netlist")


def test_main_with_a_failed_figure_fails(tmp_path, monkeypatch, capsys):
    write_netlists(tmp_path / "netlists")
    monkeypatch.setattr(elements, "kit_spiceinit", lambda: "")
    monkeypatch.setattr(elements, "run_all",
                        lambda todo, out, netlists: ({job: Delay(150.0, 150.0) for job in todo}, []))

    def broken(results, timing):
        raise BenchError("no clock delay measured at VCTRL = 2.5 V")

    monkeypatch.setattr(elements, "table_lines", broken)
    assert elements.main(["--netlists", str(tmp_path / "netlists")]) == 1
    assert capsys.readouterr().err == "elements: no clock delay measured at VCTRL = 2.5 V\n"


def test_main_with_a_failed_run_fails(tmp_path, monkeypatch, capsys):
    write_netlists(tmp_path / "netlists")
    monkeypatch.setattr(elements, "kit_spiceinit", lambda: "")
    monkeypatch.setattr(elements, "run_all", lambda todo, out, netlists: ({}, ["tt/data: boom"]))
    assert elements.main(["--netlists", str(tmp_path / "netlists")]) == 1
    assert "elements: tt/data: boom" in capsys.readouterr().err


def test_main_runs_under_the_build_folder_by_default(tmp_path, monkeypatch, capsys):
    write_netlists(tmp_path / "netlists")
    (tmp_path / "spec").mkdir()
    shutil.copy(ROOT / "spec" / "sampler.toml", tmp_path / "spec" / "sampler.toml")
    simulate, calls = stand_in_simulate()
    monkeypatch.setattr(elements, "simulate", simulate)
    monkeypatch.setattr(elements, "kit_spiceinit", lambda: "")
    monkeypatch.setattr(elements, "ROOT", tmp_path)
    assert elements.main(["--corner", "ss", "--netlists", str(tmp_path / "netlists")]) == 0
    out = (tmp_path / "build" / "bench" / "elements").resolve()
    assert sorted(folder for folder, _, _, _ in calls) == sorted(
        out / job.folder for job in jobs([SS], TIMING.vctrl_min_v, TIMING.vctrl_max_v))
    assert "ss: Dc = " in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Report tables
# ------------------------------------------------------------------------------

def test_markdown_table_pads_and_aligns_its_columns():
    lines = markdown_table(["Name", "Value"], [["a", "1.5"], ["long name", "22.25"]])
    assert lines == [
        "| Name      | Value |",
        "|-----------|------:|",
        "| a         |   1.5 |",
        "| long name | 22.25 |",
    ]


def test_markdown_table_left_aligns_all_but_the_given_columns():
    lines = markdown_table(["A", "B", "C"], [["x", "yy", "z"]], right=(0,))
    assert lines == [
        "| A | B  | C |",
        "|--:|----|---|",
        "| x | yy | z |",
    ]


# ------------------------------------------------------------------------------
# Measurement against hand figures in ngspice
# ------------------------------------------------------------------------------

def run_rc(tmp_path, lines, after_ps):
    deck = "\n".join(["* rc check", *lines, tran(elements.STEP_PS, 2 * after_ps),
                      *edge_measures("rc", "in", "out", 1.0, after_ps),
                      *control(), ".end", ""])
    values = simulate(tmp_path / "run", deck, {}, ["rc_rise", "rc_fall"])
    return delay_pair(values, "rc", tmp_path / "run")


def test_rc_step_delay_is_rc_ln2(tmp_path):
    delay = run_rc(tmp_path, [
        "V1 in 0 pulse(0 1 200p 1p 1p 2999p 6000p)",
        "R1 in out 10k",
        "C1 out 0 10f",
    ], 6000.0)
    expected = 10e3 * 10e-15 * math.log(2) * 1e12
    assert expected == pytest.approx(69.31, abs=0.01)
    assert delay.rise == pytest.approx(expected, abs=1.0)
    assert delay.fall == pytest.approx(expected, abs=1.0)


def test_rise_is_the_rising_output_edge(tmp_path):
    # pulls up through 10k and down through 30k, switched at mid-input
    delay = run_rc(tmp_path, [
        "VDD vdd 0 1",
        "V1 in 0 pulse(0 1 200p 1p 1p 2999p 6000p)",
        "S1 vdd up in 0 up_switch",
        "R1 up out 10k",
        "S2 down 0 0 in down_switch",
        "R2 out down 30k",
        "C1 out 0 10f",
        ".model up_switch sw vt=0.5 ron=1 roff=1e12",
        ".model down_switch sw vt=-0.5 ron=1 roff=1e12",
    ], 6000.0)
    assert delay.rise == pytest.approx(10e3 * 10e-15 * math.log(2) * 1e12, abs=1.0)
    assert delay.fall == pytest.approx(30e3 * 10e-15 * math.log(2) * 1e12, abs=1.0)


def test_ngspice_exiting_non_zero_raises(tmp_path):
    deck = "* bad\n.include absent.spice\nR1 a 0 1k\nV1 a 0 1\n.tran 1p 10p\n.end\n"
    with pytest.raises(SpiceError, match="ngspice exited") as caught:
        simulate(tmp_path / "bad", deck, {}, ["x"])
    assert str(tmp_path / "bad") in str(caught.value)


def test_measure_out_of_the_run_raises(tmp_path):
    deck = "\n".join(["* rc late", "V1 in 0 pulse(0 1 200p 1p 1p 999p 2000p)", "R1 in out 10k",
                      "C1 out 0 10f", tran(elements.STEP_PS, 4000.0),
                      *edge_measures("rc", "in", "out", 1.0, 6000.0), ".end", ""])
    with pytest.raises(SpiceError, match="measure rc_rise failed"):
        simulate(tmp_path / "late", deck, {}, ["rc_rise", "rc_fall"])


# ------------------------------------------------------------------------------
# Sizes section
# ------------------------------------------------------------------------------

def test_sizes_section_lists_every_schematic_device(tmp_path):
    netlists = Path(__file__).resolve().parent / "cases" / "netlist"
    shutil.copy(netlists / "garbled.spice", tmp_path / "unused.spice")
    shutil.copy(netlists / "good.spice", tmp_path / "sds_clock_delay.spice")
    (tmp_path / "sds_data_delay.spice").write_text(
        ".subckt sds_data_delay A A_N Y Y_N VDD VSS\n"
        "MMN_A Y_N A VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1\n"
        ".ends\n")
    text = "\n".join(elements.sizes_section(tmp_path))
    assert "| sds_data_delay  | MN_A   | sg13_hv_nmos |   0.76 |" in text
    for name in ("MP1", "MN1", "MS1", "MDP"):
        assert f"| {name}" in text


def test_sizes_section_without_schematics_fails(tmp_path):
    with pytest.raises(NetlistError):
        elements.sizes_section(tmp_path)
