# ==============================================================================
# test_layout.py
# Template properties and width limits of the generated slices
# ==============================================================================

import dataclasses
import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

from splitdelay.layout import __main__ as generator  # noqa: E402
from splitdelay.layout import tech  # noqa: E402
from splitdelay.layout.template import LayoutError, Slice  # noqa: E402
from splitdelay.spec import load  # noqa: E402


ROOT = Path(__file__).resolve().parent.parent
SPEC = load("spec/sampler.toml")
T = SPEC.template
CELLS = generator.CELLS


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    result = {}
    for name in CELLS:
        path = generator.write(name, SPEC, str(out / "no-netlists"), str(out))
        layout = db.Layout()
        layout.read(path)
        result[name] = layout
    return result


def region(layout, spec):
    cell = layout.top_cell()
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def box(x1, y1, x2, y2):
    return db.Region(db.Box(tech.um(x1), tech.um(y1), tech.um(x2), tech.um(y2)))


def labels(layout, spec):
    cell = layout.top_cell()
    found = {}
    for shape in cell.shapes(layout.layer(*spec)).each():
        if shape.is_text():
            found[shape.text.string] = (shape.text.x * tech.DBU, shape.text.y * tech.DBU)
    return found


# ------------------------------------------------------------------------------
# Implants over the ties
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_psd_never_covers_the_well_tie(built, name):
    layout = built[name]
    low, high = T["well_tie"]
    tie = region(layout, tech.ACTIV) & box(-1, low, 100, high)
    assert not tie.is_empty()
    assert (tie & region(layout, tech.PSD)).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_psd_covers_the_substrate_tie(built, name):
    layout = built[name]
    low, high = T["substrate_tie"]
    tie = region(layout, tech.ACTIV) & box(-1, low, 100, high)
    assert not tie.is_empty()
    assert (tie - region(layout, tech.PSD)).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_pmos_diffusion_lies_in_its_psd_band(built, name):
    layout = built[name]
    low, high = T["pmos_gate"]
    pmos = region(layout, tech.ACTIV) & box(-1, T["nwell_bottom"], 100, T["well_tie"][0])
    assert (pmos - box(-1, low, 100, high)).is_empty()


# ------------------------------------------------------------------------------
# Pins on the template's tracks
# ------------------------------------------------------------------------------

TRACKS = {
    "sds_data_delay":  {"A": "data", "A_N": "data_n", "Y": "data", "Y_N": "data_n"},
    "sds_clock_delay": {"A": "clock", "Y": "clock"},
}


@pytest.mark.parametrize("name", sorted(TRACKS))
def test_signal_pins_sit_on_their_tracks(built, name):
    found = labels(built[name], tech.METAL3_TEXT)
    assert set(found) == set(TRACKS[name])
    for pin, track in TRACKS[name].items():
        assert found[pin][1] == pytest.approx(T["tracks"][track])


def test_vctrl_sits_on_its_metal5_track(built):
    found = labels(built["sds_clock_delay"], tech.METAL5_TEXT)
    assert list(found) == ["VCTRL"]
    assert found["VCTRL"][1] == pytest.approx(T["vctrl"]["track"])


@pytest.mark.parametrize("name", CELLS)
def test_rails_are_labelled(built, name):
    found = labels(built[name], tech.METAL1_TEXT)
    assert found["VSS"][1] == pytest.approx(0.0)
    assert found["VDD"][1] == pytest.approx(T["height"])


# ------------------------------------------------------------------------------
# Templates too narrow for the devices
# ------------------------------------------------------------------------------

def narrow_spec(tmp_path, stage_sites):
    text = open("spec/sampler.toml").read()
    text, count = re.subn(r"(?m)^stage_sites(\s*)= 28", rf"stage_sites\g<1>= {stage_sites}", text)
    assert count == 1
    path = tmp_path / "sampler.toml"
    path.write_text(text)
    return path


def test_narrow_stage_refuses_the_clock_delay(tmp_path):
    spec = load(narrow_spec(tmp_path, 26))
    out = tmp_path / "gds"
    with pytest.raises(LayoutError) as caught:
        generator.write("sds_clock_delay", spec, str(tmp_path / "no-netlists"), str(out))
    message = str(caught.value)
    for part in ("MS2B", "x = 12.63 um", "12.48 um wide", "0.27 um", "template.stage_sites = 26"):
        assert part in message
    assert not out.exists()


def test_main_skips_only_the_refused_cells(tmp_path, capsys):
    path = narrow_spec(tmp_path, 26)
    out = tmp_path / "gds"
    out.mkdir()
    (out / "sds_clock_delay.gds").write_bytes(b"older")
    status = generator.main(["--spec", str(path), "--netlists", str(tmp_path / "no-netlists"),
                             "--out", str(out)] + CELLS)
    assert status != 0
    err = capsys.readouterr().err
    assert "MS2B" in err and "MN_Q/MN_QN" in err and "sds_deskew_latch: MN_Q " in err
    assert sorted(os.listdir(out)) == ["sds_data_delay.gds", "sds_tap.gds"]


# Widths one step below what each cell needs, with the device that then
# crosses the edge first
NARROW = [
    ("sds_tap",         "tap_sites",   3,  "MDC"),
    ("sds_data_delay",  "stage_sites", 24, "MPK_YN"),
    ("sds_clock_delay", "stage_sites", 26, "MS2B"),
    ("sds_sample_latch", "stage_sites", 27, "MN_Q/MN_QN"),
    ("sds_deskew_latch", "stage_sites", 27, "MP_Q"),
]


@pytest.mark.parametrize("name, field, sites, device", NARROW)
def test_generators_refuse_a_narrow_template(name, field, sites, device):
    template = dict(T, **{field: sites})
    if field == "stage_sites":
        scale = sites / T[field]
        template["column"] = {key: x * scale for key, x in T["column"].items()}
    spec = dataclasses.replace(SPEC, template=template)
    build = importlib.import_module(f"splitdelay.layout.{name}").build
    with pytest.raises(LayoutError, match=rf"{name}: {device} .*template\.{field} = {sites} "):
        build(db.Layout(), spec)


# ------------------------------------------------------------------------------
# Fit check at its limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, clearance", [("nmos", 0.27), ("pmos", 0.62)])
def test_fit_check_limit(kind, clearance):
    cell = Slice(db.Layout(), "sds_fit", T, "stage_sites")
    width, middle = cell.width, cell.width / 2
    cell.hold("M1", kind, clearance, middle)
    cell.hold("M1", kind, middle, width - clearance)
    with pytest.raises(LayoutError, match="left edge"):
        cell.hold("M1", kind, clearance - tech.DBU, middle)
    with pytest.raises(LayoutError, match="right edge"):
        cell.hold("M1", kind, middle, width - clearance + tech.DBU)


# ------------------------------------------------------------------------------
# Command lines that must fail
# ------------------------------------------------------------------------------

def one_line(text):
    return text.count("\n") == 1 and "Traceback" not in text


@pytest.mark.parametrize("cells, unknown", [
    (["sds_tap", "sds_foo", "sds_data_delay"], "sds_foo"),
    (["sds_tap", "sds_data_delay", "sds_tapp"], "sds_tapp"),
])
def test_unknown_cell_is_refused_before_any_build(tmp_path, capsys, cells, unknown):
    out = tmp_path / "gds"
    status = generator.main(["--netlists", str(tmp_path / "no-netlists"), "--out", str(out), *cells])
    assert status == 1
    assert not out.exists()
    err = capsys.readouterr().err
    assert one_line(err) and f"unknown cell {unknown}," in err


@pytest.mark.parametrize("name, text, problem", [
    ("absent.toml",  None,                     "no such file"),
    ("garbled.toml", "[template\n",            "not valid TOML"),
    ("partial.toml", "[timing]\ndt_ps = 1\n", "missing"),
])
def test_bad_spec_is_one_line(tmp_path, name, text, problem):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, "-m", "splitdelay.layout", "--spec", str(path),
                             "--out", str(tmp_path / "gds"), "sds_tap"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert one_line(result.stderr) and result.stderr.startswith(f"layout: {path}: ")
    assert problem in result.stderr
    assert not (tmp_path / "gds").exists()


def test_garbled_netlist_is_one_line(tmp_path, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    netlist = netlists / "sds_tap.spice"
    netlist.write_text(".subckt sds_tap VDD VSS\n"
                       "MMDC VSS VDD VSS VSS sg13_hv_nmos w==0.6u l=0.6u ng=1 m=1\n.ends\n")
    out = tmp_path / "gds"
    status = generator.main(["--netlists", str(netlists), "--out", str(out), "sds_tap", "sds_data_delay"])
    assert status == 1
    err = capsys.readouterr().err
    assert one_line(err)
    assert err == f"layout: sds_tap: {netlist}: MDC: parameter w==0.6u is not a number\n"
    assert sorted(os.listdir(out)) == ["sds_data_delay.gds"]
