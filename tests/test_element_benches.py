# ==============================================================================
# test_element_benches.py
# Tests for the element benches run by signoff
# ==============================================================================

import math
import stat
import sys
from pathlib import Path

import pytest

from splitdelay.bench import elements
from splitdelay import spice
from splitdelay.bench import BenchError
from splitdelay.bench.elements import (
    DC_DUTY, DC_RATIO, DD_RF, SIGNOFF_VARIABLES, Delay, Setting, check_signoff_netlist,
    clock_deck, clock_figures, data_deck, data_figures, figure_lines, setting, signoff_jobs,
    signoff_sources,
)
from splitdelay.corners import Corner

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "element_benches"

TT = Corner("tt", "tt", 3.3, 27, 1.82)
SS = Corner("ss", "ss", 3.0, 125, 1.84)

TT_SWEEP = ["1.20", "1.67", "1.77", "1.82", "1.87", "1.97", "2.50"]


def clock_points(*rows):
    return {vctrl: Delay(rise, fall) for vctrl, rise, fall in rows}


def figures_of(text):
    """name = value lines of the bench's output, every other line without an equals sign."""
    found = {}
    for line in text.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("="))
            assert name not in found
            found[name] = float(value)
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(161.0, 160.4), (160.4, 161.0)])
def test_rise_fall_is_a_magnitude_in_either_order(rise, fall):
    figures = data_figures(Delay(rise, fall))
    assert figures["dd_ps"] == pytest.approx(160.7)
    assert figures["rf_ps"] == pytest.approx(0.6)


@pytest.mark.parametrize("rows, duty", [
    # -10 ps at 1.2 V against +8 ps at 2.5 V, listed both ways, and with the signs turned
    [((1.2, 390.0, 400.0), (1.82, 182.0, 184.0), (2.5, 148.0, 140.0)), 10.0],
    [((2.5, 148.0, 140.0), (1.82, 182.0, 184.0), (1.2, 390.0, 400.0)), 10.0],
    [((1.2, 400.0, 390.0), (1.82, 184.0, 182.0), (2.5, 140.0, 148.0)), 10.0],
    [((2.5, 140.0, 148.0), (1.82, 184.0, 182.0), (1.2, 400.0, 390.0)), 10.0],
    # and the largest at 2.5 V
    [((1.2, 390.0, 396.0), (1.82, 182.0, 184.0), (2.5, 148.0, 140.0)), 8.0],
    [((2.5, 148.0, 140.0), (1.82, 182.0, 184.0), (1.2, 390.0, 396.0)), 8.0],
])
def test_duty_is_the_largest_magnitude_in_either_order(rows, duty):
    figures = clock_figures(clock_points(*rows), 1.82, 1.2, 2.5)
    assert figures["duty_ps"] == pytest.approx(duty)


def test_clock_figures_by_hand():
    points = clock_points((1.2, 390.0, 400.0), (1.82, 182.0, 184.0), (2.5, 148.0, 140.0))
    figures = clock_figures(points, 1.82, 1.2, 2.5)
    # means 395 ps at 1.2 V, 183 ps at 1.82 V and 144 ps at 2.5 V
    assert figures == pytest.approx({"tune_ratio": 395.0 / 144.0, "duty_ps": 10.0, "dc_ps": 183.0})


@pytest.mark.parametrize("slow, ratio, met", [(180.1, 1.801, True), (179.9, 1.799, False)])
def test_tune_ratio_just_past_its_limit(slow, ratio, met):
    points = clock_points((1.2, slow, slow), (1.82, 130.0, 130.0), (2.5, 100.0, 100.0))
    figures = clock_figures(points, 1.82, 1.2, 2.5)
    assert figures["tune_ratio"] == pytest.approx(ratio)
    assert DC_RATIO.met(figures["tune_ratio"]) is met
    assert f"tune_ratio = {ratio:g}" in figure_lines(figures)


def test_clock_figures_need_the_corner_point():
    points = clock_points((1.2, 390.0, 400.0), (2.5, 148.0, 140.0))
    with pytest.raises(BenchError, match="1.82 V"):
        clock_figures(points, 1.82, 1.2, 2.5)


@pytest.mark.parametrize("name, value, target, met", [
    ("rf_ps",      0.9999999, DD_RF,    True),
    ("rf_ps",      1.0000001, DD_RF,    False),
    ("tune_ratio", 1.7999999, DC_RATIO, False),
    ("duty_ps",    30.000001, DC_DUTY,  False),
])
def test_printed_figures_stay_on_their_side_of_a_limit(name, value, target, met):
    line, = figure_lines({name: value})
    printed = float(line.split("=")[1])
    assert target.met(printed) is met


def test_non_finite_figure_raises():
    with pytest.raises(BenchError, match="duty_ps"):
        figure_lines({"duty_ps": math.nan})


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def signoff_setting(tmp_path, corner=TT):
    return Setting(corner, None, CASES / "header.spice", CASES / "sds_data_delay.spice", tmp_path)


@pytest.mark.parametrize("build", [
    lambda sources: data_deck(TT, sources=sources),
    lambda sources: clock_deck(SS, 1.2, sources=sources),
])
def test_signoff_deck_is_the_study_deck_with_signoff_models_and_cells(tmp_path, build):
    sources = signoff_sources(signoff_setting(tmp_path))
    study, signoff = build(None).splitlines(), build(sources).splitlines()
    own = [line for line in study if line.startswith((".lib", ".temp", ".include cells"))]
    assert study[1:4] == own
    assert signoff == study[:1] + sources + study[4:]
    assert sources == [f".include {CASES / 'header.spice'}",
                       f".include {CASES / 'sds_data_delay.spice'}"]


def test_signoff_runs_have_the_study_sweep():
    data, = signoff_jobs("data_delay", TT, 1.2, 2.5)
    assert data.bench == "data" and data.step == elements.STEP_PS
    clock = signoff_jobs("clock_delay", TT, 1.2, 2.5)
    assert [f"{job.vctrl:.2f}" for job in clock] == TT_SWEEP
    assert [job.folder.name for job in clock] == [f"clock_{vctrl}" for vctrl in TT_SWEEP]


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, cell", [
    ("sds_data_delay.spice",  "sds_data_delay"),
    ("sds_clock_delay.spice", "sds_clock_delay"),
])
def test_good_netlists_pass(case, cell):
    check_signoff_netlist(CASES / case, cell)


@pytest.mark.parametrize("case, cell, message", [
    ("wrong_ports.spice",     "sds_data_delay",  "expected A A_N Y Y_N VDD VSS"),
    ("other_cell.spice",      "sds_data_delay",  "no .subckt sds_data_delay"),
    ("sds_data_delay.spice",  "sds_clock_delay", "no .subckt sds_clock_delay"),
    ("m_lines.spice",         "sds_data_delay",  "M lines"),
])
def test_bad_netlists_raise(case, cell, message):
    with pytest.raises(BenchError, match=message):
        check_signoff_netlist(CASES / case, cell)


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment(tmp_path, netlist="sds_data_delay.spice"):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    return {
        "SIGNOFF_CORNER":  "tt",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD":     "3.3",
        "SIGNOFF_TEMP":    "27",
        "SIGNOFF_SEED":    "",
        "SIGNOFF_VCTRL":   "1.82",
        "SIGNOFF_HEADER":  str(CASES / "header.spice"),
        "SIGNOFF_NETLIST": str(CASES / netlist),
        "SIGNOFF_DIR":     str(folder),
    }


def test_setting_from_the_environment(tmp_path):
    found = setting(environment(tmp_path))
    assert found.corner == TT
    assert found.seed is None
    assert found.header == CASES / "header.spice"
    assert found.folder == tmp_path / "run"
    assert setting(dict(environment(tmp_path), SIGNOFF_SEED="7")).seed == 7


@pytest.mark.parametrize("name", SIGNOFF_VARIABLES)
def test_missing_variable_raises(tmp_path, name):
    values = environment(tmp_path)
    del values[name]
    with pytest.raises(BenchError, match=f"{name} not set"):
        setting(values)


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_CORNER",  "",                 "SIGNOFF_CORNER is empty"),
    ("SIGNOFF_PROCESS", "xx",               "not one of"),
    ("SIGNOFF_VDD",     "3.3V",             "not a number"),
    ("SIGNOFF_VDD",     "0",                "not a supply"),
    ("SIGNOFF_TEMP",    "",                 "not a number"),
    ("SIGNOFF_VCTRL",   "nan",              "not a finite number"),
    ("SIGNOFF_SEED",    "one",              "not a whole number"),
    ("SIGNOFF_HEADER",  "",                 "SIGNOFF_HEADER is empty"),
    ("SIGNOFF_HEADER",  "/nonexistent.sp",  "no file"),
    ("SIGNOFF_NETLIST", "/nonexistent.sp",  "no file"),
    ("SIGNOFF_DIR",     "/nonexistent/run", "no folder"),
])
def test_garbled_variable_raises(tmp_path, name, value, message):
    with pytest.raises(BenchError, match=message):
        setting(dict(environment(tmp_path), **{name: value}))


def test_path_with_a_space_raises(tmp_path):
    header = tmp_path / "a header.spice"
    header.write_text("* header\n")
    with pytest.raises(BenchError, match="holds a space"):
        setting(dict(environment(tmp_path), SIGNOFF_HEADER=str(header)))


# ------------------------------------------------------------------------------
# Whole bench on a stand-in simulator
# ------------------------------------------------------------------------------

@pytest.fixture
def bench(tmp_path, monkeypatch):
    """Runs main with --signoff against fake_ngspice.py and a stand-in kit."""
    spiceinit = tmp_path / "pdk" / spice.PDK / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* stand-in\n")
    binaries = tmp_path / "bin"
    binaries.mkdir()
    simulator = binaries / "ngspice"
    simulator.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    simulator.chmod(simulator.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{binaries}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    def run(name, case, netlist="sds_data_delay.spice", **changes):
        monkeypatch.setenv("FAKE_NGSPICE_CASE", str(CASES / case))
        for key, value in dict(environment(tmp_path, netlist), **changes).items():
            monkeypatch.setenv(key, value)
        return elements.main(["--signoff", name])

    run.folder = tmp_path / "run"
    run.binaries = binaries
    return run


def one_line(text):
    lines = text.splitlines()
    assert len(lines) == 1, lines
    return lines[0]


def test_data_bench_prints_its_figures(bench, capsys):
    assert bench("data_delay", "data_good.json") == 0
    out = capsys.readouterr().out
    # 161.6 ps and 161.45 ps
    assert figures_of(out) == pytest.approx({"dd_ps": 161.525, "rf_ps": 0.15}, rel=1e-9)
    deck = (bench.folder / "data" / "deck.spice").read_text()
    assert deck == data_deck(TT, sources=signoff_sources(signoff_setting(bench.folder)))
    assert (bench.folder / "data" / "loads.spice").read_text() == elements.LOADS
    assert (bench.folder / "data" / ".spiceinit").read_text() == "* stand-in\n"


def test_clock_bench_prints_its_figures(bench, capsys):
    assert bench("clock_delay", "clock_good.json", netlist="sds_clock_delay.spice") == 0
    out = capsys.readouterr().out
    # means 395 ps at 1.2 V, 183 ps at 1.82 V, 144 ps at 2.5 V; largest rise - fall -10 ps at 1.2 V
    assert figures_of(out) == pytest.approx(
        {"tune_ratio": 395.0 / 144.0, "duty_ps": 10.0, "dc_ps": 183.0}, rel=1e-9)
    assert sorted(path.name for path in bench.folder.iterdir()) == [f"clock_{v}" for v in TT_SWEEP]


@pytest.mark.parametrize("case, message", [
    ("data_garbled.json", "measure dd_rise gave '1.6l6000e-10', not a number"),
    ("data_missing.json", "no result for measure dd_fall"),
    ("data_failed.json",  "ngspice exited 1"),
])
def test_bad_data_runs_fail(bench, capsys, case, message):
    assert bench("data_delay", case) == 1
    captured = capsys.readouterr()
    assert message in one_line(captured.err)
    assert figures_of(captured.out) == {}


def test_one_failed_clock_run_fails_the_bench(bench, capsys):
    assert bench("clock_delay", "clock_one_failed.json", netlist="sds_clock_delay.spice") == 1
    captured = capsys.readouterr()
    line = one_line(captured.err)
    assert "1 of 7 runs failed" in line and "clock_1.97: ngspice exited 1" in line
    assert figures_of(captured.out) == {}


def test_missing_variable_fails_the_bench(bench, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_NGSPICE_CASE", str(CASES / "data_good.json"))
    for name in SIGNOFF_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    assert elements.main(["--signoff", "data_delay"]) == 1
    assert "SIGNOFF_CORNER" in one_line(capsys.readouterr().err)


def test_wrong_netlist_fails_the_bench(bench, capsys):
    assert bench("clock_delay", "clock_good.json") == 1
    assert "no .subckt sds_clock_delay" in one_line(capsys.readouterr().err)


def test_missing_simulator_fails_the_bench(bench, monkeypatch, capsys):
    (bench.binaries / "ngspice").unlink()
    assert bench("data_delay", "data_good.json") == 1
    assert "ngspice is not on PATH" in one_line(capsys.readouterr().err)


def test_missing_kit_fails_the_bench(bench, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert bench("data_delay", "data_good.json") == 1
    assert "PDK_ROOT is not set" in one_line(capsys.readouterr().err)


def test_signoff_mode_takes_no_corner(capsys):
    with pytest.raises(SystemExit) as caught:
        elements.main(["--signoff", "data_delay", "--corner", "tt"])
    assert caught.value.code == 2
