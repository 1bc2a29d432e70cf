# ==============================================================================
# test_elements.py
# Tests for the extracted element benches
# ==============================================================================

import math
import os
import re
import shutil
from pathlib import Path

import pytest

from splitdelay.bench import elements
from splitdelay.netlist import NetlistError
from splitdelay.bench.elements import (
    DC_DUTY, DC_RATIO, DD_RF, DD_TYPICAL, BenchError, Delay, Netlist, Results, cell_netlist,
    clock_deck, data_deck, delay_pair, edge_measures, flattening, in_trim_window, largest_skew,
    parse_measures, report, signed, simulate, slope, subcircuit_calls, table_lines, tran,
    trim_point, tune_ratio,
)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "elements"
NAMES = ["dd_rise", "dd_fall"]

needs_ngspice = pytest.mark.skipif(not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"),
                                   reason="needs ngspice and PDK_ROOT")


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
    with pytest.raises(BenchError, match=re.escape(message)) as caught:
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
    with pytest.raises(BenchError):
        parse_measures(lines, NAMES, "run")


def test_empty_log_raises():
    with pytest.raises(BenchError, match="no result"):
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
    points = clock_points((1.2, 290.0, 310.0), (1.65, 205.0, 195.0), (1.8, 190.0, 190.0),
                          (1.95, 181.0, 179.0), (2.5, 150.0, 150.0))
    assert tune_ratio(points) == pytest.approx(300.0 / 150.0)
    # means 200 ps at 1.65 V and 180 ps at 1.95 V: -20 ps over 0.3 V
    assert slope(points) == pytest.approx(-10.0)


def test_ratio_and_slope_need_their_points():
    points = clock_points((1.2, 300.0, 300.0), (1.8, 190.0, 190.0))
    with pytest.raises(BenchError, match="2.5 V"):
        tune_ratio(points)
    with pytest.raises(BenchError, match="1.65 V"):
        slope(points)


def test_trim_point_interpolates_by_hand():
    points = clock_points((1.2, 300.0, 300.0), (1.65, 200.0, 200.0), (1.95, 180.0, 180.0),
                          (2.5, 150.0, 150.0))
    # 186 ps lies 0.7 of the way from 200 ps to 180 ps
    assert trim_point(points, 186.0) == pytest.approx(1.65 + 0.7 * 0.3)
    assert trim_point(points, 200.0) == pytest.approx(1.65)
    assert trim_point(points, 150.0) == pytest.approx(2.5)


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
    deck = data_deck("tt")
    chain = instances(deck, "sds_data_delay")
    assert len(chain) == 7
    a, _, y, _, _, _ = chain["X3"]
    assert measured_nodes(deck, "dd_rise") == [a, y]
    assert measured_nodes(deck, "dd_fall") == [a, y]
    assert "rise=1" in deck and "fall=1" in deck
    loads = instances(deck, "latch_data_pin")
    assert sorted(node for node, _, _ in loads.values()) == sorted(
        [f"d{index}" for index in range(1, 6)] + [f"d{index}_n" for index in range(1, 6)])


def test_clock_deck_times_the_third_element_from_a_to_y():
    deck = clock_deck("ss", 1.65)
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


def test_report_judges_targets(tmp_path):
    netlists = {}
    for name in ("data", "clock"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* netlist\n")
        netlists[name] = Netlist(path, "", 0)
    clock = clock_points((1.2, 280.0, 284.0), (1.65, 160.0, 158.0), (1.8, 146.0, 146.0),
                         (1.95, 138.0, 138.0), (2.5, 126.0, 126.0))
    results = Results({"tt": Delay(146.0, 146.0), "ss": Delay(213.0, 214.5)},
                      {"tt": clock, "ss": clock}, 2.0, Delay(146.1, 146.0))
    text = report(results, "python3 -m splitdelay.bench.elements --report r.md",
                  netlists, tmp_path, made_by_make=False)
    assert text.startswith("<!-- Written by splitdelay.bench.elements")
    assert "dd_typical at tt (146.0 ps against 152 to 168 ps)" in text
    assert "dd_rf at ss (1.50 ps against under 1 ps)" in text
    assert "dd_rf at tt" not in text.split("Not met:")[1]
    # Dd + 20 ps = 166 ps, 116 of the 123 ps from 282 ps at 1.2 V to 159 ps at 1.65 V
    assert "VCTRL = 1.624 V, outside" in text
    assert any("1.624 V" in line for line in table_lines(results))
    assert "true trim point is at a lower VCTRL" in text
    assert "included unchanged" in text


# ------------------------------------------------------------------------------
# Measurement against hand figures in ngspice
# ------------------------------------------------------------------------------

def run_rc(tmp_path, lines, after_ps):
    deck = "\n".join(["* rc check", *lines, tran(elements.STEP_PS, 2 * after_ps),
                      *edge_measures("rc", "in", "out", 1.0, after_ps),
                      *elements.control(), ".end", ""])
    values = simulate(tmp_path / "run", deck, {}, ["rc_rise", "rc_fall"])
    return delay_pair(values, "rc", tmp_path / "run")


@needs_ngspice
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


@needs_ngspice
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


@needs_ngspice
def test_ngspice_exiting_non_zero_raises(tmp_path):
    deck = "* bad\n.include absent.spice\nR1 a 0 1k\nV1 a 0 1\n.tran 1p 10p\n.end\n"
    with pytest.raises(BenchError, match="ngspice exited") as caught:
        simulate(tmp_path / "bad", deck, {}, ["x"])
    assert str(tmp_path / "bad") in str(caught.value)


@needs_ngspice
def test_measure_out_of_the_run_raises(tmp_path):
    deck = "\n".join(["* rc late", "V1 in 0 pulse(0 1 200p 1p 1p 999p 2000p)", "R1 in out 10k",
                      "C1 out 0 10f", tran(elements.STEP_PS, 4000.0),
                      *edge_measures("rc", "in", "out", 1.0, 6000.0), ".end", ""])
    with pytest.raises(BenchError, match="measure rc_rise failed"):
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
