#!/usr/bin/env python3
"""ANCREL model error over temperature, code held"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import model_bench  # noqa: E402
from spice_deck import BenchError, read_figures  # noqa: E402

TEMPS = (-40, -10, 27, 55, 85)
TRIM_AT = 27


def header_at(text, temp):
    """The corner's header with its temperature set to temp."""
    if not re.search(r"^\.temp\s", text, re.M):
        raise BenchError("the header sets no .temp")
    return re.sub(r"^\.temp\s.*$", f".temp {temp}", text, flags=re.M)


def block_runs(folder, netlist, header_text, temp, bod):
    """The model's parameters from the generator and loop runs at temp, in a folder of their own,
    with the brown-out trips given (they do not bear on VOUT)."""
    run_dir = folder / f"temp_{temp}"
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(header_at(header_text, temp))
    vdd, vddl = model_bench.corner_supplies(header.read_text())
    gen, loop = model_bench.generator_and_loop(run_dir, header, netlist)
    return run_dir, gen, model_bench.model_parameters(gen, loop, bod, vdd, vddl)


def main(source, out):
    source = Path(source).resolve()
    # ngspice's start-up file of the run that made the folder (signoff sim --out X: X/spice)
    os.environ.setdefault("SPICE_USERINIT_DIR", str(source.parents[2] / "spice"))
    header_text = (source / "header.spice").read_text()
    netlist = source / "cells.spice"
    folder = ROOT / "build/records/model_temperature"
    # the trips at the corner's own temperature, from the model bench's run
    bod = read_figures((source / "bod.log").read_text(), ["fall_v", "rise_v", "vref_th_v"])
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = dict(zip(TEMPS, pool.map(lambda t: block_runs(folder, netlist, header_text, t, bod), TEMPS)))

    # trim at 27 C, then hold that code at every temperature
    run_dir, _, params = runs[TRIM_AT]
    trim, _ = model_bench.read_model_levels(model_bench.run_model(run_dir, params))
    rows = []
    for temp in TEMPS:
        run_dir, gen, params = runs[temp]
        print(f"model_temperature: {temp} C, trim {trim} held", file=sys.stderr, flush=True)
        _, levels = model_bench.read_model_levels(model_bench.run_model(run_dir, params | {"HOLD_TRIM": trim}))
        error, at = model_bench.worst([v - model_bench.ideal(k) for k, v in enumerate(levels)])
        residual = params["VOS_V"] - params["TRIM_STEP_V"] * (trim - 32)
        rows.append(f"| {temp} | {gen['iu_ua']:.4f} | {params['VOS_V'] * 1e3:.3f} | "
                    f"{params['TRIM_STEP_V'] * 1e3:.4f} | {residual * 1e3:.3f} | {error * 1e3:.2f} | {at // 2} |")

    Path(out).write_text(
        "# ANCREL model: error over temperature with the trim code held\n\n"
        "Written by `make model-temperature` (scripts/model_temperature.py) from the model bench's typical-corner "
        f"run folder {source.relative_to(ROOT) if source.is_relative_to(ROOT) else source}: the model's block runs "
        "of the generator with the DAC and of the loop (extracted core and reference) repeated at each "
        f"temperature at the typical process and 3.3 V, the trim code found by the model's settled search at {TRIM_AT} C "
        f"({trim}) held at every temperature, and the model's VOUT at every code at no load and 500 uA against "
        "1.2 V + code x 100 mV. Nothing here is a transistor-level run of the whole macro.\n\n"
        "| temperature (C) | Iu (uA) | offset at trim 32 (mV) | trim step (mV) | offset left at the held code (mV) "
        "| worst error (mV) | at code |\n"
        "|---|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n")
    print(f"model_temperature: wrote {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: model_temperature.py MODEL_RUN_FOLDER OUT.md", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (BenchError, OSError) as error:
        print(f"model_temperature: {error}", file=sys.stderr)
        sys.exit(1)
