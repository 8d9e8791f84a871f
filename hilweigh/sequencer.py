# =============================================================================
# sequencer.py -- expected sequencer outputs and their comparison
# =============================================================================

import dataclasses
import json
from pathlib import Path

import numpy as np

from . import sar, trim

CYCLES     = 14                  # clock cycles a conversion
FIRST_DONE = 15                  # cycles from the one that starts tracking to the first done
CHECKS     = ("done", "dout", "decisions", "moves")


def pack(bits):
    """Rows of 0/1 as integers, column k in bit k."""
    bits = np.asarray(bits, dtype=np.int64)
    return bits @ (np.int64(1) << np.arange(bits.shape[-1], dtype=np.int64))


# -----------------------------------------------------------------------------
# Reference
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Expected:
    """What each conversion must give, as integers in the sequencer's bit order.

    dp and dn hold C_j in bit j - 1, as the ports dp[11:1] and dn[11:1] read.
    """

    decisions: np.ndarray
    codes:     np.ndarray
    dp:        np.ndarray
    dn:        np.ndarray


def expected(inputs, steps, trim_values, unresolved=None):
    """The reference conversion of inputs (V) with an ideal SAR and the trim's accumulator."""
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    if inputs.size == 0:
        raise ValueError("no inputs to convert")
    decisions = sar.convert(inputs, steps, unresolved=unresolved)
    resolved = ~sar.held_comparisons(unresolved, inputs.size)
    codes = trim.accumulate(decisions, trim_values, resolved.astype(int))
    down = (decisions == 1) & resolved
    up = (decisions == 0) & resolved
    return Expected(pack(decisions), codes, pack(up[:, 1:]), pack(down[:, 1:]))


# -----------------------------------------------------------------------------
# Comparison with the sampled outputs
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Cycle:
    """The outputs in the high phase of one clock cycle. An unknown value is -1."""

    done:      int
    dout:      int
    decisions: int
    dp:        int
    dn:        int


def done_cycle(first_track, conversion):
    """The cycle whose high phase must carry done for a conversion (counted from 0).

    The first conversion starts to track on the falling edge of cycle first_track.
    """
    return first_track + FIRST_DONE + CYCLES * conversion


def failures(cycles, wanted, first_track):
    """Failures of each check in a record that starts at reset's release.

    done fails in every cycle where it differs from the strobe. dout and
    decisions fail for a conversion whose values differ in its done cycle, and
    moves where dp and dn differ in the cycle before.
    """
    count = len(wanted.codes)
    if count == 0:
        raise ValueError("no conversions expected")
    if first_track < 0:
        raise ValueError(f"tracking can't start before the record ({first_track})")
    if len(cycles) <= done_cycle(first_track, count - 1):
        raise ValueError(f"record of {len(cycles)} cycles ends before done of conversion {count - 1}")

    found = dict.fromkeys(CHECKS, 0)
    for number, cycle in enumerate(cycles):
        strobe = number >= done_cycle(first_track, 0) and (number - done_cycle(first_track, 0)) % CYCLES == 0
        found["done"] += int(cycle.done != int(strobe))
    for conversion in range(count):
        cycle = cycles[done_cycle(first_track, conversion)]
        before = cycles[done_cycle(first_track, conversion) - 1]
        found["dout"] += int(cycle.dout != wanted.codes[conversion])
        found["decisions"] += int(cycle.decisions != wanted.decisions[conversion])
        found["moves"] += int((before.dp, before.dn) != (wanted.dp[conversion], wanted.dn[conversion]))
    return found


# -----------------------------------------------------------------------------
# Tallies
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Tally:
    """Conversions checked in one case and the failures of each check."""

    conversions: int
    failures:    dict

    def total(self):
        return sum(self.failures.values())


def write_tally(path, tally):
    Path(path).write_text(json.dumps({"conversions": tally.conversions, **tally.failures}) + "\n")


def read_tally(path):
    """A case's tally. A missing file, check or count is refused."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: the case did not finish")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not a tally ({error})") from None
    if not isinstance(record, dict):
        raise ValueError(f"{path} is not a tally")
    names = ("conversions", *CHECKS)
    for name in names:
        value = record.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"{path}: {name} is not a count ({value!r})")
    if set(record) != set(names):
        raise ValueError(f"{path}: unknown entries {sorted(set(record) - set(names))}")
    if record["conversions"] == 0:
        raise ValueError(f"{path}: no conversion was checked")
    return Tally(record["conversions"], {name: record[name] for name in CHECKS})
