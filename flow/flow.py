#!/usr/bin/env python3
# ANCREL sequencer flow

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")

MEASURE_TCL = """\
define_corners {corners}
{liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
{spef}
set_propagated_clock [all_clocks]
report_units

foreach corner {{{corners}}} {{
  puts "corner $corner max"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "corner $corner min"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}}

# count logic cells, fill left out
set cells 0
set area 0.0
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {{
  set master [$inst getMaster]
  if {{[$master getType] eq "CORE_SPACER"}} continue
  incr cells
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
}}
puts "cells $cells"
puts [format "area_um2 %.1f" $area]

puts "check_setup begins"
check_setup -verbose
puts "check_setup ends"
puts "electrical begins"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical ends"
"""


def say(text):
    print(f"seq_flow: {text}", file=sys.stderr, flush=True)


def fail(text):
    say(f"FAILED: {text}")
    sys.exit(1)


def make_command(work, *targets):
    return ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={os.environ.get('NUM_CORES', '2')}", *targets]


def flow_variables(work, env, names):
    out = subprocess.run(make_command(work, *[f"print-{name}" for name in names]), cwd=work,
                         env=env, capture_output=True, text=True)
    if out.returncode != 0:
        fail(f"make print- exited {out.returncode}: {out.stderr.strip()}")
    found = {}
    for line in out.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.split()
    missing = [name for name in names if not found.get(name)]
    if missing:
        fail(f"the flow gives no {', '.join(missing)}")
    return found


def run_flow(work, env):
    log = work / "flow.log"
    say(f"running the ORFS flow into {work} (log {log})")
    with open(log, "w") as handle:
        proc = subprocess.Popen(make_command(work, "finish"), cwd=work, env=env, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in proc.stdout:
            handle.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                say(f"stage {stage.group(2)}")
        proc.wait()
    if proc.returncode != 0:
        fail(f"the flow exited {proc.returncode}; see {log}")


def route_violations(logs, reports):
    # the router's last count, and its report
    log = logs / "5_2_route.log"
    report = reports / "5_route_drc.rpt"
    for path in (log, report):
        if not path.is_file():
            fail(f"no {path}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log.read_text())
    if not counts:
        fail(f"no violation count in {log}")
    if "Complete detail routing" not in log.read_text():
        fail(f"{log} does not end its routing")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    if listed != int(counts[-1]):
        fail(f"{log} counts {counts[-1]} violations, {report} lists {listed}")
    return int(counts[-1])


def measure(work, env, variables):
    results = Path(variables["RESULTS_DIR"][0])
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"no {results / name}")

    sdc = (results / "6_final.sdc").read_text()
    for line in DERATES:
        if line not in sdc:
            fail(f"6_final.sdc lost '{line}'")

    liberty = "\n".join(f"read_liberty -corner {corner} {lib}" for corner in CORNERS
                        for lib in variables[f"{corner.upper()}_LIB_FILES"])
    spef = "\n".join(f"read_spef -corner {corner} {results}/6_final.spef" for corner in CORNERS)
    script = work / "measure.tcl"
    script.write_text(MEASURE_TCL.format(corners=" ".join(CORNERS), liberty=liberty,
                                         results=results, spef=spef))
    say("timing the routed design at the slow and fast corners")
    out = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                         env=env, capture_output=True, text=True)
    (work / "measure.log").write_text(out.stdout + out.stderr)
    if out.returncode != 0:
        fail(f"openroad exited {out.returncode}; see {work / 'measure.log'}")
    text = out.stdout

    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        fail("the timer's time unit is not 1 ns")
    slack = {}
    for block in re.split(r"^corner ", text, flags=re.M)[1:]:
        corner, side = block.split()[:2]
        table = re.search(r"^Group\s+Slack\n-+\n((?:.+\n)+)", block, re.M)
        if table is None:
            fail(f"no {side} slack table at {corner}")
        groups = {}
        for row in table.group(1).splitlines():
            found = re.fullmatch(r"(.+?)\s+(-?\d+\.\d+)", row.strip())
            if found is None:
                fail(f"unread {side} slack at {corner}: '{row.strip()}'")
            groups[found.group(1)] = float(found.group(2))
        if "clk" not in groups:
            fail(f"no clk paths in the {side} slack at {corner}")
        say(f"{corner} {side} slack by group: "
            + ", ".join(f"{name} {value:.4f}" for name, value in groups.items()))
        slack[corner, side] = min(groups.values())
    for corner in CORNERS:
        if (corner, "max") not in slack or (corner, "min") not in slack:
            fail(f"no slack at {corner}")
        say(f"{corner}: setup {slack[corner, 'max']:.4f} ns, hold {slack[corner, 'min']:.4f} ns")

    setup = re.search(r"^check_setup begins\n(.*)^check_setup ends", text, re.M | re.S)
    if setup is None:
        fail("no check_setup in the timer's output")
    if setup.group(1).strip():
        for line in setup.group(1).splitlines():
            say(f"check_setup: {line}")
        fail("check_setup finds the constraints incomplete")

    # slew, capacitance and fanout are reported, not judged
    electrical = re.search(r"^electrical begins\n(.*)^electrical ends", text, re.M | re.S)
    if electrical is None:
        fail("no slew, capacitance and fanout report")
    for line in electrical.group(1).strip().splitlines() or ["no slew, capacitance or fanout violator"]:
        say(f"electrical: {line}")

    cells = re.search(r"^cells (\d+)$", text, re.M)
    area = re.search(r"^area_um2 (\d+\.\d+)$", text, re.M)
    if not cells or not area:
        fail("no cell count or area")
    return slack, int(cells.group(1)), float(area.group(1))


def main():
    parser = argparse.ArgumentParser(description="ORFS flow of ancrel_seq and its figures")
    parser.add_argument("work", nargs="?", default="build/flow", help="work folder")
    args = parser.parse_args()

    work = Path(args.work).resolve()
    root = FLOW.parent
    if work == root or root in work.parents and (root / "build") not in work.parents:
        fail(f"{work} lies in the source tree; give a folder under build/ or outside")
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")
    start = time.time()

    # start clean
    work.mkdir(parents=True, exist_ok=True)
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    for name in ("flow.log", "measure.tcl", "measure.log"):
        (work / name).unlink(missing_ok=True)

    # Yosys's abc hangs under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    variables = flow_variables(work, env, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR",
                                           "SLOW_LIB_FILES", "FAST_LIB_FILES", "CORNERS"])
    if variables["CORNERS"] != list(CORNERS):
        fail(f"the flow's corners are {variables['CORNERS']}")

    run_flow(work, env)
    violations = route_violations(Path(variables["LOG_DIR"][0]), Path(variables["REPORTS_DIR"][0]))
    say(f"detailed routing left {violations} violations")
    slack, cells, area = measure(work, env, variables)
    say(f"done in {(time.time() - start) / 60:.1f} minutes")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slack[corner, 'max'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[corner, 'min'] for corner in CORNERS):.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")


if __name__ == "__main__":
    main()
