# ==============================================================================
# liberty.py
# Liberty text of the characterised cells
# ==============================================================================

from __future__ import annotations

from splitdelay.characterise import measure
from splitdelay.characterise.cells import complement_of


def _values(rows):
    """A table's values() body, one quoted row a line."""
    text = ", \\\n".join('"' + ", ".join(f"{v:.5f}" for v in row) + '"' for row in rows)
    return f"values ( \\\n{text} );"


def _index(values):
    return '"' + ", ".join(f"{v:g}" for v in values) + '"'


def _table(kind, template, rows, indent):
    pad = " " * indent
    body = _values(rows).replace("\n", "\n" + pad + "  ")
    return [f"{pad}{kind} ({template}) {{", f"{pad}  {body}", f"{pad}}}"]


def header(name, corner, generator):
    slews, loads = measure.SLEWS_NS, measure.LOADS_PF
    one = _index([measure.CONSTRAINT_SLEW_NS])
    lines = [
        f"/* Written by {generator}; do not edit. */",
        f"/* The sds_clock_delay tables hold with VCTRL at {corner.vctrl:g} V. */",
        f"library ({name}) {{",
        f'  comment : "sds_clock_delay tables hold with VCTRL at {corner.vctrl:g} V";',
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {slews[-1]:g};",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.002;",
        "  default_input_pin_cap : 0.002;",
        "  default_output_pin_cap : 0;",
        "  default_cell_leakage_power : 0;",
        "  default_leakage_power_density : 0;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(slews)});",
        f"    index_2 ({_index(loads)});",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(slews)});",
        f"    index_2 ({_index(loads)});",
        "  }",
        "  lu_table_template (pulse_template) {",
        "    variable_1 : related_pin_transition;",
        f"    index_1 ({one});",
        "  }",
        "  lu_table_template (constraint_template) {",
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f"    index_1 ({one});",
        f"    index_2 ({one});",
        "  }",
    ]
    return lines


def cell_text(cell, area, result):
    """result holds: leakage {when: nW}, capacitance {pin: (rise, fall)},
    arcs {(related, pin): grid of ArcPoint}, internal {(related, pin): (rise, fall) grids},
    constraints {(kind, edge): ns}."""
    lines = [f"  cell ({cell.name}) {{", f"    area : {area:.4f};"]
    leakage = result["leakage"]
    lines.append(f"    cell_leakage_power : {sum(leakage.values()) / len(leakage):.5f};")
    for when, value in leakage.items():
        lines += ["    leakage_power () {"]
        if when:
            lines.append(f'      when : "{when}";')
        lines += [f"      value : {value:.5f};", "    }"]
    lines += [
        "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
        "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }",
    ]
    if cell.latch:
        lines += ["    latch (IQ, IQN) {", f'      enable : "{cell.latch.enable}";',
                  f'      data_in : "{cell.latch.data_in}";', "    }"]
    for pin in cell.inputs:
        rise, fall = result["capacitance"][pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      capacitance : {(rise + fall) / 2:.6f};",
                  f"      rise_capacitance : {rise:.6f};",
                  f"      fall_capacitance : {fall:.6f};"]
        if pin not in cell.bias:
            lines.append(f"      max_transition : {measure.SLEWS_NS[-1]:g};")
        if cell.latch and pin == cell.latch.clock:
            lines.append("      clock : true;")
            lines += pulse_text(cell, result["pulse"])
        if cell.latch and pin == cell.latch.data_in:
            lines += constraint_text(cell, result["constraints"])
        if cell.latch and pin == complement_of(cell, cell.latch.data_in):
            lines += constraint_text(cell, result["constraints"], mirrored=True)
        lines.append("    }")
    for pin in cell.outputs:
        lines += [f"    pin ({pin}) {{", "      direction : output;",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f'      function : "{cell.functions[pin]}";',
                  f"      max_capacitance : {measure.LOADS_PF[-1]:g};"]
        for arc in cell.arcs:
            if arc.pin == pin:
                lines += timing_text(arc, result["arcs"][(arc.related, arc.pin)])
                lines += power_text(arc, result["internal"][(arc.related, arc.pin)])
        lines.append("    }")
    lines.append("  }")
    return lines


def timing_text(arc, grid):
    lines = ["      timing () {", f'        related_pin : "{arc.related}";',
             f"        timing_sense : {arc.sense};", f"        timing_type : {arc.kind};"]
    for kind, attribute in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                            ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
        rows = [[getattr(point, attribute) for point in row] for row in grid]
        lines += _table(kind, "delay_template", rows, 8)
    lines.append("      }")
    return lines


def power_text(arc, grids):
    rise, fall = grids
    lines = ["      internal_power () {", f'        related_pin : "{arc.related}";']
    lines += _table("rise_power", "energy_template", rise, 8)
    lines += _table("fall_power", "energy_template", fall, 8)
    lines.append("      }")
    return lines


def constraint_text(cell, constraints, mirrored=False):
    """Setup and hold of the data pin, or of its partner, which moves the
    other way in the same run: its rising edge is the data pin's falling one."""
    closes = cell.latch.closes
    edge = "rising" if closes == "rise" else "falling"
    lines = []
    for kind in ("setup", "hold"):
        lines += ["      timing () {", f'        related_pin : "{cell.latch.clock}";',
                  f"        timing_type : {kind}_{edge};"]
        for data_edge, attribute in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
            taken = ("fall" if data_edge == "rise" else "rise") if mirrored else data_edge
            lines += _table(attribute, "constraint_template",
                            [[constraints[(kind, taken)]]], 8)
        lines.append("      }")
    return lines


def pulse_text(cell, width):
    """The open pulse: a low pulse starts with a fall, so it is the fall_constraint."""
    attribute = "fall_constraint" if cell.latch.open_level == 0 else "rise_constraint"
    pad = " " * 8
    return ["      timing () {", f'        related_pin : "{cell.latch.clock}";',
            "        timing_type : min_pulse_width;",
            f"{pad}{attribute} (pulse_template) {{",
            f'{pad}  values ("{width:.5f}");',
            f"{pad}}}",
            "      }"]


def library(name, corner, generator, cells):
    """cells: list of (cell, area, result)."""
    lines = header(name, corner, generator)
    for cell, area, result in cells:
        lines += cell_text(cell, area, result)
    lines += ["}", ""]
    return "\n".join(lines)
