# =============================================================================
# test_linearity.py -- code-density DNL on converters with known DNL
# =============================================================================

import numpy as np
import pytest

from hilweigh import linearity, sar

PER_LSB = 64


def converter(widths):
    """Codes of a ramp through a converter whose inner codes have these widths (LSB)."""
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    inputs = np.arange(-2.0, edges[-1] + 2.0, 1 / PER_LSB) + 0.5 / PER_LSB
    return np.clip(np.searchsorted(edges, inputs, side="right"), 0, sar.CODES - 1)


def test_ideal_converter_has_no_dnl():
    result = linearity.code_density(converter(np.ones(sar.CODES - 2)), PER_LSB)
    assert result.dnl_peak < 0.02
    assert result.inl_peak < 0.05


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_known_dnl_found_in_either_order(wide, narrow):
    widths = np.ones(sar.CODES - 2)
    widths[wide - 1] = 1.5
    widths[narrow - 1] = 0.5
    result = linearity.code_density(converter(widths), PER_LSB)
    assert result.dnl[wide - 1] == pytest.approx(0.5, abs=0.03)
    assert result.dnl[narrow - 1] == pytest.approx(-0.5, abs=0.03)
    assert result.dnl_peak == pytest.approx(0.5, abs=0.03)


def test_missing_code_reads_minus_one():
    widths = np.ones(sar.CODES - 2)
    widths[511] = 0.0
    widths[512] = 2.0
    result = linearity.code_density(converter(widths), PER_LSB)
    assert result.dnl[511] == pytest.approx(-1.0, abs=0.01)
    assert result.dnl[512] == pytest.approx(1.0, abs=0.03)


def test_inl_of_a_bow():
    widths = 1 + 0.002 * np.sin(np.linspace(0, 2 * np.pi, sar.CODES - 2))
    widths *= (sar.CODES - 2) / widths.sum()
    result = linearity.code_density(converter(widths), PER_LSB)
    assert result.inl_peak == pytest.approx(0.002 * (sar.CODES - 2) / (2 * np.pi) * 2, rel=0.15)


@pytest.mark.parametrize("codes, words", [
    (np.array([]), "non-empty"),
    (np.array([0.5, 1.0]), "whole"),
    (np.array([0, 1, 2000]), "lie in"),
    (np.full(1000, 300), "both end"),
])
def test_garbled_record_fails(codes, words):
    with pytest.raises(ValueError, match=words):
        linearity.code_density(codes, PER_LSB)


def test_coarse_ramp_refused():
    with pytest.raises(ValueError, match="coarse"):
        linearity.code_density(converter(np.ones(sar.CODES - 2)), 16)


# -----------------------------------------------------------------------------
# Offset
# -----------------------------------------------------------------------------

RAMP = (np.arange(-520 * PER_LSB, 520 * PER_LSB) + 0.5) / PER_LSB * sar.LSB


@pytest.mark.parametrize("shift", [1.25, -1.25, 0.0])
def test_known_offset(shift):
    codes = np.clip(np.floor(sar.ideal_code(RAMP) + shift + 0.5), 0, sar.CODES - 1).astype(int)
    assert linearity.offset_lsb(codes, RAMP) == pytest.approx(shift, abs=0.02)


def test_gain_error_alone_reads_no_offset():
    codes = np.clip(np.floor(sar.ideal_code(1.01 * RAMP) + 0.5), 0, sar.CODES - 1).astype(int)
    assert linearity.offset_lsb(codes, RAMP) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("codes, inputs, words", [
    (np.array([5, 6]), np.array([0.0]), "equal length"),
    (np.array([], dtype=int), np.array([]), "equal length"),
    (np.array([0, 1023]), np.array([-1.1, 1.1]), "no sample"),
    (np.array([5, 6]), np.array([0.0, np.nan]), "finite"),
])
def test_garbled_offset_record_fails(codes, inputs, words):
    with pytest.raises(ValueError, match=words):
        linearity.offset_lsb(codes, inputs)
