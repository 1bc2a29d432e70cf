# ==============================================================================
# test_lef.py
# Tests for the LEF abstract writer
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from splitdelay import lef
from splitdelay.layout import tech
from splitdelay.spec import load

ROOT     = Path(__file__).resolve().parents[1]
TEMPLATE = load(ROOT / "spec" / "sampler.toml").template
CELL     = "sds_test"
OTHER    = "sds_other"

NETLIST = f"""\
** test cell
.subckt {CELL} Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
.ends
"""

# Pin shapes (net, metal, box in um); Y is an L made of two boxes
PINS = [
    ("VSS", "Metal1", (0.00, -0.30, 1.92, 0.30)),
    ("VDD", "Metal1", (0.00,  8.10, 1.92, 8.70)),
    ("A",   "Metal2", (0.40,  3.00, 0.80, 3.40)),
    ("Y",   "Metal3", (1.20,  2.00, 1.40, 5.00)),
    ("Y",   "Metal3", (1.20,  4.80, 1.70, 5.00)),
]

LABELS = {
    "VSS": ("Metal1", 0.96, 0.00),
    "VDD": ("Metal1", 0.96, 8.40),
    "A":   ("Metal2", 0.60, 3.20),
    "Y":   ("Metal3", 1.30, 3.50),
}

# Drawn metal beyond the pin shapes
WIRES = [
    ("Metal1", (0.30, 0.30, 0.50, 3.00)),
    ("Metal1", (0.30, 7.00, 1.60, 8.10)),
    ("Metal2", (0.35, 2.95, 0.85, 3.45)),
    ("Metal2", (1.10, 1.90, 1.50, 2.30)),
    ("Metal3", (1.10, 1.90, 1.50, 2.30)),
]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def box(values):
    return db.Box(*(lef.units(value) for value in values))


def draw(folder, boundary=(0.0, 0.0, 1.92, 8.40), skip=(), labels=None, name=CELL):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)

    def shapes(spec):
        return cell.shapes(layout.layer(*spec))

    if boundary:
        shapes(tech.PR_BOUNDARY).insert(box(boundary))
    for net, metal, corners in PINS:
        if net in skip:
            continue
        drawn, pin, _ = tech.METALS[metal]
        shapes(drawn).insert(box(corners))
        shapes(pin).insert(box(corners))
    for metal, corners in WIRES:
        shapes(tech.METALS[metal][0]).insert(box(corners))
    for net, (metal, x, y) in {**LABELS, **(labels or {})}.items():
        if net in skip:
            continue
        text = db.Text(net, db.Trans(lef.units(x), lef.units(y)))
        shapes(tech.METALS[metal][2]).insert(text)

    gds = Path(folder) / f"{name}.gds"
    layout.write(str(gds))
    return gds


def netlist(folder, text=NETLIST, name=CELL):
    path = Path(folder) / f"{name}.spice"
    path.write_text(text.replace(f".subckt {CELL} ", f".subckt {name} "))
    return path


def abstract(folder, **options):
    return lef.macro_text(CELL, draw(folder, **options), netlist(folder), TEMPLATE)


# ------------------------------------------------------------------------------
# LEF reading
# ------------------------------------------------------------------------------

def pins_of(text):
    return re.findall(r"^  PIN (\S+)$", text, re.MULTILINE)


def rectangles(text):
    """{metal: Region} of every RECT, under PINs and OBS alike."""
    found, layer = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            corners = [lef.units(float(word)) for word in words[1:5]]
            found.setdefault(layer, db.Region()).insert(db.Box(*corners))
    return found


def section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


def statements(text):
    """(keyword, name, text) of each SITE and MACRO, and the lines outside them."""
    found, outside, current = [], [], None
    for line in text.splitlines():
        words = line.split()
        if current is None and not line[:1].isspace() and words[:1] in (["SITE"], ["MACRO"]):
            current = [words[0], words[1], [line]]
        elif current is None:
            outside.append(line)
        else:
            current[2].append(line)
            if line == f"END {current[1]}":
                found.append((current[0], current[1], "\n".join(current[2])))
                current = None
    assert current is None, f"{current[0]} {current[1]} has no END"
    return found, outside


def check_library(library, singles):
    """The library holds the site and then each cell, as in its own file."""
    text = library.read_text()
    found, outside = statements(text)
    site, _ = statements((singles / "sds_site.lef").read_text())
    assert found[0] == site[0]

    cells = [name for keyword, name, _ in found[1:]]
    assert [keyword for keyword, _, _ in found[1:]] == ["MACRO"] * len(cells)
    assert cells == sorted(cells)
    for keyword, name, block in found[1:]:
        single, _ = statements((singles / f"{name}.lef").read_text())
        assert single == [(keyword, name, block)]

    header = (singles / "sds_site.lef").read_text().splitlines()[1:4]
    assert outside[0].startswith("# Written by splitdelay.lef from ")
    assert outside[1:4] == header
    assert [line for line in outside[4:] if line] == ["END LIBRARY"]
    assert text.endswith("\nEND LIBRARY\n")
    return cells


def read_in_openroad(folder, library):
    """OpenROAD's log of reading the kit's technology LEF and then the library."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("openroad"), "openroad is not on PATH"
    technology = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    script = Path(folder) / "read.tcl"
    script.write_text(f"read_lef {technology}\nread_lef {library}\n")
    result = subprocess.run(["openroad", "-exit", "-no_init", str(script)],
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    return log


def check_openroad_log(log, library, count):
    complaints = [line for line in log.splitlines() if line.startswith(("[ERROR", "[WARNING"))]
    assert complaints == []
    assert f"LEF file: {library}, created {count} library cells" in log


# ------------------------------------------------------------------------------
# Abstract of a good cell
# ------------------------------------------------------------------------------

def test_header_size_and_site(tmp_path):
    text = abstract(tmp_path)
    assert text.startswith(f"# Written by splitdelay.lef from {tmp_path / CELL}.gds; do not edit\n")
    assert "VERSION 5.8 ;" in text
    assert "  SIZE 1.920 BY 8.400 ;" in text
    assert "  SITE sds_site ;" in text
    assert f"  FOREIGN {CELL} 0 0 ;" in text
    assert "  SYMMETRY X Y ;" in text
    assert text.rstrip().endswith("END LIBRARY")


def test_pins_follow_subckt(tmp_path):
    text = abstract(tmp_path)
    assert pins_of(text) == ["Y", "A", "VDD", "VSS"]
    assert "DIRECTION OUTPUT ;" in section(text, "PIN Y", "END Y")
    assert "DIRECTION INPUT ;" in section(text, "PIN A", "END A")
    vdd = section(text, "PIN VDD", "END VDD")
    assert "USE POWER ;" in vdd and "SHAPE ABUTMENT ;" in vdd
    assert "USE GROUND ;" in section(text, "PIN VSS", "END VSS")
    assert "RECT 0.400 3.000 0.800 3.400 ;" in section(text, "PIN A", "END A")


def test_ports_are_pin_shapes(tmp_path):
    text = abstract(tmp_path)
    for net in ("Y", "A", "VDD", "VSS"):
        found = rectangles(section(text, f"PIN {net}", f"END {net}"))
        for metal in tech.METALS:
            wanted = db.Region([box(corners) for name, layer, corners in PINS
                                if name == net and layer == metal])
            assert (found.get(metal, db.Region()) ^ wanted).is_empty(), (net, metal)


def test_ports_and_obs_cover_metal(tmp_path):
    text = abstract(tmp_path)
    cover = rectangles(text)
    obstructed = rectangles(section(text, "  OBS", "  END\n"))
    for metal in tech.METALS:
        drawn = [corners for _, layer, corners in PINS if layer == metal]
        drawn += [corners for layer, corners in WIRES if layer == metal]
        metal_region = db.Region([box(corners) for corners in drawn])
        assert (cover.get(metal, db.Region()) ^ metal_region).is_empty(), metal
        pins = db.Region([box(corners) for _, layer, corners in PINS if layer == metal])
        assert (obstructed.get(metal, db.Region()) & pins).is_empty(), metal


def test_command_line(tmp_path):
    draw(tmp_path)
    netlist(tmp_path)
    out = tmp_path / "lef"
    status = lef.main([CELL, "--gds", str(tmp_path), "--netlists", str(tmp_path),
                       "--out", str(out), "--spec", str(ROOT / "spec" / "sampler.toml")])
    assert status == 0
    assert pins_of((out / f"{CELL}.lef").read_text()) == ["Y", "A", "VDD", "VSS"]
    assert "SIZE 0.480 BY 8.400 ;" in (out / "sds_site.lef").read_text()


# ------------------------------------------------------------------------------
# One library
# ------------------------------------------------------------------------------

def write_library(folder, cells):
    Path(folder).mkdir(exist_ok=True)
    for name in (CELL, OTHER):
        draw(folder, name=name)
        netlist(folder, name=name)
    out = Path(folder) / "lef"
    status = lef.main([*cells, "--gds", str(folder), "--netlists", str(folder),
                       "--out", str(out), "--spec", str(ROOT / "spec" / "sampler.toml")])
    assert status == 0
    return out


@pytest.mark.parametrize("cells", [[CELL, OTHER], [OTHER, CELL]])
def test_library_holds_the_site_then_each_cell(tmp_path, cells):
    out = write_library(tmp_path, cells)
    assert check_library(out / "splitdelay.lef", out) == [OTHER, CELL]


def test_library_is_the_same_in_either_order(tmp_path):
    first = write_library(tmp_path / "first", [CELL, OTHER])
    second = write_library(tmp_path / "second", [OTHER, CELL, OTHER])
    first, second = ((out / "splitdelay.lef").read_text().split("\n", 1) for out in (first, second))
    spec = ROOT / "spec" / "sampler.toml"
    assert first[0] == f"# Written by splitdelay.lef from {spec} and {tmp_path / 'first'}; do not edit"
    assert first[1] == second[1]


def test_committed_library_matches_the_cell_files():
    assert check_library(ROOT / "lef" / "splitdelay.lef", ROOT / "lef") == sorted(lef.CELLS)


def test_openroad_reads_the_committed_library(tmp_path):
    library = ROOT / "lef" / "splitdelay.lef"
    check_openroad_log(read_in_openroad(tmp_path, library), library, len(lef.CELLS))


def test_openroad_reads_a_written_library(tmp_path):
    library = write_library(tmp_path, [CELL, OTHER]) / "splitdelay.lef"
    check_openroad_log(read_in_openroad(tmp_path, library), library, 2)


# A library short of a cell must not outlive the run that refused the cell
@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_failed_cell_leaves_no_library(tmp_path, fault):
    draw(tmp_path)
    netlist(tmp_path)
    netlist(tmp_path, name=OTHER)
    if fault == "garbled":
        (tmp_path / f"{OTHER}.gds").write_text("not a layout\n")
    out = tmp_path / "lef"
    out.mkdir()
    (out / "splitdelay.lef").write_text("older\n")
    status = lef.main([CELL, OTHER, "--gds", str(tmp_path), "--netlists", str(tmp_path),
                       "--out", str(out), "--spec", str(ROOT / "spec" / "sampler.toml")])
    assert status == 1
    assert not (out / "splitdelay.lef").exists()
    assert (out / f"{CELL}.lef").exists()


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_boundary_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no PR boundary"):
        abstract(tmp_path, boundary=None)


def test_partial_site_fails(tmp_path):
    with pytest.raises(lef.LefError, match="whole number"):
        abstract(tmp_path, boundary=(0.0, 0.0, 2.00, 8.40))


def test_wrong_height_fails(tmp_path):
    with pytest.raises(lef.LefError, match="height"):
        abstract(tmp_path, boundary=(0.0, 0.0, 1.92, 8.82))


def test_port_without_pin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no labelled pin shape for A"):
        abstract(tmp_path, skip={"A"})


def test_label_off_pin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="sits on no pin shape"):
        abstract(tmp_path, labels={"A": ("Metal2", 1.30, 2.10)})


def test_label_of_no_port_fails(tmp_path):
    with pytest.raises(lef.LefError, match="names no port"):
        abstract(tmp_path, labels={"B": ("Metal2", 0.60, 3.20)})


def test_garbled_pininfo_fails(tmp_path):
    draw(tmp_path)
    path = netlist(tmp_path, NETLIST.replace("A:I", "A:Q"))
    with pytest.raises(lef.LefError, match="PININFO"):
        lef.macro_text(CELL, tmp_path / f"{CELL}.gds", path, TEMPLATE)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / f"{CELL}.gds"
    gds.write_text("not a layout\n")
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.macro_text(CELL, gds, netlist(tmp_path), TEMPLATE)


def test_missing_layout_exits_nonzero(tmp_path):
    netlist(tmp_path)
    out = tmp_path / "lef"
    status = lef.main([CELL, "--gds", str(tmp_path), "--netlists", str(tmp_path),
                       "--out", str(out), "--spec", str(ROOT / "spec" / "sampler.toml")])
    assert status == 1
    assert not (out / f"{CELL}.lef").exists()


def test_netlist_of_another_cell_fails(tmp_path):
    draw(tmp_path)
    path = netlist(tmp_path, NETLIST.replace(f".subckt {CELL}", ".subckt sds_other"))
    with pytest.raises(lef.LefError, match="first .subckt"):
        lef.macro_text(CELL, tmp_path / f"{CELL}.gds", path, TEMPLATE)
