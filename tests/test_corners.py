# ==============================================================================
# test_corners.py
# Tests for the sign-off corner reader
# ==============================================================================

from pathlib import Path

import pytest

from splitdelay.corners import Corner, CornerError, load

ROOT = Path(__file__).resolve().parents[1]

TT = '''[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {vctrl = 1.82}
'''

SS = TT.replace('"tt"', '"ss"').replace("3.3", "3.0").replace("27", "125").replace("1.82", "1.84")


def written(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def refused(path):
    with pytest.raises(CornerError) as caught:
        load(path)
    return str(caught.value)


# ------------------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------------------

def test_locked_limits_give_the_trimmed_vctrl():
    corners = load()
    assert list(corners) == ["tt", "ss"]
    assert corners["tt"] == Corner("tt", "tt", 3.3, 27.0, 1.82)
    assert corners["ss"] == Corner("ss", "ss", 3.0, 125.0, 1.84)
    assert corners["ss"].section == "mos_ss"


def test_corners_keep_the_file_order(tmp_path):
    assert list(load(written(tmp_path, SS + TT))) == ["ss", "tt"]


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("params  = {vctrl = 1.82}\n", "",                        "corner 1 (tt): no params table"),
    ("vctrl = 1.82",               "vctrl = \"1.82\"",        "corner 1 (tt) params: vctrl is '1.82'"),
    ("vctrl = 1.82",               "other = 1.82",            "vctrl is None, not a number"),
    ("vdd     = 3.3",              "vdd     = true",          "corner 1 (tt): vdd is True"),
    ("temp    = 27",               "temp    = nan",           "temp is nan"),
    ("process = \"tt\"",           "process = \"nokit\"",     "process 'nokit' is not one of"),
    ("name    = \"tt\"\n",         "",                        "corner 1: no name"),
])
def test_bad_corner_names_file_corner_and_key(tmp_path, old, new, message):
    path = written(tmp_path, TT.replace(old, new))
    text = refused(path)
    assert text.startswith(f"{path}: ")
    assert message in text


def test_corner_given_twice(tmp_path):
    path = written(tmp_path, TT + TT)
    assert refused(path) == f"{path}: corner tt is given twice"


def test_file_without_corners(tmp_path):
    path = written(tmp_path, 'kind = "cells"\n')
    assert refused(path) == f"{path}: no [[corner]] tables"


def test_missing_file(tmp_path):
    assert "cannot read" in refused(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    assert "not valid TOML" in refused(written(tmp_path, TT.replace("vdd     = 3.3", "vdd = ")))
