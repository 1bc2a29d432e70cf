# ==============================================================================
# test_makefile.py
# Make targets that must stop before they build
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def bare_path(folder, *tools):
    """A PATH folder holding only the named tools."""
    folder.mkdir()
    for tool in tools:
        found = shutil.which(tool)
        assert found, f"{tool} is not on PATH"
        (folder / tool).symlink_to(found)
    return str(folder)


def test_liberty_without_ngspice_stops_before_the_export(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(ROOT / "spec", work / "spec")
    shutil.copytree(ROOT / "splitdelay", work / "splitdelay")
    shutil.copy(ROOT / "Makefile", work / "Makefile")
    path = bare_path(tmp_path / "bin", "make", "sh", "python3", "xschem")
    result = subprocess.run(["make", "liberty"], cwd=work, env=dict(os.environ, PATH=path),
                            capture_output=True, text=True)

    assert result.returncode != 0
    assert "make: ngspice is not on PATH" in result.stderr
    assert "splitdelay" not in result.stdout
    assert not (work / "build").exists()


def test_liberty_with_ngspice_goes_on_to_the_export(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    shutil.copy(ROOT / "Makefile", work / "Makefile")
    result = subprocess.run(["make", "-n", "liberty"], cwd=work, capture_output=True, text=True)

    assert result.returncode == 0
    commands = result.stdout.splitlines()
    assert "ngspice" in commands[0]
    assert any("splitdelay.netlist" in line for line in commands[1:])
