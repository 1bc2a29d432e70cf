# ==============================================================================
# run.py
# Pre-layout delay runs of the data and clock chains
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from splitdelay.netlist import NetlistError, export  # noqa: E402

# ------------------------------------------------------------------------------
# Corners and sweep
# ------------------------------------------------------------------------------

PDK = "ihp-sg13g2"

CORNERS = {
    #       section   supply  temp
    "tt": ("mos_tt",  3.3,    27),
    "ss": ("mos_ss",  3.0,    125),
}

VCTRL = (1.2, 1.5, 1.8, 2.1, 2.5)
RESULT = re.compile(r"^((?:dd|dc|tr|tf)_\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def spiceinit():
    kit = Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    return kit.read_text() + "\nset num_threads=1\nset rndseed=1\n"


def simulate(folder, deck, cells, corner, vctrl):
    section, supply, temp = CORNERS[corner]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(HERE / deck, folder / deck)
    shutil.copy(HERE / "loads.spice", folder / "loads.spice")
    shutil.copy(cells, folder / "cells.spice")
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "corner.inc").write_text(
        f".lib cornerMOShv.lib {section}\n"
        f".temp {temp}\n"
        f".param supply={supply} vctrl={vctrl}\n"
    )

    env = dict(os.environ, PDK=PDK)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=900)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see ngspice.log")
    return {name: float(value) * 1e12 for name, value in RESULT.findall(result.stdout)}


# ------------------------------------------------------------------------------
# Sweep and report
# ------------------------------------------------------------------------------

def cell_netlist(out):
    out.mkdir(parents=True, exist_ok=True)
    parts = [export(cell, out / "cells", lvs=False).read_text()
             for cell in ("sds_data_delay", "sds_clock_delay")]
    path = out / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def jobs(corners):
    for corner in corners:
        yield corner, "data_chain.spice", "data", 0.0
        for vctrl in VCTRL:
            yield corner, "clock_chain.spice", "clock", vctrl


def row(corner, bench, vctrl, rise, fall):
    vctrl_text = f"{vctrl:5.2f}" if bench == "clock" else "    -"
    return (f"{corner:6s} {bench:6s} {vctrl_text}  {rise:8.1f} {fall:8.1f} "
            f"{(rise + fall) / 2:8.1f} {rise - fall:8.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pre-layout delay of the data and clock elements.")
    parser.add_argument("--corner", nargs="+", choices=sorted(CORNERS), default=["tt", "ss"])
    parser.add_argument("--cells", type=Path, help="cell netlist to use instead of the schematics")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "prelayout")
    args = parser.parse_args(argv)

    out = args.out.resolve()
    try:
        cells = args.cells.resolve() if args.cells else cell_netlist(out)
    except NetlistError as error:
        print(f"run: {error}", file=sys.stderr)
        return 1

    todo = list(jobs(args.corner))
    with ThreadPoolExecutor(max_workers=min(len(todo), os.cpu_count() or 1)) as pool:
        futures = [
            pool.submit(simulate,
                        out / corner / (bench if bench == "data" else f"clock_{vctrl:.2f}"),
                        deck, cells, corner, vctrl)
            for corner, deck, bench, vctrl in todo
        ]
        results = [future.result() for future in futures]

    print("corner bench  vctrl   rise_ps  fall_ps  mean_ps  diff_ps")
    mean = {}
    for (corner, _, bench, vctrl), values in zip(todo, results):
        key = "dd" if bench == "data" else "dc"
        rise, fall = values.get(f"{key}_rise"), values.get(f"{key}_fall")
        if rise is None or fall is None:
            print(f"{corner:6s} {bench:6s} measurement failed")
            continue
        print(row(corner, bench, vctrl, rise, fall))
        mean[corner, bench, vctrl] = (rise + fall) / 2

    for corner in args.corner:
        low, high = mean.get((corner, "clock", VCTRL[0])), mean.get((corner, "clock", VCTRL[-1]))
        if low and high:
            print(f"{corner}: Dc({VCTRL[0]} V) / Dc({VCTRL[-1]} V) = {low / high:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
