# =============================================================================
# comparator_floating.py -- wrong decisions and kickback on floating top plates
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hilweigh import floating
from hilweigh.comparator_timing import TimingError, check_finite

CYCLES = [+1, -1, +1, -1, -1, +1]                # residue sign of each cycle, as the deck sets it
SIGNS  = [sign for sign in CYCLES for _ in range(2)]


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "comparator_floating.txt")
    try:
        result = floating.decisions(floating.read(path), SIGNS)
        figures = check_finite(floating.summary(result))
    except TimingError as error:
        print(f"comparator_floating: {error}", file=sys.stderr)
        return 1

    for k, d in enumerate(result):
        print(f"* decision {k}: residue {d.residue * 1e3:+.4f} mV decided {d.decided} kick {d.kick * 1e3:.3f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
