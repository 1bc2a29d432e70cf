# ==============================================================================
# test_netlist.py
# Tests for schematic export and the netlist parser
# ==============================================================================

import re
from pathlib import Path

import pytest

from splitdelay.netlist import NetlistError, check, check_properties, devices, export, ports, scan
from splitdelay.spec import load

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlist"


# the tap's gate capacitor is the one device off the 0.45 um length
LENGTHS = {"MDC": 0.60}

PORTS = {
    "sds_tap":         ["VDD", "VSS"],
    "sds_data_delay":  ["A", "A_N", "Y", "Y_N", "VDD", "VSS"],
    "sds_clock_delay": ["A", "VCTRL", "Y", "VDD", "VSS"],
}

CONNECTIONS = {
    "sds_data_delay": {
        "MN_A":   ("Y_N", "A",     "VSS", "VSS"),
        "MP_A":   ("Y_N", "A",     "VDD", "VDD"),
        "MN_AN":  ("Y",   "A_N",   "VSS", "VSS"),
        "MP_AN":  ("Y",   "A_N",   "VDD", "VDD"),
        "MNK_Y":  ("Y",   "Y_N",   "VSS", "VSS"),
        "MPK_Y":  ("Y",   "Y_N",   "VDD", "VDD"),
        "MNK_YN": ("Y_N", "Y",     "VSS", "VSS"),
        "MPK_YN": ("Y_N", "Y",     "VDD", "VDD"),
    },
    "sds_tap": {
        "MDC":    ("VSS", "VDD",   "VSS", "VSS"),
    },
    "sds_clock_delay": {
        "MP1":    ("X",   "A",     "VDD", "VDD"),
        "MN1":    ("X",   "A",     "S1",  "VSS"),
        "MS1A":   ("S1",  "VCTRL", "VSS", "VSS"),
        "MS1B":   ("S1",  "VCTRL", "VSS", "VSS"),
        "MP2":    ("Y",   "X",     "VDD", "VDD"),
        "MN2":    ("Y",   "X",     "S2",  "VSS"),
        "MS2A":   ("S2",  "VCTRL", "VSS", "VSS"),
        "MS2B":   ("S2",  "VCTRL", "VSS", "VSS"),
        "MDN":    ("VSS", "X",     "VSS", "VSS"),
        "MDP":    ("VDD", "X",     "VDD", "VDD"),
    },
}


# ------------------------------------------------------------------------------
# Good netlists
# ------------------------------------------------------------------------------

def test_ports_follow_subckt_order_across_continuation():
    assert ports(CASES / "good.spice") == ["A", "VCTRL", "Y", "VDD", "VSS"]


def test_devices_are_named_without_element_letter():
    assert list(devices(CASES / "good.spice")) == ["MP1", "MN1", "MS1", "MDP"]


def test_device_terminals_and_sizes():
    found = devices(CASES / "good.spice")
    assert found["MP1"] == {
        "model": "sg13_hv_pmos", "d": "X", "g": "A", "s": "VDD", "b": "VDD",
        "w": 2.34, "l": 0.45, "ng": 1, "m": 1,
    }
    assert found["MN1"]["s"] == "S1"
    assert found["MN1"]["l"] == 0.45
    assert found["MS1"]["w"] == 3.4
    assert found["MS1"]["ng"] == 2


def test_missing_counts_default_to_one():
    found = devices(CASES / "good.spice")
    assert found["MDP"]["ng"] == 2
    assert found["MDP"]["m"] == 1


def test_ports_of_random_bytes_name_the_file(tmp_path):
    path = tmp_path / "noise.spice"
    path.write_bytes(bytes(range(128, 256)) * 4)
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(path))}: not a text netlist, byte 0 "):
        ports(path)


def test_unnamed_subckt_names_the_file(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt\n.ends\n")
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(path))}: subckt without a name"):
        ports(path)


def test_lone_continuation_names_the_file(tmp_path):
    path = tmp_path / "cont.spice"
    path.write_text("+ A Y VDD VSS\n")
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(path))}: continuation with nothing"):
        ports(path)


def test_ports_of_a_named_subckt(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(".subckt inner A Y\n.ends\n.SUBCKT SDS_CELL D Q VDD VSS\n.ends\n")
    assert ports(path) == ["A", "Y"]
    assert ports(path, "sds_cell") == ["D", "Q", "VDD", "VSS"]
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(path))}: \.subckt inner SDS_CELL, "
                                           "expected sds_other$"):
        ports(path, "sds_other")


def test_tap_has_ports_and_no_devices():
    assert ports(CASES / "tap.spice") == ["VDD", "VSS"]
    assert devices(CASES / "tap.spice") == {}


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_device_with_missing_terminal_raises():
    with pytest.raises(NetlistError, match="MMN_A"):
        devices(CASES / "garbled.spice")


@pytest.mark.parametrize("line", [
    "MMN1 X A S1 VSS sg13_hv_nmos w=wide l=0.45u",
    "MMN1 X A S1 VSS sg13_hv_nmos l=0.45u",
    "MMN1 X A S1 VSS sg13_hv_nmos w=1u l=0.45u ng=1.5",
    "R1 X VSS 1k",
])
def test_garbled_lines_raise(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt bad X A S1 VSS\n{line}\n.ends\n")
    with pytest.raises(NetlistError):
        devices(path)


def test_leading_continuation_raises(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("+ w=1u\n")
    with pytest.raises(NetlistError, match="continuation"):
        devices(path)


def test_missing_file_raises():
    with pytest.raises(NetlistError, match="no netlist"):
        devices(CASES / "absent.spice")
    with pytest.raises(NetlistError, match="no netlist"):
        ports(CASES / "absent.spice")


def test_file_without_subckt_raises(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("MMN1 X A VSS VSS sg13_hv_nmos w=1u l=0.45u\n")
    with pytest.raises(NetlistError, match="no .subckt"):
        ports(path)


def test_garbled_parameter_names_netlist_device_and_parameter(tmp_path):
    path = tmp_path / "tap.spice"
    path.write_text(".subckt tap VDD VSS\nMMDC VSS VDD VSS VSS sg13_hv_nmos w==0.6u l=0.6u ng=1 m=1\n.ends\n")
    with pytest.raises(NetlistError) as error:
        devices(path)
    assert str(error.value) == f"{path}: MDC: parameter w==0.6u is not a number"


def test_missing_symbol_placeholder_raises():
    schematic = CASES / "missing_symbol.sch"
    with pytest.raises(NetlistError, match="IS MISSING") as error:
        check(CASES / "missing_symbol.spice", "missing_symbol", "M", schematic)
    assert str(schematic) in str(error.value)


def test_cell_and_schematic_must_agree(tmp_path):
    with pytest.raises(NetlistError, match=r"\.subckt good_tap, not sds_tap"):
        export("sds_tap", tmp_path, schematic=CASES / "good_tap.sch")


# ------------------------------------------------------------------------------
# Device properties in the schematic
# ------------------------------------------------------------------------------

def edited_tap(folder, old, new):
    text = (CASES / "good_tap.sch").read_text()
    assert text.count(old) == 1
    path = folder / "good_tap.sch"
    path.write_text(text.replace(old, new))
    return path


# The MDC instance starts on line 14 and its w= sits on line 16
@pytest.mark.parametrize("old, new, problem", [
    ("w=1.9u",             "w==1.9u",        "line 16: MDC: property w is '=1.9u', not a number"),
    ("w=1.9u",             "w=1.9uX",        "line 16: MDC: property w is '1.9uX', not a number"),
    ("w=1.9u",             "w=1.9u wide",    "line 16: MDC: stray text 'wide' is no name=value property"),
    ("name=MDC",           "nmae=MDC",       "line 14: unnamed sg13_hv_nmos: unknown property nmae in 'nmae=MDC'"),
    ("w=1.9u",             "w=0",            "line 16: MDC: property w is '0', not positive"),
    ("ng=1",               "ng=0",           "line 17: MDC: property ng is '0', not a positive integer"),
    ("m=1",                "m=1.5",          "line 18: MDC: property m is '1.5', not a positive integer"),
    ("l=0.6u",             "l=0.6u l=0.45u", "line 15: MDC: property l is given twice"),
    ("w=1.9u\n",           "",               "line 14: MDC: no w property"),
    ("model=sg13_hv_nmos", "model=",         "line 19: MDC: property model is empty"),
])
def test_garbled_property_names_schematic_device_and_property(tmp_path, old, new, problem):
    schematic = edited_tap(tmp_path, old, new)
    out = tmp_path / "out"
    with pytest.raises(NetlistError) as error:
        export(schematic=schematic, out_dir=out)
    assert str(error.value) == f"{schematic}: {problem}"
    assert not (out / "good_tap.spice").exists()


@pytest.mark.parametrize("path", sorted((ROOT / "xschem").glob("*.sch")) + [CASES / "good_tap.sch"],
                         ids=lambda path: path.name)
def test_shipped_schematics_pass_the_property_check(path):
    check_properties(path)


# ------------------------------------------------------------------------------
# xschem messages
# ------------------------------------------------------------------------------

def findings(name):
    return scan((CASES / name).read_text())


def test_clean_log_has_no_findings():
    assert findings("good_tap.log") == []


def test_missing_symbol_is_quoted():
    found = findings("missing_symbol.log")
    assert [(item.kind, item.text, item.fragment) for item in found] == [(
        "missing symbol",
        "l_s_d(): Symbol not found: sg13g2_pr/nokit_nmos.sym",
        "sg13g2_pr/nokit_nmos.sym",
    )]


@pytest.mark.parametrize("name, quote", [
    ("garbled.log",        "SKIPPING |zero 0 0 {name=l1"),
    ("unclosed_brace.log", "SKIPPING | 20 -30 2 0 {name=l2"),
    ("stray_line.log",     "SKIP RECORD @#$%^ garbled %%% line"),
])
def test_unreadable_lines_are_quoted(name, quote):
    found = findings(name)
    assert any(item.kind == "unreadable line" and item.text.startswith(quote) for item in found)


def test_connectivity_messages_are_findings():
    texts = [item.text for item in findings("garbled.log") if item.kind == "netlist check"]
    assert texts == ["Warning: open net: VDD", "Error: undriven node: #net1"]


def test_tcl_error_keeps_its_reason():
    found = findings("tcl_error.log")
    assert [item.kind for item in found] == ["Tcl error"]
    assert found[0].text.endswith('failed : invalid command name "nokit_command"')


# A log that cannot be judged must give a finding, never an empty list
@pytest.mark.parametrize("name, kind", [
    ("empty.log",      "no output"),
    ("cut_short.log",  "no start-up banner"),
    ("debug_head.log", "unrecognised"),
])
def test_undecided_logs_are_findings(name, kind):
    assert kind in [item.kind for item in findings(name)]


# A slash that follows no word starts an absolute path
def test_captured_logs_hold_no_machine_path():
    for log in sorted(CASES.glob("*.log")):
        for number, line in enumerate(log.read_text().splitlines(), 1):
            assert not re.search(r"(?<![\w.])/", line), f"{log.name}:{number}: {line}"


def test_unterminated_skip_record_is_a_finding():
    text = (CASES / "stray_line.log").read_text().split("END SKIP RECORD")[0]
    found = scan(text)
    assert found[0].kind == "unreadable line"
    assert "@#$%^ garbled %%% line" in found[0].text


# ------------------------------------------------------------------------------
# Schematics through xschem
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(PORTS))
def test_exported_cell_matches_plan(tmp_path, cell):
    path = export(cell, tmp_path)
    assert ports(path) == PORTS[cell]

    found = devices(path)
    wired = {name: (d["d"], d["g"], d["s"], d["b"]) for name, d in found.items()}
    assert wired == CONNECTIONS.get(cell, {})
    template = load(ROOT / "spec" / "sampler.toml").template
    channel = {"sg13_hv_nmos": template["nmos_gate"], "sg13_hv_pmos": template["pmos_gate"]}
    for name, device in found.items():
        finger = device["w"] / device["ng"]
        low, high = channel[device["model"]]
        assert device["l"] == LENGTHS.get(name, 0.45)
        assert finger >= 0.3
        assert round(finger * 100, 6) == round(finger * 100)
        assert finger <= high - low + 1e-9


def test_schematic_outside_xschem_exports(tmp_path):
    path = export(schematic=CASES / "good_tap.sch", out_dir=tmp_path)
    assert path == tmp_path / "good_tap.spice"
    assert ports(path) == ["VDD", "VSS"]
    assert CONNECTIONS["sds_tap"] == {
        name: (d["d"], d["g"], d["s"], d["b"]) for name, d in devices(path).items()
    }


def test_missing_symbol_names_schematic_and_symbol(tmp_path):
    schematic = CASES / "missing_symbol.sch"
    with pytest.raises(NetlistError) as error:
        export(schematic=schematic, out_dir=tmp_path)
    message = str(error.value)
    assert str(schematic) in message
    assert "l_s_d(): Symbol not found: sg13g2_pr/nokit_nmos.sym (near line 14)" in message


# xschem quotes the line after an open brace, so that case points at line 23
@pytest.mark.parametrize("name, quote, line", [
    ("garbled",        "SKIPPING |zero 0 0 {name=l1",        22),
    ("unclosed_brace", "SKIPPING | 20 -30 2 0 {name=l2",     23),
    ("stray_line",     "SKIP RECORD @#$%^ garbled %%% line", 22),
])
def test_garbled_schematic_names_schematic(tmp_path, name, quote, line):
    schematic = CASES / f"{name}.sch"
    with pytest.raises(NetlistError) as error:
        export(schematic=schematic, out_dir=tmp_path)
    message = str(error.value)
    assert str(schematic) in message
    assert quote in message
    assert f"(near line {line})" in message


def test_stage_array_exports_with_its_slices(tmp_path):
    # The slices' symbols are found beside the array's schematic
    path = export("sds_stage4", tmp_path)
    assert ports(path) == ["D", "D_N", "CLK", "VCTRL", "Q0", "Q1", "Q2", "Q3",
                           "QD0", "QD1", "QD2", "QD3", "VDD", "VSS"]
    text = path.read_text()
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert sum(words[-1] == "sds_sample_latch" for words in instances) == 4
    assert ["xs2", "D2", "D2_N", "CK2", "Q2", "VDD", "VSS", "sds_sample_latch"] in instances
    for cell in PORTS:
        assert ports(path, cell) == PORTS[cell]
