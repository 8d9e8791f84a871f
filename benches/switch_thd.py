#!/usr/bin/env python3
# =============================================================================
# switch_thd.py -- THD of the held samples of switch_thd.sp
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hilweigh import spectrum
from hilweigh.distortion import CYCLES, HARMONICS, read_held

AMPLITUDE = 10 ** (-1 / 20)                      # V peak differential, -1 dBFS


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
