#!/usr/bin/env python3
"""Type out the README's table of results from a signoff run's spec/values.csv.

    python3 scripts/results_table.py build/signoff/ancrel/spec/values.csv > table.md

Each row of the sign-off configuration (the locked limits and the project's own rows) gets its
limit, its figure at the typical corner (the range over samples where there is mismatch), its
range over every corner and sample that ran, the cells it ran on (extracted or schematic, from
the configuration's benches and cells), and its status: met, missed or not measured over the runs
that gave a figure, marked pending where the row is in signoff/pending (whose reason says why).
The limits and cells are read from the configuration, so the table never states one of its own.
"""

import csv
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NAMES = {"ancrel_core": "core", "ancrel_ref": "reference", "ancrel_bod": "bod", "ancrel_ls": "shifters"}
KIT_DEVICE = re.compile(r"sg13_\w+|sg13g2_\w+|npn13g2\w*|pnpmpa|rsil|rppd|rhigh|cap_\w*cmim|rfcmim|[np]tap1|"
                        r"dp?antenna|diodev(dd|ss)_\w+|nmoscl_\d|schottky_nbl1|isolbox|bondpad|inductor\d?|cparasitic", re.I)


def configuration(path="signoff/ancrel.toml", root=ROOT):
    """The configuration with its included file, the included file's rows first."""
    main = tomllib.loads((root / path).read_text())
    merged = tomllib.loads((root / main["include"]).read_text()) if "include" in main else {}
    for key, value in main.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = {**merged[key], **value}
        elif key != "include":
            merged[key] = value
    return merged


def rows():
    return configuration().get("spec", [])


def deck_lines(path, root, seen=()):
    """The deck's netlist lines with its project includes read in: no comments, controls or continuations."""
    if not path.is_file():
        sys.exit(f"{path}: no such deck or include")
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), path.read_text(errors="replace"))
    lines = [re.sub(r"\s+(\$\s|;).*", "", line.strip()) for line in text.split("\n")[1 if not seen else 0:]]
    control = False
    for line in "\n".join(line for line in lines if line and line[0] != "*").replace("\n+", " ").split("\n"):
        first = line.split()[0].lower()
        control = first == ".control" or control and first != ".endc"
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if control:
            continue
        if not include:
            yield line
            continue

        # read the project's own files only, never the kit's models
        name = os.path.expandvars(include[1])
        other = (path.parent / name if (path.parent / name).exists() else root / name).resolve()
        if other.is_relative_to(root.resolve()) and other not in seen:
            yield from deck_lines(other, root, (*seen, path.resolve()))
        elif not other.exists():
            sys.exit(f"{path}: include {name} not found")


def deck_cells(path, known, root=ROOT):
    """The library cells that a deck instantiates, through its own subcircuits and includes."""
    uses, inside = {"": []}, [""]
    for line in deck_lines(root / path, root):
        words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line)[0].split()
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
            uses.setdefault(inside[-1], [])
        elif first == ".ends" and len(inside) > 1:
            inside.pop()
        elif first[0] == "x" and len(words) > 1:
            uses[inside[-1]].append(words[-1].lower())

    # walk down from the top level, stopping at library cells
    found, todo, done = set(), list(uses[""]), set()
    while todo:
        name = todo.pop()
        if name in done:
            continue
        done.add(name)
        if name in known:
            found.add(known[name])
        elif name in uses:
            todo += uses[name]
        elif not KIT_DEVICE.fullmatch(name):
            sys.exit(f"{path}: cell {name} is neither a library cell, a subcircuit of the deck nor a kit device")
    if not found:
        sys.exit(f"{path}: instantiates no library cell")
    return found


def bench_cells(bench, known, root=ROOT):
    """The library cells that a bench simulates, or None for a bench that simulates no cells."""
    if "deck" in bench:
        return deck_cells(bench["deck"], known, root)
    if "command" not in bench:
        sys.exit(f"bench {bench['name']} has neither a deck nor a command")
    listed = bench.get("cell", [])
    for name in [listed] if isinstance(listed, str) else listed:
        if name.lower() not in known:
            sys.exit(f"bench {bench['name']}: cell {name} is not in the library")
    if listed:
        return {known[name.lower()] for name in ([listed] if isinstance(listed, str) else listed)}

    # a command without cells: the decks it names, or none for a shape count, flow or logic run
    decks = [word for word in bench["command"].split() if word.endswith(".sp")]
    if decks:
        return set().union(*(deck_cells(deck, known, root) for deck in decks))
    if "no_corners" in bench:
        return None
    sys.exit(f"bench {bench['name']}: a command with no cell list, no deck and no no_corners reason")


def cells_text(cells, extracted):
    """'extracted core and reference, schematic bod and shifters' for a set of library cells."""
    unnamed = sorted(cells - NAMES.keys())
    if unnamed:
        sys.exit(f"no netlist name for cell {', '.join(unnamed)}")
    parts = []
    for word, group in (("extracted", extracted), ("schematic", NAMES.keys() - extracted)):
        names = [short for cell, short in NAMES.items() if cell in cells and cell in group]
        if names:
            parts.append(f"{word} " + (f"{', '.join(names[:-1])} and {names[-1]}" if len(names) > 1 else names[0]))
    return ", ".join(parts)


def netlists(config, root=ROOT):
    """{row: what its figures ran on}, None for a row whose bench simulates no cells."""
    known = {name.lower(): name for name in config.get("library", {}).get("cells", [])}
    extracted = {cell["name"] for cell in config.get("cell", []) if "layout" in cell and "parasitics" in cell}
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    placed, found = {}, {}
    for row in config.get("spec", []):
        source = row["figure"].split(".")[0]
        if source in benches:
            if source not in placed:
                cells = bench_cells(benches[source], known, root)
                placed[source] = None if cells is None else cells_text(cells, extracted)
            found[row["name"]] = placed[source]
        elif source.lower() in known:
            found[row["name"]] = None
        else:
            sys.exit(f"row {row['name']}: figure {row['figure']} names no bench and no cell")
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


def column(name, ran_on, labels):
    """The netlist column: the cells from the configuration, or signoff's own label where no cells ran."""
    if not labels:
        return "-"
    if ran_on is None:
        return ", ".join(labels)
    if ("schematic" in labels) != ("schematic" in ran_on):
        sys.exit(f"row {name}: signoff labels its runs {', '.join(labels)}, but the configuration gives {ran_on}")
    return ran_on


def main(path):
    listed = pending_rows()
    ran_on = netlists(configuration())
    values = {}
    for name, where, value, netlist in read_values(path):
        values.setdefault(name, []).append((where, value, netlist))
    print("| row | limit | typical | every corner run | netlist | status |")
    print("|---|---|---|---|---|---|")
    for row in rows():
        got = values.get(row["name"], [])
        typ = [value for where, value, _ in got if where.split()[0] == "typ"]
        every = [value for _, value, _ in got]
        netlist = column(row["name"], ran_on[row["name"]], sorted({net for _, _, net in got}))
        status = status_of(row, every, listed)
        print(f"| {row['name']} | {limit_text(row)} | {span(typ) if typ else '-'} | {span(every) if every else '-'} | {netlist} | {status} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
