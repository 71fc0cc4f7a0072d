#!/usr/bin/env python3
"""ANCREL settled trim search, every code, trim moved and held"""

import os
import sys
from pathlib import Path

from measure import MeasureError, worst_abs_error
from spice_deck import BenchError, read_figures, signoff_env
from warm_op import WarmOps

CODES = range(16)
LOAD = 500e-6
LOAD_SWEEP = "dc iload 0 500u 500u"


def ideal(code):
    return 1.2 + 0.1 * code


def case(code=0, trim=32, cal=0, iload=0.0):
    return dict(cal=cal, code=code, iload=iload, trim=trim)


def settled_search(ops):
    """The trim search with settled decisions: cal = 1, inputs both at Vref, bits 5 to 0, each
    kept where VOUT > VDDH/2, in one ngspice run. Every trial starts cold: with the loop open, a
    start from the last trial (one LSB away, the trim's nodes left out) fell back to gmin stepping."""
    control = ["let found = 0", "let weight = 32", "let trial = 0",
               "alterparam cal=1", "alterparam code=0", "alterparam iload=0",
               "while weight >= 1", "let trial = found + weight", "alterparam trim=$&trial", "reset", "op",
               "if v(vout) > v(vddh) / 2", "let found = trial", "end",
               "let weight = floor(weight / 2)", "end", "print found"]
    log = ops.run("search", control)
    ops.analyses += 6
    found = read_figures(log, ["found"])["found"]
    if found != int(found) or not 0 <= found <= 63:
        raise BenchError(f"the search ended at trim {found}")
    return int(found)


def every_code(ops, trim, vdd):
    """VOUT at every code, 0 and 500 uA, trim held: codes 0 and 15 cold, the others from code 0
    with the nodes that code 15 moved left out, the code set at the VSEL sources (no new parse)."""
    first, last = ops.solve("code0_15", [case(0, trim), case(15, trim)], LOAD_SWEEP)
    pins = [{f"vs{bit}": vdd * ((code >> bit) & 1) for bit in range(4)} for code in CODES[1:-1]]
    middle = ops.solve("codes", [case(0, trim)] * len(pins), LOAD_SWEEP,
                       base=first[0], leave_out=ops.moved(first[0], last[0]), sources=pins)
    return [first] + middle + [last]


def searched_levels(ops, run_dir, vdd, keep=None):
    """The search, then every code at both loads with the found trim; writes levels.txt (index
    measured ideal) and returns the found trim and the levels in index order (2 code + load).
    keep, a list, gets the solved points of codes 0 and 15 (each at both loads)."""
    found = settled_search(ops)
    solved = every_code(ops, found, vdd)
    if keep is not None:
        keep += [solved[0], solved[-1]]
    measured = [point["v(vout)"] for points in solved for point in points]
    rows = ["index measured ideal"] + [f"{k} {m:.10g} {ideal(k // 2):.10g}" for k, m in enumerate(measured)]
    (Path(run_dir) / "levels.txt").write_text("\n".join(rows) + "\n")
    return found, measured


def trim_dc(ops, run_dir, vdd, hold=False):
    """Offset and span at code 0, the search, every code at both loads (levels.txt); with hold,
    the found trim held at both ends of the temperature range and moved by 2 LSB either way, from
    the same search and the same points of codes 0 and 15."""
    mid, low, high = (points[0] for points in ops.solve("span", [case(), case(trim=0), case(trim=63)]))
    side_a = (low["v(vout)"] - mid["v(vout)"]) * 1e3
    side_b = (mid["v(vout)"] - high["v(vout)"]) * 1e3
    held = []
    found, measured = searched_levels(ops, run_dir, vdd, keep=held)
    worst, at = worst_abs_error(measured, [ideal(index // 2) for index in range(len(measured))])
    figures = {"offset_untrimmed_mv": (mid["v(vout)"] - 1.2) * 1e3, "trim_span_mv": min(side_a, side_b),
               "side_a": side_a, "side_b": side_b, "trim_found": found, "err_abs_mv": worst * 1e3, "err_abs_at": at}
    if hold:
        figures.update(held_and_moved(ops, found, held))
    return figures


def held_and_moved(ops, found, held):
    """Codes 0 and 15 at both loads (held: their points at 27 C with the found trim) with the found
    trim held at -40 C and 85 C (a temperature sweep from 27 C in two steps each, from the 27 C
    point), and with it moved by -2 and +2 LSB (code 15 from code 0 at the same trim, less the
    nodes that the code moves)."""
    code_nodes = ops.moved(held[0][0], held[1][0])
    err_tdrift = 0.0
    for code, points in zip((0, 15), held):
        for load, start in enumerate(points):
            sweeps = ("dc temp 27 -40 -33.5", "dc temp 27 85 29")
            ends = ops.solve(f"temp_code{code}_load{load}", [case(code, found, iload=LOAD * load)] * 2,
                             sweeps, base=start)
            for end in ends:
                err_tdrift = max(err_tdrift, abs(end[-1]["v(vout)"] - ideal(code)))

    moved = [min(max(found + step, 0), 63) for step in (-2, 2)]
    runs = ops.solve("pm2_code0", [case(0, trim) for trim in moved], LOAD_SWEEP)
    for trim, points in zip(moved, list(runs)):
        runs += ops.solve(f"pm2_code15_trim{trim}", [case(15, trim)], LOAD_SWEEP,
                          base=points[0], leave_out=code_nodes)
    err_pm2 = max(abs(point["v(vout)"] - ideal(code))
                  for code, points in zip((0, 0, 15, 15), runs) for point in points)
    return {"err_pm2_mv": err_pm2 * 1e3, "err_tdrift_mv": err_tdrift * 1e3}


def main(hold_corner=None):
    try:
        run_dir, header, netlist = signoff_env("trim_search")
        ops = WarmOps("trim_macro.sp", run_dir, header, netlist)
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = trim_dc(ops, run_dir, vdd, hold=os.environ["SIGNOFF_CORNER"] == hold_corner)
    except (BenchError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    print(ops.report(), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    args = sys.argv[1:]
    if not (args == ["dc"] or (len(args) == 3 and args[:2] == ["dc", "--hold-at"])):
        print("usage: trim_search.py dc [--hold-at CORNER]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(args[2] if len(args) == 3 else None))
