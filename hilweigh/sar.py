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


def convert(vin, steps, offset=0.0, noise=0.0, seed=1, unresolved=None):
    """Decisions of an ideal SAR for inputs vin (V).

    steps[j] is the differential top-plate step (V) that the move after
    decision j makes, for j = 11 ... 1. Decision 0 moves nothing. Returns an
    array (samples, 12) of 0/1, column j holding decision j.

    unresolved, of shape (12,) or (samples, 12), marks comparisons that do not
    resolve by the falling edge: such a decision reads 0 and its capacitor
    stays at vcm.
    """
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (DECISIONS,):
        raise ValueError(f"steps needs {DECISIONS} entries (index 0 unused), not {steps.shape}")
    held = held_comparisons(unresolved, vin.size)
    generator = np.random.default_rng(seed)
    residue = vin.copy()
    decisions = np.zeros((vin.size, DECISIONS), dtype=np.int8)

    for j in range(DECISIONS - 1, -1, -1):
        seen = residue + offset + noise * generator.standard_normal(vin.size)
        decisions[:, j] = (seen > 0) & ~held[:, j]
        if j > 0:
            move = np.where(decisions[:, j] == 1, steps[j], -steps[j])
            residue -= np.where(held[:, j], 0.0, move)
    return decisions


def held_comparisons(unresolved, samples):
    """The unresolved marks as a boolean array (samples, 12); none when unresolved is None."""
    if unresolved is None:
        return np.zeros((samples, DECISIONS), dtype=bool)
    marks = np.asarray(unresolved)
    if marks.shape not in ((DECISIONS,), (samples, DECISIONS)):
        raise ValueError(f"unresolved needs shape ({DECISIONS},) or ({samples}, {DECISIONS}), not {marks.shape}")
    if not np.isin(marks, (0, 1)).all():
        raise ValueError("unresolved holds values other than 0 and 1")
    return np.broadcast_to(marks.astype(bool), (samples, DECISIONS))


def design_weights(steps):
    """Weights (LSB) that the steps imply: 2 s_j for j >= 1, and 1 for decision 0."""
    weights = 2 * np.asarray(steps, dtype=float) / LSB
    weights[0] = 1.0
    return weights


def design_offset(steps):
    """Offset (LSB) that makes design_weights read 512 at zero input."""
    return CODES / 2 - np.sum(np.asarray(steps, dtype=float)[1:]) / LSB - 0.5
