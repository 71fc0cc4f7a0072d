# ANCREL reference layout
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import ROOT, Kit, flatten, subckts, um  # noqa: E402

OUT = globals().get("out") or os.path.join(ROOT, "build/layout/ancrel_ref.gds")
PORTS = subckts("ip/ancrel_ref.sp")["ancrel_ref"]["ports"]
POWER = {"vddh", "vss"}
SENSITIVE = {"fb", "out", "vref", "xugen_vs", "xugen_ng", "xugen_ngf", "xugen_na", "xugen_tail", "xugen_nd", "xdac_m"}
DRAWN = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "cap_cmim"}
# fb's wiring, and at code 15 that of the steered drains, adds to the DAC's output capacitance: its
# column stands beside the resistors, pinned at the bottom
BESIDE = {"fb"}

cell_of = {}
devices = flatten(["ip/ancrel_ugen.sp", "ip/ancrel_fbdac.sp", "ip/ancrel_ref.sp"], "ancrel_ref", prefix=True, cell_of=cell_of)
for name, (kind, _, _) in devices.items():
    if kind not in DRAWN:
        raise RuntimeError(f"ancrel_ref: no way to draw {name} ({kind})")
kit = Kit("ancrel_ref", devices)
kit.short_gate_bars = True
box, via, item = kit.box, kit.via, kit.item


def named(pattern, cell):
    return [n for n in devices if cell_of[n] == cell and re.fullmatch(pattern, n)]


# ---- resistor row: Rfix at the centre of the Rset units, a dummy unit at each end
rfix = next(n for n, (k, pins, _) in devices.items() if k == "rhigh" and set(pins[:2]) == {"out", "fb"})
size = (devices[rfix][2]["w"], devices[rfix][2]["l"])
rset = [n for n, (k, _, v) in devices.items() if k == "rhigh" and n != rfix and (v["w"], v["l"]) == size]
other_r = [n for n, (k, _, _) in devices.items() if k == "rhigh" and n != rfix and n not in rset]
half = len(rset) // 2
resistors = other_r + [f"DUMMY={rfix}"] + rset[:half] + [rfix] + rset[half:] + [f"DUMMY={rfix}"]

# ---- DAC array: each group in point-symmetric pairs about the centre, the reference nearest it
DAC_COLUMNS = 4
groups = {}
for n in named(r"XMR\d+|XM\d[A-Z]", "ancrel_fbdac"):
    groups.setdefault("XMR" if n.startswith("XMR") else n[:3], []).append(n)
units = sum(len(g) for g in groups.values())
dac_rows = -(-units // DAC_COLUMNS)
slots = [(r, c) for r in range(dac_rows) for c in range(DAC_COLUMNS)]
centre = ((dac_rows - 1) / 2, (DAC_COLUMNS - 1) / 2)
# a column pitch (43 um) is about 3 row pitches
slots.sort(key=lambda s: (abs(s[0] - centre[0]) ** 2 + (3 * (s[1] - centre[1])) ** 2, s))
pairs, seen = [], set()
for s in slots:
    if s not in seen:
        mirror = (dac_rows - 1 - s[0], DAC_COLUMNS - 1 - s[1])
        pairs.append((s, mirror))
        seen |= {s, mirror}
queue, odd = [], []
for key in sorted(groups, key=lambda k: (k != "XMR", len(groups[k]))):
    members = groups[key]
    queue += [(members[i], members[i + 1]) for i in range(0, len(members) - 1, 2)]
    odd += members[len(members) // 2 * 2:]
queue = [(odd[i], odd[i + 1] if i + 1 < len(odd) else None) for i in range(0, len(odd), 2)] + queue
owner = {}
for (a, b), (first, second) in zip(pairs, queue):
    owner[a], owner[b] = first, second
dummy_unit = f"DUMMY={next(iter(groups['XMR']))}"
dac_array = [("n", [dummy_unit] + [owner.get((r, c)) or dummy_unit for c in range(DAC_COLUMNS)] + [dummy_unit])
             for r in range(dac_rows)]

# ---- OTA pair in common centroid (ABBA over BAAB), generator units, DAC cascodes
pair_a = ["DUMMY=XM1/4", "XM1/4", "XM2/4", "XM2/4", "XM1/4", "DUMMY=XM1/4"]
pair_b = ["DUMMY=XM1/4", "XM2/4", "XM1/4", "XM1/4", "XM2/4", "DUMMY=XM1/4"]
precision = [n for n in ("XP1", "XP2", "XP0", "XP3", "XP4") if n in devices]
copies = sorted((n for n in named(r"XP\d+", "ancrel_ugen") if n not in precision), key=lambda n: int(n[2:]))
# each bias copy with its cascode beside it, the device whose source is its drain
cascode_of = {}
for n in copies:
    drain = devices[n][1][0]
    cascode_of[n] = [c for c, (k, pins, _) in devices.items() if k == devices[n][0] and pins[2] == drain][:1]
# DAC cascodes grouped by their drain, each bit's steering pair beside its group: the steered drains'
# wiring is on fb at code 15
cascodes = sorted(named(r"XCR\d+|XC\d[A-Z]", "ancrel_fbdac"), key=lambda n: devices[n][1][0])
cascode_row = []
for n in cascodes:
    cascode_row.append(n)
    drain = devices[n][1][0]
    if n == cascodes[-1] or devices[cascodes[cascodes.index(n) + 1]][1][0] != drain:
        cascode_row += [s for s, (k, pins, _) in devices.items()
                        if k.startswith("sg13") and pins[2] == drain and s not in cascodes]
caps = [n for n, (k, _, _) in devices.items() if k == "cap_cmim"]

# ---- every other device in generic rows, in the schematic's order
placed = set(resistors) | {n for g in groups.values() for n in g} | {"XM1", "XM2"} | set(precision) | set(copies)
placed |= set(cascode_row) | set(caps) | {c for pair in cascode_of.values() for c in pair}
ROW_WIDTH = 230.0


def fill(names):
    """Rows of at most ROW_WIDTH, in the order given."""
    rows, row, width = [], [], 0.0
    for n in names:
        w = item(n)[1].width() + 1.0
        if row and width + w > ROW_WIDTH:
            rows.append(row)
            row, width = [], 0.0
        row.append(n)
        width += w
    return rows + ([row] if row else [])


def generic(kind):
    names = [n for n, (k, _, _) in devices.items() if n not in placed and k == kind]
    return fill(sorted(names, key=lambda n: not BESIDE & set(devices[n][1][:3])))


copy_rows = fill([n for c in copies for n in [c] + cascode_of[c]])
rows = dac_array + [("n", cascode_row)] + [("n", r) for r in generic("sg13_hv_nmos")]
rows += [("n", pair_a), ("n", pair_b)] + [("p", r) for r in copy_rows] + [("p", precision)]
rows += [("p", r) for r in generic("sg13_hv_pmos")]
rows = [(kind, tokens) for kind, tokens in rows if tokens]


# ---- nets: quiet ones (supplies, biases, static logic) between the sensitive ones
cap_nets = {net for n in caps for net in devices[n][1][:2]}
nets = sorted({n for _, pins, _ in devices.values() for n in pins} | set(PORTS), key=lambda n: (n not in POWER, n))
quiet = [n for n in nets if n not in SENSITIVE]
loud = [n for n in nets if n in SENSITIVE]
ORDER = [n for pair in zip(quiet, loud) for n in pair] + quiet[len(loud):] + loud[len(quiet):]


def width_of(net):
    return 0.6 if net in POWER else 0.3


def spacing(net, other):
    # wider beside sensitive nets: long parallel runs couple about 0.1 fF/um at 0.3 um
    both = {net, other}
    return 1.2 if both <= SENSITIVE else 0.6 if both & (SENSITIVE | POWER) else 0.3


def plan(nets):
    """Track centres from the channel's bottom, and its height."""
    ys, yy, last = {}, 0.3, None
    for net in sorted(nets, key=ORDER.index):
        if last is not None:
            yy += spacing(net, last)
        ys[net], yy, last = yy + width_of(net) / 2, yy + width_of(net), net
    return ys, yy + 0.3


# ---- resistor column: each unit turned so that it meets its neighbour at the same end
RGAP = 1.0
column, x, last = [], 0.0, None
for token in resistors:
    cell, body, terms = item(token)
    (xb, yb, _, bottom), (xt, yt, _, top_net) = terms
    if last and (top_net == last[0] or bottom == last[1]):
        bottom, top_net = top_net, bottom
    dx = x - body.left
    column.append((token, cell, dx, [(xb + dx, yb, "down", bottom), (xt + dx, yt, "up", top_net)]))
    last, x = (bottom, top_net), x + body.width() + RGAP
column_right = x - RGAP
# join neighbours' heads on Metal1 where they share a net at the same end
straps = []
for (_, _, _, a), (_, _, _, b) in zip(column, column[1:]):
    for end in (0, 1):
        if a[end][3] == b[end][3]:
            straps.append((a[end][0], b[end][0], a[end][1], a[end][3]))
pins_on = {}
for kind, pins, _ in devices.values():
    for net in pins[:3] if kind.startswith("sg13") else pins[:2]:
        pins_on[net] = pins_on.get(net, 0) + 1
local = {net for *_, net in straps if pins_on[net] == 2 and net not in PORTS}

# ---- build the rows
GAP = 1.0
built_rows = []
for kind, tokens in rows:
    built = [(t, *item(t)) for t in tokens]
    built_rows.append((kind, built, sum(b[2].width() for b in built) + GAP * (len(built) - 1)))
ROW_RIGHT = column_right + 6.0 + max(width for *_, width in built_rows)
print(f"ancrel_ref: {len(devices)} devices, {len(resistors)} resistor units, {len(rows)} rows")

# ---- place rows, right-aligned, with a gate channel below and a source/drain channel above each;
# a substrate or well tie strip runs under every row
channels, routes, row_ys = [], [], []
y = 0.0
for index, (kind, built, width) in enumerate(built_rows):
    supply = "vss" if kind == "n" else "vddh"
    nets_here = {t[3] for _, _, _, ts in built for t in ts if t[0] != "shape"}
    # fb's devices and the cascodes under them from the left, the other rows from the right
    from_left = BESIDE & nets_here or built[0][0] in cascodes
    row_left = column_right + 6.0 if from_left else ROW_RIGHT - width
    strip_left = row_left - 2.5
    down = [(t[0], t[1], t[3]) for _, _, _, ts in built for t in ts if t[0] != "shape" and t[2] == "down"]
    gate_nets = {t[2] for t in down} | {supply}
    if index == 0:
        gate_nets |= {c[3][0][3] for c in column if c[3][0][3] not in local}
    channels.append({"nets": gate_nets, "y": y})
    y += plan(gate_nets)[1] + 1.0
    row_y, dev_y = y, y + 2.0
    if index == 0:
        column_y = row_y + 1.0
    tap = kit.pcell("ptap1" if kind == "n" else "ntap1", w=f"{ROW_RIGHT - strip_left:.3f}u", l="1u")
    kit.place(tap, strip_left, row_y)
    box("m1", strip_left, row_y, ROW_RIGHT, row_y + 1.0)
    routes.append((strip_left + 0.5, row_y + 0.5, "down", supply, len(channels) - 1))
    x, top_edge = row_left, dev_y
    for token, cell, active, ts in built:
        dx, dy = x - active.left, dev_y - active.bottom
        kit.place(cell, dx, dy)
        for term in ts:
            if term[0] == "shape":
                for layer, a, b, c, d in term[1]:
                    box(layer, a + dx, b + dy, c + dx, d + dy)
            else:
                side = term[2]
                routes.append((term[0] + dx, term[1] + dy, side, term[3], len(channels) - (side == "down")))
        extent = active.moved(pya.DVector(dx, dy))
        top_edge = max([top_edge, extent.top] + [t[1] + dy + 0.3 for t in ts if t[0] != "shape"])
        x = extent.right + GAP
    # thick oxide over the row, one NWell over a pmos row
    box("tgo", strip_left - 0.7, row_y - 0.8, ROW_RIGHT + 0.7, top_edge + 0.8)
    if kind == "p":
        box("nwell", strip_left - 1.0, row_y - 1.0, ROW_RIGHT + 1.0, top_edge + 1.0)
    y = top_edge + 1.0
    up_nets = {t[3] for _, _, _, ts in built for t in ts if t[0] != "shape" and t[2] == "up"}
    channels.append({"nets": up_nets, "y": y})
    y += plan(up_nets)[1]
    row_ys.append(row_y)

# ---- resistor column from the first row up, its top heads in a channel of their own
column_top = column_y
for token, cell, dx, terms in column:
    kit.place(cell, dx, column_y)
    for tx, ty, side, net in terms:
        column_top = max(column_top, column_y + ty + 0.5)
        if net not in local:
            routes.append((tx, column_y + ty, side, net, 0 if side == "down" else len(channels)))
for x0, x1, ty, _ in straps:
    box("m1", x0, column_y + ty - 0.13, x1, column_y + ty + 0.13)
y = max(y, column_top + 1.0)
channels.append({"nets": {r[3] for r in routes if r[4] == len(channels)}, "y": y})
y += plan(channels[-1]["nets"])[1]

# ---- capacitors over the rows, one above the other, wired in Metal5 and TopMetal1 (used nowhere else)
cap_places, cy = [], row_ys[0]
for name in caps:
    _, (top_net, bottom_net), values = devices[name]
    cell = kit.pcell("cmim", w=values["w"], l=values["l"])
    cx = column_right + 6.0 if BESIDE & {top_net, bottom_net} else ROW_RIGHT - um(values["w"]) - 3.0
    kit.place(cell, cx, cy)
    cap_places.append((top_net, bottom_net, cx, cy))
    cy += um(values["l"]) + 8.0

# ---- spine: one Metal4 column per port or capacitor net, right of the rows
label_y = y + 2.0
track_ys = [{net: ch["y"] + offset for net, offset in plan(ch["nets"])[0].items()} for ch in channels]
uses = {}
for rx, ry, side, net, index in routes:
    uses.setdefault(net, set()).add(index)
spine_nets = sorted((set(PORTS) | cap_nets) - BESIDE, key=ORDER.index)
spine_x, xx, last = {}, ROW_RIGHT + 4.0, None
for net in spine_nets:
    if last is not None:
        # 0.6 um at least: the spine runs the whole height
        xx += max(spacing(net, last), 1.0 if (POWER | cap_nets) & {net, last} else 0.6)
    w = 2.0 if net in POWER else 0.3
    spine_x[net], xx, last = xx + w / 2, xx + w, net
spine_right = xx

# ---- a net in several channels that is no port gets a Metal4 column of its own among the rows
local_x = {net: column_right + 3.0 + 0.8 * i for i, net in enumerate(sorted(BESIDE))}
taken = [(x0, -1.0, label_y) for x0 in local_x.values()]
for net in sorted(uses, key=ORDER.index):
    if net in spine_x or net in local_x or len(uses[net]) < 2:
        continue
    xs = sorted(r[0] for r in routes if r[3] == net)
    low, high = min(track_ys[i][net] for i in uses[net]), max(track_ys[i][net] for i in uses[net])
    cx = xs[len(xs) // 2]
    while any(abs(cx - x0) < 0.8 and low < y1 + 0.5 and y0 < high + 0.5 for x0, y0, y1 in taken):
        cx += 0.8
    taken.append((cx, low, high))
    local_x[net] = cx
    box("m4", cx - 0.15, low - 0.3, cx + 0.15, high + 0.3)
print(f"ancrel_ref: {len(channels)} channels, {len(spine_nets)} spine columns, {len(local_x)} local columns")

# ---- tracks: one Metal3 track per net in each channel, Metal2 straps from the pads
spans = {net: [] for net in spine_nets + sorted(BESIDE)}
for index, ys in enumerate(track_ys):
    for net, ty in ys.items():
        w = width_of(net)
        xs = [r[0] for r in routes if r[4] == index and r[3] == net]
        column_x = {**spine_x, **local_x}.get(net)
        ends = xs if column_x is None else xs + [column_x]
        # at least 0.6 um long (M3.d)
        left, right = min(ends) - 0.15, max(max(ends) + 0.15, min(ends) + 0.45)
        box("m3", left, ty - w / 2, right, ty + w / 2)
        if column_x is None:
            continue
        via("v3", column_x, ty)
        if net in spans:
            spans[net].append(ty)
for rx, ry, side, net, index in routes:
    ty = track_ys[index][net]
    box("m1", rx - 0.15, ry - 0.15, rx + 0.15, ry + 0.15)
    via("v1", rx, ry)
    box("m2", rx - 0.15, min(ry, ty) - 0.15, rx + 0.15, max(ry, ty) + 0.15)
    via("v2", rx, ty)

# ---- capacitor plates: bottom in Metal5 to its column, top in TopMetal1 through TopVia1 and Via4
columns = {**spine_x, **local_x}
for top_net, bottom_net, cx, cy in cap_places:
    sx = columns[bottom_net]
    box("m5", cx, cy + 2.0, sx + (0.6 if sx > cx else -0.6), cy + 4.0)
    for vy in (cy + 2.5, cy + 3.0, cy + 3.5):
        via("v4", sx, vy)
    spans[bottom_net] += [cy + 2.5, cy + 3.5]
    sx = columns[top_net]
    box("tm1", cx + 10.0, cy + 12.0, sx + (1.5 if sx > cx else -1.5), cy + 16.0)
    box("m5", sx - 1.0, cy + 12.5, sx + 1.0, cy + 15.5)
    box("tv1", sx - 0.21, cy + 14.0 - 0.21, sx + 0.21, cy + 14.0 + 0.21)
    via("v4", sx, cy + 13.0)
    via("v4", sx, cy + 15.0)
    spans[top_net] += [cy + 13.0, cy + 15.0]

# ---- draw the columns, ports labelled at the top, fb's at the bottom
for net in sorted(BESIDE):
    box("m4", local_x[net] - 0.15, -1.0, local_x[net] + 0.15, max(spans[net]) + 0.3)
    kit.pin(net, local_x[net] - 0.15, -1.0, local_x[net] + 0.15, 0.0)
for net in spine_nets:
    w = 2.0 if net in POWER else 0.3
    margin = 1.0 if net in POWER else 0.3
    low = min(spans[net]) - margin if spans[net] else label_y - 2
    high = label_y + 1.0 if net in PORTS else max(spans[net]) + margin
    box("m4", spine_x[net] - w / 2, low, spine_x[net] + w / 2, high)
    if net in PORTS:
        kit.pin(net, spine_x[net] - w / 2, label_y, spine_x[net] + w / 2, label_y + 1.0)

# ---- substrate-tie guard ring on Metal1, tied to vss at the vss column
inner = pya.DBox(-3.0, -1.0, spine_right + 1.0, label_y + 2.0)
vx = spine_x["vss"]
box("m4", vx - 1.0, label_y + 1.0, vx + 1.0, inner.top + 1.0)
kit.guard_ring(inner, vx, sides="bottom top left right", inset=0.5)
kit.write(OUT)
