# ==============================================================================
# run.py
# Pre-layout delay runs of the data and clock chains
# ==============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from splitdelay import corners as corner_file  # noqa: E402
from splitdelay.bench.elements import (  # noqa: E402
    BenchError, delay_pair, largest_skew, simulate, slope, trim_point, tune_ratio,
)
from splitdelay.netlist import NetlistError, export  # noqa: E402
from splitdelay.spec import load as load_spec  # noqa: E402

JOBS = 4

# The sweep of the pre-layout record, kept so that the record can be rerun
VCTRL        = (1.2, 1.65, 1.8, 1.95, 2.5)
SLOPE_CENTRE = 1.8


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def corner_include(corner, vctrl):
    return (f".lib cornerMOShv.lib {corner.section}\n"
            f".temp {corner.temp:g}\n"
            f".param supply={corner.vdd:g} vctrl={vctrl}\n")


def run(job, out, cells):
    corner, bench, vctrl = job
    if bench == "data":
        deck, prefix, folder = "data_chain.spice", "dd", out / corner.name / "data"
    else:
        deck, prefix, folder = "clock_chain.spice", "dc", out / corner.name / f"clock_{vctrl:.2f}"
    files = {
        "corner.inc":  corner_include(corner, vctrl),
        "cells.spice": cells,
        "loads.spice": (HERE / "loads.spice").read_text(),
    }
    values = simulate(folder, (HERE / deck).read_text(), files, [f"{prefix}_rise", f"{prefix}_fall"])
    return delay_pair(values, prefix, folder)


# ------------------------------------------------------------------------------
# Sweep and table
# ------------------------------------------------------------------------------

def cell_netlist(out):
    out.mkdir(parents=True, exist_ok=True)
    return "\n".join(export(cell, out / "cells", lvs=False).read_text()
                     for cell in ("sds_data_delay", "sds_clock_delay"))


def jobs(corners):
    for corner in corners:
        yield corner, "data", 0.0
        for vctrl in VCTRL:
            yield corner, "clock", vctrl


def main(argv=None):
    known = corner_file.load()
    dt_ps = load_spec(ROOT / "spec" / "sampler.toml").timing.dt_ps
    parser = argparse.ArgumentParser(description="Pre-layout delay of the data and clock elements.")
    parser.add_argument("--corner", nargs="+", choices=list(known), default=list(known))
    parser.add_argument("--cells", type=Path, help="cell netlist to use instead of the schematics")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "prelayout")
    args = parser.parse_args(argv)

    out = args.out.resolve()
    try:
        cells = args.cells.read_text() if args.cells else cell_netlist(out)
    except (NetlistError, OSError) as error:
        print(f"run: {error}", file=sys.stderr)
        return 1

    todo = list(jobs([known[name] for name in args.corner]))
    with ThreadPoolExecutor(max_workers=min(JOBS, len(todo))) as pool:
        futures = [pool.submit(run, job, out, cells) for job in todo]
    try:
        results = [future.result() for future in futures]
    except BenchError as error:
        print(f"run: {error}", file=sys.stderr)
        return 1

    print("corner  bench  vctrl_v  rise_ps  fall_ps  mean_ps  rise-fall_ps")
    data, clock = {}, {}
    for (corner, bench, vctrl), delay in zip(todo, results):
        vctrl_text = f"{vctrl:7.2f}" if bench == "clock" else "      -"
        print(f"{corner.name:6s}  {bench:5s}  {vctrl_text}  {delay.rise:7.1f}  {delay.fall:7.1f}  "
              f"{delay.mean:7.1f}  {delay.skew:12.2f}")
        if bench == "data":
            data[corner.name] = delay
        else:
            clock.setdefault(corner.name, {})[vctrl] = delay

    for corner, points in clock.items():
        vctrl, skew = largest_skew(points)
        target = data[corner].mean + dt_ps
        trim = trim_point(points, target)
        trim_text = f"{trim:.3f} V" if trim is not None else "outside the sweep"
        print(f"{corner}: ratio {tune_ratio(points, VCTRL[0], VCTRL[-1]):.3f}, largest rise-fall "
              f"{skew:+.2f} ps at {vctrl:g} V, slope {slope(points, SLOPE_CENTRE):+.1f} ps per 0.15 V, "
              f"Dc = Dd + {dt_ps:g} ps = {target:.1f} ps at {trim_text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
