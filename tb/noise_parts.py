#!/usr/bin/env python3
"""ANCREL output noise by block and device"""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

TOTAL = "onoise_total"
SUM_TOLERANCE = 1e-6
NEGATIVE_LIMIT = 0.01
KIT_RESISTOR = "rhigh"


class NoiseError(Exception):
    """Contributions that can't be read or don't add up."""


def say(text):
    print(f"noise_parts: {text}", flush=True)


# ---- integrated noise (ngspice's noise2 plot, an ASCII raw file) ------------------------------

def read_raw(path):
    """{name: [values]} of a one-point ASCII raw file; a repeated name keeps every value."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file; the deck did not write it")
    lines = path.read_text().splitlines()
    count = None
    for line in lines:
        if line.startswith("No. Variables:"):
            count = int(line.split(":", 1)[1])
    if count is None or "Variables:" not in lines or "Values:" not in lines:
        raise NoiseError(f"{path}: not an ASCII raw file")
    start, values_at = lines.index("Variables:") + 1, lines.index("Values:")
    if values_at - start != count:
        raise NoiseError(f"{path}: {values_at - start} variables listed, the header says {count}")
    names = []
    for line in lines[start:values_at]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 3:
            raise NoiseError(f"{path}: garbled variable line '{line}'")
        names.append(fields[2])
    fields = " ".join(lines[values_at + 1:]).split()
    if len(fields) != count + 1:
        raise NoiseError(f"{path}: {len(fields) - 1} values for {count} variables (one point expected)")
    table = defaultdict(list)
    for name, field in zip(names, fields[1:]):
        try:
            value = float(field)
        except ValueError:
            raise NoiseError(f"{path}: {name} is '{field}', not a number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}: {name} is {field}")
        table[name].append(value)
    return table


def device_powers(table):
    """(total, {device: power}) from the output-referred integrals.

    A device's own vector is not used: for the kit's Verilog-A devices ngspice's device total is
    not the sum of its sources, so each device is the sum of its sources instead, and the sources
    of every device must add up to ngspice's total.
    """
    if TOTAL not in table or len(table[TOTAL]) != 1:
        raise NoiseError(f"no single {TOTAL} in the file")
    total = table[TOTAL][0]
    if total <= 0:
        raise NoiseError(f"{TOTAL} is {total:g}")
    names = [name[len(TOTAL) + 1:] for name in table if name.startswith(TOTAL + "_")]
    prefixes = set()
    for name in names:
        for cut in [match.start() for match in re.finditer("_", name)]:
            prefixes.add(name[:cut])
    powers = {name: 0.0 for name in names if name in prefixes}
    if not powers:
        raise NoiseError("no per-device contributions (was the noise analysis run with pts_per_summary?)")
    for name in names:
        if name in prefixes:
            continue
        owners = [name[:match.start()] for match in re.finditer("_", name) if name[:match.start()] in powers]
        if not owners:
            raise NoiseError(f"source '{name}' belongs to no device")
        powers[owners[-1]] += sum(table[f"{TOTAL}_{name}"])
    summed = sum(powers.values())
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise NoiseError(f"the sources add up to {summed:.6g} V^2, ngspice's total is {total:.6g} V^2")
    return total, powers


# ---- the deck's listing ----------------------------------------------------------------------

def logical_lines(path, seen):
    """The deck's lines with continuations joined and .include files read in place."""
    path = Path(path)
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    joined = []
    for line in path.read_text().splitlines():
        line = line.split(";", 1)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    out = []
    for line in joined:
        match = re.match(r"\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            out.extend(logical_lines(path.parent / match.group(1), seen))
        else:
            out.append(line)
    return out


def read_listing(deck):
    """{cell name or "": {instance: (nodes, type, parameters)}}, "" being the top level."""
    cells, cell = {"": {}}, ""
    for line in logical_lines(deck, set()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1].lower()
            cells[cell] = {}
        elif head == ".ends":
            cell = ""
        elif head[0] in "xrcmn":
            plain = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if not plain:
                continue
            cells[cell][head] = ([node.lower() for node in plain[:-1]], plain[-1].lower(), parameters)
    return cells


# ---- devices ---------------------------------------------------------------------------------

def describe(device, cells):
    """(block, kit type, size, nets, instance path) of one noise source's device.

    The block is the macro's instance under xdut.xloop (xugen is block ugen); inside a cell that
    is itself a listing of instances (a schematic), the next instance names the part; inside a
    flat (extracted) cell, the prefix of the device's nets does (xea_gp is part ea), so both name
    the parts alike. A device of an extracted cell on that cell's own nets only has no part.
    """
    parts = device.split(".")
    path = parts[1:-1]
    cell, nodes, kind, parameters, chain = "", [], "", {}, []
    for instance in path:
        if cell not in cells or instance not in cells[cell]:
            raise NoiseError(f"{'.'.join(path)}: instance {instance} is not in the listing of "
                             f"'{cell or 'the top level'}'")
        nodes, kind, parameters = cells[cell][instance]
        chain.append(kind)
        if kind not in cells:
            break
        cell = kind
    if kind in cells or not path:
        # a primitive element of a listed cell (an extractor's Rfloat)
        leaf = parts[-1]
        if leaf not in cells[cell]:
            raise NoiseError(f"{device}: {leaf} is not in the listing of '{cell or 'the top level'}'")
        nodes, _, parameters = cells[cell][leaf]
        kind = {"r": "resistor", "c": "capacitor"}.get(leaf[0], leaf[0])
        path = path + [leaf]
        chain.append(kind)
    if path[:2] != ["xdut", "xloop"] or len(chain) < 3:
        return "bench", kind, size(parameters), " ".join(nodes), ".".join(path)
    block = path[2].removeprefix("x")
    if len(chain) > 4:
        part = path[3].removeprefix("x")
    else:
        prefixes = [re.match(r"x([a-z0-9]+)_", node) for node in nodes]
        named = [match.group(1) for match in prefixes if match]
        part = max(sorted(set(named)), key=named.count) if named else ""
    return f"{block}/{part}" if part else block, kind, size(parameters), " ".join(nodes), ".".join(path)


def size(parameters):
    """'W/L' in um of a kit device, or ''."""
    def microns(text):
        scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
        match = re.fullmatch(r"([0-9.e+-]+)([unm]?)", text)
        if not match:
            return text
        return f"{float(match.group(1)) * scale.get(match.group(2), 1e6):g}"
    if "w" in parameters and "l" in parameters:
        return f"{microns(parameters['w'])}/{microns(parameters['l'])}"
    return ""


def contributions(total, powers, cells):
    """Blocks and merged devices with their shares, largest first, and the rhigh share."""
    blocks, groups, rhigh, resistors = defaultdict(float), defaultdict(lambda: [0.0, 0, ""]), 0.0, 0
    for device, power in powers.items():
        block, kind, dimensions, nets, path = describe(device, cells)
        blocks[block] += power
        group = groups[(block, kind, dimensions, nets)]
        group[0] += power
        group[1] += 1
        group[2] = group[2] or path
        if kind == KIT_RESISTOR:
            rhigh += power
            resistors += 1
    block_rows = sorted(((power / total, block) for block, power in blocks.items()), reverse=True)
    device_rows = sorted(((value[0] / total, key, value[1], value[2]) for key, value in groups.items()),
                         key=lambda row: -row[0])
    return block_rows, device_rows, rhigh / total, resistors


def check_negative(total, powers):
    negative = {device: power for device, power in powers.items() if power < 0}
    share = sum(negative.values()) / total
    if -share > NEGATIVE_LIMIT:
        worst = min(negative, key=negative.get)
        raise NoiseError(f"negative noise power of {-share:.2%} of the total (largest {worst}): "
                         f"the total reads low (a fully-on hv switch?)")
    return share


def main(argv):
    parser = argparse.ArgumentParser(description="Output noise contributions by block and device.")
    parser.add_argument("totals", help="the noise2 plot as an ASCII raw file")
    parser.add_argument("deck", help="the run's deck, whose listing names the devices")
    parser.add_argument("--top", type=int, default=12)
    args = parser.parse_args(argv)
    try:
        say(f"reading {args.totals}")
        total, powers = device_powers(read_raw(args.totals))
        say(f"{len(powers)} devices add up to {math.sqrt(total) * 1e6:.4g} uV rms")
        negative = check_negative(total, powers)
        blocks, devices, rhigh, resistors = contributions(total, powers, read_listing(args.deck))
    except NoiseError as error:
        print(f"noise_parts: error: {error}", file=sys.stderr)
        return 1

    # blocks, then devices merged by block, type, size and nets
    print("share of the output noise power, 10 Hz to 1 MHz, by block:")
    for share, block in blocks:
        if share >= 1e-4:
            print(f"  {100 * share:7.2f} %  {block}")
    print(f"largest devices (devices with equal block, type, size and nets merged), top {args.top}:")
    for share, (block, kind, dimensions, nets), count, path in devices[:args.top]:
        print(f"  {100 * share:7.2f} %  {block:10s} {kind} {dimensions} x{count}, nets {nets} ({path})")

    # rhigh must make noise
    if resistors == 0 or rhigh <= 0:
        print(f"noise_parts: error: the {resistors} rhigh devices give no noise", file=sys.stderr)
        return 1
    print(f"rhigh_share = {rhigh:.6g}")
    print(f"negative_share = {negative:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
