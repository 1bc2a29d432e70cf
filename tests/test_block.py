# ==============================================================================
# test_block.py
# Tests for the routed block's netlist and placement
# ==============================================================================

import re
from collections import defaultdict
from pathlib import Path

import pytest

from splitdelay import block
from splitdelay.spec import load

ROOT     = Path(__file__).resolve().parents[1]
TEMPLATE = load(ROOT / "spec" / "sampler.toml").template
WIDTHS   = {"sds_tap": TEMPLATE["tap_sites"]}


def loads():
    """Each net's (instance, pin) pairs."""
    nets = defaultdict(list)
    for _, _, name, _, pins in block.instances():
        for pin, net in pins.items():
            if net:
                nets[net].append((name, pin))
    return nets


def places():
    """(name, x, y, orientation) of every place_inst line."""
    found = []
    for line in block.placement(TEMPLATE).splitlines():
        match = re.match(r"place_inst -name (\S+) -location \{(\S+) (\S+)\} -orientation (\S+)", line)
        if match:
            found.append((match[1], float(match[2]), float(match[3]), match[4]))
    return found


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_each_tap_carries_the_planned_loads():
    nets = loads()
    for i in range(block.STAGES):
        assert sorted(nets[f"tap_d[{i}]"]) == sorted(
            [(f"data_{i}", "Y"), (f"data_{i + 1}", "A"), (f"sample_{i}", "D")])
        assert sorted(nets[f"tap_d_n[{i}]"]) == sorted(
            [(f"data_{i}", "Y_N"), (f"data_{i + 1}", "A_N"), (f"sample_{i}", "D_N")])
        assert sorted(nets[f"tap_ck[{i}]"]) == sorted(
            [(f"clock_{i}", "Y"), (f"clock_{i + 1}", "A"), (f"sample_{i}", "CK"),
             (f"deskew_{i}", "CK")])


def test_early_stages_give_the_deskew_latch_and_late_ones_the_sampling_latch():
    nets = loads()
    for i in range(4):
        assert (f"deskew_{i}", "Q") in nets[f"Q[{i}]"]
        assert (f"sample_{i}", "Q") not in nets[f"Q[{i}]"]
    for i in range(4, 8):
        assert sorted(nets[f"Q[{i}]"]) == [(f"deskew_{i}", "D"), (f"sample_{i}", "Q")]


def test_dummy_elements_drive_nothing():
    pins = {name: pins for _, _, name, _, pins in block.instances()}
    assert pins["data_8"]["Y"] == pins["data_8"]["Y_N"] == pins["clock_8"]["Y"] == ""
    assert pins["clock_8"]["VCTRL"] == "VCTRL"


def test_verilog_names_every_instance_once():
    text = block.verilog(TEMPLATE)
    names = re.findall(r"^\s+sds_\w+ (\w+) \(", text, re.M)
    assert len(names) == len(set(names))
    expected = [name for _, _, name, _, _ in block.instances()]
    expected += [name for row, _, _ in block.ROWS for name in block.tap_names(row, TEMPLATE)]
    assert sorted(names) == sorted(expected)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_rows_are_filled_from_end_to_end_without_overlap():
    g = block.geometry(TEMPLATE)
    site = TEMPLATE["site_width"]
    cells = {name: cell for _, _, name, cell, _ in block.instances()}
    rows = defaultdict(list)
    for name, x, y, orientation in places():
        width = WIDTHS.get(cells.get(name, "sds_tap"), TEMPLATE["stage_sites"]) * site
        rows[(y, orientation)].append((x, x + width))
    assert len(rows) == len(block.ROWS)
    for spans in rows.values():
        spans.sort()
        assert spans[0][0] == pytest.approx(g["core"][0])
        assert spans[-1][1] == pytest.approx(g["core"][2])
        for (_, end), (start, _) in zip(spans, spans[1:]):
            assert start == pytest.approx(end)


def test_places_lie_on_the_site_and_track_grids():
    site, pitch = TEMPLATE["site_width"], TEMPLATE["track_pitch"]
    for name, x, y, _ in places():
        assert x / site == pytest.approx(round(x / site)), name
        assert y / TEMPLATE["height"] == pytest.approx(round(y / TEMPLATE["height"])), name
        assert y / pitch == pytest.approx(round(y / pitch)), name


def test_alternate_rows_are_flipped():
    orientation = {y: o for _, _, y, o in places()}
    ordered = [orientation[y] for y in sorted(orientation)]
    assert ordered == ["R0", "MX", "R0", "MX"]


def test_a_stage_column_shares_one_x():
    columns = defaultdict(set)
    x_of = {name: x for name, x, _, _ in places()}
    for _, column, name, _, _ in block.instances():
        columns[column].add(x_of[name])
    assert all(len(xs) == 1 for xs in columns.values())
    xs = [columns[i].pop() for i in range(block.STAGES + 1)]
    pitch = TEMPLATE["stage_sites"] * TEMPLATE["site_width"]
    assert [b - a for a, b in zip(xs, xs[1:])] == pytest.approx([pitch] * block.STAGES)


def test_core_width_is_two_taps_and_nine_stages():
    g = block.geometry(TEMPLATE)
    # 2 x 1.92 um + 9 x 13.44 um
    assert g["core"][2] - g["core"][0] == pytest.approx(124.80)
    assert g["core"][3] - g["core"][1] == pytest.approx(33.60)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_taps_that_cannot_fill_a_stage_column_are_refused():
    with pytest.raises(block.BlockError, match="no multiple"):
        block.check_template(dict(TEMPLATE, tap_sites=5))


def test_a_template_without_a_key_is_refused():
    partial = {key: value for key, value in TEMPLATE.items() if key != "tap_sites"}
    with pytest.raises(block.BlockError, match="tap_sites"):
        block.check_template(partial)


def test_main_fails_on_a_missing_spec(tmp_path, capsys):
    status = block.main(["--spec", str(tmp_path / "absent.toml"),
                         "--verilog", str(tmp_path / "out.v")])
    assert status != 0
    assert "block:" in capsys.readouterr().err
    assert not (tmp_path / "out.v").exists()


def test_main_writes_both_files(tmp_path):
    verilog, place = tmp_path / "v" / "block.v", tmp_path / "place.tcl"
    assert block.main(["--spec", str(ROOT / "spec" / "sampler.toml"),
                       "--verilog", str(verilog), "--place", str(place)]) == 0
    assert "module sampler8_pnr" in verilog.read_text()
    assert "proc sds_pins" in place.read_text()
