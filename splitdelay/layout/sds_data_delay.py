# ==============================================================================
# sds_data_delay.py
# Differential data element with cross-coupled keepers
# ==============================================================================

from splitdelay.layout import tech
from splitdelay.layout import devices as dev
from splitdelay.layout.devices import sizes
from splitdelay.layout.template import METAL1_WIDTH as STRIP
from splitdelay.layout.template import Slice

GATE_CONTACT = 4.50   # main inverters, merged with the finger bar
FINGER_BAR   = (4.62, 4.84)


def inverter(cell, devices, nmos, pmos, x):
    wn, ln, ngn = sizes(devices, nmos, (1.0, 0.45, 1))
    wp, lp, ngp = sizes(devices, pmos, (3.0, 0.45, 2))
    n = dev.mos(cell, nmos, "nmos", wn, ln, ngn, x, cell.nmos_top - wn / ngn)
    p = dev.mos(cell, pmos, "pmos", wp, lp, ngp, x, cell.pmos_bottom)

    # gates joined through the middle, fingers by a bar under the PMOS
    left, right = n.gates[0]
    cell.rect(tech.GATPOLY, left, cell.nmos_top, right, cell.pmos_bottom)
    cell.rect(tech.GATPOLY, p.gates[0][0], FINGER_BAR[0], p.gates[-1][1], FINGER_BAR[1])
    dev.poly_contact(cell, n.gate_centre(), GATE_CONTACT)

    rails(cell, n, p)
    dev.strip(cell, n.column(1), n.bottom, p.top)
    return n, p


def keeper(cell, devices, nmos, pmos, x):
    wn, ln, ngn = sizes(devices, nmos, (0.5, 0.45, 1))
    wp, lp, ngp = sizes(devices, pmos, (1.5, 0.45, 1))
    n = dev.mos(cell, nmos, "nmos", wn, ln, ngn, x, cell.t["nmos_gate"][0])
    p = dev.mos(cell, pmos, "pmos", wp, lp, ngp, x, cell.pmos_bottom)
    left, right = n.gates[0]
    cell.rect(tech.GATPOLY, left, n.top, right, cell.pmos_bottom)
    rails(cell, n, p)
    dev.strip(cell, n.column(1), n.bottom, p.top)
    return n, p


def rails(cell, n, p):
    """Sources to the rails: even columns are sources."""
    for index in range(0, len(n.diffusion), 2):
        dev.strip(cell, n.column(index), 0.0, n.top)
    for index in range(0, len(p.diffusion), 2):
        dev.strip(cell, p.column(index), p.bottom, cell.height)


def build(layout, spec, devices=None):
    t = spec.template
    cell = Slice(layout, "sds_data_delay", t, "stage_sites")
    cell.frame()
    column, tracks = t["column"], t["tracks"]

    # main inverters: A drives Y_N, A_N drives Y
    n_a, p_a = inverter(cell, devices, "MN_A", "MP_A", 3.20)
    n_an, p_an = inverter(cell, devices, "MN_AN", "MP_AN", 5.90)

    # keepers: K_Y drives Y from Y_N, K_YN drives Y_N from Y
    n_ky, p_ky = keeper(cell, devices, "MNK_Y", "MPK_Y", 8.40)
    n_kyn, p_kyn = keeper(cell, devices, "MNK_YN", "MPK_YN", 10.00)

    # input A: pin on the data track, Metal1 to the gate
    x_a, y_d = column["input_x"], tracks["data"]
    dev.stack(cell, x_a, y_d)
    cell.pin("Metal3", "A", x_a - 0.48, y_d - 0.10, x_a + 0.48, y_d + 0.10)
    dev.strip(cell, x_a, y_d, GATE_CONTACT + STRIP / 2)
    cell.rect(tech.METAL1, x_a - STRIP / 2, GATE_CONTACT - STRIP / 2, n_a.gate_centre(), GATE_CONTACT + STRIP / 2)

    # input A_N: pin on the complement track, Metal2 over the A inverter
    x_an, y_dn = column["input_n_x"], tracks["data_n"]
    dev.via2(cell, x_an, y_dn)
    cell.pin("Metal3", "A_N", x_an - 0.48, y_dn - 0.10, x_an + 0.48, y_dn + 0.10)
    over = 5.60
    gate_an = n_an.gate_centre()
    cell.rect(tech.METAL2, x_an - 0.10, y_dn, x_an + 0.10, over + 0.10)
    cell.rect(tech.METAL2, x_an - 0.10, over - 0.10, gate_an + 0.10, over + 0.10)
    cell.rect(tech.METAL2, gate_an - 0.10, GATE_CONTACT, gate_an + 0.10, over + 0.10)
    dev.via1(cell, gate_an, GATE_CONTACT)

    # output Y_N on the complement track
    x_yn = column["output_n_x"]
    for x in (n_a.column(1), n_kyn.column(1)):
        dev.stack(cell, x, y_dn)
    dev.stack(cell, n_ky.gate_centre(), y_dn)
    dev.poly_contact(cell, n_ky.gate_centre(), y_dn, 0.30, 0.30)
    cell.pin("Metal3", "Y_N", n_a.column(1) - 0.145, y_dn - 0.10, x_yn + 0.24, y_dn + 0.10)

    # output Y on the data track
    x_y = column["output_x"]
    for x in (n_an.column(1), n_ky.column(1)):
        dev.stack(cell, x, y_d)
    dev.stack(cell, n_kyn.gate_centre(), y_d)
    dev.poly_contact(cell, n_kyn.gate_centre(), y_d, 0.30, 0.30)
    cell.pin("Metal3", "Y", n_an.column(1) - 0.145, y_d - 0.10, x_y + 0.24, y_d + 0.10)

    cell.finish()
    return cell
