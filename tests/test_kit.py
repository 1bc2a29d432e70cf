# ==============================================================================
# test_kit.py
# Tests for the kit deck runner's verdicts
# ==============================================================================

import pytest

from splitdelay import kit

DRC_LOG = "19-Dec-2026 | INFO | --- KLayout DRC Check Passed: No DRC violations detected ---"
LVS_LOG = "| Outcome | Comparison mode: PASS (netlists match). |"


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, text", [("drc", DRC_LOG), ("lvs", LVS_LOG)])
def test_clean_run_passes(kind, text):
    assert kit.judge(kind, 0, text)[0]


@pytest.mark.parametrize("kind, text", [("drc", DRC_LOG), ("lvs", LVS_LOG)])
def test_nonzero_exit_fails_even_with_the_pass_line(kind, text):
    passed, detail = kit.judge(kind, 1, text)
    assert not passed
    assert "exit 1" in detail


@pytest.mark.parametrize("kind, text", [
    ("drc", "Violated rules are : {'M1.b'}"),
    ("lvs", "| Outcome | Comparison mode: FAIL (netlists do not match). |"),
    ("drc", ""),
    ("lvs", ""),
    ("drc", LVS_LOG),
    ("lvs", DRC_LOG),
])
def test_missing_pass_line_fails(kind, text):
    assert not kit.judge(kind, 0, text)[0]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_layout_fails_without_running(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "decks", lambda: (tmp_path / "drc.py", tmp_path / "lvs.py"))
    cell, kind, passed, detail = kit.run("drc", "cell", str(tmp_path / "absent.gds"),
                                         str(tmp_path / "absent.spice"), str(tmp_path / "out"))
    assert not passed
    assert "missing" in detail


def test_missing_netlist_fails_lvs(tmp_path, monkeypatch):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")
    monkeypatch.setattr(kit, "decks", lambda: (tmp_path / "drc.py", tmp_path / "lvs.py"))
    cell, kind, passed, detail = kit.run("lvs", "cell", str(gds), str(tmp_path / "absent.spice"),
                                         str(tmp_path / "out"))
    assert not passed
    assert "absent.spice" in detail


def test_garbled_argument_is_refused(capsys):
    assert kit.main(["sds_tap-build/gds/sds_tap.gds"]) == 2
    assert "CELL=GDS:NETLIST" in capsys.readouterr().err


def test_missing_kit_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        kit.decks()
