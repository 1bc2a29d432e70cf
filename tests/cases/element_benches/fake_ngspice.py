# ==============================================================================
# fake_ngspice.py
# Stand-in simulator for the command bench tests
# ==============================================================================

import json
import os
import re
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Case and run
# ------------------------------------------------------------------------------

if sys.argv[1:] != ["-b", "deck.spice"]:
    print(f"fake ngspice: unexpected arguments {sys.argv[1:]}")
    sys.exit(2)

case = json.loads(Path(os.environ["FAKE_NGSPICE_CASE"]).read_text())
deck = Path("deck.spice").read_text()
found = re.search(r"^VC vctrl vss (\S+)$", deck, re.MULTILINE)
run = f"{float(found.group(1)):.2f}" if found else "data"
if run not in case["runs"]:
    print(f"fake ngspice: the case has no run {run}")
    sys.exit(3)

# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

print(f"Circuit: {deck.splitlines()[0]}")
print()
print(case.get("text", ""))
print("  Measurements for Transient Analysis")
print()
for name, value in case["runs"][run].items():
    print(f"{name:20s}=  {value} targ=  1.078848e-08 trig=  1.062691e-08")
print()
print("Total analysis time (seconds) = 0.1")
sys.exit(1 if run in case.get("failing", []) else 0)
