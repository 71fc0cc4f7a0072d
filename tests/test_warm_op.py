"""Tests of the warm operating-point runner"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import warm_op  # noqa: E402
from spice_deck import BenchError  # noqa: E402

CASE = ROOT / "tests/cases/op_two_points.txt"


def test_read_raw_known_values():
    print("raw: two points, every vector, in order")
    points = warm_op.read_raw(CASE)
    assert len(points) == 2
    assert points[0]["v(a)"] == 1.5 and points[1]["v(a)"] == 1.48
    assert points[1]["v(v-sweep)"] == 5e-4
    assert points[0]["i(vsrc)"] == -1e-3


def test_node_voltages_only_circuit_nodes():
    print("raw: branch currents and model-internal nodes are no nodes to set")
    nodes = warm_op.node_voltages(warm_op.read_raw(CASE)[0])
    assert set(nodes) == {"v(v-sweep)", "v(a)", "v(x.b)"}


@pytest.mark.parametrize("cut", ["count", "values", "point", "header", "number"])
def test_read_raw_garbled_fails(tmp_path, cut):
    print(f"raw: a garbled file fails ({cut})")
    text = CASE.read_text()
    text = {"count": text.replace("No. Variables: 5", "No. Variables: 6"),
            "values": text.rsplit("\n", 3)[0] + "\n",
            "point": text.replace(" 1\t5.0", " 3\t5.0"),
            "header": text.replace("Values:", "Numbers:"),
            "number": text.replace("2.600000000000000e-01", "2.6x-01")}[cut]
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(BenchError):
        warm_op.read_raw(path)


def test_read_raw_missing_fails(tmp_path):
    print("raw: a missing file fails")
    with pytest.raises(BenchError):
        warm_op.read_raw(tmp_path / "none.raw")


def test_changed_both_orders():
    print("changed: the same nodes whichever solution comes first")
    first = {"v(a)": 1.0, "v(b)": 2.0, "v(c)": 0.5, "i(v1)": 1.0}
    second = {"v(a)": 1.03, "v(b)": 2.01, "v(d)": 0.5, "i(v1)": 9.0}
    assert warm_op.changed(first, second, 0.02) == {"v(a)", "v(c)", "v(d)"}
    assert warm_op.changed(second, first, 0.02) == {"v(a)", "v(c)", "v(d)"}
    assert warm_op.changed(first, second, 0.05) == {"v(c)", "v(d)"}


def test_nodeset_lines_leave_out():
    print("nodeset: every node but those left out, none of the model's own")
    point = warm_op.read_raw(CASE)[1]
    lines = warm_op.nodeset_lines(point, {"v(a)"})
    assert lines == [".nodeset v(v-sweep)=0.0005", ".nodeset v(x.b)=0.26"]


def divider(vin, thermal=1.380649e-23 * 300.15 / 1.602176634e-19):
    """The test circuit's mid node by bisection: (vin - v) / 1k = v / 3k + Is (exp(v / Vt) - 1)."""
    low, high = 0.0, vin
    for _ in range(100):
        v = (low + high) / 2
        if (vin - v) / 1e3 > v / 3e3 + 1e-14 * (math.exp(v / thermal) - 1):
            low = v
        else:
            high = v
    return v


def test_warm_start_same_solution(tmp_path):
    print("ngspice: a start from a stored solution ends where the cold point does")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    ops = warm_op.WarmOps(ROOT / "tests/cases/warm_divider.sp", tmp_path, empty, empty)
    cold = ops.solve("cold", [dict(vin=1.0), dict(vin=2.0)])
    warm = ops.solve("warm", [dict(vin=2.0)], base=cold[0][0])
    assert cold[0][0]["v(mid)"] == pytest.approx(divider(1.0), abs=1e-5)
    assert cold[1][0]["v(mid)"] == pytest.approx(divider(2.0), abs=1e-5)
    assert warm[0][0]["v(mid)"] == pytest.approx(cold[1][0]["v(mid)"], abs=1e-6)
    assert (ops.runs, ops.analyses) == (2, 3)


def test_failed_run_fails(tmp_path):
    print("ngspice: an analysis that can't run fails the bench")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    ops = warm_op.WarmOps(ROOT / "tests/cases/warm_divider.sp", tmp_path, empty, empty)
    with pytest.raises(BenchError):
        ops.solve("bad", [dict(vin=1.0)], "dc vnone 0 1 0.5")
