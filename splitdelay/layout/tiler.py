# ==============================================================================
# tiler.py
# Rows of the central slices, abutted and wired by column
# ==============================================================================

import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from splitdelay import block
from splitdelay import spec as spec_module
from splitdelay.layout import tech
from splitdelay.layout.tech import um
from splitdelay.layout.template import PAD, VIA, METAL_WIDTH, LayoutError

STAGE4 = "sds_stage4"
TAP    = block.TAP

# Rows from the bottom, flipped as the routed block flips them
ORIENTATIONS = {"R0": "N", "MX": "FS"}
ROWS         = [(row, cell, ORIENTATIONS[orientation]) for row, cell, orientation in block.ROWS]
DUMMIES      = {"data": "sds_data_delay", "clock": "sds_clock_delay"}

VIAS = {
    ("Metal1", "Metal2"): tech.VIA1,
    ("Metal2", "Metal3"): tech.VIA2,
    ("Metal3", "Metal4"): tech.VIA3,
    ("Metal4", "Metal5"): tech.VIA4,
}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# Supply straps and shield stacks in the end taps, from the tap's outer edge
VSS_STRAP  = 0.48
VDD_STRAP  = 1.44
PIN_LENGTH = 0.96
STACK_PAD  = 0.30   # Metal3 of the shield stack, long enough for the minimum area


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    """Rows and columns of a tiling, in um."""
    template: dict
    stages:   int

    @property
    def height(self):
        return self.template["height"]

    @property
    def stage_width(self):
        return self.template["stage_sites"] * self.template["site_width"]

    @property
    def tap_width(self):
        return self.template["tap_sites"] * self.template["site_width"]

    @property
    def width(self):
        return 2 * self.tap_width + (self.stages + 1) * self.stage_width

    @property
    def top(self):
        return len(ROWS) * self.height

    def column(self, index):
        """Left edge of stage column index; index == stages is the dummy column."""
        return self.tap_width + index * self.stage_width

    def row_index(self, row):
        for index, (name, _, _) in enumerate(ROWS):
            if name == row:
                return index
        raise LayoutError(f"no row {row!r}")

    def flipped(self, row):
        return ROWS[self.row_index(row)][2] == "FS"

    def y(self, row, cell_y):
        """A slice's own y in row, as a y of the tiling."""
        base = self.row_index(row) * self.height
        return base + (self.height - cell_y if self.flipped(row) else cell_y)

    def track(self, row, name):
        return self.y(row, self.template["tracks"][name])

    def x(self, stage, name):
        return self.column(stage) + self.template["column"][name]


def placements(grid):
    """(cell, row, x) of every slice."""
    fill = grid.template["stage_sites"] // grid.template["tap_sites"]
    for row, cell, _ in ROWS:
        yield TAP, row, 0.0
        for stage in range(grid.stages):
            yield cell, row, grid.column(stage)
        dummy = grid.column(grid.stages)
        if row in DUMMIES:
            yield DUMMIES[row], row, dummy
        else:
            for index in range(fill):
                yield TAP, row, dummy + index * grid.tap_width
        yield TAP, row, grid.column(grid.stages) + grid.stage_width


def transform(grid, row, x):
    y = grid.row_index(row) * grid.height
    if grid.flipped(row):
        return db.Trans(db.Trans.M0, um(x), um(y + grid.height))
    return db.Trans(db.Trans.R0, um(x), um(y))


# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------

class Wiring:
    """Shapes that the tiler draws in the top cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, spec, x1, y1, x2, y2):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*spec)).insert(box)

    def horizontal(self, metal, x1, x2, y, width=PAD):
        self.rect(tech.METALS[metal][0], min(x1, x2) - PAD / 2, y - width / 2,
                  max(x1, x2) + PAD / 2, y + width / 2)

    def vertical(self, metal, x, y1, y2, width=METAL_WIDTH):
        self.rect(tech.METALS[metal][0], x - width / 2, min(y1, y2) - PAD / 2,
                  x + width / 2, max(y1, y2) + PAD / 2)

    def via(self, lower, upper, x, y):
        """A via stack from lower to upper metal, with a pad on each metal."""
        start, end = ORDER.index(lower), ORDER.index(upper)
        for below, above in zip(ORDER[start:end], ORDER[start + 1:end + 1]):
            self.rect(VIAS[(below, above)], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        for metal in ORDER[start:end + 1]:
            self.rect(tech.METALS[metal][0], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def tap(self, x, y1, y2):
        """Metal4 from one Metal3 track to another."""
        self.vertical("Metal4", x, y1, y2)
        self.via("Metal3", "Metal4", x, y1)
        self.via("Metal3", "Metal4", x, y2)

    def pin(self, metal, net, x1, y1, x2, y2):
        drawing, pin, text = tech.METALS[metal]
        self.rect(drawing, x1, y1, x2, y2)
        self.rect(pin, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*text)).insert(
            db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

def chains(wiring, grid):
    """Metal3 along the data and clock rows, from the inputs to the dummies."""
    for stage in range(grid.stages + 1):
        if stage == 0:
            # from the array's left edge
            starts = {"input_x": PAD / 2, "input_n_x": PAD / 2, "clock_input_x": PAD / 2}
        else:
            starts = {"input_x": grid.x(stage - 1, "output_x"),
                      "input_n_x": grid.x(stage - 1, "output_n_x"),
                      "clock_input_x": grid.x(stage - 1, "clock_output_x")}
        for name, row, track in (("input_x", "data", "data"), ("input_n_x", "data", "data_n"),
                                 ("clock_input_x", "clock", "clock")):
            wiring.horizontal("Metal3", starts[name], grid.x(stage, name), grid.track(row, track),
                              METAL_WIDTH)


def column(wiring, grid, stage):
    """The same Metal4 taps in every stage column."""
    x = lambda name: grid.x(stage, name)
    track = grid.track

    # Data taps to the sampling latch
    wiring.tap(x("data_tap_x"), track("data", "data"), track("sample", "data"))
    wiring.tap(x("data_tap_n_x"), track("data", "data_n"), track("sample", "data_n"))

    # Clock tap to both latches
    sample_jog, deskew_jog = track("sample", "sample_clock"), track("deskew", "deskew_clock")
    wiring.tap(x("clock_tap_x"), deskew_jog, sample_jog)
    wiring.via("Metal3", "Metal4", x("clock_tap_x"), track("clock", "clock"))
    wiring.horizontal("Metal3", x("sample_clock_x"), x("clock_tap_x"), sample_jog)
    wiring.tap(x("sample_clock_x"), sample_jog, track("sample", "clock"))
    wiring.horizontal("Metal3", x("deskew_clock_x"), x("clock_tap_x"), deskew_jog)
    wiring.tap(x("deskew_clock_x"), deskew_jog, track("deskew", "clock"))

    # Sampling latch Q to the deskew latch D
    q_jog = track("deskew", "deskew_data")
    wiring.tap(x("sample_q_x"), track("sample", "data"), q_jog)
    wiring.horizontal("Metal3", x("deskew_data_x"), x("sample_q_x"), q_jog)
    wiring.tap(x("deskew_data_x"), q_jog, track("deskew", "data"))


def vctrl(wiring, grid):
    """VCTRL on its Metal5 track between VSS shields, tied down in both end taps."""
    vc = grid.template["vctrl"]
    y = grid.y("clock", vc["track"])
    shields = [grid.y("clock", vc["track"] - vc["shield_offset"]),
               grid.y("clock", vc["track"] + vc["shield_offset"])]
    wiring.rect(tech.METAL5, 0, y - METAL_WIDTH / 2, grid.width, y + METAL_WIDTH / 2)
    for shield in shields:
        wiring.rect(tech.METAL5, 0, shield - METAL_WIDTH / 2, grid.width, shield + METAL_WIDTH / 2)

    # The clock row's VSS rail is the one beside it
    bottom = grid.row_index("clock") * grid.height
    rail = bottom if not grid.flipped("clock") else bottom + grid.height
    for x in (VSS_STRAP, grid.width - VSS_STRAP):
        wiring.vertical("Metal4", x, min(shields + [rail]), max(shields + [rail]))
        for shield in shields:
            wiring.via("Metal4", "Metal5", x, shield)
        wiring.via("Metal2", "Metal4", x, rail)
        wiring.vertical("Metal3", x, rail - STACK_PAD / 2, rail + STACK_PAD / 2, PAD)


def supplies(wiring, grid):
    """Metal2 straps in both end taps that join the rails of every row."""
    rails = {"VSS": [], "VDD": []}
    for index in range(len(ROWS) + 1):
        y = index * grid.height
        # Row 0's bottom edge carries VSS unless the row is flipped
        bottom_vss = not grid.flipped(ROWS[0][0])
        rails["VSS" if (index % 2 == 0) == bottom_vss else "VDD"].append(y)
    for net, offset in (("VSS", VSS_STRAP), ("VDD", VDD_STRAP)):
        for x in (offset, grid.width - offset):
            wiring.vertical("Metal2", x, min(rails[net]), max(rails[net]))
            for y in rails[net]:
                wiring.via("Metal1", "Metal2", x, y)
        half = grid.template["rail_width"] / 2
        for y in rails[net]:
            wiring.pin("Metal1", net, 0, y - half, grid.tap_width, y + half)
    return rails


def pins(wiring, grid, held_x):
    half = METAL_WIDTH / 2
    for net, row, track in (("D", "data", "data"), ("D_N", "data", "data_n"),
                            ("CLK", "clock", "clock")):
        y = grid.track(row, track)
        wiring.pin("Metal3", net, 0, y - half, PIN_LENGTH, y + half)
    y = grid.y("clock", grid.template["vctrl"]["track"])
    wiring.pin("Metal5", "VCTRL", 0, y - half, PIN_LENGTH, y + half)

    for stage in range(grid.stages):
        # Q on its Metal4 tap inside the clock row, QD on the deskew latch's own pin
        x = grid.x(stage, "sample_q_x")
        y = grid.row_index("clock") * grid.height + grid.height / 2
        wiring.pin("Metal4", f"Q{stage}", x - half, y - PIN_LENGTH / 2, x + half, y + PIN_LENGTH / 2)
        x = grid.column(stage) + held_x
        y = grid.track("deskew", "data")
        wiring.pin("Metal3", f"QD{stage}", x - PIN_LENGTH / 2, y - half, x + PIN_LENGTH / 2, y + half)


def label_x(cell, net, metal):
    """x of the slice's own label of net on metal."""
    layer = cell.layout().find_layer(*tech.METALS[metal][2])
    found = [] if layer is None else [
        shape.text.x * tech.DBU for shape in cell.shapes(layer).each()
        if shape.is_text() and shape.text.string == net]
    if len(found) != 1:
        raise LayoutError(f"{cell.name}: {len(found)} {metal} labels of {net}, expected one")
    return found[0]


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def read_slices(layout, gds_dir, names):
    cells = {}
    for name in sorted(names):
        path = os.path.join(gds_dir, f"{name}.gds")
        if not os.path.isfile(path):
            raise LayoutError(f"{STAGE4}: no {path}; lay out the slices first")
        source = db.Layout()
        source.read(path)
        if not source.has_cell(name):
            raise LayoutError(f"{path}: no cell {name}")
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        cells[name] = cell
    return cells


def check_widths(grid, cells):
    for name, cell in cells.items():
        box = cell.bbox_per_layer(cell.layout().layer(*tech.PR_BOUNDARY))
        if box.empty():
            raise LayoutError(f"{name}: no PR boundary")
        width, height = box.width() * tech.DBU, box.height() * tech.DBU
        expected = grid.tap_width if name == TAP else grid.stage_width
        if um(width) != um(expected) or um(height) != um(grid.height):
            raise LayoutError(f"{name}: {width:g} x {height:g} um, the tiling needs "
                              f"{expected:g} x {grid.height:g} um")


def build(template, gds_dir, stages=4, name=STAGE4):
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    grid = Grid(template, stages)
    cells = read_slices(layout, gds_dir, {cell for cell, _, _ in placements(grid)})
    check_widths(grid, cells)

    top = layout.create_cell(name)
    for cell, row, x in placements(grid):
        top.insert(db.CellInstArray(cells[cell].cell_index(), transform(grid, row, x)))

    wiring = Wiring(layout, top)
    chains(wiring, grid)
    for stage in range(stages):
        column(wiring, grid, stage)
    vctrl(wiring, grid)
    supplies(wiring, grid)
    pins(wiring, grid, label_x(cells["sds_deskew_latch"], "Q", "Metal3"))
    wiring.rect(tech.PR_BOUNDARY, 0, 0, grid.width, grid.top)

    # One merged polygon set a layer in the top cell
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        region = db.Region(shapes)
        if region.is_empty():
            continue
        shapes.clear()
        shapes.insert(region.merged())
        for text in texts:
            shapes.insert(text)
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.layout.tiler")
    parser.add_argument("--spec", default="spec/sampler.toml")
    parser.add_argument("--gds", default="build/gds", help="folder of the slices' GDS")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    try:
        spec = spec_module.load(args.spec)
        layout, top = build(spec.template, args.gds)
    except (spec_module.SpecError, LayoutError) as error:
        print(f"tiler: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, f"{top.name}.gds")
    layout.write(path)
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
