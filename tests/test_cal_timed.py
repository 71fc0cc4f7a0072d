"""Tests of the timed-calibration bench script"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import cal_timed  # noqa: E402

EXTRACTED = """\
* extracted core
.subckt ancrel_core vddh vss inp fb out t5
+ tb5
X0 tn xea_inm xea_cs vddh sg13_hv_pmos ad=3.4p w=10u l=0.4u
X1 tp inp xea_cs vddh sg13_hv_pmos ad=3.4p w=10u l=0.4u
X2 xea_cs inp tp vddh sg13_hv_pmos w=10u l=0.4u
X3 tn inp xea_cs vddh sg13_hv_pmos w=10u l=0.4u
X4 tp inp vss vss sg13_hv_nmos w=10u l=0.4u
.ends
"""

SCHEMATIC = """\
.subckt ancrel_ea vddh vss inp fb out tp tn
XMP1m tn inm cs vddh sg13_hv_pmos w=60u l=0.4u ng=6   $ input pair
XMP1p tp inp cs vddh sg13_hv_pmos w=60u l=0.4u ng=6
.ends ancrel_ea
.subckt ancrel_core vddh vss inp fb out
Xea vddh vss inp fb out tp tn ancrel_ea
.ends ancrel_core
"""


def test_pair_in_extraction_either_channel_end():
    print("pair lookup: extracted core")
    paths = cal_timed.pair_paths(EXTRACTED)
    assert paths == ["n.xdut.xloop.xcore.x1.nsg13_hv_pmos", "n.xdut.xloop.xcore.x2.nsg13_hv_pmos"]


def test_pair_through_schematic_hierarchy():
    print("pair lookup: schematic core")
    assert cal_timed.pair_paths(SCHEMATIC) == ["n.xdut.xloop.xcore.xea.xmp1p.nsg13_hv_pmos"]


def test_pair_ports_renamed_inside():
    print("pair lookup: the child names the nets otherwise")
    text = SCHEMATIC.replace(".subckt ancrel_ea vddh vss inp fb out tp tn", ".subckt ancrel_ea vddh vss plus fb out op on")
    text = text.replace("XMP1p tp inp cs", "XMP1p op plus cs").replace("XMP1m tn inm cs", "XMP1m on inm cs")
    assert cal_timed.pair_paths(text) == ["n.xdut.xloop.xcore.xea.xmp1p.nsg13_hv_pmos"]


def test_pair_missing_fails():
    print("pair lookup: none there, no core")
    with pytest.raises(cal_timed.BenchError):
        cal_timed.pair_paths(EXTRACTED.replace("inp", "inq"))
    with pytest.raises(cal_timed.BenchError):
        cal_timed.pair_paths(EXTRACTED.replace("ancrel_core", "other"))


def test_pin_count_mismatch_fails():
    print("pair lookup: a sub-circuit call with a pin missing")
    with pytest.raises(cal_timed.BenchError):
        cal_timed.pair_paths(SCHEMATIC.replace("Xea vddh vss inp fb out tp tn", "Xea vddh vss inp fb out tp"))


def test_figures_known_answer_last_wins():
    print("figures: known answer")
    log = "op_code = 1.500000e+01\nnoise\nconst.err_mv = 3.25e+00\nop32.op_code = 1.600000e+01\n"
    assert cal_timed.read_figures(log, ["op_code", "err_mv"]) == {"op_code": 16.0, "err_mv": 3.25}


@pytest.mark.parametrize("log", ["", "op_code = 16\n", "op_code = 16\nerr_mv = nan\n", "op_code = 16\nerr_mv = x\n"])
def test_figures_missing_or_garbled_fail(log):
    print("figures: missing or garbled")
    with pytest.raises(cal_timed.BenchError):
        cal_timed.read_figures(log, ["op_code", "err_mv"])


@pytest.mark.parametrize("d_code,d_next,d_set", [
    (-30.0, -28.0, -29.4),
    (28.0, 30.0, 28.6),
    (-28.0, -30.0, -28.6),   # the balance falls with the code
])
def test_offset_between_balances(d_code, d_next, d_set):
    print("offset: 0.3 LSB from the code's balance towards the next, either slope")
    assert cal_timed.check_offset(d_code, d_next, d_set, 0.3) == d_set


@pytest.mark.parametrize("d_code,d_next,d_set", [
    (-30.0, -28.0, -28.6),   # 0.3 LSB from the next code's balance: the ends swapped
    (-30.0, -28.0, -30.6),   # 0.3 LSB on the wrong side
    (-30.0, -28.0, -28.8),   # 0.6 LSB: twice the fraction
])
def test_offset_off_the_fraction_fails(d_code, d_next, d_set):
    print("offset: a planted offset that is not 0.3 LSB above the balance")
    with pytest.raises(cal_timed.BenchError):
        cal_timed.check_offset(d_code, d_next, d_set, 0.3)


def test_offset_equal_balances_fail():
    print("offset: a trim that does not move the balance")
    with pytest.raises(cal_timed.BenchError):
        cal_timed.check_offset(1.0, 1.0, 1.0, 0.3)


def test_settled_window_after_pgood():
    print("window: PGOOD at 38.404 us, the settled window from 38.5 us")
    cal_timed.check_settled_window(38.404, 38.5)


def test_settled_window_before_pgood_fails():
    print("window: PGOOD at 38.6 us, after the window's start")
    with pytest.raises(cal_timed.BenchError):
        cal_timed.check_settled_window(38.6, 38.5)


def test_missing_environment_fails(monkeypatch, capsys):
    print("command: no signoff environment")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_BAL", "SIGNOFF_CODE"):
        monkeypatch.delenv(name, raising=False)
    assert cal_timed.main() == 1
    assert "needs SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    print("command: the netlist is not there")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_BAL", "16")
    monkeypatch.setenv("SIGNOFF_CODE", "15")
    assert cal_timed.main() == 1
    assert "cells.spice" in capsys.readouterr().err


def test_balance_garbled_fails(monkeypatch, tmp_path, capsys):
    print("command: a balance code that is no number")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_BAL", "sixteen")):
        monkeypatch.setenv(name, value)
    assert cal_timed.main() == 1
    assert "SIGNOFF_BAL" in capsys.readouterr().err
