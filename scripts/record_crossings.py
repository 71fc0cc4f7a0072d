#!/usr/bin/env python3
"""Crossings record: doc/crossings.md from one signoff run of the crossings configuration."""

import csv
import sys
from pathlib import Path


def main(spec_dir, out):
    spec_dir = Path(spec_dir)
    table = (spec_dir / "table.md").read_text()
    rows = list(csv.DictReader((spec_dir / "values.csv").open()))
    if not rows:
        raise SystemExit(f"{spec_dir}/values.csv holds no figure")
    corners = sorted({row["where"].split()[0] for row in rows})
    by_row = {}
    for row in rows:
        by_row.setdefault(row["row"], {})[row["where"].split()[0]] = f'{float(row["value"]):.4g} {row["unit"]}'.strip()
    lines = [
        "# ANCREL crossings",
        "",
        "Written by `make crossings` (scripts/record_crossings.py) from one `signoff run` of",
        "`signoff/crossings/ancrel_crossings.toml`: each block's shortest bench at the crossings of the",
        "specification's ranges. Figures are from the schematic blocks and the extracted core.",
        "",
        table.strip(),
        "",
        "| row | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for name, values in by_row.items():
        lines.append(f"| {name} | " + " | ".join(values.get(c, "-") for c in corners) + " |")
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"record_crossings: {len(by_row)} rows at {len(corners)} corners written to {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: record_crossings.py SPEC_DIR OUT.md")
    main(sys.argv[1], sys.argv[2])
