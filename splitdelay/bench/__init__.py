# ==============================================================================
# __init__.py
# Transient benches of the sampler cells
# ==============================================================================

from __future__ import annotations

import math
from dataclasses import dataclass

from splitdelay.spice import SpiceError


class BenchError(SpiceError):
    pass


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Target:
    name:  str
    about: str
    limit: str
    low:   float | None = None
    high:  float | None = None
    below: float | None = None

    def met(self, value):
        if not math.isfinite(value):
            raise BenchError(f"{self.name}: {value} is not a finite figure")
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        if self.below is not None and value >= self.below:
            return False
        return True


def verdict(target, value):
    return "met" if target.met(value) else "not met"
