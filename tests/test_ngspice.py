# =============================================================================
# test_ngspice.py -- run records of the command benches
# =============================================================================

import pytest

from hilweigh import ngspice


def test_cpu_time_read_back(tmp_path):
    (tmp_path / "cpu_seconds.txt").write_text("150.0\n")
    assert ngspice.cpu_minutes(tmp_path) == pytest.approx(2.5)


def test_missing_cpu_time_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.cpu_minutes(tmp_path)


def test_garbled_cpu_time_fails(tmp_path):
    (tmp_path / "cpu_seconds.txt").write_text("fast\n")
    with pytest.raises(ValueError):
        ngspice.cpu_minutes(tmp_path)
