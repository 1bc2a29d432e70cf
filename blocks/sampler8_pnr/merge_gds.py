# ==============================================================================
# merge_gds.py
# Routed GDS from the DEF and the slices' GDS
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from splitdelay.layout import tech  # noqa: E402

DESIGN = "sampler8_pnr"
OUT    = Path("build/block")
CELLS  = ["sds_tap", "sds_data_delay", "sds_clock_delay", "sds_sample_latch", "sds_deskew_latch"]
CUTS   = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0)}


def layer_map(path):
    """A KLayout LEF/DEF layer map in the kit's GDS numbers."""
    lines = []
    for name, (drawing, pin, text) in tech.METALS.items():
        lines.append(f"{name} NET,SPNET,VIA {drawing[0]} {drawing[1]}")
        lines.append(f"{name} PIN {pin[0]} {pin[1]}")
        lines.append(f"NAME {name}/PIN {text[0]} {text[1]}")
    for name, (number, datatype) in CUTS.items():
        lines.append(f"{name} NET,SPNET,VIA {number} {datatype}")
    lines.append(f"DIEAREA ALL {tech.PR_BOUNDARY[0]} {tech.PR_BOUNDARY[1]}")
    path.write_text("\n".join(lines) + "\n")


def main():
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("merge_gds: PDK_ROOT is not set", file=sys.stderr)
        return 1
    tech_lef = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    lefs = [tech_lef, Path("lef/splitdelay.lef")]
    gds = [Path(f"build/gds/{cell}.gds") for cell in CELLS]
    def_path = OUT / f"{DESIGN}.def"
    missing = [str(path) for path in lefs + gds + [def_path] if not path.exists()]
    if missing:
        print(f"merge_gds: missing {', '.join(missing)}", file=sys.stderr)
        return 1

    mapping = OUT / "layers.map"
    layer_map(mapping)
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(mapping.resolve())
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.macro_layout_files = [str(path.resolve()) for path in gds]
    config.macro_resolution_mode = 2          # always the slices' own GDS
    config.read_lef_with_def = False
    config.create_other_layers = False

    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.cell(DESIGN)
    if top is None:
        print(f"merge_gds: {def_path} gives no cell {DESIGN}", file=sys.stderr)
        return 1
    used = {layout.cell(inst.cell_index).name for inst in top.each_inst()}
    absent = sorted(set(CELLS) - used)
    if absent:
        print(f"merge_gds: the block does not use {', '.join(absent)}", file=sys.stderr)
        return 1
    for index in list(layout.each_top_cell()):
        if index != top.cell_index():
            layout.delete_cell_rec(index)
    path = OUT / f"{DESIGN}.gds"
    layout.write(str(path))
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
