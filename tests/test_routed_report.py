# ==============================================================================
# test_routed_report.py
# Tests for the routed block report
# ==============================================================================

import hashlib
import shutil
from pathlib import Path

import pytest

from splitdelay import routed_report
from splitdelay.routed_report import Net, RoutedError, extremes, read_def, read_path, stages

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "block"
GOOD_DEF  = CASES / "good.def"
GOOD_WIRE = CASES / "good_wire.rpt"
SPEC      = ROOT / "spec" / "sampler.toml"

# Lines of the good case that the variants below edit
SAMPLE_3  = "- sample_3 sds_sample_latch + FIXED ( 47040 25200 ) N ;"
CLOCK_4   = "- clock_4 sds_clock_delay + FIXED ( 60480 16800 ) FS ;"
DATA_8    = "- data_8 sds_data_delay + FIXED ( 114240 33600 ) FS ;"
FILL_6    = "    - tap_sample_fill_6 sds_tap + FIXED ( 125760 25200 ) N ;\n"
LEFT_TAP  = "- tap_deskew_left sds_tap + FIXED ( 4800 8400 ) N ;"
CLK_PATH  = "+ ROUTED Metal3 ( 480 21840 0 ) ( 7680 * 0 ) ;"
Q0_PATH   = "NEW Metal3 ( 13440 11340 ) ( 14160 * 0 )"
Q0_VIA    = "NEW Metal3 ( 13440 11340 ) Via3_XY ;"
Q4_PATCH  = "NEW Metal3 ( 67200 12180 ) RECT ( -570 -100 0 100 ) ;"
METAL5    = "      NEW Metal5 ( 400 21000 0 ) ( 8160 * )\n"
CLK_NET   = ("    - CLK ( PIN CLK ) ( clock_0 A ) + USE SIGNAL\n"
             "      + ROUTED Metal3 ( 480 21840 0 ) ( 7680 * 0 ) ;\n")
CLK_WIRE  = "drt: CLK 7 2\n"
TAP_D_0   = "drt: tap_d[0] 4.02 3"


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def variant(tmp_path, source, *edits):
    text = source.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def run(capsys, tmp_path, def_path=GOOD_DEF, wire_path=GOOD_WIRE, spec_path=SPEC):
    report = tmp_path / "out" / "routed_block.md"
    code = routed_report.main(["--def", str(def_path), "--wire", str(wire_path),
                               "--spec", str(spec_path), "--report", str(report)])
    return code, capsys.readouterr().err, report


def fails(capsys, tmp_path, message, **paths):
    code, error, report = run(capsys, tmp_path, **paths)
    assert code == 1
    assert error.startswith("routed_report: ") and error.count("\n") == 1, error
    assert message in error, error
    assert not report.exists()


def good_report(capsys, tmp_path, **paths):
    code, error, report = run(capsys, tmp_path, **paths)
    assert (code, error) == (0, "")
    return report.read_text()


# ------------------------------------------------------------------------------
# Good case
# ------------------------------------------------------------------------------

def test_good_case_writes_every_section(capsys, tmp_path):
    text = good_report(capsys, tmp_path)
    first = text.splitlines()[0]
    assert first.startswith("<!-- Written by splitdelay.routed_report, from `python3 -m "
                            "splitdelay.routed_report --def ")
    for title in ("## 1 Block", "## 2 Stage columns", "## 3 Wiring", "## 4 Tap nets", "## 5 Run"):
        assert title in text
    assert "```\npython3 -m splitdelay.block --verilog" in text
    assert "openroad -exit -no_init -threads 4 blocks/sampler8_pnr/pnr.tcl" in text


def test_good_case_says_which_netlist_was_routed(capsys, tmp_path):
    text = good_report(capsys, tmp_path)
    netlist = "build/block/netlist/sampler8_pnr.v"
    assert f"python3 -m splitdelay.block --verilog {netlist} --place" in text
    assert f"\nSDS_BLOCK_NETLIST={netlist} openroad -exit" in text
    assert f"OpenROAD routes the netlist {netlist} that the first command writes" in text
    assert "OpenROAD reads the committed netlist" not in text


def test_success_prints_the_report_path(capsys, tmp_path):
    report = tmp_path / "out" / "routed_block.md"
    assert routed_report.main(["--def", str(GOOD_DEF), "--wire", str(GOOD_WIRE),
                               "--spec", str(SPEC), "--report", str(report)]) == 0
    assert capsys.readouterr().out == f"{report}\n"


def test_defaults_read_the_build_and_write_the_report(capsys, tmp_path, monkeypatch):
    (tmp_path / "build" / "block").mkdir(parents=True)
    (tmp_path / "spec").mkdir()
    shutil.copy(GOOD_DEF, tmp_path / "build" / "block" / "sampler8_pnr.def")
    shutil.copy(GOOD_WIRE, tmp_path / "build" / "block" / "wire_length.rpt")
    shutil.copy(SPEC, tmp_path / "spec" / "sampler.toml")
    monkeypatch.chdir(tmp_path)
    assert routed_report.main([]) == 0
    assert capsys.readouterr() == ("reports/routed_block.md\n", "")
    first = (tmp_path / "reports" / "routed_block.md").read_text().splitlines()[0]
    assert ("`python3 -m splitdelay.routed_report --def build/block/sampler8_pnr.def --wire "
            "build/block/wire_length.rpt --spec spec/sampler.toml --report "
            "reports/routed_block.md`") in first


def test_good_case_block_figures(capsys, tmp_path):
    text = good_report(capsys, tmp_path)
    assert "The die is 134.400 um by 50.400 um (6773.76 um²)" in text
    assert "The core is 124.800 um by 33.600 um (4193.28 um²)" in text
    assert "| clock  | sds_clock_delay  | 16.800 | MX (FS)     |   260 |" in text
    assert "| sds_tap          |      1.920 |        22 |     354.82 |" in text
    assert "a utilisation of 100.0%" in text

    # Two taps and nine stage pitches of 28 sites at 0.48 um
    hand = 2 * 1.92 + 9 * 28 * 0.48
    assert f"= {hand:.3f} um." in text


def test_good_case_columns(capsys, tmp_path):
    text = good_report(capsys, tmp_path)
    assert "|      3 |  47.040 | data_3, sample_3, clock_3, deskew_3 " in text
    assert ("|      8 | 114.240 | data_8, tap_sample_fill_0 to tap_sample_fill_6, clock_8, "
            "tap_deskew_fill_0 to tap_deskew_fill_6 |") in text


def test_two_segment_net_against_hand_figures(capsys, tmp_path):
    # tap_d[0]: Metal3 13.920 to 14.880 with one zero end, and 17.760 to
    # 21.120 with two; the report drops 0.100 um for each zero end
    centre = (14.880 - 13.920) + (21.120 - 17.760)
    reported = centre - 3 * 0.100
    net = read_def(GOOD_DEF).nets["tap_d[0]"]
    assert net.lengths == {"Metal3": round(centre * 1000)}
    assert net.expected == pytest.approx(reported * 1000)
    assert TAP_D_0.split()[2] == f"{reported:g}"
    assert f"|     0 |      {reported:.3f} |" in good_report(capsys, tmp_path)


def test_patch_adds_its_long_side_less_its_short_side():
    # Q[4]: 0.240 um with one zero end, 0.840 um, and a 0.570 by 0.200 um patch
    net = read_def(GOOD_DEF).nets["Q[4]"]
    assert net.length == 240 + 840
    assert (net.patches, net.patch_length) == (1, 570 - 200)
    assert net.expected == pytest.approx(240 - 100 + 840 + 370)
    assert net.vias == {"Via3_XY": 1}


def test_good_case_wiring_figures(capsys, tmp_path):
    text = good_report(capsys, tmp_path)
    design = read_def(GOOD_DEF)
    total = sum(net.length for net in design.nets.values()) / 1000
    assert f"| Total  |       77 |     {total:.3f} |" in text
    assert "| Metal5 |        1 |       7.760 |" in text
    assert "| Wire report less expected total    |      +0.000 |" in text
    assert "The NETS section holds 37 vias" in text
    assert "within 0.040 um of the expected total" in text


def test_good_case_tap_extremes(capsys, tmp_path):
    text = good_report(capsys, tmp_path)
    assert ("| tap_ck  | tap_ck[i], i = 0, 1, 3 to 7 |      17.855 | tap_ck[2]                     "
            "|      12.390 |       5.465 |") in text
    assert "| tap_d   | tap_d[5]                    |      11.780 |" in text
    assert "The block's extracted timing is not simulated here." in text


def test_good_case_names_the_def_digest(capsys, tmp_path):
    text = good_report(capsys, tmp_path)
    digest = hashlib.sha256(GOOD_DEF.read_bytes()).hexdigest()[:12]
    assert f"| Routed DEF  | tests/cases/block/good.def      | {digest} |" in text


def test_rows_in_any_order(capsys, tmp_path):
    row_0 = "ROW ROW_0 sds_site 4800 8400 N DO 260 BY 1 STEP 480 0 ;\n"
    row_3 = "ROW ROW_3 sds_site 4800 33600 FS DO 260 BY 1 STEP 480 0 ;\n"
    path = variant(tmp_path, GOOD_DEF, (row_0, ""), (row_3, row_3 + row_0))
    assert "| deskew | sds_deskew_latch |  8.400 |" in good_report(capsys, tmp_path, def_path=path)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_def(capsys, tmp_path):
    fails(capsys, tmp_path, "no DEF", def_path=tmp_path / "none.def")


def test_missing_wire_report(capsys, tmp_path):
    fails(capsys, tmp_path, "no wire report", wire_path=tmp_path / "none.rpt")


def test_missing_spec(capsys, tmp_path):
    fails(capsys, tmp_path, "no such file", spec_path=tmp_path / "none.toml")


def test_def_that_is_not_text(capsys, tmp_path):
    path = tmp_path / "binary.def"
    path.write_bytes(b"\xff\xfe\x00VERSION")
    fails(capsys, tmp_path, "not UTF-8 text", def_path=path)


@pytest.mark.parametrize("cut, message", [
    ("COMPONENTS", "no COMPONENTS section"),
    ("NETS",       "no NETS section"),
])
def test_missing_section(capsys, tmp_path, cut, message):
    text = GOOD_DEF.read_text()
    start = text.index(f"\n{cut} ")
    end = text.index(f"END {cut}\n") + len(f"END {cut}\n")
    path = tmp_path / "cut.def"
    path.write_text(text[:start + 1] + text[end:])
    fails(capsys, tmp_path, message, def_path=path)


@pytest.mark.parametrize("line, message", [
    ("UNITS DISTANCE MICRONS 1000 ;\n",             "no UNITS statement"),
    ("DIEAREA ( 0 0 ) ( 134400 50400 ) ;\n",        "no DIEAREA statement"),
    ("DESIGN sampler8_pnr ;\n",                     "no DESIGN statement"),
    ("END COMPONENTS\n",                            "COMPONENTS has no END COMPONENTS"),
])
def test_missing_statement(capsys, tmp_path, line, message):
    fails(capsys, tmp_path, message, def_path=variant(tmp_path, GOOD_DEF, (line, "")))


@pytest.mark.parametrize("name", ["DESIGN", "UNITS", "DIEAREA"])
def test_second_head_statement(capsys, tmp_path, name):
    lines = GOOD_DEF.read_text().splitlines(keepends=True)
    number, line = next((number, line) for number, line in enumerate(lines, 1)
                        if line.startswith(f"{name} "))
    path = variant(tmp_path, GOOD_DEF, (line, line * 2))
    fails(capsys, tmp_path, f"{path}:{number + 1}: a second {name}\n", def_path=path)


def test_no_rows(capsys, tmp_path):
    text = "".join(line for line in GOOD_DEF.read_text().splitlines(keepends=True)
                   if not line.startswith("ROW "))
    path = tmp_path / "rows.def"
    path.write_text(text)
    fails(capsys, tmp_path, "no ROW statements", def_path=path)


# ------------------------------------------------------------------------------
# Garbled lines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("new, message", [
    ("- sample_3 sds_sample_latch + FIXED ( 47040 ) N ;",       "is not ( x y [extension] )"),
    ("- sample_3 sds_sample_latch + FIXED ( 47040 25200 ) N",  "sample_3: cannot read - sample_4"),
    ("- sample_3 sds_sample_latch + FIXED ( 47O40 25200 ) N ;", "'47O40' is not an integer"),
    ("- sample_3 sds_sample_latch FIXED ( 47040 25200 ) N ;",  "cannot read FIXED"),
    ("- sample_3 sds_sample_latch + FIXED ( 47040 25200 ) Q ;", "cannot read its place"),
    ("- sample_3 sds_sample_latch + HALO 1 1 1 1 ;",            "cannot read + HALO"),
    ("sample_3 sds_sample_latch + FIXED ( 47040 25200 ) N ;",  "cannot read the component line"),
])
def test_garbled_component_line(capsys, tmp_path, new, message):
    fails(capsys, tmp_path, message, def_path=variant(tmp_path, GOOD_DEF, (SAMPLE_3, new)))


@pytest.mark.parametrize("old, new, message", [
    (CLK_PATH, "+ ROUTED Metal3 ( 480 21840 0 ) ( 7680 * 0 ;",      "a point is not closed"),
    (CLK_PATH, "+ ROUTED Metal3 ( 480 21840 0 ) ( 7680 * 0 ) 9 ;",  "goes on past its second point"),
    (CLK_PATH, "+ ROUTED Metal3 ( 480 21840 0 ) 9 ;",               "cannot read '9'"),
    (CLK_PATH, "+ ROUTED Metal3 ( * 21840 0 ) ( 7680 * 0 ) ;",      "'*' is not an integer"),
    (CLK_PATH, "+ ROUTED Metal3 ( 480 21840 0 ) ( 7680 22260 0 ) ;", "is not straight"),
    (CLK_PATH, "+ ROUTED Metal9 ( 480 21840 0 ) ( 7680 * 0 ) ;",    "whose wire width is not known"),
    (CLK_PATH, "+ ROUTED Metal3 ( 480 21840 0 ) ;",                 "neither a wire nor a via"),
    (CLK_PATH, "+ ROUTED Metal3 ( 480 21840 ) ( 7680 * ) ( * 22260 ) ;",
     "goes on past its second point"),
    (CLK_PATH, "+ ROUTED Metal3 ( 480 21840 0 ) ( 7680 * 0 ) + SHAPE STRIPE ;",
     "cannot read + SHAPE"),
    (Q0_PATH,  "NEW Metal3 ( 13440 11340 ) ( 14160 * 0 0 )",        "is not ( x y [extension] )"),
    (Q0_VIA,   "NEW Metal3 ( 13440 11340 ) Via3_XY ( * 12180 ) ;",  "goes on past its via"),
    (Q4_PATCH, "NEW Metal3 ( 67200 12180 ) RECT ( -570 -100 0 ) ;", "cannot read the patch"),
])
def test_garbled_net_segment(capsys, tmp_path, old, new, message):
    fails(capsys, tmp_path, message, def_path=variant(tmp_path, GOOD_DEF, (old, new)))


@pytest.mark.parametrize("old, new, message", [
    ("COMPONENTS 56 ;", "COMPONENTS 55 ;", "COMPONENTS announces 55 statements but holds 56"),
    ("NETS 40 ;",       "NETS ;",          "NETS does not give its count"),
    ("ROW ROW_1 sds_site 4800 16800 FS DO 260 BY 1 STEP 480 0 ;",
     "ROW ROW_1 sds_site 4800 16800 FS DO 260 BY 1 ;", "cannot read ROW"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS ;", "UNITS is not"),
])
def test_garbled_def_statement(capsys, tmp_path, old, new, message):
    fails(capsys, tmp_path, message, def_path=variant(tmp_path, GOOD_DEF, (old, new)))


@pytest.mark.parametrize("old, new, message", [
    ("tool net total_wl #pins", "net total_wl #pins",  "the first line is not"),
    (TAP_D_0, "drt: tap_d[0] four 3",                  "tap_d[0] has length 'four'"),
    (TAP_D_0, "drt: tap_d[0] 4.02",                    "cannot read 'drt: tap_d[0] 4.02'"),
    (TAP_D_0, "grt: tap_d[0] 4.02 3",                  "cannot read 'grt: tap_d[0] 4.02 3'"),
    (TAP_D_0, "drt: tap_d[0] nan 3",                   "tap_d[0] has length nan"),
    (TAP_D_0, "drt: tap_d[0] -4.02 3",                 "tap_d[0] has length -4.02"),
    (TAP_D_0, "drt: tap_d[0] 4.02 3\ndrt: tap_d[0] 4.02 3", "tap_d[0] is listed twice"),
])
def test_garbled_wire_report(capsys, tmp_path, old, new, message):
    fails(capsys, tmp_path, message, wire_path=variant(tmp_path, GOOD_WIRE, (old, new)))


def test_statement_running_into_end(capsys, tmp_path):
    last = "- tap_sample_right sds_tap + FIXED ( 127680 25200 ) N ;"
    path = variant(tmp_path, GOOD_DEF, (last, last[:-2]))
    fails(capsys, tmp_path, "has no ';' before END on line", def_path=path)


def test_def_cut_short(capsys, tmp_path):
    text = GOOD_DEF.read_text()
    path = tmp_path / "short.def"
    path.write_text(text[:text.index(CLK_PATH) + 20])
    fails(capsys, tmp_path, "the file ends inside a statement", def_path=path)


@pytest.mark.parametrize("line, owner", [
    pytest.param(CLK_PATH, "net CLK",            id="net"),
    pytest.param(SAMPLE_3, "component sample_3", id="component"),
])
def test_weight_needs_its_value(capsys, tmp_path, line, owner):
    weighted, bare = tmp_path / "weighted", tmp_path / "bare"
    weighted.mkdir()
    bare.mkdir()
    path = variant(weighted, GOOD_DEF, (line, line[:-1] + "+ WEIGHT 2 ;"))
    good_report(capsys, weighted, def_path=path)
    path = variant(bare, GOOD_DEF, (line, line[:-1] + "+ WEIGHT ;"))
    fails(capsys, bare, f"{owner}: cannot read + WEIGHT\n", def_path=path)


def test_garbled_net_connection(capsys, tmp_path):
    path = variant(tmp_path, GOOD_DEF, ("- CLK ( PIN CLK ) ( clock_0 A )", "- CLK ( PIN CLK ( clock_0 A )"))
    fails(capsys, tmp_path, "net CLK: cannot read connection", def_path=path)


def test_empty_wire_report(capsys, tmp_path):
    path = tmp_path / "empty.rpt"
    path.write_text("tool net total_wl #pins\n")
    fails(capsys, tmp_path, "no nets", wire_path=path)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_component_moved_off_its_column(capsys, tmp_path):
    path = variant(tmp_path, GOOD_DEF, (SAMPLE_3, SAMPLE_3.replace("47040", "47041")))
    fails(capsys, tmp_path, "column 3 is not at one x", def_path=path)


def test_whole_column_moved(capsys, tmp_path):
    edits = [(f"- {name}_3 {cell} + FIXED ( 47040 ", f"- {name}_3 {cell} + FIXED ( 47520 ")
             for name, cell in (("data", "sds_data_delay"), ("clock", "sds_clock_delay"),
                                ("sample", "sds_sample_latch"), ("deskew", "sds_deskew_latch"))]
    path = variant(tmp_path, GOOD_DEF, *edits)
    fails(capsys, tmp_path, "column 3 is at x 47.520 um, the placement has 47.040 um", def_path=path)


def test_tap_moved_into_a_column(capsys, tmp_path):
    path = variant(tmp_path, GOOD_DEF, (LEFT_TAP, LEFT_TAP.replace("4800", "6720")))
    fails(capsys, tmp_path, "column 0 from x 6.720 um holds tap_deskew_left", def_path=path)


def test_fill_tap_moved_out_of_the_dummy_column(capsys, tmp_path):
    path = variant(tmp_path, GOOD_DEF, (FILL_6, FILL_6.replace("125760", "127680")))
    fails(capsys, tmp_path, "column 8 from x 114.240 um lacks tap_sample_fill_6", def_path=path)


def test_extra_component(capsys, tmp_path):
    path = variant(tmp_path, GOOD_DEF, ("COMPONENTS 56 ;", "COMPONENTS 57 ;"),
                   (FILL_6, FILL_6 + "    - tap_spare sds_tap + FIXED ( 127680 42000 ) N ;\n"))
    fails(capsys, tmp_path, "component tap_spare is not in the block", def_path=path)


def test_missing_component(capsys, tmp_path):
    path = variant(tmp_path, GOOD_DEF, ("COMPONENTS 56 ;", "COMPONENTS 55 ;"), (FILL_6, ""))
    fails(capsys, tmp_path, "no component tap_sample_fill_6", def_path=path)


def test_component_of_the_wrong_cell(capsys, tmp_path):
    path = variant(tmp_path, GOOD_DEF, (DATA_8, DATA_8.replace("sds_data_delay", "sds_clock_delay")))
    fails(capsys, tmp_path, "data_8 is a sds_clock_delay, not a sds_data_delay", def_path=path)


@pytest.mark.parametrize("status", ["PLACED", "COVER"])
def test_component_not_fixed(capsys, tmp_path, status):
    path = variant(tmp_path, GOOD_DEF, (CLOCK_4, CLOCK_4.replace("FIXED", status)))
    fails(capsys, tmp_path, f"clock_4 is {status}, not FIXED", def_path=path)


def test_unplaced_component(capsys, tmp_path):
    path = variant(tmp_path, GOOD_DEF, (CLOCK_4, "- clock_4 sds_clock_delay + UNPLACED ;"))
    fails(capsys, tmp_path, "clock_4 is UNPLACED, not FIXED", def_path=path)


@pytest.mark.parametrize("new, message", [
    (CLOCK_4.replace("16800", "16801"), "clock_4 at y 16.801 um FS, the clock row is at 16.800 um FS"),
    (CLOCK_4.replace(" FS ", " N "),     "clock_4 at y 16.800 um N, the clock row is at 16.800 um FS"),
])
def test_component_off_its_row(capsys, tmp_path, new, message):
    fails(capsys, tmp_path, message, def_path=variant(tmp_path, GOOD_DEF, (CLOCK_4, new)))


@pytest.mark.parametrize("old, new, message", [
    ("16800 FS DO", "16801 FS DO", "row ROW_1 at y 16.801 um FS, the clock row belongs at 16.800 um FS"),
    ("16800 FS DO", "16800 N DO",  "row ROW_1 at y 16.800 um N, the clock row belongs at 16.800 um FS"),
    ("ROW_1 sds_site 4800", "ROW_1 sds_site 4801", "row ROW_1 starts at x 4.801 um"),
    ("ROW_1 sds_site", "ROW_1 other_site", "row ROW_1 is not of sds_site sites"),
    ("16800 FS DO 260", "16800 FS DO 261", "the rows are not all one width"),
    ("( 134400 50400 )", "( 134400 50401 )", "die 0.000 0.000 134.400 50.401 um"),
    ("DESIGN sampler8_pnr ;", "DESIGN sampler8 ;", "DESIGN sampler8, not sampler8_pnr"),
])
def test_rows_die_and_design(capsys, tmp_path, old, new, message):
    fails(capsys, tmp_path, message, def_path=variant(tmp_path, GOOD_DEF, (old, new)))


def test_row_missing(capsys, tmp_path):
    row = "ROW ROW_3 sds_site 4800 33600 FS DO 260 BY 1 STEP 480 0 ;\n"
    fails(capsys, tmp_path, "3 rows, the block has 4", def_path=variant(tmp_path, GOOD_DEF, (row, "")))


def test_core_wider_than_the_template(capsys, tmp_path):
    edits = [(f"{y} {o} DO 260", f"{y} {o} DO 261")
             for y, o in (("8400", "N"), ("16800", "FS"), ("25200", "N"), ("33600", "FS"))]
    fails(capsys, tmp_path, "the core is 125.280 um wide, but two taps and 9 stage pitches make "
          "124.800 um", def_path=variant(tmp_path, GOOD_DEF, *edits))


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def test_net_missing_from_the_wire_report(capsys, tmp_path):
    path = variant(tmp_path, GOOD_WIRE, (CLK_WIRE, ""))
    fails(capsys, tmp_path, "net CLK is not in the wire report", wire_path=path)


def test_net_extra_in_the_wire_report(capsys, tmp_path):
    path = variant(tmp_path, GOOD_WIRE, (CLK_WIRE, CLK_WIRE + "drt: stray 1 2\n"))
    fails(capsys, tmp_path, "the wire report lists stray, which is not a net of", wire_path=path)


def test_net_missing_from_both(capsys, tmp_path):
    def_path = variant(tmp_path, GOOD_DEF, ("NETS 40 ;", "NETS 39 ;"), (CLK_NET, ""))
    wire_path = variant(tmp_path, GOOD_WIRE, (CLK_WIRE, ""))
    fails(capsys, tmp_path, "no net CLK", def_path=def_path, wire_path=wire_path)


def test_net_outside_the_block_in_both(capsys, tmp_path):
    def_path = variant(tmp_path, GOOD_DEF, ("NETS 40 ;", "NETS 41 ;"),
                       (CLK_NET, CLK_NET + CLK_NET.replace("CLK", "CLK2")))
    wire_path = variant(tmp_path, GOOD_WIRE, (CLK_WIRE, CLK_WIRE + "drt: CLK2 7 2\n"))
    fails(capsys, tmp_path, "net CLK2 is not in the block", def_path=def_path, wire_path=wire_path)


def test_net_listed_twice(capsys, tmp_path):
    def_path = variant(tmp_path, GOOD_DEF, ("NETS 40 ;", "NETS 41 ;"), (CLK_NET, CLK_NET * 2))
    fails(capsys, tmp_path, "net CLK is listed twice", def_path=def_path)


# ------------------------------------------------------------------------------
# Wire length rule and tolerance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("words, centre, reported", [
    (["Metal3", "(", "0", "0", ")", "(", "1000", "*", ")"],           1000, 1000),
    (["Metal3", "(", "0", "0", "0", ")", "(", "1000", "*", ")"],      1000, 900),
    (["Metal3", "(", "0", "0", "0", ")", "(", "1000", "*", "0", ")"], 1000, 800),
    (["Metal4", "(", "0", "0", "50", ")", "(", "*", "1000", ")"],     1000, 950),
])
def test_segment_rule(words, centre, reported):
    net = Net("n", 1)
    read_path(net, words, "here", 1000)
    assert net.length == centre
    assert net.expected == pytest.approx(reported)


@pytest.mark.parametrize("figure, passes", [
    ("4.059", True),
    ("4.061", False),
    ("3.981", True),
    ("3.979", False),
])
def test_total_tolerance_either_side(capsys, tmp_path, figure, passes):
    # 40 nets at 1 nm each
    path = variant(tmp_path, GOOD_WIRE, (TAP_D_0, f"drt: tap_d[0] {figure} 3"))
    if passes:
        good_report(capsys, tmp_path, wire_path=path)
    else:
        fails(capsys, tmp_path, "tolerance 0.040 um", wire_path=path)


def test_doubled_wire_report_fails(capsys, tmp_path):
    lines = GOOD_WIRE.read_text().splitlines()
    doubled = [lines[0]] + [f"{a} {b} {2 * float(c):g} {d}" for a, b, c, d in map(str.split, lines[1:])]
    path = tmp_path / "doubled.rpt"
    path.write_text("\n".join(doubled) + "\n")
    fails(capsys, tmp_path, "by the report's rule", wire_path=path)


def test_dropped_layer_fails(capsys, tmp_path):
    # The good case has one Metal5 segment, 7.760 um with one zero end
    path = variant(tmp_path, GOOD_DEF, (METAL5, ""))
    fails(capsys, tmp_path, "(+7.660 um, tolerance 0.040 um)", def_path=path)


# ------------------------------------------------------------------------------
# Longest and shortest tap
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lengths", [
    {"tap_ck[0]": 28.915, "tap_ck[1]": 31.910},
    {"tap_ck[1]": 31.910, "tap_ck[0]": 28.915},
])
def test_extremes_in_either_order(lengths):
    assert extremes(lengths) == (["tap_ck[1]"], 31.910, ["tap_ck[0]"], 28.915)


def test_extremes_keep_every_tie():
    lengths = {"tap_d[0]": 2.0, "tap_d[1]": 1.0, "tap_d[2]": 2.0, "tap_d[3]": 1.0}
    assert extremes(lengths) == (["tap_d[0]", "tap_d[2]"], 2.0, ["tap_d[1]", "tap_d[3]"], 1.0)


def test_extremes_of_nothing_raise():
    with pytest.raises(RoutedError, match="no tap nets"):
        extremes({})


@pytest.mark.parametrize("names, shown", [
    (["tap_d[3]"],                                      "tap_d[3]"),
    (["tap_d[0]", "tap_d[1]"],                          "tap_d[i], i = 0, 1"),
    (["tap_d[0]", "tap_d[2]", "tap_d[3]", "tap_d[4]"],  "tap_d[i], i = 0, 2 to 4"),
])
def test_stage_lists(names, shown):
    assert stages("tap_d", names) == shown
