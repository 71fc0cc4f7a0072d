#!/usr/bin/env python3
"""ANCREL trim_dc path sources"""

import sys
from pathlib import Path

OUT = Path(__file__).parent / "inc" / "trim_dc_path.inc"

# where each part of the path begins on the path source
SEARCH, CODES = 0, 100

# every code in Gray order, so that one VSEL bit changes between neighbours
GRAY = [k ^ (k >> 1) for k in range(16)]


def search_states():
    """Closed loop at trim 32, 0 and 63, then every trim in cal (trim t at SEARCH + 3 + t).
    Each is solved by its own operating point: a trim step flips a level shifter's latch, which
    a point continued from its neighbour does not get across."""
    states = [dict(trim="32", cal=0), dict(trim="0", cal=0), dict(trim="63", cal=0)]
    states += [dict(trim=str(t), cal=1) for t in range(64)]
    return [dict(code=0, load=0, **s) for s in states]


def code_states():
    """The held trim at every code in Gray order, each at 0 and 500 uA in turn: the load
    changes within a code, and a code's first load is its predecessor's last."""
    states, load = [], 0
    for code in GRAY:
        states += [dict(trim="trim_held", code=code, load=load, cal=0),
                   dict(trim="trim_held", code=code, load=1 - load, cal=0)]
        load = 1 - load
    return states


def level(expr, k, supply):
    """Bit k of a code (a number or a parameter expression) as a pin level."""
    if expr.isdigit():
        return f"{{{supply}}}" if (int(expr) >> k) & 1 else "0"
    return f"{{{supply} * bit({expr}, {k})}}"


def pwl(name, nodes, points, kind):
    """A B-source whose value is a piecewise-linear function of the path source."""
    pairs = [f"{x}, {y}" for x, y in points]
    lines = [f"{name} {nodes} {kind} = pwl(v(path),"]
    for i in range(0, len(pairs), 8):
        last = i + 8 >= len(pairs)
        lines.append("+ " + ", ".join(pairs[i:i + 8]) + (")" if last else ","))
    return "\n".join(lines)


def main(out=OUT):
    positions = [(SEARCH + i, s) for i, s in enumerate(search_states())]
    positions += [(CODES + i, s) for i, s in enumerate(code_states())]
    print(f"trim_dc_path: {len(positions)} states", file=sys.stderr)

    blocks = ["* ANCREL trim_dc path sources: written by tb/trim_dc_path.py, not by hand"]
    blocks.append("* output code at VDDH level")
    for k in range(4):
        blocks.append(pwl(f"bs{k}", f"vsel{k}_s 0", [(x, level(str(s["code"]), k, "vdd")) for x, s in positions], "v"))
    blocks.append("* trim code and cal at VDDL level")
    for k in range(6):
        blocks.append(pwl(f"bt{k}", f"trim{k}_s 0", [(x, level(s["trim"], k, "vddl")) for x, s in positions], "v"))
    blocks.append(pwl("bcal", "cal_s 0", [(x, "{vddl}" if s["cal"] else "0") for x, s in positions], "v"))
    blocks.append("* load current")
    blocks.append(pwl("bload", "vout 0", [(x, "500u" if s["load"] else "0") for x, s in positions], "i"))
    Path(out).write_text("\n".join(blocks) + "\n")
    print(f"trim_dc_path: wrote {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
