# =============================================================================
# comparator_sequence.py -- decision errors, data lead and delay
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hilweigh.comparator_timing import TimingError, check_finite, decisions, read_wrdata, summary

DECISIONS = 8


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "comparator_sequence.txt")
    try:
        wave = read_wrdata(path)
        result = decisions(wave, DECISIONS)
        figures = check_finite(summary(result))
    except TimingError as error:
        print(f"comparator_sequence: {error}", file=sys.stderr)
        return 1

    for k, d in enumerate(result):
        print(f"* decision {k}: expected {d.expected} winner {d.winner} stored {d.stored}"
              f" delay {d.delay * 1e9:.3f} ns lead {d.lead * 1e12:.0f} ps")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
