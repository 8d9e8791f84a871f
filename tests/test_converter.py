# =============================================================================
# test_converter.py -- converter deck helpers and the conversion record
# =============================================================================

import numpy as np
import pytest

from hilweigh import converter, ngspice, trim

# Weights of 2^j / 4 LSB with an offset of -2 LSB, so codes are easy to count.
BINARY = trim.Trim(tuple(2.0 ** j / 4 for j in range(12)), -2.0)


def write(folder, text):
    (folder / "conversions.txt").write_text(text)
    return folder


def test_record_read_bit_by_bit(tmp_path):
    # 512 + 0.125 - 2 (decision 0 unresolved), 0.5 + 256 - 2 (decision 11 unresolved), 0.5 - 2 saturated
    write(tmp_path, "679000 100000000001 111111111110 510\n1179000 000000000010 011111111111 255\n"
                    "1679000 000000000010 111111111111 0\n")
    found = converter.read_conversions(tmp_path, 3, BINARY)
    assert found.decisions[0, 11] == 1 and found.decisions[0, 0] == 1 and found.decisions[0, 1:11].sum() == 0
    assert found.decisions[1, 1] == 1 and found.decisions[1].sum() == 1
    assert found.resolved[0, 0] == 0 and found.resolved[0, 1:].all()
    assert found.resolved[1, 11] == 0 and found.resolved[1, :11].all()
    assert list(found.codes) == [510, 255, 0]


def test_dout_that_differs_from_the_accumulator_fails(tmp_path):
    write(tmp_path, "679000 000000000000 111111111111 0\n679000 100000000110 111111111111 5\n")
    with pytest.raises(ngspice.SimulationError, match="dout of conversion 1 is 5, the accumulator reference 512"):
        converter.read_conversions(tmp_path, 2, BINARY)


@pytest.mark.parametrize("text, words", [
    ("679000 10000000000 111111111111 0\n", "unreadable"),
    ("679000 1000000000x1 111111111111 0\n", "unreadable"),
    ("679000 100000000001 111111111111\n", "unreadable"),
    ("679000 100000000001 111111111111 1023\n", "holds 1 conversions, 2 expected"),
])
def test_garbled_or_short_record_fails(tmp_path, text, words):
    write(tmp_path, text)
    with pytest.raises(ngspice.SimulationError, match=words):
        converter.read_conversions(tmp_path, 2, BINARY)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        converter.read_conversions(tmp_path, 1, BINARY)


def test_trim_words_written_beside_the_sequencer(tmp_path, monkeypatch):
    compiled = tmp_path / "sequencer.vvp"
    compiled.write_text("")
    monkeypatch.setattr(converter, "VVP", compiled)
    converter.link_sequencer(tmp_path / "run", BINARY)
    words = (tmp_path / "run" / "trim_words.txt").read_text().split()
    assert words[:2] == ["0004", "0008"] and words[11] == "2000"
    assert words[12] == "3fe0"


def test_missing_sequencer_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(converter, "VVP", tmp_path / "absent.vvp")
    with pytest.raises(ngspice.SimulationError, match="make rtl"):
        converter.link_sequencer(tmp_path / "run", BINARY)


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
