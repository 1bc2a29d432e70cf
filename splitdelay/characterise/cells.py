# ==============================================================================
# cells.py
# What is characterised of each row cell
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    related: str
    pin:     str
    kind:    str                      # combinational, rising_edge or falling_edge
    sense:   str = "positive_unate"   # or negative_unate, non_unate
    held:    tuple = ()               # (pin, level) kept through the run


@dataclass(frozen=True)
class Latch:
    enable:  str             # Liberty expression
    data_in: str
    clock:   str
    opens:   str             # edge of the clock that opens the latch: rise or fall

    @property
    def closes(self):
        return "fall" if self.opens == "rise" else "rise"

    @property
    def open_level(self):
        return 1 if self.opens == "rise" else 0


@dataclass(frozen=True)
class Cell:
    name:      str
    ports:     tuple          # .subckt order
    inputs:    tuple
    outputs:   tuple
    functions: dict           # output: Liberty function
    arcs:      tuple = ()
    partners:  dict = field(default_factory=dict)   # input: its complement, which follows it
    bias:      tuple = ()     # inputs held at a corner parameter
    latch:     Latch | None = None
    window_ns: float = 1.0    # from an input edge until every output has settled

    @property
    def states(self):
        """Legal static input levels, as lists of (pin, level)."""
        free = [pin for pin in self.inputs
                if pin not in self.bias and pin not in self.partners.values()]
        found = []
        for index in range(2 ** len(free)):
            levels = [(pin, (index >> bit) & 1) for bit, pin in enumerate(free)]
            levels += [(self.partners[pin], 1 - level) for pin, level in levels
                       if pin in self.partners]
            found.append(levels)
        return found


def _latch(name, ports, inputs, partners, enable, opens, window_ns):
    latch = Latch(enable, "D", "CK", opens)
    transparent = (("CK", latch.open_level),)
    edge = "rising_edge" if opens == "rise" else "falling_edge"
    arcs = [Arc("D", "Q", "combinational", held=transparent)]
    if "D" in partners:
        arcs.append(Arc(partners["D"], "Q", "combinational", "negative_unate", transparent))
    arcs.append(Arc("CK", "Q", edge, "non_unate"))
    return Cell(name, ports, inputs, ("Q",), {"Q": "IQ"}, arcs=tuple(arcs),
                partners=partners, latch=latch, window_ns=window_ns)


CELLS = {
    "sds_tap": Cell("sds_tap", ("VDD", "VSS"), (), (), {}),
    # Y is driven by the inverter on A_N and Y_N by the one on A
    "sds_data_delay": Cell(
        "sds_data_delay", ("A", "A_N", "Y", "Y_N", "VDD", "VSS"), ("A", "A_N"), ("Y", "Y_N"),
        {"Y": "!A_N", "Y_N": "!A"},
        arcs=(Arc("A_N", "Y", "combinational", "negative_unate"),
              Arc("A", "Y_N", "combinational", "negative_unate")),
        partners={"A": "A_N"}, window_ns=1.5),
    "sds_clock_delay": Cell(
        "sds_clock_delay", ("A", "VCTRL", "Y", "VDD", "VSS"), ("A", "VCTRL"), ("Y",),
        {"Y": "A"}, arcs=(Arc("A", "Y", "combinational"),), bias=("VCTRL",), window_ns=1.8),
    "sds_sample_latch": _latch(
        "sds_sample_latch", ("D", "D_N", "CK", "Q", "VDD", "VSS"), ("D", "D_N", "CK"),
        {"D": "D_N"}, "!CK", "fall", 3.0),
    "sds_deskew_latch": _latch(
        "sds_deskew_latch", ("D", "CK", "Q", "VDD", "VSS"), ("D", "CK"), {}, "CK", "rise", 2.6),
}


def drive_of(cell, pin):
    """The pin that a deck drives first: the leading pin of its pair, or itself."""
    for first, second in cell.partners.items():
        if pin in (first, second):
            return first
    return pin


def deck_groups(cell):
    """The cell's arcs in groups that one deck measures together: the arcs of
    a pair of inputs, which switch together, or an arc on its own."""
    found = {}
    for arc in cell.arcs:
        key = (drive_of(cell, arc.related), arc.kind, arc.held)
        found.setdefault(key, []).append(arc)
    return [tuple(arcs) for arcs in found.values()]


def complement_of(cell, pin):
    """The input that moves opposite to pin: its partner either way round."""
    for first, second in cell.partners.items():
        if pin == first:
            return second
        if pin == second:
            return first
    return None
