# ==============================================================================
# kit.py
# Runs the kit's KLayout LVS deck on the cells
# ==============================================================================

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

LVS_PASSED = "PASS (netlists match)"


def deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not path.is_file():
        raise RuntimeError(f"no kit deck at {path}")
    return path


def python():
    return os.environ.get("PYTHON_EXE") or sys.executable


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def judge(returncode, log_text):
    """A run passes only on exit 0 with the deck's own pass line."""
    if returncode != 0:
        return False, f"exit {returncode}"
    if LVS_PASSED not in log_text:
        return False, f"no '{LVS_PASSED}' in the log"
    return True, "netlists match"


def run(cell, gds, netlist, out):
    for path in (gds, netlist):
        if not Path(path).is_file():
            return cell, False, f"missing {path}"
    folder = Path(out) / cell / "lvs"
    folder.mkdir(parents=True, exist_ok=True)
    # Deep mode keeps each slice's labels in its own cell. Flattened, they
    # join the array's net names and fail the deck's strict port check.
    command = [python(), str(deck()), f"--layout={gds}", f"--netlist={netlist}",
               f"--topcell={cell}", f"--run_dir={folder}", "--run_mode=deep"]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder.parent / "lvs.log").write_text(text)
    passed, detail = judge(result.returncode, text)
    return cell, passed, detail


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.kit",
                                     description="The kit's KLayout LVS of each cell.")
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
        jobs.append((cell, gds, netlist))

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda job: run(*job, args.out), jobs))

    failed = 0
    for cell, passed, detail in results:
        print(f"{'PASS' if passed else 'FAIL'}  lvs  {cell}: {detail}")
        failed += not passed
    print(f"kit: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
