# ==============================================================================
# sds_tap.py
# Well and substrate tie slice with supply decoupling
# ==============================================================================

from splitdelay.layout import tech
from splitdelay.layout import devices as dev
from splitdelay.layout.devices import sizes
from splitdelay.layout.template import Slice


def build(layout, spec, devices=None):
    t = spec.template
    cell = Slice(layout, "sds_tap", t, "tap_sites")
    cell.frame()

    # NMOS gate capacitor between the rails
    w, l, ng = sizes(devices, "MDC", (1.90, 0.60, 1))
    length = 0.68 + (ng - 1) * (0.50 + l) + ng * l
    x = round((cell.width - length) / 2 / 0.005) * 0.005
    cap = dev.mos(cell, "MDC", "nmos", w, l, ng, x, cell.nmos_top - w / ng)
    for column in cap.diffusion:
        dev.strip(cell, column, 0.0, cap.top)
    gate = cap.gate_centre()
    cell.rect(tech.GATPOLY, cap.gates[0][0], cap.top, cap.gates[-1][1], 4.05)
    dev.poly_contact(cell, gate, 3.90, 0.26, 0.35)
    dev.strip(cell, gate, 3.90, cell.height)

    cell.finish()
    return cell
