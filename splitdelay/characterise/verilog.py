# ==============================================================================
# verilog.py
# Specify blocks of the Verilog models from the characterised figures
# ==============================================================================

from __future__ import annotations

import re

from splitdelay.characterise import measure
from splitdelay.characterise.cells import complement_of
from splitdelay.characterise.measure import CharError

# The Liberty grid point whose delays the models carry
SLEW_INDEX = 1
LOAD_INDEX = 1

# A specify block with the comment line above it, if any
BLOCK = re.compile(r"\n(?:[ \t]*//[^\n]*\n)?[ \t]*specify\b.*?\bendspecify[ \t]*\n", re.S)


def specify(cell, result, corner_name):
    """The model's specify block: each arc's delays at one grid point, and
    the latch's setup and hold, in ns."""
    if not cell.arcs:
        return ""
    slew, load = measure.SLEWS_NS[SLEW_INDEX], measure.LOADS_PF[LOAD_INDEX]
    lines = [f"    // Delays at {corner_name}, {slew:g} ns input transition and {load:g} pF, "
             "from splitdelay.characterise",
             "    specify"]
    for arc in cell.arcs:
        point = result["arcs"][(arc.related, arc.pin)][SLEW_INDEX][LOAD_INDEX]
        delays = f"({point.delay_rise:.4f}, {point.delay_fall:.4f})"
        if arc.kind == "combinational":
            lines.append(f"        ({arc.related} => {arc.pin}) = {delays};")
        else:
            edge = "posedge" if arc.kind == "rising_edge" else "negedge"
            data = cell.latch.data_in
            lines.append(f"        ({edge} {arc.related} => ({arc.pin} +: {data})) = {delays};")
    if cell.latch:
        constraints = result["constraints"]
        setup = max(constraints[("setup", "rise")], constraints[("setup", "fall")])
        hold = max(constraints[("hold", "rise")], constraints[("hold", "fall")])
        edge = "posedge" if cell.latch.closes == "rise" else "negedge"
        data = [cell.latch.data_in]
        if complement_of(cell, cell.latch.data_in):
            data.append(complement_of(cell, cell.latch.data_in))
        for pin in data:
            lines.append(f"        $setuphold({edge} {cell.latch.clock}, {pin}, "
                         f"{setup:.4f}, {hold:.4f});")
        opening = "posedge" if cell.latch.opens == "rise" else "negedge"
        lines.append(f"        $width({opening} {cell.latch.clock}, {result['pulse']:.4f});")
    lines.append("    endspecify")
    return "\n" + "\n".join(lines) + "\n"


def with_specify(text, block):
    """The model with its specify block replaced, or placed before endmodule."""
    text = BLOCK.sub("", text)
    if not block:
        return text
    if text.count("\nendmodule") != 1:
        raise CharError("the model has no single endmodule")
    return text.replace("\nendmodule", block + "\nendmodule")
