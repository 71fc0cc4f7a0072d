#!/usr/bin/env python3
"""Largest extracted couplings onto chosen nets"""

import re
import subprocess
import sys
from pathlib import Path

SUPPLIES = {"vss", "vddh", "0", "gnd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class CouplingError(Exception):
    pass


def farads(text):
    found = NUMBER.match(text)
    suffix = found.group(2).lower() if found else ""
    if not found or suffix.startswith("meg") or (suffix and suffix[0] not in SCALE):
        raise CouplingError(f"not a capacitance: {text!r}")
    return float(found.group(1)) * (SCALE[suffix[0]] if suffix else 1.0)


def capacitors(path):
    """Capacitance between each pair of nets (F), summed over the netlist's capacitors."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no extracted netlist at {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    if ".subckt" not in text.lower():
        raise CouplingError(f"{path} holds no subcircuit")
    pairs = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise CouplingError(f"{path}, line {number}: a capacitor needs two nets and a value")
        a, b = words[1].lower(), words[2].lower()
        value = farads(words[3].split("=")[-1])
        if a != b:
            key = tuple(sorted((a, b)))
            pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise CouplingError(f"{path} holds no capacitor between two nets")
    return pairs


def couplings(pairs, net, top):
    """The largest couplings from net to other signal nets (net, fF), largest first, and the total
    to the supplies in fF."""
    net = net.lower()
    others = {}
    for (a, b), value in pairs.items():
        if net in (a, b):
            other = b if a == net else a
            others[other] = others.get(other, 0.0) + value * 1e15
    if not others:
        raise CouplingError(f"net {net} has no capacitor in the netlist")
    supply = sum(v for n, v in others.items() if n in SUPPLIES)
    signal = sorted(((n, v) for n, v in others.items() if n not in SUPPLIES), key=lambda item: (-item[1], item[0]))
    return signal[:top], supply


def record(path, nets, top, source):
    pairs = capacitors(path)
    lines = ["# Largest couplings in the drawn reference", "", source, "",
             "Each table lists the largest capacitances from the net to other signal nets in the "
             "extracted layout, summed over the extraction's capacitors; the supplies (VSS with the "
             "substrate, and VDDH) are given as one total below it.", ""]
    for net in nets:
        listed, supply = couplings(pairs, net, top)
        print(f"coupling: {net}: {len(listed)} couplings listed, {supply:.1f} fF to the supplies")
        lines += [f"## {net}", "", "| other net | fF |", "|---|---|"]
        lines += [f"| {other} | {value:.2f} |" for other, value in listed]
        lines += ["", f"To the supplies: {supply:.1f} fF.", ""]
    return "\n".join(lines)


def commit():
    try:
        out = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True)
        return out.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


if __name__ == "__main__":
    if len(sys.argv) < 5:
        raise SystemExit("usage: coupling.py NETLIST OUT.md RUN NET [NET ...]")
    netlist, out, run, nets = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    source = (f"Written by make coupling from the extracted layout of ancrel_ref (`{netlist}`, written by "
              f"`{run}` on commit {commit()}).")
    try:
        Path(out).write_text(record(netlist, nets, 5, source))
    except CouplingError as error:
        print(f"coupling: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"coupling: written to {out}")
