#!/usr/bin/env python3
"""Record of signoff runs outside CI: a markdown page from their spec tables and values."""

import csv
import re
import sys
from pathlib import Path

STOPPED = re.compile(r"^.*(?:Timestep too small|simulation\(s\) aborted|^Error).*$", re.M)


def stopped_runs(spec_dir):
    """[(bench/run, first stop message)] of the runs whose ngspice log shows a stop; signoff then
    gives their rows no figure, and the others' figures go unlisted too."""
    found = []
    for log in sorted(spec_dir.glob("*/*/run.log")):
        match = STOPPED.search(log.read_text(errors="replace"))
        if match:
            found.append((f"{log.parent.parent.name}/{log.parent.name}", match.group(0).strip()))
    return found


def record(title, how, spec_dirs):
    lines = [f"# {title}", "", how, ""]
    for spec_dir in map(Path, spec_dirs):
        table, values = spec_dir / "table.md", spec_dir / "values.csv"
        if not table.is_file() or not values.is_file():
            lines += [f"`{spec_dir}`: no table was written (the run failed before its end).", ""]
            continue
        rows = list(csv.DictReader(values.open()))
        lines += [table.read_text().strip(), "", "| row | where | value | netlist |", "|---|---|---|---|"]
        lines += [f'| {r["row"]} | {r["where"]} | {float(r["value"]):.4g} {r["unit"]} | {r["netlist"]} |' for r in rows]
        lines.append("")
        stopped = stopped_runs(spec_dir)
        if stopped:
            lines += ["Runs that stopped:", "", "| run | message |", "|---|---|"]
            lines += [f"| {run} | {message} |" for run, message in stopped]
            lines.append("")
        print(f"record_runs: {len(rows)} figures and {len(stopped)} stopped runs from {spec_dir}")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 5:
        raise SystemExit("usage: record_runs.py OUT.md TITLE HOW SPEC_DIR [SPEC_DIR ...]")
    Path(sys.argv[1]).write_text(record(sys.argv[2], sys.argv[3], sys.argv[4:]))
