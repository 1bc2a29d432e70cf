# ==============================================================================
# test_layout.py
# Template properties of the generated slices
# ==============================================================================

import os

import pytest

db = pytest.importorskip("klayout.db")

from splitdelay.layout import __main__ as generator  # noqa: E402
from splitdelay.layout import tech  # noqa: E402
from splitdelay.spec import load  # noqa: E402

pytestmark = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit's PCells")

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
# Site and rails
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_boundary_is_whole_sites(built, name):
    boundary = region(built[name], tech.PR_BOUNDARY).bbox()
    width, height = boundary.width() * tech.DBU, boundary.height() * tech.DBU
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert height == pytest.approx(T["height"])
    assert round(width / T["site_width"], 6) == round(width / T["site_width"])


@pytest.mark.parametrize("name", CELLS)
def test_only_rails_touch_the_side_edges(built, name):
    layout = built[name]
    width = region(layout, tech.PR_BOUNDARY).bbox().width() * tech.DBU
    half = T["rail_width"] / 2
    rails = box(0, -half, width, half) + box(0, T["height"] - half, width, T["height"] + half)
    sides = box(-0.01, -1, 0.001, T["height"] + 1) + box(width - 0.001, -1, width + 0.01, T["height"] + 1)
    for metal, (drawing, _, _) in tech.METALS.items():
        touching = (region(layout, drawing) & sides) - rails
        assert touching.is_empty(), f"{name}: {metal} reaches a side edge"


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
