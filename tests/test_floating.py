# =============================================================================
# test_floating.py -- tests of the floating-input decision reader
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from hilweigh.comparator_timing import TimingError
from hilweigh.floating import COLUMNS, decisions, read, summary
from edges import VDD, pulse, write_record

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 35.714e-9
STEP   = 5e-12


def waveforms(cases):
    """Each case is (residue, winner, kick): the kick moves topp - topn against the residue until the pair resolves."""
    time = np.arange(0, (len(cases) + 1) * PERIOD, STEP)
    clock = np.zeros_like(time)
    difference = np.zeros_like(time)
    outputs = {1: np.zeros_like(time), 0: np.zeros_like(time)}
    for k, (residue, winner, kick) in enumerate(cases):
        edge = (k + 0.5) * PERIOD
        resolved = edge + 1e-9
        clock += pulse(time, edge, (k + 1) * PERIOD)
        held = (time >= k * PERIOD) & (time < (k + 1) * PERIOD)
        difference[held] = residue
        kicked = (time > edge) & (time < resolved)
        difference[kicked] -= np.sign(residue) * kick * (time[kicked] - edge) / (resolved - edge)
        outputs[winner] += pulse(time, resolved, (k + 1) * PERIOD + 0.2e-9)
    return {
        "time": time,
        "v(clk)": clock,
        "v(topp)": 0.9 + difference / 2,
        "v(topn)": 0.9 - difference / 2,
        "v(outp)": outputs[1],
        "v(outn)": outputs[0],
        "v(vdda)": np.full_like(time, VDD),
    }


def write(path, wave):
    write_record(path, wave, COLUMNS)


# =============================================================================
# Known answers
# =============================================================================

def test_right_decisions_of_both_signs():
    wave = waveforms([(0.5e-3, 1, 0.1e-3), (-0.5e-3, 0, 0.1e-3)])
    figures = summary(decisions(wave, [1, -1]))
    assert figures["wrong_decisions"] == 0
    assert figures["kick_mv"] == pytest.approx(0.1, abs=0.005)


def test_wrong_decision_of_either_sign_is_counted():
    wave = waveforms([(0.5e-3, 0, 0.0), (-0.5e-3, 0, 0.0), (-0.5e-3, 1, 0.0)])
    result = decisions(wave, [1, -1, -1])
    assert [d.wrong for d in result] == [True, False, True]
    assert summary(result)["wrong_decisions"] == 2


def test_largest_kick_in_either_order():
    small, large = (0.5e-3, 1, 0.05e-3), (-0.5e-3, 0, 0.2e-3)
    for cases, signs in (([small, large], [1, -1]), ([large, small], [-1, 1])):
        assert summary(decisions(waveforms(cases), signs))["kick_mv"] == pytest.approx(0.2, abs=0.005)


def test_residue_is_read_at_the_edge():
    result = decisions(waveforms([(0.43e-3, 1, 0.3e-3)]), [1])
    assert result[0].residue == pytest.approx(0.43e-3, abs=1e-6)
    assert summary(result)["residue_error_mv"] == pytest.approx(0.07, abs=0.001)


# =============================================================================
# Bad input
# =============================================================================

def test_residue_of_the_wrong_sign_fails():
    with pytest.raises(TimingError, match="bench set"):
        decisions(waveforms([(-0.5e-3, 0, 0.0)]), [1])


def test_wrong_edge_count_fails():
    with pytest.raises(TimingError, match="edges"):
        decisions(waveforms([(0.5e-3, 1, 0.0)] * 2), [1, 1, 1])


def test_unresolved_pair_fails():
    wave = waveforms([(0.5e-3, 1, 0.0)])
    wave["v(outp)"] = np.zeros_like(wave["time"])
    with pytest.raises(TimingError, match="unresolved"):
        decisions(wave, [1])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(TimingError):
        read(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    write(path, waveforms([(0.5e-3, 1, 0.0)]))
    with open(path, "a") as handle:
        handle.write("1 2 3\n")
    with pytest.raises(TimingError):
        read(path)


def test_post_script_fails_without_data(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    finished = subprocess.run([sys.executable, "benches/comparator_floating.py"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
    assert finished.returncode != 0
