# ==============================================================================
# tech.py
# SG13G2 layers and the kit's device PCells
# ==============================================================================

import os
import sys

import klayout.db as db

DBU = 0.001

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
METAL2_PIN  = (10, 2)
METAL2_TEXT = (10, 25)
PSD         = (14, 0)
VIA1        = (19, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)
NWELL       = (31, 0)
THICKGATEOX = (44, 0)
VIA3        = (49, 0)
METAL4      = (50, 0)
METAL4_PIN  = (50, 2)
METAL4_TEXT = (50, 25)
HEATTRANS   = (51, 0)
VIA4        = (66, 0)
METAL5      = (67, 0)
METAL5_PIN  = (67, 2)
METAL5_TEXT = (67, 25)
PR_BOUNDARY = (189, 4)

METALS = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
    "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
    "Metal3": (METAL3, METAL3_PIN, METAL3_TEXT),
    "Metal4": (METAL4, METAL4_PIN, METAL4_TEXT),
    "Metal5": (METAL5, METAL5_PIN, METAL5_TEXT),
}

# Layers of the kit's PCells that the slice template draws itself, and
# pin shapes and texts that would read as ports or devices.
PCELL_DROPPED = {(8, 2), (5, 2), (63, 0), (31, 0), (14, 0), (44, 0), (40, 0)}


# ------------------------------------------------------------------------------
# Kit PCell library
# ------------------------------------------------------------------------------

_loaded = False


def load_pcells():
    global _loaded
    if _loaded:
        return
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (os.path.join(python, "pycell4klayout-api", "source", "python"), python):
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's SG13_dev PCell library did not register")
    _loaded = True


def um(value):
    return int(round(value / DBU))
