# ==============================================================================
# test_sta.py
# Tests for the OpenSTA against ngspice comparison of the row cells
# ==============================================================================

from pathlib import Path

import pytest

from splitdelay import corners as corner_file
from splitdelay import report, sta
from splitdelay.characterise import waveform
from splitdelay.sta import Drive, Probe, StaError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "sta"
LIBS      = CASES / "libs"
EXTRACTED = ROOT / "build" / "extracted"

# The ports, edges, arrivals and transitions of the captured runs
CHAIN_DRIVES = [Drive("a", "rise", 0.0, 0.086973), Drive("a_n", "fall", 0.004065, 0.084608)]
CHAIN_PROBES = [Probe("y", "rise", "Y", 0.0), Probe("y_n", "fall", "Y_N", 0.0)]
SKEW_DRIVES  = [Drive("a_n", "fall", 0.0, 0.06), Drive("a", "rise", 0.04, 0.06)]


def one_line(text):
    assert text.endswith("\n") and text.count("\n") == 1, f"not one line: {text!r}"
    return text.strip()


def capture(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Comparison rule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ngspice, opensta, within", [
    (100.0, 105.0,  True),
    (100.0, 104.99, True),
    (100.0, 105.01, False),
    (100.0, 95.0,   True),
    (100.0, 95.01,  True),
    (100.0, 94.99,  False),
])
def test_chain_bound_is_five_percent_either_way(ngspice, opensta, within):
    assert sta.within_bound(ngspice, opensta) is within


@pytest.mark.parametrize("ngspice, opensta, floor, within", [
    # 5% of 30 ps is 1.5 ps, so the 2 ps floor rules
    (30.0,  32.0,   2.0, True),
    (30.0,  31.99,  2.0, True),
    (30.0,  32.01,  2.0, False),
    (30.0,  28.01,  2.0, True),
    (30.0,  27.99,  2.0, False),
    # 5% of 100 ps is 5 ps, so the floor does not
    (100.0, 104.99, 2.0, True),
    (100.0, 94.99,  2.0, False),
])
def test_skew_bound_is_the_larger_of_five_percent_and_the_floor(ngspice, opensta, floor, within):
    assert sta.within_bound(ngspice, opensta, floor) is within


def test_figure_difference_and_percent_carry_the_sign():
    slow = sta.Figure("chain", "tt", "data", "rise", "Y", 200.0, 211.0)
    fast = sta.Figure("chain", "tt", "data", "rise", "Y", 211.0, 200.0)
    assert (slow.difference_ps, slow.percent, slow.within) == (11.0, 5.5, False)
    assert fast.difference_ps == -11.0 and fast.percent == pytest.approx(-5.2133, abs=1e-4)
    assert fast.within is False


# ------------------------------------------------------------------------------
# OpenSTA reports
# ------------------------------------------------------------------------------

# Captured with Liberty arcs from A to Y, and with arcs from A_N to Y
@pytest.mark.parametrize("name, drives, arrivals", [
    ("straight_path.log",    CHAIN_DRIVES, {("y", "rise"): 0.52301, ("y_n", "fall"): 0.53617}),
    ("alternating_path.log", CHAIN_DRIVES, {("y", "rise"): 0.60600, ("y_n", "fall"): 0.60825}),
    ("skew_path.log",        SKEW_DRIVES,  {("y", "rise"): 0.13557, ("y_n", "fall"): 0.18302}),
])
def test_captured_reports_parse(name, drives, arrivals):
    assert sta.parse_report(capture(name), CHAIN_PROBES, drives, name) == arrivals


@pytest.mark.parametrize("text, message", [
    ("",                    "no report of y rise, y_n fall"),
    ("probe y rise\n",      "no report of y_n fall"),
    (capture("garbled.log"),
     "path to y rise: cannot read '0.11838    0.3632A ^ x3/Y (sds_data_delay)'"),
    (capture("no_path.log").replace("probe y fall", "probe y_n fall"),
     "path to y_n fall: OpenSTA found no path"),
    # a Tcl message ahead of the first probe
    ("Warning 366: run.tcl line 1, port 'y' not found.\n" + capture("alternating_path.log"),
     "Warning 366: run.tcl line 1, port 'y' not found."),
    # the probes in the other order
    (capture("alternating_path.log").replace("probe y rise", "probe y_n rise")
     .replace("probe y_n fall", "probe y rise").replace("probe y_n rise", "probe y_n fall"),
     "no report of the probes in order"),
    # the endpoint's edge, the launch, the sum of the rows and the arrival each changed
    (capture("alternating_path.log").replace("^ y (out)", "v y (out)"), "ends on y fall"),
    (capture("alternating_path.log").replace("v input external delay", "^ input external delay"),
     "starts on a_n fall, which is not driven"),
    (capture("alternating_path.log").replace("0.12059 ^ x1/Y", "0.12159 ^ x1/Y"),
     "x1/Y (sds_data_delay) at 0.12159 ns does not add up"),
    (capture("alternating_path.log").replace("0.60600   data", "0.60700   data"),
     "arrival 0.60700 ns is not the endpoint's 0.60600 ns"),
    (capture("alternating_path.log").replace("0.00406    0.00406 v input",
                                             "0.01406    0.01406 v input")
     .replace("0.00000    0.00406 v a_n", "0.00000    0.01406 v a_n"),
     "starts at 0.01406 ns, not at a_n's 0.00407 ns"),
    (capture("alternating_path.log").replace("(Path is unconstrained)", "(Path is constrained)"),
     "cannot read '(Path is constrained)'"),
    (capture("alternating_path.log").replace("Path Type: max", "Path Type: min"),
     "cannot read 'Path Type: min'"),
    ("probe y rise\nStartpoint: a_n (input port clocked by virtual)\nprobe y_n fall\n",
     "path to y rise: the report has 1 of at least 13 lines"),
])
def test_report_is_refused(text, message):
    with pytest.raises(StaError) as error:
        sta.parse_report(text, CHAIN_PROBES, CHAIN_DRIVES, "sta.log")
    assert str(error.value).startswith("sta.log: ") and message in str(error.value)


def test_path_from_a_port_that_is_not_driven_is_refused():
    drives = [drive for drive in CHAIN_DRIVES if drive.port == "a"]
    with pytest.raises(StaError, match="path to y rise: starts at a_n, which is not driven"):
        sta.parse_report(capture("alternating_path.log"), CHAIN_PROBES, drives, "sta.log")


def test_script_launches_each_port_on_its_own_edge():
    script = sta.sta_script("splitdelay_tt.lib", "data_chain", CHAIN_DRIVES, {"y": 0.0123},
                            CHAIN_PROBES)
    assert script.startswith("read_liberty splitdelay_tt.lib\n")
    assert "set_input_delay -rise 0.000000 -clock virtual [get_ports a]" in script
    assert "set_input_delay -fall 0.004065 -clock virtual [get_ports a_n]" in script
    assert "set_input_transition -fall 0.084608 [get_ports a_n]" in script
    assert "set_load 0.012300 [get_ports y]" in script
    assert "-fall_to [get_ports y_n] -format full -digits 5" in script


# ------------------------------------------------------------------------------
# ngspice figures
# ------------------------------------------------------------------------------

def test_measures_inside_the_window_are_kept():
    begin, end = sta.window(waveform.RAMP, sta.edge_times(waveform.RAMP), 0)
    values = {"first": (begin + 0.001) * 1e-9, "last": (end - 0.001) * 1e-9}
    found = sta.settled(values, ["first", "last"], waveform.RAMP, 0, "run")
    assert found == pytest.approx({"first": begin + 0.001, "last": end - 0.001})


@pytest.mark.parametrize("offset", [-0.001, 0.001])
def test_measures_just_past_the_window_are_refused(offset):
    begin, end = sta.window(waveform.RAMP, sta.edge_times(waveform.RAMP), 1)
    time = begin + offset if offset < 0 else end + offset
    with pytest.raises(StaError, match="run: measure late .* lies outside .* did not settle"):
        sta.settled({"late": time * 1e-9}, ["late"], waveform.RAMP, 1, "run")


def clock_values(output_ns=0.9, slew_ns=0.08):
    """Measures of a clock chain deck, seconds, with both edges alike."""
    values = {}
    for index, time in enumerate(sta.edge_times(waveform.RAMP)):
        start = time + 0.15
        values.update({f"i_a_{index}": start, f"s_a_{index}_a": start - slew_ns / 2,
                       f"s_a_{index}_b": start + slew_ns / 2, f"o_y_{index}": start + output_ns})
    return {name: value * 1e-9 for name, value in values.items()}


def test_clock_chain_figures_by_hand():
    edges = sta.chain_edges("clock", clock_values(), waveform.RAMP, "run")
    for (drives, probes), edge in zip(edges, sta.EDGES):
        assert drives == [Drive("a", edge, 0.0, pytest.approx(0.08))]
        assert probes == [Probe("y", edge, "Y", pytest.approx(900.0))]


@pytest.mark.parametrize("values, message", [
    (clock_values(slew_ns=-0.01), "run: a rise transition -0.01 ns is not positive"),
    (clock_values(output_ns=-0.01), "run: delay to y -10 ps is not positive"),
])
def test_clock_chain_figures_must_be_positive(values, message):
    with pytest.raises(StaError, match=message):
        sta.chain_edges("clock", values, waveform.RAMP, "run")


@pytest.mark.parametrize("text, message", [
    ("Total analysis time (seconds) = 0.5\nTotal elapsed time (seconds) = 0.6\n", None),
    ("Total elapsed time (seconds) = 0.6\n", "0 lines of total analysis time, expected one"),
    ("Total analysis time (seconds) = fast\n", "total analysis time 'fast' is not a number"),
    ("Total analysis time (seconds) = -0.5\n", "total analysis time -0.5 is not a time"),
])
def test_analysis_time_of_the_log(tmp_path, text, message):
    (tmp_path / "ngspice.log").write_text(text)
    if message is None:
        assert sta.analysis_seconds(tmp_path) == 0.5
    else:
        with pytest.raises(StaError, match=f"ngspice.log: {message}"):
            sta.analysis_seconds(tmp_path)


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(StaError, match=f"{tmp_path}/ngspice.log: cannot read"):
        sta.analysis_seconds(tmp_path)


# ------------------------------------------------------------------------------
# Liberty and netlists
# ------------------------------------------------------------------------------

def lib_case(case):
    path = LIBS / case / "splitdelay_tt.lib"
    return path.read_text(), path


def test_tap_load_adds_the_data_pin_and_the_latch_pin():
    # A 0.006 pF, not its rise value, its A_N or the commented-out cell; D 0.0063 pF,
    # not its D_N or the timing group's
    assert sta.tap_load(*lib_case("good")) == pytest.approx(0.0123)


@pytest.mark.parametrize("case, message", [
    ("no_pin_cap",  "cell sds_sample_latch pin D: no capacitance"),
    ("garbled_cap", "cell sds_sample_latch pin D: capacitance '0.00b3' is not a number"),
    ("cap_twice",   "cell sds_sample_latch pin D: capacitance is given 2 times"),
    ("cut_short",   "cell sds_sample_latch has no closing brace"),
    ("no_latch",    "no cell sds_sample_latch"),
])
def test_lib_without_the_tap_load_is_refused(case, message):
    text, path = lib_case(case)
    with pytest.raises(StaError) as error:
        sta.tap_load(text, path)
    assert str(error.value) == f"{path}: {message}"


def test_lib_of_random_bytes_is_refused(tmp_path):
    path = tmp_path / "splitdelay_tt.lib"
    path.write_bytes(b"library (x) {\n\xff\xfe\n}\n")
    with pytest.raises(StaError, match=f"{path}: not text, byte 14 is not UTF-8"):
        sta.read_lib(path)


def test_lib_digest_is_of_its_bytes():
    path = LIBS / "good" / "splitdelay_tt.lib"
    assert sta.read_lib(path) == (path.read_text(), report.digest(path))


def run_main(capsys, tmp_path, *extra):
    code = sta.main(["--out", str(tmp_path / "out"), "--report", str(tmp_path / "report.md"),
                     "--corner", "tt", *extra])
    return code, capsys.readouterr()


def test_main_refuses_a_missing_lib(tmp_path, capsys):
    code, output = run_main(capsys, tmp_path, "--lib", str(tmp_path))
    assert code == 1
    assert one_line(output.err) == f"sta: {tmp_path}/splitdelay_tt.lib: no such Liberty file"


def test_main_refuses_a_lib_without_the_pin_capacitance(tmp_path, capsys):
    code, output = run_main(capsys, tmp_path, "--lib", str(LIBS / "no_pin_cap"))
    assert code == 1
    assert one_line(output.err) == (f"sta: {LIBS}/no_pin_cap/splitdelay_tt.lib: "
                                    "cell sds_sample_latch pin D: no capacitance")


def test_main_refuses_a_missing_netlist(tmp_path, capsys):
    code, output = run_main(capsys, tmp_path, "--netlists", str(tmp_path))
    assert code == 1
    assert one_line(output.err) == f"sta: no netlist {tmp_path}/sds_data_delay.spice"


def test_main_refuses_a_corner_outside_the_limits(tmp_path, capsys):
    code, output = run_main(capsys, tmp_path, "--corner", "ff")
    assert code == 1
    assert one_line(output.err) == "sta: --corner: no corner ff in the locked limits"


def test_main_fails_when_a_run_fails(tmp_path, capsys):
    code, output = run_main(capsys, tmp_path, "--netlists", str(CASES / "stuck"))
    folder = tmp_path / "out" / "tt" / "chain_data" / "ngspice"
    assert code == 1
    assert output.err.splitlines() == [
        f"sta: 4 of 4 runs failed, the first: {folder}: measure i_a_0 failed",
        f"sta: {folder}/ngspice.log: Error: measure  i_a_0  when(WHEN) : out of interval"]
    assert not (tmp_path / "report.md").exists()


def test_main_fails_when_it_cannot_make_the_run_folders(tmp_path, capsys):
    (tmp_path / "out").write_text("")
    code, output = run_main(capsys, tmp_path)
    assert code == 1
    assert one_line(output.err) == (f"sta: 4 of 4 runs failed, the first: {tmp_path}/out/tt/"
                                    "chain_data/ngspice: Not a directory")


@pytest.mark.parametrize("jobs", [["-j", "3"], ["-j3"], ["--jobs=3"], ["--jobs", "3"]])
def test_report_command_leaves_out_the_worker_count(jobs):
    assert sta.command_line(["--report", "r.md", *jobs, "--corner", "tt"]) == \
        "python3 -m splitdelay.sta --report r.md --corner tt"


# ------------------------------------------------------------------------------
# OpenSTA against ngspice
# ------------------------------------------------------------------------------

def setup_at(name):
    corner = corner_file.load()[name]
    return corner, sta.prepare([corner], ROOT / "lib", EXTRACTED, ROOT / waveform.CONFIG)


def outside(figures):
    return "\n".join(figure.line() for figure in figures if not figure.within)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("kind", ["data", "clock"])
def test_chain_within_five_percent(tmp_path, kind, corner):
    corner, setup = setup_at(corner)
    outcome = sta.run_job(sta.Job("chain", corner, kind), tmp_path, setup)
    assert len(outcome.figures) == (4 if kind == "data" else 2)
    assert not outside(outcome.figures), "\n" + outside(outcome.figures)


# A Liberty arc starts at one pin. In the element the keeper pulls Y and Y_N
# towards each other, so with 40 ps of skew each output lands 11 to 17 ps from
# its own arc's figure at tt (reports/sta_chains.md, section 2).
SKEW_MISS = ("a Liberty arc cannot follow the keeper under skew: at tt OpenSTA is "
             "{} against ngspice")


@pytest.mark.parametrize("late", [
    pytest.param("a_n_late", marks=pytest.mark.xfail(strict=True, reason=SKEW_MISS.format(
        "+11.3 to +15.4 ps on Y and -12.0 to -17.3 ps on Y_N (6.8 to 10.8%)"))),
    pytest.param("a_late", marks=pytest.mark.xfail(strict=True, reason=SKEW_MISS.format(
        "-12.2 to -17.5 ps on Y and +11.2 to +15.2 ps on Y_N (6.7 to 10.9%)"))),
])
def test_skew_within_five_percent_or_two_ps(tmp_path, late):
    corner, setup = setup_at("tt")
    outcome = sta.run_job(sta.Job("skew", corner, late), tmp_path, setup)
    assert len(outcome.figures) == 4
    assert not outside(outcome.figures), "\n" + outside(outcome.figures)


def test_main_prints_each_figure_and_writes_the_report(tmp_path, capsys):
    code, output = run_main(capsys, tmp_path, "-j", "4")
    assert code == 0, output.err
    lines = output.out.splitlines()
    assert len(lines) == 15 and lines[-1] == str(tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    command = (f"python3 -m splitdelay.sta --out {tmp_path / 'out'} --report "
               f"{tmp_path / 'report.md'} --corner tt")
    assert text.startswith(f"<!-- Written by splitdelay.sta, from `{command}`.")
    # the load table, six chain rows and eight skew rows
    assert text.count("| tt     |") == 1 + 6 + 8
    assert "The figures took 4 ngspice transients" in text


def test_main_reports_figures_outside_the_bound_without_failing(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sta, "BOUND_SHARE", 0.0)
    monkeypatch.setattr(sta, "SKEW_FLOOR_PS", 0.0)
    code, output = run_main(capsys, tmp_path, "-j", "4")
    assert code == 0, output.err
    assert sum(line.endswith("OUTSIDE") for line in output.out.splitlines()) == 14
    text = (tmp_path / "report.md").read_text()
    assert "At tt, 6 of 6 chain figures and 8 of 8 skew figures lie outside their bound." in text
