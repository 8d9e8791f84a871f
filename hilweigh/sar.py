# =============================================================================
# sar.py -- ideal successive-approximation quantizer with given DAC steps
# =============================================================================

import numpy as np

FULL_SCALE = 2.0                     # V, differential peak to peak
CODES      = 1024
LSB        = FULL_SCALE / CODES      # V
DECISIONS  = 12


def ideal_code(vin):
    """Continuous code of a differential input, 512 at zero."""
    return np.asarray(vin, dtype=float) / LSB + CODES / 2


def convert(vin, steps, offset=0.0, noise=0.0, seed=1):
    """Decisions of an ideal SAR for inputs vin (V).

    steps[j] is the differential top-plate step (V) that the move after
    decision j makes, for j = 11 ... 1. Decision 0 moves nothing. Returns an
    array (samples, 12) of 0/1, column j holding decision j.
    """
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (DECISIONS,):
        raise ValueError(f"steps needs {DECISIONS} entries (index 0 unused), not {steps.shape}")
    generator = np.random.default_rng(seed)
    residue = vin.copy()
    decisions = np.zeros((vin.size, DECISIONS), dtype=np.int8)

    for j in range(DECISIONS - 1, -1, -1):
        seen = residue + offset + noise * generator.standard_normal(vin.size)
        decisions[:, j] = seen > 0
        if j > 0:
            residue -= np.where(decisions[:, j] == 1, steps[j], -steps[j])
    return decisions


def design_weights(steps):
    """Weights (LSB) that the steps imply: 2 s_j for j >= 1, and 1 for decision 0."""
    weights = 2 * np.asarray(steps, dtype=float) / LSB
    weights[0] = 1.0
    return weights


def design_offset(steps):
    """Offset (LSB) that makes design_weights read 512 at zero input."""
    return CODES / 2 - np.sum(np.asarray(steps, dtype=float)[1:]) / LSB - 0.5
