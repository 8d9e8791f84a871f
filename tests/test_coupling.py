# =============================================================================
# test_coupling.py -- coupling read from an extracted netlist
# =============================================================================

from pathlib import Path

import pytest

from hilweigh import coupling

CASES = Path(__file__).parent / "cases"
VICTIMS = ["bottom_p1", "bottom_n1"]
TOPS = ["topp", "topn"]


def read(text, tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    return coupling.read_subcircuit(path, "hilweigh_cdac")


def test_known_netlist_gives_the_summed_pairs():
    nets, capacitors = coupling.read_subcircuit(CASES / "coupling_known.spice", "hilweigh_cdac")
    pairs = {(victim, top): value for victim, top, value in coupling.couplings(nets, capacitors, VICTIMS, TOPS)}
    assert pairs[("bottom_p1", "topp")] == pytest.approx(30e-18)
    assert pairs[("bottom_n1", "topn")] == pytest.approx(75e-18)
    assert pairs[("bottom_p1", "topn")] == 0.0
    assert pairs[("bottom_n1", "topp")] == 0.0
    assert capacitors[frozenset(("bottom_n1", "vcm"))] == pytest.approx(2.5e-15)


def test_worst_is_found_in_either_order():
    low, high = ("a", "topp", 1e-17), ("b", "topn", 4e-17)
    assert coupling.worst([low, high]) == high
    assert coupling.worst([high, low]) == high


def test_worst_of_the_known_netlist_is_the_n_side():
    nets, capacitors = coupling.read_subcircuit(CASES / "coupling_known.spice", "hilweigh_cdac")
    victim, top, value = coupling.worst(coupling.couplings(nets, capacitors, VICTIMS, TOPS))
    assert (victim, top) == ("bottom_n1", "topn")
    assert value == pytest.approx(75e-18)


@pytest.mark.parametrize("text, value", [("2.5f", 2.5e-15), ("1e-17", 1e-17), ("3p", 3e-12),
                                         ("4meg", 4e6), ("0.5m", 5e-4)])
def test_spice_values(text, value):
    assert coupling.spice_value(text) == pytest.approx(value)


def test_absent_net_fails_rather_than_reading_zero(tmp_path):
    nets, capacitors = read(".subckt hilweigh_cdac topp topn\nCw0 topp topn 1f\n.ends\n", tmp_path)
    with pytest.raises(ValueError, match="bottom_p1"):
        coupling.couplings(nets, capacitors, VICTIMS, TOPS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        coupling.read_subcircuit(tmp_path / "absent.spice", "hilweigh_cdac")


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="no subcircuit"):
        read(".subckt other a b\nC1 a b 1f\n.ends\n", tmp_path)


@pytest.mark.parametrize("text", [
    ".subckt hilweigh_cdac topp topn\nCw0 topp topn one\n.ends\n",
    ".subckt hilweigh_cdac topp topn\nCw0 topp\n.ends\n",
    ".subckt hilweigh_cdac topp topn\nCw0 topp topn 1f\n",
    ".subckt hilweigh_cdac topp topn\nQ1 topp topn vcm npn\n.ends\n",
])
def test_garbled_netlist_fails(text, tmp_path):
    with pytest.raises(ValueError):
        read(text, tmp_path)


def test_top_plates_without_wiring_fail(tmp_path):
    nets, capacitors = read(".subckt hilweigh_cdac topp topn bottom_p1 bottom_n1\n"
                            "X0 topp bottom_p1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
                            "Cw0 topp vssa 1f\n.ends\n", tmp_path)
    with pytest.raises(ValueError, match="topn"):
        coupling.require_wiring(capacitors, TOPS)


def test_known_netlist_has_wiring_on_both_tops():
    nets, capacitors = coupling.read_subcircuit(CASES / "coupling_known.spice", "hilweigh_cdac")
    coupling.require_wiring(capacitors, TOPS)
