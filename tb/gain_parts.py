#!/usr/bin/env python3
"""ANCREL parts of the code-15 gain error"""

import sys
from pathlib import Path

from spice_deck import (BenchError, drain_current, leaf_devices, read_figures, resistor_chain,
                        run_deck, runs_from, signoff_env)

REF = "xdut.xloop.xref."
FIGURES = ["rfix_rset_pct", "ugen_vos_pct", "copy_pct", "dac_pct", "gain_err_pct", "parts_sum_pct", "vref_v", "iu_ua"]


def flow(path):
    """ngspice's vector of the current in one rhigh unit at path inside the reference cell."""
    return f"n.{REF}{path}.nr1#flow(b_re1)"


def node(net):
    return "0" if net == "vss" else f"v({REF}{net})"


def probe_lines(netlist_text):
    """The deck's save line and its Rset, Iu, Rfix and idac lines, from the devices on the nets
    (schematic or extraction alike); idac is the current into the four reference cascodes."""
    devices = leaf_devices(netlist_text, "ancrel_ref")
    # the drawing makes each unit of several series segments (Rfix's count), which the extraction
    # keeps apart; Rset is then twelve times Rfix's segments
    chain = resistor_chain(devices, "xugen_vs", "vss")
    rfix_chain = resistor_chain(devices, "out", "fb")
    segments = len(rfix_chain)
    if len(chain) != 12 * segments:
        raise BenchError(f"Rset has {len(chain)} segments, not 12 units of Rfix's {segments}")
    rfix = rfix_chain[0][0]
    idac = drain_current(REF, devices, "idac", 4)
    pins = {path: nets[:2] for path, _, nets, _ in devices}
    vs = [n for n in pins[chain[0][0]] if n != chain[0][1]][0]
    nodes = [vs] + [net for _, net in chain]
    saves = [node(n) for n in nodes if n != "vss"] + [flow(p) for p, _ in chain] + [flow(rfix)]
    save = "save v(vout) v(vref) v(xdut.fb) " + " ".join(saves)

    def current(path, start):
        """The current from node start through the unit."""
        return flow(path) if runs_from(devices, path, start.replace(".", "_")) else f"(-{flow(path)})"

    lines = [f"let vs = {node(vs)}", f"let iu = {current(chain[0][0], vs)}", "let rset = 0"]
    for (path, _), top, bottom in zip(chain, nodes, nodes[1:]):
        lines.append(f"let rset = rset + ({node(top)} - {node(bottom)}) / {current(path, top)}")
    lines += [f"let isink = {current(rfix, 'out')}", f"let idac = {idac}"]
    return save, "\n".join(lines)


def main():
    try:
        run_dir, header, netlist = signoff_env("gain_parts")
        save, lines = probe_lines(Path(netlist).read_text())
        log = run_deck("gain_parts.sp", run_dir, "gain_parts", {"* saves: the line from tb/gain_parts.py": save,
                                                               "* parts: lines from tb/gain_parts.py": lines},
                       header, netlist)
        figures = read_figures(log, FIGURES)
    except (BenchError, OSError) as error:
        print(f"gain_parts: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
