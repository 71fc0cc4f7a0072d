"""ANCREL deck runner for command benches"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(Exception):
    """A figure that can't be measured from what the decks printed."""


def read_figures(text, names):
    """{name: float} of ngspice's `name = number` lines, the last of each; every name must be there.
    ngspice prefixes a vector of another plot with the plot's name (const.bracket_ok, op32.op_code)."""
    values = {}
    for match in re.finditer(r"^\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        values[match.group(1).lower()] = match.group(2)
    figures = {}
    for name in names:
        if name not in values:
            raise BenchError(f"the deck printed no {name}")
        try:
            figures[name] = float(values[name])
        except ValueError:
            raise BenchError(f"{name} = {values[name]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"{name} is {values[name]}")
    return figures


def run_deck(deck, run_dir, name, settings, header, netlist):
    """Write tb/deck into run_dir with the corner's header, the cells and the settings (marker line:
    replacement), run ngspice on it and return its log."""
    text = (ROOT / "tb" / deck).read_text()
    title, body = text.split("\n", 1)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    body = body.replace(".include ../ip/", f".include {ROOT}/ip/").replace("$ROOT", str(ROOT))
    if ".include inc/seq_logic.inc" in body:
        seq = (ROOT / "tb/inc/seq_logic.inc").read_text().replace("$ROOT", str(ROOT))
        (run_dir / "seq_logic.inc").write_text(seq)
        body = body.replace(".include inc/seq_logic.inc", ".include seq_logic.inc")
    body = body.replace(".include inc/", f".include {ROOT}/tb/inc/")
    for marker, line in settings.items():
        if marker not in body:
            raise BenchError(f"{deck}: no line '{marker}' to set")
        body = body.replace(marker, line)
    includes = f".include {header}\n.include {netlist}\n.include {pdk / STDCELLS}\n"
    path = run_dir / f"{name}.sp"
    path.write_text(f"{title}\n{includes}{body}")
    print(f"{Path(sys.argv[0]).stem}: running {path.name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Simulation interrupted", log, re.M):
        raise BenchError(f"{path.name} failed; see {name}.log")
    return log


# ---- devices of a cell by their nets, in the schematic or in an extracted netlist --------------

def subcircuits(text):
    """{name: (ports, [(instance, nets, model, {param: value})])} of a netlist's .subckt blocks."""
    # end-of-line comments go before continuation lines are joined
    lines = [line.split(";")[0].split("$")[0] for line in text.splitlines()]
    text = re.sub(r"\n\+", " ", "\n".join(lines))
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            found[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            name = None
        elif name and head[0] == "x":
            plain = [w.lower() for w in words[1:] if "=" not in w]
            values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if not plain:
                raise BenchError(f"{words[0]}: an instance with no nets")
            found[name][1].append((head, plain[:-1], plain[-1], values))
    return found


def leaf_devices(text, cell):
    """[(path, model, nets, params)] of every kit device in cell, flattened: path is the instance
    path inside cell (xugen.xr1, or x17 in a flat extraction) and nets are the nodes inside cell
    (xugen.vs in the schematic, xugen_vs in an extraction; same() compares the two)."""
    cells = subcircuits(text)
    if cell not in cells:
        raise BenchError(f"the netlist has no subcircuit {cell}")

    def walk(name, prefix, rename):
        for inst, nets, model, values in cells[name][1]:
            mapped = [rename.get(n, f"{prefix}{n}") for n in nets]
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(nets):
                    raise BenchError(f"{prefix}{inst}: {len(nets)} nets on {model}'s {len(ports)} ports")
                yield from walk(model, f"{prefix}{inst}.", dict(zip(ports, mapped)))
            else:
                yield f"{prefix}{inst}", model, mapped, values

    return list(walk(cell, "", {p: p for p in cells[cell][0]}))


def same(net, name):
    """Whether a node inside the cell is the net that name gives as an extraction spells it."""
    return net.replace(".", "_") == name


def resistor_between(devices, a, b, model="rhigh"):
    """The path of the one resistor of model between nets a and b (either way round), a and b as
    an extraction spells them."""
    found = [path for path, kind, nets, _ in devices
             if kind == model and sorted(n.replace(".", "_") for n in nets[:2]) == sorted([a, b])]
    if len(found) != 1:
        raise BenchError(f"{len(found)} {model} resistors between {a} and {b}, not one")
    return found[0]


def resistor_chain(devices, start, end, model="rhigh"):
    """[(path, node)] of the resistors of model from net start to net end, in order, each with the
    node it leads to; each step must be the only way on. start and end as an extraction spells them."""
    paths, net, used = [], start, set()
    while not same(net, end):
        steps = [(path, nets) for path, kind, nets, _ in devices
                 if kind == model and path not in used and any(same(n, net.replace(".", "_")) for n in nets[:2])]
        if len(steps) != 1:
            raise BenchError(f"{len(steps)} {model} resistors go on from {net}, not one")
        path, nets = steps[0]
        used.add(path)
        net = nets[1] if same(nets[0], net.replace(".", "_")) else nets[0]
        paths.append((path, net))
    return paths


def drain_devices(devices, net, count, model="sg13_hv_nmos"):
    """[(path, sign)] of the devices of model with a channel pin on net (as an extraction spells it),
    sign 1 where it is the drain and -1 where it is the source; there must be exactly count of them.
    An extraction may name either end of a channel its drain."""
    found = []
    for path, kind, nets, _ in devices:
        ends = [same(n, net) for n in (nets[0], nets[2])] if kind == model and len(nets) == 4 else [False, False]
        if all(ends):
            raise BenchError(f"{path} has both ends of its channel on {net}")
        if any(ends):
            found.append((path, 1 if ends[0] else -1))
    if len(found) != count:
        raise BenchError(f"{len(found)} {model} devices with a drain on {net}, not {count}")
    return found


def drain_current(prefix, devices, net, count, model="sg13_hv_nmos"):
    """ngspice's expression, after an op, for the current from net into the channels of the count
    devices of model on it; prefix is the cell's instance path in the deck (xdut.xloop.xref.)."""
    # The kit's PSP reports ids in its own forward frame (positive into whichever end is higher) and
    # sdint as 1 or -1 for that frame. A save of an OSDI parameter keeps no vector, so both are read
    # live from the devices after the op.
    terms = []
    for path, sign in drain_devices(devices, net, count, model):
        device = f"@n.{prefix}{path}.n{model}"
        terms.append(f"{'+' if sign > 0 else '-'} {device}[sdint] * {device}[ids]")
    return "(" + " ".join(terms).lstrip("+ ") + ")"


def signoff_env(bench):
    """(run folder, header, netlist) that signoff gives a command bench; BenchError if one is unset."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"{bench}: needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST: {error} is unset") from None


def runs_from(devices, path, start):
    """Whether the two-pin device at path has start (as an extraction spells it) as its first pin,
    so that its flow runs away from start; an extraction may draw a unit either way round."""
    pins = [nets[:2] for p, _, nets, _ in devices if p == path]
    if len(pins) != 1 or not any(same(n, start) for n in pins[0]):
        raise BenchError(f"{path} is not one device on {start}")
    return same(pins[0][0], start)
