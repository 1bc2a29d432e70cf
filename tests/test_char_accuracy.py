# ==============================================================================
# test_char_accuracy.py
# Simulator step and energy window of the characterisation, in ngspice
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from splitdelay import corners
from splitdelay.characterise import measure, waveform
from splitdelay.characterise.__main__ import read_netlist
from splitdelay.characterise.cells import CELLS, deck_groups
from splitdelay.spice import JOBS

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CONFIG    = ROOT / "signoff" / "splitdelay.toml"

TT = corners.load()["tt"]
SS = corners.load()["ss"]

STEP_LIMIT_PS  = 0.5
ENERGY_SHARE   = 0.02
FINE_STEP_PS   = 1.0
STRETCH        = 3.0

# A window stretched up to the next edge stops this short of it
CLEAR_NS       = 0.01

SETTINGS = {
    "production":        (measure.STEP_PS, measure.KLU),
    "1 ps with KLU":     (FINE_STEP_PS,    True),
    "1 ps without KLU":  (FINE_STEP_PS,    False),
}
REFERENCES = ["1 ps with KLU", "1 ps without KLU"]

DELAY_CELL     = "sds_clock_delay"
DELAY_SLEW_NS  = 0.06
DELAY_LOAD_PF  = 0.006
SETUP_CELL     = "sds_deskew_latch"
ENERGY_CELLS   = ("sds_sample_latch", "sds_deskew_latch")
ENERGY_SLEW_NS = measure.SLEWS_NS[-1]
ENERGY_LOAD_PF = measure.LOADS_PF[-1]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Runs:
    delays:   dict      # setting: ArcPoint
    setups:   dict      # setting: boundary ns
    energies: dict      # (cell, window): ArcPoint
    plans:    dict      # cell: Timeline of the energy deck
    shape:    tuple     # input edge of every run


def clock_arcs(cell):
    return next(arcs for arcs in deck_groups(cell) if arcs[0].related == cell.latch.clock)


def arc_point(folder, name, arcs, corner, slew_ns, load_pf, shape, step_ps=measure.STEP_PS,
              klu=measure.KLU, stretch=1.0):
    cell = CELLS[name]
    netlist = read_netlist(EXTRACTED, cell)
    found = measure.run_arcs(folder, cell, arcs, corner, slew_ns, load_pf, netlist, shape,
                             step_ps, klu, stretch)
    return found[arcs[0]]


def setup_boundary(folder, shape, step_ps, klu):
    cell = CELLS[SETUP_CELL]
    netlist = read_netlist(EXTRACTED, cell)
    boundary, _ = measure.run_constraint(folder, cell, TT, "setup", "rise", netlist, shape,
                                         step_ps, klu)
    return boundary


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every simulation of the module, the independent ones side by side."""
    folder = tmp_path_factory.mktemp("accuracy")
    shape = waveform.load(CONFIG)
    delay_arcs = deck_groups(CELLS[DELAY_CELL])[0]
    energy_point = (SS, ENERGY_SLEW_NS, ENERGY_LOAD_PF, shape)
    plans = {name: measure.timeline(CELLS[name], clock_arcs(CELLS[name]), SS, ENERGY_SLEW_NS,
                                    shape)
             for name in ENERGY_CELLS}

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        delays, setups, energies = {}, {}, {}
        for index, (setting, (step_ps, klu)) in enumerate(SETTINGS.items()):
            delays[setting] = pool.submit(arc_point, folder / f"delay{index}", DELAY_CELL,
                                          delay_arcs, SS, DELAY_SLEW_NS, DELAY_LOAD_PF, shape,
                                          step_ps, klu)
            setups[setting] = pool.submit(setup_boundary, folder / f"setup{index}", shape,
                                          step_ps, klu)
        for name in ENERGY_CELLS:
            arcs = clock_arcs(CELLS[name])
            for window, stretch in (("settled", 1.0), ("stretch 3", STRETCH)):
                energies[name, window] = pool.submit(
                    arc_point, folder / f"{name}_{window.replace(' ', '')}", name, arcs,
                    *energy_point, stretch=stretch)

        # Window up to the next edge; event 0 of a latch deck raises Q
        for name in ENERGY_CELLS:
            plan = plans[name]
            settled = energies[name, "settled"].result().window_rise
            stretch = (plan.ends[0] - CLEAR_NS - plan.begins[0]) / settled
            energies[name, "clear"] = pool.submit(
                arc_point, folder / f"{name}_clear", name, clock_arcs(CELLS[name]),
                *energy_point, stretch=stretch)

        return Runs({key: job.result() for key, job in delays.items()},
                    {key: job.result() for key, job in setups.items()},
                    {key: job.result() for key, job in energies.items()}, plans, shape)


# ------------------------------------------------------------------------------
# Step and solver
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reference", REFERENCES)
@pytest.mark.parametrize("figure", ["delay_rise", "delay_fall", "slew_rise", "slew_fall"])
def test_step_moves_clock_delay_little(runs, figure, reference):
    production = getattr(runs.delays["production"], figure) * 1e3
    fine = getattr(runs.delays[reference], figure) * 1e3
    print(f"\n{DELAY_CELL} A to Y, ss, {DELAY_SLEW_NS:g} ns, {DELAY_LOAD_PF:g} pF, {figure}: "
          f"{production:.3f} ps at production, {fine:.3f} ps at {reference}, "
          f"difference {production - fine:+.3f} ps")
    assert abs(production - fine) <= STEP_LIMIT_PS


@pytest.mark.parametrize("reference", REFERENCES)
def test_step_moves_setup_little(runs, reference):
    production = runs.setups["production"] * 1e3
    fine = runs.setups[reference] * 1e3
    print(f"\n{SETUP_CELL} setup rise, tt: {production:.3f} ps at production, {fine:.3f} ps "
          f"at {reference}, difference {production - fine:+.3f} ps")
    assert abs(production - fine) <= STEP_LIMIT_PS


# ------------------------------------------------------------------------------
# Energy window
# ------------------------------------------------------------------------------

def energy_report(runs, name, edge, window, other=None):
    """Share by which the energy over another window exceeds the settled one."""
    settled = getattr(runs.energies[name, "settled"], f"energy_{edge}")
    other = other or runs.energies[name, window]
    energy, span = getattr(other, f"energy_{edge}"), getattr(other, f"window_{edge}")
    share = energy / settled - 1
    print(f"\n{name} CK to Q {edge}, ss, {ENERGY_SLEW_NS:g} ns, {ENERGY_LOAD_PF:g} pF: "
          f"{settled:.5f} pJ settled, {energy:.5f} pJ over {span:.3f} ns ({window}), "
          f"{share:+.2%}")
    return share


@pytest.mark.parametrize("name, edge", [
    ("sds_sample_latch", "rise"),
    ("sds_sample_latch", "fall"),
    ("sds_deskew_latch", "rise"),
    ("sds_deskew_latch", "fall"),
])
def test_settled_energy_against_a_long_window(runs, name, edge):
    assert abs(energy_report(runs, name, edge, "stretch 3")) <= ENERGY_SHARE


@pytest.mark.parametrize("name", ["sds_sample_latch", "sds_deskew_latch"])
def test_settled_rise_energy_against_the_window_up_to_the_next_edge(runs, name):
    plan = runs.plans[name]
    assert runs.energies[name, "clear"].window_rise < plan.ends[0] - plan.begins[0]
    assert abs(energy_report(runs, name, "rise", "clear")) <= ENERGY_SHARE


@pytest.mark.parametrize("stretch, accepted", [(1.0, True), (0.999, False)])
def test_a_window_shorter_than_settling_is_refused(stretch, accepted):
    cell = CELLS["sds_sample_latch"]
    arcs = clock_arcs(cell)
    if accepted:
        measure.timeline(cell, arcs, SS, ENERGY_SLEW_NS, waveform.RAMP, stretch)
    else:
        with pytest.raises(measure.CharError, match="would end windows before"):
            measure.timeline(cell, arcs, SS, ENERGY_SLEW_NS, waveform.RAMP, stretch)
