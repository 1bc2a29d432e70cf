# ==============================================================================
# __main__.py
# Writes the GDS of each slice
# ==============================================================================

import argparse
import importlib
import os
import sys

import klayout.db as db

from splitdelay import spec as spec_module
from splitdelay.layout import tech
from splitdelay.netlist import NetlistError
from splitdelay.netlist import devices as read_devices
from splitdelay.layout.template import LayoutError

CELLS = ["sds_tap", "sds_data_delay", "sds_clock_delay", "sds_sample_latch", "sds_deskew_latch"]


def write(cell_name, spec, netlists, out):
    # an older GDS must not outlive a refused build
    path = os.path.join(out, f"{cell_name}.gds")
    if os.path.exists(path):
        os.remove(path)

    generator = importlib.import_module(f"splitdelay.layout.{cell_name}")
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    devices = None
    netlist = os.path.join(netlists, f"{cell_name}.spice")
    if os.path.exists(netlist):
        devices = read_devices(netlist)
    result = generator.build(layout, spec, devices)
    for index in list(layout.each_top_cell()):
        if index != result.cell.cell_index():
            layout.delete_cell(index)
    os.makedirs(out, exist_ok=True)
    layout.write(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.layout")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--spec", default="spec/sampler.toml")
    parser.add_argument("--netlists", default="build/xschem")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    unknown = [cell_name for cell_name in args.cells if cell_name not in CELLS]
    if unknown:
        print(f"layout: unknown cell {', '.join(unknown)}, expected one of {', '.join(CELLS)}", file=sys.stderr)
        return 1
    try:
        spec = spec_module.load(args.spec)
    except spec_module.SpecError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1

    status = 0
    for cell_name in args.cells:
        try:
            print(write(cell_name, spec, args.netlists, args.out))
        except LayoutError as error:
            print(f"layout error: {error}", file=sys.stderr)
            status = 1
        except NetlistError as error:
            print(f"layout: {cell_name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
