"""Tests of the model bench's reading and comparing, and of the model's equations"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import model_bench  # noqa: E402
from spice_deck import BenchError  # noqa: E402

GEN = {"iu_ua": 1.0, "rset_ohm": 1.2e6, "rfix_ohm": 1.0e5, "w0": 1.0, "w1": 2.0, "w2": 4.0, "w3": 8.0}
LOOP = {"vos_v": -0.7e-3, "trim_step_v": 1.6e-3, "rout_ohm": 0.03, "tau_ns": 147.0, "slew_v_per_us": 2.8}
BOD = {"fall_v": 2.75, "rise_v": 2.83, "vref_th_v": 0.96}


def model_text(skip=None, extra=""):
    lines = ["model_trim = 31"]
    for code in range(16):
        for load in ("0", "500u"):
            if (code, load) != skip:
                lines.append(f"level {code} {load} {1.2 + 0.1 * code + (0.001 if load == '0' else 0):.6f}")
    return "\n".join(lines) + extra + "\n"


# ---- reading the corner and the block runs ----

def test_supplies_from_header():
    header = "* slow\n.temp -40\n.param vdd=3.0\n.param vddl=1.08\n"
    assert model_bench.corner_supplies(header) == (3.0, 1.08)


def test_header_without_vddl_fails():
    with pytest.raises(BenchError):
        model_bench.corner_supplies(".param vdd=3.0\n")


def test_parameters_map_units():
    params = model_bench.model_parameters(GEN, LOOP, BOD, 3.3, 1.2)
    assert params["SLEW_V_PER_NS"] == pytest.approx(2.8e-3)
    assert params["VOS_V"] == pytest.approx(-0.7e-3)
    assert params["BOD_FALL_V"] == 2.75 and params["BOD_RISE_V"] == 2.83
    assert params["VREF_OK_V"] == 0.96 and params["VDD"] == 3.3


def test_negative_time_constant_fails():
    with pytest.raises(BenchError):
        model_bench.model_parameters(GEN, LOOP | {"tau_ns": -5.0}, BOD, 3.3, 1.2)


def test_swapped_trips_fail():
    with pytest.raises(BenchError):
        model_bench.model_parameters(GEN, LOOP, {"fall_v": 2.83, "rise_v": 2.75, "vref_th_v": 0.96}, 3.3, 1.2)


# ---- reading the two sweeps ----

def test_model_levels_in_trim_dc_order():
    trim, levels = model_bench.read_model_levels(model_text())
    assert trim == 31
    assert levels[6] == pytest.approx(1.501)   # code 3, no load
    assert levels[7] == pytest.approx(1.500)   # code 3, 500 uA


def test_model_level_missing_fails():
    with pytest.raises(BenchError):
        model_bench.read_model_levels(model_text(skip=(9, "500u")))


def test_model_level_garbled_fails():
    with pytest.raises(BenchError):
        model_bench.read_model_levels(model_text(extra="\nlevel 4 250u 1.6"))


def test_model_without_trim_fails():
    with pytest.raises(BenchError):
        model_bench.read_model_levels(model_text().replace("model_trim = 31\n", ""))


def test_macro_levels(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("index measured ideal\n" + "".join(f"{k} {1.2 + 0.05 * k} 0\n" for k in range(32)))
    levels = model_bench.read_macro_levels(path)
    assert len(levels) == 32 and levels[31] == pytest.approx(2.75)


def test_macro_levels_short_or_garbled_fail(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("index measured ideal\n" + "".join(f"{k} 1.2 1.2\n" for k in range(31)))
    with pytest.raises(BenchError):
        model_bench.read_macro_levels(path)
    path.write_text("index measured ideal\n" + "".join(f"{k} {'nan?' if k == 5 else 1.2} 1.2\n" for k in range(32)))
    with pytest.raises(BenchError):
        model_bench.read_macro_levels(path)
    with pytest.raises(OSError):
        model_bench.read_macro_levels(tmp_path / "missing.txt")


# ---- comparing ----

def test_ideal_levels():
    assert model_bench.ideal(0) == pytest.approx(1.2)
    assert model_bench.ideal(1) == pytest.approx(1.2)
    assert model_bench.ideal(31) == pytest.approx(2.7)


def test_worst_in_both_orders():
    assert model_bench.worst([0.001, -0.004, 0.002]) == (0.004, 1)
    assert model_bench.worst([0.002, 0.004, -0.001]) == (0.004, 1)
    assert model_bench.worst([-0.003, 0.001]) == (0.003, 0)


# ---- the model's equations in Icarus ----

def sweep(tmp_path, **params):
    vvp = tmp_path / "m.vvp"
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", str(vvp)]
    command += [f"-Pmodel_tb.{name}={value}" for name, value in params.items()]
    subprocess.run(command + [str(ROOT / "tb/model_tb.sv"), str(ROOT / "model/ancrel_model.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    return model_bench.read_model_levels(out)


def test_model_trim_cancels_offset(tmp_path):
    # 10.3 steps of offset: the search keeps every trial up to 42
    trim, levels = sweep(tmp_path, VOS_V=10.3 * 1.6e-3, TRIM_STEP_V=1.6e-3, ROUT_OHM=0.0)
    assert trim == 42
    assert levels[0] == pytest.approx(1.2 + 0.3 * 1.6e-3, abs=1e-5)


def test_model_follows_rset_and_load(tmp_path):
    # Rset of eleven units: each code step is 12/11 of 100 mV; 2 ohm drops 1 mV at 500 uA
    trim, levels = sweep(tmp_path, RSET_OHM=1.1e6, VOS_V=0.3 * 1.6e-3, TRIM_STEP_V=1.6e-3, ROUT_OHM=2.0)
    assert trim == 32
    assert levels[30] - levels[0] == pytest.approx(1.5 * 12 / 11, abs=1e-5)
    assert levels[30] - levels[31] == pytest.approx(1e-3, abs=1e-6)
