# ==============================================================================
# test_stage_bench.py
# Tests for the stage array trim and flip offset bench
# ==============================================================================

import math
import re
import threading
from pathlib import Path

import pytest

from splitdelay.bench import BenchError, stage
from splitdelay.bench.stage import (
    CLOCK_PS, EDGES, LEAD_PS, PERIOD_PS, PAIR_PS, STAGES, Boundary, Comparison, Second,
    Study, Taps, Trial, Trim, array_instance, bench_files, bisected, cell_netlists,
    check_window, failing, latched, main, next_vctrl, printed, read_taps_log, read_trial,
    read_trial_log, report, run_spacing, search, searched, secant_time, spacing_bounds,
    spacing_figures, stepped, trial_deck, trim, trim_deck,
)
from splitdelay.corners import Corner
from splitdelay.spice import SpiceError

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "stage"
NETLISTS = CASES / "netlists"

TT = Corner("tt", "tt", 3.3, 27, 1.82)
SS = Corner("ss", "ss", 3.0, 125, 1.84)

TARGET_PS = 20.0


# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------

def linear(distance):
    """Storage-node difference towards the new data, 0.5 V per ps from the flip."""
    return 0.5 * distance


def saturating(distance):
    return 3.3 * math.tanh(0.3 * distance)


def lying(distance):
    """A difference that always leans towards the new data, whatever the bit."""
    return 1.0


class Latch:
    """Trials of one stage and edge whose latch takes the data before flip_at."""

    def __init__(self, flip_at, edge="rise", figure=linear, path_ps=100.0, reversed_near=None,
                 jump_ps=0.0):
        self.flip_at       = flip_at
        self.edge          = edge
        self.figure        = figure
        self.path          = path_ps
        self.reversed_near = reversed_near
        self.jump          = jump_ps
        self.calls         = []

    def trial(self, at):
        taken = at < self.flip_at
        if self.reversed_near is not None and abs(at - self.reversed_near) < PAIR_PS * 1.01:
            taken = at > self.reversed_near
        high = taken if self.edge == "rise" else not taken
        lean = self.figure(self.flip_at - at)
        store = lean if self.edge == "rise" else -lean
        cross = at + self.path + (0.0 if taken else self.jump)
        return Trial(at, 300.0, cross, cross - 2.0, 640.0, cross + 235.0, 3.3 if high else 0.0,
                     store, 3.3 if high else -3.3, high, 5.0)

    def __call__(self, times, names):
        self.calls.append(list(zip(times, names)))
        return [self.trial(at) for at in times]

    @property
    def times(self):
        return [at for call in self.calls for at, _ in call]


def taps_of(vctrl=1.9, dt=20.0, dd=155.0, after=250.0, fall_after=1050.0, seconds=4.0):
    """Tap arrivals with every clock tap dd + dt apart and every data tap dd apart, each
    data edge after its own rising clock edge."""
    clocks = {edge: tuple(470.0 + shift + stage_index * (dd + dt)
                          for stage_index in range(STAGES))
              for edge, shift in (("rise", 0.0), ("fall", PERIOD_PS))}
    data = {edge: tuple(clock + delay - stage_index * dt
                        for stage_index, clock in enumerate(clocks[edge]))
            for edge, delay in (("rise", after), ("fall", fall_after))}
    return Taps(vctrl, {"rise": 305.0, "fall": 305.0 + PERIOD_PS},
                {"rise": 645.0, "fall": 645.0 + PERIOD_PS},
                {"rise": 642.5, "fall": 646.0 + PERIOD_PS}, clocks, data, seconds)


# ------------------------------------------------------------------------------
# The array and its decks
# ------------------------------------------------------------------------------

def test_array_instance_follows_the_port_order():
    assert array_instance() == ("XDUT d d_n clk vctrl q0 q1 q2 q3 qd0 qd1 qd2 qd3 vdd vss "
                                "sds_stage4")


def test_probed_names_are_the_flat_extraction_names():
    assert [stage.probe(kind, 2) for kind in ("data", "data_n", "clock", "store", "store_n", "q")] \
        == ["xdut.d2", "xdut.d2_n", "xdut.ck2", "xdut.xs2_s", "xdut.xs2_s_n", "q2"]


def test_trim_deck_carries_both_edges_and_every_tap():
    text = trim_deck(TT, 1.8567)
    lines = text.splitlines()
    rise = CLOCK_PS + LEAD_PS
    assert lines[0] == (f"* stage array trim, tt, VCTRL 1.8567 V, data at {rise:g} and "
                        f"{rise + PERIOD_PS:g} ps")
    assert "VC vctrl 0 1.8567" in lines
    assert "VA a 0 pwl(0n 0 0.525n 0 0.575n 3.3 4.525n 3.3 4.575n 0)" in lines
    assert "VAN a_n 0 pwl(0n 3.3 0.525n 3.3 0.575n 0 4.525n 0 4.575n 3.3)" in lines
    # Each data edge follows its own rising clock edge
    assert "VCK c 0 pwl(0n 0 0.125n 0 0.175n 3.3 2.525n 3.3 2.575n 0 4.125n 0 4.175n 3.3)" in lines
    assert "XRX a a_n d d_n vdd vss sds_data_delay" in lines
    assert "XCB c vctrl clk vdd vss sds_clock_delay" in lines
    assert ".options klu" in lines and ".tran 5p 6.40037n 0 5p" in lines
    assert "set num_threads=1" in lines
    assert "meas tran clk_rise when v(clk)=1.65 rise=1" in lines
    assert "meas tran clk_fall when v(clk)=1.65 rise=2" in lines
    assert "meas tran cross_rise when v(d)=v(d_n) cross=1" in lines
    assert "meas tran cross_fall when v(d)=v(d_n) cross=2" in lines
    assert "meas tran half_fall when v(d)=1.65 fall=1" in lines
    assert "meas tran ck3_rise when v(xdut.ck3)=1.65 rise=1" in lines
    assert "meas tran ck3_fall when v(xdut.ck3)=1.65 rise=2" in lines
    assert "meas tran d3_fall when v(xdut.d3)=v(xdut.d3_n) cross=2" in lines


@pytest.mark.parametrize("edge, start, half", [("rise", "0", "rise"), ("fall", "3", "fall")])
def test_trial_deck_reads_the_stage_of_its_boundary(edge, start, half):
    lines = trial_deck(SS, 1.9998, 2, edge, 312.25, 2900.0, 700.0).splitlines()
    assert lines[0] == f"* stage array trial, ss, VCTRL 1.9998 V, stage 2, data {edge} at 312.2500 ps"
    assert lines[8].startswith(f"VA a 0 pwl(0n {start} 0.28725n {start} ")
    assert ".tran 5p 2.91037n 0 5p" in lines
    assert "meas tran cross when v(d)=v(d_n) cross=1" in lines
    assert f"meas tran half when v(d)=1.5 {half}=1" in lines
    assert "meas tran tap_clock when v(xdut.ck2)=1.5 rise=1" in lines
    assert "meas tran tap_data when v(xdut.d2)=v(xdut.d2_n) cross=1" in lines
    assert "meas tran q find v(q2) at=2.9n" in lines
    assert "let store_v = v(xdut.xs2_s) - v(xdut.xs2_s_n)" in lines
    assert "let store_at = tap_clock + 700e-12" in lines
    assert "meas tran store find store_v at=$&store_at" in lines


def test_trial_edge_before_the_run_raises():
    with pytest.raises(BenchError, match="data source edges at 10 ps"):
        trial_deck(TT, 1.9, 0, "rise", 10.0, 2000.0, 500.0)


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def test_trim_log_gives_the_tap_arrivals():
    taps = read_taps_log((CASES / "trim_good.log").read_text(), 1.82, "tt/trim_00")
    assert taps.clock == pytest.approx({"rise": 321.0854, "fall": 4321.086})
    assert taps.clocks["rise"][1] == pytest.approx(705.7648)
    assert taps.clocks["fall"][1] == pytest.approx(4705.660)
    assert taps.data["fall"][3] == pytest.approx(5317.414)
    assert taps.dt(0, "rise") == pytest.approx((705.7648 - 512.4636) - (975.8308 - 805.4423))
    assert taps.dt(0, "fall") == pytest.approx((4705.660 - 4512.433) - (4975.825 - 4805.426))
    assert taps.after(3, "rise") == pytest.approx(1317.329 - 1094.411)
    assert taps.after(3, "fall") == pytest.approx(5317.414 - 5094.096)

    # A trial's clock source edge is at CLOCK_PS, as the first edge of the trim
    assert taps.tap_clock(1, "fall") == pytest.approx(4705.660 - 4000.0)
    assert taps.centre(1, "rise", 33.6) == pytest.approx(705.7648 - (975.8308 - 550.0) + 33.6)
    assert taps.centre(1, "fall", 33.6) == pytest.approx(
        (4705.660 - 4000.0) - (4975.825 - 4550.0) + 33.6)


def test_trim_log_with_a_failed_tap_measure_raises():
    with pytest.raises(SpiceError, match="tt/trim_02: measure d3_fall failed"):
        read_taps_log((CASES / "trim_failed.log").read_text(), 1.82, "tt/trim_02")


def test_good_trial_log_gives_a_trial():
    trial = read_trial_log((CASES / "trial_good.log").read_text(), 283.2601, 2142.2697, 1500.0,
                           3.3, "step_01_low")
    assert trial.offset == pytest.approx(378.1443 - 305.5506)
    assert trial.half_offset == pytest.approx(375.6846 - 305.5506)
    assert trial.tap_offset == pytest.approx(677.3485 - 642.2596)
    assert trial.high and trial.taken("rise") and not trial.taken("fall")
    assert trial.lean("rise") == pytest.approx(0.04457146)
    assert trial.lean("fall") == pytest.approx(-0.04457146)


@pytest.mark.parametrize("case, message", [
    ("trial_missing.log",   "no result for measure store_end"),
    ("trial_failed.log",    "measure store failed"),
    ("trial_garbled.log",   "measure cross gave '3.781443e-1O', not a number"),
    ("trial_aborted.log",   "the simulation was aborted"),
    ("trial_undecided.log", "Q is 1.650 V and S − S_N +0.042 V when read, so the latch has not "
                            "decided"),
])
def test_bad_trial_logs_raise_naming_the_run(case, message):
    with pytest.raises(SpiceError, match=re.escape(message)) as caught:
        read_trial_log((CASES / case).read_text(), 283.2601, 2142.2697, 1500.0, 3.3,
                       "tt/spacing/stage1_rise/step_03_high")
    assert "tt/spacing/stage1_rise/step_03_high" in str(caught.value)


def test_empty_trial_log_raises():
    with pytest.raises(SpiceError, match="no result for measure clk"):
        read_trial_log("", 283.0, 2142.0, 1500.0, 3.3, "run")


def trial_values(tap_clock_ps=642.0, cross_ps=378.0, half_ps=376.0, q=3.3, end=3.3):
    return {"clk": 305.5e-12, "cross": cross_ps * 1e-12, "half": half_ps * 1e-12,
            "tap_clock": tap_clock_ps * 1e-12, "tap_data": 677.0e-12, "q": q, "store": 0.04,
            "store_end": end}


@pytest.mark.parametrize("half_ps", [373.1, 382.9])
def test_offset_follows_the_crossing_whichever_of_d_and_d_n_is_first(half_ps):
    trial = read_trial(trial_values(half_ps=half_ps), 283.0, 2142.0, 1500.0, 3.3, "run")
    assert trial.offset == pytest.approx(378.0 - 305.5)
    assert trial.half_offset == pytest.approx(half_ps - 305.5)


def test_q_read_at_nine_tenths_of_its_settling_time_passes():
    read_trial(trial_values(tap_clock_ps=2142.0 - 1350.0), 283.0, 2142.0, 1500.0, 3.3, "run")


def test_q_read_too_soon_after_the_clock_tap_raises():
    with pytest.raises(BenchError, match="well short of the 1500 ps"):
        read_trial(trial_values(tap_clock_ps=2142.0 - 1349.9), 283.0, 2142.0, 1500.0, 3.3, "run")


@pytest.mark.parametrize("name, value", [("cross", 0.0), ("tap_clock", 2200.0), ("half", -4.0)])
def test_crossing_outside_the_trial_raises(name, value):
    values = trial_values()
    values[name] = value * 1e-12
    with pytest.raises(BenchError, match=f"run: {name} at"):
        read_trial(values, 283.0, 2142.0, 1500.0, 3.3, "run")


# ------------------------------------------------------------------------------
# The latched bit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("q, end, high", [
    (1.98, 0.165, True), (3.3, 3.3, True), (1.32, -0.165, False), (0.0, -3.3, False),
    (1.979, 0.165, True), (1.979, -0.165, False), (1.321, 0.2, True), (1.65, -3.0, False),
])
def test_q_and_the_storage_nodes_give_the_bit(q, end, high):
    assert latched(q, end, 3.3, "run") is high


@pytest.mark.parametrize("q, end", [(1.65, 0.1649), (1.65, -0.1649), (1.979, 0.0)])
def test_undecided_latch_raises(q, end):
    with pytest.raises(BenchError, match="run: Q is .* so the latch has not decided"):
        latched(q, end, 3.3, "run")


@pytest.mark.parametrize("q, end", [(3.3, -0.35), (2.94, 0.1649), (0.0, 0.2), (0.5, 0.0)])
def test_q_against_the_storage_nodes_raises(q, end):
    with pytest.raises(BenchError, match="so the latch is still resolving"):
        latched(q, end, 3.3, "run")


@pytest.mark.parametrize("q, end", [(math.nan, 3.3), (3.3, math.inf)])
def test_non_finite_read_raises(q, end):
    with pytest.raises(BenchError, match="run: Q is"):
        latched(q, end, 3.3, "run")


# ------------------------------------------------------------------------------
# Window of the tap arrivals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("after, fall_after", [(100.0 + 3 * 20.0, 1050.0), (250.0, 2000.0)])
def test_data_at_the_window_edges_passes(after, fall_after):
    check_window(taps_of(after=after, fall_after=fall_after), "trim_00")


@pytest.mark.parametrize("after, fall_after, message", [
    (99.9 + 3 * 20.0, 1050.0, "data tap 3 (rise) arrives 99.9 ps after its clock"),
    (250.0, 2000.1, "data tap 0 (fall) arrives 2000.1 ps after its clock"),
])
def test_data_just_outside_the_window_raises(after, fall_after, message):
    with pytest.raises(BenchError, match=re.escape(f"trim_00: {message}, outside the 100 to 2000 ps")):
        check_window(taps_of(after=after, fall_after=fall_after), "trim_00")


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

class Transients:
    """Tap arrivals whose Δt follows dt_of(vctrl), or a list of Δt in turn."""

    def __init__(self, dt_of):
        self.dt_of = dt_of
        self.calls = []

    def __call__(self, vctrl, index):
        self.calls.append(vctrl)
        if callable(self.dt_of):
            dt = self.dt_of(vctrl)
        else:
            dt = self.dt_of[index]
        return taps_of(vctrl, dt)


def test_trim_follows_the_secant():
    measure = Transients(lambda vctrl: 26.0 - 110.0 * (vctrl - 1.82))
    result = trim(1.82, measure, TARGET_PS, 1.2, 2.5)
    assert measure.calls == [1.82, 1.8672, 1.8745]
    assert result.vctrl == 1.8745
    assert result.offset == pytest.approx(0.0545)
    assert len(result.runs) == 3
    assert abs(result.final.dt_mean - TARGET_PS) <= 0.2


@pytest.mark.parametrize("dt, runs", [(20.1999, 1), (19.8001, 1), (20.2001, 2), (19.7999, 2)])
def test_trim_tolerance_just_either_side(dt, runs):
    measure = Transients([dt, 20.0])
    assert len(trim(1.82, measure, TARGET_PS, 1.2, 2.5).runs) == runs


def test_trim_meets_its_target_on_the_sixth_transient():
    measure = Transients([30.0, 25.0, 23.0, 22.0, 21.0, 20.1, 20.0])
    result = trim(1.82, measure, TARGET_PS, 1.2, 2.5)
    assert len(result.runs) == len(measure.calls) == 6
    assert measure.calls[-1] == 2.5


def test_trim_that_needs_a_seventh_transient_fails_with_values():
    measure = Transients([30.0, 25.0, 23.0, 22.0, 21.0, 20.5, 20.0])
    with pytest.raises(BenchError, match=r"the trim did not reach 20 ± 0.2 ps in 6 transients "
                                         r"\(30.00 ps at 1.8200 V, 25.00 ps at 1.8987 V, .*"
                                         r"20.50 ps at 2.5000 V\)"):
        trim(1.82, measure, TARGET_PS, 1.2, 2.5)
    assert len(measure.calls) == 6


@pytest.mark.parametrize("dt_of, bound", [(lambda vctrl: 60.0 - 10.0 * vctrl, "above"),
                                          (lambda vctrl: 10.0 - 10.0 * (vctrl - 1.82), "below")])
def test_trim_stops_at_the_ends_of_the_usable_range(dt_of, bound):
    measure = Transients(dt_of)
    with pytest.raises(BenchError, match=f"needs VCTRL {bound} the usable 1.2 to 2.5 V"):
        trim(1.82, measure, TARGET_PS, 1.2, 2.5)
    assert all(1.2 <= vctrl <= 2.5 for vctrl in measure.calls)


def test_trim_without_a_slope_fails():
    with pytest.raises(BenchError, match="give the same Δt, 25.000 ps, so the secant has no slope"):
        trim(1.82, Transients([25.0, 25.0, 20.0]), TARGET_PS, 1.2, 2.5)


def test_secant_step_under_the_vctrl_resolution_fails():
    runs = [taps_of(1.82, 25.0), taps_of(1.8201, 20.3)]
    with pytest.raises(BenchError, match=r"asks for VCTRL 1\.820106 V, which rounds to the last "
                                         r"1\.8201 V \(Δt 20\.30 ps\)"):
        next_vctrl(runs, TARGET_PS, 1.2, 2.5)


def test_second_point_comes_from_the_slope_guess():
    assert next_vctrl([taps_of(1.82, 27.7)], TARGET_PS, 1.2, 2.5) == round(1.82 + 7.7 / 127, 4)
    assert next_vctrl([taps_of(1.82, 12.3)], TARGET_PS, 1.2, 2.5) == round(1.82 - 7.7 / 127, 4)


def test_trim_figure_is_the_mean_over_stages_and_edges():
    taps = Taps(1.9, {"rise": 300.0, "fall": 4300.0}, {"rise": 640.0, "fall": 4640.0},
                {"rise": 638.0, "fall": 4641.0},
                {"rise": (470.0, 640.0, 811.0, 980.0), "fall": (4471.0, 4642.0, 4812.0, 4984.0)},
                {"rise": (780.0, 930.0, 1083.0, 1232.0), "fall": (4780.0, 4927.0, 5071.0, 5219.0)})
    assert taps.dts == {(0, "rise"): 20.0, (1, "rise"): 18.0, (2, "rise"): 20.0,
                        (0, "fall"): 24.0, (1, "fall"): 26.0, (2, "fall"): 24.0}
    assert taps.dt_mean == pytest.approx(132.0 / 6)
    assert taps.dc == pytest.approx((510.0 + 513.0) / 2 / 3)


# ------------------------------------------------------------------------------
# Boundaries
# ------------------------------------------------------------------------------

def test_linear_figure_finds_the_flip_in_one_step():
    latch = Latch(301.234)
    boundary = search(1, "rise", 300.0, latch)
    assert boundary.found and boundary.steps == 1 and boundary.widened == 0
    assert len(boundary.runs) == 4
    assert boundary.early.at < 301.234 <= boundary.late.at
    assert boundary.offset == pytest.approx(101.234)
    assert [name for call in latch.calls for _, name in call] == [
        "first_low", "first_high", "step_01_low", "step_01_high"]


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("flip", [295.01, 297.3, 300.0, 303.77, 304.99])
def test_saturating_figure_finds_the_flip_within_four_steps(edge, flip):
    latch = Latch(flip, edge, saturating)
    boundary = search(0, edge, 300.0, latch)
    assert boundary.found, boundary.failure
    assert boundary.steps <= 4
    assert boundary.late.at - boundary.early.at <= 0.1 + 1e-9
    assert boundary.offset == pytest.approx(flip - 200.0, abs=0.05 + 1e-9)
    assert all(295.0 <= at <= 305.0 for at in latch.times)


def test_lying_figure_stays_inside_the_bracket_and_fails_cleanly():
    latch = Latch(295.5, figure=lying)
    boundary = search(2, "rise", 300.0, latch)
    assert not boundary.found and not boundary.error
    assert boundary.failure == ("no flip found within 0.1 ps in 4 steps, the last bracket is "
                                "+95.000 to +95.531 ps")
    assert len(boundary.runs) == 2 + 2 * 4
    assert all(295.0 <= at <= 305.0 for at in latch.times)


def test_lying_figure_that_meets_the_flip_on_the_fourth_step():
    boundary = search(2, "rise", 300.0, Latch(295.58, figure=lying))
    assert boundary.found and boundary.steps == 4
    assert boundary.offset == pytest.approx(95.58125)


def test_secant_is_kept_inside_the_bracket():
    early, late = Latch(300.0).trial(295.0), Latch(300.0).trial(305.0)
    assert secant_time(early, late, "rise") == pytest.approx(300.0)
    far = Latch(300.0, figure=lambda distance: 1e6 if distance > 0 else -1e-9)
    assert secant_time(far.trial(295.0), far.trial(305.0), "rise") == pytest.approx(305.0 - PAIR_PS)
    near = Latch(300.0, figure=lambda distance: 1e-9 if distance > 0 else -1e6)
    assert secant_time(near.trial(295.0), near.trial(305.0), "rise") == pytest.approx(295.0 + PAIR_PS)
    wrong = Latch(300.0, figure=lambda distance: -distance)
    assert secant_time(wrong.trial(295.0), wrong.trial(304.0), "rise") == pytest.approx(299.5)


def hair_from_the_flip(distance):
    """Linear, but a trial within 0.01 ps of the flip still leans a little the
    wrong way when the figure is read, as a run at ss did."""
    return -0.004 if abs(distance) < 0.01 else 0.5 * distance


@pytest.mark.parametrize("edge", EDGES)
def test_end_within_a_hair_of_the_flip_is_taken_as_the_flip(edge):
    latch = Latch(295.005, edge, hair_from_the_flip)
    early, late = latch.trial(295.0), latch.trial(305.0)
    assert secant_time(early, late, edge) == pytest.approx(295.0 + PAIR_PS)
    boundary = search(3, edge, 300.0, latch)
    assert boundary.found and boundary.steps == 1


@pytest.mark.parametrize("lean, expected", [(-0.0999, 295.0 + PAIR_PS), (-0.1, 299.5)])
def test_wrong_way_lean_counts_as_zero_only_when_small(lean, expected):
    early = Latch(295.005, figure=lambda distance: lean).trial(295.0)
    late = Latch(295.005).trial(304.0)
    assert secant_time(early, late, "rise") == pytest.approx(expected)


def test_an_end_kept_twice_counts_half():
    early, late = Latch(300.0).trial(290.0), Latch(300.0).trial(310.0)
    assert secant_time(early, late, "rise", (1.0, 0.5)) == pytest.approx(290.0 + 20.0 * 5.0 / 7.5)


@pytest.mark.parametrize("flip, widened", [(334.99, 3), (305.01, 1), (265.01, 3), (294.99, 1)])
def test_bracket_without_a_flip_is_widened_towards_it(flip, widened):
    latch = Latch(flip)
    boundary = search(1, "rise", 300.0, latch)
    assert boundary.found and boundary.widened == widened
    direction = 1 if flip > 300.0 else -1
    assert [at for at, name in sum(latch.calls, []) if name.startswith("widen")] == [
        300.0 + direction * (5.0 + 10.0 * index) for index in range(1, widened + 1)]
    assert boundary.offset == pytest.approx(flip - 200.0, abs=0.05 + 1e-9)


@pytest.mark.parametrize("flip, where", [(335.01, "taken"), (264.99, "refused"),
                                         (1e6, "taken"), (-1e6, "refused")])
def test_bracket_that_never_flips_fails_after_three_widenings(flip, where):
    latch = Latch(flip, "fall")
    boundary = search(3, "fall", 300.0, latch)
    assert not boundary.found and not boundary.error
    assert boundary.widened == 3 and len(boundary.runs) == len(latch.times) == 5
    assert boundary.failure == (f"no flip from +95.00 to +105.00 ps and after 3 widenings, the "
                                f"data was {where} at every trial")


def test_stage_that_never_flips_prints_failing_figures():
    offsets = {(index, edge): 20.0 * index for edge in EDGES for index in range(STAGES)}
    offsets[(2, "fall")] = None
    figures = spacing_figures(offsets, {}, TARGET_PS)
    assert figures == failing(TARGET_PS)
    lines = printed(figures)
    for line in ("spacing.dt_mean_ps = -1", "spacing.dt_error_pct = 100", "spacing.dt_rf_pct = 100",
                 "spacing.offset_rf_pct = 100", "spacing.dt_min_ps = -1",
                 "spacing.dt_tap_diff_ps = 100"):
        assert line in lines


def test_pair_whose_bits_run_backwards_fails():
    latch = Latch(301.234, reversed_near=301.234)
    boundary = search(1, "rise", 300.0, latch)
    assert not boundary.found
    assert boundary.failure.startswith("the data was refused 0.1 ps before it was taken")


def test_first_bracket_taken_late_and_refused_early_fails():
    class Backwards(Latch):
        def trial(self, at):
            return super().trial(2 * self.flip_at - at)

    boundary = search(1, "rise", 300.0, Backwards(301.0))
    assert boundary.failure.startswith("the data was refused at")


@pytest.mark.parametrize("jump, found", [(0.0199, True), (0.0201, False)])
def test_bounding_trials_within_the_resolution_and_noise(jump, found):
    boundary = search(1, "rise", 300.0, Latch(301.234, jump_ps=jump))
    assert boundary.found is found
    if not found:
        assert "bounding the flip are 0.120 ps apart at the pins" in boundary.failure


def test_failed_run_is_kept_as_an_error():
    calls = []

    def trials(times, names):
        calls.append(names)
        if len(calls) == 2:
            raise SpiceError("tt/spacing/stage1_rise/step_01_low: ngspice exited 1, see ngspice.log")
        return [Latch(301.0, figure=saturating).trial(at) for at in times]

    boundary = searched(1, "rise", 300.0, trials)
    assert boundary.error and not boundary.found
    assert boundary.failure.startswith("tt/spacing/stage1_rise/step_01_low: ngspice exited 1")
    assert len(boundary.runs) == 2


# ------------------------------------------------------------------------------
# Second method
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edge", EDGES)
def test_bisection_from_the_same_bracket(edge):
    latch = Latch(302.3456, edge, lying)
    second = bisected(1, edge, 300.0, latch)
    assert second.found
    assert len(second.runs) == 2 + 7
    assert latch.calls[0] == [(295.0, "bisect_00")] and latch.calls[1] == [(305.0, "bisect_01")]
    assert second.offset == pytest.approx(102.3456, abs=0.05)


def test_bisection_without_a_flip_is_a_result_not_an_error():
    second = bisected(1, "rise", 300.0, Latch(320.0))
    assert not second.found and not second.error
    assert "no flip between 295 and 305" in second.failure


@pytest.mark.parametrize("jump, found", [(0.0418, True), (0.0420, False)])
def test_bisected_trials_within_the_resolution_and_noise(jump, found):
    # The final bracket is 10 / 128 = 0.078125 ps wide
    second = bisected(1, "rise", 300.0, Latch(302.3456, jump_ps=jump))
    assert second.found is found
    if not found:
        assert second.failure == "the trials bounding the flip are 0.120 ps apart at the pins"


def test_bisection_taken_late_and_refused_early_fails():
    class Backwards(Latch):
        def trial(self, at):
            found = super().trial(at)
            return Trial(*[getattr(found, name) for name in ("at", "clock", "cross", "half",
                                                             "tap_clock", "tap_data", "q", "store",
                                                             "end")], not found.high, 5.0)

    second = bisected(1, "rise", 300.0, Backwards(302.3456))
    assert not second.found and not second.error
    assert second.failure == "the data was taken late and refused early"


def test_bisection_with_a_failed_run_is_an_error():
    def trials(times, names):
        raise SpiceError("tt/second/stage1_rise/bisect_00: the simulation was aborted")

    second = bisected(1, "rise", 300.0, trials)
    assert second.error and "the simulation was aborted" in second.failure


def study_with(offsets, second_offset=None, second_failure=None, trim_runs=None, corner=TT):
    boundaries = {}
    for (index, edge), offset in offsets.items():
        if offset is None:
            boundaries[(index, edge)] = Boundary(index, edge, 300.0, (), failure="no flip")
            continue
        low = Latch(500.0).trial(offset - 0.05 + 200.0)
        high = Latch(0.0).trial(offset + 0.05 + 200.0)
        boundaries[(index, edge)] = Boundary(index, edge, 300.0, (low, high), low, high, 0, 0)
    if second_offset is None:
        second = Second(1, "rise", (), failure=second_failure or "no flip")
    else:
        low = Latch(500.0).trial(second_offset - 0.04 + 200.0)
        high = Latch(0.0).trial(second_offset + 0.04 + 200.0)
        second = Second(1, "rise", (low, high) * 4 + (low,), low, high)
    runs = trim_runs or (taps_of(corner.vctrl, 27.7), taps_of(1.8934, 20.05))
    opened = taps_of(1.8934, 21.0, after=-300.0, fall_after=-300.0)
    return Study(corner, Trim(corner.vctrl, runs), boundaries, second, opened, 100.0)


OFFSETS = {(0, "rise"): 10.0, (1, "rise"): 30.5, (2, "rise"): 50.0, (3, "rise"): 71.0,
           (0, "fall"): 10.4, (1, "fall"): 30.1, (2, "fall"): 52.2, (3, "fall"): 71.0}


@pytest.mark.parametrize("difference, agrees", [(0.1, True), (-0.1, True), (0.1001, False),
                                                (-0.1001, False)])
def test_second_method_agreement_just_either_side(difference, agrees):
    study = study_with(OFFSETS, OFFSETS[(1, "rise")] + difference)
    assert study.agreement == pytest.approx(difference)
    assert study.agrees is agrees


def exact(offset):
    return Trial(0.0, 0.0, offset, offset, 0.0, 0.0, 3.3, 1.0, 3.3, True)


@pytest.mark.parametrize("offset, agrees", [(0.1, True), (-0.1, True),
                                            (math.nextafter(0.1, 1.0), False),
                                            (math.nextafter(-0.1, -1.0), False)])
def test_second_method_agreement_at_exactly_the_resolution(offset, agrees):
    boundaries = {(1, "rise"): Boundary(1, "rise", 0.0, (), exact(0.0), exact(0.0))}
    study = Study(TT, None, boundaries, Second(1, "rise", (), exact(offset), exact(offset)), None)
    assert study.agrees is agrees


def test_second_method_without_a_flip_has_no_agreement():
    assert study_with(OFFSETS).agrees is None


def test_all_boundaries_and_the_second_method_run_side_by_side():
    latches, lock = {}, threading.Lock()
    taps = taps_of(1.9, 20.0)
    latch = {"rise": 33.6, "fall": 33.6}

    def trials(part, index, edge, times, names):
        key = (part, index, edge)
        with lock:
            if key not in latches:
                latches[key] = Latch(taps.centre(index, edge, latch[edge]) + 1.234, edge, saturating)
        return latches[key](times, names)

    boundaries, second = run_spacing(taps, latch, trials)
    assert set(boundaries) == {(index, edge) for edge in EDGES for index in range(STAGES)}
    assert all(boundary.found for boundary in boundaries.values())
    assert second.found and (second.stage, second.edge) == (1, "rise")
    assert {part for part, _, _ in latches} == {"spacing", "second"}
    for (part, index, edge), fake in latches.items():
        names = [name for _, name in sum(fake.calls, [])]
        assert len(names) == len(set(names))
        centre = taps.centre(index, edge, 33.6)
        assert fake.calls[0] in ([(centre - 5.0, "first_low"), (centre + 5.0, "first_high")],
                                 [(centre - 5.0, "bisect_00")])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

TAP_DTS = {(0, "rise"): 20.2, (1, "rise"): 19.6, (2, "rise"): 21.3,
           (0, "fall"): 19.9, (1, "fall"): 20.5, (2, "fall"): 19.2}


def test_figures_by_hand():
    # Stepped Δt: rise 20.5, 19.5, 21.0 and fall 19.7, 22.1, 18.8
    figures = spacing_figures(OFFSETS, TAP_DTS, TARGET_PS)
    assert figures["dt_mean_ps"] == pytest.approx(121.6 / 6)
    assert figures["dt_error_pct"] == pytest.approx(10.5)
    assert figures["dt_rf_pct"] == pytest.approx(13.0)
    assert figures["offset_rf_ps"] == pytest.approx(2.2)
    assert figures["offset_rf_pct"] == pytest.approx(11.0)
    assert figures["dt_min_ps"] == pytest.approx(18.8)
    assert figures["dt_tap_diff_ps"] == pytest.approx(1.6)


def test_stepped_spacing_is_the_later_offset_less_the_earlier():
    dts = stepped(OFFSETS)
    assert dts[(0, "rise")] == pytest.approx(20.5)
    assert dts[(1, "fall")] == pytest.approx(22.1)
    assert len(dts) == 6


def swapped(offsets):
    return {(index, "rise" if edge == "fall" else "fall"): value
            for (index, edge), value in offsets.items()}


def test_worst_rise_fall_is_taken_whichever_edge_is_larger():
    figures, other = spacing_figures(OFFSETS, TAP_DTS, TARGET_PS), \
        spacing_figures(swapped(OFFSETS), swapped(TAP_DTS), TARGET_PS)
    for name in ("dt_rf_pct", "offset_rf_ps", "offset_rf_pct", "dt_tap_diff_ps", "dt_error_pct",
                 "dt_min_ps", "dt_mean_ps"):
        assert other[name] == pytest.approx(figures[name])


@pytest.mark.parametrize("first, last, error, least", [
    (1.2, -1.5, 7.5, 18.5), (-1.5, 1.2, 7.5, 18.5), (-0.4, 1.5, 7.5, 19.6), (1.5, -0.4, 7.5, 19.6),
])
def test_largest_error_and_least_spacing_in_both_orders(first, last, error, least):
    # Δt_0 of rising data is 20 + first and Δt_2 of falling data 20 + last
    offsets = {(index, edge): 20.0 * index for edge in EDGES for index in range(STAGES)}
    offsets[(0, "rise")] = -first
    offsets[(3, "fall")] = 60.0 + last
    taps = {(index, edge): 20.0 for edge in EDGES for index in range(STAGES - 1)}
    figures = spacing_figures(offsets, taps, TARGET_PS)
    assert figures["dt_error_pct"] == pytest.approx(error)
    assert figures["dt_min_ps"] == pytest.approx(least)


@pytest.mark.parametrize("tap", [18.9, 21.1])
def test_tap_difference_in_both_directions(tap):
    offsets = {(index, edge): 20.0 * index for edge in EDGES for index in range(STAGES)}
    taps = {(index, edge): 20.0 for edge in EDGES for index in range(STAGES - 1)}
    taps[(1, "fall")] = tap
    assert spacing_figures(offsets, taps, TARGET_PS)["dt_tap_diff_ps"] == pytest.approx(1.1)


def test_study_figures_and_budget():
    study = study_with(OFFSETS, 30.55)
    figures = study.figures(TARGET_PS)
    assert figures["vctrl_v"] == 1.8934
    assert figures["vctrl_offset_v"] == pytest.approx(0.0734)
    assert figures["dt_tap_diff_ps"] == pytest.approx(2.05)
    assert study.budget == {"trim": (2, 8.0), "open": (1, 4.0), "spacing": (16, 80.0),
                            "second": (9, 45.0)}
    assert study.trial_seconds == pytest.approx(5.0)


def test_study_with_a_missing_boundary_has_failing_figures():
    offsets = dict(OFFSETS)
    offsets[(0, "rise")] = None
    figures = study_with(offsets).figures(TARGET_PS)
    assert {name: figures[name] for name in failing(TARGET_PS)} == failing(TARGET_PS)
    assert figures["vctrl_v"] == 1.8934


def test_printed_figures_refuse_a_non_finite_value():
    with pytest.raises(BenchError, match="figure spacing.dt_mean_ps is nan"):
        printed({"dt_mean_ps": math.nan})


# ------------------------------------------------------------------------------
# Bounds and the second bench
# ------------------------------------------------------------------------------

def test_bounds_come_from_the_spacing_rows():
    bounds = spacing_bounds()
    assert (bounds["dt_mean_ps"].low, bounds["dt_mean_ps"].high) == (19.0, 21.0)
    assert bounds["dt_min_ps"].limit == "at least 0 ps"
    assert bounds["vctrl_offset_v"].limit == "at most 0.03 V"
    assert "prbs" not in " ".join(bounds)


@pytest.mark.parametrize("value, met", [(19.0, True), (18.999, False), (21.0, True), (21.001, False)])
def test_bound_just_past_each_end(value, met):
    assert spacing_bounds()["dt_mean_ps"].met(value) is met


@pytest.mark.parametrize("text, message", [
    ("[[spec]\n", "not valid TOML"),
    ('[[spec]]\nname = "dt_min"\nfigure = "spacing.dt_min_ps"\nmin = "zero"\n',
     "spec row dt_min: min is 'zero', not a number"),
    ('[[spec]]\nname = "dt_min"\nfigure = "spacing.dt_min_ps"\n', "spec row dt_min: neither min"),
    ('[[spec]]\nname = "prbs"\nfigure = "prbs.errors"\nmax = 0\n', "no [[spec]] rows of spacing"),
])
def test_bad_limits_file_raises_naming_it(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(BenchError, match=re.escape(message)) as caught:
        spacing_bounds(path)
    assert str(path) in str(caught.value)


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        spacing_bounds(tmp_path / "nothing.toml")


@pytest.mark.parametrize("ours, differs", [(28.2, False), (27.2, False), (28.2001, True),
                                           (27.1999, True), (None, False)])
def test_second_bench_difference_just_past_half_a_picosecond(ours, differs):
    assert Comparison("dt", ours, 27.7, "ps", "").differs is differs


@pytest.mark.parametrize("ours, differs", [(1.8939, False), (1.8861, False), (1.8941, True),
                                           (1.8859, True)])
def test_second_bench_vctrl_differs_through_the_slope(ours, differs):
    assert Comparison("trim", ours, 1.89, "V", "").differs is differs


def test_comparisons_of_both_corners():
    studies = {"tt": study_with(OFFSETS, 30.55), "ss": study_with(OFFSETS, 30.55, corner=SS)}
    rows = {row.figure: row for row in stage.comparisons(studies)}
    assert rows["Δt at the corner's VCTRL, tt"].ours == pytest.approx(27.7)
    assert rows["Trimmed VCTRL, tt"].ours == 1.8934
    assert rows["Rise − fall offset from the crossing, stage 1, tt"].ours == pytest.approx(0.4)
    assert rows["Rise − fall offset from the crossing, stage 2, tt"].ours == pytest.approx(-2.2)
    assert rows["Rise − fall offset from the crossing, stage 4, tt"].ours is None
    assert rows["Stepped less tap-arrival Δt, latches holding, mean, tt"].ours == \
        pytest.approx(121.6 / 6 - 20.05)
    assert rows["Stepped less tap-arrival Δt, latches open, mean, tt"].ours == \
        pytest.approx(121.6 / 6 - 21.0)
    assert "3.0 V and 125 C" in rows["Δt at the corner's VCTRL, ss"].reason


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_good_netlists_are_read_and_rewritten():
    netlists = cell_netlists(NETLISTS / "good")
    assert list(netlists) == ["sds_stage4", "sds_data_delay", "sds_clock_delay"]
    assert netlists["sds_stage4"].rewritten == 2
    cells = bench_files(netlists)["cell.spice"]
    assert "XXS0_N1 XS0_S_N D0 XS0_T VSS sg13_hv_nmos" in cells
    assert ".subckt sds_clock_delay A VCTRL Y VDD VSS" in cells


@pytest.mark.parametrize("folder, message", [
    ("wrong_ports", "wrong_ports/sds_stage4.spice: ports D_N D CLK VCTRL"),
    ("missing",     "sds_stage4: "),
    ("garbled",     "no .subckt line in"),
    ("nothing",     "sds_stage4: "),
])
def test_bad_netlist_folder_raises_naming_the_file(folder, message):
    with pytest.raises(BenchError, match=re.escape(message)) as caught:
        cell_netlists(NETLISTS / folder)
    assert "sds_stage4" in str(caught.value)


# ------------------------------------------------------------------------------
# Command line with a stand-in simulator
# ------------------------------------------------------------------------------

TRIM_TITLE  = re.compile(r"^\* stage array (trim|taps with the latches open), (\w+), VCTRL (\S+) V, "
                         r"data at (\S+) and (\S+) ps", re.MULTILINE)
TRIAL_TITLE = re.compile(r"^\* stage array trial, (\w+), VCTRL (\S+) V, stage (\d), data (\w+) "
                         r"at (\S+) ps", re.MULTILINE)
READ        = re.compile(r"^meas tran q find v\(q\d\) at=(\S+)n$", re.MULTILINE)


def arrays(never=None, broken=None):
    """A simulator of the array: Dc falls 110 ps/V from 181 ps at 1.82 V, Dd is 155 ps,
    and each latch takes data up to 35.1 ps after its clock tap."""
    calls = []

    def dc(vctrl):
        return 181.0 - 110.0 * (vctrl - 1.82)

    def simulate(folder, text, files, names):
        folder = Path(folder)
        calls.append(folder)
        if broken and broken in str(folder):
            raise SpiceError(f"{folder}: ngspice exited 1, see ngspice.log")
        found = TRIM_TITLE.search(text)
        if found:
            vctrl, rise, fall = (float(value) for value in found.groups()[2:])
            if found.group(1) == "trim":
                clocks = {"rise": CLOCK_PS + 170.0, "fall": CLOCK_PS + PERIOD_PS + 170.0}
            else:
                clocks = {"rise": stage.OPEN_CLOCK_PS[0] + 170.0,
                          "fall": stage.OPEN_CLOCK_PS[2] + 170.0}
            values = {"clk_rise": clocks["rise"], "clk_fall": clocks["fall"],
                      "cross_rise": rise + 95.0, "cross_fall": fall + 95.0,
                      "half_rise": rise + 93.0, "half_fall": fall + 96.0}
            for index in range(STAGES):
                for edge, at in (("rise", rise), ("fall", fall)):
                    values[f"ck{index}_{edge}"] = clocks[edge] + (index + 1) * dc(vctrl)
                    values[f"d{index}_{edge}"] = at + 95.0 + (index + 1) * 155.0
            return {name: value * 1e-12 for name, value in values.items()}
        corner, vctrl, index, edge, at = TRIAL_TITLE.search(text).groups()
        vctrl, index, at = float(vctrl), int(index), float(at)
        clock = CLOCK_PS + 170.0
        tap_clock = clock + (index + 1) * dc(vctrl)
        tap_data = at + 95.0 + (index + 1) * 155.0
        distance = 35.1 - (tap_data - tap_clock)
        if never == (index, edge):
            distance = -100.0
        taken = distance > 0
        high = taken == (edge == "rise")
        store = saturating(distance) if edge == "rise" else -saturating(distance)
        supply = {"tt": 3.3, "ss": 3.0}[corner]
        return {"clk": clock * 1e-12, "cross": (at + 95.0) * 1e-12,
                "half": (at + (93.0 if edge == "rise" else 96.0)) * 1e-12,
                "tap_clock": tap_clock * 1e-12, "tap_data": tap_data * 1e-12,
                "q": supply if high else 0.0, "store": store,
                "store_end": supply if high else -supply}

    return simulate, calls


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setattr(stage, "kit_spiceinit", lambda: "")


def arguments(tmp_path, *more):
    return ["--netlists", str(NETLISTS / "good"), "--out", str(tmp_path / "out"), *more]


def test_command_line_runs_both_corners(monkeypatch, tmp_path, capsys, kit):
    simulate, calls = arrays()
    monkeypatch.setattr(stage, "simulate", simulate)
    report_path = tmp_path / "stage.md"
    assert main(arguments(tmp_path, "--report", str(report_path), "-j", "3")) == 0
    out = capsys.readouterr().out
    figures = dict(re.findall(r"^(spacing\.\w+) = (\S+)$", out, re.MULTILINE))
    assert float(figures["spacing.dt_mean_ps"]) == pytest.approx(20.0, abs=0.3)
    assert float(figures["spacing.dt_rf_pct"]) < 1.0
    assert float(figures["spacing.offset_rf_ps"]) == pytest.approx(0.0, abs=0.1)
    assert float(figures["spacing.vctrl_v"]) == pytest.approx(1.82 + 6.0 / 110.0, abs=0.003)
    assert out.count("corner tt") == 1 and out.count("corner ss") == 1
    assert len(calls) == len(set(calls))
    assert all(str(folder).startswith(str(tmp_path / "out")) for folder in calls)
    text = report_path.read_text()
    assert text.startswith("<!-- Written by splitdelay.bench.stage, from `python3 -m "
                           "splitdelay.bench.stage --netlists ")
    assert "-j" not in text.splitlines()[0]
    for number, title in enumerate(["Conditions", "Trim", "Tap arrivals", "Flip offsets",
                                    "Spacing", "Figures", "Second method", "Second bench",
                                    "Netlists", "Run"], 1):
        assert f"\n## {number} {title}\n" in text


def test_command_line_with_a_stage_that_never_flips(monkeypatch, tmp_path, capsys, kit):
    simulate, _ = arrays(never=(2, "fall"))
    monkeypatch.setattr(stage, "simulate", simulate)
    assert main(arguments(tmp_path, "--corner", "tt", "-j", "2")) == 0
    out = capsys.readouterr().out
    assert "spacing.dt_min_ps = -1" in out and "spacing.dt_error_pct = 100" in out
    assert "tt:     2 fall  no flip from" in out


def test_command_line_with_a_failed_run(monkeypatch, tmp_path, capsys, kit):
    simulate, _ = arrays(broken="stage3_rise/first_low")
    monkeypatch.setattr(stage, "simulate", simulate)
    assert main(arguments(tmp_path, "--corner", "ss", "--report", str(tmp_path / "r.md"))) == 1
    captured = capsys.readouterr()
    assert "spacing.dt_mean_ps = -1" in captured.out
    errors = captured.err.strip().splitlines()
    assert errors == [f"stage: ss: stage 3 rise: {tmp_path / 'out'}/ss/spacing/stage3_rise/"
                      "first_low: ngspice exited 1, see ngspice.log"]
    assert not (tmp_path / "r.md").exists()


def test_command_line_with_a_failed_trim(monkeypatch, tmp_path, capsys, kit):
    simulate, _ = arrays(broken="trim_01")
    monkeypatch.setattr(stage, "simulate", simulate)
    assert main(arguments(tmp_path, "--corner", "tt")) == 1
    assert capsys.readouterr().err.strip() == (
        f"stage: tt: {tmp_path / 'out'}/tt/trim_01: ngspice exited 1, see ngspice.log")


@pytest.mark.parametrize("more, message", [
    (["--corner", "nokit"], "--corner nokit: not a corner of signoff/splitdelay.limits.toml"),
    (["--netlists", str(NETLISTS / "wrong_ports")], "ports D_N D CLK VCTRL"),
])
def test_command_line_refuses_bad_input_in_one_line(tmp_path, capsys, kit, more, message):
    assert main(arguments(tmp_path) + more) == 1
    err = capsys.readouterr().err
    assert len(err.strip().splitlines()) == 1 and message in err
    assert "Traceback" not in err


def test_command_line_without_the_kit(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(arguments(tmp_path)) == 1
    assert capsys.readouterr().err.strip() == "stage: PDK_ROOT is not set"


def test_command_line_needs_a_worker(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        main(arguments(tmp_path, "-j", "0"))
    assert caught.value.code == 2
    assert "-j needs at least one worker" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report_text(studies, timing_dt=TARGET_PS):
    class Timing:
        dt_ps, vctrl_min_v, vctrl_max_v = timing_dt, 1.2, 2.5

    return report(studies, "python3 -m splitdelay.bench.stage --report r.md",
                  cell_netlists(NETLISTS / "good"), ROOT / "build" / "bench" / "stage", Timing(),
                  spacing_bounds(), 8, 754.0)


def test_report_gives_a_reason_for_each_difference_from_the_second_bench():
    text = report_text({"tt": study_with(OFFSETS, 30.55)})
    # OFFSETS give rise − fall of -0.4, +0.4, -2.2 and 0 ps at stages 0 to 3
    assert ("Rise − fall offset from the crossing, stage 2, tt: Both benches find the rise − "
            "fall offset growing along the chain, by +0.13 ps a stage here and -0.18 ps there") \
        in text
    # 27.7 ps against the second bench's 27.7 ps needs no reason
    assert "Δt at the corner's VCTRL, tt: " not in text
    assert "| tt     | spacing.dt_rf_pct      |     13 | at most 5 %    | outside " in text
    assert "| tt     |         +30.55 |      +30.50 |                  +0.050 |          9 | agree  |" \
        in text
    assert "in 12 min 34 s of wall time" in text


def test_report_of_a_stage_that_never_flips():
    offsets = dict(OFFSETS)
    offsets[(3, "fall")] = None
    text = report_text({"ss": study_with(offsets, 30.55, corner=SS)})
    assert "At ss, stage 3 with falling data: no flip." in text
    assert "| ss     | spacing.dt_min_ps      |     -1 | at least 0 ps  | outside " in text


# ------------------------------------------------------------------------------
# Tap arrivals with the latches open
# ------------------------------------------------------------------------------

def test_open_deck_puts_each_data_edge_ahead_of_its_clock():
    lines = stage.open_deck(TT, 1.85).splitlines()
    assert lines[0] == ("* stage array taps with the latches open, tt, VCTRL 1.8500 V, data at "
                        "150 and 4500 ps")
    assert "VA a 0 pwl(0n 0 0.125n 0 0.175n 3.3 4.475n 3.3 4.525n 0)" in lines
    assert "VCK c 0 pwl(0n 0 1.625n 0 1.675n 3.3 2.975n 3.3 3.025n 0 5.975n 0 6.025n 3.3)" in lines
    assert ".tran 5p 7.60037n 0 5p" in lines
    assert "meas tran ck2_fall when v(xdut.ck2)=1.65 rise=2" in lines


@pytest.mark.parametrize("before, passes", [(100.0, True), (99.9, False)])
def test_open_taps_need_the_data_ahead_of_every_clock(before, passes):
    # Each later tap is 20 ps further ahead of its clock, so tap 0 is the closest
    taps = taps_of(after=-before, fall_after=-300.0)
    if passes:
        stage.check_open(taps, "open")
    else:
        with pytest.raises(BenchError, match=re.escape(
                "open: data tap 0 (rise) arrives 99.9 ps before its clock, under the 100 ps")):
            stage.check_open(taps, "open")


@pytest.mark.parametrize("offsets, expected", [
    ({1: -0.35, 2: -0.51, 3: -0.67, 4: -0.90}, (-0.90 + 0.35) / 3),
    ({(0, "rise"): 10.0, (0, "fall"): 10.4, (3, "rise"): 71.9, (3, "fall"): 71.0}, 1.3 / 3),
    ({(0, "rise"): 10.4, (0, "fall"): 10.0, (3, "rise"): 71.0, (3, "fall"): 71.9}, -1.3 / 3),
])
def test_growth_of_rise_fall_along_the_chain(offsets, expected):
    assert stage.growth(offsets) == pytest.approx(expected)


def test_growth_with_a_missing_offset_is_not_a_number():
    assert math.isnan(stage.growth({(0, "rise"): 1.0, (0, "fall"): None, (3, "rise"): 2.0,
                                    (3, "fall"): 2.0}))


def test_drift_of_the_flips_from_their_centres():
    study = study_with(OFFSETS, 30.55)
    # The stand-in boundaries sit at offset + 200 ps against centres of 300 ps
    expected = ((71.0 - 10.0) + (71.0 - 10.4)) / 2 / 3
    assert stage.drift(study) == pytest.approx(expected)
    offsets = dict(OFFSETS)
    offsets[(3, "fall")] = None
    assert math.isnan(stage.drift(study_with(offsets, 30.55)))
