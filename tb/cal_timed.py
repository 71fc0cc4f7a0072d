#!/usr/bin/env python3
"""ANCREL timed calibration with a planted offset"""

import math
import os
import sys
from pathlib import Path

from spice_deck import BenchError, read_figures, run_deck, signoff_env

CORE_PATH = "n.xdut.xloop.xcore"
FRACTION = 0.3
CODES = (0, 15)


# ---- the input pair's half in the core's netlist ----------------------------------------------

def read_subckts(text):
    """{name: (ports, [instance lines as token lists])} of a SPICE netlist, names in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            subckts[current] = ([t for t in tokens[2:] if "=" not in t], [])
        elif tokens[0] == ".ends":
            current = None
        elif current and tokens[0].startswith("x"):
            subckts[current][1].append(tokens)
    return subckts


def pair_paths(text, top="ancrel_core", gate="inp", drain="tp", model="sg13_hv_pmos"):
    """ngspice paths of the transistors in `top` with their gate on `gate` and a channel end on
    `drain`, followed through sub-circuits, so that the schematic and the extraction both serve."""
    subckts = read_subckts(text)
    if top not in subckts:
        raise BenchError(f"no sub-circuit {top} in the netlist")
    found = []

    def walk(name, netmap, path):
        ports, instances = subckts[name]
        for tokens in instances:
            nets = [t for t in tokens[1:] if "=" not in t]
            cell, pins = nets[-1], nets[:-1]
            mapped = [netmap.get(pin, f"{path}/{pin}") for pin in pins]
            if cell in subckts:
                child_ports = subckts[cell][0]
                if len(child_ports) != len(mapped):
                    raise BenchError(f"{tokens[0]}: {len(mapped)} pins on {cell} of {len(child_ports)} ports")
                walk(cell, dict(zip(child_ports, mapped)), f"{path}.{tokens[0]}")
            elif cell == model and len(mapped) == 4:
                d, g, s = mapped[:3]
                if g == gate and drain in (d, s):
                    found.append(f"{path}.{tokens[0]}.n{model}")

    walk(top, {port: port for port in subckts[top][0]} | {gate: gate, drain: drain}, CORE_PATH)
    if not found:
        raise BenchError(f"no {model} in {top} with its gate on {gate} and a channel end on {drain}")
    return found


# ---- checks of the printed figures --------------------------------------------------------------

def check_offset(d_code, d_next, d_set, fraction):
    """The settled deck's planted offset, checked to lie `fraction` of an LSB from the code's
    balance towards the next code's. Returns d_set."""
    if d_code == d_next:
        raise BenchError("the two balancing offsets are equal: the trim did not move the balance")
    if not math.isclose((d_set - d_code) / (d_next - d_code), fraction, rel_tol=1e-6):
        raise BenchError(f"the planted offset {d_set} mV is not {fraction} LSB above the balance "
                         f"({d_code} mV, next {d_next} mV)")
    return d_set


def check_settled_window(t_pgood_us, settled_from_us):
    """The settled error's window must start once PGOOD is up."""
    if t_pgood_us > settled_from_us:
        raise BenchError(f"PGOOD rose at {t_pgood_us:.2f} us, too late for the settled "
                         f"window from {settled_from_us} us")


def main():
    try:
        run_dir, header, netlist = signoff_env("cal_timed")
        target = int(float(os.environ["SIGNOFF_BAL"]))
    except (BenchError, KeyError, ValueError) as error:
        print(f"cal_timed: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_BAL: {error}", file=sys.stderr)
        return 1
    try:
        pair = pair_paths(Path(netlist).read_text())
        print(f"cal_timed: {len(pair)} pair devices take the offset", file=sys.stderr)
        pair_line = "set pair = ( " + " ".join(pair) + " )"

        # balance the target code in .op, plant the offset just above it
        log = run_deck("cal_timed_dc.sp", run_dir, "settled", {
            "set pair = ( )": pair_line,
            "let target = 0": f"let target = {target}",
            "let frac = 0": f"let frac = {FRACTION}",
        }, header, netlist)
        settled = read_figures(log, ["bracket_ok", "d_code_mv", "d_next_mv", "d_set_mv", "op_code"])
        if settled["bracket_ok"] != 1:
            raise BenchError("the offset range of the search does not bracket the balance")
        d_set = check_offset(settled["d_code_mv"], settled["d_next_mv"], settled["d_set_mv"], FRACTION) / 1e3

        # the sequencer's timed search on the same offset, at each output code
        timed = {}
        for code in CODES:
            log = run_deck("cal_timed_tran.sp", run_dir, f"timed_code{code}", {
                "set pair = ( )": pair_line,
                "let d_set = 0": f"let d_set = {d_set:.9g}",
                ".param vcode=15": f".param vcode={code}",
                "let vcode_ctl = 15": f"let vcode_ctl = {code}",
            }, header, netlist)
            timed[code] = read_figures(log, ["timed_code", "t_cal_exit_us", "t_pgood_us", "settled_from_us", "err_mv"])
            check_settled_window(timed[code]["t_pgood_us"], timed[code]["settled_from_us"])
    except (BenchError, OSError) as error:
        print(f"cal_timed: {error}", file=sys.stderr)
        return 1

    print(f"balance_code = {target + FRACTION}")
    print(f"offset_mv = {d_set * 1e3:.4f}")
    print(f"lsb_mv = {abs(settled['d_next_mv'] - settled['d_code_mv']):.4f}")
    print(f"op_code = {settled['op_code']:.0f}")
    for code, figures in timed.items():
        print(f"timed_code_{code} = {figures['timed_code']:.0f}")
        print(f"code_err_lsb_{code} = {abs(figures['timed_code'] - settled['op_code']):.0f}")
        print(f"t_cal_exit_us_{code} = {figures['t_cal_exit_us']:.3f}")
        print(f"t_pgood_us_{code} = {figures['t_pgood_us']:.3f}")
        print(f"err_mv_{code} = {figures['err_mv']:.3f}")
    print(f"code_err_lsb = {max(abs(f['timed_code'] - settled['op_code']) for f in timed.values()):.0f}")
    print(f"err_mv = {max(f['err_mv'] for f in timed.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
