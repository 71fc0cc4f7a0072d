"""ANCREL operating points from a nearby solution"""

import os
import re
import subprocess
import sys
from pathlib import Path

from spice_deck import ROOT, STDCELLS, BenchError

FALLBACK = re.compile(r"Starting dynamic gmin stepping|Starting source stepping|transient op", re.I)


def read_raw(path):
    """[{vector: value}] of every point of an ngspice ascii raw file (filetype ascii, write ... all)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no raw file {path}: {error}") from None
    head, sep, values = text.partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.M)
    if not sep or not count or not points or "\nVariables:\n" not in head:
        raise BenchError(f"{path} is not an ngspice ascii raw file")
    count, points = int(count.group(1)), int(points.group(1))
    names = []
    for line in head.split("\nVariables:\n", 1)[1].splitlines()[:count]:
        fields = line.split()
        if len(fields) < 3:
            raise BenchError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1].lower())
    tokens = values.split()
    if len(names) != count or len(tokens) != points * (count + 1):
        raise BenchError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    result = []
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if int(row[0]) != point:
            raise BenchError(f"{path}: point {row[0]} where {point} was expected")
        try:
            result.append(dict(zip(names, map(float, row[1:]))))
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from None
    return result


def node_voltages(point):
    """The circuit's own nodes of a raw point: no branch currents, no model-internal nodes."""
    return {name: value for name, value in point.items()
            if name.startswith("v(") and "#" not in name}


def changed(first, second, tol):
    """Nodes whose voltages differ by more than tol between two solutions (or exist in one only)."""
    first, second = node_voltages(first), node_voltages(second)
    return {name for name in first.keys() | second.keys()
            if name not in first or name not in second or abs(first[name] - second[name]) > tol}


def nodeset_lines(point, leave_out):
    """.nodeset lines for every node of a solution but those left out."""
    return [f".nodeset {name}={value:.9g}" for name, value in sorted(node_voltages(point).items())
            if name not in leave_out]


class WarmOps:
    """Runs a bench's circuit at one corner, each analysis started from a stored solution.

    The kit's transistor and resistor models have no Newton limiting, so a cold operating point of
    the macro takes about 2,400 iterations of gmin stepping. Started from a stored solution it
    takes about 30 when every node is set to its stored value except those that the change of
    parameters moves (found by the bench from two solutions that differ in that parameter). A
    node set is only a start: the result is the circuit's own solution, and a start that does not
    converge falls back to gmin stepping as a cold point does."""

    def __init__(self, deck, run_dir, header, netlist, tol=0.02):
        text = (ROOT / "tb" / deck).read_text()  # an absolute path stays as it is
        if ".control" in text:
            raise BenchError(f"{deck}: a circuit for WarmOps has no control block")
        self.title, body = text.split("\n", 1)
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        body = body.replace(".include ../ip/", f".include {ROOT}/ip/")
        body = body.replace(".include inc/", f".include {ROOT}/tb/inc/").replace("\n.end\n", "\n")
        self.circuit = f".include {header}\n.include {netlist}\n.include {pdk / STDCELLS}\n{body}"
        self.deck = Path(deck).stem
        self.run_dir = Path(run_dir)
        self.tol = tol
        self.runs = 0
        self.analyses = 0
        self.fallbacks = 0

    def moved(self, first, second):
        """The nodes that differ between two solutions, by more than the runner's tolerance."""
        return changed(first, second, self.tol)

    def solve(self, name, settings, analysis="op", base=None, leave_out=frozenset(), sources=None):
        """Run one analysis per settings dict ({parameter: value}, applied with alterparam), every
        one started from base (a raw point, less the nodes left out) or cold; return the points of
        each. analysis is one ngspice analysis line for all, or a list of one for each; sources, a
        list of {source: dc value} for each, is applied with alter, which needs no new parse."""
        analyses = [analysis] * len(settings) if isinstance(analysis, str) else list(analysis)
        sources = [{}] * len(settings) if sources is None else list(sources)
        if not len(analyses) == len(sources) == len(settings):
            raise BenchError(f"{name}: {len(analyses)} analyses and {len(sources)} source settings "
                             f"for {len(settings)} settings")
        lines = [] if base is None else nodeset_lines(base, leave_out)
        control = ["set filetype=ascii"]
        parsed = None
        for n, (setting, line, alters) in enumerate(zip(settings, analyses, sources)):
            if setting != parsed:
                control += [f"alterparam {key}={value:g}" for key, value in setting.items()] + ["reset"]
                parsed = setting
            control += [f"alter {source} dc={value:g}" for source, value in alters.items()]
            control += [line, f"write {name}_{n}.raw all"]
        start = "cold" if base is None else f"warm ({len(leave_out)} nodes left out)"
        log = self.run(name, control, lines, f"{len(settings)} analyses, {start}")
        self.analyses += len(settings)
        if base is not None:
            self.fallbacks += len(FALLBACK.findall(log))
        return [read_raw(self.run_dir / f"{name}_{n}.raw") for n in range(len(settings))]

    def run(self, name, control, nodesets=(), what="cold"):
        """Run the circuit with its node sets and a control block; return ngspice's log."""
        lines = [self.title, self.circuit, *nodesets, ".control", *control, ".endc", ".end", ""]
        path = self.run_dir / f"{self.deck}_{name}.sp"
        path.write_text("\n".join(lines))
        print(f"{self.deck}: {name}, {what}", file=sys.stderr, flush=True)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.run_dir, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.run_dir / f"{self.deck}_{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Simulation interrupted|"
                                               r"no convergence|Timestep too small", log, re.M | re.I):
            raise BenchError(f"{path.name} failed; see {path.stem}.log")
        self.runs += 1
        return log

    def report(self):
        """One line of how the points were found, for the run's log."""
        return (f"{self.deck}: {self.analyses} analyses in {self.runs} ngspice runs, "
                f"{self.fallbacks} warm starts fell back to gmin stepping")
