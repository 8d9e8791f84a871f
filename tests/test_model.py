# =============================================================================
# test_model.py -- parameter file of the real-number model
# =============================================================================

import numpy as np
import pytest

from hilweigh import model, plan


def test_design_file_read_back(tmp_path):
    path = tmp_path / "parameters.txt"
    model.design().write(path)
    result = model.Parameters.read(path)
    assert result.gain == (0.0, 1.0, 0.0, 0.0)
    assert result.clock_to_valid == pytest.approx(3e-9)
    assert result.steps[0] == 0.0
    assert np.allclose(result.steps, plan.Plan().steps(), rtol=1e-11, atol=0)
    assert result.steps[11] > result.steps[10] > result.steps[1]
    assert result.lines() == model.design().lines()


def test_written_values_read_exactly(tmp_path):
    path = tmp_path / "parameters.txt"
    model.design().write(path)
    lines = path.read_text().splitlines()
    assert model.Parameters.read(path).steps[3] == float(lines[10].split()[1])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.Parameters.read(tmp_path / "parameters.txt")


def test_short_file_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(model.design().lines()[:-1]) + "\n")
    with pytest.raises(ValueError, match="parameters"):
        model.Parameters.read(path)


def test_swapped_names_fail(tmp_path):
    lines = model.design().lines()
    lines[8], lines[9] = lines[9], lines[8]
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="step_1 expected"):
        model.Parameters.read(path)


def test_garbled_value_fails(tmp_path):
    lines = model.design().lines()
    lines[5] = "comparator_offset 1.2mV"
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="comparator_offset"):
        model.Parameters.read(path)
