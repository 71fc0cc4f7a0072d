"""Tests of the schematic reader in layout/kit.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402

TOP = """* top
.subckt top a b vss
X1 a n1 vss left
X2 b n1 vss right
.ends top
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_reference_on_its_own_nets():
    print("flattening ancrel_ref")
    devices = kit.flatten(["ip/ancrel_ugen.sp", "ip/ancrel_fbdac.sp", "ip/ancrel_ref.sp"], "ancrel_ref")
    assert devices["XRF"][:2] == ("rhigh", ["out", "fb", "vss"])
    assert devices["XRB"][1] == ["ibc", "m", "vss"]
    assert devices["XCR1"][1][:2] == ["idac", "ibc"]  # the DAC's iref is the generator's idac
    assert devices["XQ1"][1][0] == "idac"
    assert devices["XP0"][2]["w"] == "10u" and devices["XP0"][2]["l"] == "40u"
    assert len([n for n, d in devices.items() if d[0] == "rhigh" and d[2]["l"] == "305.8u"]) == 13
    assert not [n for n, d in devices.items() if d[0] == "cparasitic"]


def test_continuation_and_comments(tmp_path):
    cell = """.subckt left x y vss
XM1 x y vss vss sg13_hv_nmos w=2u ; a comment
+ l=8u ng=1
* XM9 x y vss vss sg13_hv_nmos w=1u l=1u
.ends left
.subckt right p q vss
XM2 q p vss vss sg13_hv_pmos w=3u l=4u ng=1 $ another
.ends right
"""
    print("reading a netlist with a continuation line and comments")
    devices = kit.flatten([write(tmp_path, "cells.sp", cell), write(tmp_path, "top.sp", TOP)], "top")
    assert devices == {"XM1": ("sg13_hv_nmos", ["a", "n1", "vss", "vss"], {"w": "2u", "l": "8u", "ng": "1"}),
                       "XM2": ("sg13_hv_pmos", ["n1", "b", "vss", "vss"], {"w": "3u", "l": "4u", "ng": "1"})}


def test_shared_inner_net_fails(tmp_path):
    cell = """.subckt left x y vss
XM1 x inner vss vss sg13_hv_nmos w=2u l=8u
.ends left
.subckt right p q vss
XM2 q inner vss vss sg13_hv_pmos w=3u l=4u
.ends right
"""
    print("two subcells with the same inner net")
    with pytest.raises(RuntimeError, match="inner"):
        kit.flatten([write(tmp_path, "cells.sp", cell), write(tmp_path, "top.sp", TOP)], "top")


def test_shared_inner_net_prefixed(tmp_path):
    cell = """.subckt left x y vss
XM1 x inner vss vss sg13_hv_nmos w=2u l=8u
.ends left
.subckt right p q vss
XM2 q inner vss vss sg13_hv_pmos w=3u l=4u
.ends right
"""
    print("two subcells with the same inner net, prefixed")
    cell_of = {}
    devices = kit.flatten([write(tmp_path, "cells.sp", cell), write(tmp_path, "top.sp", TOP)], "top",
                          prefix=True, cell_of=cell_of)
    assert devices["XM1"][1] == ["a", "x1_inner", "vss", "vss"]
    assert devices["XM2"][1] == ["n1", "x2_inner", "vss", "vss"]
    assert cell_of == {"XM1": "left", "XM2": "right"}


def test_shared_device_name_fails(tmp_path):
    cell = """.subckt left x y vss
XM1 x y vss vss sg13_hv_nmos w=2u l=8u
.ends left
.subckt right p q vss
XM1 q p vss vss sg13_hv_pmos w=3u l=4u
.ends right
"""
    print("two subcells with the same device name")
    with pytest.raises(RuntimeError, match="XM1"):
        kit.flatten([write(tmp_path, "cells.sp", cell), write(tmp_path, "top.sp", TOP)], "top")


def test_missing_file_fails(tmp_path):
    print("a schematic that is not there")
    with pytest.raises(OSError):
        kit.flatten([str(tmp_path / "none.sp")], "top")


def test_missing_top_fails(tmp_path):
    print("a top cell that is not in the files")
    with pytest.raises(KeyError):
        kit.flatten([write(tmp_path, "top.sp", TOP)], "other")
