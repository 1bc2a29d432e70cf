# ==============================================================================
# waveform.py
# Input edge shape of the characterisation and the benches
# ==============================================================================

from __future__ import annotations

import math
import tomllib
from pathlib import Path

CONFIG = Path("signoff/splitdelay.toml")

# A straight ramp, which signoff also takes when [models] gives no waveform
RAMP = ((0.0, 0.0), (1.0, 1.0))

SLEW_LOW  = 0.2
SLEW_HIGH = 0.8
MIDDLE    = 0.5


class WaveformError(Exception):
    pass


# ------------------------------------------------------------------------------
# Shape
# ------------------------------------------------------------------------------

def number(value):
    """A finite int or float; booleans and strings are refused."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(value)
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(value)
    return value


def check(shape, where="waveform"):
    """The shape as a tuple of (time, share) floats, rising from 0 to 1."""
    try:
        points = tuple((number(time), number(share)) for time, share in shape)
    except (TypeError, ValueError):
        raise WaveformError(f"{where}: every point must be a pair [time, share] of "
                            "finite numbers") from None
    if len(points) < 2:
        raise WaveformError(f"{where}: needs at least two points")
    if points[0][1] != 0.0 or points[-1][1] != 1.0:
        raise WaveformError(f"{where}: must start at share 0 and end at share 1")
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if t1 <= t0:
            raise WaveformError(f"{where}: times must rise, {t1:g} follows {t0:g}")
        if s1 < s0:
            raise WaveformError(f"{where}: shares must not fall, {s1:g} follows {s0:g}")
    return points


def load(path=CONFIG):
    """The [models] waveform of a signoff configuration, or the straight ramp."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: not TOML ({error})") from None
    models = config.get("models", {})
    if not isinstance(models, dict):
        raise WaveformError(f"{path}: models is not a table")
    shape = models.get("waveform")
    if shape is None:
        return RAMP
    return check(shape, f"{path}: models.waveform")


def crossing(shape, share):
    """Time at which the shape first reaches a share, by straight lines between points."""
    for (t0, s0), (t1, s1) in zip(shape, shape[1:]):
        if s0 <= share <= s1 and s1 > s0:
            return t0 + (share - s0) / (s1 - s0) * (t1 - t0)
    raise WaveformError(f"the shape never reaches share {share:g}")


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def scaled(shape, slew_ns):
    """(time ns, share) of one rising edge whose 20% to 80% time is slew_ns,
    with its 50% crossing at time 0."""
    span = crossing(shape, SLEW_HIGH) - crossing(shape, SLEW_LOW)
    middle = crossing(shape, MIDDLE)
    return [((time - middle) * slew_ns / span, share) for time, share in shape]


def duration(shape, slew_ns):
    """From the edge's first point to its last, in ns."""
    points = scaled(shape, slew_ns)
    return points[-1][0] - points[0][0]


def lead(shape, slew_ns):
    """From the edge's first point to its 50% crossing, in ns."""
    return -scaled(shape, slew_ns)[0][0]


def edges(shape, start_level, times, slew_ns, low, high):
    """PWL corners (ns, V) of a signal that starts at start_level (0 or 1)
    and toggles with each edge's 50% crossing at the given times."""
    unit = scaled(shape, slew_ns)
    level = start_level
    points = [(0.0, high if level else low)]
    for time in times:
        for offset, share in unit:
            if level:
                share = 1.0 - share
            points.append((time + offset, low + share * (high - low)))
        level = 1 - level
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 <= t0:
            raise WaveformError(f"edges at {', '.join(f'{t:g}' for t in times)} ns overlap "
                                f"or start before 0 at a {slew_ns:g} ns slew")
    return points


def share_at(points, time):
    """Share of (time, share) points at a time, by straight lines between them,
    and flat at the first share before them and the last one after them."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if time <= t1:
            return s0 + (time - t0) / (t1 - t0) * (s1 - s0)
    return points[-1][1]


def pulse(shape, start_level, opening, width_ns, slew_ns, low, high):
    """PWL corners (ns, V) of one pulse away from start_level and back, its
    edges' 50% points width_ns apart. A pulse shorter than an edge is the sum
    of the two edges, so it may stop short of the other rail."""
    if width_ns <= 0:
        raise WaveformError(f"a pulse of {width_ns:g} ns has no width")
    unit = scaled(shape, slew_ns)
    times = sorted({opening + offset for offset, _ in unit}
                   | {opening + width_ns + offset for offset, _ in unit})
    if times[0] <= 0:
        raise WaveformError(f"a pulse at {opening:g} ns starts before 0")
    sign = -1.0 if start_level else 1.0
    base = high if start_level else low
    points = [(0.0, base)]
    for time in times:
        share = share_at(unit, time - opening) - share_at(unit, time - opening - width_ns)
        points.append((time, base + sign * share * (high - low)))
    return points
