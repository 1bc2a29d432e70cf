# ==============================================================================
# block.py
# The routed block sampler8_pnr: its structural Verilog and its placement
# ==============================================================================

import argparse
import sys
from pathlib import Path

from splitdelay import spec as spec_module

MODULE = "sampler8_pnr"
STAGES = 8

# Rows from the bottom, as the sampler architecture's floorplan stacks them
# (its output flop row is not drawn yet). Alternate rows are flipped, so that
# neighbours share a rail.
ROWS = [
    ("deskew", "sds_deskew_latch", "R0"),
    ("clock",  "sds_clock_delay",  "MX"),
    ("sample", "sds_sample_latch", "R0"),
    ("data",   "sds_data_delay",   "MX"),
]
TAP = "sds_tap"

# Space between the die and the rows, in sites and in Metal3 tracks; OpenROAD
# puts the rows on whole row heights from the die's origin
MARGIN_SITES  = 10
MARGIN_TRACKS = 20


class BlockError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def instances():
    """Every instance of the block as (row, column, name, cell, pins). Column 0
    to STAGES - 1 are the stages and column STAGES the dummy elements; taps
    have column None and are placed by placement()."""
    found = []
    for i in range(STAGES + 1):
        data_in = ("D", "D_N") if i == 0 else (f"tap_d[{i - 1}]", f"tap_d_n[{i - 1}]")
        data_out = (f"tap_d[{i}]", f"tap_d_n[{i}]") if i < STAGES else ("", "")
        found.append(("data", i, f"data_{i}", "sds_data_delay",
                      {"A": data_in[0], "A_N": data_in[1], "Y": data_out[0], "Y_N": data_out[1]}))
        clock_in = "CLK" if i == 0 else f"tap_ck[{i - 1}]"
        clock_out = f"tap_ck[{i}]" if i < STAGES else ""
        found.append(("clock", i, f"clock_{i}", "sds_clock_delay",
                      {"A": clock_in, "VCTRL": "VCTRL", "Y": clock_out}))
    for i in range(STAGES):
        # Stages 0 to 3 give their samples from the deskew latch and stages 4
        # to 7 from the sampling latch; every stage has both latches, so that
        # every clock tap carries the same load.
        sampled = f"Q[{i}]" if i >= STAGES // 2 else f"sampled[{i}]"
        held = f"Q[{i}]" if i < STAGES // 2 else ""
        found.append(("sample", i, f"sample_{i}", "sds_sample_latch",
                      {"D": f"tap_d[{i}]", "D_N": f"tap_d_n[{i}]", "CK": f"tap_ck[{i}]",
                       "Q": sampled}))
        found.append(("deskew", i, f"deskew_{i}", "sds_deskew_latch",
                      {"D": sampled, "CK": f"tap_ck[{i}]", "Q": held}))
    return found


def verilog(template):
    lines = [
        f"// Written by splitdelay.block (python3 -m splitdelay.block); do not edit.",
        f"// The 8-stage sampler core of the five central slices, for OpenROAD.",
        f"module {MODULE} (D, D_N, CLK, VCTRL, Q);",
        "    input D, D_N, CLK, VCTRL;",
        f"    output [{STAGES - 1}:0] Q;",
        f"    wire [{STAGES - 1}:0] tap_d, tap_d_n, tap_ck;",
        f"    wire [{STAGES // 2 - 1}:0] sampled;",
        "",
    ]
    for row, _, name, cell, pins in instances():
        ports = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"    {cell} {name} ({ports});")
    lines.append("")
    for row, _, _ in ROWS:
        for name in tap_names(row, template):
            lines.append(f"    {TAP} {name} ();")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def tap_names(row, template):
    names = [f"tap_{row}_left", f"tap_{row}_right"]
    if row in ("sample", "deskew"):
        names += [f"tap_{row}_fill_{k}" for k in range(fill_count(template))]
    return names


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def check_template(template):
    for key in ("site_name", "site_width", "height", "track_pitch", "stage_sites", "tap_sites"):
        if key not in template:
            raise BlockError(f"the template has no {key}")
    for key in ("stage_sites", "tap_sites"):
        count = template[key]
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise BlockError(f"template.{key} = {count!r} is not a whole number of 1 or more sites")
    if template["stage_sites"] % template["tap_sites"]:
        raise BlockError(f"template.stage_sites = {template['stage_sites']} is no multiple of "
                         f"template.tap_sites = {template['tap_sites']}, so taps can't fill a "
                         f"stage column")


def fill_count(template):
    """Taps that fill one stage column of a latch row."""
    check_template(template)
    return template["stage_sites"] // template["tap_sites"]


def geometry(template):
    """Die, core and the lower left corner of each row and column, in um."""
    check_template(template)
    site, height = template["site_width"], template["height"]
    stage = template["stage_sites"] * site
    tap = template["tap_sites"] * site
    x0 = MARGIN_SITES * site
    y0 = MARGIN_TRACKS * template["track_pitch"]
    columns = [x0 + tap + i * stage for i in range(STAGES + 1)]
    core = (x0, y0, columns[-1] + stage + tap, y0 + len(ROWS) * height)
    die = (0.0, 0.0, core[2] + x0, core[3] + y0)
    rows = {name: y0 + index * height for index, (name, _, _) in enumerate(ROWS)}
    return {"die": die, "core": core, "columns": columns, "rows": rows,
            "stage": stage, "tap": tap, "height": height}


def placement(template):
    """OpenROAD Tcl: floorplan, fixed places of every instance, and pins."""
    g = geometry(template)
    orient = {name: o for name, _, o in ROWS}
    lines = [
        "# Written by splitdelay.block (python3 -m splitdelay.block); do not edit.",
        "# Three procedures, called in turn by blocks/sampler8_pnr/pnr.tcl.",
        "proc sds_floorplan {} {",
        f"initialize_floorplan -site {template['site_name']} "
        f"-die_area {{{_um(g['die'])}}} -core_area {{{_um(g['core'])}}}",
        "}",
        "proc sds_place {} {",
    ]
    for row, column, name, _, _ in instances():
        x, y = g["columns"][column], g["rows"][row]
        lines.append(f"place_inst -name {name} -location {{{_um((x, y))}}} "
                     f"-orientation {orient[row]} -status FIRM")
    for row, _, _ in ROWS:
        y = g["rows"][row]
        left, right = g["core"][0], g["columns"][-1] + g["stage"]
        spots = [left, right]
        if row in ("sample", "deskew"):
            spots += [g["columns"][-1] + k * g["tap"] for k in range(fill_count(template))]
        for name, x in zip(tap_names(row, template), spots):
            lines.append(f"place_inst -name {name} -location {{{_um((x, y))}}} "
                         f"-orientation {orient[row]} -status FIRM")
    lines += ["}", "proc sds_pins {} {"] + pins(template, g) + ["}"]
    return "\n".join(lines) + "\n"


def pins(template, g):
    """Pins on the die edge: the inputs on the left at their rows' track
    heights, VCTRL on Metal5 at its own, and Q on the bottom edge."""
    height, tracks = template["height"], template["tracks"]

    def track(row, y):
        base = g["rows"][row]
        flipped = dict((n, o) for n, _, o in ROWS)[row] == "MX"
        return base + (height - y if flipped else y)

    left = g["die"][0]
    lines = []
    for name, row, y, layer in (("D", "data", tracks["data"], "Metal3"),
                                ("D_N", "data", tracks["data_n"], "Metal3"),
                                ("CLK", "clock", tracks["clock"], "Metal3"),
                                ("VCTRL", "clock", template["vctrl"]["track"], "Metal5")):
        lines.append(f"place_pin -pin_name {name} -layer {layer} "
                     f"-location {{{_um((left, track(row, y)))}}} -pin_size {{0.80 0.20}} "
                     f"-force_to_die_boundary")
    site = template["site_width"]
    for i in range(STAGES):
        x = g["columns"][i] + round(g["stage"] / 2 / site) * site
        lines.append(f"place_pin -pin_name {{Q[{i}]}} -layer Metal4 "
                     f"-location {{{_um((x, g['die'][1]))}}} -pin_size {{0.20 0.80}} "
                     f"-force_to_die_boundary")
    return lines


def _um(values):
    return " ".join(f"{v:.3f}" for v in values)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.block",
                                     description="Write the routed block's netlist and placement.")
    parser.add_argument("--spec",    metavar="PATH", default="spec/sampler.toml")
    parser.add_argument("--verilog", metavar="PATH", help="write the structural Verilog here")
    parser.add_argument("--place",   metavar="PATH", help="write the OpenROAD placement script here")
    args = parser.parse_args(argv)
    if not (args.verilog or args.place):
        parser.error("give --verilog, --place or both")

    try:
        spec = spec_module.load(args.spec)
        text = {args.verilog: verilog(spec.template), args.place: placement(spec.template)}
    except spec_module.SpecError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    except BlockError as error:
        print(f"block: {args.spec}: {error}", file=sys.stderr)
        return 1

    for path, body in text.items():
        if path:
            Path(path).parent.mkdir(parents=True, exist_ok=True)
            Path(path).write_text(body)
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
