# ==============================================================================
# test_kit.py
# Tests for the kit LVS runner's verdicts
# ==============================================================================

import subprocess

import pytest

from splitdelay import kit

LVS_LOG = "| Outcome | Comparison mode: PASS (netlists match). |"


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def test_clean_run_passes():
    assert kit.judge(0, LVS_LOG) == (True, "netlists match")


def test_nonzero_exit_fails_even_with_the_pass_line():
    passed, detail = kit.judge(1, LVS_LOG)
    assert not passed
    assert "exit 1" in detail


@pytest.mark.parametrize("text", [
    "| Outcome | Comparison mode: FAIL (netlists do not match). |",
    "",
    "19-Dec-2026 | INFO | --- KLayout DRC Check Passed: No DRC violations detected ---",
])
def test_missing_pass_line_fails(text):
    assert not kit.judge(0, text)[0]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_layout_fails_without_running(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "deck", lambda: pytest.fail("the deck was started"))
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A\n.ends\n")
    cell, passed, detail = kit.run("cell", str(tmp_path / "absent.gds"), str(netlist),
                                   str(tmp_path / "out"))
    assert not passed
    assert "absent.gds" in detail


def test_missing_netlist_fails_without_running(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "deck", lambda: pytest.fail("the deck was started"))
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")
    cell, passed, detail = kit.run("cell", str(gds), str(tmp_path / "absent.spice"),
                                   str(tmp_path / "out"))
    assert not passed
    assert "absent.spice" in detail


def test_garbled_argument_is_refused(capsys):
    assert kit.main(["sds_tap-build/gds/sds_tap.gds"]) == 2
    assert "CELL=GDS:NETLIST" in capsys.readouterr().err


def test_missing_kit_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        kit.deck()


def test_kit_without_the_deck_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="no kit deck"):
        kit.deck()


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

def test_arrays_keep_their_slices_labels(tmp_path, monkeypatch):
    # A flat run joins the slices' labels into the array's port names, which
    # the deck's strict port check refuses
    gds, netlist = tmp_path / "cell.gds", tmp_path / "cell.spice"
    gds.write_bytes(b"")
    netlist.write_text(".subckt cell A\n.ends\n")
    seen = []

    def fake_run(command, **_):
        seen.append(command)
        return subprocess.CompletedProcess(command, 0, "Comparison mode: PASS (netlists match).", "")

    monkeypatch.setattr(kit, "deck", lambda: tmp_path / "run_lvs.py")
    monkeypatch.setattr(kit.subprocess, "run", fake_run)
    assert kit.run("cell", str(gds), str(netlist), str(tmp_path / "out"))[1]
    assert "--run_mode=deep" in seen[0]
