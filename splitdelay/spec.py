# ==============================================================================
# spec.py
# Loader and checks for spec/sampler.toml
# ==============================================================================

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH     = "spec/sampler.toml"
TOLERANCE        = 1e-6
MODES            = ("burst", "continuous")

TEMPLATE_NUMBERS = ("site_width", "height", "track_pitch", "rail_width",
                    "nwell_bottom", "nwell_overhang", "tie_inset")
TEMPLATE_COUNTS  = ("stage_sites", "tap_sites")
TEMPLATE_SPANS   = ("psd_pmos", "psd_tie", "well_tie", "substrate_tie",
                    "pmos_gate", "nmos_gate")
TRACKS           = ("data", "data_n", "clock", "sample_clock", "deskew_clock", "deskew_data")
VCTRL            = ("track", "shield_offset")
COLUMNS          = ("input_x", "input_n_x", "output_x", "output_n_x",
                    "clock_input_x", "clock_output_x", "data_tap_x", "data_tap_n_x",
                    "clock_tap_x", "sample_clock_x", "deskew_clock_x", "sample_q_x",
                    "deskew_data_x")

TOML_KINDS       = {bool: "boolean", int: "integer", float: "float",
                    str: "string", list: "array", dict: "table"}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    mode:        str
    dt_ps:       float
    dd_ps:       float
    dc_ps:       float
    stages:      int
    tclk_ps:     float
    slow_factor: float
    vctrl_min_v: float
    vctrl_max_v: float
    period_ps:   float | None


@dataclass(frozen=True)
class Spec:
    path:     Path
    timing:   Timing
    template: dict


# ------------------------------------------------------------------------------
# Field readers
# ------------------------------------------------------------------------------

def _show(value):
    return f"{value:.10g}"


def _describe(value):
    return f"{TOML_KINDS.get(type(value), type(value).__name__)} {value!r}"


def _table(parent, field):
    name = field.rpartition(".")[2]
    if name not in parent:
        raise SpecError(f"{field}: missing")
    value = parent[name]
    if not isinstance(value, dict):
        raise SpecError(f"{field}: expected a table, got {_describe(value)}")
    return value


def _value(table, field):
    name = field.rpartition(".")[2]
    if name not in table:
        raise SpecError(f"{field}: missing")
    return table[name]


def _is_number(value):
    # TOML booleans arrive as Python bools, which are ints, so rule them out.
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _number(table, field):
    value = _value(table, field)
    if not _is_number(value):
        raise SpecError(f"{field}: expected a number, got {_describe(value)}")
    if not math.isfinite(value):
        raise SpecError(f"{field}: expected a finite number, got {value}")
    return float(value)


def _integer(table, field):
    value = _value(table, field)
    if not isinstance(value, int) or isinstance(value, bool):
        raise SpecError(f"{field}: expected an integer, got {_describe(value)}")
    return value


def _string(table, field):
    value = _value(table, field)
    if not isinstance(value, str):
        raise SpecError(f"{field}: expected a string, got {_describe(value)}")
    return value


def _span(table, field):
    value = _value(table, field)
    if not (isinstance(value, list) and len(value) == 2
            and all(_is_number(item) for item in value)):
        raise SpecError(f"{field}: expected a pair of numbers, "
                        f"got {_describe(value)}")
    return value


def _positive(value, field, unit):
    if not value > 0:
        raise SpecError(f"{field}: {_show(value)}{unit} is not positive")


def _whole_multiple(value, step):
    ratio = value / step
    return math.isclose(ratio, round(ratio), rel_tol=TOLERANCE, abs_tol=0.0)


def _close(value, target):
    return math.isclose(value, target, rel_tol=TOLERANCE, abs_tol=0.0)


# ------------------------------------------------------------------------------
# Timing plan
# ------------------------------------------------------------------------------

def _timing(document):
    table = _table(document, "timing")

    mode = _string(table, "timing.mode")
    if mode not in MODES:
        raise SpecError(f"timing.mode: unknown mode {mode!r}, "
                        f"expected burst or continuous")

    dt    = _number(table, "timing.dt_ps")
    dd    = _number(table, "timing.dd_ps")
    dc    = _number(table, "timing.dc_ps")
    n     = _integer(table, "timing.stages")
    tclk  = _number(table, "timing.tclk_ps")
    slow  = _number(table, "timing.slow_factor")
    v_min = _number(table, "timing.vctrl_min_v")
    v_max = _number(table, "timing.vctrl_max_v")

    for value, field, unit in ((dt,   "timing.dt_ps",       " ps"),
                               (dd,   "timing.dd_ps",       " ps"),
                               (dc,   "timing.dc_ps",       " ps"),
                               (tclk, "timing.tclk_ps",     " ps"),
                               (n,    "timing.stages",      ""),
                               (slow, "timing.slow_factor", "")):
        _positive(value, field, unit)

    # Plan rules
    if not _whole_multiple(dc, dt):
        raise SpecError(f"timing.dc_ps: {_show(dc)} ps is not an integral "
                        f"multiple of timing.dt_ps ({_show(dt)} ps)")

    if not _close(dc - dd, dt):
        raise SpecError(f"timing.dc_ps - timing.dd_ps = {_show(dc - dd)} ps "
                        f"does not equal timing.dt_ps ({_show(dt)} ps)")

    # Grant the limit the same tolerance, because the float product can land
    # a hair above a Tclk that meets it exactly.
    needed = 2 * n * dc * slow
    if tclk < needed * (1 - TOLERANCE):
        raise SpecError(f"timing.tclk_ps: {_show(tclk)} ps is shorter than "
                        f"2 * timing.stages * timing.dc_ps * timing.slow_factor"
                        f" = 2 * {n} * {_show(dc)} ps * {_show(slow)}"
                        f" = {_show(needed)} ps")

    period = None
    if mode == "continuous":
        if "period_ps" not in table:
            raise SpecError("timing.period_ps: missing, required when "
                            "timing.mode is continuous")
        period = _number(table, "timing.period_ps")
        if not _close(period, n * dt):
            raise SpecError(f"timing.period_ps: {_show(period)} ps does not "
                            f"equal timing.stages * timing.dt_ps"
                            f" = {n} * {_show(dt)} ps = {_show(n * dt)} ps")

    # Control voltage range
    if not v_min < v_max:
        raise SpecError(f"timing.vctrl_min_v: {_show(v_min)} V is not below "
                        f"timing.vctrl_max_v ({_show(v_max)} V)")

    return Timing(mode, dt, dd, dc, n, tclk, slow, v_min, v_max, period)


# ------------------------------------------------------------------------------
# Slice template
# ------------------------------------------------------------------------------

def _template(document):
    table = _table(document, "template")

    _string(table, "template.site_name")
    numbers = {name: _number(table, f"template.{name}")
               for name in TEMPLATE_NUMBERS}
    counts = {name: _integer(table, f"template.{name}")
              for name in TEMPLATE_COUNTS}
    for name in TEMPLATE_SPANS:
        _span(table, f"template.{name}")

    tracks = _table(table, "template.tracks")
    vctrl  = _table(table, "template.vctrl")
    column = _table(table, "template.column")
    track_y = {}
    for name in TRACKS:
        field = f"template.tracks.{name}"
        track_y[field] = _number(tracks, field)
    vctrl_y = _number(vctrl, "template.vctrl.track")
    shield  = _number(vctrl, "template.vctrl.shield_offset")
    column_x = {}
    for name in COLUMNS:
        field = f"template.column.{name}"
        column_x[field] = _number(column, field)

    # Slice grid
    height = numbers["height"]
    pitch  = numbers["track_pitch"]
    _positive(height, "template.height", " um")
    _positive(pitch, "template.track_pitch", " um")
    _positive(numbers["site_width"], "template.site_width", " um")
    for name in TEMPLATE_COUNTS:
        _positive(counts[name], f"template.{name}", "")
    if not _whole_multiple(height, pitch):
        raise SpecError(f"template.height: {_show(height)} um is not an "
                        f"integral multiple of template.track_pitch "
                        f"({_show(pitch)} um)")

    # Column taps
    width = counts["stage_sites"] * numbers["site_width"]
    for field, x in column_x.items():
        if not 0 < x < width:
            raise SpecError(f"{field}: x = {_show(x)} um lies outside the "
                            f"stage (0 to {_show(width)} um, "
                            f"template.stage_sites * template.site_width)")

    # Signal and VCTRL tracks
    track_y["template.vctrl.track"] = vctrl_y
    for field, y in track_y.items():
        if not 0 < y < height:
            raise SpecError(f"{field}: y = {_show(y)} um lies outside the "
                            f"slice (0 to {_show(height)} um)")
    for y in (vctrl_y - shield, vctrl_y + shield):
        if not 0 < y < height:
            raise SpecError(f"template.vctrl.shield_offset: shield at "
                            f"y = {_show(y)} um lies outside the slice "
                            f"(0 to {_show(height)} um)")

    return table


# ------------------------------------------------------------------------------
# Loader
# ------------------------------------------------------------------------------

def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            document = tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: not valid TOML (not UTF-8 text)") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None

    try:
        return Spec(path, _timing(document), _template(document))
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.spec",
                                     description="Check the sampler spec.")
    parser.add_argument("path", nargs="?", default=DEFAULT_PATH)
    arguments = parser.parse_args(argv)

    try:
        spec = load(arguments.path)
    except SpecError as error:
        print(f"spec error: {error}", file=sys.stderr)
        return 1

    timing = spec.timing
    print(f"spec OK: {spec.path} (dt {_show(timing.dt_ps)} ps, "
          f"Dd {_show(timing.dd_ps)} ps, Dc {_show(timing.dc_ps)} ps, "
          f"N {timing.stages}, Tclk {_show(timing.tclk_ps)} ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
