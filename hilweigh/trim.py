# =============================================================================
# trim.py -- least-squares weight fit and trim-word format
# =============================================================================

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from . import sar

FRACTION_BITS = 4
WORD_BITS     = 14
WEIGHT_MAX    = 1024.0           # LSB, unsigned 10.4 format holds below this
RESIDUE_MAX   = 4.0              # LSB, largest fit residue of a capture that follows its ramp
OFFSET_RANGE  = 512.0            # LSB, two's complement 10.4 format


class TrimError(ValueError):
    """A capture or a fit that the tester must not load into the trim pins."""


@dataclasses.dataclass(frozen=True)
class Ramp:
    """The tester's ramp program: count conversions from start, step apart (V)."""

    start: float = -1.05
    step:  float = sar.LSB / 16
    count: int   = 17203

    def inputs(self):
        return self.start + self.step * np.arange(self.count)


@dataclasses.dataclass(frozen=True)
class Trim:
    """Weights of decisions 0 ... 11 and the offset, in LSB."""

    weights: tuple
    offset:  float

    def words(self):
        """The 14-bit pin words: weight_0 ... weight_11, then offset."""
        scale = 1 << FRACTION_BITS
        words = [int(round(weight * scale)) for weight in self.weights]
        words.append(int(round(self.offset * scale)) & ((1 << WORD_BITS) - 1))
        return words


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def check_capture(decisions, ramp):
    decisions = np.asarray(decisions)
    if decisions.ndim != 2 or decisions.shape[1] != sar.DECISIONS:
        raise TrimError(f"capture must hold {sar.DECISIONS} decisions a conversion, not shape {decisions.shape}")
    if decisions.shape[0] != ramp.count:
        raise TrimError(f"capture holds {decisions.shape[0]} conversions, the ramp program {ramp.count}")
    if not np.isin(decisions, (0, 1)).all():
        raise TrimError("capture holds values other than 0 and 1")

    # The sign decision must sit low over the first quarter and high over the last.
    quarter = ramp.count // 4
    first = decisions[:quarter, -1].mean()
    last = decisions[-quarter:, -1].mean()
    if first > 0.99 and last < 0.01:
        raise TrimError("capture is a reversed ramp: the first decision falls from 1 to 0")
    if first > 0.01 or last < 0.99:
        raise TrimError(f"capture does not span both ends of full scale (first decision high in "
                        f"{first:.0%} of the first quarter and {last:.0%} of the last)")

    stuck = [j for j in range(sar.DECISIONS) if decisions[:, j].min() == decisions[:, j].max()]
    if stuck:
        raise TrimError(f"decision {', '.join(map(str, stuck))} never toggles")


def fit(decisions, ramp=Ramp()):
    """Least-squares weights and offset of a ramp capture, rounded to the pin format."""
    return rounded(fit_exact(decisions, ramp))


def fit_exact(decisions, ramp=Ramp()):
    """Least-squares weights and offset of a ramp capture, before rounding."""
    check_capture(decisions, ramp)
    matrix = np.column_stack([np.asarray(decisions, dtype=float), np.ones(ramp.count)])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise TrimError("capture gives a rank-deficient system")
    target = sar.ideal_code(ramp.inputs())
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)

    # A stretch that is missing or repeated shifts every later input, which the
    # offset alone can't absorb, so the residue shows it.
    residue = np.abs(matrix @ solution - target)
    if residue.max() > RESIDUE_MAX:
        worst = int(residue.argmax())
        raise TrimError(f"capture does not follow the ramp: {residue.max():.1f} LSB off at conversion {worst}")
    return Trim(tuple(solution[:-1]), float(solution[-1]))


def rounded(trim):
    """The trim rounded to 4 fractional bits, refused where a word can't hold it."""
    scale = 1 << FRACTION_BITS
    weights = np.round(np.asarray(trim.weights) * scale) / scale
    offset = round(trim.offset * scale) / scale
    wrong = [j for j, weight in enumerate(weights) if not 0 <= weight < WEIGHT_MAX]
    if wrong:
        raise TrimError(f"weight {', '.join(f'{j} ({weights[j]:.2f} LSB)' for j in wrong)} outside 0 to {WEIGHT_MAX:g} LSB")
    if not -OFFSET_RANGE <= offset < OFFSET_RANGE:
        raise TrimError(f"offset {offset:.2f} LSB outside -{OFFSET_RANGE:g} to +{OFFSET_RANGE:g} LSB")
    return Trim(tuple(weights), offset)


# -----------------------------------------------------------------------------
# Accumulator
# -----------------------------------------------------------------------------

def exact(decisions, trim, resolved=None):
    """The accumulated value before rounding and saturation (LSB).

    An unresolved comparison left its capacitor at vcm, so it adds half its weight.
    """
    decisions = np.asarray(decisions, dtype=float)
    if resolved is None:
        resolved = np.ones_like(decisions)
    share = np.where(np.asarray(resolved) == 1, decisions, 0.5)
    return trim.offset + share @ np.asarray(trim.weights)


def accumulate(decisions, trim, resolved=None):
    """Output codes as the sequencer forms them: rounded, saturated to 0 ... 1023."""
    value = exact(decisions, trim, resolved)
    return np.clip(np.floor(value + 0.5), 0, sar.CODES - 1).astype(int)


# -----------------------------------------------------------------------------
# Tester capture and fit command
# -----------------------------------------------------------------------------

PINS = [f"weight_{j}" for j in range(sar.DECISIONS)] + ["offset"]


def read_capture(path):
    """Decisions (conversions, 12) of a capture file, column j holding decision j.

    Each line holds decisions[11:0] of one conversion as twelve binary digits,
    decision 11 first. Lines that start with # are comments.
    """
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if line.startswith("#"):
            continue
        if not re.fullmatch(r"[01]{12}", line):
            raise TrimError(f"{path}:{number}: {line!r} is not twelve binary digits")
        rows.append([int(bit) for bit in reversed(line)])
    if not rows:
        raise TrimError(f"{path} holds no conversions")
    return np.array(rows, dtype=np.int8)


def write_capture(path, decisions):
    """A capture file in the format read_capture reads."""
    lines = ["".join(str(int(bit)) for bit in row[::-1]) for row in np.asarray(decisions)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hilweigh.trim",
                                     description="Fit the trim words of one part from its ramp capture.")
    parser.add_argument("capture", help="decisions[11:0] of each ramp conversion, one line each, decision 11 first")
    options = parser.parse_args(arguments)
    try:
        fitted = fit(read_capture(options.capture))
    except TrimError as error:
        print(f"refused: {error}", file=sys.stderr)
        return 2
    values = [*fitted.weights, fitted.offset]
    print(f"{'pin':<10} {'LSB':>10} {'word':>6}")
    for pin, value, word in zip(PINS, values, fitted.words()):
        print(f"{pin:<10} {value:>10.4f} {word:>#6x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
