# ==============================================================================
# test_spec.py
# Tests for the sampler spec loader
# ==============================================================================

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from splitdelay.spec import SpecError, load

ROOT  = Path(__file__).resolve().parents[1]
SPEC  = ROOT / "spec" / "sampler.toml"
CASES = ROOT / "tests" / "cases" / "spec"

TIMING_FIELDS = ("mode", "dt_ps", "dd_ps", "dc_ps", "stages", "tclk_ps",
                 "slow_factor", "vctrl_min_v", "vctrl_max_v")

TEMPLATE_FIELDS = (
    "site_name", "site_width", "height", "track_pitch", "stage_sites",
    "tap_sites", "rail_width", "nwell_bottom", "nwell_overhang", "psd_pmos",
    "psd_tie", "well_tie", "substrate_tie", "pmos_gate", "nmos_gate",
    "tie_inset", "tracks.data", "tracks.data_n", "tracks.clock",
    "vctrl.track", "vctrl.shield_offset", "column.input_x",
    "column.input_n_x", "column.output_n_x", "column.output_x",
    "column.clock_input_x", "column.clock_output_x",
)


# ------------------------------------------------------------------------------
# Variants of the real spec
# ------------------------------------------------------------------------------

def _toml(value):
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def variant(tmp_path, **values):
    text = SPEC.read_text()
    for key, value in values.items():
        line = re.compile(rf"^{key}\s*=.*\n", re.MULTILINE)
        new = "" if value is None else f"{key} = {_toml(value)}\n"
        text, count = line.subn(new, text)

        # period_ps is absent from the burst spec, so add it to [timing].
        if count == 0 and key == "period_ps" and value is not None:
            text = text.replace("[timing]\n", f"[timing]\n{new}")
            count = 1
        assert count == 1, key

    path = tmp_path / "sampler.toml"
    path.write_text(text)
    return path


def refused(path):
    with pytest.raises(SpecError) as caught:
        load(path)
    return str(caught.value)


def check(tmp_path, values, message):
    path = variant(tmp_path, **values)
    if message is None:
        load(path)
    else:
        assert message in refused(path)


# ------------------------------------------------------------------------------
# Real file
# ------------------------------------------------------------------------------

def test_real_spec_loads():
    spec = load(SPEC)
    timing = spec.timing
    assert spec.path == SPEC
    assert timing.mode == "burst"
    assert (timing.dt_ps, timing.dd_ps, timing.dc_ps) == (20.0, 160.0, 180.0)
    assert timing.stages == 8
    assert timing.tclk_ps == 5000.0
    assert timing.period_ps is None
    assert spec.template["site_name"] == "sds_site"
    assert spec.template["tracks"]["clock"] == 3.36
    assert spec.template["column"]["output_x"] == 11.04
    assert spec.template["column"]["output_n_x"] == 12.00


# ------------------------------------------------------------------------------
# Plan rules
# ------------------------------------------------------------------------------

MULTIPLE = "is not an integral multiple of timing.dt_ps (20 ps)"
DIFFERENCE = "does not equal timing.dt_ps (20 ps)"
PERIOD = "does not equal timing.stages * timing.dt_ps = 8 * 20 ps = 160 ps"


@pytest.mark.parametrize("values, message", [
    pytest.param(dict(dc_ps=180.0,     dd_ps=160.0),     None,
                 id="dc-on-grid"),
    pytest.param(dict(dc_ps=180.00009, dd_ps=160.00009), None,
                 id="dc-within-tolerance"),
    pytest.param(dict(dc_ps=180.00036, dd_ps=160.00036),
                 "timing.dc_ps: 180.00036 ps " + MULTIPLE,
                 id="dc-past-tolerance"),
    pytest.param(dict(dc_ps=180.001,   dd_ps=160.001),
                 "timing.dc_ps: 180.001 ps " + MULTIPLE,
                 id="dc-above"),
    pytest.param(dict(dc_ps=179.999,   dd_ps=159.999),
                 "timing.dc_ps: 179.999 ps " + MULTIPLE,
                 id="dc-below"),
])
def test_dc_multiple_of_dt(tmp_path, values, message):
    check(tmp_path, values, message)


@pytest.mark.parametrize("values, message", [
    pytest.param(dict(dd_ps=160.00001), None,
                 id="within-tolerance"),
    pytest.param(dict(dd_ps=160.00004),
                 "timing.dc_ps - timing.dd_ps = 19.99996 ps " + DIFFERENCE,
                 id="past-tolerance"),
    pytest.param(dict(dd_ps=160.001),
                 "timing.dc_ps - timing.dd_ps = 19.999 ps " + DIFFERENCE,
                 id="dd-above"),
    pytest.param(dict(dd_ps=159.999),
                 "timing.dc_ps - timing.dd_ps = 20.001 ps " + DIFFERENCE,
                 id="dd-below"),
])
def test_dc_minus_dd_is_dt(tmp_path, values, message):
    check(tmp_path, values, message)


@pytest.mark.parametrize("values, message", [
    pytest.param(dict(tclk_ps=4608.0),  None,
                 id="tclk-at-limit"),
    pytest.param(dict(tclk_ps=4607.9),
                 "timing.tclk_ps: 4607.9 ps is shorter than 2 * timing.stages"
                 " * timing.dc_ps * timing.slow_factor"
                 " = 2 * 8 * 180 ps * 1.6 = 4608 ps",
                 id="tclk-below"),
    pytest.param(dict(tclk_ps=4607.99), "timing.tclk_ps: 4607.99 ps",
                 id="tclk-past-tolerance"),
    pytest.param(dict(slow_factor=1.7361), None,
                 id="slow-factor-at-limit"),
    pytest.param(dict(slow_factor=1.7362),
                 "= 2 * 8 * 180 ps * 1.7362 = 5000.256 ps",
                 id="slow-factor-above"),
    pytest.param(dict(stages=9),
                 "= 2 * 9 * 180 ps * 1.6 = 5184 ps",
                 id="stages-above"),
])
def test_tclk_covers_chain(tmp_path, values, message):
    check(tmp_path, values, message)


@pytest.mark.parametrize("values, message", [
    pytest.param(dict(mode="continuous", period_ps=160.0),   None,
                 id="period-exact"),
    pytest.param(dict(mode="continuous", period_ps=160.001),
                 "timing.period_ps: 160.001 ps " + PERIOD,
                 id="period-above"),
    pytest.param(dict(mode="continuous", period_ps=159.999),
                 "timing.period_ps: 159.999 ps " + PERIOD,
                 id="period-below"),
    pytest.param(dict(mode="continuous"),
                 "timing.period_ps: missing, required when timing.mode is "
                 "continuous",
                 id="period-missing"),
    pytest.param(dict(mode="continuous", period_ps="160"),
                 "timing.period_ps: expected a number, got string '160'",
                 id="period-string"),
    pytest.param(dict(mode="pulsed"),
                 "timing.mode: unknown mode 'pulsed', expected burst or "
                 "continuous",
                 id="mode-unknown"),
])
def test_continuous_period(tmp_path, values, message):
    check(tmp_path, values, message)


def test_continuous_period_is_kept(tmp_path):
    spec = load(variant(tmp_path, mode="continuous", period_ps=160.0))
    assert spec.timing.period_ps == 160.0


# ------------------------------------------------------------------------------
# Timing fields
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, message", [
    pytest.param(dict(dt_ps=0.0),   "timing.dt_ps: 0 ps is not positive",
                 id="dt-zero"),
    pytest.param(dict(dt_ps=-20.0), "timing.dt_ps: -20 ps is not positive",
                 id="dt-negative"),
    pytest.param(dict(dc_ps=40.0, dd_ps=20.0), None,
                 id="dd-one-step"),
    pytest.param(dict(dc_ps=20.0, dd_ps=0.0),
                 "timing.dd_ps: 0 ps is not positive",
                 id="dd-zero"),
    pytest.param(dict(dc_ps=0.0),   "timing.dc_ps: 0 ps is not positive",
                 id="dc-zero"),
    pytest.param(dict(tclk_ps=0.0), "timing.tclk_ps: 0 ps is not positive",
                 id="tclk-zero"),
    pytest.param(dict(stages=1),    None,
                 id="stages-one"),
    pytest.param(dict(stages=0),    "timing.stages: 0 is not positive",
                 id="stages-zero"),
    pytest.param(dict(slow_factor=0.001), None,
                 id="slow-factor-small"),
    pytest.param(dict(slow_factor=0.0),
                 "timing.slow_factor: 0 is not positive",
                 id="slow-factor-zero"),
    pytest.param(dict(stages=8.5),
                 "timing.stages: expected an integer, got float 8.5",
                 id="stages-fraction"),
    pytest.param(dict(dt_ps="20"),
                 "timing.dt_ps: expected a number, got string '20'",
                 id="dt-string"),
    pytest.param(dict(dc_ps=True),
                 "timing.dc_ps: expected a number, got boolean True",
                 id="dc-boolean"),
    pytest.param(dict(dt_ps=float("nan")),
                 "timing.dt_ps: expected a finite number, got nan",
                 id="dt-nan"),
    pytest.param(dict(mode=1),
                 "timing.mode: expected a string, got integer 1",
                 id="mode-integer"),
    pytest.param(dict(vctrl_min_v=2.499), None,
                 id="vctrl-below-max"),
    pytest.param(dict(vctrl_min_v=2.5),
                 "timing.vctrl_min_v: 2.5 V is not below timing.vctrl_max_v "
                 "(2.5 V)",
                 id="vctrl-equal"),
    pytest.param(dict(vctrl_min_v=2.501),
                 "timing.vctrl_min_v: 2.501 V is not below",
                 id="vctrl-above-max"),
])
def test_timing_fields(tmp_path, values, message):
    check(tmp_path, values, message)


@pytest.mark.parametrize("field", TIMING_FIELDS)
def test_missing_timing_field(tmp_path, field):
    path = variant(tmp_path, **{field: None})
    assert refused(path) == f"{path}: timing.{field}: missing"


# ------------------------------------------------------------------------------
# Slice template
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, message", [
    pytest.param(dict(height=8.82), None,
                 id="height-21-pitches"),
    pytest.param(dict(height=8.41),
                 "template.height: 8.41 um is not an integral multiple of "
                 "template.track_pitch (0.42 um)",
                 id="height-above"),
    pytest.param(dict(height=8.39),
                 "template.height: 8.39 um is not an integral multiple",
                 id="height-below"),
    pytest.param(dict(track_pitch=0.0),
                 "template.track_pitch: 0 um is not positive",
                 id="pitch-zero"),
    pytest.param(dict(site_width=0.0),
                 "template.site_width: 0 um is not positive",
                 id="site-width-zero"),
    pytest.param(dict(stage_sites=0),
                 "template.stage_sites: 0 is not positive",
                 id="stage-sites-zero"),
    pytest.param(dict(output_x=13.43), None,
                 id="column-inside-right"),
    pytest.param(dict(output_x=13.44),
                 "template.column.output_x: x = 13.44 um lies outside the "
                 "stage (0 to 13.44 um",
                 id="column-at-right"),
    pytest.param(dict(input_x=0.01), None,
                 id="column-inside-left"),
    pytest.param(dict(input_x=0.0),
                 "template.column.input_x: x = 0 um lies outside the stage",
                 id="column-at-left"),
    pytest.param(dict(stage_sites=26), None,
                 id="stage-wide-enough"),
    pytest.param(dict(stage_sites=25),
                 "template.column.output_n_x: x = 12 um lies outside the "
                 "stage (0 to 12 um",
                 id="stage-too-narrow"),
    pytest.param(dict(clock=8.39), None,
                 id="track-inside-top"),
    pytest.param(dict(clock=8.4),
                 "template.tracks.clock: y = 8.4 um lies outside the slice "
                 "(0 to 8.4 um)",
                 id="track-at-top"),
    pytest.param(dict(data=0.01), None,
                 id="track-inside-bottom"),
    pytest.param(dict(data=0.0),
                 "template.tracks.data: y = 0 um lies outside the slice",
                 id="track-at-bottom"),
    pytest.param(dict(track=8.4),
                 "template.vctrl.track: y = 8.4 um lies outside the slice",
                 id="vctrl-at-top"),
    pytest.param(dict(shield_offset=4.19), None,
                 id="shields-inside"),
    pytest.param(dict(shield_offset=4.2),
                 "template.vctrl.shield_offset: shield at y = 0 um lies "
                 "outside the slice",
                 id="shield-at-bottom"),
    pytest.param(dict(track=7.55), None,
                 id="upper-shield-inside-top"),
    pytest.param(dict(track=7.56),
                 "template.vctrl.shield_offset: shield at y = 8.4 um lies "
                 "outside the slice (0 to 8.4 um)",
                 id="upper-shield-at-top"),
    pytest.param(dict(site_name=1),
                 "template.site_name: expected a string, got integer 1",
                 id="site-name-integer"),
    pytest.param(dict(stage_sites=28.0),
                 "template.stage_sites: expected an integer, got float 28.0",
                 id="stage-sites-float"),
    pytest.param(dict(psd_pmos=[4.62]),
                 "template.psd_pmos: expected a pair of numbers, got array "
                 "[4.62]",
                 id="span-short"),
])
def test_template(tmp_path, values, message):
    check(tmp_path, values, message)


def test_tap_of_one_site_loads_and_of_none_is_refused(tmp_path):
    assert load(variant(tmp_path, tap_sites=1)).template["tap_sites"] == 1
    path = variant(tmp_path, tap_sites=0)
    assert refused(path) == f"{path}: template.tap_sites: 0 is not positive"


def test_negative_tap_sites_are_refused(tmp_path):
    path = variant(tmp_path, tap_sites=-4)
    assert refused(path) == f"{path}: template.tap_sites: -4 is not positive"


@pytest.mark.parametrize("field", TEMPLATE_FIELDS)
def test_missing_template_field(tmp_path, field):
    path = variant(tmp_path, **{field.rpartition(".")[2]: None})
    assert refused(path) == f"{path}: template.{field}: missing"


# ------------------------------------------------------------------------------
# Tables and input files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, field", [
    ("[timing]\n",         "",         "timing"),
    ("[template",          "[slice",   "template"),
    ("[template.vctrl]\n", "",         "template.vctrl"),
])
def test_missing_table(tmp_path, old, new, field):
    path = tmp_path / "sampler.toml"
    path.write_text(SPEC.read_text().replace(old, new))
    assert refused(path) == f"{path}: {field}: missing"


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    assert refused(path) == f"{path}: no such file"


def test_folder_is_refused_by_the_loader(tmp_path):
    assert refused(tmp_path) == f"{tmp_path}: cannot read (Is a directory)"


def test_garbled_file():
    path = CASES / "garbled.toml"
    message = refused(path)
    assert message.startswith(f"{path}: not valid TOML (")
    assert "line 9" in message


def test_binary_file(tmp_path):
    path = tmp_path / "sampler.toml"
    path.write_bytes(b"\xff\xfe\x00timing")
    assert refused(path) == f"{path}: not valid TOML (not UTF-8 text)"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "splitdelay.spec", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_accepts_real_spec():
    result = run_cli(str(SPEC))
    assert result.returncode == 0
    assert result.stdout == (f"spec OK: {SPEC} (dt 20 ps, Dd 160 ps, "
                             f"Dc 180 ps, N 8, Tclk 5000 ps)\n")


def test_cli_default_path():
    result = run_cli()
    assert result.returncode == 0
    assert result.stdout.startswith("spec OK: spec/sampler.toml ")


def test_cli_refuses_bad_spec(tmp_path):
    result = run_cli(str(variant(tmp_path, dc_ps=190.0, dd_ps=170.0)))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == (f"spec error: {tmp_path / 'sampler.toml'}: timing.dc_ps: 190 ps "
                             "is not an integral multiple of timing.dt_ps (20 ps)\n")


def test_cli_refuses_a_tap_of_no_sites(tmp_path):
    path = variant(tmp_path, tap_sites=0)
    result = run_cli(str(path))
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr == f"spec error: {path}: template.tap_sites: 0 is not positive\n"


def test_cli_names_the_file_of_a_missing_key(tmp_path):
    path = variant(tmp_path, dt_ps=None)
    result = run_cli(str(path))
    assert result.returncode == 1
    assert result.stderr == f"spec error: {path}: timing.dt_ps: missing\n"
