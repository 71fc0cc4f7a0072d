"""Tests of the single-decision bench script"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import cal_trial  # noqa: E402

SETTLED = """\
d_set_mv = 1.4352
lsb_mv = 1.4883
s_code = 1.6499
s_next = -1.6498
s_code = -1.6470
s_next = 1.6471
"""


def test_pwl_steps_only_on_change():
    print("pwl: a step to the same level adds no point")
    source = cal_trial.Pwl(0)
    source.step(1e-6, 0, 2e-9)
    source.step(2e-6, 1, 2e-9)
    assert source.points == [(0.0, 0), (2e-6, 0), (2e-6 + 2e-9, 1)]
    assert source.text("vddl") == "0 {vddl*0} 2e-06 {vddl*0} 2.002e-06 {vddl*1}"


def test_pwl_step_back_in_time_fails():
    print("pwl: a step before the last point")
    source = cal_trial.Pwl(0)
    source.step(2e-6, 1, 2e-9)
    with pytest.raises(cal_trial.BenchError):
        source.step(1e-6, 0, 2e-9)


def test_settled_answers_in_order():
    print("settled: both cases, both codes")
    answers = cal_trial.settled_answers(SETTLED, 2)
    assert answers == {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}


@pytest.mark.parametrize("log, count", [
    (SETTLED, 3),                                   # a case missing
    (SETTLED.replace("-1.6498", "0.05"), 2),        # VOUT near VDDH/2: no clear answer
    (SETTLED.replace("-1.6498", "nan"), 2),         # garbled
])
def test_settled_answers_bad_log_fails(log, count):
    print("settled: missing, unclear or garbled levels")
    with pytest.raises(cal_trial.BenchError):
        cal_trial.settled_answers(log, count)


def test_schedule_reads_and_setter_side():
    print("schedule: read times and the setter's side, either answer")
    cases = [(0, 0.0), (15, 500e-6)]
    answers = {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}
    sources, reads, stop = cal_trial.schedule(32, cases, answers)
    assert [r[0] for r in reads] == pytest.approx([6.5e-6, 10.7e-6, 17.4e-6, 21.6e-6])
    assert [r[1] for r in reads] == [1, 0, 0, 1]
    assert stop == pytest.approx(21.8e-6)
    lines = {line.split()[0]: line for line in sources.splitlines()}
    # case 0 reads high at 32: its setter takes 44 (101100, VOUT low) at 1 us
    assert "1e-06 {vddl*0} 1.002e-06 {vddl*1}" in lines["vt3"]
    assert "1e-06 {vddl*0} 1.002e-06 {vddl*1}" in lines["vt2"]
    # case 1 reads low at 32: its setter takes 20 (010100, VOUT high) at 11.9 us
    assert "1.19e-05 {vddl*1} 1.1902e-05 {vddl*0}" in lines["vt5"]
    assert "1.19e-05 {vddl*0} 1.1902e-05 {vddl*1}" in lines["vt4"]
    # the second case's code and load come at 10.9 us
    assert "1.09e-05 {vdd*0} 1.091e-05 {vdd*1}" in lines["vs3"]
    assert lines["iload"] == "iload vout 0 pwl 0 {1*0} 1.09e-05 {1*0} 1.091e-05 {1*0.0005}"


def test_schedule_same_answers_fail():
    print("schedule: both codes with the same settled answer")
    with pytest.raises(cal_trial.BenchError):
        cal_trial.schedule(32, [(0, 0.0)], {(0, 0): 1, (0, 1): 1})


@pytest.mark.parametrize("levels, wrong", [
    ([1.2, 0.0, 0.0, 1.2], 0),
    ([0.0, 1.2, 0.0, 1.2], 2),     # the first pair swapped
    ([1.2, 1.2, 1.2, 1.2], 2),     # always high
    ([0.6, 0.0, 0.0, 1.2], 1),     # undecided at VDDL/2
])
def test_count_wrong(levels, wrong):
    print("count: wrong and undecided decisions")
    reads = [(1e-6, 1, "a"), (2e-6, 0, "b"), (3e-6, 0, "c"), (4e-6, 1, "d")]
    assert cal_trial.count_wrong(reads, levels, 1.2) == wrong


def test_count_wrong_missing_level_fails():
    print("count: fewer levels than reads")
    with pytest.raises(ValueError):
        cal_trial.count_wrong([(1e-6, 1, "a"), (2e-6, 0, "b")], [1.2], 1.2)


def test_missing_environment_fails(monkeypatch, capsys):
    print("command: no signoff environment")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert cal_trial.main() == 1
    assert "needs SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    print("command: the netlist is not there")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert cal_trial.main() == 1
    assert "cells.spice" in capsys.readouterr().err
