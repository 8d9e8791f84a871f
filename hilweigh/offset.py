# =============================================================================
# offset.py -- comparator input offset from a staircase of decisions
# =============================================================================

from dataclasses import dataclass

import numpy as np

from hilweigh import comparator_timing

LSB     = 2.0 / 1024                             # V, 2 V differential full scale
COLUMNS = ("time", "v(inp)", "v(inn)", "v(outp)", "v(outn)")


class OffsetError(ValueError):
    pass


@dataclass(frozen=True)
class Staircase:
    """One input level a clock period, each held through one decision."""

    period:        float                         # s
    count:         int                           # decisions
    input_phase:   float = 0.45                  # share of a period, just before the clock edge
    decided_phase: float = 0.95                  # share of a period, just before reset

    @property
    def middle(self):
        return self.count / 2


# =============================================================================
# Reading
# =============================================================================

def read_wrdata(path, columns=COLUMNS):
    try:
        return comparator_timing.read_wrdata(path, columns, min_rows=2)
    except comparator_timing.TimingError as error:
        raise OffsetError(str(error)) from error


# =============================================================================
# Decisions
# =============================================================================

def decisions(record, staircase):
    """Differential input and decision (1 when outp wins) of every period."""
    time = record["time"]
    starts = staircase.period * np.arange(staircase.count)
    decided = starts + staircase.decided_phase * staircase.period
    if time[0] > starts[0] + staircase.input_phase * staircase.period or time[-1] < decided[-1]:
        raise OffsetError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, short of {staircase.count} decisions")

    sampled = starts + staircase.input_phase * staircase.period
    inputs = np.interp(sampled, time, record["v(inp)"] - record["v(inn)"])
    outp = np.interp(decided, time, record["v(outp)"])
    outn = np.interp(decided, time, record["v(outn)"])
    swing = max(np.max(record["v(outp)"]), np.max(record["v(outn)"]))
    if not swing > 0:
        raise OffsetError("the output pair never rose")
    unresolved = np.nonzero(np.abs(outp - outn) < swing / 2)[0]
    if len(unresolved):
        raise OffsetError(f"decision {unresolved[0]} unresolved before reset")
    return inputs, (outp > outn).astype(int)


def transition(inputs, decided, band=0.3e-3):
    """The input where as many decisions lie below as above, midway between two levels.

    Near the threshold, decisions may turn back and forth over at most band
    (V), which is the numerical noise of the simulation. The input where the
    count of zeros ends is then the equal-count point."""
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=int)
    if inputs.size < 2 or inputs.shape != decided.shape:
        raise OffsetError("inputs and decisions must be records of equal length, two or more")
    if np.any(np.diff(inputs) <= 0):
        raise OffsetError("the staircase must rise")
    if decided[-1] != 1:
        raise OffsetError(f"decision at {inputs[-1] * 1e3:+.3f} mV was 0, the offset is above the range")
    if decided[0] != 0:
        raise OffsetError(f"decision at {inputs[0] * 1e3:+.3f} mV was 1, the offset is below the range")
    first_one = int(np.argmax(decided == 1))
    last_zero = int(decided.size - 1 - np.argmax(decided[::-1] == 0))
    if last_zero > first_one and inputs[last_zero] - inputs[first_one] > band:
        raise OffsetError(f"decisions {''.join(map(str, decided))} turn more than once over "
                          f"{(inputs[last_zero] - inputs[first_one]) * 1e3:.3f} mV")
    zeros = int(np.sum(decided == 0))
    return 0.5 * (inputs[zeros - 1] + inputs[zeros])


def chatter(inputs, decided):
    """Span (V) of the inputs over which decisions turn back and forth, zero for a clean step."""
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=int)
    first_one = int(np.argmax(decided == 1))
    last_zero = int(decided.size - 1 - np.argmax(decided[::-1] == 0))
    return max(0.0, inputs[last_zero] - inputs[first_one])


# =============================================================================
# Coarse bracket
# =============================================================================

def bracket(found, span, halvings, tolerance=10e-6):
    """The bracket that the coarse (input, decision) pairs leave, each checked to probe the middle of the one before."""
    if len(found) != halvings:
        raise OffsetError(f"{len(found)} coarse decisions, {halvings} expected")
    low, high = -span, span
    for value, decided in found:
        middle = (low + high) / 2
        if abs(value - middle) > tolerance:
            raise OffsetError(f"coarse decision at {value * 1e3:+.4f} mV, the bracket's middle is {middle * 1e3:+.4f} mV")
        low, high = (low, middle) if decided else (middle, high)
    return low, high


def drift_lsb(corner, trim):
    return abs(corner - trim) / LSB
