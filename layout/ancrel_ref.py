# ANCREL reference layout
import itertools
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import ROOT, Kit, flatten, fmt, subckts, um  # noqa: E402

OUT = globals().get("out") or os.path.join(ROOT, "build/layout/ancrel_ref.gds")
PORTS = subckts("ip/ancrel_ref.sp")["ancrel_ref"]["ports"]
POWER = {"vddh", "vss"}
# shielded: each track has a VSS track on both sides in its channel
SHIELDED = {"idac", "xdac_m", "xugen_nd", "xugen_ng", "xugen_ngf", "xugen_na", "xugen_vs", "xugen_tail", "xugen_vbn"}
# spaced: wider gaps only, since a shield would add to fb's capacitance budget
SPACED = {"fb", "out", "vref"}
# fb and the steered drains, which are on fb at code 15: 1.5 um from any other track
FB_SIDE = {"fb", "xdac_d0", "xdac_d1", "xdac_d2", "xdac_d3"}
SPACED |= FB_SIDE
SENSITIVE = SHIELDED | SPACED
CODE = re.compile(r"s\d|xdac_s\db|xdac_d\d")
DRAWN = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "cap_cmim"}
# fb's column runs between the rows and the spine from the resistor block's channel, pinned there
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


def is_code(name):
    """A switch or inverter: a transistor with its gate or drain on a code line."""
    kind, pins, _ = devices[name]
    return kind.startswith("sg13") and any(CODE.fullmatch(net) for net in pins[:2])


# ---- resistor block: Rfix at the centre of the Rset units, a dummy unit at each end, the small
# resistors beyond the right dummy
rfix = next(n for n, (k, pins, _) in devices.items() if k == "rhigh" and set(pins[:2]) == {"out", "fb"})
size = (devices[rfix][2]["w"], devices[rfix][2]["l"])
rset = [n for n, (k, _, v) in devices.items() if k == "rhigh" and n != rfix and (v["w"], v["l"]) == size]
other_r = [n for n, (k, _, _) in devices.items() if k == "rhigh" and n != rfix and n not in rset]
half = len(rset) // 2
resistors = [f"DUMMY={rfix}"] + rset[:half] + [rfix] + rset[half:] + [f"DUMMY={rfix}"] + other_r


# Each resistor is drawn as an even number of straight segments in series, side by side and
# joined on Metal1 at alternate ends, so that both of its ends meet the block's channel at the
# top; LVS joins the segments into one resistor. The kit's bent rhigh is not used: its model
# counts a bend as about half the length that LVS counts.
SEGMENTS = 4
RGAP = 1.0
# neighbours of one size closer, their implant and salicide blocks joined across the gap
SEGMENT_GAP = 0.4
BLOCKS = [(14, 0), (7, 0), (111, 0), (28, 0)]  # pSD, nSD, EXTBlock, SalBlock
BLOCK_LEFT, BLOCK_BOTTOM = 6.0, 1.0


def segment(w, l):
    """A straight rhigh: its cell, its poly's left and right, its bottom and top heads' centres."""
    cell = kit.pcell("rhigh", w=fmt(w), l=fmt(l))
    poly = kit.shapes_of(cell, "poly")
    heads = sorted(kit.shapes_of(cell, "m1"), key=lambda b: b.bottom)
    return cell, min(b.left for b in poly), max(b.right for b in poly), (heads[0].center(), heads[-1].center())


def segment_length(w, l, count):
    """Equal segments whose sum has the resistance of one piece of length l. Each further segment
    adds two heads, rzspec / w each in the kit's model (80 ohm um), about 0.12 um of body at
    1360 ohm/sq, so the segments are shortened by that much (on the 5 nm grid), unless that
    would take more than 0.5 % off l (LVS allows 1 %)."""
    head = 2 * 80.0 / w * (w - 0.04) / 1360.0
    cut = (count - 1) * head if (count - 1) * head <= 0.005 * l else 0.0
    return round((l - cut) / count / 0.005) * 0.005


unit_length = um(size[1]) / SEGMENTS
built_block = []
for token in resistors:
    name = token.split("=")[-1]
    _, nodes, values = devices[name]
    w, l = um(values["w"]), um(values["l"])
    count = SEGMENTS if token not in other_r else next(n for n in range(2, 99, 2) if l / n <= unit_length)
    nets = ["vss", "vss"] if token.startswith("DUMMY=") else nodes[:2]
    built_block.append((token, segment(w, segment_length(w, l, count)), count, nets))
block_top = BLOCK_BOTTOM + max(cell.dbbox().height() for _, (cell, *_), _, _ in built_block)
block, joints, end, last, last_cell, last_x = [], [], None, None, None, 0.0
for index, (token, (cell, left, right, (bottom, top)), count, (left_net, right_net)) in enumerate(built_block):
    # turned to meet the previous resistor, or else the next one, at the same net
    following = built_block[index + 1][3] if index + 1 < len(built_block) else []
    if left_net != last and (right_net == last or left_net in following):
        left_net, right_net = right_net, left_net
    # fb leaves on the right, next to its column
    if token == rfix and left_net in BESIDE:
        left_net, right_net = right_net, left_net
    dy = block_top - cell.dbbox().top
    # neighbours of one size at the segments' own pitch, so that every Rset-sized segment has the
    # same neighbours
    same = cell is last_cell
    start = BLOCK_LEFT if end is None else end + (SEGMENT_GAP if same else RGAP)
    xs = [start - left + i * (right - left + SEGMENT_GAP) for i in range(count)]
    for i, dx in enumerate(xs):
        kit.place(cell, dx, dy)
        if i:
            joint = bottom if i % 2 else top
            joints.append((xs[i - 1] + joint.x, dx + joint.x, dy + joint.y))
        # the joining blocks overlap both neighbours, so that no notch is left beside their heads
        if i or same:
            before = xs[i - 1] if i else last_x
            for layer in BLOCKS:
                found = cell.dbbox_per_layer(kit.layout.layer(*layer))
                kit.top.shapes(kit.layout.layer(*layer)).insert(
                    pya.DBox(before + found.right - 0.3, dy + found.bottom, dx + found.left + 0.3, dy + found.top))
    heads = [(xs[0] + top.x, dy + top.y, left_net), (xs[-1] + top.x, dy + top.y, right_net)]
    block.append((cell, heads))
    last, last_cell, last_x, end = right_net, cell, xs[-1], xs[-1] + right
block_right = end
# join neighbours' heads on Metal1 where they share a net
straps = []
for (_, a), (_, b) in zip(block, block[1:]):
    if a[1][2] == b[0][2] and abs(a[1][1] - b[0][1]) < 0.01:
        straps.append((a[1][0], b[0][0], a[1][1], a[1][2]))
pins_on = {}
for kind, pins, _ in devices.values():
    for net in pins[:3] if kind.startswith("sg13") else pins[:2]:
        pins_on[net] = pins_on.get(net, 0) + 1
local = {net for *_, net in straps if pins_on[net] == 2 and net not in PORTS}
heads = [h for _, pair in block for h in pair if h[2] not in local]
print(f"ancrel_ref: resistor block {block_right - BLOCK_LEFT:.1f} x {block_top - BLOCK_BOTTOM:.1f} um, "
      f"units in {SEGMENTS} segments, {len(heads)} heads to its channel")


# ---- DAC array: point-symmetric pairs of slots, shared out so that each bit's and the
# reference's first and second moments match the reference's as closely as the counts allow
DAC_ROWS, DAC_COLUMNS = 5, 5
DAC_PITCH = (41.7, 13.0)  # column and row pitch (um) that weigh the moments
groups = {}
for n in named(r"XMR\d+|XM\d[A-Z]", "ancrel_fbdac"):
    groups.setdefault("XMR" if n.startswith("XMR") else n[:3], []).append(n)
slots = [(r - (DAC_ROWS - 1) / 2, c - (DAC_COLUMNS - 1) / 2) for r in range(DAC_ROWS) for c in range(DAC_COLUMNS)]
odd = [key for key, members in groups.items() if len(members) % 2]
if len(odd) > 1 or (odd and (0.0, 0.0) not in slots):
    raise RuntimeError(f"ancrel_ref: no centre slot for the odd groups {odd}")
pair_slots = sorted({tuple(sorted([s, (-s[0], -s[1])])) for s in slots if s != (0.0, 0.0)})
spare = len(pair_slots) - sum(len(m) // 2 for m in groups.values())
if spare < 0:
    raise RuntimeError("ancrel_ref: the DAC array is too small")


def moments(chosen):
    """Mean y^2, x^2 and xy of the slots, in um^2."""
    points = [(r * DAC_PITCH[1], c * DAC_PITCH[0]) for pair in chosen for r, c in pair]
    return [sum(f(y, x) for y, x in points) / len(points) for f in (lambda y, x: y * y, lambda y, x: x * x, lambda y, x: x * y)]


def assign(keys, free, reference=None):
    """Best split of the free pairs over the groups in keys: each group's error in unit currents
    against the reference's moments, squared and summed. Returns (cost, {key: pairs})."""
    if not keys:
        return 0.0, {}
    key, rest = keys[0], keys[1:]
    best = (float("inf"), None)
    for chosen in itertools.combinations(free, len(groups[key]) // 2):
        m = moments(chosen) if chosen else None
        ref = m if reference is None else reference
        cost = 0.0 if reference is None or not chosen else sum((len(groups[key]) * (a - b)) ** 2 for a, b in zip(m, ref))
        if cost >= best[0]:
            continue
        left = [p for p in free if p not in chosen]
        tail_cost, tail = assign(rest, left, ref)
        if cost + tail_cost < best[0]:
            best = (cost + tail_cost, {key: chosen, **tail})
    return best


# the reference first (its moments are the target), then the bits from the largest
order = ["XMR"] + sorted((k for k in groups if k != "XMR"), key=lambda k: -len(groups[k]))
cost, chosen = assign(order, pair_slots)
owner = {}
for key, pairs in chosen.items():
    members = iter(groups[key])
    for pair in pairs:
        for s in pair:
            owner[s] = next(members)
# bit 0 is one unit: at the centre its first moments vanish, its second moments cannot match
for key in odd:
    owner[(0.0, 0.0)] = groups[key][-1]
print(f"ancrel_ref: DAC {DAC_ROWS} x {DAC_COLUMNS}, moment error {cost ** 0.5:.0f} unit um^2")
for r in range(DAC_ROWS):
    print("ancrel_ref: DAC row", r, " ".join(f"{owner.get(s, 'dummy'):5}" for s in slots[r * DAC_COLUMNS:(r + 1) * DAC_COLUMNS]))
dummy_unit = f"DUMMY={groups['XMR'][0]}"
dac_rows = [("n", [dummy_unit] * (DAC_COLUMNS + 2))]
for r in range(DAC_ROWS):
    line = [owner.get(s, dummy_unit) for s in slots[r * DAC_COLUMNS:(r + 1) * DAC_COLUMNS]]
    dac_rows.append(("n", [dummy_unit] + line + [dummy_unit]))
dac_rows.append(("n", [dummy_unit] * (DAC_COLUMNS + 2)))

# ---- OTA pair in one row, ABBA BAAB: common centroid with matched second moments
pair_row = ["DUMMY=XM1/4", "XM1/4", "XM2/4", "XM2/4", "XM1/4", "XM2/4", "XM1/4", "XM1/4", "XM2/4", "DUMMY=XM1/4"]

# ---- precision PMOS rows: the idac units at the corners of two rows, each diagonal pair
# point-symmetric about the centre, the master above a dummy at the centre, end dummies
precision = [n for n in ("XP1", "XP0", "XP2", "XP4", "XP3") if n in devices]
precision_dummy = f"DUMMY={precision[0]}"
precision_rows = [[precision_dummy] + precision[3:4] + [precision_dummy] + precision[4:] + [precision_dummy],
                  [precision_dummy] + precision[:3] + [precision_dummy]]
copies = sorted((n for n in named(r"XP\d+", "ancrel_ugen") if n not in precision), key=lambda n: int(n[2:]))
# each bias copy with its cascode beside it, the device whose source is its drain
cascode_of = {}
for n in copies:
    drain = devices[n][1][0]
    cascode_of[n] = [c for c, (k, pins, _) in devices.items() if k == devices[n][0] and pins[2] == drain][:1]

# ---- steering row: the reference cascodes, the sink cascodes grouped by bit, then the switches
# and inverters at the right end, next to the code lines' spine columns and fb's column
# (the smallest bits nearest the switches: at code 15 every steered drain's wiring is on fb)
cascodes = sorted(named(r"XCR\d+|XC\d[A-Z]", "ancrel_fbdac"), key=lambda n: (not n.startswith("XCR"), -len(
    [c for c, (_, pins, _) in devices.items() if pins[0] == devices[n][1][0]]), devices[n][1][0]))
# fb's capacitor first, so that it sits lowest and fb's column stays short
caps = sorted((n for n, (k, _, _) in devices.items() if k == "cap_cmim"), key=lambda n: "fb" not in devices[n][1])
code_n = [n for n, (k, _, _) in devices.items() if k == "sg13_hv_nmos" and is_code(n) and n not in cascodes]
code_p = [n for n, (k, _, _) in devices.items() if k == "sg13_hv_pmos" and is_code(n)]

# ---- every other device in generic rows, in the schematic's order
placed = set(resistors) | {n for g in groups.values() for n in g} | {"XM1", "XM2"} | set(precision) | set(copies)
placed |= set(cascodes) | set(code_n) | set(code_p) | set(caps) | {c for pair in cascode_of.values() for c in pair}
GAP = 1.0


def width_of_tokens(tokens):
    return sum(item(t)[1].width() for t in tokens) + GAP * (len(tokens) - 1)


ROW_WIDTH = max([width_of_tokens(tokens) for tokens in [t for _, t in dac_rows] + precision_rows] + [block_right - BLOCK_LEFT])


def fill(names, first=()):
    """Rows of at most ROW_WIDTH, in the order given, after the groups in first, each kept in one row."""
    rows, row, width = [], [], 0.0
    for group in [list(g) for g in first] + [[n] for n in names]:
        w = width_of_tokens(group) + GAP
        if row and width + w > ROW_WIDTH:
            rows.append(row)
            row, width = [], 0.0
        row += group
        width += w
    return rows + ([row] if row else [])


def pieces(name):
    """A device wider than 12 um in equal pieces, so that no part of it lies 20 um from its row's ties."""
    count = int(-(-um(devices[name][2]["w"]) // 12.0))
    return [f"{name}/{count}"] * count if count > 1 else [name]


def generic(kind):
    """Unplaced devices of a kind, those on a sensitive net first."""
    names = [n for n, (k, _, _) in devices.items() if n not in placed and k == kind]
    return [t for n in sorted(names, key=lambda n: not SENSITIVE & set(devices[n][1])) for t in pieces(n)]


def device_of(token):
    return token.split("/")[0].split("=")[-1]


def quiet(token):
    return not SENSITIVE & set(devices[device_of(token)][1])


# a device that does not fit in the first generic row and has no sensitive net may share the code row
n_rows = fill(generic("sg13_hv_nmos"), [pair_row])
p_rows = fill(generic("sg13_hv_pmos"), [[c] + cascode_of[c] for c in copies])
spill = {kind: [n for r in found[1:] for n in r if quiet(n)] for kind, found in (("n", n_rows), ("p", p_rows))}
n_rows = n_rows[:1] + fill([n for r in n_rows[1:] for n in r if not quiet(n)])
p_rows = p_rows[:1] + fill([n for r in p_rows[1:] for n in r if not quiet(n)])
# bands of rows side by side, the first row of a band at the right; the steering and code rows
# first, so that fb's column from its pin at the bottom stays short, and in a band of their own,
# so that the code lines share no channel with another row's sensitive nets
code_band = [("n", r) for r in fill(cascodes + code_n + spill["n"])] + [("p", r) for r in fill(code_p + spill["p"])]
# the other rows side by side where they fit
BAND_GAP = 8.0
generic_bands = []
for kind, tokens in [("n", r) for r in n_rows] + [("p", r) for r in p_rows]:
    for here in generic_bands:
        if sum(width_of_tokens(t) + BAND_GAP for _, t in here) + width_of_tokens(tokens) <= ROW_WIDTH:
            here.append((kind, tokens))
            break
    else:
        generic_bands.append([(kind, tokens)])
bands = [code_band] + [[row] for row in dac_rows] + generic_bands + [[("p", row)] for row in precision_rows]
bands = [[(kind, tokens) for kind, tokens in band if tokens] for band in bands]
bands = [band for band in bands if band]


# ---- nets: supplies first, then the others; sensitive ones apart from the rest
cap_nets = {net for n in caps for net in devices[n][1][:2]}
nets = sorted({n for _, pins, _ in devices.values() for n in pins} | set(PORTS), key=lambda n: (n not in POWER, n))
others = [n for n in nets if n not in SENSITIVE]
loud = [n for n in nets if n in SENSITIVE]
ORDER = [n for pair in zip(others, loud) for n in pair] + others[len(loud):] + loud[len(others):]


def width_of(net):
    return 0.6 if net in POWER else 0.3


def spacing(net, other):
    # wider beside sensitive nets: long parallel runs couple about 0.1 fF/um at 0.3 um
    both = {net, other}
    # a shield at the least spacing: it adds capacitance to the supplies only
    if "vss" in both and both & SHIELDED:
        return 0.3
    return 1.2 if both <= SENSITIVE else 0.6 if both & (SENSITIVE | POWER) else 0.3


# ---- bands in x: right-aligned, each with a gate channel below (2i+1) and a source/drain channel above
# (2i+2), shared by its rows; neighbouring rows BAND_GAP apart, clear of each other's strips and wells
built_bands = []
for band in bands:
    built_band = []
    for kind, tokens in band:
        built = [(t, *item(t)) for t in tokens]
        built_band.append((kind, built, sum(b[2].width() for b in built) + GAP * (len(built) - 1)))
    built_bands.append(built_band)
ROW_RIGHT = max(block_right + 4.0, max(sum(w for *_, w in band) + BAND_GAP * (len(band) - 1) for band in built_bands) + 6.0)
print(f"ancrel_ref: {len(devices)} devices, {len(resistors)} resistor units, "
      f"{sum(len(band) for band in bands)} rows in {len(bands)} bands")
# pads: (x, band, height above the band's tie strips or None for an absolute one, side, net, channel)
pads = [(hx, None, hy, "up", net, 0) for hx, hy, net in heads]
# channel 0 is the resistor block's own
places, channel_nets = [], [set()]
for index, built_band in enumerate(built_bands):
    row_right, here_band = ROW_RIGHT, []
    channel_nets += [set(), set()]
    for kind, built, width in built_band:
        supply = "vss" if kind == "n" else "vddh"
        row_left = row_right - width
        # the strip's own pad at its right end
        pads.append((row_right + 0.5, index, 0.5, "down", supply, 2 * index + 1))
        channel_nets[2 * index + 1].add(supply)
        x, here = row_left, []
        for token, cell, active, ts in built:
            dx, rise = x - active.left, 2.0 - active.bottom
            here.append((cell, dx, rise, ts))
            for term in ts:
                if term[0] != "shape":
                    pads.append((term[0] + dx, index, term[1] + rise, term[2], term[3], 2 * index + 1 + (term[2] == "up")))
            x += active.width() + GAP
        here_band.append((kind, row_left, row_right, here))
        row_right = row_left - BAND_GAP
    places.append(here_band)
for rx, row, ry, side, net, index in pads:
    channel_nets[index].add(net)
for found in channel_nets:
    if SHIELDED & found:
        found.add("vss")

# ---- columns: the spine over the rows' right ends (the ports, the code lines at the right end,
# beyond VDDH), fb's right of the rows, and a Metal4 column among the rows for every other net in
# several channels or on a capacitor, a sensitive one 2.4 um from any other
SPINE_ORDER = ["out", "vss", "ibea", "ibtrm", "ibbod", "vref", "vddh"]
spine_nets = sorted(set(PORTS) - BESIDE, key=lambda n: (n not in SPINE_ORDER, SPINE_ORDER.index(n) if n in SPINE_ORDER else 0, n))
spine_x, xx, last = {}, ROW_RIGHT + 5.0, None
for net in spine_nets:
    if last is not None:
        # 0.6 um at least: the spine runs the whole height
        xx += 2.0 if SENSITIVE & {net, last} else max(spacing(net, last), 1.0 if (POWER | cap_nets) & {net, last} else 0.6)
    w = 2.0 if net in POWER else 0.3
    spine_x[net], xx, last = xx + w / 2, xx + w, net
# the spine runs over the rows' right ends, 1 um inside them
shift = xx - (ROW_RIGHT - 1.0)
spine_x = {net: x - shift for net, x in spine_x.items()}
spine_right = xx - shift
uses = {}
for pad in pads:
    uses.setdefault(pad[4], set()).add(pad[5])
local_x = {"fb": ROW_RIGHT + 2.6}
taken = [(x, 0, len(channel_nets), net) for net, x in [("fb", local_x["fb"])] + list(spine_x.items())]
for net in sorted(uses, key=ORDER.index):
    if net in spine_x or net in local_x or (len(uses[net]) < 2 and net not in cap_nets):
        continue
    xs = sorted(p[0] for p in pads if p[4] == net)
    low, high = min(uses[net]), max(uses[net])
    cx = xs[len(xs) // 2]

    def clash(cx):
        return any(abs(cx - x0) < (2.4 if (SENSITIVE | POWER) & {net, other} else 0.8) and low <= c1 and c0 <= high
                   for x0, c0, c1, other in taken)
    while clash(cx):
        cx += 0.8
    taken.append((cx, low, high, net))
    local_x[net] = cx
columns = {**spine_x, **local_x}

# ---- channel tracks: shielded nets each between two VSS tracks, then the spaced ones, then the
# rest sharing tracks where their spans do not overlap
spans = []
for index, found in enumerate(channel_nets):
    here = {}
    for net in found:
        ends = [p[0] for p in pads if p[5] == index and p[4] == net] + ([columns[net]] if net in columns else [])
        here[net] = [min(ends) - 0.15, max(max(ends) + 0.15, min(ends) + 0.45)]
    if "vss" in here:
        here["vss"] = [min(s[0] for s in here.values()) - 0.5, max(here["vss"][1], spine_x["vss"] + 0.15)]
    spans.append(here)


def plan(index):
    """Tracks (nets, centre from the channel's bottom, width) and the channel's height."""
    found, here = channel_nets[index], spans[index]
    shielded = sorted(SHIELDED & found, key=ORDER.index)
    # fb's side nearest the pads (a source/drain channel's bottom, a gate channel's top), so that
    # its straps stay short
    near = [([n], width_of(n)) for n in sorted(FB_SIDE & found, key=ORDER.index)]
    stack = [] if index % 2 else near
    if shielded:
        for net in shielded:
            stack += [(["vss"], 0.3), ([net], 0.3)]
        stack.append((["vss"], 0.3))
    own = [n for n in found - SHIELDED - FB_SIDE if n in SPACED or n in POWER]
    stack += [([n], width_of(n)) for n in sorted(own, key=ORDER.index) if not (n == "vss" and shielded)]
    shared = []
    for net in sorted(found - SHIELDED - FB_SIDE - set(own), key=lambda n: (here[n][0], n)):
        for track in shared:
            if here[track[-1]][1] + 0.6 <= here[net][0]:
                track.append(net)
                break
        else:
            shared.append([net])
    stack += [(track, 0.3) for track in shared] + (near if index % 2 else [])
    tracks, yy, last = [], 0.3, None
    for group, w in stack:
        if last is not None:
            # fb's side 1.5 um from anything: its budget is tight
            gap = 1.5 if set(group + last) & FB_SIDE else 0.0
            yy += max([gap] + [spacing(a, b) for a in group for b in last])
        tracks.append((group, yy + w / 2, w))
        yy, last = yy + w, group
    return tracks, yy + 0.3


# ---- bands in y, each row on its tie strip; thick oxide over the row, one NWell over a pmos row
plans = [plan(i) for i in range(len(channel_nets))]
MARGIN = 0.3  # tracks to the rows' pads, which are on other layers
channel_y, row_ys, y = [block_top + 1.0], [], block_top + 1.0 + plans[0][1]
for index, here_band in enumerate(places):
    channel_y.append(y)
    y += plans[2 * index + 1][1] + MARGIN
    row_y, band_top = y, y + 2.0
    for kind, row_left, row_right, here in here_band:
        strip_left, strip_right = row_left - 2.5, row_right + 1.0
        tap = kit.pcell("ptap1" if kind == "n" else "ntap1", w=f"{strip_right - strip_left:.3f}u", l="1u")
        kit.place(tap, strip_left, row_y)
        box("m1", strip_left, row_y, strip_right, row_y + 1.0)
        top_edge = row_y + 2.0
        for cell, dx, rise, ts in here:
            kit.place(cell, dx, row_y + rise)
            for term in ts:
                if term[0] == "shape":
                    for layer, a, b, c, d in term[1]:
                        box(layer, a + dx, b + row_y + rise, c + dx, d + row_y + rise)
            top_edge = max([top_edge, row_y + rise + max(cell.dbbox().top, 0.0)] +
                           [row_y + rise + t[1] + 0.3 for t in ts if t[0] != "shape"])
        box("tgo", strip_left - 0.7, row_y - 0.8, strip_right + 0.7, top_edge + 0.8)
        if kind == "p":
            box("nwell", strip_left - 1.0, row_y - 1.0, strip_right + 1.0, top_edge + 1.0)
        band_top = max(band_top, top_edge)
    y = band_top + MARGIN
    channel_y.append(y)
    y += plans[2 * index + 2][1]
    row_ys.append(row_y)
track_ys = [{net: channel_y[i] + offset for group, offset, _ in plans[i][0] for net in group if net != "vss"}
            for i in range(len(plans))]
for i, (tracks, _) in enumerate(plans):
    vss_ys = [channel_y[i] + offset for group, offset, _ in tracks if group == ["vss"]]
    if vss_ys:
        track_ys[i]["vss"] = vss_ys[0]
routes = [(x, ry if row is None else row_ys[row] + ry, side, net, index) for x, row, ry, side, net, index in pads]

# ---- resistor block: segments joined, neighbours' heads joined by straps
for x0, x1, jy in joints:
    box("m1", x0, jy - 0.13, x1, jy + 0.13)
for x0, x1, sy, _ in straps:
    box("m1", x0, sy - 0.13, x1, sy + 0.13)

# ---- capacitors over the rows, one above the other, wired in Metal5 and TopMetal1 (used nowhere else)
cap_places, cy = [], row_ys[0]
for name in caps:
    _, (top_net, bottom_net), values = devices[name]
    cell = kit.pcell("cmim", w=values["w"], l=values["l"])
    cx = ROW_RIGHT - um(values["w"]) - 3.0
    # the top plate's landing pad on Metal5 must stay off the bottom plate
    if cx - 3.0 < columns[top_net] < cx + um(values["w"]) + 3.0:
        cx = columns[top_net] - um(values["w"]) - 3.0
    kit.place(cell, cx, cy)
    cap_places.append((top_net, bottom_net, cx, cy))
    cy += um(values["l"]) + 8.0
label_y = max(y, cy) + 2.0
print(f"ancrel_ref: {len(plans)} channels, {len(spine_nets)} spine columns, {len(local_x)} local columns")

# ---- tracks: Metal3 in each channel, Metal2 straps from the pads, Via3 onto the columns
column_ys = {net: [] for net in columns}
for index, (tracks, _) in enumerate(plans):
    for group, offset, w in tracks:
        ty = channel_y[index] + offset
        for net in group:
            left, right = spans[index][net]
            box("m3", left, ty - w / 2, right, ty + w / 2)
            if net in columns:
                via("v3", columns[net], ty)
                column_ys[net].append(ty)
for rx, ry, side, net, index in routes:
    ty = track_ys[index][net]
    box("m1", rx - 0.15, ry - 0.15, rx + 0.15, ry + 0.15)
    via("v1", rx, ry)
    box("m2", rx - 0.15, min(ry, ty) - 0.15, rx + 0.15, max(ry, ty) + 0.15)
    via("v2", rx, ty)

# ---- capacitor plates: bottom in Metal5 to its column, top in TopMetal1 through TopVia1 and Via4
for top_net, bottom_net, cx, cy in cap_places:
    sx = columns[bottom_net]
    box("m5", cx, cy + 2.0, sx + (0.6 if sx > cx else -0.6), cy + 4.0)
    for vy in (cy + 2.5, cy + 3.0, cy + 3.5):
        via("v4", sx, vy)
    column_ys[bottom_net] += [cy + 2.5, cy + 3.5]
    sx = columns[top_net]
    box("tm1", cx + 10.0, cy + 12.0, sx + (1.5 if sx > cx else -1.5), cy + 16.0)
    box("m5", sx - 1.0, cy + 12.5, sx + 1.0, cy + 15.5)
    box("tv1", sx - 0.21, cy + 14.0 - 0.21, sx + 0.21, cy + 14.0 + 0.21)
    via("v4", sx, cy + 13.0)
    via("v4", sx, cy + 15.0)
    column_ys[top_net] += [cy + 13.0, cy + 15.0]

# ---- draw the columns, ports labelled at the top, fb's at its column's lower end
for net, cx in local_x.items():
    low = min(column_ys[net]) - (1.3 if net in BESIDE else 0.3)
    box("m4", cx - 0.15, low, cx + 0.15, max(column_ys[net]) + 0.3)
    if net in BESIDE:
        kit.pin(net, cx - 0.15, low, cx + 0.15, low + 1.0)
for net in spine_nets:
    w = 2.0 if net in POWER else 0.3
    margin = 1.0 if net in POWER else 0.3
    low = min(column_ys[net]) - margin if column_ys[net] else label_y - 2
    high = label_y + 1.0 if net in PORTS else max(column_ys[net]) + margin
    box("m4", spine_x[net] - w / 2, low, spine_x[net] + w / 2, high)
    if net in PORTS:
        kit.pin(net, spine_x[net] - w / 2, label_y, spine_x[net] + w / 2, label_y + 1.0)

# ---- substrate-tie guard ring on Metal1, tied to vss at the vss column
left_edge = min([BLOCK_LEFT - 1.0] + [row[1] - 3.5 for band in places for row in band])
inner = pya.DBox(left_edge - 2.0, -1.0, max(spine_right, local_x["fb"] + 0.15, ROW_RIGHT + 2.0) + 1.0, label_y + 2.0)
vx = spine_x["vss"]
box("m4", vx - 1.0, label_y + 1.0, vx + 1.0, inner.top + 1.0)
kit.guard_ring(inner, vx, sides="bottom top left right", inset=0.5)
kit.write(OUT)
