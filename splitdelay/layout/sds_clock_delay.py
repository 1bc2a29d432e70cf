# ==============================================================================
# sds_clock_delay.py
# Current-starved clock element with a balanced inner load
# ==============================================================================

from splitdelay.layout import tech
from splitdelay.layout import devices as dev
from splitdelay.layout.devices import sizes
from splitdelay.layout.template import METAL1_WIDTH as STRIP
from splitdelay.layout.template import Slice

GATE_CONTACT = 4.50   # signal gates, on the Metal1 run of A and X
BIAS_CONTACT = 3.75   # starving gates
BAR          = (4.35, 4.65)
PAD          = 0.38   # Metal2 to Metal4 pads that meet no run, for the area rule
DIFFUSION_END = 0.15  # contact column centre to the diffusion edge
ACTIV_SPACE  = 0.21


def gates(cell, n, p):
    """Join the NMOS and PMOS fingers through a bar in the middle zone."""
    for left, right in n.gates:
        cell.rect(tech.GATPOLY, left, n.top, right, BAR[1])
    for left, right in p.gates:
        cell.rect(tech.GATPOLY, left, BAR[0], right, p.bottom)
    fingers = n.gates + p.gates
    cell.rect(tech.GATPOLY, min(g[0] for g in fingers), BAR[0], max(g[1] for g in fingers), BAR[1])
    dev.poly_contact(cell, n.gate_centre(), GATE_CONTACT)


def bias(cell, device):
    """Starving gate up to the VCTRL track on Metal5."""
    x, track = device.gate_centre(), cell.t["vctrl"]["track"]
    left, right = device.gates[0]
    cell.rect(tech.GATPOLY, left, device.top, right, BIAS_CONTACT)
    dev.poly_contact(cell, x, BIAS_CONTACT, 0.30, 0.30)
    cell.centred(tech.VIA1, x, BIAS_CONTACT, 0.19, 0.19)
    cell.rect(tech.METAL2, x - 0.145, BIAS_CONTACT - 0.145, x + 0.145, track + 0.145)
    for via in (tech.VIA2, tech.VIA3, tech.VIA4):
        cell.centred(via, x, track, 0.19, 0.19)
    cell.centred(tech.METAL3, x, track, PAD, PAD)
    cell.centred(tech.METAL4, x, track, PAD, PAD)


def starved(cell, devices, stage, x):
    """Switching NMOS between two starving NMOS, PMOS above."""
    wn, ln, ngn = sizes(devices, f"MN{stage}", (3.0, 0.45, 2))
    wp, lp, ngp = sizes(devices, f"MP{stage}", (4.68, 0.45, 2))
    starving = []
    for side in "AB":
        starving.append(sizes(devices, f"MS{stage}{side}", (2.08, 0.45, 1)))
    if any(size[2] != 1 for size in starving):
        raise ValueError(f"MS{stage}A and MS{stage}B are drawn as single fingers")
    if ngn != ngp or abs(ln - lp) > 1e-9:
        raise ValueError(f"MN{stage} and MP{stage} must have equal fingers to share their gates")

    # starving devices on their own diffusion: shared with the narrower
    # switching device, their taller diffusion would sit at the end of its gates
    ws, ls, _ = starving[0]
    a = dev.mos(cell, f"MS{stage}A", "nmos", ws, ls, 1, x, cell.nmos_top - ws)
    x_n = a.column(1) + DIFFUSION_END + ACTIV_SPACE
    n = dev.mos(cell, f"MN{stage}", "nmos", wn, ln, ngn, x_n, cell.nmos_top - wn / ngn)
    p = dev.mos(cell, f"MP{stage}", "pmos", wp, lp, ngp, x_n, cell.pmos_bottom)
    ws, ls, _ = starving[1]
    b = dev.mos(cell, f"MS{stage}B", "nmos", ws, ls, 1, n.column(-1) + DIFFUSION_END + ACTIV_SPACE, cell.nmos_top - ws)

    # S1 links across the gaps, joined over the drain on Metal2
    link = n.top - n.finger / 2
    cell.rect(tech.METAL1, a.column(1), link - 0.105, n.column(0), link + 0.105)
    cell.rect(tech.METAL1, n.column(-1), link - 0.105, b.column(0), link + 0.105)
    left = (a.column(1) + n.column(0)) / 2
    right = (n.column(-1) + b.column(0)) / 2
    dev.via1(cell, left, link, vertical=False)
    dev.via1(cell, right, link, vertical=False)
    cell.rect(tech.METAL2, left, link - 0.105, right, link + 0.105)

    gates(cell, n, p)
    dev.strip(cell, a.column(0), 0.0, a.top)
    dev.strip(cell, b.column(1), 0.0, b.top)
    for index in range(0, len(p.diffusion), 2):
        dev.strip(cell, p.column(index), p.bottom, cell.height)
    for index in range(1, len(n.diffusion), 2):
        dev.strip(cell, n.column(index), n.bottom, p.top)
    bias(cell, a)
    bias(cell, b)
    return a, n, p, b


def build(layout, spec, devices=None):
    t = spec.template
    cell = Slice(layout, "sds_clock_delay", t, "stage_sites")
    cell.frame()
    column, y_clock = t["column"], t["tracks"]["clock"]

    a1, n1, p1, b1 = starved(cell, devices, 1, 1.80)

    # dummy gate load on the inner node
    wn, ln, ngn = sizes(devices, "MDN", (0.6, 0.45, 1))
    wp, lp, ngp = sizes(devices, "MDP", (1.2, 0.45, 1))
    x_dummy = b1.column(1) + DIFFUSION_END + ACTIV_SPACE
    dn = dev.mos(cell, "MDN", "nmos", wn, ln, ngn, x_dummy, cell.nmos_top - wn / ngn)
    dp = dev.mos(cell, "MDP", "pmos", wp, lp, ngp, x_dummy, cell.pmos_bottom)
    gates(cell, dn, dp)
    for x in dn.diffusion:
        dev.strip(cell, x, 0.0, dn.top)
    for x in dp.diffusion:
        dev.strip(cell, x, dp.bottom, cell.height)

    a2, n2, p2, b2 = starved(cell, devices, 2, dn.diffusion[-1] + DIFFUSION_END + ACTIV_SPACE)

    # input A: pin on the clock track, Metal1 to the gate
    x_a = column["clock_input_x"]
    dev.stack(cell, x_a, y_clock)
    cell.pin("Metal3", "A", x_a - 0.48, y_clock - 0.10, x_a + 0.48, y_clock + 0.10)
    dev.strip(cell, x_a, y_clock, GATE_CONTACT + STRIP / 2)
    cell.rect(tech.METAL1, x_a - STRIP / 2, GATE_CONTACT - STRIP / 2, n1.gate_centre(), GATE_CONTACT + STRIP / 2)

    # inner node X to the dummy and the second stage
    cell.rect(tech.METAL1, n1.column(1), GATE_CONTACT - STRIP / 2, n2.gate_centre(), GATE_CONTACT + STRIP / 2)

    # output Y on the clock track
    x_y = column["clock_output_x"]
    drain = n2.column(1)
    dev.stack(cell, drain, y_clock)
    cell.pin("Metal3", "Y", min(drain - 0.145, x_y - 0.48), y_clock - 0.10,
             max(drain + 0.145, x_y + 0.48), y_clock + 0.10)

    # VCTRL on its own Metal5 track
    track = t["vctrl"]["track"]
    cell.pin("Metal5", "VCTRL", a1.gate_centre() - 0.48, track - 0.10, b2.gate_centre() + 0.48, track + 0.10)

    cell.finish()
    return cell
