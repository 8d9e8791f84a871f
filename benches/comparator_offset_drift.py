#!/usr/bin/env python3
# =============================================================================
# comparator_offset_drift.py -- comparator offset drift from the trim condition
# =============================================================================

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hilweigh import ngspice, offset

TRIM_VDD  = 1.8
TRIM_TEMP = 27


def main():
    condition = ngspice.Condition.from_environment()

    trim, trim_chatter = offset.search(condition, "trim", TRIM_VDD, TRIM_TEMP)
    corner, corner_chatter = offset.search(condition, "corner")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"offset_trim_mv = {trim * 1e3:.4f}")
    print(f"offset_corner_mv = {corner * 1e3:.4f}")
    print(f"drift_mv = {(corner - trim) * 1e3:.4f}")
    print(f"drift_lsb = {offset.drift_lsb(corner, trim):.4f}")
    print(f"chatter_mv = {max(trim_chatter, corner_chatter) * 1e3:.4f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.2f}")


if __name__ == "__main__":
    ngspice.bench(main)
