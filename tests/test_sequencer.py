# =============================================================================
# test_sequencer.py -- expected sequencer outputs and their comparison
# =============================================================================

import json

import numpy as np
import pytest

from hilweigh import plan, sar, sequencer, trim

STEPS   = plan.Plan().steps()
DESIGN  = trim.rounded(trim.Trim(tuple(sar.design_weights(STEPS)), sar.design_offset(STEPS)))
INPUTS  = np.array([-0.61, 0.3, 0.0123, 0.95])


def record(wanted, first_track, extra=3):
    """A record of cycles as a correct sequencer gives it."""
    count = len(wanted.codes)
    cycles = [sequencer.Cycle(0, 0, 0, 0, 0) for _ in range(sequencer.done_cycle(first_track, count - 1) + extra)]
    for conversion in range(count):
        number = sequencer.done_cycle(first_track, conversion)
        cycles[number] = sequencer.Cycle(1, int(wanted.codes[conversion]), int(wanted.decisions[conversion]), 0, 0)
        cycles[number - 1] = sequencer.Cycle(0, 0, 0, int(wanted.dp[conversion]), int(wanted.dn[conversion]))
    return cycles


def replaced(cycles, number, **values):
    cycles = list(cycles)
    fields = vars(cycles[number]) | values
    cycles[number] = sequencer.Cycle(**fields)
    return cycles


# -----------------------------------------------------------------------------
# Reference
# -----------------------------------------------------------------------------

def test_pack_bit_order():
    assert list(sequencer.pack([[1, 0, 0, 1], [0, 1, 0, 0]])) == [9, 2]


def test_expected_moves_and_decisions():
    # +0.3 V: decision 11 is 1, so C11 (bit 10 of dn) moves down; the next residue is negative.
    wanted = sequencer.expected([0.3], STEPS, DESIGN)
    decisions = sar.convert([0.3], STEPS)[0]
    assert wanted.decisions[0] == sum(int(bit) << j for j, bit in enumerate(decisions))
    assert wanted.decisions[0] >> 11 == 1 and (wanted.decisions[0] >> 10) & 1 == 0
    assert (wanted.dn[0] >> 10) & 1 == 1 and (wanted.dp[0] >> 10) & 1 == 0
    assert (wanted.dp[0] >> 9) & 1 == 1
    assert wanted.dp[0] & wanted.dn[0] == 0
    assert (wanted.dp[0] | wanted.dn[0]) == (1 << 11) - 1


def test_expected_codes():
    wanted = sequencer.expected([-0.5, 0.0011, 0.5], STEPS, DESIGN)
    assert list(wanted.codes) == pytest.approx([256, 513, 768], abs=1)
    assert list(sequencer.expected([-1.3, 1.3], STEPS, DESIGN).codes) == [0, 1023]


def test_expected_held_comparisons():
    # Every comparison held: no move, every decision 0, half of each weight.
    wanted = sequencer.expected([0.4], STEPS, DESIGN, np.ones(sar.DECISIONS, dtype=int))
    assert (wanted.decisions[0], wanted.dp[0], wanted.dn[0]) == (0, 0, 0)
    assert wanted.codes[0] == np.floor(DESIGN.offset + sum(DESIGN.weights) / 2 + 0.5)

    held = np.zeros(sar.DECISIONS, dtype=int)
    held[11] = 1
    wanted = sequencer.expected([0.3], STEPS, DESIGN, held)
    assert (wanted.dp[0] >> 10) & 1 == 0 and (wanted.dn[0] >> 10) & 1 == 0
    assert (wanted.dn[0] >> 9) & 1 == 1


def test_expected_refuses_no_inputs():
    with pytest.raises(ValueError):
        sequencer.expected([], STEPS, DESIGN)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first_track", [0, 1])
def test_correct_record_passes(first_track):
    wanted = sequencer.expected(INPUTS, STEPS, DESIGN)
    assert sequencer.failures(record(wanted, first_track), wanted, first_track) == dict.fromkeys(sequencer.CHECKS, 0)


def test_first_done_cycle():
    assert sequencer.done_cycle(0, 0) == 15
    assert sequencer.done_cycle(1, 2) == 44


def test_record_of_the_other_release_fails():
    wanted = sequencer.expected(INPUTS, STEPS, DESIGN)
    found = sequencer.failures(record(wanted, 1), wanted, 0)
    assert found["done"] == 2 * len(INPUTS)
    found = sequencer.failures(record(wanted, 0), wanted, 1)
    assert found["done"] == 2 * len(INPUTS)
    assert found["dout"] == len(INPUTS)


def test_wide_or_early_done_fails():
    wanted = sequencer.expected(INPUTS, STEPS, DESIGN)
    cycles = record(wanted, 0)
    assert sequencer.failures(replaced(cycles, 16, done=1), wanted, 0)["done"] == 1
    assert sequencer.failures(replaced(cycles, 1, done=1), wanted, 0)["done"] == 1
    assert sequencer.failures(replaced(cycles, 15, done=-1), wanted, 0)["done"] == 1


def test_wrong_outputs_counted_a_conversion():
    wanted = sequencer.expected(INPUTS, STEPS, DESIGN)
    cycles = record(wanted, 0)
    number = sequencer.done_cycle(0, 2)
    cycles = replaced(cycles, number, dout=int(wanted.codes[2]) + 1, decisions=-1)
    cycles = replaced(cycles, sequencer.done_cycle(0, 3) - 1, dp=int(wanted.dn[3]), dn=int(wanted.dp[3]))
    assert sequencer.failures(cycles, wanted, 0) == {"done": 0, "dout": 1, "decisions": 1, "moves": 1}


def test_moves_read_before_done():
    # At done the switches already track, so the moves must come from the cycle before.
    wanted = sequencer.expected(INPUTS, STEPS, DESIGN)
    cycles = record(wanted, 0)
    number = sequencer.done_cycle(0, 1)
    cycles = replaced(cycles, number, dp=int(wanted.dp[1]), dn=int(wanted.dn[1]))
    cycles = replaced(cycles, number - 1, dp=0, dn=0)
    assert sequencer.failures(cycles, wanted, 0)["moves"] == 1


def test_short_record_fails():
    wanted = sequencer.expected(INPUTS, STEPS, DESIGN)
    cycles = record(wanted, 0, extra=1)[:-1]
    with pytest.raises(ValueError, match="ends before"):
        sequencer.failures(cycles, wanted, 0)


def test_negative_first_track_fails():
    wanted = sequencer.expected(INPUTS, STEPS, DESIGN)
    with pytest.raises(ValueError):
        sequencer.failures(record(wanted, 0), wanted, -1)


# -----------------------------------------------------------------------------
# Tallies
# -----------------------------------------------------------------------------

def test_tally_read_back(tmp_path):
    tally = sequencer.Tally(400, {"done": 0, "dout": 3, "decisions": 1, "moves": 2})
    sequencer.write_tally(tmp_path / "sine.json", tally)
    result = sequencer.read_tally(tmp_path / "sine.json")
    assert result == tally
    assert result.total() == 6


def test_missing_tally_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        sequencer.read_tally(tmp_path / "sine.json")


@pytest.mark.parametrize("text", [
    "failures = 0",
    "[0, 0, 0, 0, 0]",
    json.dumps({"conversions": 400, "done": 0, "dout": 0, "decisions": 0}),
    json.dumps({"conversions": 400, "done": 0, "dout": -1, "decisions": 0, "moves": 0}),
    json.dumps({"conversions": 400, "done": 0, "dout": 0.5, "decisions": 0, "moves": 0}),
    json.dumps({"conversions": 400, "done": False, "dout": 0, "decisions": 0, "moves": 0}),
    json.dumps({"conversions": 400, "done": 0, "dout": 0, "decisions": 0, "moves": 0, "track": 0}),
    json.dumps({"conversions": 0, "done": 0, "dout": 0, "decisions": 0, "moves": 0}),
])
def test_garbled_tally_fails(tmp_path, text):
    path = tmp_path / "sine.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        sequencer.read_tally(path)
