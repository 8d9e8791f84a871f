# =============================================================================
# linearity.py -- code-density DNL and INL of a ramp record
# =============================================================================

import dataclasses

import numpy as np

from . import sar


@dataclasses.dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray              # LSB, codes 1 ... 1022
    inl: np.ndarray              # LSB, codes 1 ... 1022, end-point fit

    @property
    def dnl_peak(self):
        return float(np.abs(self.dnl).max())

    @property
    def inl_peak(self):
        return float(np.abs(self.inl).max())


def code_density(codes, per_lsb):
    """DNL and INL from the codes of a uniform ramp that overdrives both ends.

    The end codes 0 and 1023 collect the overdrive, so they are left out. per_lsb
    is the ramp's samples per LSB, at least 64 for DNL within 1/64 LSB of truth.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty one-dimensional record")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes must be whole numbers")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() > sar.CODES - 1:
        raise ValueError(f"codes must lie in 0 ... {sar.CODES - 1}")
    if per_lsb < 64:
        raise ValueError(f"a ramp of {per_lsb} samples per LSB is too coarse for DNL")
    hits = np.bincount(codes, minlength=sar.CODES)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = hits[1:-1].astype(float)
    expected = inner.sum() / inner.size
    if abs(expected / per_lsb - 1) > 0.1:
        raise ValueError(f"the inner codes hold {expected:.1f} samples each, not about {per_lsb}")
    dnl = inner / expected - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return Linearity(dnl, inl)


def offset_lsb(codes, inputs):
    """Mean of code less ideal code (LSB) over the samples of a ramp that give inner codes.

    The end codes collect the overdrive, so they are left out.
    """
    codes = np.asarray(codes)
    inputs = np.asarray(inputs, dtype=float)
    if codes.ndim != 1 or codes.shape != inputs.shape or codes.size == 0:
        raise ValueError("codes and inputs must be non-empty records of equal length")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be finite")
    inner = (codes > 0) & (codes < sar.CODES - 1)
    if not inner.any():
        raise ValueError("no sample gives an inner code")
    return float(np.mean(codes[inner] - sar.ideal_code(inputs[inner])))
