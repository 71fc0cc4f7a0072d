#!/usr/bin/env python3
"""ANCREL probe of the DAC's gate line"""

import sys
from pathlib import Path

import measure
from spice_deck import BenchError, leaf_devices, run_deck, same, signoff_env

REF = "xdut.xloop.xref."
MODEL = "sg13_hv_nmos"
BITS = 4
EDGE_PIN = 10e-9
EDGE_LOGIC = 2e-9
TARGET = 32
SETTER = 45
# (name, start, recovery counted from, stop) in seconds; the trial's recovery counts from the
# loop's reclose, its excursion from cal's rise
UP = ("up", 2e-6, 2e-6, 12e-6)
TRIAL = ("cal", 13e-6, 16.2e-6, 26e-6)
DOWN = ("down", 26e-6, 26e-6, 36e-6)


def node(net):
    """ngspice's vector of a net inside the reference cell; fb is its port, named at the top."""
    return "v(xdut.fb)" if net == "fb" else f"v({REF}{net})"


def channel(nets):
    return nets[0], nets[2]


def dac_nets(devices):
    """(m, [(drain, fb-side switch path)] for bits 0 to 3),
    followed from each bit's fb-side switch through its cascodes to its sinks, so that the
    schematic and the extraction both serve."""
    nmos = [(path, nets) for path, model, nets, _ in devices if model == MODEL]
    gates, bits = set(), []
    for bit in range(BITS):
        switches = [(path, nets) for path, nets in nmos if same(nets[1], f"s{bit}") and "fb" in channel(nets)]
        if len(switches) != 1:
            raise BenchError(f"bit {bit}: {len(switches)} fb-side switches, not one")
        path, nets = switches[0]
        drain = channel(nets)[1] if channel(nets)[0] == "fb" else channel(nets)[0]
        cascodes = [n for p, n in nmos if drain in channel(n) and p != path
                    and "vddh" not in channel(n)]
        if len(cascodes) != 2 ** bit:
            raise BenchError(f"bit {bit}: {len(cascodes)} cascodes on {drain}, not {2 ** bit}")
        for cascode in cascodes:
            inner = [n for n in channel(cascode) if n != drain][0]
            sinks = [n for _, n in nmos if inner in channel(n) and "vss" in channel(n)]
            if len(sinks) != 1:
                raise BenchError(f"bit {bit}: {len(sinks)} sinks below {inner}, not one")
            gates.add(sinks[0][1])
        bits.append((drain, path))
    if len(gates) != 1:
        raise BenchError(f"the sinks' gates lie on {len(gates)} nets, not one")
    return gates.pop(), bits


def probe_lines(netlist_text):
    """The deck's save line and vector lines for m, fb, the bit drains and the fb side's current."""
    m, bits = dac_nets(leaf_devices(netlist_text, "ancrel_ref"))
    print(f"probe_m: m is {m}, the bit drains are {', '.join(d for d, _ in bits)}", file=sys.stderr)
    ids = [f"@n.{REF}{path}.n{MODEL}[ids]" for _, path in bits]
    save = "save " + " ".join([node(m), node("fb")] + [node(d) for d, _ in bits] + ids)
    lines = [f"let m = {node(m)}", f"let fb = {node('fb')}"]
    # ids is the channel current's size whichever way round the device is drawn: it flows from
    # the higher of fb and the drain
    terms = []
    for bit, ((drain, _), current) in enumerate(zip(bits, ids)):
        lines.append(f"let d{bit} = {node(drain)}")
        terms.append(f"{current} * (2 * (fb ge d{bit}) - 1)")
    lines.append("let ifb = " + " + ".join(terms))
    return save, "\n".join(lines)


def pwl(points, scale):
    if len(points) == 1:
        return f"dc {{{scale}*{points[0][1]:g}}}"
    return "pwl " + " ".join(f"{t:.6g} {{{scale}*{v:g}}}" for t, v in points)


def step(points, time, level, edge):
    if level != points[-1][1]:
        points += [(time, points[-1][1]), (time + edge, level)]


def sources():
    """Code 0 to 15 at UP, a trial at code 15 (setter trim, cal high for 32 cycles, then the loop
    recloses at the target trim), 15 to 0 at DOWN."""
    code = [(0.0, 0)]
    step(code, UP[1], 1, EDGE_PIN)
    step(code, DOWN[1], 0, EDGE_PIN)
    cal = [(0.0, 0)]
    step(cal, TRIAL[1], 1, EDGE_LOGIC)
    step(cal, TRIAL[2], 0, EDGE_LOGIC)
    lines = [f"vcode code_s 0 {pwl(code, 'vdd')}"]
    lines += [f"rcode{bit} code_s step{bit} 1k" for bit in range(BITS)]
    for bit in range(6):
        held, moved = (TARGET >> bit) & 1, (SETTER >> bit) & 1
        trim = [(0.0, held)]
        # the setter trim 1 us before cal rises, with the loop closed, as a trial's closed phase
        step(trim, TRIAL[1] - 1e-6, moved, EDGE_LOGIC)
        step(trim, TRIAL[2], held, EDGE_LOGIC)
        lines.append(f"vtrim{bit} trim{bit}_p 0 {pwl(trim, 'vddl')}")
        lines.append(f"rtrim{bit} trim{bit}_p trim_p{bit} 1k")
    lines += [f"vcalp cal_ps 0 {pwl(cal, 'vddl')}", "rcalp cal_ps cal_p 1k"]
    return "\n".join(lines)


def main():
    try:
        run_dir, header, netlist = signoff_env("probe_m")
        save, lines = probe_lines(Path(netlist).read_text())
        run_deck("probe_m.sp", run_dir, "probe_m", {"* probe sources": sources(), "* probe saves": save,
                                                     "* probe vectors": lines,
                                                     "let t_stop = 1u": f"let t_stop = {DOWN[3]:g}"}, header, netlist)
    except (BenchError, OSError) as error:
        print(f"probe_m: {error}", file=sys.stderr)
        return 1
    events = [":".join(f"{field:g}" if isinstance(field, float) else field for field in event)
              for event in (UP, TRIAL, DOWN)]
    return measure.main(["probe", str(run_dir / "probe.txt"), *events])


if __name__ == "__main__":
    sys.exit(main())
