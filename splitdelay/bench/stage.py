# ==============================================================================
# stage.py
# Trim and flip offsets of the stage array sds_stage4
# ==============================================================================

from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from splitdelay import corners as corner_file
from splitdelay.bench import BenchError, Target, elements, latch
from splitdelay.bench.elements import figure_lines
from splitdelay.bench.latch import bisect, duration, step_count
from splitdelay.characterise import waveform
from splitdelay.characterise.measure import header, pwl, tail
from splitdelay.corners import CornerError
from splitdelay.report import (
    ROOT, command_without_jobs, corner_table, digest, markdown_table, shown, signed,
)
from splitdelay.spec import SpecError
from splitdelay.spec import load as load_spec
from splitdelay.spice import JOBS, SpiceError, kit_spiceinit, parse_measures, simulate

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

ARRAY  = "sds_stage4"
STAGES = 4
EDGES  = ("rise", "fall")
WORDS  = {"rise": "rising", "fall": "falling"}

PORTS = {
    ARRAY:             ["D", "D_N", "CLK", "VCTRL", "Q0", "Q1", "Q2", "Q3",
                        "QD0", "QD1", "QD2", "QD3", "VDD", "VSS"],
    "sds_data_delay":  elements.PORTS["sds_data_delay"],
    "sds_clock_delay": elements.PORTS["sds_clock_delay"],
}

# Probed nets of stage i. The flat extraction names net n of instance x as x_n,
# and the deck places the array as XDUT.
PROBES = {
    "data":    "xdut.d{}",
    "data_n":  "xdut.d{}_n",
    "clock":   "xdut.ck{}",
    "store":   "xdut.xs{}_s",
    "store_n": "xdut.xs{}_s_n",
    "q":       "q{}",
}


def probe(kind, stage):
    return PROBES[kind].format(stage)


def array_instance():
    return f"XDUT {' '.join(port.lower() for port in PORTS[ARRAY])} {ARRAY}"


# ------------------------------------------------------------------------------
# Stimulus and search
# ------------------------------------------------------------------------------

EDGE_PS           = 50.0       # source ramps, 0 to 100%
CLOCK_PS          = 150.0      # clock source edge, 50% point, in every run
STEP_PS           = 5.0

# Trim transient: the clock rises, falls and rises again, and each data edge
# follows a rising clock edge. Every latch then holds the level that the edge
# leaves, as the latches of earlier stages do when a later stage flips.
LEAD_PS           = 400.0
HIGH_PS           = 2400.0
PERIOD_PS         = 4000.0
TRIM_STOP_PS      = 6400.37
AFTER_CLOCK_PS    = (100.0, 2000.0)     # data after clock at every tap
BEFORE_CLOCK_PS   = 100.0               # least lead of the data with the latches open

# Tap arrivals with the latches open: each data edge passes every tap before
# the next clock edge leaves the clock buffer, so that no clock edge runs
# along the chain beside it
OPEN_DATA_PS      = (150.0, 4500.0)
OPEN_CLOCK_PS     = (1650.0, 3000.0, 6000.0)
OPEN_STOP_PS      = 7600.37

# Trim: tap-arrival Δt against VCTRL for the second point, one clock element
TRIM_TOLERANCE_PS = 0.2
TRIM_RUNS         = 6
SLOPE_PS_PER_V    = -127.0
VCTRL_DIGITS      = 4

# Latch's own offset at the flip (data after clock at the taps), the mean over
# the stages of sds_stage4 that this bench found (reports/stage.md, section 4)
LATCH_OFFSET_PS   = {("tt", "rise"): 35.4, ("tt", "fall"): 35.8,
                     ("ss", "rise"): 38.8, ("ss", "fall"): 39.3}

# Boundary search
HALF_BRACKET_PS   = 5.0
WIDENINGS         = 3
WIDEN_PS          = 10.0
STEPS             = 4
RESOLUTION_PS     = 0.1
PAIR_PS           = RESOLUTION_PS / 2
NOISE_PS          = 0.02                # allowed on the bounding pair's pin offsets
SECOND_METHOD     = (1, "rise")

# Trial reads after CK_i, by corner: S − S_N while regeneration near the flip is
# still short of the rails, and Q once the latch has resolved. A trial 0.02 ps
# from the flip at ss read Q high 1.2 ns after CK_i while S − S_N was heading
# low, so Q is read late and must agree with the storage nodes.
READ_AFTER_PS     = {"tt": 500.0, "ss": 700.0}
SETTLE_PS         = {"tt": 1500.0, "ss": 2000.0}
STOP_AFTER_PS     = 10.37
HIGH_SHARE        = 0.6
LOW_SHARE         = 0.4
DECIDED_SHARE     = 0.05
NEAR_FLIP_V       = 0.1


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def level_at(name, node, volts, edge, count=1):
    return f"meas tran {name} when v({node})={volts:.6g} {edge}={count}"


def crossing_of(name, node, node_n, count):
    return f"meas tran {name} when v({node})=v({node_n}) cross={count}"


def drive(title, corner, vctrl, start_high, data_ps, clock_ps=(CLOCK_PS,)):
    """Deck head, sources, the receiver and clock buffer stand-ins and the array."""
    supply = corner.vdd
    slew = EDGE_PS * (waveform.SLEW_HIGH - waveform.SLEW_LOW) / 1000
    times = [at / 1000 for at in data_ps]
    try:
        data = waveform.edges(waveform.RAMP, int(start_high), times, slew, 0.0, supply)
        data_n = waveform.edges(waveform.RAMP, 1 - int(start_high), times, slew, 0.0, supply)
        clock = waveform.edges(waveform.RAMP, 0, [at / 1000 for at in clock_ps], slew, 0.0,
                               supply)
    except waveform.WaveformError as error:
        shown_times = ", ".join(f"{at:g}" for at in data_ps)
        raise BenchError(f"data source edges at {shown_times} ps: {error}") from None
    return header(title, corner) + [
        f"VC vctrl 0 {vctrl:.{VCTRL_DIGITS}f}",
        pwl("A", "a", data),
        pwl("AN", "a_n", data_n),
        pwl("CK", "c", clock),
        "",
        "XRX a a_n d d_n vdd vss sds_data_delay",
        "XCB c vctrl clk vdd vss sds_clock_delay",
        array_instance(),
        "",
    ]


def trim_measures(supply, stages=STAGES):
    """Each data edge with the rising clock edge before it: the first and the second."""
    half = supply / 2
    lines = []
    for count, edge in enumerate(EDGES, 1):
        lines += [level_at(f"clk_{edge}", "clk", half, "rise", count),
                  crossing_of(f"cross_{edge}", "d", "d_n", count),
                  level_at(f"half_{edge}", "d", half, edge)]
    for stage in range(stages):
        for count, edge in enumerate(EDGES, 1):
            lines += [level_at(f"ck{stage}_{edge}", probe("clock", stage), half, "rise", count),
                      crossing_of(f"d{stage}_{edge}", probe("data", stage),
                                  probe("data_n", stage), count)]
    return lines


def trim_names(stages=STAGES):
    names = [f"{kind}_{edge}" for edge in EDGES for kind in ("clk", "cross", "half")]
    for stage in range(stages):
        names += [f"{kind}{stage}_{edge}" for edge in EDGES for kind in ("ck", "d")]
    return names


def trim_clock(edge):
    """Clock source edge that a trim data edge follows."""
    return CLOCK_PS if edge == "rise" else CLOCK_PS + PERIOD_PS


def trim_deck(corner, vctrl):
    data = [trim_clock(edge) + LEAD_PS for edge in EDGES]
    title = (f"stage array trim, {corner.name}, VCTRL {vctrl:.{VCTRL_DIGITS}f} V, data at "
             f"{data[0]:g} and {data[1]:g} ps")
    lines = drive(title, corner, vctrl, False, data,
                  (CLOCK_PS, CLOCK_PS + HIGH_PS, CLOCK_PS + PERIOD_PS))
    lines += tail(TRIM_STOP_PS / 1000, trim_measures(corner.vdd), STEP_PS)
    return "\n".join(lines)


def open_deck(corner, vctrl):
    """Tap arrivals with each data edge ahead of its rising clock edge, so that
    every latch is transparent while the edge passes."""
    data = OPEN_DATA_PS
    title = (f"stage array taps with the latches open, {corner.name}, VCTRL "
             f"{vctrl:.{VCTRL_DIGITS}f} V, data at {data[0]:g} and {data[1]:g} ps")
    lines = drive(title, corner, vctrl, False, data, OPEN_CLOCK_PS)
    lines += tail(OPEN_STOP_PS / 1000, trim_measures(corner.vdd), STEP_PS)
    return "\n".join(lines)


TRIAL_NAMES = ["clk", "cross", "half", "tap_clock", "tap_data", "q", "store", "store_end"]


def trial_deck(corner, vctrl, stage, edge, at_ps, read_ps, figure_ps):
    half = corner.vdd / 2
    title = (f"stage array trial, {corner.name}, VCTRL {vctrl:.{VCTRL_DIGITS}f} V, stage "
             f"{stage}, data {edge} at {at_ps:.4f} ps")
    lines = drive(title, corner, vctrl, edge == "fall", [at_ps])
    measures = [
        level_at("clk", "clk", half, "rise"),
        crossing_of("cross", "d", "d_n", 1),
        level_at("half", "d", half, edge),
        level_at("tap_clock", probe("clock", stage), half, "rise"),
        crossing_of("tap_data", probe("data", stage), probe("data_n", stage), 1),
        f"meas tran q find v({probe('q', stage)}) at={read_ps / 1000:.9g}n",
        f"let store_v = v({probe('store', stage)}) - v({probe('store_n', stage)})",
        f"let store_at = tap_clock + {figure_ps:g}e-12",
        "meas tran store find store_v at=$&store_at",
        f"meas tran store_end find store_v at={read_ps / 1000:.9g}n",
    ]
    lines += tail((read_ps + STOP_AFTER_PS) / 1000, measures, STEP_PS)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Tap arrivals
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Taps:
    """Tap arrivals of one trim transient, each data edge with its own clock edge."""
    vctrl:   float
    clock:   dict        # edge: CLK at the pin, ps
    cross:   dict        # edge: crossing of D and D_N at the pins
    half:    dict        # edge: D's own half-supply crossing
    clocks:  dict        # edge: CK_i rising through half the supply
    data:    dict        # edge: crossings of D_i and D_i_N
    seconds: float = 0.0

    @property
    def stages(self):
        return len(self.clocks["rise"])

    def source(self, edge):
        return trim_clock(edge) + LEAD_PS

    def after(self, stage, edge):
        return self.data[edge][stage] - self.clocks[edge][stage]

    def dt(self, stage, edge):
        clock = self.clocks[edge][stage + 1] - self.clocks[edge][stage]
        data = self.data[edge][stage + 1] - self.data[edge][stage]
        return clock - data

    @property
    def dts(self):
        return {(stage, edge): self.dt(stage, edge)
                for edge in EDGES for stage in range(self.stages - 1)}

    @property
    def dt_mean(self):
        values = list(self.dts.values())
        return sum(values) / len(values)

    @property
    def dc(self):
        spans = [self.clocks[edge][-1] - self.clocks[edge][0] for edge in EDGES]
        return sum(spans) / len(spans) / (self.stages - 1)

    def tap_clock(self, stage, edge="rise"):
        """CK_i in a trial, whose clock source edge is at CLOCK_PS."""
        return self.clocks[edge][stage] - trim_clock(edge) + CLOCK_PS

    def centre(self, stage, edge, latch_ps):
        """Data source edge of a trial that brings the data to tap i latch_ps after CK_i."""
        path = self.data[edge][stage] - self.source(edge)
        return self.tap_clock(stage, edge) - path + latch_ps


def picoseconds(values, name, stop_ps, where):
    value = values[name] * 1e12
    if not 0 < value < stop_ps:
        raise BenchError(f"{where}: {name} at {value:.6g} ps, outside the run")
    return value


def read_taps_log(text, vctrl, where):
    return read_taps(parse_measures(text, trim_names(), where), vctrl, where)


def read_taps(values, vctrl, where, stages=STAGES, seconds=0.0, stop_ps=TRIM_STOP_PS):
    def at(name):
        return picoseconds(values, name, stop_ps, where)

    return Taps(vctrl,
                {edge: at(f"clk_{edge}") for edge in EDGES},
                {edge: at(f"cross_{edge}") for edge in EDGES},
                {edge: at(f"half_{edge}") for edge in EDGES},
                {edge: tuple(at(f"ck{stage}_{edge}") for stage in range(stages)) for edge in EDGES},
                {edge: tuple(at(f"d{stage}_{edge}") for stage in range(stages)) for edge in EDGES},
                seconds)


def check_open(taps, where, least=BEFORE_CLOCK_PS):
    """Every data tap must arrive while its latch is transparent."""
    for edge in EDGES:
        for stage in range(taps.stages):
            before = -taps.after(stage, edge)
            if before < least:
                raise BenchError(f"{where}: data tap {stage} ({edge}) arrives {before:.1f} ps "
                                 f"before its clock, under the {least:g} ps that keeps its "
                                 "latch open")


def check_window(taps, where, window=AFTER_CLOCK_PS):
    """Every data tap must arrive while its latch holds."""
    low, high = window
    for edge in EDGES:
        for stage in range(taps.stages):
            after = taps.after(stage, edge)
            if not low <= after <= high:
                raise BenchError(f"{where}: data tap {stage} ({edge}) arrives {after:.1f} ps after "
                                 f"its clock, outside the {low:g} to {high:g} ps window")


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Trim:
    nominal: float
    runs:    tuple

    @property
    def final(self):
        return self.runs[-1]

    @property
    def vctrl(self):
        return self.final.vctrl

    @property
    def offset(self):
        return self.vctrl - self.nominal

    @property
    def seconds(self):
        return sum(taps.seconds for taps in self.runs)


def next_vctrl(runs, target, low, high, slope=SLOPE_PS_PER_V):
    """Secant step towards the target Δt, the first from the slope guess."""
    last = runs[-1]
    if len(runs) == 1:
        step = (target - last.dt_mean) / slope
    else:
        before = runs[-2]
        change = last.dt_mean - before.dt_mean
        if change == 0:
            raise BenchError(f"VCTRL {before.vctrl:.4f} V and {last.vctrl:.4f} V give the same "
                             f"Δt, {last.dt_mean:.3f} ps, so the secant has no slope")
        step = (target - last.dt_mean) * (last.vctrl - before.vctrl) / change
    wanted = last.vctrl + step
    vctrl = round(min(max(wanted, low), high), VCTRL_DIGITS)
    if vctrl != last.vctrl:
        return vctrl
    if low <= wanted <= high:
        raise BenchError(f"the secant asks for VCTRL {wanted:.6f} V, which rounds to the last "
                         f"{last.vctrl:.4f} V (Δt {last.dt_mean:.2f} ps)")
    bound = "above" if wanted > high else "below"
    raise BenchError(f"the trim needs VCTRL {bound} the usable {low:g} to {high:g} V "
                     f"(Δt {last.dt_mean:.2f} ps at {last.vctrl:.4f} V)")


def trim(nominal, measure, target, low, high, tolerance=TRIM_TOLERANCE_PS, limit=TRIM_RUNS):
    """Secant on VCTRL from nominal until the mean tap-arrival Δt is within tolerance
    of target. measure(vctrl, index) runs one transient and returns its Taps."""
    runs, vctrl = [], round(nominal, VCTRL_DIGITS)
    while True:
        runs.append(measure(vctrl, len(runs)))
        if abs(runs[-1].dt_mean - target) <= tolerance:
            return Trim(nominal, tuple(runs))
        if len(runs) == limit:
            tried = ", ".join(f"{taps.dt_mean:.2f} ps at {taps.vctrl:.4f} V" for taps in runs)
            raise BenchError(f"the trim did not reach {target:g} ± {tolerance:g} ps in {limit} "
                             f"transients ({tried})")
        try:
            vctrl = next_vctrl(runs, target, low, high)
        except BenchError as error:
            raise BenchError(f"after {len(runs)} transients {error}") from None


# ------------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Trial:
    at:        float     # data source edge, 50% point, ps
    clock:     float     # CLK at the pin
    cross:     float     # crossing of D and D_N at the pins
    half:      float     # D's own half-supply crossing
    tap_clock: float     # CK_i
    tap_data:  float     # crossing of D_i and D_i_N
    q:         float     # Q_i when read, V
    store:     float     # S − S_N of latch i, READ_AFTER_PS after CK_i, V
    end:       float     # S − S_N when Q is read, V
    high:      bool
    seconds:   float = 0.0

    @property
    def offset(self):
        return self.cross - self.clock

    @property
    def half_offset(self):
        return self.half - self.clock

    @property
    def tap_offset(self):
        return self.tap_data - self.tap_clock

    def taken(self, edge):
        """The latch took the new data."""
        return self.high == (edge == "rise")

    def lean(self, edge):
        """The storage nodes' difference, positive towards the new data."""
        return self.store if edge == "rise" else -self.store


def latched(q, end, supply, where):
    """Q_i as a bit, which a clear storage-node difference must confirm; between
    the shares, the sign of that difference."""
    if not (math.isfinite(q) and math.isfinite(end)):
        raise BenchError(f"{where}: Q is {q} V and S − S_N {end} V")
    decided = abs(end) >= DECIDED_SHARE * supply
    if LOW_SHARE * supply < q < HIGH_SHARE * supply:
        if decided:
            return end > 0
        raise BenchError(f"{where}: Q is {q:.3f} V and S − S_N {end:+.3f} V when read, so the "
                         "latch has not decided")
    high = q >= HIGH_SHARE * supply
    if not decided or (end > 0) != high:
        raise BenchError(f"{where}: Q is {q:.3f} V but S − S_N {end:+.3f} V when read, so the "
                         "latch is still resolving")
    return high


def read_trial_log(text, at_ps, read_ps, settle_ps, supply, where):
    values = parse_measures(text, TRIAL_NAMES, where)
    return read_trial(values, at_ps, read_ps, settle_ps, supply, where)


def read_trial(values, at_ps, read_ps, settle_ps, supply, where, seconds=0.0):
    stop = read_ps + STOP_AFTER_PS
    clock, cross, half, tap_clock, tap_data = (
        picoseconds(values, name, stop, where)
        for name in ("clk", "cross", "half", "tap_clock", "tap_data"))
    if read_ps - tap_clock < 0.9 * settle_ps:
        raise BenchError(f"{where}: Q is read {read_ps - tap_clock:.0f} ps after its clock tap, "
                         f"well short of the {settle_ps:g} ps it is given")
    store, end = values["store"], values["store_end"]
    high = latched(values["q"], end, supply, where)
    return Trial(at_ps, clock, cross, half, tap_clock, tap_data, values["q"], store, end, high,
                 seconds)


# ------------------------------------------------------------------------------
# Boundaries
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Boundary:
    stage:   int
    edge:    str
    centre:  float
    runs:    tuple
    early:   Trial | None = None
    late:    Trial | None = None
    steps:   int = 0
    widened: int = 0
    failure: str | None = None
    error:   bool = False

    @property
    def found(self):
        return self.failure is None

    @property
    def offset(self):
        return (self.early.offset + self.late.offset) / 2

    @property
    def half_offset(self):
        return (self.early.half_offset + self.late.half_offset) / 2

    @property
    def tap_offset(self):
        return (self.early.tap_offset + self.late.tap_offset) / 2


def near_zero(lean):
    """A difference that leans against the bit by under NEAR_FLIP_V comes from a
    trial within a hair of the flip, which has not started to regenerate."""
    return 0.0 if -NEAR_FLIP_V < lean <= 0 else lean


def secant_time(early, late, edge, weights=(1.0, 1.0)):
    """Zero of the storage-node difference between two trials, kept inside them
    with room for the pair; the middle when the difference disagrees with the bits."""
    lean_early = near_zero(early.lean(edge)) * weights[0]
    lean_late = -near_zero(-late.lean(edge)) * weights[1]
    if lean_early == 0 and lean_late == 0:
        at = (early.at + late.at) / 2
    elif lean_early >= 0 >= lean_late:
        at = early.at + lean_early * (late.at - early.at) / (lean_early - lean_late)
    else:
        at = (early.at + late.at) / 2
    return min(max(at, early.at + PAIR_PS), late.at - PAIR_PS)


def search(stage, edge, centre, trials):
    """Flip of latch stage for one data edge. trials(times, names) runs one trial
    for each source time, side by side, and returns them in order."""
    runs = []

    def run(times, names):
        found = trials(times, names)
        runs.extend(found)
        return found

    def failed(message, widened=0, steps=0):
        return Boundary(stage, edge, centre, tuple(runs), steps=steps, widened=widened,
                        failure=message)

    # First bracket, widened on the side the bits point to
    early, late = run([centre - HALF_BRACKET_PS, centre + HALF_BRACKET_PS],
                      ["first_low", "first_high"])
    widened = 0
    while early.taken(edge) == late.taken(edge):
        if widened == WIDENINGS:
            where = "taken" if early.taken(edge) else "refused"
            return failed(f"no flip from {runs[0].offset:+.2f} to {runs[1].offset:+.2f} ps and "
                          f"after {WIDENINGS} widenings, the data was {where} at every trial",
                          widened)
        widened += 1
        if early.taken(edge):
            (further,) = run([late.at + WIDEN_PS], [f"widen_{widened}"])
            early, late = late, further
        else:
            (further,) = run([early.at - WIDEN_PS], [f"widen_{widened}"])
            early, late = further, early

    if late.taken(edge):
        return failed(f"the data was refused at {early.offset:+.2f} ps and taken at "
                      f"{late.offset:+.2f} ps", widened)

    # Steps, each a pair of trials around the secant's zero
    steps, weights, last_moved = 0, [1.0, 1.0], None
    while late.at - early.at > RESOLUTION_PS:
        if steps == STEPS:
            return failed(f"no flip found within {RESOLUTION_PS:g} ps in {STEPS} steps, the "
                          f"last bracket is {early.offset:+.3f} to {late.offset:+.3f} ps",
                          widened, steps)
        steps += 1
        at = secant_time(early, late, edge, weights)
        low, high = run([at - PAIR_PS, at + PAIR_PS],
                        [f"step_{steps:02d}_low", f"step_{steps:02d}_high"])
        if low.taken(edge) and not high.taken(edge):
            early, late = low, high
            break
        if low.taken(edge) != high.taken(edge):
            return failed(f"the data was refused {2 * PAIR_PS:g} ps before it was taken, at "
                          f"{low.offset:+.3f} ps", widened, steps)

        # Illinois rule: an end kept twice running counts half in the next secant
        moved = "early" if low.taken(edge) else "late"
        if moved == "early":
            early = high
        else:
            late = low
        weights = [1.0, 1.0]
        if moved == last_moved:
            weights[1 if moved == "early" else 0] = 0.5
        last_moved = moved

    spread = abs(late.offset - early.offset)
    if spread > RESOLUTION_PS + NOISE_PS:
        return failed(f"the trials bounding the flip are {spread:.3f} ps apart at the pins, over "
                      f"{RESOLUTION_PS:g} ps and {NOISE_PS:g} ps of measure noise", widened, steps)
    return Boundary(stage, edge, centre, tuple(runs), early, late, steps, widened)


def searched(stage, edge, centre, trials):
    """The search, with a failed run or an unreadable trial as its failure."""
    runs = []

    def kept(times, names):
        found = trials(times, names)
        runs.extend(found)
        return found

    try:
        return search(stage, edge, centre, kept)
    except SpiceError as error:
        return Boundary(stage, edge, centre, tuple(runs), failure=str(error), error=True)


# ------------------------------------------------------------------------------
# Second method
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Second:
    stage:   int
    edge:    str
    runs:    tuple
    early:   Trial | None = None
    late:    Trial | None = None
    failure: str | None = None
    error:   bool = False

    @property
    def found(self):
        return self.failure is None

    @property
    def offset(self):
        return (self.early.offset + self.late.offset) / 2


class RunFailed(Exception):
    pass


def bisected(stage, edge, centre, trials):
    """The same first bracket bisected on the bit alone."""
    runs = []

    def decide(at):
        try:
            (trial,) = trials([at], [f"bisect_{len(runs):02d}"])
        except SpiceError as error:
            raise RunFailed(str(error)) from None
        runs.append(trial)
        return trial

    try:
        bracket = bisect(decide, centre - HALF_BRACKET_PS, centre + HALF_BRACKET_PS,
                         RESOLUTION_PS, bit=lambda trial: trial.taken(edge))
    except RunFailed as error:
        return Second(stage, edge, tuple(runs), failure=str(error), error=True)
    except BenchError as error:
        return Second(stage, edge, tuple(runs), failure=str(error))
    if not bracket.early.taken(edge):
        return Second(stage, edge, tuple(runs), failure="the data was taken late and refused early")
    spread = abs(bracket.late.offset - bracket.early.offset)
    if spread > RESOLUTION_PS + NOISE_PS:
        return Second(stage, edge, tuple(runs), failure=f"the trials bounding the flip are "
                      f"{spread:.3f} ps apart at the pins")
    return Second(stage, edge, tuple(runs), bracket.early, bracket.late)


# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Reads:
    latch:  dict       # edge: the latch's own offset, ps
    figure: float      # S − S_N read after CK_i, ps
    settle: float      # Q read after CK_i, ps


def corner_reads(name):
    try:
        return Reads({edge: LATCH_OFFSET_PS[(name, edge)] for edge in EDGES},
                     READ_AFTER_PS[name], SETTLE_PS[name])
    except KeyError:
        raise BenchError(f"corner {name}: no latch offset or read times for it in "
                         "splitdelay.bench.stage") from None


def run_spacing(taps, latch, trials, second=SECOND_METHOD):
    """Every stage and edge, and the second method, side by side. trials(part, stage,
    edge, times, names) runs the trials of one search."""
    keys = [(stage, edge) for edge in EDGES for stage in range(taps.stages)]
    centres = {key: taps.centre(*key, latch[key[1]]) for key in keys}

    def bound(part, key):
        return lambda times, names: trials(part, *key, times, names)

    with ThreadPoolExecutor(max_workers=len(keys) + 1) as pool:
        futures = {key: pool.submit(searched, *key, centres[key], bound("spacing", key))
                   for key in keys}
        other = pool.submit(bisected, *second, centres[second], bound("second", second))
        boundaries = {key: future.result() for key, future in futures.items()}
        return boundaries, other.result()


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def failing(target):
    return {"dt_mean_ps": -1.0, "dt_error_pct": 100.0, "dt_rf_pct": 100.0,
            "offset_rf_pct": 100.0, "offset_rf_ps": target, "dt_min_ps": -1.0,
            "dt_tap_diff_ps": 100.0}


def stepped(offsets, stages=STAGES):
    """Δt_i of each stage and edge from the flip offsets {(stage, edge): ps}."""
    return {(stage, edge): offsets[(stage + 1, edge)] - offsets[(stage, edge)]
            for edge in EDGES for stage in range(stages - 1)}


def rise_fall(offsets, stages=STAGES):
    return [offsets[(stage, "rise")] - offsets[(stage, "fall")] for stage in range(stages)]


def largest(values):
    return max(values, key=abs)


def spacing_figures(offsets, tap_dts, target, stages=STAGES):
    """Spacing figures of one corner; failing values when any offset is missing."""
    if any(offsets.get((stage, edge)) is None for edge in EDGES for stage in range(stages)):
        return failing(target)
    dts = stepped(offsets, stages)
    values = list(dts.values())
    dt_rf = [dts[(stage, "rise")] - dts[(stage, "fall")] for stage in range(stages - 1)]
    offset_rf = abs(largest(rise_fall(offsets, stages)))
    return {
        "dt_mean_ps":     sum(values) / len(values),
        "dt_error_pct":   100 * max(abs(value - target) for value in values) / target,
        "dt_rf_pct":      100 * abs(largest(dt_rf)) / target,
        "offset_rf_pct":  100 * offset_rf / target,
        "offset_rf_ps":   offset_rf,
        "dt_min_ps":      min(values),
        "dt_tap_diff_ps": max(abs(tap_dts[key] - dts[key]) for key in dts),
    }


def trim_figures(trim):
    return {"vctrl_v": trim.vctrl, "vctrl_offset_v": abs(trim.offset)}


def printed(figures):
    """figure = value lines, named as the specification's spacing rows."""
    return figure_lines({f"spacing.{name}": value for name, value in figures.items()})


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runs:
    """Timed ngspice runs of one corner, in the shared pool of workers."""

    def __init__(self, corner, out, files, pool):
        self.corner = corner
        self.out    = Path(out)
        self.files  = files
        self.pool   = pool

    def taps(self, vctrl, index):
        folder = self.out / f"trim_{index:02d}"
        start = time.monotonic()
        values = simulate(folder, trim_deck(self.corner, vctrl), self.files, trim_names())
        taps = read_taps(values, vctrl, folder, seconds=time.monotonic() - start)
        check_window(taps, folder)
        return taps

    def measure(self, vctrl, index):
        return self.pool.submit(self.taps, vctrl, index).result()

    def open_taps(self, vctrl):
        folder = self.out / "open"
        start = time.monotonic()
        values = simulate(folder, open_deck(self.corner, vctrl), self.files, trim_names())
        taps = read_taps(values, vctrl, folder, seconds=time.monotonic() - start,
                         stop_ps=OPEN_STOP_PS)
        check_open(taps, folder)
        return taps

    def trial(self, vctrl, reads, read_ps, folder, stage, edge, at_ps):
        deck = trial_deck(self.corner, vctrl, stage, edge, at_ps, read_ps, reads.figure)
        start = time.monotonic()
        values = simulate(folder, deck, self.files, TRIAL_NAMES)
        return read_trial(values, at_ps, read_ps, reads.settle, self.corner.vdd, folder,
                          time.monotonic() - start)

    def trials(self, taps, reads):
        """Trials at the trimmed VCTRL, Q read reads.settle after the trim's clock tap."""
        def run(part, stage, edge, times, names):
            folder = self.out / part / f"stage{stage}_{edge}"
            read = taps.tap_clock(stage) + reads.settle
            futures = [self.pool.submit(self.trial, taps.vctrl, reads, read, folder / name,
                                        stage, edge, at)
                       for at, name in zip(times, names)]
            return [future.result() for future in futures]
        return run


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@dataclass
class Study:
    corner:     object
    trim:       Trim
    boundaries: dict
    second:     Second
    open:       Taps
    seconds:    float = 0.0

    def offsets(self, kind="offset"):
        return {key: getattr(boundary, kind) if boundary.found else None
                for key, boundary in self.boundaries.items()}

    def figures(self, target):
        return spacing_figures(self.offsets(), self.trim.final.dts, target) | trim_figures(self.trim)

    @property
    def trials(self):
        return [trial for boundary in self.boundaries.values() for trial in boundary.runs]

    @property
    def budget(self):
        """(transients, core seconds) of the trim, the spacing and the second method."""
        return {"trim":    (len(self.trim.runs), self.trim.seconds),
                "open":    (1, self.open.seconds),
                "spacing": (len(self.trials), sum(trial.seconds for trial in self.trials)),
                "second":  (len(self.second.runs), sum(trial.seconds for trial in self.second.runs))}

    @property
    def trial_seconds(self):
        trials = self.trials
        return sum(trial.seconds for trial in trials) / len(trials) if trials else 0.0

    @property
    def errors(self):
        found = [f"stage {boundary.stage} {boundary.edge}: {boundary.failure}"
                 for boundary in self.boundaries.values() if boundary.error]
        if self.second.error:
            found.append(f"second method: {self.second.failure}")
        return found

    @property
    def agrees(self):
        """The two methods agree within the resolution, or None when either failed."""
        difference = self.agreement
        return None if difference is None else abs(difference) <= RESOLUTION_PS

    @property
    def agreement(self):
        """Bisected less secant offset at the second method's stage and edge, or None."""
        boundary = self.boundaries[(self.second.stage, self.second.edge)]
        if not (boundary.found and self.second.found):
            return None
        return self.second.offset - boundary.offset


def study_corner(corner, out, files, pool, timing):
    runs = Runs(corner, Path(out) / corner.name, files, pool)
    start = time.monotonic()
    try:
        reads = corner_reads(corner.name)
        trimmed = trim(corner.vctrl, runs.measure, timing.dt_ps, timing.vctrl_min_v,
                       timing.vctrl_max_v)
    except SpiceError as error:
        raise BenchError(f"{corner.name}: {error}") from None
    opened = pool.submit(runs.open_taps, trimmed.vctrl)
    boundaries, second = run_spacing(trimmed.final, reads.latch, runs.trials(trimmed.final, reads))
    try:
        taps = opened.result()
    except SpiceError as error:
        raise BenchError(f"{corner.name}: {error}") from None
    return Study(corner, trimmed, boundaries, second, taps, time.monotonic() - start)


def run_study(corners, out, files, timing, jobs=JOBS):
    """Study of each corner, side by side, as ({name: Study}, [error])."""
    with ThreadPoolExecutor(max_workers=jobs) as pool, \
            ThreadPoolExecutor(max_workers=len(corners)) as each:
        futures = {corner.name: each.submit(study_corner, corner, out, files, pool, timing)
                   for corner in corners}
        studies, errors = {}, []
        for name, future in futures.items():
            try:
                studies[name] = future.result()
            except SpiceError as error:
                errors.append(str(error))
    for study in studies.values():
        errors += [f"{study.corner.name}: {error}" for error in study.errors]
    return studies, errors


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def cell_netlists(folder):
    return latch.cell_netlists(folder, PORTS)


def bench_files(netlists):
    return {"cell.spice": "\n".join(netlist.text for netlist in netlists.values())}


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def bound_number(row, key, where):
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def spacing_bounds(path=corner_file.LIMITS):
    """{name: Target} of the [[spec]] rows whose figure is spacing.name."""
    path = Path(path)
    try:
        document = corner_file.read(path)
    except CornerError as error:
        raise BenchError(str(error)) from None
    rows = document.get("spec", [])
    if not isinstance(rows, list):
        raise BenchError(f"{path}: spec is not a list of [[spec]] tables")

    found = {}
    for index, row in enumerate(rows, 1):
        figure = row.get("figure") if isinstance(row, dict) else None
        if not isinstance(figure, str) or not figure.startswith("spacing."):
            continue
        where = f"{path}: spec row {row.get('name', index)}"
        low, high = bound_number(row, "min", where), bound_number(row, "max", where)
        if low is None and high is None:
            raise BenchError(f"{where}: neither min nor max")
        found[figure.removeprefix("spacing.")] = Target(
            figure, str(row.get("about", "")), limit_text(low, high, str(row.get("unit", ""))),
            low=low, high=high)
    if not found:
        raise BenchError(f"{path}: no [[spec]] rows of spacing figures")
    return found


# ------------------------------------------------------------------------------
# Second bench
# ------------------------------------------------------------------------------

# Figures of the second bench of six extracted stages (design review T1, T4,
# T5), at tt 27 C unless noted
SECOND_BENCH = {
    "dt_nominal_tt":  27.7,
    "dt_nominal_ss":  25.4,
    "trim_tt":        1.89,
    "offset_rf_tt":   {1: -0.35, 2: -0.51, 3: -0.67, 4: -0.90},
    "tap_diff_tt":    1.5,
    "tap_diff_ss":    1.9,
}
SECOND_BENCH_MATCH_PS = 0.5


WIRING = ("The second bench wired its six stages as the router wires blocks/sampler8_pnr, and "
          "this array is wired by the tiler, so every tap carries other wire. The second "
          "bench's netlists are not held here, so the share of each cause was not measured.")
SLOW = "The second bench ran ss at 3.3 V and 27 C, and this corner is {vdd:.1f} V and {temp:g} C."

REASONS = {
    "dt_nominal":       WIRING,
    "trim":             "The trim follows from the Δt at the corner's VCTRL, in the first row.",
    "offset_rf":        "Both benches find the rise − fall offset growing along the chain, by "
                        "{ours:+.2f} ps a stage here and {theirs:+.2f} ps there, which fits each "
                        "data element adding its own imbalance under its tap load. " + WIRING,
    "tap_diff_open":    WIRING,
    "tap_diff_holding": "The second bench took its tap arrivals with the latches transparent, "
                        "and this row takes them with every latch holding, as the trim does.",
}


@dataclass(frozen=True)
class Comparison:
    figure: str
    ours:   float | None
    theirs: float
    unit:   str
    reason: str

    @property
    def difference(self):
        return None if self.ours is None else self.ours - self.theirs

    @property
    def differs(self):
        """More than 0.5 ps apart, a VCTRL through the slope guess."""
        if self.ours is None:
            return False
        scale = abs(SLOPE_PS_PER_V) if self.unit == "V" else 1.0
        return abs(self.difference) * scale > SECOND_BENCH_MATCH_PS


def mean_tap_diff(study, taps):
    """Mean of stepped less tap-arrival Δt over stages and edges, or None."""
    offsets = study.offsets()
    if any(value is None for value in offsets.values()):
        return None
    dts, arrivals = stepped(offsets, taps.stages), taps.dts
    return sum(dts[key] - arrivals[key] for key in dts) / len(dts)


def growth(offsets):
    """Mean change a stage of rise − fall, from the first stage to the last, from
    {stage: rise − fall} or {(stage, edge): offset}; nan when an offset is missing."""
    if all(isinstance(key, int) for key in offsets):
        values = offsets
    elif any(value is None for value in offsets.values()):
        return math.nan
    else:
        values = {stage: offsets[(stage, "rise")] - offsets[(stage, "fall")]
                  for stage, edge in offsets if edge == "rise"}
    first, last = min(values), max(values)
    return (values[last] - values[first]) / (last - first)


def comparisons(studies):
    found = []
    tt, ss = studies.get("tt"), studies.get("ss")
    if tt is not None:
        found += [
            Comparison("Δt at the corner's VCTRL, tt", tt.trim.runs[0].dt_mean,
                       SECOND_BENCH["dt_nominal_tt"], "ps", REASONS["dt_nominal"]),
            Comparison("Trimmed VCTRL, tt", tt.trim.vctrl, SECOND_BENCH["trim_tt"], "V",
                       REASONS["trim"]),
        ]
        offsets = tt.offsets()
        ours_growth = growth(offsets)
        reason = WIRING if math.isnan(ours_growth) else REASONS["offset_rf"].format(
            ours=ours_growth, theirs=growth(SECOND_BENCH["offset_rf_tt"]))
        for stage, theirs in SECOND_BENCH["offset_rf_tt"].items():
            if stage < STAGES and None not in (offsets[(stage, "rise")], offsets[(stage, "fall")]):
                ours = offsets[(stage, "rise")] - offsets[(stage, "fall")]
            else:
                ours = None
            found.append(Comparison(f"Rise − fall offset from the crossing, stage {stage}, tt",
                                    ours, theirs, "ps", reason))
        found += [
            Comparison("Stepped less tap-arrival Δt, latches open, mean, tt",
                       mean_tap_diff(tt, tt.open), SECOND_BENCH["tap_diff_tt"], "ps",
                       REASONS["tap_diff_open"]),
            Comparison("Stepped less tap-arrival Δt, latches holding, mean, tt",
                       mean_tap_diff(tt, tt.trim.final), SECOND_BENCH["tap_diff_tt"], "ps",
                       REASONS["tap_diff_holding"]),
        ]
    if ss is not None:
        slow = SLOW.format(vdd=ss.corner.vdd, temp=ss.corner.temp)
        found += [
            Comparison("Δt at the corner's VCTRL, ss", ss.trim.runs[0].dt_mean,
                       SECOND_BENCH["dt_nominal_ss"], "ps", slow + " " + WIRING),
            Comparison("Stepped less tap-arrival Δt, latches open, mean, ss",
                       mean_tap_diff(ss, ss.open), SECOND_BENCH["tap_diff_ss"], "ps",
                       slow + " " + WIRING),
            Comparison("Stepped less tap-arrival Δt, latches holding, mean, ss",
                       mean_tap_diff(ss, ss.trim.final), SECOND_BENCH["tap_diff_ss"], "ps",
                       slow + " " + REASONS["tap_diff_holding"]),
        ]
    return found


def shown_value(value, unit, digits=2):
    if value is None:
        return "none"
    return f"{value:.3f}" if unit == "V" else signed(value, digits)


def shown_difference(row):
    if row.difference is None:
        return "none"
    return signed(row.difference, 3 if row.unit == "V" else 2)


def with_unit(value, unit):
    return "none" if value is None else f"{shown_value(value, unit)} {unit}"


def second_bench_lines(studies):
    lines = ["figure against the second bench                      ours    second  difference"]
    for row in comparisons(studies):
        difference = "-" if row.difference is None else shown_difference(row)
        lines.append(f"{row.figure:50s}  {shown_value(row.ours, row.unit):>7s}  "
                     f"{shown_value(row.theirs, row.unit):>6s}  {difference:>10s}")
    return lines


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

def boundary_text(boundary):
    if not boundary.found:
        return boundary.failure
    return (f"{boundary.offset:+.3f}  {boundary.half_offset:+.3f}  {boundary.tap_offset:+.3f}  "
            f"{boundary.steps} steps, {boundary.widened} widenings, {len(boundary.runs)} trials")


def summary_lines(study, target):
    name, trimmed = study.corner.name, study.trim
    lines = [f"{name}: trim {trimmed.vctrl:.4f} V, {trimmed.offset:+.4f} V from "
             f"{trimmed.nominal:.2f} V, tap-arrival Δt {trimmed.final.dt_mean:.3f} ps in "
             f"{len(trimmed.runs)} transients"]
    lines.append(f"{name}: stage edge  offset_ps  from_d_ps  latch_ps")
    for (stage, edge), boundary in study.boundaries.items():
        lines.append(f"{name}: {stage:5d} {edge:4s}  {boundary_text(boundary)}")
    second = study.second
    if second.found and study.agreement is not None:
        lines.append(f"{name}: second method at stage {second.stage} {second.edge}: bisection "
                     f"{second.offset:+.3f} ps, less the secant {study.agreement:+.3f} ps")
    else:
        lines.append(f"{name}: second method at stage {second.stage} {second.edge}: "
                     f"{second.failure or 'no secant flip to compare'}")
    parts = ", ".join(f"{part} {count} transients {seconds:.0f} s"
                      for part, (count, seconds) in study.budget.items())
    lines.append(f"{name}: {parts}, one trial {study.trial_seconds:.1f} s")
    lines.append(f"corner {name}")
    return lines + printed(study.figures(target))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def minutes(seconds):
    return f"{seconds / 60:.1f}"


def offset_cell(boundary, kind):
    return signed(getattr(boundary, kind), 2) if boundary.found else "none"


def trim_rows(study):
    rows = []
    for index, taps in enumerate(study.trim.runs):
        rises = [taps.dt(stage, "rise") for stage in range(taps.stages - 1)]
        falls = [taps.dt(stage, "fall") for stage in range(taps.stages - 1)]
        rows.append([study.corner.name, str(index), f"{taps.vctrl:.4f}",
                     f"{sum(rises) / len(rises):.2f}", f"{sum(falls) / len(falls):.2f}",
                     f"{taps.dt_mean:.3f}", f"{taps.seconds:.1f}"])
    return rows


def conditions_section(studies, timing):
    corners = [study.corner for study in studies.values()]
    reads = {name: corner_reads(name) for name in studies}
    read_text = " and ".join(f"{reads[name].figure:g} ps at {name}" for name in studies)
    settle_text = " and ".join(f"{reads[name].settle:g} ps at {name}" for name in studies)
    lines = [
        "## 1 Conditions",
        "",
        "The corners below were run, each with the kit's cornerMOShv.lib section. The VCTRL in "
        "the table is the corner's, at which the trim starts.",
        "",
    ]
    lines += corner_table(corners)
    lines += [
        "",
        f"D and D_N come from ideal complementary ramps of {EDGE_PS:g} ps from 0 to 100% through "
        "one sds_data_delay, which stands in for the receiver, and its Y and Y_N drive the "
        "array's D and D_N. CLK comes from an ideal ramp of the same slew through one "
        "sds_clock_delay at the same VCTRL, which stands in for the clock buffer. Source times "
        f"below are the ramps' 50% points, and the clock ramp is at {CLOCK_PS:g} ps in every run.",
        "",
        f"In each trim transient CLK rises, falls {HIGH_PS:g} ps later and rises again "
        f"{PERIOD_PS:g} ps after its first edge. A rising data edge follows the first rising "
        f"clock edge by {LEAD_PS:g} ps and a falling one follows the second by as much, and the "
        f"transient stops at {TRIM_STOP_PS:g} ps. Every latch then holds the level that the data "
        "edge leaves, as the latches of the earlier stages do when a later stage flips.",
        "",
        "Each trial carries one clock edge and one data edge. The storage nodes' difference "
        "v(S) − v(S_N) of latch i is read a fixed time after CK_i crosses half the supply in "
        f"the trial itself, {read_text}. Q_i is read a fixed time after CK_i rose in the trim's "
        f"last transient, {settle_text}, and the trial stops {STOP_AFTER_PS:g} ps later, so "
        "trials of later stages run longer.",
        "",
        f"Every transient has a maximum step of {STEP_PS:g} ps and uses KLU (.options klu), "
        "and every ngspice run uses one thread.",
        "",
    ]
    return lines


def trim_section(studies, timing):
    target = timing.dt_ps
    lines = [
        "## 2 Trim",
        "",
        "Each trim transient measures the arrival of every clock tap (CK_i rising through half "
        "the supply) and every data tap (the crossing of D_i and D_i_N) for both data edges. "
        "Its tap-arrival Δt_i is (CK_i+1 − CK_i) − (D_i+1 − D_i) for i = 0 to "
        f"{STAGES - 2}, and the trim's figure is the mean over i and both edges. VCTRL starts "
        "at the corner's value, the second point comes from a slope of "
        f"{SLOPE_PS_PER_V:g} ps/V, and the secant method moves it on until the mean lies "
        f"within {TRIM_TOLERANCE_PS:g} ps of {target:g} ps, inside {timing.vctrl_min_v:g} to "
        f"{timing.vctrl_max_v:g} V and in at most {TRIM_RUNS} transients. The transients are "
        "listed below.",
        "",
    ]
    rows = [row for study in studies.values() for row in trim_rows(study)]
    lines += markdown_table(["Corner", "Transient", "VCTRL (V)", "Δt rise (ps)", "Δt fall (ps)",
                             "Mean Δt (ps)", "Core time (s)"], rows)
    lines += [
        "",
        "The trimmed VCTRL is the last transient's, and the table compares it with the "
        "corner's VCTRL.",
        "",
    ]
    lines += markdown_table(
        ["Corner", "Corner VCTRL (V)", "Trimmed VCTRL (V)", "Trimmed − corner (V)", "Transients"],
        [[name, f"{study.corner.vctrl:.2f}", f"{study.trim.vctrl:.4f}",
          signed(study.trim.offset, 4), str(len(study.trim.runs))]
         for name, study in studies.items()])
    return lines + [""]


def taps_section(studies):
    low, high = AFTER_CLOCK_PS
    lines = [
        "## 3 Tap arrivals",
        "",
        "The table gives the trim's last transient. Data after clock is D_i's crossing less "
        f"CK_i, and the bench fails when it leaves the window of {low:g} to {high:g} ps at "
        "any tap of any trim transient.",
        "",
    ]
    rows = []
    for name, study in studies.items():
        taps = study.trim.final
        for stage in range(taps.stages):
            rows.append([name, str(stage), f"{taps.tap_clock(stage):.1f}",
                         f"{taps.after(stage, 'rise'):.1f}", f"{taps.after(stage, 'fall'):.1f}"])
    lines += markdown_table(["Corner", "Tap", "CK_i (ps)", "Rising data after clock (ps)",
                             "Falling data after clock (ps)"], rows)
    lines += ["", "The tap-arrival Δt_i at the trimmed VCTRL are these.", ""]
    rows = []
    for name, study in studies.items():
        taps = study.trim.final
        for stage in range(taps.stages - 1):
            rows.append([name, str(stage), signed(taps.dt(stage, "rise"), 2),
                         signed(taps.dt(stage, "fall"), 2)])
        rows.append([name, "Dc", f"{taps.dc:.2f}", ""])
    lines += markdown_table(["Corner", "i", "Rising data Δt_i (ps)", "Falling data Δt_i (ps)"],
                            rows)
    lines += ["", "Row Dc gives the mean clock tap spacing, CK_i+1 − CK_i.", ""]
    return lines


def drift(study):
    """Mean change a stage of the flip's distance from its bracket centre, or nan."""
    changes = []
    for edge in EDGES:
        first, last = study.boundaries[(0, edge)], study.boundaries[(STAGES - 1, edge)]
        if not (first.found and last.found):
            return math.nan
        moved = [(boundary.early.at + boundary.late.at) / 2 - boundary.centre
                 for boundary in (first, last)]
        changes.append((moved[1] - moved[0]) / (STAGES - 1))
    return sum(changes) / len(changes)


def offsets_section(studies):
    reads = {name: corner_reads(name) for name in studies}
    lines = [
        "## 4 Flip offsets",
        "",
        "Each stage is stepped for both data edges at the trimmed VCTRL. A trial's offset is "
        "the crossing of D and D_N at the array's pins less the time CLK rises through half "
        "the supply at its pin. The offset from D is taken from D's own half-supply crossing "
        "instead, and the latch's own offset is D_i's crossing less CK_i, at the tap.",
        "",
        "Q_i is read as high above "
        f"{100 * HIGH_SHARE:g}% of the supply and as low below {100 * LOW_SHARE:g}%, and "
        "v(S) − v(S_N) at that time must agree with it. Between the two shares the sign of "
        f"v(S) − v(S_N) decides, unless it is within {100 * DECIDED_SHARE:g}% of the supply, "
        "where the trial fails.",
        "",
        "The first bracket of a boundary is centred on the data source time that brings the "
        "data to tap i the latch's own offset after CK_i, from the trim's tap arrivals, and "
        f"reaches {HALF_BRACKET_PS:g} ps either side. Its two ends run first. A bracket whose "
        f"ends give the same bit is moved {WIDEN_PS:g} ps on the side the bits point to, at most "
        f"{WIDENINGS} times. Each step after that runs two trials {2 * PAIR_PS:g} ps apart "
        "around the zero of v(S) − v(S_N), found by the secant method between the bracket's "
        "ends and kept inside them. An end kept twice running counts half, and an end whose "
        f"difference still leans against its bit by less than {NEAR_FLIP_V:g} V counts as lying "
        "on the flip, since it has barely begun to regenerate. When the two bits "
        "differ the flip is found, and otherwise the pair's nearer trial closes the bracket. "
        f"A boundary has at most {STEPS} steps. The flip offset is the mean of the offsets of "
        f"the two trials that bound it, which must lie within {RESOLUTION_PS:g} ps and "
        f"{NOISE_PS:g} ps of measure noise of each other.",
        "",
    ]
    rows = []
    for name, study in studies.items():
        for (stage, edge), boundary in study.boundaries.items():
            if boundary.found:
                moved = (boundary.early.at + boundary.late.at) / 2 - boundary.centre
                rows.append([name, str(stage), edge, offset_cell(boundary, "offset"),
                             offset_cell(boundary, "half_offset"),
                             offset_cell(boundary, "tap_offset"), signed(moved, 2),
                             str(boundary.widened), str(boundary.steps), str(len(boundary.runs))])
            else:
                rows.append([name, str(stage), edge, "none", "none", "none", "none",
                             str(boundary.widened), str(boundary.steps), str(len(boundary.runs))])
    lines += markdown_table(["Corner", "Stage", "Data edge", "Offset (ps)", "Offset from D (ps)",
                             "Latch's own offset (ps)", "Flip − centre (ps)", "Widenings",
                             "Steps", "Transients"], rows, right=(1, 3, 4, 5, 6, 7, 8, 9))
    drifts = {name: drift(study) for name, study in studies.items()}
    if not any(math.isnan(value) for value in drifts.values()):
        shown_drift = " and ".join(f"{value:+.2f} ps at {name}" for name, value in drifts.items())
        lines += ["", "Column Flip − centre gives the flip's data source time less the centre of "
                  f"its first bracket. It moves by {shown_drift} a stage, the mean over both "
                  "edges, because the stepped Δt differs from the tap-arrival Δt on which the "
                  "brackets are centred (section 5)."]
    failures = [f"At {name}, stage {stage} with {WORDS[edge]} data: {boundary.failure}."
                for name, study in studies.items()
                for (stage, edge), boundary in study.boundaries.items() if not boundary.found]
    if failures:
        lines += ["", "A boundary without a flip gives every spacing figure of its corner a "
                  "failing value in section 6.", ""] + failures
    lines += [
        "",
        "The latch's own offset, averaged over the stages, is compared below with the value "
        "the brackets were centred on (LATCH_OFFSET_PS in splitdelay.bench.stage).",
        "",
    ]
    rows = []
    for name, study in studies.items():
        for edge in EDGES:
            found = [boundary.tap_offset for (stage, each), boundary in study.boundaries.items()
                     if each == edge and boundary.found]
            mean = signed(sum(found) / len(found), 2) if found else "none"
            rows.append([name, edge, signed(reads[name].latch[edge], 2), mean])
    lines += markdown_table(["Corner", "Data edge", "Centred on (ps)", "Found, mean (ps)"], rows,
                            right=(2, 3))
    lines += [
        "",
        "Rise − fall of each stage's offset is given below, from the crossing and from D's own "
        "crossing.",
        "",
    ]
    rows = []
    for name, study in studies.items():
        for stage in range(STAGES):
            values = []
            for kind in ("offset", "half_offset"):
                rise, fall = (study.boundaries[(stage, edge)] for edge in EDGES)
                if rise.found and fall.found:
                    values.append(signed(getattr(rise, kind) - getattr(fall, kind), 2))
                else:
                    values.append("none")
            rows.append([name, str(stage), *values])
    lines += markdown_table(["Corner", "Stage", "From the crossing (ps)", "From D (ps)"], rows)
    return lines + [""]


def spacing_section(studies):
    lines = [
        "## 5 Spacing",
        "",
        "The stepped Δt_i is offset_i+1 − offset_i for each data edge, and it is compared with "
        "the tap-arrival Δt_i of the trim's last transient for the same edge, taken with every "
        "latch holding. One more transient at the trimmed VCTRL takes the tap arrivals with "
        "every latch open, and the last column gives those. In it the data rises at "
        f"{OPEN_DATA_PS[0]:g} ps and falls at {OPEN_DATA_PS[1]:g} ps, and CLK rises at "
        f"{OPEN_CLOCK_PS[0]:g} ps, falls at {OPEN_CLOCK_PS[1]:g} ps and rises again at "
        f"{OPEN_CLOCK_PS[2]:g} ps, so that each data edge has passed every tap before the "
        "clock edge after it leaves the clock buffer. When a stage flips, the latches of the "
        "earlier stages hold and those of the later ones are still open.",
        "",
    ]
    rows = []
    for name, study in studies.items():
        offsets, taps = study.offsets(), study.trim.final
        for edge in EDGES:
            for stage in range(STAGES - 1):
                tap, opened = taps.dt(stage, edge), study.open.dt(stage, edge)
                if offsets[(stage, edge)] is None or offsets[(stage + 1, edge)] is None:
                    rows.append([name, str(stage), edge, "none", signed(tap, 2), "none",
                                 signed(opened, 2)])
                    continue
                value = offsets[(stage + 1, edge)] - offsets[(stage, edge)]
                rows.append([name, str(stage), edge, signed(value, 2), signed(tap, 2),
                             signed(value - tap, 2), signed(opened, 2)])
    lines += markdown_table(["Corner", "i", "Data edge", "Stepped Δt_i (ps)",
                             "Tap-arrival Δt_i (ps)", "Stepped − tap arrival (ps)",
                             "Tap arrival, latches open (ps)"], rows,
                            right=(1, 3, 4, 5, 6))
    return lines + [""]


def figures_section(studies, timing, bounds):
    lines = [
        "## 6 Figures",
        "",
        "The bench prints these figures under the names of the specification's spacing rows. "
        "Those rows bind the macro sds_sampler8, not this array, so the table only compares "
        f"the array's figures with their bounds. Percentages are of {timing.dt_ps:g} ps. "
        "offset_rf_ps is the largest rise − fall offset in ps and has no row.",
        "",
    ]
    rows = []
    for name, study in studies.items():
        figures = study.figures(timing.dt_ps)
        for figure, value in figures.items():
            bound = bounds.get(figure)
            if bound is None:
                rows.append([name, f"spacing.{figure}", f"{value:.5g}", "no row", ""])
            else:
                rows.append([name, f"spacing.{figure}", f"{value:.5g}", bound.limit,
                             "within" if bound.met(value) else "outside"])
    lines += markdown_table(["Corner", "Figure", "Value", "Bound", "Against the bound"], rows,
                            right=(2,))
    missing = [bound.name for figure, bound in bounds.items()
               if all(figure not in study.figures(timing.dt_ps) for study in studies.values())]
    if missing:
        lines += ["", f"This bench does not give {', '.join(missing)}."]
    return lines + [""]


def second_section(studies):
    stage, edge = SECOND_METHOD
    steps = step_count(2 * HALF_BRACKET_PS, RESOLUTION_PS)
    lines = [
        "## 7 Second method",
        "",
        f"Stage {stage} with {WORDS[edge]} data was also bisected on the bit alone, from the same "
        f"first bracket, {steps} times to {2 * HALF_BRACKET_PS / 2 ** steps:.3f} ps, side by "
        "side with the secant searches. Its offset is the mean of the two bounding trials' "
        f"offsets, and it must agree with the secant's within {RESOLUTION_PS:g} ps.",
        "",
    ]
    rows = []
    for name, study in studies.items():
        second, boundary = study.second, study.boundaries[(stage, edge)]
        agreement, agrees = study.agreement, study.agrees
        verdict = "none" if agrees is None else ("agree" if agrees else "disagree")
        rows.append([name, offset_cell(second, "offset"), offset_cell(boundary, "offset"),
                     "none" if agreement is None else signed(agreement, 3),
                     str(len(second.runs)), verdict])
    lines += markdown_table(["Corner", "Bisection (ps)", "Secant (ps)", "Bisection − secant (ps)",
                             "Transients", "Result"], rows, right=(1, 2, 3, 4))
    failures = [f"At {name} the bisection failed: {study.second.failure}."
                for name, study in studies.items() if not study.second.found]
    return lines + ([""] + failures if failures else []) + [""]


def second_bench_section(studies):
    lines = [
        "## 8 Second bench",
        "",
        "A second bench of six extracted stages, written apart from the project's own "
        "(design review T1, T4 and T5), gave the figures below at tt 27 C unless noted. Its "
        "stages are set beside this array's stages of the same number, both counted from 0. "
        "Where the two differ by more than "
        f"{SECOND_BENCH_MATCH_PS:g} ps (a VCTRL through {abs(SLOPE_PS_PER_V):g} ps/V), the "
        "reason follows the table.",
        "",
    ]
    rows, reasons = [], []
    for row in comparisons(studies):
        rows.append([row.figure, with_unit(row.ours, row.unit), with_unit(row.theirs, row.unit),
                     shown_difference(row)])
        if row.differs:
            reasons.append(f"{row.figure}: {row.reason}")
    lines += markdown_table(["Figure", "This bench", "Second bench", "Difference"], rows)
    if reasons:
        lines += [""] + reasons
    return lines + [""]


def netlists_section(netlists):
    folder = shown(next(iter(netlists.values())).path.parent)
    if any(netlist.rewritten for netlist in netlists.values()):
        devices = ("M lines of sg13_hv_nmos and sg13_hv_pmos are rewritten as X lines, since the "
                   "kit defines both devices as subcircuits.")
    else:
        devices = "The netlists already call the kit's subcircuits and are included unchanged."
    lines = ["## 9 Netlists", "", f"Every cell was taken from {folder}. {devices}", ""]
    lines += markdown_table(
        ["Cell", "Netlist", "sha256", "Rewritten M lines"],
        [[cell, shown(netlist.path), digest(netlist.path), str(netlist.rewritten)]
         for cell, netlist in netlists.items()], right=(3,))
    return lines + [""]


def run_section(studies, jobs, seconds):
    lines = [
        "## 10 Run",
        "",
        "Core time is the sum of the wall times of a part's ngspice runs, each on one core.",
        "",
    ]
    rows = []
    for name, study in studies.items():
        for part, (count, core) in study.budget.items():
            rows.append([name, part, str(count), minutes(core)])
    lines += markdown_table(["Corner", "Part", "Transients", "Core minutes"], rows, right=(2, 3))
    trial_text = " and ".join(f"{study.trial_seconds:.1f} s at {name}"
                              for name, study in studies.items())
    lines += [
        "",
        f"One trial took {trial_text} of core time on average. The study ran with {jobs} "
        f"workers in {duration(seconds)} of wall time, the corners side by side.",
        "",
    ]
    return lines


def report(studies, command, netlists, out, timing, bounds, jobs, seconds):
    folder = shown(next(iter(netlists.values())).path.parent)
    lines = [
        f"<!-- Written by splitdelay.bench.stage, from `{command}`. Regenerate it, do not edit "
        "it. -->",
        "",
        "# Stage array trim and flip offsets",
        "",
        f"The stage array {ARRAY} holds {STAGES} stage columns and a dummy column. Stage i "
        "samples data tap D_i with clock tap CK_i, so stage i+1 samples Δt = Dc − Dd after "
        "stage i. This bench trims VCTRL on the tap arrivals, then finds the data offset at "
        "which each stage's latch flips for both data edges, and gives the spacing figures of "
        "the array. It gates nothing.",
        "",
        f"Every figure here comes from `{command}`, on the netlists in {folder} listed in "
        "section 9.",
        "",
        f"The decks, netlists and ngspice logs of each run are kept in {shown(out)}/CORNER/, "
        "in trim_NN/, open/, spacing/STAGE_EDGE/TRIAL/ and second/STAGE_EDGE/TRIAL/.",
        "",
    ]
    lines += conditions_section(studies, timing)
    lines += trim_section(studies, timing)
    lines += taps_section(studies)
    lines += offsets_section(studies)
    lines += spacing_section(studies)
    lines += figures_section(studies, timing, bounds)
    lines += second_section(studies)
    lines += second_bench_section(studies)
    lines += netlists_section(netlists)
    lines += run_section(studies, jobs, seconds)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.bench.stage",
                                     description="Trim and flip offsets of the stage array.")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bench" / "stage")
    parser.add_argument("--report", type=Path)
    parser.add_argument("--corner", nargs="+")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j needs at least one worker")

    try:
        known = corner_file.load()
        timing = load_spec(ROOT / "spec" / "sampler.toml").timing
        bounds = spacing_bounds()
        names = list(dict.fromkeys(args.corner or known))
        for name in names:
            if name not in known:
                raise BenchError(f"--corner {name}: not a corner of {shown(corner_file.LIMITS)} "
                                 f"({', '.join(known)})")
        netlists = cell_netlists(args.netlists)
        kit_spiceinit()
    except (CornerError, SpecError, SpiceError) as error:
        print(f"stage: {error}", file=sys.stderr)
        return 1

    out = args.out.resolve()
    start = time.monotonic()
    studies, errors = run_study([known[name] for name in names], out, bench_files(netlists),
                                timing, args.jobs)
    seconds = time.monotonic() - start
    for error in errors:
        print(f"stage: {error}", file=sys.stderr)

    try:
        for study in studies.values():
            print("\n".join(summary_lines(study, timing.dt_ps)))
        if studies:
            print("\n".join(second_bench_lines(studies)))
        if args.report and not errors:
            command = command_without_jobs("splitdelay.bench.stage", argv)
            text = report(studies, command, netlists, out, timing, bounds, args.jobs, seconds)
            args.report.parent.mkdir(parents=True, exist_ok=True)
            args.report.write_text(text)
            print(args.report)
    except SpiceError as error:
        print(f"stage: {error}", file=sys.stderr)
        return 1
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
