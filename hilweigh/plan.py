# =============================================================================
# plan.py -- split-array capacitor plan and its decision steps
# =============================================================================

import dataclasses

import numpy as np

from . import sar

REFERENCE_SPAN = 1.2             # V, differential swing of one bottom-plate move, (vrefp - vrefn)


@dataclasses.dataclass(frozen=True)
class Plan:
    """Units of one side. msb and lsb map decision j to its capacitor."""

    msb:         dict = dataclasses.field(default_factory=lambda: {11: 44, 10: 24, 9: 13, 8: 7, 7: 4, 6: 2})
    lsb:         dict = dataclasses.field(default_factory=lambda: {5: 14, 4: 8, 3: 4, 2: 2, 1: 1})
    bridge:      float = 4
    termination: float = 2
    top_parasitic: float = 6         # units on the top plate
    lsb_parasitic: float = 1         # units on the LSB-array node
    coupling:    dict = dataclasses.field(default_factory=dict)   # decision j: units from its bottom plate to the top plate

    def units(self):
        return sum(self.msb.values()) + self.bridge + sum(self.lsb.values()) + self.termination

    def steps(self):
        """Differential top-plate step (V) of each move, index 0 unused."""
        lsb_node = sum(self.lsb.values()) + self.termination + self.lsb_parasitic
        bridge = self.bridge * lsb_node / (self.bridge + lsb_node)
        total = sum(self.msb.values()) + bridge + self.top_parasitic + sum(self.coupling.values())
        steps = np.zeros(sar.DECISIONS)
        for j, units in self.msb.items():
            steps[j] = units / total * REFERENCE_SPAN
        for j, units in self.lsb.items():
            steps[j] = units * self.bridge / (self.bridge + lsb_node) / total * REFERENCE_SPAN
        for j, units in self.coupling.items():
            steps[j] += units / total * REFERENCE_SPAN
        return steps


def redundancy(steps):
    """Redundancy (LSB) after each move j: the later steps less this one, index 0 unused."""
    steps = np.asarray(steps, dtype=float) / sar.LSB
    spare = np.zeros(sar.DECISIONS)
    for j in range(1, sar.DECISIONS):
        spare[j] = steps[1:j].sum() + steps[1] - steps[j] if j > 1 else 0.0
    return spare


@dataclasses.dataclass(frozen=True)
class Rules:
    """The DAC rules of a set of steps: least redundancy (LSB) of the moves above 2 LSB and of the
    smaller moves (decision 1 has none by definition, so it is left out), and the steps' sum (V)."""

    redundancy:       float
    small_redundancy: float
    span:             float


LARGE_MOVE = 2.0                 # LSB, moves above this keep non-negative redundancy


def rules(steps):
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (sar.DECISIONS,) or not np.all(np.isfinite(steps)) or np.any(steps[1:] <= 0):
        raise ValueError(f"steps need {sar.DECISIONS} finite entries, positive from index 1")
    spare = redundancy(steps)
    large = [j for j in range(2, sar.DECISIONS) if steps[j] / sar.LSB > LARGE_MOVE]
    small = [j for j in range(2, sar.DECISIONS) if steps[j] / sar.LSB <= LARGE_MOVE]
    return Rules(float(min(spare[j] for j in large)) if large else float("inf"),
                 float(min(spare[j] for j in small)) if small else float("inf"),
                 float(steps[1:].sum()))
