# ==============================================================================
# spice.py
# ngspice runner shared by the benches and the characteriser
# ==============================================================================

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

PDK  = "ihp-sg13g2"
JOBS = len(os.sched_getaffinity(0))

KIT_MOS = re.compile(r"^M(\S+)((?:\s+\S+){4}\s+sg13_hv_[np]mos\b)", re.IGNORECASE | re.MULTILINE)
ABORTED = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)
ERROR   = re.compile(r"^\s*error\b.*$", re.IGNORECASE | re.MULTILINE)


class SpiceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Netlist:
    path:      Path
    text:      str
    rewritten: int


def subcircuit_calls(text):
    """M lines of sg13_hv_nmos and sg13_hv_pmos as X lines, and how many were rewritten."""
    return KIT_MOS.subn(r"X\1\2", text)


# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------

def tran(step_ps, stop_ps):
    return f".tran {step_ps:g}p {stop_ps:g}p 0 {step_ps:g}p"


def control():
    return [".control", "set num_threads=1", "set rndseed=1", ".endc"]


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def parse_measures(text, names, where):
    if ABORTED.search(text):
        raise SpiceError(f"{where}: the simulation was aborted, see ngspice.log")
    values = {}
    for name in names:
        key = re.escape(name)
        if re.search(rf"\bmeasure\s+{key}\b", text, re.IGNORECASE):
            raise SpiceError(f"{where}: measure {name} failed")
        found = re.findall(rf"^\s*{key}\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
        if not found:
            raise SpiceError(f"{where}: no result for measure {name}")
        if len(set(found)) > 1:
            raise SpiceError(f"{where}: measure {name} printed different values {found}")
        try:
            value = float(found[0])
        except ValueError:
            raise SpiceError(f"{where}: measure {name} gave {found[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: measure {name} gave {found[0]!r}")
        values[name] = value
    return values


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def kit_spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(pdk_root) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"no .spiceinit at {path}")
    return path.read_text()


def simulate(folder, deck, files, names):
    """Runs deck in a fresh folder beside the kit's .spiceinit and returns its measures."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(kit_spiceinit())
    for name, text in files.items():
        (folder / name).write_text(text)
    (folder / "deck.spice").write_text(deck)

    env = dict(os.environ, PDK=PDK)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    (folder / "ngspice.log").write_text(result.stdout)
    if result.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited {result.returncode}, see ngspice.log")
    return parse_measures(result.stdout, names, folder)


def log_error(folder):
    """The first error line of a run folder's ngspice.log, or None."""
    try:
        found = ERROR.search((Path(folder) / "ngspice.log").read_text(errors="replace"))
    except OSError:
        return None
    return found.group(0).strip() if found else None


def run_each(todo, run, jobs=None):
    """run(job) for every job, jobs at a time, as ({job: result}, [error])."""
    if not todo:
        return {}, []
    workers = min(JOBS if jobs is None else jobs, len(todo))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job) for job in todo]
    results, errors = {}, []
    for job, future in zip(todo, futures):
        try:
            results[job] = future.result()
        except SpiceError as error:
            errors.append(str(error))
    return results, errors
