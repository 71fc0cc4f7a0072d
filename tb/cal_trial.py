#!/usr/bin/env python3
"""ANCREL single calibration decisions"""

import re
import sys
from pathlib import Path

from cal_timed import pair_paths
from spice_deck import BenchError, read_figures, run_deck, signoff_env

TARGET = 32
CASES = [(0, 0.0), (15, 0.0), (15, 500e-6), (0, 500e-6)]
CLOCK = 100e-9
CASE_CYCLES = 5
SETTER_CYCLES = 10
SETTER_STEP = 12
RECLOSE_CYCLES = 10
BIT_CYCLES = 32
READ_CYCLES = 30
EDGE_LOGIC = 2e-9
EDGE_PIN = 10e-9
SETTLED_MARGIN_V = 0.2
UNDECIDED = 0.25


class Pwl:
    """A piecewise-linear source, built step by step."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def step(self, time, level, edge):
        if time < self.points[-1][0]:
            raise BenchError(f"a step at {time} s comes before the last point")
        if level != self.points[-1][1]:
            self.points += [(time, self.points[-1][1]), (time + edge, level)]

    def text(self, scale):
        return " ".join(f"{t:.6g} {{{scale}*{v:g}}}" for t, v in self.points)


def schedule(target, cases, answers):
    """Sources and read times of every case. The case changes with the loop closed; a setter trial
    at a code far above the trial codes drives VOUT to the low rail. Then the trial code, which
    must settle high, gets one trial (from the low rail) and the next code, which must settle low,
    two (from the high rail, then from the low rail, whence the loop recloses through its slew and
    the DAC's recovery). Each trial recloses the loop for RECLOSE_CYCLES, opens it for BIT_CYCLES and is
    read READ_CYCLES after cal rises, as the sequencer's synchroniser reads it.
    Returns (sources text, [(read time, expected, name)], stop time)."""
    trims = [Pwl((target >> bit) & 1) for bit in range(6)]
    cal = Pwl(0)
    vsel = [Pwl((cases[0][0] >> bit) & 1) for bit in range(4)]
    load = Pwl(cases[0][1])
    reads = []
    time = 0.0

    def set_trim(code, at):
        for bit in range(6):
            trims[bit].step(at, (code >> bit) & 1, EDGE_LOGIC)

    for n, (code, iload) in enumerate(cases):
        if (answers[(n, 0)], answers[(n, 1)]) != (1, 0):
            raise BenchError(f"case {n}: codes {target} and {target + 1} settle "
                             f"{answers[(n, 0)]} and {answers[(n, 1)]}, not high and low")

        # change the case with the loop closed
        cal.step(time, 0, EDGE_LOGIC)
        set_trim(target, time)
        for bit in range(4):
            vsel[bit].step(time, (code >> bit) & 1, EDGE_PIN)
        load.step(time, iload, EDGE_PIN)
        time += CASE_CYCLES * CLOCK

        # the setter: more trim lowers VOUT
        set_trim(target + 1 + SETTER_STEP, time)
        cal.step(time, 1, EDGE_LOGIC)
        time += SETTER_CYCLES * CLOCK

        for offset, start in ((0, "low"), (1, "high"), (1, "low")):
            cal.step(time, 0, EDGE_LOGIC)
            set_trim(target + offset, time)
            time += RECLOSE_CYCLES * CLOCK
            cal.step(time, 1, EDGE_LOGIC)
            reads.append((time + READ_CYCLES * CLOCK, answers[(n, offset)],
                          f"code {code}, {iload * 1e6:g} uA, trim {target + offset} from the {start} rail"))
            time += BIT_CYCLES * CLOCK

    lines = []
    for bit in range(6):
        lines.append(f"vt{bit} trim{bit}_s 0 pwl {trims[bit].text('vddl')}")
        lines.append(f"rt{bit} trim{bit}_s trim_l{bit} 1k")
    lines.append(f"vcal cal_s 0 pwl {cal.text('vddl')}")
    lines.append("rcal cal_s cal_l 1k")
    for bit in range(4):
        lines.append(f"vs{bit} vsel{bit}_s 0 pwl {vsel[bit].text('vdd')}")
        lines.append(f"rs{bit} vsel{bit}_s vsel{bit} 1k")
    lines.append(f"iload vout 0 pwl {load.text('1')}")
    return "\n".join(lines), reads, time


def settled_answers(log, count):
    """{(case, 0 or 1): 1 where VOUT settles above VDDH/2} from the settled deck's s_code and s_next
    (VOUT - VDDH/2 in volts), which must stand clear of the threshold."""
    pairs = re.findall(r"^\s*s_code\s*=\s*(\S+)\s*\n\s*s_next\s*=\s*(\S+)\s*$", log, re.M)
    if len(pairs) != count:
        raise BenchError(f"the settled deck printed {len(pairs)} cases of {count}")
    answers = {}
    for n, pair in enumerate(pairs):
        for offset, text in enumerate(pair):
            try:
                value = float(text)
            except ValueError:
                raise BenchError(f"case {n}: settled level {text} is not a number") from None
            if not abs(value) >= SETTLED_MARGIN_V:
                raise BenchError(f"case {n}: VOUT settles {value:.3f} V from VDDH/2, no clear answer")
            answers[(n, offset)] = int(value > 0)
    return answers


def count_wrong(reads, levels, vddl):
    """Wrong decisions: cmp_l on the wrong side of VDDL/2, or within UNDECIDED x VDDL of it."""
    wrong = 0
    for (time, expected, name), level in zip(reads, levels, strict=True):
        if abs(level - vddl / 2) < UNDECIDED * vddl:
            got = "undecided"
        else:
            got = int(level > vddl / 2)
        if got != expected:
            wrong += 1
        print(f"cal_trial: {name}: settled {expected}, timed {got} (cmp_l {level:.3f} V at {time * 1e6:.2f} us)",
              file=sys.stderr)
    return wrong


def main():
    try:
        run_dir, header, netlist = signoff_env("cal_trial")
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    try:
        pair = pair_paths(Path(netlist).read_text())
        pair_line = "set pair = ( " + " ".join(pair) + " )"

        # plant the offset halfway between the trial code's balance and the next one's
        codes = " ".join(str(code) for code, _ in CASES)
        loads = " ".join(f"{iload:g}" for _, iload in CASES)
        log = run_deck("cal_trial_dc.sp", run_dir, "settled", {
            "set pair = ( )": pair_line,
            "let target = 32": f"let target = {TARGET}",
            "let codes = vector(1)": f"compose codes values {codes}",
            "let loads = vector(1)": f"compose loads values {loads}",
        }, header, netlist)
        settled = read_figures(log, ["d_set_mv", "lsb_mv"])
        answers = settled_answers(log, len(CASES))

        # the timed trials on the same offset
        sources, reads, stop = schedule(TARGET, CASES, answers)
        read_lines = []
        for k, (time, _, _) in enumerate(reads):
            read_lines.append(f"meas tran cmp{k} find v(cmp_l) at={time:.6g}")
            read_lines.append(f"print cmp{k}")
        log = run_deck("cal_trial_tran.sp", run_dir, "trials", {
            "* trial sources": sources,
            "set pair = ( )": pair_line,
            "let d_set = 0": f"let d_set = {settled['d_set_mv'] / 1e3:.9g}",
            "let t_stop = 1u": f"let t_stop = {stop:.6g}",
            "* trial reads": "\n".join(read_lines),
        }, header, netlist)
        timed = read_figures(log, ["vddl_run"] + [f"cmp{k}" for k in range(len(reads))])
        wrong = count_wrong(reads, [timed[f"cmp{k}"] for k in range(len(reads))], timed["vddl_run"])
    except (BenchError, OSError) as error:
        print(f"cal_trial: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {settled['d_set_mv']:.4f}")
    print(f"lsb_mv = {settled['lsb_mv']:.4f}")
    print(f"decisions = {len(reads)}")
    print(f"wrong_decisions = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
