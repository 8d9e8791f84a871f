# =============================================================================
# test_sar.py -- ideal quantizer with unresolved comparisons
# =============================================================================

import numpy as np
import pytest

from hilweigh import plan, sar

STEPS  = plan.Plan().steps()
INPUTS = np.array([-0.83, -0.3, -0.004, 0.0021, 0.3, 0.77])


def held(*decisions):
    marks = np.zeros(sar.DECISIONS, dtype=int)
    marks[list(decisions)] = 1
    return marks


def without_move(j):
    steps = STEPS.copy()
    steps[j] = 0.0
    return steps


def test_no_marks_leave_the_conversion_alone():
    plain = sar.convert(INPUTS, STEPS)
    assert np.array_equal(sar.convert(INPUTS, STEPS, unresolved=np.zeros(sar.DECISIONS, dtype=int)), plain)
    assert np.array_equal(sar.convert(INPUTS, STEPS, unresolved=None), plain)


@pytest.mark.parametrize("j", [11, 6, 1])
def test_held_decision_reads_zero_and_moves_nothing(j):
    # The same converter without C_j's move makes the same later decisions.
    result = sar.convert(INPUTS, STEPS, unresolved=held(j))
    reference = sar.convert(INPUTS, without_move(j))
    assert (result[:, j] == 0).all()
    assert np.array_equal(np.delete(result, j, axis=1), np.delete(reference, j, axis=1))


def test_held_first_decision_keeps_the_input():
    # With C11 at vcm the next comparison sees +0.3 V itself, not 0.3 - 0.51 V.
    result = sar.convert([0.3, -0.3], STEPS, unresolved=held(11))
    assert list(result[:, 11]) == [0, 0]
    assert list(result[:, 10]) == [1, 0]
    assert list(sar.convert([0.3], STEPS)[0, 10:]) == [0, 1]


def test_held_last_decision():
    result = sar.convert(INPUTS, STEPS, unresolved=held(0))
    plain = sar.convert(INPUTS, STEPS)
    assert (result[:, 0] == 0).all()
    assert np.array_equal(result[:, 1:], plain[:, 1:])


def test_marks_per_sample():
    marks = np.zeros((2, sar.DECISIONS), dtype=int)
    marks[1, 11] = 1
    result = sar.convert([0.3, 0.3], STEPS, unresolved=marks)
    assert result[0, 11] == 1 and result[1, 11] == 0
    assert result[0, 10] == 0 and result[1, 10] == 1


@pytest.mark.parametrize("marks", [np.zeros(sar.DECISIONS - 1), np.zeros((len(INPUTS), sar.DECISIONS - 1)),
                                   np.zeros((len(INPUTS) + 1, sar.DECISIONS)), np.full(sar.DECISIONS, 2)])
def test_garbled_marks_fail(marks):
    with pytest.raises(ValueError, match="unresolved"):
        sar.convert(INPUTS, STEPS, unresolved=marks)
