#!/usr/bin/env python3
"""Record of signoff runs outside CI: a markdown page from their spec tables and values."""

import csv
import sys
from pathlib import Path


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
        print(f"record_runs: {len(rows)} figures from {spec_dir}")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 5:
        raise SystemExit("usage: record_runs.py OUT.md TITLE HOW SPEC_DIR [SPEC_DIR ...]")
    Path(sys.argv[1]).write_text(record(sys.argv[2], sys.argv[3], sys.argv[4:]))
