# =============================================================================
# edges.py -- logic edges for the synthetic comparator waveforms of the tests
# =============================================================================

import numpy as np

VDD  = 1.8
EDGE = 100e-12


def ramp(time, start, rising):
    fraction = np.clip((time - start) / EDGE + 0.5, 0, 1)
    return VDD * (fraction if rising else 1 - fraction)


def pulse(time, rise, fall):
    return np.minimum(ramp(time, rise, True), ramp(time, fall, False))
