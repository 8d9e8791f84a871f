# =============================================================================
# test_spectrum.py -- THD and SNDR of records with known answers
# =============================================================================

import math

import numpy as np
import pytest

from hilweigh import spectrum

SIZE   = 200
CYCLES = 99
PEAK   = 0.891


def tone(cycles, peak, phase=0.0, size=SIZE):
    k = np.arange(size)
    return peak * np.sin(2 * np.pi * cycles * k / size + phase)


def distorted(second, third, fifth):
    """The test sine plus harmonics of these peak amplitudes (V), aliased as sampled."""
    return (tone(CYCLES, PEAK) + tone(2 * CYCLES, second, 0.4) + tone(3 * CYCLES, third, 1.1)
            + tone(5 * CYCLES, fifth, 2.0))


# -----------------------------------------------------------------------------
# THD
# -----------------------------------------------------------------------------

def test_known_harmonics():
    second, third, fifth = 2e-4, 5e-4, 1e-4
    expected = 10 * math.log10((second ** 2 + third ** 2 + fifth ** 2) / PEAK ** 2)
    assert spectrum.thd_dbc(distorted(second, third, fifth), CYCLES) == pytest.approx(expected, abs=0.1)


def test_harmonic_twice_as_large_reads_6_db_higher():
    single = spectrum.thd_dbc(distorted(0, 5e-4, 0), CYCLES)
    double = spectrum.thd_dbc(distorted(0, 1e-3, 0), CYCLES)
    assert single == pytest.approx(-65.0, abs=0.1)
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_fundamental_twice_as_large_reads_6_db_lower():
    record = tone(CYCLES, PEAK) + tone(3 * CYCLES, 5e-4)
    louder = 2 * tone(CYCLES, PEAK) + tone(3 * CYCLES, 5e-4)
    assert spectrum.thd_dbc(record, CYCLES) - spectrum.thd_dbc(louder, CYCLES) == pytest.approx(6.02, abs=0.1)


def test_harmonic_beyond_those_asked_is_left_out():
    record = tone(CYCLES, PEAK) + tone(7 * CYCLES, 1e-3)
    assert spectrum.thd_dbc(record, CYCLES, range(2, 6)) < -200
    assert spectrum.thd_dbc(record, CYCLES, range(2, 8)) == pytest.approx(-59.0, abs=0.1)


def test_folded_bins():
    assert [spectrum.folded_bin(h, CYCLES, SIZE) for h in (2, 3, 4, 5)] == [2, 97, 4, 95]


@pytest.mark.parametrize("cycles", [98, 97, 1])
def test_wrong_bin_is_refused(cycles):
    with pytest.raises(ValueError):
        spectrum.thd_dbc(distorted(2e-4, 5e-4, 1e-4), cycles)


def test_harmonic_on_the_fundamental_is_refused():
    with pytest.raises(ValueError):
        spectrum.thd_dbc(tone(1, PEAK, size=16), 1, [17])


# -----------------------------------------------------------------------------
# SNDR
# -----------------------------------------------------------------------------

def test_sndr_of_known_noise():
    rng = np.random.default_rng(5)
    noise = rng.normal(0, 1e-3, SIZE)
    noise -= noise.mean()
    expected = 10 * math.log10((PEAK ** 2 / 2) / np.mean(noise ** 2))
    result = spectrum.sndr_db(tone(CYCLES, PEAK) + noise, CYCLES)
    assert result == pytest.approx(expected, abs=0.1)


def test_sndr_falls_6_db_with_twice_the_noise():
    rng = np.random.default_rng(6)
    noise = rng.normal(0, 1e-3, SIZE)
    single = spectrum.sndr_db(tone(CYCLES, PEAK) + noise, CYCLES)
    double = spectrum.sndr_db(tone(CYCLES, PEAK) + 2 * noise, CYCLES)
    assert single - double == pytest.approx(6.02, abs=0.1)


def test_sndr_of_quantized_codes():
    codes = np.round(511.5 + 460 * np.sin(2 * np.pi * 31 * np.arange(64) / 64 + 0.2))
    assert 55 < spectrum.sndr_db(codes, 31) < 65


def test_sndr_of_the_model_record():
    # 10-bit codes of a -1 dBFS sine, 2027 cycles in 4096 samples: 6.02 N + 1.76 - 1 dB
    peak = 512 * 10 ** (-1 / 20)
    codes = np.round(512 + peak * np.sin(2 * np.pi * 2027 * np.arange(4096) / 4096 + 0.3))
    assert spectrum.sndr_db(codes, 2027) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)
    halved = np.round(512 + peak / 2 * np.sin(2 * np.pi * 2027 * np.arange(4096) / 4096 + 0.3))
    assert spectrum.sndr_db(codes, 2027) - spectrum.sndr_db(halved, 2027) == pytest.approx(6.02, abs=0.3)


def test_sndr_wrong_bin_is_refused():
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(CYCLES, PEAK), 101)


# -----------------------------------------------------------------------------
# Records that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("record", [
    None,
    "0.1 0.2 0.3",
    [],
    tone(CYCLES, PEAK)[:8],
    np.stack([tone(CYCLES, PEAK), tone(CYCLES, PEAK)]),
    np.where(np.arange(SIZE) == 7, np.nan, tone(CYCLES, PEAK)),
    np.where(np.arange(SIZE) == 9, np.inf, tone(CYCLES, PEAK)),
    ["0.1"] * 10 + ["bad"] * 190,
])
@pytest.mark.parametrize("measure", [spectrum.thd_dbc, spectrum.sndr_db])
def test_garbled_record_raises(record, measure):
    with pytest.raises(ValueError):
        measure(record, CYCLES)


@pytest.mark.parametrize("cycles", [0, 100, 150, 2.5, True, 50])
def test_impossible_cycles_raise(cycles):
    with pytest.raises(ValueError):
        spectrum.thd_dbc(tone(CYCLES, PEAK), cycles)
