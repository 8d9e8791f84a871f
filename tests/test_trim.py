# =============================================================================
# test_trim.py -- weight fit, refusals and accumulator
# =============================================================================

import numpy as np
import pytest

from hilweigh import sar, trim

PLAN_STEPS = np.array([0, 0.659, 1.318, 2.637, 5.274, 9.229, 11.866, 23.732, 41.531, 77.130, 142.393, 261.054]) * sar.LSB


def mismatched_steps(seed):
    generator = np.random.default_rng(seed)
    return PLAN_STEPS * (1 + 0.01 * generator.standard_normal(sar.DECISIONS))


def known_weights(steps):
    # The residue after the last move is uniform over +-s_1, so the last decision weighs s_1.
    weights = 2 * steps / sar.LSB
    weights[0] = steps[1] / sar.LSB
    return weights


@pytest.fixture(scope="module")
def capture():
    steps = mismatched_steps(3)
    return steps, sar.convert(trim.Ramp().inputs(), steps)


# -----------------------------------------------------------------------------
# Synthetic converter
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [0, 1, 2])
def test_known_weights_recovered(seed):
    steps = mismatched_steps(seed)
    result = trim.fit_exact(sar.convert(trim.Ramp().inputs(), steps))
    assert np.abs(np.array(result.weights) - known_weights(steps)).max() < 0.05


def test_rounded_fit_holds_pin_format(capture):
    steps, decisions = capture
    result = trim.fit(decisions)
    assert all(weight * 16 == round(weight * 16) for weight in result.weights)
    assert result.offset * 16 == round(result.offset * 16)
    codes = trim.accumulate(decisions, result)
    inside = (sar.ideal_code(trim.Ramp().inputs()) > 1) & (sar.ideal_code(trim.Ramp().inputs()) < 1022)
    assert np.abs(codes - sar.ideal_code(trim.Ramp().inputs()))[inside].max() < 1.0


# -----------------------------------------------------------------------------
# Refused captures
# -----------------------------------------------------------------------------

def test_end_truncated_capture_fails(capture):
    with pytest.raises(trim.TrimError, match="conversions"):
        trim.fit(capture[1][:-300])


def test_start_truncated_capture_fails(capture):
    with pytest.raises(trim.TrimError, match="conversions"):
        trim.fit(capture[1][300:])


def test_start_truncated_capture_padded_to_length_fails(capture):
    # Missing its first 300 samples, with the last 300 repeated to the ramp's length.
    decisions = np.concatenate([capture[1][300:], capture[1][-300:]])
    with pytest.raises(trim.TrimError):
        trim.fit(decisions)


def test_reversed_capture_fails(capture):
    with pytest.raises(trim.TrimError, match="reversed"):
        trim.fit(capture[1][::-1])


def test_half_range_capture_fails():
    ramp = trim.Ramp()
    decisions = sar.convert(np.linspace(0, 1.05, ramp.count), PLAN_STEPS)
    with pytest.raises(trim.TrimError, match="span"):
        trim.fit(decisions, ramp)


def test_stuck_decision_fails(capture):
    decisions = capture[1].copy()
    decisions[:, 4] = 1
    with pytest.raises(trim.TrimError, match="decision 4 never toggles"):
        trim.fit(decisions)


def test_garbled_capture_fails(capture):
    decisions = capture[1].astype(float)
    decisions[100, 3] = 2
    with pytest.raises(trim.TrimError, match="other than 0 and 1"):
        trim.fit(decisions)
    with pytest.raises(trim.TrimError, match="shape"):
        trim.fit(capture[1][:, :11])


def test_duplicate_decisions_are_rank_deficient(capture):
    decisions = capture[1].copy()
    decisions[:, 1] = decisions[:, 2]
    with pytest.raises(trim.TrimError, match="rank"):
        trim.fit(decisions)


@pytest.mark.parametrize("weights, offset, words", [
    ((-0.5,) + (1.0,) * 11, 0.0, "weight 0"),
    ((1.0,) * 11 + (1024.0,), 0.0, "weight 11"),
    ((1.0,) * 12, 512.0, "offset"),
    ((1.0,) * 12, -512.5, "offset"),
])
def test_out_of_range_results_refused(weights, offset, words):
    with pytest.raises(trim.TrimError, match=words):
        trim.rounded(trim.Trim(weights, offset))


# -----------------------------------------------------------------------------
# Pin words and accumulator
# -----------------------------------------------------------------------------

def test_words():
    words = trim.Trim((0.0625,) + (522.125,) * 11, -65.125).words()
    assert words[0] == 1
    assert words[11] == 8354
    assert words[12] == (1 << 14) - 1042


def test_accumulate_rounds_saturates_and_halves_unresolved():
    result = trim.Trim((1.0, 2.0) + (0.0,) * 9 + (600.0,), -0.75)
    decisions = np.array([
        [1, 1] + [0] * 9 + [0],
        [1, 1] + [0] * 9 + [1],
        [0, 0] + [0] * 9 + [1],
        [0, 0] + [0] * 10,
    ])
    resolved = np.ones_like(decisions)
    resolved[2, 11] = 0
    codes = trim.accumulate(decisions, result, resolved)
    assert list(codes) == [2, 602, 299, 0]
    assert trim.exact(decisions, result, resolved)[2] == pytest.approx(299.25)


# -----------------------------------------------------------------------------
# Capture file and fit command
# -----------------------------------------------------------------------------

def test_capture_file_round_trip(tmp_path, capture):
    path = tmp_path / "capture.txt"
    trim.write_capture(path, capture[1][:3])
    lines = path.read_text().split()
    assert lines[0] == "".join(str(bit) for bit in capture[1][0][::-1])
    assert (trim.read_capture(path) == capture[1][:3]).all()


def test_capture_reads_decision_11_first(tmp_path):
    path = tmp_path / "capture.txt"
    path.write_text("# part 1\n100000000010\n")
    decisions = trim.read_capture(path)
    assert decisions.shape == (1, 12)
    assert decisions[0, 11] == 1 and decisions[0, 1] == 1 and decisions[0].sum() == 2


@pytest.mark.parametrize("text", ["10000000001\n", "1000000000102\n", "10000000001x\n", "# only a comment\n", ""])
def test_garbled_capture_file_refused(tmp_path, text):
    path = tmp_path / "capture.txt"
    path.write_text(text)
    with pytest.raises(trim.TrimError):
        trim.read_capture(path)


def test_fit_command_prints_pin_words(tmp_path, capture, capsys):
    path = tmp_path / "capture.txt"
    trim.write_capture(path, capture[1])
    assert trim.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    fitted = trim.fit(capture[1])
    assert lines[1].split() == ["weight_0", f"{fitted.weights[0]:.4f}", f"{fitted.words()[0]:#x}"]
    assert lines[13].split()[0] == "offset" and int(lines[13].split()[2], 16) == fitted.words()[12]


def test_fit_command_refuses_a_truncated_capture(tmp_path, capture, capsys):
    path = tmp_path / "capture.txt"
    trim.write_capture(path, capture[1][300:])
    assert trim.main([str(path)]) == 2
    assert capsys.readouterr().err.startswith("refused: capture holds 16903 conversions")
