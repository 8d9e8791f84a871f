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


# -----------------------------------------------------------------------------
# Latch share
# -----------------------------------------------------------------------------

STEP  = 50e-12
TIMES = 1e-9 + STEP * np.arange(40)
BAND  = (1e3, 250e6)


def flat(sensitivity=1e14, white=5e-12, low=5e-12):
    return TIMES, np.full(40, sensitivity), np.full(40, white), np.full(40, low)


def test_white_latch_noise():
    share = noise.latch_share(*flat(), 200, BAND)
    exact = np.sqrt(1e14 ** 2 * 5e-12 ** 2 / 2 * 40 * STEP) / 200
    assert share == pytest.approx(exact, rel=1e-9)


def test_flicker_latch_noise():
    flicker = 3e-10
    share = noise.latch_share(*flat(white=0, low=flicker), 200, BAND)
    exact = 1e14 * flicker * 40 * STEP * np.sqrt(BAND[0] * np.log(BAND[1] / BAND[0])) / 200
    assert share == pytest.approx(exact, rel=1e-9)


def test_factor_two_in_gain_and_sensitivity():
    once = noise.latch_share(*flat(), 200, BAND)
    assert noise.latch_share(*flat(), 400, BAND) == pytest.approx(once / 2, rel=1e-9)
    assert noise.latch_share(*flat(sensitivity=2e14), 200, BAND) == pytest.approx(2 * once, rel=1e-9)


def test_sign_of_the_sensitivity_does_not_matter():
    time, sensitivity, white, low = flat(low=3e-10)
    sensitivity[::2] *= -1
    assert noise.latch_share(time, sensitivity, white, low, 200, BAND) == \
        pytest.approx(noise.latch_share(*flat(low=3e-10), 200, BAND), rel=1e-9)


def test_white_and_low_columns_in_either_order():
    white_power = 1e14 ** 2 * STEP * 40 / 2
    flicker_power = (1e14 * STEP * 40) ** 2 * BAND[0] * np.log(BAND[1] / BAND[0])
    right = noise.latch_share(*flat(white=5e-12, low=3e-10), 200, BAND)
    swapped = noise.latch_share(*flat(white=3e-10, low=5e-12), 200, BAND)
    assert right == pytest.approx(np.sqrt(white_power * 5e-12 ** 2 + flicker_power * (3e-10 ** 2 - 5e-12 ** 2)) / 200,
                                  rel=1e-9)
    assert swapped == pytest.approx(np.sqrt(white_power) * 3e-10 / 200, rel=1e-9)


def test_each_density_is_weighted_at_its_own_time():
    time, sensitivity, _, _ = flat(sensitivity=1e12)
    early, late = sensitivity.copy(), sensitivity.copy()
    early[:5] = 1e14
    late[-5:] = 1e14
    white = np.linspace(1e-12, 10e-12, 40)
    assert noise.latch_share(time, late, white, white, 200, BAND) > \
        5 * noise.latch_share(time, early, white, white, 200, BAND)


@pytest.mark.parametrize("gain", [0.0, -200.0, np.nan, np.inf])
def test_bad_gain_fails(gain):
    with pytest.raises(ValueError, match="per volt"):
        noise.latch_share(*flat(), gain, BAND)


@pytest.mark.parametrize("change, words", [
    (lambda t, h, w, l: (t[::-1], h, w, l), "even steps"),
    (lambda t, h, w, l: (np.append(t[:-1], t[-1] + STEP), h, w, l), "even steps"),
    (lambda t, h, w, l: (t, h[:-1], w, l), "equal length"),
    (lambda t, h, w, l: (t, np.where(t > 2e-9, np.nan, h), w, l), "not finite"),
    (lambda t, h, w, l: (t, h, -w, l), "negative"),
])
def test_bad_latch_records_fail(change, words):
    with pytest.raises(ValueError, match=words):
        noise.latch_share(*change(*flat()), 200, BAND)


def test_bad_band_fails():
    with pytest.raises(ValueError, match="band"):
        noise.latch_share(*flat(), 200, (BAND[1], BAND[0]))


# -----------------------------------------------------------------------------
# Files the deck writes
# -----------------------------------------------------------------------------

def test_latch_steps_file(tmp_path):
    (tmp_path / "steps.txt").write_text("* time sensitivity white_density low_density\n"
                                        "1.0E-09 2.0E+14 5.0E-12 3.0E-10\n1.05E-09 1.5E+14 5.1E-12 3.1E-10\n")
    time, sensitivity, white, low = noise.read_columns(tmp_path / "steps.txt", 4)
    assert list(time) == [1.0e-9, 1.05e-9]
    assert list(sensitivity) == [2.0e14, 1.5e14]
    assert list(low) == [3.0e-10, 3.1e-10]


@pytest.mark.parametrize("text", ["", "1e-9 2e14 5e-12\n1.05e-9 2e14 5e-12\n", "1e-9 2e14 5e-12 3e-10\n",
                                  "1e-9 2e14 5e-12 3e-10\n1.05e-9 2e14 white 3e-10\n"])
def test_missing_and_garbled_steps_files_fail(tmp_path, text):
    with pytest.raises(ValueError):
        noise.read_columns(tmp_path / "absent.txt", 4)
    (tmp_path / "steps.txt").write_text(text)
    with pytest.raises(ValueError):
        noise.read_columns(tmp_path / "steps.txt", 4)


def test_gain_file(tmp_path):
    (tmp_path / "gain.txt").write_text("246.3\n")
    assert noise.read_number(tmp_path / "gain.txt") == 246.3


@pytest.mark.parametrize("text", ["", "246.3 247\n", "decision_gain\n", "nan\n"])
def test_missing_and_garbled_gain_files_fail(tmp_path, text):
    with pytest.raises(ValueError):
        noise.read_number(tmp_path / "absent.txt")
    (tmp_path / "gain.txt").write_text(text)
    with pytest.raises(ValueError):
        noise.read_number(tmp_path / "gain.txt")


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text("Initial Transient Solution\nNo. of Data Rows : 108\n")
    noise.check_log(tmp_path / "run.log")


@pytest.mark.parametrize("text", ["", "Warning: singular matrix\nTransient op started\nTransient op finished successfully\n"])
def test_empty_log_and_transient_operating_point_fail(tmp_path, text):
    with pytest.raises(ValueError):
        noise.check_log(tmp_path / "absent.log")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ValueError):
        noise.check_log(tmp_path / "run.log")
