# ==============================================================================
# test_block.py
# Tests for the routed block's netlist and placement
# ==============================================================================

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

from splitdelay import block
from splitdelay.spec import load

ROOT     = Path(__file__).resolve().parents[1]
SPEC     = ROOT / "spec" / "sampler.toml"
PNR      = ROOT / "blocks" / "sampler8_pnr" / "pnr.tcl"
TEMPLATE = load(SPEC).template
WIDTHS   = {"sds_tap": TEMPLATE["tap_sites"]}



def loads():
    """Each net's (instance, pin) pairs."""
    nets = defaultdict(list)
    for _, _, name, _, pins in block.instances():
        for pin, net in pins.items():
            if net:
                nets[net].append((name, pin))
    return nets


def spec_with(folder, **values):
    """The real spec with some template counts changed, written into folder."""
    text = SPEC.read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^{key}\s*=.*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1, key
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sampler.toml"
    path.write_text(text)
    return path


def run_cli(*arguments, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "splitdelay.block", *arguments],
                          cwd=cwd, env=environment, capture_output=True, text=True)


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


def test_bus_widths_match_the_bits_in_use():
    text = block.verilog(TEMPLATE)
    declared = {}
    for high, names in re.findall(r"^    (?:input|output|wire) \[(\d+):0\] ([\w, ]+);", text, re.M):
        declared.update((name, int(high)) for name in names.split(", "))
    used = defaultdict(int)
    for name, bit in re.findall(r"\((\w+)\[(\d+)\]\)", text):
        used[name] = max(used[name], int(bit))
    assert declared == dict(used)
    assert declared["Q"] == block.STAGES - 1


def test_verilog_closes_its_one_module():
    lines = block.verilog(TEMPLATE).splitlines()
    assert [line for line in lines if line.startswith("module ")] == [
        "module sampler8_pnr (D, D_N, CLK, VCTRL, Q);"]
    assert [line for line in lines if "endmodule" in line] == ["endmodule"]
    assert lines[-1] == "endmodule"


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


def test_input_pins_sit_on_their_tracks_in_the_flipped_rows():
    found = {}
    for line in block.placement(TEMPLATE).splitlines():
        match = re.match(r"place_pin -pin_name \{?([\w\[\]]+)\}? -layer (\S+) "
                         r"-location \{(\S+) (\S+)\}", line)
        if match:
            found[match[1]] = (match[2], float(match[3]), float(match[4]))

    # The data row starts at 33.60 um and the clock row at 16.80 um. Both are
    # flipped, so a track y um above a slice's bottom lies 8.40 - y um above the row.
    assert found["D"]     == ("Metal3", 0.0, pytest.approx(33.60 + 8.40 - 2.94))
    assert found["D_N"]   == ("Metal3", 0.0, pytest.approx(33.60 + 8.40 - 3.78))
    assert found["CLK"]   == ("Metal3", 0.0, pytest.approx(16.80 + 8.40 - 3.36))
    assert found["VCTRL"] == ("Metal5", 0.0, pytest.approx(16.80 + 8.40 - 4.20))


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


def test_a_tap_of_one_site_passes_and_of_none_is_refused():
    block.check_template(dict(TEMPLATE, tap_sites=1))
    with pytest.raises(block.BlockError, match=r"^template\.tap_sites = 0 is not a whole number"):
        block.check_template(dict(TEMPLATE, tap_sites=0))


@pytest.mark.parametrize("key, value", [
    ("tap_sites",   -4),
    ("tap_sites",   4.0),
    ("tap_sites",   True),
    ("stage_sites", 0),
    ("stage_sites", -28),
])
def test_counts_that_are_not_whole_sites_are_refused(key, value):
    with pytest.raises(block.BlockError, match=rf"^template\.{key} = {value!r} is not a whole"):
        block.placement(dict(TEMPLATE, **{key: value}))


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


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sites", [0, -4])
def test_cli_refuses_a_tap_below_one_site(tmp_path, sites):
    spec = spec_with(tmp_path, tap_sites=sites)
    result = run_cli("--spec", str(spec), "--verilog", str(tmp_path / "out" / "block.v"),
                     "--place", str(tmp_path / "out" / "place.tcl"))
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr == f"block: {spec}: template.tap_sites: {sites} is not positive\n"
    assert not (tmp_path / "out").exists()


def test_cli_names_the_spec_of_a_template_it_refuses(tmp_path):
    spec = spec_with(tmp_path, tap_sites=5)
    result = run_cli("--spec", str(spec), "--verilog", str(tmp_path / "block.v"))
    assert result.returncode == 1
    assert result.stderr == (f"block: {spec}: template.stage_sites = 28 is no multiple of "
                             f"template.tap_sites = 5, so taps can't fill a stage column\n")


@pytest.mark.parametrize("arguments", [(), ("--spec", str(SPEC))])
def test_cli_without_an_output_prints_its_usage(tmp_path, arguments):
    result = run_cli(*arguments, cwd=tmp_path)
    assert (result.returncode, result.stdout) == (2, "")
    assert result.stderr.startswith("usage: python3 -m splitdelay.block ")
    assert result.stderr.endswith("error: give --verilog, --place or both\n")
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------------------
# Routing run
# ------------------------------------------------------------------------------

def block_recipe():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    match = re.search(r"^block:.*\n((?:\t.*\n)+)", text, re.M)
    assert match, "the Makefile has no block target"
    return match[1]


def test_make_block_routes_the_netlist_that_it_writes():
    recipe = block_recipe()
    written = re.search(r"-m splitdelay\.block --verilog (\S+)", recipe)
    routed = re.search(r"SDS_BLOCK_NETLIST=(\S+)\s+openroad ", recipe)
    assert written and routed, recipe
    assert routed[1] == written[1]


def scratch(tmp_path, stale_tap_sites=4):
    """A root for pnr.tcl: the committed views, a fresh netlist and placement of
    the real spec, and a stale netlist where the committed one lies."""
    (tmp_path / "lef").symlink_to(ROOT / "lef")
    fresh = tmp_path / "fresh" / "sampler8_pnr.v"
    assert block.main(["--spec", str(SPEC), "--verilog", str(fresh),
                       "--place", str(tmp_path / "build" / "block" / "place.tcl")]) == 0
    stale = tmp_path / "blocks" / "sampler8_pnr" / "sampler8_pnr.v"
    spec = spec_with(tmp_path / "stale", tap_sites=stale_tap_sites)
    assert block.main(["--spec", str(spec), "--verilog", str(stale)]) == 0
    return fresh


def run_pnr(cwd, netlist):
    """Exit code and log of pnr.tcl. OpenROAD sends the script's stderr to its
    log on stdout, so the two are read as one."""
    environment = {key: value for key, value in os.environ.items() if key != "SDS_BLOCK_NETLIST"}
    if netlist is not None:
        environment["SDS_BLOCK_NETLIST"] = str(netlist)
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "4", str(PNR)], cwd=cwd,
                            env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, timeout=900)
    return result.returncode, result.stdout


def test_pnr_without_a_netlist_says_so(tmp_path, capsys):
    scratch(tmp_path)
    capsys.readouterr()
    code, log = run_pnr(tmp_path, None)
    assert code == 1
    assert log.endswith("\npnr: SDS_BLOCK_NETLIST is not set, give it the netlist that "
                        "splitdelay.block writes\n")


def test_pnr_names_a_missing_netlist(tmp_path, capsys):
    scratch(tmp_path)
    capsys.readouterr()
    code, log = run_pnr(tmp_path, tmp_path / "absent.v")
    assert code == 1
    assert log.endswith(f"\npnr: {tmp_path / 'absent.v'} is missing\n")


def test_pnr_routes_the_fresh_netlist_past_a_stale_one(tmp_path, capsys):
    # The stale netlist has four fill taps in each latch row and the placement
    # seven, so routing the stale one stops at ORD-0063 on tap_deskew_fill_4.
    fresh = scratch(tmp_path, stale_tap_sites=7)
    capsys.readouterr()
    code, log = run_pnr(tmp_path, fresh)
    assert code == 0, log[-2000:]
    assert "ORD-0063" not in log
    routed = (tmp_path / "build" / "block" / "sampler8_pnr.def").read_text()
    assert "- tap_deskew_fill_6 sds_tap + FIXED" in routed
