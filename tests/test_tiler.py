# ==============================================================================
# test_tiler.py
# Tests for the tiler and the kit's abutment array
# ==============================================================================

import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from splitdelay import spec as spec_module
from splitdelay.layout import tech, tiler
from splitdelay.layout.template import LayoutError

ROOT     = Path(__file__).resolve().parents[1]
TEMPLATE = spec_module.load(ROOT / "spec" / "sampler.toml").template
SLICES   = ROOT / "build" / "gds"


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

def test_grid_of_four_stages():
    grid = tiler.Grid(TEMPLATE, 4)
    assert grid.width == pytest.approx(2 * 1.92 + 5 * 13.44)
    assert grid.top == pytest.approx(4 * 8.40)
    assert grid.column(0) == pytest.approx(1.92)
    assert grid.column(4) == pytest.approx(1.92 + 4 * 13.44)


def test_rows_follow_the_routed_block():
    assert [row for row, _, _ in tiler.ROWS] == ["deskew", "clock", "sample", "data"]
    assert [orientation for _, _, orientation in tiler.ROWS] == ["N", "FS", "N", "FS"]


@pytest.mark.parametrize("row, cell_y, expected", [
    ("deskew", 2.94, 2.94),              # unflipped, bottom row
    ("clock", 3.36, 2 * 8.40 - 3.36),    # flipped
    ("sample", 2.10, 2 * 8.40 + 2.10),
    ("data", 2.94, 4 * 8.40 - 2.94),
])
def test_track_heights(row, cell_y, expected):
    assert tiler.Grid(TEMPLATE, 4).y(row, cell_y) == pytest.approx(expected)


def test_unknown_row_is_refused():
    with pytest.raises(LayoutError, match="no row 'flop'"):
        tiler.Grid(TEMPLATE, 4).y("flop", 1.0)


# ------------------------------------------------------------------------------
# Placement against the schematic
# ------------------------------------------------------------------------------

def test_placements_fill_every_row_to_the_same_width():
    grid = tiler.Grid(TEMPLATE, 4)
    ends = {}
    for cell, row, x in tiler.placements(grid):
        width = grid.tap_width if cell == tiler.TAP else grid.stage_width
        ends[row] = max(ends.get(row, 0.0), x + width)
    assert set(ends) == {"deskew", "clock", "sample", "data"}
    assert all(end == pytest.approx(grid.width) for end in ends.values())


def test_placements_hold_the_schematic_instances():
    text = (ROOT / "xschem" / "sds_stage4.sch").read_text()
    drawn = Counter(re.findall(r"^C \{(sds_\w+)\.sym\}", text, re.MULTILINE))
    placed = Counter(cell for cell, _, _ in tiler.placements(tiler.Grid(TEMPLATE, 4)))
    assert placed == drawn
    assert placed["sds_tap"] == 22


def test_flipped_rows_mirror_inside_their_row():
    grid = tiler.Grid(TEMPLATE, 4)
    box = db.Box(0, 0, tech.um(13.44), tech.um(8.40))
    moved = box.transformed(tiler.transform(grid, "clock", 1.92))
    assert (moved.left, moved.bottom, moved.right, moved.top) == (
        tech.um(1.92), tech.um(8.40), tech.um(15.36), tech.um(16.80))


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def test_missing_slice_is_named(tmp_path):
    with pytest.raises(LayoutError, match=r"no .*sds_\w+\.gds; lay out the slices first"):
        tiler.build(TEMPLATE, str(tmp_path))


def test_slice_of_the_wrong_width_is_refused():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("sds_data_delay")
    cell.shapes(layout.layer(*tech.PR_BOUNDARY)).insert(
        db.Box(0, 0, tech.um(13.92), tech.um(8.40)))
    with pytest.raises(LayoutError, match="13.92 x 8.4 um, the tiling needs 13.44 x 8.4 um"):
        tiler.check_widths(tiler.Grid(TEMPLATE, 4), {"sds_data_delay": cell})


def test_slice_without_boundary_is_refused():
    layout = db.Layout()
    cell = layout.create_cell("sds_tap")
    with pytest.raises(LayoutError, match="sds_tap: no PR boundary"):
        tiler.check_widths(tiler.Grid(TEMPLATE, 4), {"sds_tap": cell})


@pytest.mark.parametrize("labels", [[], ["Q", "Q"]])
def test_pin_label_must_be_single(labels):
    layout = db.Layout()
    cell = layout.create_cell("sds_deskew_latch")
    layer = layout.layer(*tech.METAL3_TEXT)
    for index, name in enumerate(labels):
        cell.shapes(layer).insert(db.Text(name, db.Trans(index * 1000, 0)))
    with pytest.raises(LayoutError, match=f"{len(labels)} Metal3 labels of Q, expected one"):
        tiler.label_x(cell, "Q", "Metal3")


def test_bad_spec_exits_non_zero(tmp_path, capsys):
    path = tmp_path / "sampler.toml"
    path.write_text("[timing]\n")
    assert tiler.main(["--spec", str(path), "--gds", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("tiler: ")


# ------------------------------------------------------------------------------
# Drawn array
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    if not (SLICES / "sds_sample_latch.gds").is_file():
        pytest.fail(f"no slices in {SLICES}: run make layout first")
    return tiler.build(TEMPLATE, str(SLICES))


def test_ports_are_labelled_in_the_top_cell(drawn):
    layout, top = drawn
    names = Counter()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                names[shape.text.string] += 1
    expected = {"D", "D_N", "CLK", "VCTRL", "VDD", "VSS"} | {f"Q{i}" for i in range(4)} \
        | {f"QD{i}" for i in range(4)}
    assert set(names) == expected


def test_each_column_is_wired_alike(drawn):
    layout, top = drawn
    grid = tiler.Grid(TEMPLATE, 4)
    region = db.Region(top.shapes(layout.layer(*tech.METAL4)))
    columns = []
    for stage in range(4):
        window = db.Box(tech.um(grid.column(stage)), 0,
                        tech.um(grid.column(stage) + grid.stage_width), tech.um(grid.top))
        shift = db.Trans(-tech.um(grid.column(stage)), 0)
        columns.append(sorted(str(polygon.transformed(shift))
                              for polygon in (region & db.Region(window)).each()))
    assert columns[0]
    assert all(column == columns[0] for column in columns[1:])


# ------------------------------------------------------------------------------
# The kit's abutment array
# ------------------------------------------------------------------------------

def test_abutment_array_labels_its_own_rails(tmp_path):
    # The kit's deck runs in deep mode, where only the array's own labels name
    # its ports; without them the port check passed or failed by run folder
    from splitdelay.layout import array

    if not (SLICES / "sds_tap.gds").is_file():
        pytest.fail(f"no slices in {SLICES}: run make layout first")
    path = array.build(str(SLICES), str(ROOT / "build" / "xschem"), str(tmp_path))
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(array.NAME)
    labels = [(shape.text.string, shape.text.y * tech.DBU)
              for shape in top.shapes(layout.layer(*tech.METAL1_TEXT)).each() if shape.is_text()]
    assert sorted(labels) == [("VDD", pytest.approx(8.40)), ("VSS", pytest.approx(0.0)),
                              ("VSS", pytest.approx(16.80))]
