# ANCREL core layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import ROOT, Kit, flatten  # noqa: E402

OUT = globals().get("out") or os.path.join(ROOT, "build/layout/ancrel_core.gds")
PORTS = "vddh vss inp fb out cal calb cca ccb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ibea ibtrm".split()
POWER = {"vddh", "vss", "out"}

devices = flatten(["ip/ancrel_ea.sp", "ip/ancrel_trim.sp", "ip/ancrel_core.sp"], "ancrel_core")
kit = Kit("ancrel_core", devices)
pcell, box, via, item = kit.pcell, kit.box, kit.via, kit.item


# ---- rows: NAME/k is one of k equal pieces of a device, DUMMY a pmos dummy tied to vddh
# pair rows in common centroid (ABAB over BABA); sinks, cascodes and mirror halves as ABBA
TRIM_COLUMNS, TRIM_ROWS = 6, 18
pair_a = ["DUMMY"] + ["XMP1m/6", "XMP1p/6"] * 3 + ["DUMMY"]
pair_b = ["DUMMY"] + ["XMP1p/6", "XMP1m/6"] * 3 + ["DUMMY"]
ea_rows = [
    ("n", ["PTAP", "XMNO/2", "PTAP", "XMNO/2", "PTAP", "XRZp", "XRZn", "PTAP", "XMNBT", "XMNA", "XMNB2", "XMNB1",
           "PTAP", "XMNB/2", "XMNB/2", "XMNS1", "PTAP", "XMNR2", "XMNR1", "XMNAB", "XMNF", "PTAP", "XTGpn", "XTGnn",
           "XPCn", "PTAP", "XSN0", "XSP0", "XSN1", "XSP1", "XSN2", "XSP2", "PTAP", "XSN3", "XSP3", "XSN4", "XSP4",
           "XSN5", "XSP5", "PTAP", "XMN3m/2", "XMN3p/2", "XMN3p/2", "XMN3m/2", "PTAP", "XMN4m/2", "XMN4p/2",
           "XMN4p/2", "XMN4m/2", "PTAP"]),
    ("p", ["NTAP", "XMPO/2", "NTAP", "XMPO/2", "NTAP", "XMPR1", "NTAP", "XMPB", "XMPC", "XMPD", "XMPB2", "XMPS1",
           "NTAP", "XMPR2", "XMPAB", "XMPF", "XTGpp", "XTGnp", "XPCp", "NTAP", "XMP6m/2", "XMP6p/2", "XMP6p/2",
           "XMP6m/2", "NTAP", "XMP5m/2", "XMP5p/2", "XMP5p/2", "XMP5m/2", "NTAP"]),
    ("p", ["NTAP", "XMPT/2", "NTAP"] + pair_a + ["NTAP"]),
    ("p", ["NTAP", "XMPT/2", "NTAP"] + pair_b + ["NTAP"]),
    ("n", ["PTAP", "XMS1", "XMS2", "PTAP"]),
]

# ---- trim units: point-symmetric pairs about the array centre, bit 0 and the diode nearest the centre
slots = [(r, c) for r in range(TRIM_ROWS) for c in range(TRIM_COLUMNS)]
centre = ((TRIM_ROWS - 1) / 2, (TRIM_COLUMNS - 1) / 2)
# rank by distance from the centre: a column pitch (23.7 um) is about 2.7 row pitches
slots.sort(key=lambda s: (abs(s[0] - centre[0]) ** 2 + (2.7 * (s[1] - centre[1])) ** 2, s))
pairs, seen = [], set()
for s in slots:
    if s not in seen:
        mirror = (TRIM_ROWS - 1 - s[0], TRIM_COLUMNS - 1 - s[1])
        pairs.append((s, mirror))
        seen |= {s, mirror}
owner = {}
diode_pairs = (int(devices["XMD"][2]["m"]) - 1) // 2  # the diode is odd: one unit pairs with bit 0
queue = [("XMD", "XMU0")] + [("XMD",) * 2] * diode_pairs + [("XMU5",) * 2] * 16 + [("XMU4",) * 2] * 8 + [("XMU3",) * 2] * 4
queue += [("XMU2",) * 2] * 2 + [("XMU1",) * 2]
for (a, b), (first, second) in zip(pairs, queue):
    owner[a], owner[b] = first, second
trim_rows = []
for r in range(TRIM_ROWS):
    items = ["PTAP"]
    for c in range(TRIM_COLUMNS):
        items += [f"{owner[(r, c)]}/unit" if (r, c) in owner else "GAP", "PTAP"]
    trim_rows.append(("n", items))
rows = trim_rows + ea_rows


# ---- nets: quiet ones (supplies, biases, static logic) between the sensitive ones
SENSITIVE = {"tp", "tn", "fb", "inp", "inm", "gp", "gn", "ccp", "ccn", "rzp", "rzn", "x", "y", "a", "vdda", "cs"}
nets = sorted({n for _, pins, _ in devices.values() for n in pins} | set(PORTS), key=lambda n: (n not in POWER, n))
quiet = [n for n in nets if n not in SENSITIVE]
loud = [n for n in nets if n in SENSITIVE]
ORDER = [n for pair in zip(quiet, loud) for n in pair] + quiet[len(loud):]


def width_of(net, heavy):
    # 2 um where the output devices' 1 mA flows
    if net in POWER:
        return 2.0 if heavy else 0.6
    return 0.3


def spacing(net, other):
    # wider beside sensitive nets: long parallel runs couple about 0.1 fF/um at 0.3 um
    both = {net, other}
    return 1.2 if both <= SENSITIVE else 0.6 if both & (SENSITIVE | POWER) else 0.3


def plan(nets, heavy):
    """Track centres from the channel's bottom, and its height."""
    ys, yy, last = {}, 0.3, None
    for net in sorted(nets, key=ORDER.index):
        if last is not None:
            yy += spacing(net, last)
        w = width_of(net, heavy)
        ys[net], yy, last = yy + w / 2, yy + w, net
    return ys, yy + 0.3


# ---- place rows, right-aligned, with a gate channel below and a source/drain channel above each
GAP = 1.0
built_rows = []
for kind, tokens in rows:
    # ties as tall as the row's tallest device
    tall = max([1.0] + [item(t)[1].height() for t in tokens if t not in ("PTAP", "NTAP", "GAP")])
    built = [(t, *item(t, tall)) for t in tokens]
    gaps = [2.0 if t.startswith("XRZ") else GAP for t in tokens[:-1]]
    built_rows.append((kind, tokens, built, sum(b[2].width() for b in built) + sum(gaps)))
ROW_RIGHT = max(width for *_, width in built_rows)
print(f"ancrel_core: {len(devices)} devices, placing {len(rows)} rows")

y, channels, routes, row_ys = 0.0, [], [], []
for kind, tokens, built, width in built_rows:
    heavy = any(t.startswith(("XMPO", "XMNO")) for t in tokens)
    terms = [t for _, _, _, ts in built for t in ts if t[0] != "shape"]
    gate_channel = {"nets": {t[3] for t in terms if t[2] == "down"}, "y": y, "heavy": heavy}
    y += plan(gate_channel["nets"], heavy)[1] + 1.0
    row_y, x = y, ROW_RIGHT - width
    actives, height = [], 0.0
    for token, cell, active, ts in built:
        dx, dy = x - active.left, row_y - active.bottom
        if cell is not None:
            kit.place(cell, dx, dy)
        for term in ts:
            if term[0] == "shape":
                for layer, a, b, c, d in term[1]:
                    box(layer, a + dx, b + dy, c + dx, d + dy)
            else:
                routes.append((term[0] + dx, term[1] + dy, term[2], term[3], len(channels)))
        extent = active.moved(pya.DVector(dx, dy))
        top_edge = max([extent.top] + [t[1] + dy + 0.3 for t in ts if t[0] != "shape"])
        height = max(height, top_edge - row_y)
        if token not in ("PTAP", "NTAP", "GAP") and devices.get(token.split("/")[0], ("",))[0] != "rhigh":
            actives.append(extent)
        x = extent.right + (2.0 if token.startswith("XRZ") else GAP)
    # thick oxide over the row's transistors, one NWell over a pmos row
    if actives:
        left, right = min(a.left for a in actives), max(a.right for a in actives)
        box("tgo", left - 0.7, row_y - 0.8, right + 0.7, row_y + height + 0.8)
    if kind == "p":
        box("nwell", ROW_RIGHT - width - 1.0, row_y - 1.0, ROW_RIGHT + 1.0, row_y + height + 1.0)
    y = row_y + height + 1.0
    sd_channel = {"nets": {t[3] for t in terms if t[2] == "up"}, "y": y, "heavy": heavy}
    y += plan(sd_channel["nets"], heavy)[1]
    channels.append((gate_channel, sd_channel))
    row_ys.append(row_y)

# ---- compensation capacitors over the trim array, wired in Metal5 and TopMetal1 (used nowhere else)
# the size is the schematic's (both capacitors alike)
cc = next(v for n, (k, pins, v) in devices.items() if k == "cap_cmim")
cap = pcell("cmim", w=cc["w"], l=cc["l"])
caps = [("ccp", 30.0, row_ys[1]), ("ccn", 30.0, row_ys[1] + 42.0)]
for bottom_net, cx, cy in caps:
    kit.place(cap, cx, cy)

# ---- spine: one Metal4 column per net, right of the rows
def track_ys(ch):
    return {net: ch["y"] + offset for net, offset in plan(ch["nets"], ch["heavy"])[0].items()}


right_edge = ROW_RIGHT + 4.0
# a net in one channel only, and no port, keeps to its channel
uses = [n for g, s in channels for n in list(g["nets"]) + list(s["nets"])]
spine_nets = sorted({n for n in uses if uses.count(n) > 1} | set(PORTS) | {"ccp", "ccn", "out"}, key=ORDER.index)
spine_x, xx, last = {}, right_edge, None
for net in spine_nets:
    if last is not None:
        xx += max(spacing(net, last), 1.0 if POWER & {net, last} else 0)
    w = 2.0 if net in POWER else 0.3
    spine_x[net], xx, last = xx + w / 2, xx + w, net
spine_right = xx


# ---- tracks: one Metal3 track per net in each channel, Metal2 straps from the pads
print(f"ancrel_core: routing {2 * len(channels)} channels to {len(spine_nets)} spine columns")
spans = {net: [] for net in spine_nets}
for index, (gate_ch, sd_ch) in enumerate(channels):
    for ch, side in ((gate_ch, "down"), (sd_ch, "up")):
        ys = track_ys(ch)
        for net, ty in ys.items():
            w = width_of(net, ch["heavy"])
            xs = [r[0] for r in routes if r[4] == index and r[2] == side and r[3] == net]
            if net not in spine_x:
                box("m3", min(xs) - 0.15, ty - w / 2, max(xs) + 0.15, ty + w / 2)
                continue
            box("m3", min(xs) - 0.15, ty - w / 2, spine_x[net] + max(w, 0.3) / 2, ty + w / 2)
            spans[net].append(ty)
            via("v3", spine_x[net], ty, 3 if w >= 2.0 else 1)
        for rx, ry, rside, net, ri in routes:
            if ri != index or rside != side:
                continue
            ty = ys[net]
            box("m1", rx - 0.15, ry - 0.15, rx + 0.15, ry + 0.15)
            via("v1", rx, ry)
            box("m2", rx - 0.15, min(ry, ty) - 0.15, rx + 0.15, max(ry, ty) + 0.15)
            via("v2", rx, ty)
for bottom_net, cx, cy in caps:
    # bottom plate: Metal5 to its column, Via4 down
    sx = spine_x[bottom_net]
    box("m5", cx, cy + 2.0, sx + 0.6, cy + 4.0)
    for vy in (cy + 2.5, cy + 3.0, cy + 3.5):
        via("v4", sx, vy)
    spans[bottom_net] += [cy + 2.5, cy + 3.5]
    # top plate: TopMetal1 to the out column, TopVia1 and Via4 down
    sx = spine_x["out"]
    box("tm1", cx + 10.0, cy + 12.0, sx + 1.5, cy + 16.0)
    box("m5", sx - 1.0, cy + 12.5, sx + 1.0, cy + 15.5)
    box("tv1", sx - 0.21, cy + 14.0 - 0.21, sx + 0.21, cy + 14.0 + 0.21)
    via("v4", sx - 0.5, cy + 13.0)
    via("v4", sx + 0.5, cy + 13.0)
    via("v4", sx - 0.5, cy + 15.0)
    via("v4", sx + 0.5, cy + 15.0)
    box("m4", sx - 1.0, cy + 12.5, sx + 1.0, cy + 15.5)
    spans["out"].append(cy + 14.0)

# ---- draw the columns, ports labelled at the top
label_y = y + 2.0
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
kit.guard_ring(inner, vx, sides="bottom top left right")
kit.write(OUT)
