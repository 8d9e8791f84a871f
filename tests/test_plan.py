# =============================================================================
# test_plan.py -- capacitor plan: steps, redundancy and trimmed accuracy
# =============================================================================

import numpy as np
import pytest

from hilweigh import linearity, plan, sar, trim


@pytest.mark.parametrize("top_parasitic", [4.3, 6.0, 8.0])
def test_plan_rules(top_parasitic):
    steps = plan.Plan(top_parasitic=top_parasitic).steps()
    spare = plan.redundancy(steps)
    assert plan.Plan().units() == 129
    assert np.sum(steps[1:]) >= 1.05
    for j in range(1, sar.DECISIONS):
        if steps[j] / sar.LSB > 2:
            assert spare[j] >= 0, f"move {j} has {spare[j]:.2f} LSB of redundancy"
        else:
            assert spare[j] >= -0.05


def test_plan_steps_match_the_table():
    steps = plan.Plan().steps() / sar.LSB
    assert steps[11] == pytest.approx(261, abs=0.5)
    assert steps[5] == pytest.approx(9.2, abs=0.05)
    assert steps[1] == pytest.approx(0.66, abs=0.01)


@pytest.mark.parametrize("top_parasitic", [4.3, 6.0, 8.0])
def test_plan_quantizes_after_trim(top_parasitic):
    steps = plan.Plan(top_parasitic=top_parasitic).steps()
    result = trim.fit(sar.convert(trim.Ramp().inputs(), steps))
    inputs = np.arange(-1.0 - 0.5 * sar.LSB, 1.0 + 0.5 * sar.LSB, sar.LSB / 64)
    codes = trim.accumulate(sar.convert(inputs, steps), result)
    inside = (codes > 0) & (codes < sar.CODES - 1)
    error = np.abs(trim.exact(sar.convert(inputs, steps), result) - sar.ideal_code(inputs))[inside]
    assert error.max() < 1.0
    assert linearity.code_density(codes, 64).dnl_peak < 0.8


def test_bottom_plate_coupling_breaks_the_tail():
    # 0.37 fF from a tail bottom-plate net to the top plate bypasses the bridge.
    steps = plan.Plan(coupling={4: 0.37 / 9.25}).steps()
    assert plan.redundancy(steps)[4] == pytest.approx(-0.24, abs=0.02)


def test_rules_of_the_plan():
    found = plan.rules(plan.Plan().steps())
    assert found.span == pytest.approx(1.127, abs=0.002)
    assert found.redundancy >= 0 and found.small_redundancy >= -0.05


def test_rules_find_the_worst_move_in_either_place():
    # A short C11 takes redundancy from C11 alone, a short C6 from every move above it but C6's own grows.
    steps = plan.Plan().steps()
    short_top = steps.copy()
    short_top[10] -= 60 * sar.LSB
    assert plan.rules(short_top).redundancy == pytest.approx(plan.redundancy(short_top)[11])
    assert plan.redundancy(short_top)[11] < 0
    long_middle = steps.copy()
    long_middle[6] += 10 * sar.LSB
    assert plan.rules(long_middle).redundancy == pytest.approx(plan.redundancy(long_middle)[6])
    assert plan.redundancy(long_middle)[6] < 0


def test_rules_see_the_coupled_tail():
    steps = plan.Plan(coupling={2: 0.37 / 9.25}).steps()
    assert plan.rules(steps).small_redundancy == pytest.approx(plan.redundancy(steps)[2])
    assert plan.rules(steps).small_redundancy < -0.05


@pytest.mark.parametrize("steps", [np.zeros(11), np.full(12, np.nan), np.r_[0.0, -1e-3, np.ones(10) * 1e-2]])
def test_rules_refuse_wrong_steps(steps):
    with pytest.raises(ValueError):
        plan.rules(steps)
