"""Tests of the datasheet table and the temperature record's helpers"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tb"))
import datasheet_table  # noqa: E402
import results_table  # noqa: E402
import model_temperature  # noqa: E402
from spice_deck import BenchError  # noqa: E402


def test_header_temperature_replaced():
    header = "* typ\n.lib x mos_tt\n.temp 27\n.param vdd=3.3\n"
    assert model_temperature.header_at(header, -40) == "* typ\n.lib x mos_tt\n.temp -40\n.param vdd=3.3\n"


def test_header_without_temperature_fails():
    with pytest.raises(BenchError):
        model_temperature.header_at("* typ\n.param vdd=3.3\n", 85)


def test_typical_is_the_nominal_run():
    entries = [("slow", 9.0), ("typ sample 1", 4.0), ("typ", 2.5), ("fast", 1.0)]
    assert datasheet_table.typical(entries) == "2.5"


def test_typical_of_samples_is_their_median():
    entries = [("typ sample 1", 1.0), ("slow sample 1", 50.0), ("typ sample 2", 7.0), ("typ sample 3", 3.0)]
    assert datasheet_table.typical(entries) == "3 (median)"
    assert datasheet_table.typical([("slow", 1.0)]) == "-"


def test_status_in_both_orders():
    row = {"name": "x", "max": 25}
    assert datasheet_table.status_of(row, [3.0, 30.0], set()) == "missed"
    assert datasheet_table.status_of(row, [30.0, 3.0], set()) == "missed"
    assert datasheet_table.status_of(row, [3.0, 24.0], set()) == "met"
    assert datasheet_table.status_of(row, [], {"x"}) == "pending: not measured"


VALUES = """row,where,value,unit,netlist
vout_error,typ sample 1,3.2,mV,schematic
vout_error,slow sample 2,7.5,mV,schematic
"""


def test_values_read_in_order(tmp_path):
    print("values.csv: every figure with its place and netlist")
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert results_table.read_values(path) == [("vout_error", "typ sample 1", 3.2, "schematic"),
                                                ("vout_error", "slow sample 2", 7.5, "schematic")]


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\n", VALUES.replace("7.5", "seven"),
                                  VALUES.replace(",netlist", ",net"), VALUES.replace("slow sample 2", "")])
def test_values_garbled_fail(tmp_path, text):
    print("values.csv: an empty or garbled file fails")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        results_table.read_values(path)


def test_values_missing_fails(tmp_path):
    print("values.csv: a missing file fails")
    with pytest.raises(SystemExit):
        results_table.read_values(tmp_path / "none.csv")


def test_record_lists_stopped_runs(tmp_path):
    print("record_runs: a stopped sample is listed with its message, a finished one is not")
    import record_runs
    spec = tmp_path / "spec"
    for run, text in (("typ_sample_1", "No. of Data Rows : 9\ndoAnalyses: TRAN:  Timestep too small; time = 0.000167279\n"),
                      ("typ_sample_2", "No. of Data Rows : 9\nerr_abs_mv = 4.900\n")):
        (spec / "power_up" / run).mkdir(parents=True)
        (spec / "power_up" / run / "run.log").write_text(text)
    (spec / "table.md").write_text("| Row | Limit |\n|---|---|\n| regulation | at most 25 |\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    page = record_runs.record("T", "how", [str(spec)])
    assert "| power_up/typ_sample_1 | doAnalyses: TRAN:  Timestep too small; time = 0.000167279 |" in page
    assert "typ_sample_2" not in page
    assert "no table" in record_runs.record("T", "how", [str(tmp_path / "none")])


LIBRARY = {"library": {"cells": ["ancrel_ref", "ancrel_core", "ancrel_bod", "ancrel_ls"]},
           "cell": [{"name": "ancrel_ref", "layout": "ref.gds", "parasitics": "c"},
                    {"name": "ancrel_core", "layout": "core.gds", "parasitics": "c"}]}


def ran_on(bench):
    config = {**LIBRARY, "bench": [{"name": "b", **bench}], "spec": [{"name": "r", "figure": "b.x"}]}
    return results_table.netlists(config)["r"]


@pytest.mark.parametrize("bench, text", [
    ({"deck": "tests/cases/netlist_macro.sp"}, "extracted core and reference, schematic bod and shifters"),
    ({"deck": "tests/cases/netlist_ref.sp"}, "extracted reference"),
    ({"deck": "tests/cases/netlist_bod.sp"}, "schematic bod"),
    ({"command": "python3 tb/x.py", "cell": ["ancrel_ls", "ancrel_core"]}, "extracted core, schematic shifters"),
    ({"command": "python3 layout/rules.py a.gds", "no_corners": "counts shapes"}, None),
])
def test_netlist_known(bench, text):
    print(f"netlist column: {text}")
    assert ran_on(bench) == text


@pytest.mark.parametrize("bench", [{"deck": "tests/cases/none.sp"}, {"deck": "tests/cases/netlist_unknown.sp"},
                                   {"command": "python3 tb/x.py", "cell": ["ancrel_pump"]},
                                   {"command": "python3 tb/x.py"}])
def test_netlist_unplaced_fails(bench):
    print("netlist column: a missing deck, an unknown cell or an unplaced bench fails")
    with pytest.raises(SystemExit):
        ran_on(bench)


def test_netlist_against_signoff_label():
    print("netlist column: signoff's label stays where no cells ran, and must agree where they did")
    assert results_table.column("seq_bench", None, ["configured"]) == "configured"
    assert results_table.column("ugen_pm", "extracted reference", ["configured"]) == "extracted reference"
    assert results_table.column("ugen_pm", "extracted reference", []) == "-"
    with pytest.raises(SystemExit):
        results_table.column("ugen_pm", "extracted reference", ["schematic"])


def test_netlist_every_bench_placed():
    print("netlist column: every row of the project's configuration is placed")
    found = results_table.netlists(results_table.configuration())
    assert found["phase_margin"] == "extracted core and reference, schematic bod and shifters"
    assert found["ugen_pm"] == "extracted reference" and found["trim_lsb"] == "extracted core"
    assert found["seq_bench"] is None and found["latchup_ties"] is None
