#!/usr/bin/env python3
"""Own latch-up and wide-metal spacing rules."""

import sys
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD_block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell_block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# rule, layer, width above, run above, space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for n in range(2, 6):
    WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
                   (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


def fail(message):
    print(f"rules: error: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, cell_name):
    """Flat regions of every layer used, from one cell of a GDS."""
    path = Path(path)
    if not path.is_file():
        fail(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells; name the cell")
        cell = tops[0]

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(regions[name].is_empty() for name in LAYERS if name != "IND"):
        fail(f"cell {cell.name} has none of the layers the rules need")
    return layout.dbu, cell.name, regions


def centre(box, dbu):
    return f"{box.center().x * dbu:.3f}, {box.center().y * dbu:.3f} um"


def latchup(regions, dbu):
    """N+ areas outside NWell with some part beyond the reach of every tie (LU.b)."""
    # derive as the kit's deck does
    no_pwell = regions["NWell"] + regions["PWell_block"]
    n_plus = regions["Activ"] - regions["pSD"] - regions["nSD_block"] - no_pwell
    ties = ((regions["Activ"] & regions["pSD"]) - no_pwell).interacting(regions["Cont"])
    print(f"LU.b: {n_plus.count()} N+ areas, {ties.count()} contacted substrate ties")

    # reach by a 64-gon inside a 20 um circle, so it errs on the safe side by 25 nm at most
    radius = round(TIE_REACH_UM / dbu)
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
    reach = ties.minkowski_sum(disc).merged() if not ties.is_empty() else db.Region()
    beyond = n_plus - reach

    # locate each failing area by its part out of reach
    failing = n_plus.interacting(beyond)
    for area in failing.each():
        far = beyond & db.Region(area)
        print(f"LU.b  Activ  N+ area beyond {TIE_REACH_UM:g} um of a tie at {centre(far.bbox(), dbu)}")
    return failing.count()


def wide_spacing(regions, dbu):
    """Spacing markers beside wide lines, one per merged marker and rule."""
    total = 0
    for rule, layer, width, run, space in WIDE_RULES:
        metal = regions[layer]
        lines = metal - regions["IND"] if layer == "TopMetal2" else metal

        # keep the parts wider than the threshold
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Unshielded, because each wide edge lies on a metal edge and would shield every pair
        # of two wide lines. The run must exceed the limit, so it starts one grid step above.
        pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Region.Projection,
                                       min_projection=round(run / dbu) + 1, shielded=False)
        markers = pairs.polygons().merged()
        for marker in markers.each():
            print(f"{rule}  {layer}  space below {space:g} um at {centre(marker.bbox(), dbu)}")
        print(f"{rule}: {markers.count()} markers")
        total += markers.count()
    return total


def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: rules.py GDS [CELL]")
    print(f"rules: reading {argv[1]}")
    dbu, cell, regions = load(argv[1], argv[2] if len(argv) == 3 else None)
    print(f"rules: cell {cell}, flattened")

    lub = latchup(regions, dbu)
    wide = wide_spacing(regions, dbu)
    print(f"lub_violations = {lub}")
    print(f"wide_space_violations = {wide}")


if __name__ == "__main__":
    main(sys.argv)
