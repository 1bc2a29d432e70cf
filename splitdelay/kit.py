# ==============================================================================
# kit.py
# Runs the kit's KLayout DRC and LVS decks on the cells
# ==============================================================================

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DRC_PASSED = "KLayout DRC Check Passed"
LVS_PASSED = "PASS (netlists match)"


def decks():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    drc, lvs = tech / "drc" / "run_drc.py", tech / "lvs" / "run_lvs.py"
    for deck in (drc, lvs):
        if not deck.is_file():
            raise RuntimeError(f"no kit deck at {deck}")
    return drc, lvs


def python():
    return os.environ.get("PYTHON_EXE") or sys.executable


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def judge(kind, returncode, log_text):
    """A run passes only on exit 0 with the deck's own pass line."""
    marker = DRC_PASSED if kind == "drc" else LVS_PASSED
    if returncode != 0:
        return False, f"exit {returncode}"
    if marker not in log_text:
        return False, f"no '{marker}' in the log"
    return True, "clean" if kind == "drc" else "netlists match"


def run(kind, cell, gds, netlist, out):
    drc, lvs = decks()
    folder = Path(out) / cell / kind
    folder.mkdir(parents=True, exist_ok=True)
    if kind == "drc":
        command = [python(), str(drc), f"--path={gds}", f"--topcell={cell}",
                   f"--run_dir={folder}", "--no_density"]
    else:
        command = [python(), str(lvs), f"--layout={gds}", f"--netlist={netlist}",
                   f"--topcell={cell}", f"--run_dir={folder}"]
    for path in (gds, netlist) if kind == "lvs" else (gds,):
        if not Path(path).is_file():
            return cell, kind, False, f"missing {path}"
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder.parent / f"{kind}.log").write_text(text)
    passed, detail = judge(kind, result.returncode, text)
    return cell, kind, passed, detail


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.kit")
    parser.add_argument("cells", nargs="+", help="CELL=GDS:NETLIST")
    parser.add_argument("--out", default="build/kit")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    jobs = []
    for item in args.cells:
        try:
            cell, paths = item.split("=", 1)
            gds, netlist = paths.split(":", 1)
        except ValueError:
            print(f"kit: cannot read '{item}', expected CELL=GDS:NETLIST", file=sys.stderr)
            return 2
        jobs += [("drc", cell, gds, netlist), ("lvs", cell, gds, netlist)]

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda job: run(*job, args.out), jobs))

    failed = 0
    for cell, kind, passed, detail in results:
        print(f"{'PASS' if passed else 'FAIL'}  {kind}  {cell}: {detail}")
        failed += not passed
    print(f"kit: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
