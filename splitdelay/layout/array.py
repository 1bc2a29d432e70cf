# ==============================================================================
# array.py
# Abutment array of the row cells for the kit's decks
# ==============================================================================

import argparse
import os
import sys

import klayout.db as db

from splitdelay.netlist import ports as read_ports
from splitdelay.layout import tech
from splitdelay.layout.tech import um

NAME   = "sds_abut"
SLICES = ["sds_data_delay", "sds_clock_delay", "sds_sample_latch", "sds_deskew_latch"]
ROW    = ["sds_tap"] + SLICES + ["sds_tap"] + SLICES + ["sds_tap"]
MIRROR = len(SLICES) + 2    # cells from this index on are placed mirrored (FN, S)
SUPPLY = ("VDD", "VSS")
RAIL   = 0.60               # width of the template's Metal1 rails


def placements(widths, height):
    """(cell, orientation, x, y) of two rows sharing VDD, the upper flipped."""
    for row, orientations in enumerate((("N", "FN"), ("FS", "S"))):
        x = 0.0
        for index, cell in enumerate(ROW):
            orientation = orientations[index >= MIRROR]
            yield cell, orientation, x, row * height
            x += widths[cell]


def transform(orientation, x, y, width, height):
    # each orientation keeps the cell inside its own site rectangle
    if orientation == "N":
        return db.Trans(db.Trans.R0, um(x), um(y))
    if orientation == "FN":
        return db.Trans(db.Trans.M90, um(x + width), um(y))
    if orientation == "FS":
        return db.Trans(db.Trans.M0, um(x), um(y + height))
    return db.Trans(db.Trans.R180, um(x + width), um(y + height))


def label_rails(layout, top, width, height):
    """The array's own VDD and VSS labels. The kit's deck extracts in deep mode,
    where the slices' labels name no net of the array."""
    half = RAIL / 2
    for net, y in (("VSS", 0.0), ("VDD", height), ("VSS", 2 * height)):
        box = db.Box(0, um(y - half), um(width), um(y + half))
        drawing, pin, text = tech.METALS["Metal1"]
        top.shapes(layout.layer(*drawing)).insert(box)
        top.shapes(layout.layer(*pin)).insert(box)
        top.shapes(layout.layer(*text)).insert(db.Text(net, db.Trans(um(width / 2), um(y))))


def build(gds_dir, netlist_dir, out_dir):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    widths, cells, height = {}, {}, None
    for name in sorted(set(ROW)):
        source = db.Layout()
        source.read(os.path.join(gds_dir, f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.bbox_per_layer(layout.layer(189, 4))
        if box.empty():
            raise ValueError(f"{name}: no PR boundary")
        widths[name] = box.width() * layout.dbu
        height = box.height() * layout.dbu
        cells[name] = cell

    lines = [f".subckt {NAME} VDD VSS"]
    for number, (name, orientation, x, y) in enumerate(placements(widths, height), 1):
        trans = transform(orientation, x, y, widths[name], height)
        top.insert(db.CellInstArray(cells[name].cell_index(), trans))
        pins = read_ports(os.path.join(netlist_dir, f"{name}.spice"))
        nets = [pin if pin in SUPPLY else f"{pin}_{number}" for pin in pins]
        lines.append(f"X{number} {' '.join(nets)} {name}")
    lines.append(".ends")
    label_rails(layout, top, widths[ROW[0]], height)

    os.makedirs(out_dir, exist_ok=True)
    layout.write(os.path.join(out_dir, f"{NAME}.gds"))
    with open(os.path.join(out_dir, f"{NAME}.spice"), "w") as handle:
        for name in sorted(set(ROW)):
            with open(os.path.join(netlist_dir, f"{name}.spice")) as source:
                handle.write(source.read().rstrip() + "\n\n")
        handle.write("\n".join(lines) + "\n")
    return os.path.join(out_dir, f"{NAME}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.layout.array")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlists", default="build/xschem")
    parser.add_argument("--out", default="build/kit/array")
    args = parser.parse_args(argv)
    print(build(args.gds, args.netlists, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
