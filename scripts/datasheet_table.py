#!/usr/bin/env python3
"""ANCREL datasheet's electrical characteristics"""

import statistics
import sys

from results_table import limit_text, pending_rows, read_values, rows, status_of

# what each bench simulates, by the figure's bench
SOURCES = {
    "model": "model against the extracted core and reference with schematic bod and shifters",
    "model_own": "model, from block runs on the extracted core and reference",
    "seq_tb": "sequencer RTL with the model, Icarus",
    "seq_reset": "sequencer RTL, Icarus",
    "seq_flow": "routed sequencer, OpenROAD",
    "layout_rules": "drawn core's GDS",
    "ref_layout_rules": "drawn reference's GDS",
    "core_trim": "extracted core alone",
    "ugen_ac": "extracted reference alone",
    "ugen_start": "extracted reference alone",
    "fbdac_dc": "extracted reference alone",
    "trim_sweep": "extracted core alone",
    "ea_ol": "extracted core alone",
}
NETLIST_SOURCE = "extracted core and reference, schematic bod and shifters"


def number(value):
    return f"{value:.4g}"


def typical(entries):
    """The typical corner's nominal run, or the median of its mismatch samples."""
    nominal = [value for where, value in entries if where == "typ"]
    if nominal:
        return number(nominal[0])
    samples = [value for where, value in entries if where.split()[0] == "typ"]
    return number(statistics.median(samples)) + " (median)" if samples else "-"


def main(path):
    listed = pending_rows()
    entries = {}
    for name, where, value, _ in read_values(path):
        entries.setdefault(name, []).append((where, value))
    print("| row | parameter | limit | min | typical | max | simulated on | status |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows():
        got = entries.get(row["name"], [])
        values = [value for _, value in got]
        low, high = (number(min(values)), number(max(values))) if values else ("-", "-")
        source = SOURCES.get(row["figure"].split(".")[0], NETLIST_SOURCE)
        print(f"| {row['name']} | {row['about']} | {limit_text(row)} | {low} | {typical(got)} | {high} "
              f"| {source} | {status_of(row, values, listed)} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: datasheet_table.py SIGNOFF_RUN/spec/values.csv")
    main(sys.argv[1])
