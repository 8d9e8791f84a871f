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


def write_record(path, wave, columns):
    """Write a waveform as ngspice's wrdata does, a header line and one row a time point."""
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(wave[name] for name in columns)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
