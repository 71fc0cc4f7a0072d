#!/usr/bin/env python3
"""Type out the README's table of results from a signoff run's spec/values.csv.

    python3 scripts/results_table.py build/signoff/ancrel/spec/values.csv > table.md

Each row of the sign-off configuration (the locked limits and the project's own rows) gets its
limit, its figure at the typical corner (the range over samples where there is mismatch), its
range over every corner and sample that ran, the netlist it was simulated on, and its status:
met, missed or not measured over the runs that gave a figure, marked pending where the row is in
signoff/pending (whose reason says why). The limits are
read from the configuration, so the table never states a limit of its own.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def rows():
    found = []
    for path in ("signoff/ancrel.limits.toml", "signoff/ancrel.toml"):
        found += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return found


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"≥ {row['min']:g} {unit}".strip()
    if "max" in row:
        return f"≤ {row['max']:g} {unit}".strip()
    return "reported"


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def pending_rows():
    """Row names under ancrel:spec: in signoff/pending."""
    names = set()
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("ancrel:spec:"):
            names.add(words[0].split(":", 2)[2])
    return names


def status_of(row, values, listed):
    """met, missed, reported or not measured over values, marked stretch and pending."""
    stretch = " (stretch)" if row.get("stretch") else ""
    if row.get("statistic") or not ("min" in row or "max" in row):
        status = "reported" + stretch
    elif not values:
        status = "not measured"
    else:
        status = ("met" if all(within(row, value) for value in values) else "missed") + stretch
    return ("pending: " if row["name"] in listed else "") + status


def read_values(path):
    """[(row, where, value, netlist)] of a signoff values.csv; a missing, empty or garbled file fails."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
            if missing:
                sys.exit(f"{path}: no column {', '.join(sorted(missing))}")
            entries = []
            for line, entry in enumerate(reader, start=2):
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    sys.exit(f"{path}, line {line}: value '{entry['value']}' is not a number")
                if not entry["row"] or not entry["where"]:
                    sys.exit(f"{path}, line {line}: no row or place")
                entries.append((entry["row"], entry["where"], value, entry["netlist"]))
    except OSError as error:
        sys.exit(f"{path}: {error}")
    if not entries:
        sys.exit(f"{path}: no figures")
    return entries


def main(path):
    listed = pending_rows()
    values = {}
    for name, where, value, netlist in read_values(path):
        values.setdefault(name, []).append((where, value, netlist))
    print("| row | limit | typical | every corner run | netlist | status |")
    print("|---|---|---|---|---|---|")
    for row in rows():
        got = values.get(row["name"], [])
        typ = [value for where, value, _ in got if where.split()[0] == "typ"]
        every = [value for _, value, _ in got]
        netlist = ", ".join(sorted({net for _, _, net in got})) or "-"
        status = status_of(row, every, listed)
        print(f"| {row['name']} | {limit_text(row)} | {span(typ) if typ else '-'} | {span(every) if every else '-'} | {netlist} | {status} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
