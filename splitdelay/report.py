# ==============================================================================
# report.py
# Markdown tables and file digests of the reports
# ==============================================================================

from __future__ import annotations

import hashlib
import re
import shlex
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------
# Tables and figures
# ------------------------------------------------------------------------------

def markdown_table(head, rows, right=None):
    right = set(range(1, len(head))) if right is None else set(right)
    cells = [head] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(head))]

    def line(row):
        return "| " + " | ".join(cell.rjust(width) if column in right else cell.ljust(width)
                                 for column, (cell, width) in enumerate(zip(row, widths))) + " |"

    rule = "|" + "|".join(("-" * (width + 1) + ":") if column in right else ("-" * (width + 2))
                          for column, width in enumerate(widths)) + "|"
    return [line(cells[0]), rule] + [line(row) for row in cells[1:]]


def corner_table(corners):
    return markdown_table(
        ["Corner", "Models", "Supply (V)", "Temperature (C)", "VCTRL (V)"],
        [[corner.name, corner.section, f"{corner.vdd:.1f}", f"{corner.temp:g}", f"{corner.vctrl:.2f}"]
         for corner in corners],
        right=(2, 3, 4))


def signed(value, digits):
    return f"{round(value, digits) + 0.0:+.{digits}f}"


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def shown(path, root=None):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT if root is None else root))
    except ValueError:
        return str(path)


def command_without_jobs(module, argv):
    """python3 -m module with its arguments, less -j or --jobs and its value,
    so that a file written by the command does not change with the machine."""
    words, skip = [], False
    for word in argv:
        if skip:
            skip = False
        elif word in ("-j", "--jobs"):
            skip = True
        elif not re.match(r"(-j\d+|--jobs=)", word):
            words.append(word)
    return shlex.join(["python3", "-m", module, *words])
