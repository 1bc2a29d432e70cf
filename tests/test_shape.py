# ==============================================================================
# test_shape.py
# Tests for the library input edge shape taken from the data chain
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from pytest import approx

from splitdelay.characterise import shape, waveform
from splitdelay.characterise.shape import SHARES, ShapeError
from splitdelay.corners import Corner

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "shape"
EXTRACTED = ROOT / "build" / "extracted"

TT = Corner("tt", "tt", 3.3, 27, 1.82)

# Hand figures of an exponential edge 1 - exp(-t / tau)
TAU_NS     = 0.07
EXP_AT_20  = math.log(0.625) / math.log(4)    # (ln 1.25 - ln 2) / ln 4
EXP_AT_99  = math.log(50) / math.log(4)       # (ln 100 - ln 2) / ln 4

# A straight ramp spends 0.6 of its time between 20% and 80%
RAMP_SPAN  = 0.6

SHAPE = ((0.0, 0.0), (0.25, 0.1), (0.5, 0.5), (0.75, 0.9), (1.0, 1.0))
LINE  = 'waveform = [[0.0, 0.0], [1.0, 1.0]]'


def ramp_times(start_ns=0.7, ramp_ns=0.1):
    """Crossing times of a straight rail-to-rail ramp."""
    return [start_ns + share * ramp_ns for share in SHARES]


def ramp_normalised(share):
    return (share - 0.5) / RAMP_SPAN


def exponential_times(start_ns=0.7):
    return [start_ns - TAU_NS * math.log(1 - share) for share in SHARES]


def exponential_normalised(share):
    return (-math.log(1 - share) - math.log(2)) / math.log(4)


def one_line(text):
    assert text.endswith("\n") and text.count("\n") == 1, f"not one line: {text!r}"
    return text


def span(points):
    return waveform.crossing(points, 0.8) - waveform.crossing(points, 0.2)


# ------------------------------------------------------------------------------
# Normalisation
# ------------------------------------------------------------------------------

def test_a_straight_ramp_normalises_to_its_share_over_the_span():
    found = shape.normalised(ramp_times(), "ramp")
    assert found == approx([ramp_normalised(share) for share in SHARES], abs=1e-9)
    assert [0.5 + RAMP_SPAN * time for time in found] == approx(SHARES, abs=1e-9)


def test_an_exponential_edge_normalises_to_its_hand_figures():
    found = shape.normalised(exponential_times(), "exponential")
    assert found == approx([exponential_normalised(share) for share in SHARES], abs=1e-9)
    assert found[SHARES.index(0.2)] == approx(EXP_AT_20, abs=1e-9)
    assert found[SHARES.index(0.8)] - found[SHARES.index(0.2)] == approx(1.0)
    assert found[-1] == approx(EXP_AT_99, abs=1e-9)
    assert EXP_AT_99 == approx(2.8219, abs=1e-4)


@pytest.mark.parametrize("times, says", [
    (ramp_times()[:-1],                              "14 crossing times, expected 15"),
    (ramp_times()[:3] + [math.nan] + ramp_times()[4:], "time at share 0.1 is nan, not a number"),
    (ramp_times()[:3] + ["0.71"] + ramp_times()[4:],   "time at share 0.1 is '0.71', not a number"),
    # equal times are the first case past the limit of a rising edge
    (ramp_times()[:8] + [ramp_times()[7]] + ramp_times()[9:],
     "share 0.6 at 0.75 does not follow share 0.5 at 0.75"),
    (ramp_times()[:8] + [0.74] + ramp_times()[9:],
     "share 0.6 at 0.74 does not follow share 0.5 at 0.75"),
])
def test_a_garbled_or_falling_edge_is_refused(times, says):
    with pytest.raises(ShapeError) as error:
        shape.normalised(times, "tt/data: rise")
    assert str(error.value) == f"tt/data: rise: {says}"


def test_a_rising_edge_must_settle_before_the_input_falls():
    late = {"rise": tuple(ramp_times()[:-1]) + (shape.fall_at_ns(),), "fall": ()}
    with pytest.raises(ShapeError, match=r"^tt/data: the rising edge reaches share 0\.99 at "):
        shape.settled(late, "tt/data")
    early = {"rise": tuple(ramp_times()[:-1]) + (shape.fall_at_ns() - 0.001,), "fall": ()}
    assert shape.settled(early, "tt/data") is early


# ------------------------------------------------------------------------------
# Library shape
# ------------------------------------------------------------------------------

def test_two_straight_ramps_give_a_straight_ramp_from_time_0():
    ramp = shape.normalised(ramp_times(), "ramp")
    found = shape.library_shape(ramp, ramp)
    shares = [0.0, *SHARES, 1.0]
    assert [share for _, share in found] == shares
    assert [time for time, _ in found] == [round(share / RAMP_SPAN, 4) for share in shares]


@pytest.mark.parametrize("first, second", [("ramp", "exponential"), ("exponential", "ramp")])
def test_the_shape_is_the_mean_of_the_two_edges(first, second):
    edges = {"ramp": shape.normalised(ramp_times(), "ramp"),
             "exponential": shape.normalised(exponential_times(0.2), "exponential")}
    found = shape.library_shape(edges[first], edges[second])

    # Mean by hand, ends along the first and last segments, start at 0
    mean = [(ramp_normalised(share) + exponential_normalised(share)) / 2 for share in SHARES]
    start = 2 * mean[0] - mean[1]
    end = 2 * mean[-1] - mean[-2]
    expected = [start] + mean + [end]
    assert [time for time, _ in found] == approx([time - start for time in expected], abs=1e-4)
    assert all(time == round(time, 4) for time, _ in found)
    assert waveform.check(found) == found
    assert span(found) == approx(1.0, abs=1e-4)


def test_a_shape_whose_rounded_times_meet_is_refused():
    times = list(shape.normalised(ramp_times(), "ramp"))
    times[2] = times[1] + 1e-6
    with pytest.raises(ShapeError, match=r"^library shape: times must rise"):
        shape.library_shape(times, times)


# ------------------------------------------------------------------------------
# Difference from the shape
# ------------------------------------------------------------------------------

def test_a_ramp_against_the_ramp_differs_by_nothing():
    found = shape.difference(shape.normalised(ramp_times(), "ramp"), waveform.RAMP)
    assert found == approx((0.0, 0.0), abs=1e-12)


@pytest.mark.parametrize("at_30, at_70", [(0.02, -0.05), (-0.05, 0.02)])
def test_the_largest_difference_wins_in_either_order(at_30, at_70):
    times = [ramp_normalised(share) for share in SHARES]
    times[SHARES.index(0.3)] += at_30
    times[SHARES.index(0.7)] += at_70
    share_gap, time_gap = shape.difference(times, waveform.RAMP)
    assert share_gap == approx(0.05 * RAMP_SPAN)
    assert time_gap == approx(5.0)


def test_a_kink_of_the_shape_between_edge_points_counts():
    # 20%, 50% and 80% stay on the ramp; the kink at -1/4 lies 0.03 above it
    kinked = [(-5 / 6, 0.0), (-1 / 2, 0.2), (-1 / 4, 0.38), (0.0, 0.5), (1 / 2, 0.8),
              (5 / 6, 1.0)]
    kinked = [(time + 5 / 6, share) for time, share in kinked]
    share_gap, time_gap = shape.difference([ramp_normalised(share) for share in SHARES],
                                           kinked)
    assert share_gap == approx(0.03)
    # At share 0.4 the kinked shape crosses at -5/24, the ramp at -4/24
    assert time_gap == approx(100 / 24)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_falling_edge_shares_are_taken_down_from_vdd():
    lines = shape.share_measures("d3", TT.vdd)
    fall = shape.fall_at_ns()
    assert lines[0] == ".meas tran rise_01 when v(d3)=0.033 rise=1 td=0.3n"
    assert lines[len(SHARES)] == f".meas tran fall_01 when v(d3)=3.267 fall=1 td={fall:g}n"
    assert lines[-1] == f".meas tran fall_99 when v(d3)=0.033 fall=1 td={fall:g}n"


def test_chain_taps_load_the_latches_in_their_array_roles():
    data = shape.chain_deck("data", TT).splitlines()
    assert "X4 d3 d3_n d4 d4_n vdd vss sds_data_delay" in data
    assert "XS3 d3 d3_n vss qs3 vdd vss sds_sample_latch" in data
    assert not any(line.startswith("XS4 ") for line in data)

    clock = shape.chain_deck("clock", TT).splitlines()
    assert "VC vctrl 0 1.82" in clock
    assert "XS3 vss vdd c3 qs3 vdd vss sds_sample_latch" in clock
    assert "XK3 vss c3 qk3 vdd vss sds_deskew_latch" in clock
    for deck in (data, clock):
        assert ".options klu" in deck and ".tran 5p 3.3n 0 5p" in deck


# ------------------------------------------------------------------------------
# Signoff configuration
# ------------------------------------------------------------------------------

def replaced(text, line, new):
    assert text.count(line) == 1
    return text.replace(line, new)


@pytest.mark.parametrize("newline", ["\n", "\r\n"])
def test_the_writer_replaces_one_line_and_keeps_every_other_byte(tmp_path, newline):
    path = tmp_path / "signoff.toml"
    before = (CASES / "signoff.toml").read_text().replace("\n", newline)
    path.write_bytes(before.encode())
    shape.write_shape(path, SHAPE)
    new = "waveform = [[0.0, 0.0], [0.25, 0.1], [0.5, 0.5], [0.75, 0.9], [1.0, 1.0]]"
    assert path.read_bytes() == replaced(before, LINE, new).encode()
    assert waveform.load(path) == SHAPE
    document = tomllib.loads(path.read_text())
    assert document["models"]["previous"]["waveform"] == [[0.0, 0.0], [0.5, 0.2], [1.5, 1.0]]
    assert document["corner"][0]["waveform"] == "left alone too"


@pytest.mark.parametrize("case, says", [
    ("no_models.toml",  "no [models] table"),
    ("no_line.toml",    "no line starting 'waveform = ' in [models]"),
    ("two_lines.toml",  "2 lines starting 'waveform = ' in [models], expected one"),
    ("split_line.toml", "the [models] waveform does not read back from one line, "
                        "so the file is left as it is"),
    ("not_toml.toml",   "not TOML (Unclosed array (at end of document))"),
])
def test_the_writer_refuses_and_leaves_the_file(tmp_path, case, says):
    path = tmp_path / case
    shutil.copy(CASES / case, path)
    with pytest.raises(ShapeError) as error:
        shape.write_shape(path, SHAPE)
    assert str(error.value) == f"{path}: {says}"
    assert path.read_bytes() == (CASES / case).read_bytes()


@pytest.mark.parametrize("case", ["no_models.toml", "no_line.toml", "two_lines.toml"])
def test_the_command_refuses_a_target_before_any_run(tmp_path, capsys, case):
    path = tmp_path / case
    shutil.copy(CASES / case, path)
    code = shape.main(["--out", str(tmp_path / "runs"), "--write", str(path)])
    error = one_line(capsys.readouterr().err)
    assert code == 1 and error.startswith(f"shape: {path}: ")
    assert not (tmp_path / "runs").exists()
    assert path.read_bytes() == (CASES / case).read_bytes()


# ------------------------------------------------------------------------------
# Command line runs in ngspice
# ------------------------------------------------------------------------------

def test_the_command_names_a_missing_netlist(tmp_path, capsys):
    code = shape.main(["--out", str(tmp_path / "runs"), "--netlists", str(tmp_path)])
    assert code == 1
    assert one_line(capsys.readouterr().err) == (
        f"shape: no netlist {tmp_path / 'sds_data_delay.spice'}\n")


def test_the_command_reports_a_chain_that_never_switches(tmp_path):
    result = subprocess.run([sys.executable, "-m", "splitdelay.characterise.shape",
                             "--out", "runs", "--netlists", str(CASES / "stuck"),
                             "--report", "shape.md"],
                            cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert one_line(result.stderr) == (
        "shape: 4 of 4 runs failed, the first: runs/tt/data: measure rise_01 failed\n")
    assert not (tmp_path / "shape.md").exists()


def test_the_extracted_data_chain_gives_a_library_shape(tmp_path, capsys):
    path = tmp_path / "signoff.toml"
    shutil.copy(CASES / "signoff.toml", path)
    report = tmp_path / "shape.md"
    code = shape.main(["--out", str(tmp_path / "runs"), "--netlists", str(EXTRACTED),
                       "--write", str(path), "--report", str(report)])
    assert code == 0, capsys.readouterr().err

    found = waveform.load(path)
    assert found[0] == (0.0, 0.0) and found[-1][1] == 1.0
    assert [share for _, share in found[1:-1]] == list(SHARES)
    assert span(found) == approx(1.0, abs=1e-4)
    line = next(text for text in path.read_text().splitlines()
                if text.startswith("waveform = [[0.0, 0.0], [0."))
    assert path.read_text() == replaced((CASES / "signoff.toml").read_text(), LINE, line)

    text = report.read_text()
    rows = re.findall(r"^\| (tt|ss) \| (sds_\w+) \| (rise|fall) \| ([\d.]+) \| ([\d.]+) \|$",
                      text, re.MULTILINE)
    assert [row[:3] for row in rows] == [
        (corner, element, edge) for corner in ("tt", "ss")
        for element in ("sds_data_delay", "sds_clock_delay") for edge in ("rise", "fall")]
    assert "The figures come from 4 ngspice transients" in text
    for time, share in found:
        assert f"| {time:.4f} | {share:g} |" in text
