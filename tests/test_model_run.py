# =============================================================================
# test_model_run.py -- the real-number model run with the sequencer RTL
# =============================================================================

import dataclasses
import stat

import numpy as np
import pytest

from hilweigh import model, ngspice, sar, trim

DESIGN = model.design()
STEPS  = np.array(DESIGN.steps)
TRIM   = model.design_trim(DESIGN)


def reference(inputs, parameters):
    """Decisions of a noiseless model, written out from its equations."""
    decisions = np.zeros((len(inputs), sar.DECISIONS), dtype=int)
    for row, vin in enumerate(inputs):
        top = np.polyval(parameters.gain[::-1], vin)
        unsettled = 0.0
        for j in range(sar.DECISIONS - 1, -1, -1):
            decisions[row, j] = int(top + unsettled + parameters.comparator_offset > 0)
            if j > 0:
                move = parameters.steps[j] * (1 if decisions[row, j] else -1)
                top -= move
                unsettled = parameters.residues[j] * move
    return decisions


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("vin", [-0.5, 0.5])
def test_design_model_reads_its_input(tmp_path, vin):
    found = model.run(tmp_path, DESIGN, TRIM, [vin, -vin], seed=1)
    assert abs(found.codes[0] - sar.ideal_code(vin)) <= 1.5
    assert abs(found.codes[1] - sar.ideal_code(-vin)) <= 1.5
    assert found.resolved.all()


def test_decisions_follow_the_model_equations(tmp_path):
    residues = np.zeros(sar.DECISIONS)
    residues[11], residues[7], residues[3] = 0.05, -0.1, 0.3
    parameters = dataclasses.replace(DESIGN, gain=(2e-3, 0.97, 0.01, -0.02), comparator_offset=1.3e-3,
                                     residues=tuple(residues))
    inputs = np.linspace(-0.98, 0.98, 301) + 1e-5
    found = model.run(tmp_path, parameters, TRIM, inputs, seed=1)
    assert np.array_equal(found.decisions, reference(inputs, parameters))


@pytest.mark.parametrize("shift", [-4, 4])
def test_comparator_offset_moves_codes_its_own_way(tmp_path, shift):
    inputs = np.linspace(-0.5, 0.5, 200)
    plain = model.run(tmp_path / "plain", DESIGN, TRIM, inputs, seed=1).codes
    moved = dataclasses.replace(DESIGN, comparator_offset=shift * sar.LSB)
    shifted = model.run(tmp_path / "shifted", moved, TRIM, inputs, seed=1).codes
    assert np.mean(shifted - plain) == pytest.approx(shift, abs=0.3)


def test_half_gain_halves_the_codes(tmp_path):
    halved = dataclasses.replace(DESIGN, gain=(0.0, 0.5, 0.0, 0.0))
    codes = model.run(tmp_path, halved, TRIM, [-0.8, 0.8], seed=1).codes
    assert codes == pytest.approx(sar.ideal_code([-0.4, 0.4]), abs=1.5)


def test_sampled_noise_of_two_lsb_spreads_codes_by_two_lsb(tmp_path):
    noisy = dataclasses.replace(DESIGN, sampled_noise=2 * sar.LSB)
    codes = model.run(tmp_path, noisy, TRIM, np.full(800, 0.1003), seed=5).codes
    assert np.std(codes) == pytest.approx(2.0, rel=0.15)
    again = model.run(tmp_path / "again", noisy, TRIM, np.full(800, 0.1003), seed=5).codes
    assert np.array_equal(codes, again)


@pytest.mark.parametrize("sigma", [1, 3])
def test_comparator_noise_spreads_codes_as_the_python_quantizer(tmp_path, sigma):
    # Redundancy corrects part of each decision's noise, so the spread is checked
    # against the Python quantizer with the same noise at every decision.
    inputs = np.full(2000, 0.1003)
    noisy = dataclasses.replace(DESIGN, comparator_noise=sigma * sar.LSB)
    codes = model.run(tmp_path, noisy, TRIM, inputs, seed=5).codes
    expected = trim.accumulate(sar.convert(inputs, STEPS, noise=sigma * sar.LSB, seed=5), TRIM)
    assert np.std(codes) == pytest.approx(np.std(expected), rel=0.15)


def test_fit_recovers_the_design_weights(tmp_path):
    fitted = model.fit(DESIGN, tmp_path)
    weights = np.array(fitted.weights)
    assert np.abs(weights[1:] - sar.design_weights(STEPS)[1:]).max() < 0.2


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_parameter_stops_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr(model.Parameters, "lines", lambda self: ["gain_0 0", "gain_1 1", "gain_2 0"])
    with pytest.raises(ngspice.SimulationError, match="gain_3 expected"):
        model.run(tmp_path, DESIGN, TRIM, [0.1], seed=1)


def fake_binary(tmp_path, monkeypatch, script):
    binary = tmp_path / "fake_model"
    binary.write_text("#!/bin/sh\n" + script + "\n")
    binary.chmod(binary.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(model, "BINARY", binary)


def test_garbled_conversions_fail(tmp_path, monkeypatch):
    fake_binary(tmp_path, monkeypatch, "echo '625000 0000010110x0 111111111111 12' > conversions.txt")
    with pytest.raises(ngspice.SimulationError, match="unreadable"):
        model.run(tmp_path / "run", DESIGN, TRIM, [0.1], seed=1)


def test_short_record_fails(tmp_path, monkeypatch):
    fake_binary(tmp_path, monkeypatch, "echo '625000 000000000000 111111111111 0' > conversions.txt")
    with pytest.raises(ngspice.SimulationError, match="holds 1 conversions, 2 expected"):
        model.run(tmp_path / "run", DESIGN, TRIM, [0.1, 0.2], seed=1)


def test_failed_exit_fails(tmp_path, monkeypatch):
    fake_binary(tmp_path, monkeypatch, "echo '625000 000000000000 111111111111 0' > conversions.txt; exit 3")
    with pytest.raises(ngspice.SimulationError, match="exit 3"):
        model.run(tmp_path / "run", DESIGN, TRIM, [0.1], seed=1)


def test_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BINARY", tmp_path / "absent")
    with pytest.raises(ngspice.SimulationError, match="make model"):
        model.run(tmp_path / "run", DESIGN, TRIM, [0.1], seed=1)


def test_parameters_refuse_a_short_step_list():
    with pytest.raises(ValueError, match="steps"):
        dataclasses.replace(DESIGN, steps=DESIGN.steps[:-1])


def test_trim_words_are_the_fitted_ones(tmp_path):
    fitted = trim.Trim(tuple(sar.design_weights(STEPS) + 0.25), -40.5)
    rounded = trim.rounded(fitted)
    model.run(tmp_path, DESIGN, rounded, [0.0], seed=1)
    words = [int(word, 16) for word in (tmp_path / "trim_words.txt").read_text().split()]
    assert words == rounded.words()
