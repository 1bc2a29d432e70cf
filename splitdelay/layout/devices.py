# ==============================================================================
# devices.py
# Kit transistors, contacts and vias on a slice
# ==============================================================================

from dataclasses import dataclass

import klayout.db as db

from splitdelay.layout import tech
from splitdelay.layout.tech import um
from splitdelay.layout.template import (CONT, METAL1_WIDTH, METAL_WIDTH, PAD, POLY_CONT, VIA,
                                        VIA_END, VIA_SIDE)

# Metal2 lanes as wide as the via pads across them, so that no notch is left
LANE = VIA + 2 * VIA_SIDE


@dataclass
class Mos:
    """Geometry of one placed transistor, in um."""
    name: str
    kind: str
    x: float
    y: float
    w: float
    ng: int
    diffusion: list      # x centres of the contact columns, left to right
    gates: list          # (x_left, x_right) of each finger
    bottom: float        # channel bottom edge
    top: float           # channel top edge

    @property
    def finger(self):
        return self.w / self.ng

    def column(self, index):
        return self.diffusion[index]

    def gate_centre(self, index=0):
        left, right = self.gates[index]
        return (left + right) / 2


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

def mos(cell, name, kind, w, l, ng, x, y):
    """Place an nmosHV or pmosHV PCell, flattened, with its channel's
    lower left corner at (x, y)."""
    tech.load_pcells()
    pcell = "nmosHV" if kind == "nmos" else "pmosHV"
    params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": int(ng)}
    variant = cell.layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"{pcell} PCell could not be made")

    # diffusion inside the side edges
    active = variant.bbox_per_layer(cell.layer(tech.ACTIV))
    if active.empty():
        raise RuntimeError(f"{name}: {pcell} PCell has no Activ")
    cell.hold(name, kind, x + active.left * tech.DBU, x + active.right * tech.DBU)

    offset = db.Trans(um(x), um(y))
    diffusion, gates = [], []
    for index in cell.layout.layer_indexes():
        info = cell.layout.get_info(index)
        key = (info.layer, info.datatype)
        for shape in variant.shapes(index).each():
            if shape.is_text() or key in tech.PCELL_DROPPED:
                continue
            if key == tech.HEATTRANS and not shape.is_box():
                continue
            cell.cell.shapes(cell.layer(key)).insert(shape.polygon.transformed(offset))
            box = shape.bbox()
            if key == tech.CONT and box.bottom == variant.bbox_per_layer(index).bottom:
                diffusion.append(x + box.center().x * tech.DBU)
            if key == tech.GATPOLY:
                gates.append((x + box.left * tech.DBU, x + box.right * tech.DBU))
    cell.layout.delete_cell(variant.cell_index())
    diffusion = sorted(set(round(value, 4) for value in diffusion))
    gates.sort()
    if len(diffusion) != ng + 1 or len(gates) != ng:
        raise RuntimeError(f"{name}: unexpected {pcell} geometry")
    return Mos(name, kind, x, y, w, ng, diffusion, gates, y, y + w / ng)


def chain(cell, devices, names, kind, default, x, y=None):
    """Several schematic devices as the fingers of one PCell, left to right,
    sharing the diffusion between neighbours. Every finger must have the
    same width and length."""
    found = [sizes(devices, name, default) for name in names]
    for name, (w, l, ng) in zip(names, found):
        if ng != 1:
            raise ValueError(f"{name} is drawn as one finger of a chain, not ng = {ng}")
    w, l, _ = found[0]
    for name, (other_w, other_l, _) in zip(names, found):
        if abs(other_w - w) > 1e-9 or abs(other_l - l) > 1e-9:
            raise ValueError(f"{' '.join(names)} share a diffusion and must be equal in size "
                             f"({names[0]} is {w:g}/{l:g}, {name} is {other_w:g}/{other_l:g})")
    if y is None:
        y = cell.nmos_top - w if kind == "nmos" else cell.pmos_bottom
    return mos(cell, "/".join(names), kind, w * len(names), l, len(names), x, y)


def strip(cell, x, y1, y2):
    """Vertical Metal1 strip of minimum width, as over a contact column."""
    cell.rect(tech.METAL1, x - METAL1_WIDTH / 2, y1, x + METAL1_WIDTH / 2, y2)


# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------

def poly_contact(cell, x, y, metal_width=0.26, metal_height=0.35):
    pad = CONT + 2 * POLY_CONT
    cell.centred(tech.GATPOLY, x, y, pad, pad)
    cell.centred(tech.CONT, x, y, CONT, CONT)
    cell.centred(tech.METAL1, x, y, metal_width, metal_height)


def via1(cell, x, y, vertical=True):
    _via(cell, tech.VIA1, tech.METAL1, tech.METAL2, x, y, vertical)


def via2(cell, x, y, vertical=True):
    _via(cell, tech.VIA2, tech.METAL2, tech.METAL3, x, y, vertical)


def via3(cell, x, y, vertical=True):
    _via(cell, tech.VIA3, tech.METAL3, tech.METAL4, x, y, vertical)


def _via(cell, cut, lower, upper, x, y, vertical):
    cell.centred(cut, x, y, VIA, VIA)
    along, across = VIA + 2 * VIA_END, VIA + 2 * VIA_SIDE
    for metal in (lower, upper):
        if vertical:
            cell.centred(metal, x, y, max(across, METAL_WIDTH), along)
        else:
            cell.centred(metal, x, y, along, max(across, METAL_WIDTH))


def stack(cell, x, y, top="Metal3"):
    """Via stack from Metal1 up to the named metal, with square pads."""
    cell.centred(tech.METAL1, x, y, 0.30, 0.30)
    cell.centred(tech.VIA1, x, y, VIA, VIA)
    cell.centred(tech.METAL2, x, y, 0.38, 0.38)
    if top == "Metal2":
        return
    cell.centred(tech.VIA2, x, y, VIA, VIA)
    cell.centred(tech.METAL3, x, y, PAD, PAD)


def gate_pin(cell, net, x, track, contact):
    """Metal3 pin on a track, stacked down to Metal1 and up to a gate
    contact at the same x."""
    stack(cell, x, track)
    cell.rect(tech.METAL1, x - 0.15, track, x + 0.15, contact)
    cell.pin("Metal3", net, x - 0.48, track - 0.10, x + 0.48, track + 0.10)


# ------------------------------------------------------------------------------
# Schematic sizes
# ------------------------------------------------------------------------------

def sizes(devices, name, default):
    """Size of a schematic device as (w, l, ng), or the default before the
    schematic is exported."""
    if devices is None:
        return default
    for key in (name, "M" + name):
        if key in devices:
            device = devices[key]
            return device["w"], device["l"], device["ng"]
    raise KeyError(f"device {name} is not in the schematic")


# ------------------------------------------------------------------------------
# Wiring within a slice
# ------------------------------------------------------------------------------

def metal2(cell, points):
    """Metal2 path of minimum width through the given corners."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        cell.rect(tech.METAL2, min(x1, x2) - LANE / 2, min(y1, y2) - LANE / 2,
                  max(x1, x2) + LANE / 2, max(y1, y2) + LANE / 2)


def metal1(cell, points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        half = METAL1_WIDTH / 2
        cell.rect(tech.METAL1, min(x1, x2) - half, min(y1, y2) - half,
                  max(x1, x2) + half, max(y1, y2) + half)


def shared_gate(cell, n, p, index, y):
    """One gate through both devices, contacted in the middle zone."""
    left, right = n.gates[index]
    cell.rect(tech.GATPOLY, left, cell.nmos_top, right, cell.pmos_bottom)
    poly_contact(cell, (left + right) / 2, y)


def split_gate(cell, device, index, y):
    """Gate of one device only, contacted on its own side of the middle zone."""
    left, right = device.gates[index]
    if device.kind == "nmos":
        cell.rect(tech.GATPOLY, left, device.top, right, y)
    else:
        cell.rect(tech.GATPOLY, left, y, right, device.bottom)
    poly_contact(cell, (left + right) / 2, y)


def to_rails(cell, n, p, columns):
    for index in columns:
        strip(cell, n.column(index), 0.0, n.top)
        strip(cell, p.column(index), p.bottom, cell.height)


def drains(cell, n, p, columns):
    for index in columns:
        strip(cell, n.column(index), n.bottom, p.top)
