# =============================================================================
# test_noise.py -- integrated noise of known densities
# =============================================================================

import numpy as np
import pytest

from hilweigh import noise

GRID = np.logspace(3, 9, 121)                    # 20 points a decade, as the bench asks


def test_white_density():
    rms = noise.integrated_rms(GRID, np.full(GRID.size, 10e-9))
    assert rms == pytest.approx(10e-9 * np.sqrt(GRID[-1] - GRID[0]), rel=1e-9)


def test_factor_two_in_density_is_factor_two_in_rms():
    once = noise.integrated_rms(GRID, np.full(GRID.size, 10e-9))
    twice = noise.integrated_rms(GRID, np.full(GRID.size, 20e-9))
    assert twice / once == pytest.approx(2, rel=1e-9)


def test_flicker_density():
    corner = 1e6
    density = 10e-9 * np.sqrt(corner / GRID)
    rms = noise.integrated_rms(GRID, density)
    assert rms == pytest.approx(10e-9 * np.sqrt(corner * np.log(GRID[-1] / GRID[0])), rel=1e-9)


def test_rising_density():
    density = 1e-9 * GRID / GRID[0]
    exact = 1e-9 / GRID[0] * np.sqrt((GRID[-1] ** 3 - GRID[0] ** 3) / 3)
    assert noise.integrated_rms(GRID, density) == pytest.approx(exact, rel=1e-6)


def test_band_edge_dominates_in_either_order():
    density = np.full(GRID.size, 1e-9)
    low = density.copy()
    low[:10] = 1e-6
    high = density.copy()
    high[-10:] = 1e-6
    assert noise.integrated_rms(GRID, high) > 100 * noise.integrated_rms(GRID, low)


@pytest.mark.parametrize("frequency, density, words", [
    (GRID, np.ones(GRID.size - 1), "equal length"),
    (GRID[::-1], np.ones(GRID.size), "rising"),
    (np.array([0.0, 1.0]), np.ones(2), "positive"),
    (GRID, np.where(GRID > 1e6, np.nan, 1.0), "not finite"),
    (GRID, -np.ones(GRID.size), "negative"),
])
def test_bad_records_fail(frequency, density, words):
    with pytest.raises(ValueError, match=words):
        noise.integrated_rms(frequency, density)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError):
        noise.read_wrdata(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("1e3 2e-9 7\n1e4 2e-9\n")
    with pytest.raises(ValueError):
        noise.read_wrdata(tmp_path / "garbled.txt")
