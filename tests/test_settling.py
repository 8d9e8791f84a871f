# =============================================================================
# test_settling.py -- settling time, control edges and wrdata reading
# =============================================================================

import math

import numpy as np
import pytest

from hilweigh import settling

TAU = 1e-9
STEP = 0.5


def exponential(tau=TAU, step=STEP, start=10e-9, stop=60e-9, sign=1.0):
    time = np.arange(0.0, stop + 1e-9, 5e-12)
    value = np.where(time < start, 0.0, sign * step * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_exponential_settles_at_the_known_time():
    time, value = exponential()
    result, final = settling.settle_time(time, value, 10e-9, 60e-9)
    expected = TAU * math.log(STEP / settling.TOLERANCE)
    assert result == pytest.approx(expected, rel=0.01)
    assert final == pytest.approx(STEP, abs=1e-6)


def test_twice_the_time_constant_doubles_the_time():
    time, value = exponential(tau=2 * TAU)
    result, _ = settling.settle_time(time, value, 10e-9, 60e-9)
    assert result == pytest.approx(2 * TAU * math.log(STEP / settling.TOLERANCE), rel=0.01)


def test_falling_step_settles_like_a_rising_one():
    time, value = exponential(sign=-1.0)
    rising = settling.settle_time(*exponential(), 10e-9, 60e-9)[0]
    falling, final = settling.settle_time(time, value, 10e-9, 60e-9)
    assert falling == pytest.approx(rising, rel=1e-6)
    assert final == pytest.approx(-STEP, abs=1e-6)


@pytest.mark.parametrize("first, second", [(5e-3, 1e-3), (1e-3, 5e-3)])
def test_last_excursion_counts_not_the_largest(first, second):
    time = np.arange(0.0, 40e-9, 5e-12)
    value = np.zeros_like(time)
    value[(time > 12e-9) & (time < 13e-9)] = first
    value[(time > 20e-9) & (time < 21e-9)] = second
    result, _ = settling.settle_time(time, value, 10e-9, 40e-9)
    assert result == pytest.approx(11e-9, abs=10e-12)


def test_band_is_a_quarter_lsb():
    time = np.arange(0.0, 40e-9, 5e-12)
    value = np.where((time > 15e-9) & (time < 16e-9), 0.45e-3, 0.0)
    assert settling.settle_time(time, value, 10e-9, 40e-9)[0] == 0.0
    value = np.where((time > 15e-9) & (time < 16e-9), 0.53e-3, 0.0)
    assert settling.settle_time(time, value, 10e-9, 40e-9)[0] == pytest.approx(6e-9, abs=10e-12)


def test_window_outside_the_data_fails():
    time, value = exponential(stop=30e-9)
    with pytest.raises(ValueError):
        settling.settle_time(time, value, 10e-9, 60e-9)


def test_edges_are_found_by_direction():
    time = np.arange(0.0, 20e-9, 10e-12)
    value = np.interp(time, [0, 5e-9, 5.2e-9, 12e-9, 12.2e-9], [0, 0, 1.8, 1.8, 0])
    assert settling.edge_time(time, value, rising=True) == pytest.approx(5.1e-9, abs=1e-12)
    assert settling.edge_time(time, value, rising=False) == pytest.approx(12.1e-9, abs=1e-12)
    with pytest.raises(ValueError):
        settling.edge_time(time, value, rising=True, after=6e-9)


def test_flat_control_fails():
    time = np.arange(0.0, 20e-9, 10e-12)
    with pytest.raises(ValueError):
        settling.edge_time(time, np.zeros_like(time))


def test_garbled_samples_fail():
    time, value = exponential()
    value[100] = np.nan
    with pytest.raises(ValueError):
        settling.settle_time(time, value, 10e-9, 60e-9)
    with pytest.raises(ValueError):
        settling.settle_time(time[::-1], value, 10e-9, 60e-9)


def test_wrdata_is_read_by_name(tmp_path):
    path = tmp_path / "bench.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = settling.read_wrdata(path, ["v(b)", "v(a)"])
    assert list(data["v(a)"]) == [1, 3]
    assert list(data["v(b)"]) == [2, 4]
    assert list(data["time"]) == [0, 1e-9]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 1\n 1e-9 3\n",
    " time v(a) v(b)\n 0 1 2\n 1e-9 x 4\n",
    " time v(a) v(b)\n 0 1 2\n 1e-9 3\n",
    " time v(a) v(b)\n 0 1 2\n",
])
def test_missing_or_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "bench.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        settling.read_wrdata(path, ["v(a)", "v(b)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        settling.read_wrdata(tmp_path / "absent.dat", ["v(a)"])
