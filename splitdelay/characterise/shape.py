# ==============================================================================
# shape.py
# Library input edge shape, taken from a data element's output in the array
# ==============================================================================

from __future__ import annotations

import argparse
import math
import re
import resource
import shlex
import sys
import tomllib
from pathlib import Path

from splitdelay import corners as corner_file
from splitdelay.characterise import waveform
from splitdelay.characterise.__main__ import read_netlist
from splitdelay.characterise.cells import CELLS
from splitdelay.characterise.measure import CharError, header, pwl, tail
from splitdelay.characterise.waveform import MIDDLE, SLEW_HIGH, SLEW_LOW, WaveformError
from splitdelay.spice import SpiceError, run_each, simulate

SHARES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99)

LIBRARY_CORNER = "tt"
DIGITS         = 4

# Chain stimulus, a straight ramp from rail to rail
RAMP_NS        = 0.06
RISE_AT_NS     = 0.3
SPACING_NS     = 1.5
STEP_PS        = 5.0
CHAIN          = 4
MEASURED       = 3

KINDS = ("data", "clock")
EDGES = ("rise", "fall")

CHAIN_CELLS = {
    "data":  ("sds_data_delay", "sds_sample_latch"),
    "clock": ("sds_clock_delay", "sds_sample_latch", "sds_deskew_latch"),
}


class ShapeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fall_at_ns():
    return RISE_AT_NS + SPACING_NS


def stop_ns():
    return fall_at_ns() + SPACING_NS


def ramps(supply, start_level):
    """PWL corners of an input that toggles at RISE_AT_NS and again at fall_at_ns()."""
    level = supply * start_level
    points = [(0.0, level)]
    for start in (RISE_AT_NS, fall_at_ns()):
        points += [(start, level), (start + RAMP_NS, supply - level)]
        level = supply - level
    return points


def share_name(edge, share):
    return f"{edge}_{round(share * 100):02d}"


def share_measures(signal, supply):
    """Crossings of each share on the rising edge and, as 1 - v / VDD, on the falling one."""
    lines = []
    for edge, after in (("rise", RISE_AT_NS), ("fall", fall_at_ns())):
        for share in SHARES:
            level = share * supply if edge == "rise" else (1 - share) * supply
            lines.append(f".meas tran {share_name(edge, share)} when v({signal})={level:.6g} "
                         f"{edge}=1 td={after:.6g}n")
    return lines


def measure_names():
    return [share_name(edge, share) for edge in EDGES for share in SHARES]


def data_chain(corner):
    lines = header(f"data chain for the input edge shape, {corner.name}", corner)
    lines += [pwl("A", "d0", ramps(corner.vdd, 0)),
              pwl("AN", "d0_n", ramps(corner.vdd, 1)), ""]

    # Elements, each tap a tracking sampling latch
    for index in range(1, CHAIN + 1):
        lines.append(f"X{index} d{index - 1} d{index - 1}_n d{index} d{index}_n vdd vss "
                     "sds_data_delay")
    for index in range(1, CHAIN):
        lines.append(f"XS{index} d{index} d{index}_n vss qs{index} vdd vss sds_sample_latch")
    return lines + [""] + share_measures(f"d{MEASURED}", corner.vdd)


def clock_chain(corner):
    lines = header(f"clock chain for the input edge shape, {corner.name}", corner)
    lines += [f"VC vctrl 0 {corner.vctrl:g}", pwl("A", "c0", ramps(corner.vdd, 0)), ""]

    # Elements, each tap clocking two latches with D held
    for index in range(1, CHAIN + 1):
        lines.append(f"X{index} c{index - 1} vctrl c{index} vdd vss sds_clock_delay")
    for index in range(1, CHAIN):
        lines += [f"XS{index} vss vdd c{index} qs{index} vdd vss sds_sample_latch",
                  f"XK{index} vss c{index} qk{index} vdd vss sds_deskew_latch"]
    return lines + [""] + share_measures(f"c{MEASURED}", corner.vdd)


def chain_deck(kind, corner):
    lines = data_chain(corner) if kind == "data" else clock_chain(corner)
    lines += tail(stop_ns(), step_ps=STEP_PS, klu=True)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_netlists(folder):
    """{cell name: netlist text} of every cell in the chains."""
    names = dict.fromkeys(name for cells in CHAIN_CELLS.values() for name in cells)
    return {name: read_netlist(folder, CELLS[name]) for name in names}


def run_chain(folder, kind, corner, netlists):
    """{edge: crossing times in ns at SHARES} of element 3's output."""
    text = "\n".join(netlists[name] for name in CHAIN_CELLS[kind])
    values = simulate(folder, chain_deck(kind, corner), {"cell.spice": text}, measure_names())
    return {edge: tuple(values[share_name(edge, share)] * 1e9 for share in SHARES)
            for edge in EDGES}


def settled(times, where):
    """Refuses a rising edge that is still short of its last share when the input falls."""
    if times["rise"][-1] >= fall_at_ns():
        raise ShapeError(f"{where}: the rising edge reaches share {SHARES[-1]:g} at "
                         f"{times['rise'][-1]:.4g} ns, after the input falls at "
                         f"{fall_at_ns():g} ns")
    return times


def run_all(out, corners, netlists):
    """{(kind, corner name): {edge: times ns}}, the ngspice transient count and the
    core seconds they took."""
    todo = [(kind, corner) for corner in corners for kind in KINDS]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results, errors = run_each(todo, lambda job: run_chain(
        Path(out) / job[1].name / job[0], job[0], job[1], netlists))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if errors:
        raise ShapeError(f"{len(errors)} of {len(todo)} runs failed, the first: {errors[0]}")
    core = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    found = {(kind, corner.name): settled(results[(kind, corner)],
                                          Path(out) / corner.name / kind)
             for kind, corner in todo}
    return found, len(todo), core


# ------------------------------------------------------------------------------
# Normalisation
# ------------------------------------------------------------------------------

def normalised(times, where):
    """Crossing times at SHARES in units of the edge's own 20% to 80% time, with
    its 50% crossing at 0."""
    times = tuple(times)
    if len(times) != len(SHARES):
        raise ShapeError(f"{where}: {len(times)} crossing times, expected {len(SHARES)}")
    for share, time in zip(SHARES, times):
        if not isinstance(time, (int, float)) or not math.isfinite(time):
            raise ShapeError(f"{where}: time at share {share:g} is {time!r}, not a number")
    for (s0, t0), (s1, t1) in zip(zip(SHARES, times), zip(SHARES[1:], times[1:])):
        if t1 <= t0:
            raise ShapeError(f"{where}: share {s1:g} at {t1:.6g} does not follow "
                             f"share {s0:g} at {t0:.6g}")
    crossing = dict(zip(SHARES, times))
    span = crossing[SLEW_HIGH] - crossing[SLEW_LOW]
    return tuple((time - crossing[MIDDLE]) / span for time in times)


def with_ends(times):
    """(time, share) points with shares 0 and 1 extended along the first and last segments."""
    points = list(zip(times, SHARES))
    (t0, s0), (t1, s1) = points[0], points[1]
    start = t0 - s0 * (t1 - t0) / (s1 - s0)
    (t0, s0), (t1, s1) = points[-2], points[-1]
    end = t1 + (1 - s1) * (t1 - t0) / (s1 - s0)
    return [(start, 0.0)] + points + [(end, 1.0)]


def library_shape(rise, fall):
    """The mean of two normalised edges, starting at time 0 and rounded."""
    mean = [(a + b) / 2 for a, b in zip(rise, fall)]
    points = with_ends(mean)
    start = points[0][0]
    shape = [(round(time - start, DIGITS), share) for time, share in points]
    try:
        return waveform.check(shape, "library shape")
    except WaveformError as error:
        raise ShapeError(str(error)) from None


# ------------------------------------------------------------------------------
# Difference from the shape
# ------------------------------------------------------------------------------

def difference(times, shape):
    """Largest share difference at equal normalised time and largest time difference
    at equal share, in % of the 20% to 80% time, of a normalised edge against the shape.
    Both are taken over the edge's measured span only."""
    unit = waveform.scaled(shape, 1.0)
    edge = list(zip(times, SHARES))
    first, last = times[0], times[-1]
    instants = list(times) + [time for time, _ in unit if first < time < last]
    share_gap = max(abs(waveform.share_at(edge, time) - waveform.share_at(unit, time))
                    for time in instants)
    time_gap = max(abs(time - waveform.crossing(unit, share)) for time, share in edge)
    return share_gap, 100 * time_gap


# ------------------------------------------------------------------------------
# Signoff configuration
# ------------------------------------------------------------------------------

TABLE  = re.compile(r"""^\s*\[\[?\s*[A-Za-z_"'][\w.\-"' ]*\]\]?\s*(#.*)?$""")
MODELS = re.compile(r"^\s*\[\s*models\s*\]\s*(#.*)?$")
LINE   = re.compile(r"^(\s*)waveform\s*=")


def shape_line(shape):
    body = ", ".join(f"[{time!r}, {share!r}]" for time, share in shape)
    return f"waveform = [{body}]"


def parsed(text, path):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ShapeError(f"{path}: not TOML ({error})") from None


def waveform_line(path):
    """The file's text, split at newlines, and the index of its one [models] waveform line."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise ShapeError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise ShapeError(f"{path}: not UTF-8 at byte {error.start}") from None
    lines = text.split("\n")
    headers = [index for index, line in enumerate(lines) if MODELS.match(line)]
    if not headers:
        raise ShapeError(f"{path}: no [models] table")
    if len(headers) > 1:
        raise ShapeError(f"{path}: [models] is opened {len(headers)} times")
    found = []
    for index in range(headers[0] + 1, len(lines)):
        if TABLE.match(lines[index]):
            break
        if LINE.match(lines[index]):
            found.append(index)
    if not found:
        raise ShapeError(f"{path}: no line starting 'waveform = ' in [models]")
    if len(found) > 1:
        raise ShapeError(f"{path}: {len(found)} lines starting 'waveform = ' in [models], "
                         "expected one")
    parsed(text, path)
    return lines, found[0]


def write_shape(path, shape):
    """Replaces the [models] waveform line and leaves every other byte of the file."""
    lines, index = waveform_line(path)
    old = lines[index]
    ending = "\r" if old.endswith("\r") else ""
    lines[index] = LINE.match(old).group(1) + shape_line(shape) + ending
    text = "\n".join(lines)

    # A waveform that ran over several lines leaves a broken file, so nothing is written
    try:
        found = waveform.check(parsed(text, path)["models"]["waveform"])
    except (ShapeError, WaveformError, KeyError, TypeError):
        raise ShapeError(f"{path}: the [models] waveform does not read back from one "
                         "line, so the file is left as it is") from None
    if found != tuple(shape):
        raise ShapeError(f"{path}: the [models] waveform reads back as another shape, "
                         "so the file is left as it is")
    Path(path).write_bytes(text.encode("utf-8"))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

ELEMENTS = {"data": "sds_data_delay", "clock": "sds_clock_delay"}


def report(shape, figures, runs, core_s, command):
    lines = [
        "# Library input edge shape",
        "",
        f"The shape is the mean of the rising and falling output of data element {MEASURED} "
        f"in a chain of {CHAIN} at {LIBRARY_CORNER}. Each tap loads a sampling latch that is "
        f"tracking, and the chain is driven by a straight {RAMP_NS * 1000:g} ps ramp from rail "
        "to rail. Time is in units of the 20% to 80% time.",
        "",
        "| time | share |",
        "|-----:|------:|",
    ]
    lines += [f"| {time:.4f} | {share:g} |" for time, share in shape]
    lines += [
        "",
        "## Difference from the shape",
        "",
        "Each edge is normalised in the same way. The clock chain runs at the corner's "
        "VCTRL, each tap clocking a sampling and a deskew latch. The share difference is "
        "the largest at equal normalised time, and the time difference is the largest at "
        "equal share, in % of the 20% to 80% time.",
        "",
        "| corner | element | edge | share difference | time difference, % |",
        "|--------|---------|------|-----------------:|-------------------:|",
    ]
    for (kind, corner, edge), (share_gap, time_gap) in figures.items():
        lines.append(f"| {corner} | {ELEMENTS[kind]} | {edge} | {share_gap:.4f} | "
                     f"{time_gap:.2f} |")
    lines += [
        "",
        f"The figures come from {runs} ngspice transients, which took {core_s:.1f} s of "
        "core time in all.",
        "",
        "It was made with this command.",
        "",
        "```",
        command,
        "```",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.characterise.shape")
    parser.add_argument("--out", type=Path, default=Path("build/shape"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--write", type=Path,
                        help="signoff configuration whose [models] waveform line is replaced")
    parser.add_argument("--report", type=Path)
    args = parser.parse_args(argv)
    words = argv if argv is not None else sys.argv[1:]
    command = "python3 -m splitdelay.characterise.shape " + " ".join(
        shlex.quote(str(word)) for word in words)

    try:
        known = corner_file.load()
        if LIBRARY_CORNER not in known:
            raise ShapeError(f"no corner {LIBRARY_CORNER} in the locked limits")
        if args.write is not None:
            waveform_line(args.write)
        netlists = read_netlists(args.netlists)
        found, runs, core = run_all(args.out, list(known.values()), netlists)

        # Shape from the data chain at the library corner
        edges = {}
        for (kind, corner), times in found.items():
            for edge in EDGES:
                edges[(kind, corner, edge)] = normalised(
                    times[edge], f"{args.out / corner / kind}: {edge}")
        shape = library_shape(edges[("data", LIBRARY_CORNER, "rise")],
                              edges[("data", LIBRARY_CORNER, "fall")])
        figures = {key: difference(times, shape) for key, times in edges.items()}

        if args.write is not None:
            write_shape(args.write, shape)
    except (ShapeError, CharError, SpiceError, corner_file.CornerError) as error:
        print(f"shape: {error}", file=sys.stderr)
        return 1

    print(shape_line(shape))
    for (kind, corner, edge), (share_gap, time_gap) in figures.items():
        print(f"{corner} {kind} {edge}: share difference {share_gap:.4f}, "
              f"time difference {time_gap:.2f} %")
    if args.report is not None:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(report(shape, figures, runs, core, command))
        print(args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
