# ==============================================================================
# sds_deskew_latch.py
# Deskew latch, transparent while CK is high
# ==============================================================================

from splitdelay.layout import devices as dev
from splitdelay.layout import tech
from splitdelay.layout.devices import drains, metal1, metal2, shared_gate, split_gate, to_rails
from splitdelay.layout.template import Slice

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

# Diffusion groups from left to right: clock buffers, clocked inverters,
# inner inverter, output inverter
GROUPS = (0.72, 3.20, 7.60, 11.50)

NMOS_SIDE = 3.70      # gates driven on the NMOS side only, D and XB
PMOS_SIDE = 4.70      # gates driven on the PMOS side only
MIDDLE    = 4.25      # I2 input, and X at the output and inner inverters

# Metal2 lanes. CKN reaches the feedback's NMOS gate from below the
# devices, so that it never crosses CKP.
CKP_LANE  = 4.20
CKN_LANE  = 2.40
X_LANE    = 5.50

# In the stage array a clock tap comes down this row on Metal4 at the column's
# clock_tap_x and turns onto Metal3 on the deskew_clock track. X reaches the
# output inverter from below the inner inverter's NMOS, along the bottom of the
# cell and up its right side, clear of the tap, because coupling from X onto
# the tap slows the clock chain and moves the array's trim.
X_CONTACT = 2.30
X_LOW     = 1.00
X_TURN    = 12.70


def build(layout, spec, devices=None):
    t = spec.template
    cell = Slice(layout, "sds_deskew_latch", t, "stage_sites")
    cell.frame()
    tracks = t["tracks"]

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    # CKN to CKP (I2) and CK to CKN (I1): CKP | VSS | CKN
    clock_n = dev.chain(cell, devices, ["MN_CKP", "MN_CK"], "nmos", (0.3, 0.45, 1), GROUPS[0])
    clock_p = dev.chain(cell, devices, ["MP_CKP", "MP_CK"], "pmos", (0.6, 0.45, 1), GROUPS[0])

    # VSS | M1 | X | M3 | VSS, and VDD | M2 | X | M4 | VDD
    core_n = dev.chain(cell, devices, ["MN_D", "MN_CKI", "MN_CKF", "MN_FB"], "nmos",
                       (0.5, 0.45, 1), GROUPS[1])
    core_p = dev.chain(cell, devices, ["MP_D", "MP_CKI", "MP_CKF", "MP_FB"], "pmos",
                       (1.0, 0.45, 1), GROUPS[1])

    # X to XB: XB | VSS, and X to Q: Q | VSS
    back_n, back_p = inverter(cell, devices, "XB", (0.6, 0.3), GROUPS[2])
    out_n, out_p = inverter(cell, devices, "Q", (0.6, 1.2), GROUPS[3])

    to_rails(cell, clock_n, clock_p, [1])
    drains(cell, clock_n, clock_p, [0, 2])
    to_rails(cell, core_n, core_p, [0, 4])
    drains(cell, core_n, core_p, [2])
    for index in (1, 3):
        # inner nodes of a narrow NMOS: lengthened for the Metal1 area rule
        dev.strip(cell, core_n.column(index), core_n.top - 0.60, core_n.top)
    for n, p in ((back_n, back_p), (out_n, out_p)):
        to_rails(cell, n, p, [1])
        drains(cell, n, p, [0])

    # --------------------------------------------------------------------------
    # Gates
    # --------------------------------------------------------------------------

    gate = lambda device, index: device.gate_centre(index)

    shared_gate(cell, clock_n, clock_p, 0, MIDDLE)
    shared_gate(cell, clock_n, clock_p, 1, NMOS_SIDE)
    shared_gate(cell, core_n, core_p, 0, NMOS_SIDE)
    for index in (1, 2):
        split_gate(cell, core_n, index, NMOS_SIDE)
        split_gate(cell, core_p, index, PMOS_SIDE)
    shared_gate(cell, core_n, core_p, 3, NMOS_SIDE)
    shared_gate(cell, back_n, back_p, 0, MIDDLE)
    shared_gate(cell, out_n, out_p, 0, MIDDLE)

    # --------------------------------------------------------------------------
    # Clock
    # --------------------------------------------------------------------------

    ckp, ckn = clock_n.column(0), clock_n.column(2)

    # CK pin on the clock track, below its gate contact
    x_ck, y_ck = gate(clock_n, 1), tracks["clock"]
    dev.gate_pin(cell, "CK", x_ck, y_ck, NMOS_SIDE)

    # CKN to I2, to the input's PMOS (first gate) and, under the NMOS, to
    # the feedback's NMOS (second gate)
    g1, g2 = gate(core_n, 1), gate(core_n, 2)
    metal1(cell, [(ckn, MIDDLE), (gate(clock_n, 0), MIDDLE)])
    metal1(cell, [(ckn, PMOS_SIDE), (g1, PMOS_SIDE)])
    dev.strip(cell, ckn, CKN_LANE - 0.145, clock_n.bottom)
    dev.via1(cell, ckn, CKN_LANE)
    dev.via1(cell, g2, NMOS_SIDE)
    metal2(cell, [(ckn, CKN_LANE), (g2, CKN_LANE), (g2, NMOS_SIDE)])

    # CKP to the input's NMOS (first gate) and the feedback's PMOS (second gate)
    dev.via1(cell, ckp, CKP_LANE)
    dev.via1(cell, g1, NMOS_SIDE)
    dev.via1(cell, g2, PMOS_SIDE)
    metal2(cell, [(g1, NMOS_SIDE), (g1, CKP_LANE)])
    metal2(cell, [(ckp, CKP_LANE), (g2, CKP_LANE), (g2, PMOS_SIDE)])

    # --------------------------------------------------------------------------
    # Storage node and output
    # --------------------------------------------------------------------------

    # D from the data track up to its gate
    x_d, y_d = gate(core_n, 0), tracks["data"]
    dev.gate_pin(cell, "D", x_d, y_d, NMOS_SIDE)

    # X over the PMOS to the inner inverter, and from below its NMOS to the
    # output inverter
    x, x_back = core_n.column(2), gate(back_n, 0)
    dev.via1(cell, x, X_LANE)
    dev.via1(cell, x_back, MIDDLE)
    metal2(cell, [(x, X_LANE), (x_back, X_LANE), (x_back, MIDDLE)])
    left, right = back_n.gates[0]
    cell.rect(tech.GATPOLY, left, X_CONTACT, right, back_n.bottom)
    dev.poly_contact(cell, x_back, X_CONTACT)
    dev.via1(cell, x_back, X_CONTACT)
    x_out = gate(out_n, 0)
    dev.via1(cell, x_out, MIDDLE)
    metal2(cell, [(x_back, X_CONTACT), (x_back, X_LOW), (X_TURN, X_LOW), (X_TURN, MIDDLE),
                  (x_out, MIDDLE)])

    # XB back to the feedback gate. The feedback is taken from XB and not
    # from Q, so that a load on Q cannot hold X back when CK falls.
    back, back_gate = back_n.column(0), gate(core_n, 3)
    dev.via1(cell, back, y_d)
    dev.via1(cell, back_gate, NMOS_SIDE)
    metal2(cell, [(back, y_d), (back_gate, y_d), (back_gate, NMOS_SIDE)])

    # Q on the data track
    q = out_n.column(0)
    dev.stack(cell, q, y_d)
    cell.pin("Metal3", "Q", q - 0.48, y_d - 0.10, q + 0.48, y_d + 0.10)

    cell.finish()
    return cell


def inverter(cell, devices, output, default, x):
    """NMOS and PMOS of the inverter that drives output, drain on the left."""
    wn, ln, _ = dev.sizes(devices, f"MN_{output}", (default[0], 0.45, 1))
    wp, lp, _ = dev.sizes(devices, f"MP_{output}", (default[1], 0.45, 1))
    n = dev.mos(cell, f"MN_{output}", "nmos", wn, ln, 1, x, cell.nmos_top - wn)
    p = dev.mos(cell, f"MP_{output}", "pmos", wp, lp, 1, x, cell.pmos_bottom)
    return n, p
