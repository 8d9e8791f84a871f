#!/usr/bin/env python3
# =============================================================================
# switch_thd.py -- THD of the held samples of switch_thd.sp
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hilweigh import spectrum

SAMPLES    = 200
CYCLES     = 99
HARMONICS  = range(2, 10)
AMPLITUDE  = 10 ** (-1 / 20)                     # V peak differential, -1 dBFS
FULL_SCALE = 1.2                                 # V, beyond any held sample


def read_held(path):
    """The held differential samples, one row each as conversion index and value."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            index, value = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path.name} line {number} is not an index and a value: {line!r}") from None
        rows.append((index, value))
    table = np.array(rows)
    if len(rows) != SAMPLES:
        raise ValueError(f"{path.name} holds {len(rows)} samples, not {SAMPLES}")
    if not np.array_equal(table[:, 0], np.arange(SAMPLES)):
        raise ValueError(f"{path.name} does not number its samples 0 ... {SAMPLES - 1}")
    if not np.all(np.abs(table[:, 1]) <= FULL_SCALE):
        raise ValueError(f"{path.name} holds samples beyond {FULL_SCALE} V, or not numbers")
    return table[:, 1]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    held = read_held(Path(folder) / "held.txt")

    # A switch that does not track still gives a clean but wrong record.
    amplitude = spectrum.amplitude(held, CYCLES)
    if abs(amplitude / AMPLITUDE - 1) > 0.05:
        raise ValueError(f"held tone of {amplitude:.4f} V peak is not near {AMPLITUDE:.4f} V")

    print(f"thd_dbc = {spectrum.thd_dbc(held, CYCLES, HARMONICS):.2f}")
    print(f"held_amplitude_v = {amplitude:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
