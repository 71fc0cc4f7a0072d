# ANCREL layout kit
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# layers (GDS number, datatype)
L = {name: (num, dt) for name, num, dt in [
    ("activ", 1, 0), ("poly", 5, 0), ("cont", 6, 0), ("m1", 8, 0), ("m2", 10, 0), ("v1", 19, 0), ("v2", 29, 0), ("m3", 30, 0), ("nwell", 31, 0), ("tgo", 44, 0), ("v3", 49, 0), ("m4", 50, 0),
    ("m4pin", 50, 2), ("m4txt", 50, 25), ("v4", 66, 0), ("m5", 67, 0), ("tv1", 125, 0), ("tm1", 126, 0)]}


# ---- read the schematic
def subckts(path):
    found, name = {}, None
    # end-of-line comments go before continuation lines are joined
    lines = [line.split("$")[0].split(";")[0] for line in open(os.path.join(ROOT, path)).read().splitlines()]
    text = re.sub(r"\n\+", " ", "\n".join(lines))
    for line in text.splitlines():
        words = line.split()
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


def flatten(paths, top_name, prefix=False, cell_of=None):
    """Devices of the top cell's subcells, on the top cell's nets, in the schematic's order. With
    prefix, inner nets are named INSTANCE_NET as in the extraction; cell_of gets each device's subcell."""
    cells = {}
    for path in paths:
        cells.update(subckts(path))
    devices, owner = {}, {}
    for inst, (nodes, model, _) in cells[top_name]["devices"].items():
        if model not in cells:
            continue
        rename = dict(zip(cells[model]["ports"], nodes))
        for name, (pins, kind, values) in cells[model]["devices"].items():
            for net in pins:
                if prefix and net not in rename:
                    rename[net] = f"{inst.lower()}_{net}"
                # unprefixed, two subcells must not share an inner net
                if net not in rename and owner.setdefault(net, inst) != inst:
                    raise RuntimeError(f"layout: net {net} is inner to both {owner[net]} and {inst}")
            if name in devices:
                raise RuntimeError(f"layout: device {name} is in two subcells")
            devices[name] = (kind, [rename.get(p, p) for p in pins], values)
            if cell_of is not None:
                cell_of[name] = model
    return devices


def um(value):
    return float(value.rstrip("u"))


def fmt(value):
    return f"{round(value, 3):g}u"


class Kit:
    """One top cell drawn from the kit's PCells."""

    def __init__(self, name, devices):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = devices
        self.library = pya.Library.library_by_name("SG13_dev", "sg13g2")
        self.variants = {}
        self.short_gate_bars = False  # a long single gate contacted at its centre only

    # ---- the kit's PCells
    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            pid = self.library.layout().pcell_id(name)
            self.variants[key] = self.layout.cell(self.layout.add_pcell_variant(self.library, pid, params))
        return self.variants[key]

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def shapes_of(self, cell, layer):
        boxes, it = [], cell.begin_shapes_rec(self.layout.layer(*L[layer]))
        while not it.at_end():
            if not it.shape().is_text():
                boxes.append(it.shape().bbox().transformed(it.trans()).to_dtype(self.layout.dbu))
            it.next()
        return boxes

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*L[layer])).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, layer, x, y, n=1):
        for i in range(n):
            for j in range(n):
                cx, cy = x + (i - (n - 1) / 2) * 0.5, y + (j - (n - 1) / 2) * 0.5
                self.box(layer, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

    def pin(self, net, x0, y0, x1, y1):
        self.box("m4pin", x0, y0, x1, y1)
        self.top.shapes(self.layout.layer(*L["m4txt"])).insert(pya.DText(net, (x0 + x1) / 2, (y0 + y1) / 2))

    # ---- one item: its cell, its terminals (x, y, side, net) in its own frame with Activ's corner at 0,0
    # NAME/k is one of k equal pieces of a device; DUMMY a pmos dummy tied to vddh
    def item(self, token, tall=1.0):
        if token in ("PTAP", "NTAP"):
            cell = self.pcell("ptap1" if token == "PTAP" else "ntap1", w="1u", l=fmt(tall))
            active = self.shapes_of(cell, "activ")[0]
            return cell, active, [(active.center().x, active.top - 0.5, "up", "vss" if token == "PTAP" else "vddh")]
        if token == "GAP":  # an empty slot the size of a unit
            return None, pya.DBox(0, 0, 20.7, 1.5), []
        if token == "DUMMY":  # the size of a pair finger
            kind, nodes, w, l, ng = "sg13_hv_pmos", ["vddh"] * 4, 10.0, 0.4, 1
        else:
            name, pieces = (token.split("/") + ["1"])[:2]
            kind, nodes, values = self.devices[name.split("=")[-1]]
            if name.startswith("DUMMY="):  # a dummy the size of a device, on its row's supply
                nodes = ["vss" if kind != "sg13_hv_pmos" else "vddh"] * len(nodes)
            m = int(values.get("m", "1"))
            count = m if pieces == "unit" else int(pieces)
            total_ng = int(values.get("ng", "1")) * m
            w, l, ng = um(values["w"]) * m / count, um(values["l"]), max(1, total_ng // count)
        if kind == "rhigh":
            cell = self.pcell("rhigh", w=fmt(w), l=fmt(l))
            body = self.shapes_of(cell, "poly")
            heads = sorted(self.shapes_of(cell, "m1"), key=lambda b: b.bottom)
            box_ = pya.DBox(body[0].left, 0, body[0].right, l)
            return cell, box_, [(heads[0].center().x, heads[0].center().y, "down", nodes[1]),
                                (heads[-1].center().x, heads[-1].center().y, "up", nodes[0])]
        return self.transistor(kind, nodes, w, l, ng)

    def transistor(self, kind, nodes, w, l, ng):
        cell = self.pcell("nmosHV" if "nmos" in kind else "pmosHV", w=fmt(w), l=fmt(l), ng=str(ng))
        active = max(self.shapes_of(cell, "activ"), key=lambda b: b.area())
        strips = sorted({(b.left, b.right) for b in self.shapes_of(cell, "m1") if b.height() > w * 0.9 / ng})
        gates = sorted({(b.left, b.right) for b in self.shapes_of(cell, "poly")})
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        terms = [((x0 + x1) / 2, active.top - 0.15, "up", source if i % 2 == 0 else drain) for i, (x0, x1) in enumerate(strips)]
        gx = (gates[len(gates) // 2][0] + gates[len(gates) // 2][1]) / 2
        terms.append((gx, -0.38, "down", gate))
        # gate bar below Activ: contacts 0.3 um off it (Cnt.e), Metal1 0.2 um below the strips (M1.b)
        if self.short_gate_bars and len(gates) == 1 and gates[0][1] - gates[0][0] > 1.0:
            gates = [(gx - 0.3, gx + 0.3)]
        extra = [("poly", gates[0][0], -0.53, gates[-1][1], -0.17),
                 ("m1", min(gates[0][0], (gates[0][0] + gates[0][1]) / 2 - 0.18), -0.56,
                  max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + 0.18), -0.20)]
        for x0, x1 in gates:
            c = (x0 + x1) / 2
            extra.append(("cont", c - 0.08, -0.46, c + 0.08, -0.30))
        return cell, active, terms + [("shape", extra)]

    # ---- substrate-tie guard ring on Metal1 around inner, tied to vss at x through Metal4
    # (inset: the side bars' Activ kept that far off the others, whose end contacts may lie too close)
    def guard_ring(self, inner, vss_x, ring=1.0, sides="bottom top left right", inset=0.0):
        bars = {"bottom": (inner.left - ring, inner.bottom - ring, inner.right + ring, inner.bottom),
                "top": (inner.left - ring, inner.top, inner.right + ring, inner.top + ring),
                "left": (inner.left - ring, inner.bottom, inner.left, inner.top),
                "right": (inner.right, inner.bottom, inner.right + ring, inner.top)}
        for side in sides.split():
            x0, y0, x1, y1 = bars[side]
            cut = inset if side in ("left", "right") else 0.0
            tap = self.pcell("ptap1", w=fmt(x1 - x0), l=fmt(y1 - y0 - 2 * cut))
            self.place(tap, x0, y0 + cut)
            self.box("m1", x0, y0, x1, y1)
        for layer in ("m2", "m3"):
            self.box(layer, vss_x - 1.0, inner.top + 0.1, vss_x + 1.0, inner.top + ring - 0.1)
        for layer in ("v1", "v2", "v3"):
            for i in range(3):
                self.via(layer, vss_x - 0.5 + i * 0.5, inner.top + ring / 2)

    def write(self, out):
        os.makedirs(os.path.dirname(out), exist_ok=True)
        self.layout.write(out)
        bbox = self.top.dbbox()
        print(f"{self.top.name}: {bbox.width():.1f} x {bbox.height():.1f} um = {bbox.area():.0f} um2, written to {out}")
