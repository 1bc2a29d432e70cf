# ==============================================================================
# template.py
# Slice template: site, rails, wells, implants and ties
# ==============================================================================

import klayout.db as db

from splitdelay.layout import tech
from splitdelay.layout.tech import um

# ------------------------------------------------------------------------------
# Drawing rules (um)
# ------------------------------------------------------------------------------

CONT          = 0.16
CONT_SPACE    = 0.20   # rows of more than four contacts
ACTIV_CONT    = 0.07
POLY_CONT     = 0.07
VIA           = 0.19
VIA_END       = 0.05   # endcap enclosure, both metals
VIA_SIDE      = 0.01
METAL1_WIDTH  = 0.16
METAL_WIDTH   = 0.20   # Metal2 to Metal5
PAD           = VIA + 2 * VIA_END
THICKGATEOX_OVERHANG = 0.31
STRAP_INSET   = 0.30   # tie straps, half the wide-metal space from the edge

# Device diffusion inside the side edges (um, kit rule). The cell is also
# checked alone, where its NWell and ThickGateOx stop at the edge.
EDGE_CLEARANCE = {
    "pmos": (0.62, "NW.c1"),
    "nmos": (0.27, "TGO.a"),
}


class LayoutError(ValueError):
    """Template that cannot hold a cell's devices."""


def _show(value):
    return f"{round(value, 3):g}"


class Slice:
    """One row cell on the library site, drawn from the spec's template."""

    def __init__(self, layout, name, template, width_field):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.t = template
        self.width_field = width_field
        self.sites = template[width_field]
        self.width = round(self.sites * template["site_width"], 4)
        self.height = template["height"]
        self.nmos_top = template["nmos_gate"][1]
        self.pmos_bottom = template["pmos_gate"][0]
        self._layers = {}

    # --------------------------------------------------------------------------
    # Primitives
    # --------------------------------------------------------------------------

    def layer(self, spec):
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    def rect(self, spec, x1, y1, x2, y2):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layer(spec)).insert(box)
        return box

    def centred(self, spec, x, y, width, height):
        return self.rect(spec, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layer(spec)).insert(db.Text(text, db.Trans(um(x), um(y))))

    def pin(self, metal, net, x1, y1, x2, y2):
        drawing, pin, text = tech.METALS[metal]
        self.rect(drawing, x1, y1, x2, y2)
        self.rect(pin, x1, y1, x2, y2)
        self.label(text, net, (x1 + x2) / 2, (y1 + y2) / 2)

    # --------------------------------------------------------------------------
    # Device fit
    # --------------------------------------------------------------------------

    def hold(self, device, kind, left, right):
        """Refuse a device whose diffusion, from left to right in um, comes
        closer to a side edge than the kit allows."""
        clearance, rule = EDGE_CLEARANCE[kind]
        if um(left) < um(clearance):
            side, edge, limit = "left", f"starts at x = {_show(left)} um, before", clearance
        elif um(right) > um(self.width) - um(clearance):
            side, edge, limit = "right", f"ends at x = {_show(right)} um, past", self.width - clearance
        else:
            return
        raise LayoutError(
            f"{self.name}: {device} ({kind}) diffusion {edge} x = {_show(limit)} um, "
            f"{_show(clearance)} um ({rule}) inside the {side} edge of the "
            f"{_show(self.width)} um wide cell (template.{self.width_field} = "
            f"{self.sites} sites of {_show(self.t['site_width'])} um)")

    # --------------------------------------------------------------------------
    # Frame: boundary, wells, implants, oxide, rails and ties
    # --------------------------------------------------------------------------

    def frame(self):
        t, w, h = self.t, self.width, self.height
        half = t["rail_width"] / 2

        self.rect(tech.PR_BOUNDARY, 0, 0, w, h)
        self.rect(tech.NWELL, 0, t["nwell_bottom"], w, h + t["nwell_overhang"])
        self.rect(tech.PSD, 0, t["psd_pmos"][0], w, t["psd_pmos"][1])
        self.rect(tech.PSD, 0, t["psd_tie"][0], w, t["psd_tie"][1])
        self.rect(tech.THICKGATEOX, 0, -THICKGATEOX_OVERHANG, w, h + THICKGATEOX_OVERHANG)

        self.pin("Metal1", "VSS", 0, -half, w, half)
        self.pin("Metal1", "VDD", 0, h - half, w, h + half)

        self.tie(t["substrate_tie"], rail_y=0.0)
        self.tie(t["well_tie"], rail_y=h)

    def tie(self, span, rail_y):
        inset = self.t["tie_inset"]
        bottom, top = span
        x1, x2 = inset, self.width - inset
        y = self._tie_row(x1, x2, bottom, top)

        # strap from the contacts to the rail, kept off the side edges
        half = self.t["rail_width"] / 2
        low = min(y - CONT / 2, rail_y - half)
        high = max(y + CONT / 2, rail_y + half)
        self.rect(tech.METAL1, STRAP_INSET, low, self.width - STRAP_INSET, high)

    def _tie_row(self, x1, x2, bottom, top):
        """Tie diffusion with a contact row centred on it; returns the row's y."""
        self.rect(tech.ACTIV, x1, bottom, x2, top)
        y = (bottom + top) / 2
        pitch = CONT + CONT_SPACE
        count = int((x2 - x1 - 2 * ACTIV_CONT + CONT_SPACE) // pitch)
        start = (x1 + x2) / 2 - (count * pitch - CONT_SPACE) / 2 + CONT / 2
        for index in range(count):
            self.centred(tech.CONT, start + index * pitch, y, CONT, CONT)
        return y

    def substrate_tie(self, x1, x2, bottom, top, psd_enclosure):
        """A substrate tie inside the NMOS half, under pSD, with a Metal1
        strip over its contacts; the caller joins the strip to VSS."""
        self.rect(tech.PSD, x1 - psd_enclosure, bottom - psd_enclosure,
                  x2 + psd_enclosure, top + psd_enclosure)
        y = self._tie_row(x1, x2, bottom, top)
        self.rect(tech.METAL1, x1, y - CONT / 2 - ACTIV_CONT, x2, y + CONT / 2 + ACTIV_CONT)
        return y

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    def finish(self):
        for index in self.layout.layer_indexes():
            region = db.Region(self.cell.shapes(index))
            if region.is_empty():
                continue
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) in (tech.PR_BOUNDARY,):
                continue
            texts = [shape.text for shape in self.cell.shapes(index).each() if shape.is_text()]
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region.merged())
            for text in texts:
                self.cell.shapes(index).insert(text)
