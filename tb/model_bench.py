#!/usr/bin/env python3
"""ANCREL model against the transistors"""

import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError
from spice_deck import ROOT, BenchError, drain_current, leaf_devices, read_figures, run_deck, signoff_env
from trim_search import searched_levels
from warm_op import WarmOps

CODES = 16
LOADS = ("0", "500u")


# ---- the model's parameters from the block runs ------------------------------------------------

def corner_supplies(header):
    """vdd and vddl of the corner's header (its `.param name=value` lines)."""
    values = dict(re.findall(r"^\.param\s+(vddl?)\s*=\s*(\S+)\s*$", header, re.M | re.I))
    try:
        return float(values["vdd"]), float(values["vddl"])
    except (KeyError, ValueError):
        raise BenchError("the header sets no numeric vdd and vddl") from None


def generator_and_loop(run_dir, header, netlist):
    """The figures of the generator-and-DAC and the loop block runs, each deck run in run_dir."""
    # idac: the current into the four reference cascodes, found by their nets
    devices = leaf_devices(Path(netlist).read_text(), "ancrel_ref")
    idac = drain_current("xref.", devices, "idac", 4)
    probes = {"* saves: the line from tb/model_bench.py": "save i(vfb) i(vout) v(vref)\nreset",
              "* idac: the line from tb/model_bench.py": f"let idac = {idac}"}
    gen = read_figures(run_deck("model_gen.sp", run_dir, "gen", probes, header, netlist),
                       ["iu_ua", "rset_ohm", "i0_na", "w0", "w1", "w2", "w3", "w15", "rfix_ohm"])
    loop = read_figures(run_deck("model_loop.sp", run_dir, "loop", {}, header, netlist),
                        ["vos_v", "trim_step_v", "trim_step_lo_v", "trim_step_hi_v", "rout_ohm",
                         "tau_ns", "slew_v_per_us"])
    return gen, loop


def model_parameters(gen, loop, bod, vdd, vddl):
    """The model's parameters, by name, from the three block runs' figures."""
    for name, value in (("iu_ua", gen["iu_ua"]), ("rfix_ohm", gen["rfix_ohm"]),
                        ("trim_step_v", loop["trim_step_v"]), ("tau_ns", loop["tau_ns"]),
                        ("slew_v_per_us", loop["slew_v_per_us"])):
        if value <= 0:
            raise BenchError(f"{name} = {value}: must be positive")
    if not bod["fall_v"] < bod["rise_v"]:
        raise BenchError(f"the falling trip {bod['fall_v']} V is not below the rising {bod['rise_v']} V")
    return {
        "RSET_OHM": gen["rset_ohm"],
        "RFIX_OHM": gen["rfix_ohm"],
        "W0": gen["w0"],
        "W1": gen["w1"],
        "W2": gen["w2"],
        "W3": gen["w3"],
        "VOS_V": loop["vos_v"],
        "TRIM_STEP_V": loop["trim_step_v"],
        "ROUT_OHM": loop["rout_ohm"],
        "TAU_NS": loop["tau_ns"],
        "SLEW_V_PER_NS": loop["slew_v_per_us"] * 1e-3,
        "BOD_FALL_V": bod["fall_v"],
        "BOD_RISE_V": bod["rise_v"],
        "VREF_OK_V": bod["vref_th_v"],
        "VDD": vdd,
        "VDDL": vddl,
    }


# ---- the model's sweep in Icarus ----------------------------------------------------------------

def run_model(run_dir, params):
    """Compile the model's sweep with the parameters and run it; returns what it printed."""
    vvp = run_dir / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(vvp)]
    command += [f"-Pmodel_tb.{name}={value:.9g}" for name, value in params.items()]
    command += [str(ROOT / "tb/model_tb.sv"), str(ROOT / "model/ancrel_model.sv")]
    print("model_bench: running the model's sweep in Icarus", file=sys.stderr, flush=True)
    with open(run_dir / "model_tb.log", "w") as log:
        for step in (command, ["vvp", "-n", str(vvp)]):
            result = subprocess.run(step, cwd=run_dir, capture_output=True, text=True)
            log.write(result.stdout + result.stderr)
            if result.returncode != 0:
                raise BenchError(f"{step[0]} failed; see model_tb.log")
    return result.stdout


def read_model_levels(text):
    """The model's found trim and its VOUT at every code and load, as a list in trim_dc's order
    (index 2 code + load)."""
    trim = re.findall(r"^model_trim = (\d+)$", text, re.M)
    if len(trim) != 1:
        raise BenchError("the model's sweep printed no single model_trim")
    levels = [None] * (2 * CODES)
    for line in text.splitlines():
        if not line.startswith("level "):
            continue
        parts = line.split()
        if len(parts) != 4 or parts[2] not in LOADS:
            raise BenchError(f"unreadable model line '{line}'")
        code, voltage = int(parts[1]), float(parts[3])
        if not 0 <= code < CODES:
            raise BenchError(f"model line for code {code}")
        levels[2 * code + LOADS.index(parts[2])] = voltage
    if None in levels:
        raise BenchError(f"the model printed {2 * CODES - levels.count(None)} of {2 * CODES} levels")
    return int(trim[0]), levels


def read_macro_levels(path):
    """The transistors' VOUT from trim_dc's levels file (index measured ideal), in index order."""
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    if len(rows) != 2 * CODES or any(len(row) != 3 for row in rows):
        raise BenchError(f"{path}: expected {2 * CODES} rows of index, measured and ideal")
    try:
        if [int(row[0]) for row in rows] != list(range(2 * CODES)):
            raise BenchError(f"{path}: the indices are not 0 to {2 * CODES - 1} in order")
        return [float(row[1]) for row in rows]
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None


def ideal(index):
    """1.2 V + code x 100 mV at index 2 code + load."""
    return 1.2 + 0.1 * (index // 2)


def worst(errors):
    """(largest magnitude, its index) of a list of errors."""
    index = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return abs(errors[index]), index


# ---- the bench ----------------------------------------------------------------------------------

def main(with_macro):
    try:
        run_dir, header, netlist = signoff_env("model_bench")
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    try:
        vdd, vddl = corner_supplies(Path(header).read_text())

        # block runs: generator and DAC, the loop's core, the brown-out detector
        gen, loop = generator_and_loop(run_dir, header, netlist)
        bod = read_figures(run_deck("bod.sp", run_dir, "bod", {}, header, netlist),
                           ["fall_v", "rise_v", "vref_th_v"])
        params = model_parameters(gen, loop, bod, vdd, vddl)

        # the model, and the transistor macro after the same trim search
        model_trim, model = read_model_levels(run_model(run_dir, params))
        if with_macro:
            ops = WarmOps("trim_macro.sp", run_dir, header, netlist)
            macro_trim, _ = searched_levels(ops, run_dir, vdd)
            macro = read_macro_levels(run_dir / "levels.txt")
    except (BenchError, MeasureError, OSError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    ideal_max, ideal_at = worst([m - ideal(k) for k, m in enumerate(model)])
    for name, value in params.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"iu_ua = {gen['iu_ua']:.5f}")
    print(f"w15 = {gen['w15']:.5f}")
    print(f"trim_step_mv = {loop['trim_step_v'] * 1e3:.4f}")
    print(f"model_trim = {model_trim}")
    print(f"ideal_err_mv = {ideal_max * 1e3:.3f}")
    print(f"ideal_err_code = {ideal_at // 2}")
    if with_macro:
        err_max, at = worst([m - t for m, t in zip(model, macro)])
        macro_max, _ = worst([t - ideal(k) for k, t in enumerate(macro)])
        print(f"macro_trim = {macro_trim:.0f}")
        print(f"err_max_mv = {err_max * 1e3:.3f}")
        print(f"err_max_code = {at // 2}")
        print(f"macro_err_mv = {macro_max * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--model-only"]):
        print("usage: model_bench.py [--model-only]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(with_macro=not sys.argv[1:]))
