"""Tests of the extracted-coupling record (scripts/coupling.py)"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import coupling  # noqa: E402

SMALL = ROOT / "tests/cases/coupling_small.sp"


def test_known_answer():
    print("reading the small case netlist")
    listed, supply = coupling.couplings(coupling.capacitors(SMALL), "xdac_m", 5)
    assert [name for name, _ in listed] == ["out", "idac", "s0"]
    assert listed[0][1] == pytest.approx(3.5)  # two capacitors on one pair are summed
    assert listed[1][1] == pytest.approx(1.5)
    assert listed[2][1] == pytest.approx(0.25)  # continued on the next line
    assert supply == pytest.approx(450.0)


def test_order_both_ways(tmp_path):
    print("unequal couplings written in both orders")
    for first, second in ((1.0, 4.0), (4.0, 1.0)):
        path = tmp_path / "order.sp"
        path.write_text(f".subckt t a b c\nC1 a b {first}f\nC2 c a {second}f\n.ends t\n")
        listed, _ = coupling.couplings(coupling.capacitors(path), "a", 5)
        assert [value for _, value in listed] == pytest.approx(sorted((first, second), reverse=True))


def test_top_limits_the_list():
    print("only the largest are kept")
    listed, _ = coupling.couplings(coupling.capacitors(SMALL), "xdac_m", 1)
    assert listed == [("out", pytest.approx(3.5))]


def test_missing_netlist_fails(tmp_path):
    print("a netlist that is not there")
    with pytest.raises(coupling.CouplingError, match="no extracted netlist"):
        coupling.capacitors(tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    (".subckt t a b\nC1 a b 1q5\n.ends t\n", "not a capacitance"),
    (".subckt t a b\nC1 a b\n.ends t\n", "two nets and a value"),
    (".subckt t a b\nC1 a b 2meg\n.ends t\n", "not a capacitance"),
    ("C1 a b 1f\n", "no subcircuit"),
    (".subckt t a b\nR1 a b 1k\n.ends t\n", "no capacitor"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    print(f"a garbled netlist: {message}")
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.capacitors(path)


def test_absent_net_fails():
    print("a net with no capacitor")
    with pytest.raises(coupling.CouplingError, match="no capacitor"):
        coupling.couplings(coupling.capacitors(SMALL), "ibea", 5)


def test_record_lists_each_net(tmp_path):
    print("writing the record")
    text = coupling.record(SMALL, ["xdac_m", "idac", "fb"], 5, "Written by a test.")
    assert "## xdac_m" in text and "| out | 3.50 |" in text and "To the supplies: 3.0 fF." in text
