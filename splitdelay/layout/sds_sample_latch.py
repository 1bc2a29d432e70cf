# ==============================================================================
# sds_sample_latch.py
# Differential sampling latch, transparent while CK is low
# ==============================================================================

from splitdelay.layout import tech
from splitdelay.layout import devices as dev
from splitdelay.layout.devices import drains, metal1, metal2, shared_gate, split_gate, to_rails
from splitdelay.layout.template import METAL1_WIDTH as STRIP
from splitdelay.layout.template import Slice

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

# Diffusion groups from left to right: clock buffers, input and regenerative
# chain, first output stage, second output stage
GROUPS = (0.72, 2.96, 8.52, 10.76)

# Poly contact rows in the middle zone
NMOS_SIDE = 3.70      # gates driven on the NMOS side only
PMOS_SIDE = 4.70      # gates driven on the PMOS side only, and S
MIDDLE    = 4.25      # the I2 input
INPUT     = 3.78      # D and D_N, on the D_N track

# Substrate tie under the chain: diffusion span and its pSD enclosure
TIE       = (1.20, 1.50)
TIE_PSD   = 0.30

# Balance plate on S below the chain: width and height, and its Metal1
# space to the tie's strip
PLATE       = (0.40, 0.47)
PLATE_SPACE = 0.18

# Metal2 lanes
CKN_LANE  = 3.95
CKP_LANE  = 4.45
UPPER     = 4.70      # S and S_N, exchanged at the centre
LOWER     = 4.25
OUT_UPPER = 4.45      # S_N past D's drop, and S's gate contact and lane
OUT_LOWER = 3.95      # on the other side, each 0.57 um from a diffusion
QB_LANE   = 6.75      # output stage lanes near the top of the cell, far
QBN_LANE  = 7.25      # from the S and S_N lanes
T_LANE    = 3.15      # over the NMOS, clear of the D drop
F_LANE    = 2.45
TP_LANE   = 6.40
FP_LANE   = 6.85      # far from the S lane, for an equal coupling to S and S_N

def build(layout, spec, devices=None):
    t = spec.template
    cell = Slice(layout, "sds_sample_latch", t, "stage_sites")
    cell.frame()
    tracks = t["tracks"]

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    # CK to CKN (I1) and CKN to CKP (I2): CKN | VSS | CKP
    clock_n = dev.chain(cell, devices, ["MN_CK", "MN_CKP"], "nmos", (0.3, 0.45, 1), GROUPS[0])
    clock_p = dev.chain(cell, devices, ["MP_CK", "MP_CKP"], "pmos", (0.6, 0.45, 1), GROUPS[0])

    # T | VSS | F | S | T | S_N | F, and TP | VDD | FP | S | TP | S_N | FP
    core_n = dev.chain(cell, devices, ["MN_T", "MN_F", "MN_X", "MN_DN", "MN_D", "MN_XN"],
                       "nmos", (1.0, 0.45, 1), GROUPS[1])
    core_p = dev.chain(cell, devices, ["MP_T", "MP_F", "MP_X", "MP_DN", "MP_D", "MP_XN"],
                       "pmos", (2.0, 0.45, 1), GROUPS[1])

    # QB_N | VSS | QB, then Q | VSS | Q_N: QB's lane is the shorter one
    first_n = dev.chain(cell, devices, ["MN_BN", "MN_B"], "nmos", (0.3, 0.45, 1), GROUPS[2])
    first_p = dev.chain(cell, devices, ["MP_BN", "MP_B"], "pmos", (0.6, 0.45, 1), GROUPS[2])
    second_n = dev.chain(cell, devices, ["MN_Q", "MN_QN"], "nmos", (0.6, 0.45, 1), GROUPS[3])
    second_p = dev.chain(cell, devices, ["MP_Q", "MP_QN"], "pmos", (1.2, 0.45, 1), GROUPS[3])

    # A substrate tie under the whole input and regenerative chain, joined to
    # its VSS column: the rail's tie alone leaves the bodies of the chain's
    # NMOS on tens of kilohms of substrate, unequal between the S and S_N
    # sides, and their bounce moved the decision
    cell.substrate_tie(core_n.column(0) - 0.15, core_n.column(6) + 0.15,
                       TIE[0], TIE[1], TIE_PSD)

    for n, p in ((clock_n, clock_p), (first_n, first_p), (second_n, second_p)):
        to_rails(cell, n, p, [1])
        drains(cell, n, p, [0, 2])
    to_rails(cell, core_n, core_p, [1])
    drains(cell, core_n, core_p, [3, 5])
    for index in (0, 2, 4, 6):
        dev.strip(cell, core_n.column(index), core_n.bottom, core_n.top)
        dev.strip(cell, core_p.column(index), core_p.bottom, core_p.top)

    # --------------------------------------------------------------------------
    # Gates
    # --------------------------------------------------------------------------

    gate = lambda device, index: device.gate_centre(index)

    shared_gate(cell, clock_n, clock_p, 0, NMOS_SIDE)
    shared_gate(cell, clock_n, clock_p, 1, MIDDLE)
    for index in (0, 1):
        split_gate(cell, core_n, index, NMOS_SIDE)
        split_gate(cell, core_p, index, PMOS_SIDE)
    shared_gate(cell, core_n, core_p, 2, LOWER)
    shared_gate(cell, core_n, core_p, 3, INPUT)
    shared_gate(cell, core_n, core_p, 4, INPUT)
    shared_gate(cell, core_n, core_p, 5, OUT_LOWER)
    shared_gate(cell, first_n, first_p, 0, OUT_UPPER)
    shared_gate(cell, first_n, first_p, 1, OUT_LOWER)
    shared_gate(cell, second_n, second_p, 0, PMOS_SIDE)
    shared_gate(cell, second_n, second_p, 1, PMOS_SIDE)

    # --------------------------------------------------------------------------
    # Clock
    # --------------------------------------------------------------------------

    ckn, ckp = clock_n.column(0), clock_n.column(2)

    # CK pin on the clock track, below its gate contact
    x_ck, y_ck = gate(clock_n, 0), tracks["clock"]
    dev.gate_pin(cell, "CK", x_ck, y_ck, NMOS_SIDE)

    # CKN to I2, to the input tail (NMOS, first gate) and to the
    # regenerative header (PMOS, second gate)
    metal1(cell, [(ckn, MIDDLE), (gate(clock_n, 1), MIDDLE)])
    g1, g2 = gate(core_n, 0), gate(core_n, 1)
    dev.via1(cell, ckn, CKN_LANE)
    cell.rect(tech.METAL1, ckn - 0.105, CKN_LANE - 0.145, ckn + 0.105, MIDDLE + STRIP / 2)
    dev.via1(cell, g1, NMOS_SIDE)
    metal2(cell, [(ckn, CKN_LANE), (g1, CKN_LANE), (g1, NMOS_SIDE)])
    bend = core_n.column(1)
    metal1(cell, [(g1, NMOS_SIDE), (bend, NMOS_SIDE), (bend, PMOS_SIDE), (g2, PMOS_SIDE)])

    # CKP to the input header (PMOS, first gate) and to the regenerative
    # footer (NMOS, second gate)
    metal1(cell, [(ckp, PMOS_SIDE), (g1, PMOS_SIDE)])
    dev.via1(cell, g2, NMOS_SIDE)
    dev.via1(cell, g1, PMOS_SIDE)
    metal2(cell, [(g2, NMOS_SIDE), (g2, CKP_LANE), (g1, CKP_LANE), (g1, PMOS_SIDE)])

    # --------------------------------------------------------------------------
    # Input pair and regenerative pair
    # --------------------------------------------------------------------------

    # tails and headers across the chain
    for lane, device, left, right in ((T_LANE, core_n, 0, 4), (F_LANE, core_n, 2, 6),
                                      (TP_LANE, core_p, 0, 4), (FP_LANE, core_p, 2, 6)):
        x1, x2 = device.column(left), device.column(right)
        vertical = lane == T_LANE
        dev.via1(cell, x1, lane, vertical)
        dev.via1(cell, x2, lane, vertical)
        metal2(cell, [(x1, lane), (x2, lane)])

    # S and S_N: drains, regenerative gates and first output stages. The
    # lanes exchange heights near the chain's centre and both cross QB_N and
    # QB, because the decision moves by about 3 ps per fF of fixed
    # capacitance between S and S_N, and more per fF of coupling to a moving
    # node. S crosses the centre on Metal1, and both lanes step down to their
    # outer heights once past D's drop.
    s, s_n = core_n.column(3), core_n.column(5)
    start, centre, end = gate(core_n, 2), core_n.column(4), first_n.column(2) + 0.25
    back, turn = centre + 0.40, centre - 0.13

    dev.via1(cell, s, UPPER, vertical=False)
    metal2(cell, [(core_n.column(2) + 0.005, UPPER), (s, UPPER)])
    metal1(cell, [(s, LOWER), (back, LOWER)])
    step_s = gate(core_n, 4) + 0.455
    step_s_n = step_s + 0.43
    dev.via1(cell, back, LOWER, vertical=False)
    dev.via1(cell, gate(core_n, 5), OUT_LOWER, vertical=False)
    dev.via1(cell, gate(first_n, 1), OUT_LOWER, vertical=False)
    metal2(cell, [(back, LOWER), (step_s, LOWER), (step_s, OUT_LOWER), (end, OUT_LOWER)])

    dev.via1(cell, gate(core_n, 2), LOWER, vertical=False)
    dev.via1(cell, s_n, UPPER, vertical=False)
    dev.via1(cell, gate(first_n, 0), OUT_UPPER, vertical=False)
    metal2(cell, [(start, LOWER), (turn, LOWER), (turn, UPPER), (step_s_n, UPPER),
                  (step_s_n, OUT_UPPER), (end, OUT_UPPER)])

    # Balance plate: S's drain strip runs on below the NMOS into a Metal1
    # plate beside the substrate tie. The lanes leave S and S_N unequally
    # coupled to the moving nodes F, FP and QB_N, and the plate's fixed
    # capacitance to VSS offsets their net pull on the decision. Its width
    # was set on extracted netlists at tt and ss (Review Faults and Tests,
    # section 3).
    plate_bottom = TIE[1] + PLATE_SPACE
    cell.rect(tech.METAL1, s - PLATE[0] / 2, plate_bottom, s + PLATE[0] / 2, plate_bottom + PLATE[1])
    dev.strip(cell, s, plate_bottom, core_n.bottom)

    # D_N on its track at the gate contact
    x_dn, y_dn = gate(core_n, 3), tracks["data_n"]
    dev.via1(cell, x_dn, y_dn, vertical=False)
    dev.via2(cell, x_dn, y_dn, vertical=False)
    cell.rect(tech.METAL2, x_dn - 0.35, y_dn - 0.105, x_dn + 0.35, y_dn + 0.105)
    cell.pin("Metal3", "D_N", x_dn - 0.48, y_dn - 0.10, x_dn + 0.48, y_dn + 0.10)

    # D from its gate contact down to the data track
    # The drop is set 0.02 um right of the gate to clear the T lane's via.
    x_d, y_d = gate(core_n, 4) + 0.02, tracks["data"]
    dev.via1(cell, x_d, INPUT)
    metal2(cell, [(x_d, INPUT), (x_d, y_d)])
    dev.via2(cell, x_d, y_d)
    cell.pin("Metal3", "D", x_d - 0.48, y_d - 0.10, x_d + 0.48, y_d + 0.10)

    # --------------------------------------------------------------------------
    # Output stages
    # --------------------------------------------------------------------------

    qb_n, qb = first_n.column(0), first_n.column(2)
    for drain, lane, index in ((qb_n, QBN_LANE, 1), (qb, QB_LANE, 0)):
        dev.strip(cell, drain, first_p.top, lane + 0.145)
        dev.via1(cell, drain, lane)
        dev.via1(cell, gate(second_n, index), PMOS_SIDE)
        metal2(cell, [(drain, lane), (gate(second_n, index), lane), (gate(second_n, index), PMOS_SIDE)])

    # Q on the data track
    x_q = second_n.column(0)
    dev.stack(cell, x_q, y_d)
    cell.pin("Metal3", "Q", x_q - 0.48, y_d - 0.10, x_q + 0.48, y_d + 0.10)

    cell.finish()
    return cell
