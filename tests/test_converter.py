# =============================================================================
# test_converter.py -- converter deck helpers and the conversion record
# =============================================================================

import numpy as np
import pytest

from hilweigh import converter, ngspice


def write(folder, text):
    (folder / "conversions.txt").write_text(text)
    return folder


def test_record_read_bit_by_bit(tmp_path):
    write(tmp_path, "679000 100000000001 111111111110\n1179000 000000000010 011111111111\n")
    decisions, resolved = converter.read_conversions(tmp_path, 2)
    assert decisions[0, 11] == 1 and decisions[0, 0] == 1 and decisions[0, 1:11].sum() == 0
    assert decisions[1, 1] == 1 and decisions[1].sum() == 1
    assert resolved[0, 0] == 0 and resolved[0, 1:].all()
    assert resolved[1, 11] == 0 and resolved[1, :11].all()


@pytest.mark.parametrize("text, words", [
    ("679000 10000000000 111111111111\n", "unreadable"),
    ("679000 1000000000x1 111111111111\n", "unreadable"),
    ("679000 100000000001 111111111111\n", "holds 1 conversions, 2 expected"),
])
def test_garbled_or_short_record_fails(tmp_path, text, words):
    write(tmp_path, text)
    with pytest.raises(ngspice.SimulationError, match=words):
        converter.read_conversions(tmp_path, 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        converter.read_conversions(tmp_path, 1)


def test_sampling_instants():
    timing = converter.Timing()
    assert timing.conversion == pytest.approx(500e-9)
    assert timing.first_sample == pytest.approx(4.5 * converter.CLOCK_PERIOD)
    assert timing.sample(3) - timing.sample(1) == pytest.approx(1e-6)
    assert converter.Timing(start=28).first_sample - timing.first_sample == pytest.approx(28 * converter.CLOCK_PERIOD)


def test_sine_segments_join():
    # A segment advanced by a whole record of its own samples continues the sine.
    frequency = 31 / 64 * 2e6
    plus, minus = converter.sine(0.8, frequency, 8 * 500e-9)
    phase = float(plus.split()[-1].rstrip(")"))
    assert phase == pytest.approx(360 * frequency * 4e-6 % 360)
    assert plus.startswith("sin(0.9 0.4") and minus.startswith("sin(0.9 -0.4")


def test_differential_dc():
    plus, minus = converter.differential(0.25)
    assert float(plus.split()[1]) == pytest.approx(1.025)
    assert float(minus.split()[1]) == pytest.approx(0.775)
