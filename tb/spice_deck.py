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
