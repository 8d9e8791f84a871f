# =============================================================================
# test_comparator_timing.py -- tests of the comparator timing measurement
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from hilweigh.comparator_timing import COLUMNS, TimingError, decisions, read_wrdata, summary
from edges import VDD, pulse, write_record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 35.714e-9
STEP = 2e-12


def waveforms(cases):
    """Each case is (input sign, winner, winner delay, valid delay, loser glitch or None)."""
    time = np.arange(0, (len(cases) + 1) * PERIOD, STEP)
    clock = np.zeros_like(time)
    difference = np.zeros_like(time)
    outputs = {1: np.zeros_like(time), 0: np.zeros_like(time)}
    valid = np.zeros_like(time)
    for k, (sign, winner, out_delay, valid_delay, glitch) in enumerate(cases):
        edge = (k + 0.5) * PERIOD
        reset = (k + 1) * PERIOD
        clock += pulse(time, edge, reset)
        difference[time >= k * PERIOD] = 0.5e-3 * sign
        outputs[winner] += pulse(time, edge + out_delay, reset + 0.2e-9)
        valid += pulse(time, edge + valid_delay, reset + 0.3e-9)
        if glitch is not None:
            outputs[1 - winner] += pulse(time, edge + 0.2e-9, edge + glitch)
    return {
        "time": time,
        "v(clk)": clock,
        "v(inp,inn)": difference,
        "v(outp)": outputs[1],
        "v(outn)": outputs[0],
        "v(valid)": valid,
        "v(vdda)": np.full_like(time, VDD),
    }


def write(path, wave):
    write_record(path, wave, COLUMNS)


# =============================================================================
# Known answers
# =============================================================================

def test_delay_and_lead_pick_the_worst_in_both_orders():
    fast = (1, 1, 0.8e-9, 1.0e-9, None)
    slow = (-1, 0, 1.95e-9, 2.0e-9, None)
    for cases in ([fast, slow], [slow, fast]):
        figures = summary(decisions(waveforms(cases), 2))
        assert figures["sequence_errors"] == 0
        assert figures["clock_to_valid_ns"] == pytest.approx(2.0, abs=0.002)
        assert figures["data_lead_ps"] == pytest.approx(50, abs=2)


def test_valid_before_data_is_a_negative_lead_and_an_error():
    late = (1, 1, 1.1e-9, 1.0e-9, None)
    result = decisions(waveforms([late]), 1)
    assert result[0].stored == 0
    figures = summary(result)
    assert figures["sequence_errors"] == 1
    assert figures["data_lead_ps"] == pytest.approx(-100, abs=2)


def test_loser_glitch_counts_against_the_lead():
    glitched = (1, 1, 0.5e-9, 1.0e-9, 0.8e-9)
    figures = summary(decisions(waveforms([glitched]), 1))
    assert figures["data_lead_ps"] == pytest.approx(200, abs=2)
    assert figures["sequence_errors"] == 0


def test_wrong_decision_is_counted():
    wrong = (-1, 1, 0.5e-9, 1.0e-9, None)
    right = (1, 1, 0.5e-9, 1.0e-9, None)
    figures = summary(decisions(waveforms([right, wrong, right]), 3))
    assert figures["sequence_errors"] == 1


def test_one_zero_one_from_file(tmp_path):
    cases = [(1, 1, 0.5e-9, 0.7e-9, None), (-1, 0, 0.6e-9, 0.8e-9, None), (1, 1, 0.5e-9, 0.7e-9, None)]
    path = tmp_path / "wave.txt"
    write(path, waveforms(cases))
    result = decisions(read_wrdata(path), 3)
    assert [d.stored for d in result] == [1, 0, 1]
    assert summary(result)["clock_to_valid_ns"] == pytest.approx(0.8, abs=0.002)


# =============================================================================
# Bad input
# =============================================================================

def test_missing_file_fails(tmp_path):
    with pytest.raises(TimingError):
        read_wrdata(tmp_path / "absent.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, waveforms([(1, 1, 0.5e-9, 0.7e-9, None)]))
    with open(path, "a") as handle:
        handle.write("1e-6 0.1 nan? 0 0 0 1.8\n")
    with pytest.raises(TimingError):
        read_wrdata(path)


def test_short_data_fails(tmp_path):
    path = tmp_path / "wave.txt"
    wave = waveforms([(1, 1, 0.5e-9, 0.7e-9, None)])
    write(path, {name: values[:50] for name, values in wave.items()})
    with pytest.raises(TimingError):
        read_wrdata(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk)\n" + "0 0\n" * 200)
    with pytest.raises(TimingError):
        read_wrdata(path)


def test_wrong_decision_count_fails():
    wave = waveforms([(1, 1, 0.5e-9, 0.7e-9, None)] * 2)
    with pytest.raises(TimingError):
        decisions(wave, 3)


def test_valid_that_never_rises_fails():
    wave = waveforms([(1, 1, 0.5e-9, 0.7e-9, None)])
    wave["v(valid)"] = np.zeros_like(wave["time"])
    with pytest.raises(TimingError):
        decisions(wave, 1)


# =============================================================================
# Post script
# =============================================================================

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/comparator_sequence.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_script_fails_without_data(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_post_script_fails_on_short_sequence(tmp_path):
    write(tmp_path / "comparator_sequence.txt", waveforms([(1, 1, 0.5e-9, 0.7e-9, None)] * 3))
    assert run_post(tmp_path).returncode != 0


def test_post_script_prints_figures(tmp_path):
    cases = [(1 - 2 * (k % 2), 1 - k % 2, 0.5e-9, 0.7e-9, None) for k in range(8)]
    write(tmp_path / "comparator_sequence.txt", waveforms(cases))
    finished = run_post(tmp_path)
    assert finished.returncode == 0, finished.stderr
    assert "sequence_errors = 0" in finished.stdout
    assert "clock_to_valid_ns = 0.7" in finished.stdout
