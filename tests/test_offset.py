# =============================================================================
# test_offset.py -- tests of the comparator offset search reader
# =============================================================================

import numpy as np
import pytest

from hilweigh.offset import COLUMNS, LSB, OffsetError, Staircase, bracket, chatter, decisions, drift_lsb, read_wrdata, \
    transition

VDD      = 1.8
PERIOD   = 35.714e-9
POINTS   = 20
LEVELS   = 21
STEP     = 0.1e-3
STAIRS   = Staircase(PERIOD, LEVELS)


def record(centre, offset, inverted=False, stuck=None):
    """Linearized waveforms of a comparator with a known offset on a staircase about centre."""
    time = np.arange(LEVELS * POINTS + 1) * PERIOD / POINTS
    k = np.minimum((time / PERIOD).astype(int), LEVELS - 1)
    phase = time / PERIOD - k
    difference = centre + STEP * (k - (LEVELS - 1) / 2)
    wins = (difference > offset) != inverted
    evaluating = phase > 0.55
    outp = np.where(evaluating & wins, VDD, 0.0)
    outn = np.where(evaluating & ~wins, VDD, 0.0)
    if stuck is not None:
        outp[k == stuck] = outn[k == stuck] = 0.3 * VDD
    return {"time": time, "v(inp)": 0.9 + difference / 2, "v(inn)": 0.9 - difference / 2, "v(outp)": outp, "v(outn)": outn}


def write(path, wave):
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in zip(*(wave[name] for name in COLUMNS)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# =============================================================================
# Known answers
# =============================================================================

@pytest.mark.parametrize("centre, offset", [(2.5e-3, 2.07e-3), (-12.5e-3, -12.93e-3), (0.0, 0.0e-3)])
def test_offset_of_either_sign(centre, offset):
    found = transition(*decisions(record(centre, offset), STAIRS))
    assert found == pytest.approx(offset, abs=STEP / 2 + 1e-9)


def test_offset_from_file(tmp_path):
    path = tmp_path / "fine.txt"
    write(path, record(-7.5e-3, -7.04e-3))
    found = transition(*decisions(read_wrdata(path), STAIRS))
    assert found == pytest.approx(-7.05e-3, abs=1e-9)


@pytest.mark.parametrize("decided, middle, span", [
    ([0, 0, 1, 0, 1, 1], 2.5, 1),
    ([0, 0, 0, 1, 0, 1], 3.5, 1),
    ([0, 1, 0, 1, 0, 1], 2.5, 3),
])
def test_narrow_chatter_gives_the_equal_count_point(decided, middle, span):
    inputs = -1e-3 + np.arange(6) * STEP
    assert transition(inputs, decided) == pytest.approx(-1e-3 + middle * STEP)
    assert chatter(inputs, decided) == pytest.approx(span * STEP)


def test_clean_step_has_no_chatter():
    assert chatter(np.arange(4) * STEP, [0, 0, 1, 1]) == 0


def test_drift_is_one_lsb_either_way():
    assert LSB == pytest.approx(1.953125e-3)
    assert drift_lsb(3.0e-3, 3.0e-3 + LSB) == pytest.approx(1.0)
    assert drift_lsb(3.0e-3 + LSB, 3.0e-3) == pytest.approx(1.0)
    assert drift_lsb(-1.0e-3, 1.0e-3) == pytest.approx(2.0e-3 / LSB)


def test_bracket_follows_the_decisions():
    found = [(0.0, 0), (32e-3, 1), (16e-3, 1), (8e-3, 1), (4e-3, 1), (2e-3, 0), (3e-3, 1)]
    assert bracket(found, 64e-3, 7) == pytest.approx((2e-3, 3e-3))
    negative = [(0.0, 1), (-32e-3, 0), (-16e-3, 1), (-24e-3, 1), (-28e-3, 0), (-26e-3, 0), (-25e-3, 1)]
    assert bracket(negative, 64e-3, 7) == pytest.approx((-26e-3, -25e-3))


# =============================================================================
# Bad input
# =============================================================================

def test_inverted_outputs_fail():
    with pytest.raises(OffsetError, match="range"):
        transition(*decisions(record(2.5e-3, 2.07e-3, inverted=True), STAIRS))


def test_offset_outside_the_window_fails():
    with pytest.raises(OffsetError, match="above"):
        transition(*decisions(record(0.0, 5e-3), STAIRS))
    with pytest.raises(OffsetError, match="below"):
        transition(*decisions(record(0.0, -5e-3), STAIRS))


def test_decisions_that_turn_over_a_wide_span_fail():
    inputs = np.arange(8) * STEP
    with pytest.raises(OffsetError, match="more than once"):
        transition(inputs, [0, 1, 0, 0, 0, 0, 1, 1])


def test_unresolved_decision_fails():
    with pytest.raises(OffsetError, match="unresolved"):
        decisions(record(0.0, 0.3e-3, stuck=4), STAIRS)


def test_short_record_fails():
    wave = {name: values[: POINTS * 5] for name, values in record(0.0, 0.0).items()}
    with pytest.raises(OffsetError, match="short"):
        decisions(wave, STAIRS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OffsetError):
        read_wrdata(tmp_path / "absent.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "fine.txt"
    write(path, record(0.0, 0.0))
    with open(path, "a") as handle:
        handle.write("1e-6 0.9 0.9 x 0\n")
    with pytest.raises(OffsetError):
        read_wrdata(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "fine.txt"
    path.write_text("time v(inp) v(inn) v(outp)\n" + "0 0.9 0.9 0\n" * 50)
    with pytest.raises(OffsetError, match="missing"):
        read_wrdata(path)


@pytest.mark.parametrize("found, words", [
    ([(0.0, 0)] * 6, "expected"),
    ([(0.0, 0), (16e-3, 1), (8e-3, 1), (4e-3, 1), (2e-3, 0), (3e-3, 1), (2.5e-3, 0)], "middle"),
])
def test_bad_bracket_fails(found, words):
    with pytest.raises(OffsetError, match=words):
        bracket(found, 64e-3, 7)


def test_bracket_about_a_centre():
    centre, span = 37e-6, 32e-3
    found, low, high = [], centre - span, centre + span
    for decided in (1, 0, 0, 1):
        middle = (low + high) / 2
        found.append((middle, decided))
        low, high = (low, middle) if decided else (middle, high)
    assert bracket(found, span, 4, centre=centre) == pytest.approx((low, high))
    with pytest.raises(OffsetError, match="middle"):
        bracket(found, span, 4)
