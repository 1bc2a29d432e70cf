# ==============================================================================
# __main__.py
# Characterises the row cells and writes their Liberty
# ==============================================================================

from __future__ import annotations

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from splitdelay import corners as corner_file
from splitdelay import spec as spec_module
from splitdelay.report import command_without_jobs
from splitdelay.spice import JOBS, log_error, subcircuit_calls
from splitdelay.characterise import liberty, measure, verilog, waveform
from splitdelay.characterise.cells import CELLS, deck_groups
from splitdelay.characterise.measure import CharError
from splitdelay.netlist import NetlistError, ports

LIBRARY = "splitdelay"

LIBRARY_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^\s")]+)"?\s*\)', re.MULTILINE)
MODULE       = re.compile(r"^\s*module\s+(\w+)", re.MULTILINE)

SEQUENTIAL = ("constraint", "pulse")

# Added to a bisected setup or hold boundary, so that the latch works at the
# value given with room for the simulator's step
MARGIN_NS       = 0.002
MARGIN_SHARE    = 0.05


def margin(boundary_ns):
    return MARGIN_NS + MARGIN_SHARE * abs(boundary_ns)


def read_netlist(folder, cell):
    path = Path(folder) / f"{cell.name}.spice"
    try:
        found = ports(path, cell.name)
    except NetlistError as error:
        raise CharError(str(error)) from None
    if tuple(found) != cell.ports:
        raise CharError(f"{path}: ports {' '.join(found)}, expected {' '.join(cell.ports)}")
    text, _ = subcircuit_calls(path.read_text())
    return text


def area(cell, template):
    sites = template["tap_sites"] if cell.name == "sds_tap" else template["stage_sites"]
    return sites * template["site_width"] * template["height"]


def label(key):
    """A run's key as a path: corner, cell, then what it measures."""
    words = []
    for part in key:
        if isinstance(part, tuple):
            words.append("_".join(f"{arc.related}_{arc.pin}" for arc in part))
        else:
            words.append(str(part))
    return "/".join(words)


def when(levels):
    return " & ".join(pin if level else f"!{pin}" for pin, level in levels)


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def held_names(path, pattern):
    """Names that an existing output file holds, none when there is no file."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        return []
    except UnicodeDecodeError as error:
        raise CharError(f"{path}: not text, byte {error.start} is not UTF-8, "
                        "so it is left as it is") from None
    except OSError as error:
        raise CharError(f"{path}: cannot read ({error.strerror}), so it is left as it is") from None
    return pattern.findall(text)


def check_outputs(lib_dir, model_dir, corners, cells):
    """Refuses a run that would replace a library or a model holding cells
    that it does not characterise."""
    names = [cell.name for cell in cells]
    for corner in corners:
        path = lib_dir / f"{LIBRARY}_{corner.name}.lib"
        left = [name for name in held_names(path, LIBRARY_CELL) if name not in names]
        if left:
            raise CharError(f"{path} also holds {' '.join(dict.fromkeys(left))}, which --cells "
                            "leaves out. Name them too or give another --lib.")
    for name in names:
        path = model_dir / f"{name}.v"
        left = [module for module in held_names(path, MODULE) if module != name]
        if left:
            raise CharError(f"{path} also holds module {' '.join(dict.fromkeys(left))}, which "
                            "this run does not characterise. Give another --verilog.")


# ------------------------------------------------------------------------------
# One cell at one corner
# ------------------------------------------------------------------------------

def plan(cell, corner, netlist, out, shape=waveform.RAMP):
    """Every run of the cell at the corner, as (key, function)."""
    base = Path(out) / corner.name / cell.name
    runs = []
    states = cell.states
    runs.append((("leakage",), lambda: measure.run_leakage(base / "leakage", cell, corner,
                                                           netlist, states)))
    for pin in cell.inputs:
        runs.append((("capacitance", pin),
                     lambda pin=pin: measure.run_capacitance(base / f"cap_{pin}", cell, pin,
                                                             corner, netlist, shape)))
    for arcs in deck_groups(cell):
        name = "_".join(f"{arc.related}_{arc.pin}" for arc in arcs)
        for i, slew in enumerate(measure.SLEWS_NS):
            for j, load in enumerate(measure.LOADS_PF):
                folder = base / name / f"s{i}_l{j}"
                runs.append((("arcs", arcs, i, j),
                             lambda arcs=arcs, folder=folder, slew=slew, load=load:
                             measure.run_arcs(folder, cell, arcs, corner, slew, load, netlist,
                                              shape)))
    if cell.latch:
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                folder = base / f"{kind}_{edge}"
                runs.append((("constraint", kind, edge),
                             lambda kind=kind, edge=edge, folder=folder:
                             measure.run_constraint(folder, cell, corner, kind, edge, netlist,
                                                    shape)))
        for edge in ("rise", "fall"):
            folder = base / f"pulse_{edge}"
            runs.append((("pulse", edge),
                         lambda edge=edge, folder=folder:
                         measure.run_pulse(folder, cell, corner, edge, netlist, shape)))
    return runs


def assemble(cell, corner, found):
    """The Liberty figures of one cell at one corner from its runs."""
    leakage = dict(zip([when(state) for state in cell.states], found[("leakage",)]))
    mean_leak = sum(leakage.values()) / len(leakage)
    result = {"leakage": leakage, "capacitance": {}, "arcs": {}, "internal": {},
              "constraints": {}, "counts": {}, "pulse": None}
    for pin in cell.inputs:
        result["capacitance"][pin] = found[("capacitance", pin)]
    for arcs in deck_groups(cell):
        for arc in arcs:
            grid = [[found[("arcs", arcs, i, j)][arc] for j in range(len(measure.LOADS_PF))]
                    for i in range(len(measure.SLEWS_NS))]
            result["arcs"][(arc.related, arc.pin)] = grid
            # Leakage over each energy window is taken off; the loads' C·V² already is
            rise = [[point.energy_rise - mean_leak * point.window_rise * 1e-6 for point in row]
                    for row in grid]
            fall = [[point.energy_fall - mean_leak * point.window_fall * 1e-6 for point in row]
                    for row in grid]
            result["internal"][(arc.related, arc.pin)] = (rise, fall)
    if cell.latch:
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                boundary, runs = found[("constraint", kind, edge)]
                result["constraints"][(kind, edge)] = boundary + margin(boundary)
                result["counts"][(kind, edge)] = (boundary, runs)
        widths = {edge: found[("pulse", edge)] for edge in ("rise", "fall")}
        widest = max(width for width, _ in widths.values())
        result["pulse"] = widest + margin(widest)
        for edge, (width, runs) in widths.items():
            result["counts"][("pulse", edge)] = (width, runs)
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.characterise")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss"])
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/char"))
    parser.add_argument("--lib", type=Path, default=Path("build/lib"))
    parser.add_argument("--spec", type=Path, default=Path("spec/sampler.toml"))
    parser.add_argument("--config", type=Path, default=waveform.CONFIG,
                        help="the signoff configuration whose [models] waveform is the input edge")
    parser.add_argument("--models", type=Path, default=Path("verilog"),
                        help="the Verilog models whose specify blocks are rewritten")
    parser.add_argument("--verilog", type=Path, default=Path("build/verilog"),
                        help="where the models with new specify blocks go")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j needs at least one worker")
    command = command_without_jobs("splitdelay.characterise",
                                   argv if argv is not None else sys.argv[1:])

    try:
        template = spec_module.load(args.spec).template
        shape = waveform.load(args.config)
        known = corner_file.load()
        corners = []
        for name in args.corner:
            if name not in known:
                raise CharError(f"no corner {name} in the locked limits")
            corners.append(known[name])
        cells = []
        for name in args.cells:
            if name not in CELLS:
                raise CharError(f"no cell {name}")
            cells.append(CELLS[name])
        check_outputs(args.lib, args.verilog, corners, cells)
        netlists = {cell.name: read_netlist(args.netlists, cell) for cell in cells}
        models = {}
        for cell in cells:
            source = args.models / f"{cell.name}.v"
            try:
                models[cell.name] = source.read_text()
            except OSError as error:
                raise CharError(f"{source}: {error.strerror}") from None
    except (CharError, corner_file.CornerError, spec_module.SpecError,
            waveform.WaveformError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    todo = []
    for corner in corners:
        for cell in cells:
            for key, run in plan(cell, corner, netlists[cell.name], args.out, shape):
                todo.append(((corner.name, cell.name) + key, run))
    found, failed, busy = {}, [], []
    started = time.monotonic()

    def timed(run):
        begin = time.monotonic()
        try:
            return run()
        finally:
            busy.append(time.monotonic() - begin)

    # Bisections run one transient after another, so they start first
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for key, run in sorted(todo, key=lambda item: item[0][2] not in SEQUENTIAL):
            futures[key] = pool.submit(timed, run)
        for key, _ in todo:
            future = futures[key]
            try:
                found[key] = future.result()
            except CharError as error:
                failed.append((key, error))
    elapsed = time.monotonic() - started

    # The first failure in plan order and its ngspice error stand for the rest
    if failed:
        key, error = failed[0]
        print(f"characterise: {len(failed)} of {len(todo)} runs failed, the first "
              f"{label(key)}: {error}", file=sys.stderr)
        line = None if error.folder is None else log_error(error.folder)
        if line:
            print(f"characterise: {error.folder / 'ngspice.log'}: {line}", file=sys.stderr)
        return 1

    args.lib.mkdir(parents=True, exist_ok=True)
    typical, libraries = {}, {}
    for corner in corners:
        entries = []
        for cell in cells:
            mine = {key[2:]: value for key, value in found.items()
                    if key[0] == corner.name and key[1] == cell.name}
            result = assemble(cell, corner, mine)
            entries.append((cell, area(cell, template), result))
            if corner is corners[0]:
                typical[cell.name] = result
        path = args.lib / f"{LIBRARY}_{corner.name}.lib"
        libraries[path] = liberty.library(f"{LIBRARY}_{corner.name}", corner,
                                          f"splitdelay.characterise ({command})", entries)

    # Verilog models carry the first corner's delays
    args.verilog.mkdir(parents=True, exist_ok=True)
    texts = {}
    for cell in cells:
        try:
            texts[cell.name] = verilog.with_specify(
                models[cell.name], verilog.specify(cell, typical[cell.name], corners[0].name))
        except CharError as error:
            print(f"characterise: {cell.name}.v: {error}", file=sys.stderr)
            return 1
    for name, body in libraries.items():
        name.write_text(body)
        print(name)
    for cell in cells:
        path = args.verilog / f"{cell.name}.v"
        path.write_text(texts[cell.name])
        print(path)
    print(f"characterise: {len(todo)} runs, {elapsed:.0f} s on {args.jobs} workers, "
          f"{sum(busy) / 60:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
