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


def test_schedule_reads_and_setter():
    print("schedule: read times, expected answers and the setter's code")
    cases = [(0, 0.0), (15, 500e-6)]
    answers = {(0, 0): 1, (0, 1): 0, (1, 0): 1, (1, 1): 0}
    sources, reads, stop = cal_trial.schedule(32, cases, answers)
    case = (5 + 10 + 3 * 42) * 100e-9
    first = (5 + 10 + 10 + 30) * 100e-9
    trial = 42 * 100e-9
    assert [r[0] for r in reads] == pytest.approx([first, first + trial, first + 2 * trial,
                                                   case + first, case + first + trial, case + first + 2 * trial])
    assert [r[1] for r in reads] == [1, 0, 0, 1, 0, 0]
    assert ["low", "high", "low"] == [r[2].split()[-2] for r in reads[:3]]
    assert stop == pytest.approx(2 * case)
    lines = {line.split()[0]: line for line in sources.splitlines()}
    # the setter takes 45 (101101, VOUT low) at 0.5 us: bits 0, 2 and 3 rise
    for bit in (0, 2, 3):
        assert "5e-07 {vddl*0} 5.02e-07 {vddl*1}" in lines[f"vt{bit}"]
    assert "5e-07" not in lines["vt1"] and "5e-07" not in lines["vt5"]
    # the second case's code and load come at 14.1 us
    assert "1.41e-05 {vdd*0} 1.411e-05 {vdd*1}" in lines["vs3"]
    assert lines["iload"] == "iload vout 0 pwl 0 {1*0} 1.41e-05 {1*0} 1.411e-05 {1*0.0005}"


@pytest.mark.parametrize("answers", [
    {(0, 0): 1, (0, 1): 1},     # both high
    {(0, 0): 0, (0, 1): 1},     # the trim's sign swapped
])
def test_schedule_wrong_settled_answers_fail(answers):
    print("schedule: settled answers that are not high then low")
    with pytest.raises(cal_trial.BenchError):
        cal_trial.schedule(32, [(0, 0.0)], answers)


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
