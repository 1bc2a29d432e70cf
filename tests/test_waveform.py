# ==============================================================================
# test_waveform.py
# Tests for the input edge shape of the characterisation
# ==============================================================================

from pathlib import Path

import pytest
from pytest import approx

from splitdelay.characterise import waveform
from splitdelay.characterise.waveform import RAMP, WaveformError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "waveform"

# Slow start and long tail, as in shaped.toml
HAND     = ((0.0, 0.0), (1.0, 0.2), (2.0, 0.8), (4.0, 1.0))
# Fast to its middle, then slow, so that 50% is not half way from 20% to 80%
LOPSIDED = ((0.0, 0.0), (1.0, 0.2), (1.5, 0.5), (3.5, 0.8), (4.0, 1.0))

# One step of 2**-20 ns keeps the sums below exact in binary
HAIR     = 2.0 ** -20
SUPPLY   = 3.0


def flat(points):
    return [value for point in points for value in point]


def refused(call, *args, **options):
    with pytest.raises(WaveformError) as caught:
        call(*args, **options)
    return str(caught.value)


# ------------------------------------------------------------------------------
# Shape check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shape, message", [
    ([(0.0, 0.0)],                                  "needs at least two points"),
    ([(0.0, 0.01), (1.0, 1.0)],                     "must start at share 0 and end at share 1"),
    ([(0.0, 0.0), (1.0, 0.99)],                     "must start at share 0 and end at share 1"),
    ([(0.0, 0.0), (1.0, 0.5), (1.0, 1.0)],          "times must rise, 1 follows 1"),
    ([(0.0, 0.0), (1.0, 0.5), (0.5, 1.0)],          "times must rise, 0.5 follows 1"),
    ([(0.0, 0.0), (1.0, 0.6), (2.0, 0.5), (3.0, 1.0)],
                                                    "shares must not fall, 0.5 follows 0.6"),
    ([(0.0, 0.0), ("late", 1.0)],                   "every point must be a pair [time, share] of finite numbers"),
    ([(0.0, 0.0), 1.0],                             "every point must be a pair [time, share] of finite numbers"),
    ([(0.0, 0.0), (1.0, 0.5, 1.0)],                 "every point must be a pair [time, share] of finite numbers"),
], ids=["one point", "first share", "last share", "equal times", "falling time",
        "falling share", "word", "bare number", "three values"])
def test_check_refuses(shape, message):
    assert refused(waveform.check, shape, "shape.toml: models.waveform") == \
        f"shape.toml: models.waveform: {message}"


@pytest.mark.parametrize("shape", [
    [(0.0, 0.0), (1.0, 0.5), (1.0 + HAIR, 1.0)],
    [(0.0, 0.0), (1.0, 0.5), (2.0, 0.5), (3.0, 1.0)],
    [[0, 0], [1, 1]],
], ids=["times a hair apart", "flat share", "integers"])
def test_check_accepts_the_limits(shape):
    assert waveform.check(shape) == tuple((float(t), float(s)) for t, s in shape)


def test_check_accepts_two_points():
    assert waveform.check(RAMP) == RAMP


# NaN compares false both ways, so it would slip past the rising-time test
@pytest.mark.parametrize("shape", [
    pytest.param([(0.0, 0.0), (float("nan"), 0.5), (2.0, 1.0)], id="nan time"),
    pytest.param([(0.0, 0.0), (1.0, 0.5), (float("inf"), 1.0)], id="infinite time"),
    pytest.param([(0.0, False), (1.0, True)], id="booleans"),
])
def test_check_refuses_values_that_are_not_numbers(shape):
    assert "models.waveform" in refused(waveform.check, shape, "models.waveform")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["no_models.toml", "no_waveform.toml"])
def test_load_without_a_waveform_gives_the_ramp(name):
    assert waveform.load(CASES / name) == RAMP


def test_load_gives_the_configured_shape():
    assert waveform.load(CASES / "shaped.toml") == HAND


def test_load_of_the_signoff_configuration_is_a_shape():
    shape = waveform.load(ROOT / waveform.CONFIG)
    assert waveform.check(shape) == shape


@pytest.mark.parametrize("name, message", [
    ("absent.toml",   "No such file or directory"),
    ("not_toml.toml", "not TOML ("),
    ("not_text.toml", "not TOML ("),
    ("falling.toml",  "models.waveform: shares must not fall, 0.5 follows 0.6"),
    ("models_string.toml", "models is not a table"),
    ("nan_time.toml",      "models.waveform"),
])
def test_load_refuses_naming_the_file(name, message):
    path = CASES / name
    text = refused(waveform.load, path)
    assert text.startswith(f"{path}: ")
    assert message in text
    assert "\n" not in text


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share, time", [
    (0.0, 0.0), (0.2, 1.0), (0.5, 1.5), (0.8, 2.0), (0.9, 3.0), (1.0, 4.0),
])
def test_crossing_of_the_hand_shape(share, time):
    assert waveform.crossing(HAND, share) == approx(time)


def test_crossing_takes_the_first_time_on_a_flat_share():
    shape = ((0.0, 0.0), (1.0, 0.5), (2.0, 0.5), (3.0, 1.0))
    assert waveform.crossing(shape, 0.5) == 1.0


@pytest.mark.parametrize("share", [1.0 + 1e-9, -1e-9, 1.5])
def test_crossing_refuses_a_share_never_reached(share):
    assert refused(waveform.crossing, HAND, share) == f"the shape never reaches share {share:g}"


# ------------------------------------------------------------------------------
# Scaled edge
# ------------------------------------------------------------------------------

# HAND reaches 20% at 1 and 80% at 2, so its 20% to 80% span is 1. Half way
# up the middle segment, 50% falls at 1.5. At a 0.25 ns slew each unit is
# 0.25 ns, so the points land at (t - 1.5) * 0.25 = -0.375, -0.125, 0.125
# and 0.625 ns. The edge lasts 1.0 ns and starts 0.375 ns before its 50%.
def test_scaled_hand_shape():
    points = waveform.scaled(HAND, 0.25)
    assert points == [(-0.375, 0.0), (-0.125, 0.2), (0.125, 0.8), (0.625, 1.0)]
    assert waveform.duration(HAND, 0.25) == 1.0
    assert waveform.lead(HAND, 0.25) == 0.375


# LOPSIDED crosses 20% at 1, 50% at 1.5 and 80% at 3.5. A 0.625 ns slew over
# the span of 2.5 makes each unit 0.25 ns, and the 50% point stays at zero
# although the middle of 20% to 80% lies at 0.1875 ns.
def test_scaled_lopsided_shape_centres_its_50_percent_point():
    points = waveform.scaled(LOPSIDED, 0.625)
    assert points == [(-0.375, 0.0), (-0.125, 0.2), (0.0, 0.5), (0.5, 0.8), (0.625, 1.0)]
    assert waveform.lead(LOPSIDED, 0.625) == 0.375


@pytest.mark.parametrize("shape", [HAND, LOPSIDED, RAMP], ids=["hand", "lopsided", "ramp"])
@pytest.mark.parametrize("slew", [0.02, 0.06, 0.35])
def test_scaled_edge_has_the_slew_and_its_middle_at_zero(shape, slew):
    points = waveform.scaled(shape, slew)
    span = waveform.crossing(points, 0.8) - waveform.crossing(points, 0.2)
    assert span == approx(slew, rel=1e-12)
    assert waveform.crossing(points, 0.5) == approx(0.0, abs=1e-15)


# A straight ramp covers 60% of the swing in the slew, so 0.3 ns makes 0.5 ns
def test_scaled_ramp():
    assert flat(waveform.scaled(RAMP, 0.3)) == approx([-0.25, 0.0, 0.25, 1.0])
    assert waveform.duration(RAMP, 0.3) == approx(0.5)
    assert waveform.lead(RAMP, 0.3) == approx(0.25)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_hand_edges_up_and_down():
    points = waveform.edges(HAND, 0, [0.5, 2.0], 0.25, 0.0, SUPPLY)
    assert flat(points) == approx([
        0.0,   0.0,
        0.125, 0.0, 0.375, 0.6, 0.625, 2.4, 1.125, 3.0,
        1.625, 3.0, 1.875, 2.4, 2.125, 0.6, 2.625, 0.0,
    ])


def test_edges_from_high_about_a_bias_level():
    points = waveform.edges(RAMP, 1, [0.5, 1.5], 0.3, 1.64, 2.04)
    assert flat(points) == approx([0.0,  2.04, 0.25, 2.04, 0.75, 1.64,
                                   1.25, 1.64, 1.75, 2.04])


# An edge that starts at 0 or where the last one ends is refused, and one a
# hair later is taken
@pytest.mark.parametrize("shape, slew", [(HAND, 0.25), (RAMP, 0.06)], ids=["hand", "ramp"])
def test_edges_limits(shape, slew):
    supply = (0.0, SUPPLY)
    first = waveform.lead(shape, slew)
    start = refused(waveform.edges, shape, 0, [first], slew, *supply)
    assert start == f"edges at {first:g} ns overlap or start before 0 at a {slew:g} ns slew"
    points = waveform.edges(shape, 0, [first + HAIR], slew, *supply)
    assert points[1][0] == approx(HAIR, rel=1e-6)

    first += HAIR
    second = first + waveform.duration(shape, slew)
    overlap = refused(waveform.edges, shape, 0, [first, second], slew, *supply)
    assert overlap == (f"edges at {first:g}, {second:g} ns overlap or start before 0 "
                       f"at a {slew:g} ns slew")
    points = waveform.edges(shape, 1, [first, second + HAIR], slew, *supply)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert len(points) == 1 + 2 * len(shape)


@pytest.mark.parametrize("shape", [HAND, RAMP], ids=["hand", "ramp"])
def test_edges_refuse_times_out_of_order(shape):
    assert "overlap" in refused(waveform.edges, shape, 0, [3.0, 1.0], 0.06, 0.0, SUPPLY)


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("time, share", [(-1.0, 0.0), (-0.05, 0.0), (0.0, 0.5), (0.025, 0.75),
                                         (0.05, 1.0), (1.0, 1.0)])
def test_share_at_on_a_ramp(time, share):
    # a straight ramp of 0.06 ns from 20% to 80% runs 0.1 ns, centred on 0
    assert waveform.share_at(waveform.scaled(RAMP, 0.06), time) == pytest.approx(share)


def test_wide_pulse_is_two_edges():
    pulse = waveform.pulse(HAND, 1, 2.0, 0.8, 0.06, 0.0, 3.3)
    apart = waveform.edges(HAND, 1, [2.0, 2.8], 0.06, 0.0, 3.3)
    assert [time for time, _ in pulse] == pytest.approx([time for time, _ in apart])
    assert [volts for _, volts in pulse] == pytest.approx([volts for _, volts in apart])


# Two 0.1 ns ramps 0.05 ns apart overlap by half, so the pulse stops half way
@pytest.mark.parametrize("start_level, extreme", [(1, min), (0, max)])
def test_narrow_pulse_stops_short_of_the_rail(start_level, extreme):
    pulse = waveform.pulse(RAMP, start_level, 2.0, 0.05, 0.06, 0.0, 3.3)
    assert extreme(volts for _, volts in pulse) == pytest.approx(1.65)
    assert (pulse[0][1], pulse[-1][1]) == pytest.approx((3.3 * start_level,) * 2)
    times = [time for time, _ in pulse]
    assert times == sorted(set(times))


@pytest.mark.parametrize("opening, width, message", [
    (2.0,  0.0,  "has no width"),
    (2.0,  -0.1, "has no width"),
    (0.04, 0.1,  "starts before 0"),
])
def test_pulse_refuses(opening, width, message):
    assert message in refused(waveform.pulse, RAMP, 1, opening, width, 0.06, 0.0, 3.3)
