# ANCREL core layout
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = globals().get("out") or os.path.join(ROOT, "build/layout/ancrel_core.gds")
PORTS = "vddh vss inp fb out cal calb cca ccb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ibea ibtrm".split()
POWER = {"vddh", "vss", "out"}

# layers (GDS number, datatype)
L = {name: (num, dt) for name, num, dt in [
    ("activ", 1, 0), ("poly", 5, 0), ("cont", 6, 0), ("m1", 8, 0), ("m2", 10, 0), ("v1", 19, 0), ("v2", 29, 0), ("m3", 30, 0), ("nwell", 31, 0), ("tgo", 44, 0), ("v3", 49, 0), ("m4", 50, 0),
    ("m4pin", 50, 2), ("m4txt", 50, 25), ("v4", 66, 0), ("m5", 67, 0), ("tv1", 125, 0), ("tm1", 126, 0)]}


# ---- read the schematic: ea and trim devices on the core's nets
def subckts(path):
    found, name = {}, None
    text = re.sub(r"\n\+", " ", open(os.path.join(ROOT, path)).read())
    for line in text.splitlines():
        words = line.split("$")[0].split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, found[words[1]] = words[1], {"ports": words[2:], "devices": {}}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "Xx":
            plain = [w for w in words[1:] if "=" not in w]
            values = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            found[name]["devices"][words[0]] = (plain[:-1], plain[-1], values)
    return found


def um(value):
    return float(value.rstrip("u"))


cells = {**subckts("ip/ancrel_ea.sp"), **subckts("ip/ancrel_trim.sp"), **subckts("ip/ancrel_core.sp")}
devices = {}
for inst, (nodes, model, _) in cells["ancrel_core"]["devices"].items():
    if model not in cells:
        continue
    rename = dict(zip(cells[model]["ports"], nodes))
    for name, (pins, kind, values) in cells[model]["devices"].items():
        devices[name] = (kind, [rename.get(p, p) for p in pins], values)

# ---- the kit's PCells
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ancrel_core")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        pid = library.layout().pcell_id(name)
        variants[key] = layout.cell(layout.add_pcell_variant(library, pid, params))
    return variants[key]


def shapes_of(cell, layer):
    boxes, it = [], cell.begin_shapes_rec(layout.layer(*L[layer]))
    while not it.at_end():
        if not it.shape().is_text():
            boxes.append(it.shape().bbox().transformed(it.trans()).to_dtype(layout.dbu))
        it.next()
    return boxes


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*L[layer])).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def fmt(value):
    return f"{round(value, 3):g}u"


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


# ---- one item: its cell, its terminals (x, y, side, net) in its own frame with Activ's corner at 0,0
def item(token, tall=1.0):
    if token in ("PTAP", "NTAP"):
        cell = pcell("ptap1" if token == "PTAP" else "ntap1", w="1u", l=fmt(tall))
        active = shapes_of(cell, "activ")[0]
        return cell, active, [(active.center().x, active.top - 0.5, "up", "vss" if token == "PTAP" else "vddh")]
    if token == "GAP":  # an empty slot the size of a unit
        return None, pya.DBox(0, 0, 20.7, 1.5), []
    if token == "DUMMY":  # the size of a pair finger
        kind, nodes, w, l, ng = "sg13_hv_pmos", ["vddh"] * 4, 10.0, 0.4, 1
    else:
        name, pieces = (token.split("/") + ["1"])[:2]
        kind, nodes, values = devices[name]
        m = int(values.get("m", "1"))
        count = m if pieces == "unit" else int(pieces)
        total_ng = int(values.get("ng", "1")) * m
        w, l, ng = um(values["w"]) * m / count, um(values["l"]), max(1, total_ng // count)
    if kind == "rhigh":
        cell = pcell("rhigh", w=fmt(w), l=fmt(l))
        body = shapes_of(cell, "poly")
        heads = sorted(shapes_of(cell, "m1"), key=lambda b: b.bottom)
        box_ = pya.DBox(body[0].left, 0, body[0].right, l)
        return cell, box_, [(heads[0].center().x, heads[0].center().y, "down", nodes[1]),
                            (heads[-1].center().x, heads[-1].center().y, "up", nodes[0])]
    cell = pcell("nmosHV" if "nmos" in kind else "pmosHV", w=fmt(w), l=fmt(l), ng=str(ng))
    active = max(shapes_of(cell, "activ"), key=lambda b: b.area())
    strips = sorted({(b.left, b.right) for b in shapes_of(cell, "m1") if b.height() > w * 0.9 / ng})
    gates = sorted({(b.left, b.right) for b in shapes_of(cell, "poly")})
    drain, gate, source = nodes[0], nodes[1], nodes[2]
    terms = [((x0 + x1) / 2, active.top - 0.15, "up", source if i % 2 == 0 else drain) for i, (x0, x1) in enumerate(strips)]
    gx = (gates[len(gates) // 2][0] + gates[len(gates) // 2][1]) / 2
    terms.append((gx, -0.38, "down", gate))
    # gate bar below Activ: contacts 0.3 um off it (Cnt.e), Metal1 0.2 um below the strips (M1.b)
    extra = [("poly", gates[0][0], -0.53, gates[-1][1], -0.17),
             ("m1", min(gates[0][0], (gates[0][0] + gates[0][1]) / 2 - 0.18), -0.56,
              max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + 0.18), -0.20)]
    for x0, x1 in gates:
        c = (x0 + x1) / 2
        extra.append(("cont", c - 0.08, -0.46, c + 0.08, -0.30))
    return cell, active, terms + [("shape", extra)]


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
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(dx, dy)))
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
cap = pcell("cmim", w="33.7u", l="33.7u")
caps = [("ccp", 30.0, row_ys[1]), ("ccn", 30.0, row_ys[1] + 42.0)]
for bottom_net, cx, cy in caps:
    top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(cx, cy)))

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


def via(layer, x, y, n=1):
    for i in range(n):
        for j in range(n):
            cx, cy = x + (i - (n - 1) / 2) * 0.5, y + (j - (n - 1) / 2) * 0.5
            box(layer, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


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
        box("m4pin", spine_x[net] - w / 2, label_y, spine_x[net] + w / 2, label_y + 1.0)
        top.shapes(layout.layer(*L["m4txt"])).insert(pya.DText(net, spine_x[net], label_y + 0.5))

# ---- substrate-tie guard ring on Metal1, tied to vss at the vss column
inner = pya.DBox(-3.0, -1.0, spine_right + 1.0, label_y + 2.0)
ring = 1.0
bars = [(inner.left - ring, inner.bottom - ring, inner.right + ring, inner.bottom),
        (inner.left - ring, inner.top, inner.right + ring, inner.top + ring),
        (inner.left - ring, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, inner.right + ring, inner.top)]
for x0, y0, x1, y1 in bars:
    tap = pcell("ptap1", w=fmt(x1 - x0), l=fmt(y1 - y0))
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x0, y0)))
    box("m1", x0, y0, x1, y1)
vx = spine_x["vss"]
box("m4", vx - 1.0, label_y + 1.0, vx + 1.0, inner.top + ring)
for layer in ("m2", "m3"):
    box(layer, vx - 1.0, inner.top + 0.1, vx + 1.0, inner.top + ring - 0.1)
for layer in ("v1", "v2", "v3"):
    for i in range(3):
        via(layer, vx - 0.5 + i * 0.5, inner.top + ring / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"ancrel_core: {bbox.width():.1f} x {bbox.height():.1f} um = {bbox.area():.0f} um2, written to {OUT}")
