#!/usr/bin/env python3
"""Records of the model benches."""

import datetime
import hashlib
import re
import subprocess
import sys
import time
from pathlib import Path

BUILD = Path("build/records")
SOURCES = ["tb/seq_channel.sv", "rtl/ancrel_seq.sv", "model/ancrel_model.sv"]
FIELD = re.compile(r"(\w+)=(\S+)")


def run(top):
    """Compile and run one record bench; its log text and run time in seconds."""
    vvp = BUILD / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(vvp), f"tb/{top}.sv", *SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SystemExit(f"model_records: {top} does not compile:\n{compiled.stderr}")
    print(f"model_records: running {top}", flush=True)
    start = time.monotonic()
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    seconds = time.monotonic() - start
    (BUILD / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or f"{top}: done" not in done.stdout:
        raise SystemExit(f"model_records: {top} did not finish; see {BUILD / top}.log")
    print(f"model_records: {top} took {seconds:.1f} s", flush=True)
    return done.stdout, seconds


def fields(text, prefix):
    """The key=value fields of each line that starts with prefix."""
    return [dict(FIELD.findall(line)) for line in text.splitlines() if line.startswith(prefix)]


def trim_table(text):
    rows = fields(text, "trim_record ")
    if len(rows) != 128:
        raise SystemExit(f"model_records: {len(rows)} calibrations in the trim record, not 128")
    lines = ["| balance (LSB) | found code | code - balance (LSB) | result | PGOOD (us) | own checks failed |",
             "|---|---|---|---|---|---|"]
    misses, runs, last = 0, [], None
    for row in sorted(rows, key=lambda r: float(r["balance"])):
        balance, code = float(row["balance"]), int(row["code"])
        error = code - balance
        miss = abs(error) > 1.0 or row["pgood"] != "1"
        misses += miss
        # runs of neighbouring misses on one code
        if miss and last == code and runs:
            runs[-1][1] = balance
        elif miss:
            runs.append([balance, balance, code])
        last = code if miss else None
        lines.append(f'| {balance:.1f} | {code} | {error:+.1f} | {"miss" if miss else "within 1 LSB"} '
                     f'| {float(row["t_pgood_us"]):.2f} | {row["checks_failed"]} |')
    told = [f"{a:.1f} (code {c})" if a == b else f"{a:.1f} to {b:.1f} (code {c})" for a, b, c in runs]
    return rows, misses, told, lines


def bod_table(text):
    rows = fields(text, "bod_record dip=")
    firsts = fields(text, "bod_record first ")
    summary = fields(text, "bod_record dips=")
    if not rows or not summary or len(rows) != int(summary[0]["dips"]):
        raise SystemExit("model_records: the brown-out record is incomplete")
    lines = ["| dip | depth (V) | bottom (us) | ramps (us) | clock | ok fell | PGOOD fell with ok | calibrations as expected "
             "| same code | clock edges before ok fell | release to PGOOD (us) | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    missed = 0
    for row in rows:
        tripped, total = row["tripped"].split("/")
        expected = total if float(row["depth_v"]) < 2.75 else "0"
        good = (tripped == expected and all(row[k].split("/")[0] == total
                                            for k in ("pgood_with_ok", "recalibrated", "same_code"))
                and row["clock_edges_before_ok_fell"] in ("0", "-1"))
        missed += not good
        recovery = float(row["release_to_pgood_us"])
        edges = "-" if row["clock_edges_before_ok_fell"] == "-1" else row["clock_edges_before_ok_fell"]
        lines.append(f'| {row["dip"]} | {float(row["depth_v"]):.2f} | {float(row["length_us"]):g} '
                     f'| {float(row["edge_us"]):g} | {row["clock"]} | {row["tripped"]} | {row["pgood_with_ok"]} '
                     f'| {row["recalibrated"]} | {row["same_code"]} | {edges} '
                     f'| {f"{recovery:.2f}" if recovery else "-"} | {"as expected" if good else "miss"} |')
    first = ", ".join(f'{float(r["balance"]):.1f} to code {r["code"]}' for r in firsts)
    return rows, missed, first, lines


def main(out):
    BUILD.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "tb", "rtl", "model"],
                             capture_output=True, text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    model_sha = hashlib.sha256(Path("model/ancrel_model.sv").read_bytes()).hexdigest()[:12]
    icarus = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.split("\n")[0]
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    trim_text, trim_seconds = run("seq_records_trim")
    bod_text, bod_seconds = run("seq_records_bod")
    trims, trim_misses, trim_runs, trim_lines = trim_table(trim_text)
    dips, dip_misses, first, bod_lines = bod_table(bod_text)

    untracked = f" Files not in that commit or changed from it: {', '.join(changed)}." if changed else ""
    page = [
        "# ANCREL model records",
        "",
        f"Written by `make records` (scripts/model_records.py) from one run on commit {commit}, started "
        f"{started}, with {icarus}. The model file model/ancrel_model.sv had SHA-256 beginning {model_sha} in "
        f"that run.{untracked} The benches are tb/seq_records_trim.sv ({trim_seconds:.0f} s) and "
        f"tb/seq_records_bod.sv ({bod_seconds:.0f} s), each a sequencer with its real timing (10 MHz, "
        "BIAS 200 cycles, six trials of 10 + 32 cycles, CLOSE 100 cycles) around the real-number "
        "model, with the trim step at 1.7 mV.",
        "",
        "## Calibration over the whole trim range",
        "",
        "One timed calibration for an offset that balances 0.3 LSB above each code 0 to 63 and 0.3 LSB "
        "below it, VSEL from 0 to 15 in turn. A row is marked miss where the found code lies more than "
        "1 LSB from the balance or PGOOD did not rise; own checks failed counts the failed checks of the "
        "bench's channel (timing, code, VOUT).",
        "",
        f"{len(trims) - trim_misses} of {len(trims)} calibrations ended within 1 LSB of the balance."
        + (f" Misses at balances {', '.join(trim_runs)}." if trim_runs else ""),
        "",
        *trim_lines,
        "",
        "## Long brown-out sequences",
        "",
        "Six offsets share one VDDH, which dips from 3.3 V to each depth on linear ramps, for each "
        "time at the bottom, first with the clock running and then with the clock stopped from 1 us "
        "before the dip until VDDH is at its bottom. A dip to 2.78 V stays inside the brown-out "
        "hysteresis and must not trip. For each dip the record gives the offsets whose ok fell, whose "
        "PGOOD fell at the same instant as ok (or stayed up with ok), that calibrated again (or not, "
        "where ok stayed up) and ended with PGOOD up on the code of their first calibration, the clock "
        "edges between the dip's start and ok's fall (with the clock stopped), and the longest time from the reset "
        "release to PGOOD.",
        "",
        f"First calibration: {first}. {len(dips) - dip_misses} of {len(dips)} dips went as expected.",
        "",
        *bod_lines,
        "",
    ]
    Path(out).write_text("\n".join(page))
    print(f"model_records: {len(trims) - trim_misses} of {len(trims)} calibrations within 1 LSB, "
          f"{len(dips) - dip_misses} of {len(dips)} dips as expected; written to {out}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: model_records.py OUT.md")
    main(sys.argv[1])
