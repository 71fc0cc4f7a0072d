"""Tests of the device finder of the command benches"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import spice_deck  # noqa: E402
from spice_deck import BenchError  # noqa: E402

HIER = (ROOT / "tests/cases/ref_hier.sp").read_text()
FLAT = (ROOT / "tests/cases/ref_flat.sp").read_text()
# Rb from ibc to m, and the four reference cascodes on idac as an extraction may write them
CASCODES = "X21 ibc xdac_m vss rhigh l=158u w=1u\n" + "".join(
    f"X{22 + k} {drain} ibc {source} vss sg13_hv_nmos l=2u w=4u\n"
    for k, (drain, source) in enumerate([("idac", "xdac_xr1"), ("idac", "xdac_xr2"), ("idac", "xdac_xr3"),
                                         ("xdac_xr4", "idac")]))


def test_leaf_devices_flatten_the_schematic():
    print("schematic: paths through both levels, ports named as the cell's")
    devices = {path: (model, nets) for path, model, nets, _ in spice_deck.leaf_devices(HIER, "ref")}
    assert devices["xugen.xr1"] == ("rhigh", ["xugen.vs", "xugen.r1", "vss"])
    assert devices["xdac.xrb"] == ("rhigh", ["ibc", "xdac.m", "vss"])
    assert devices["xdac.xcr1"] == ("sg13_hv_nmos", ["idac", "ibc", "xdac.xr1", "vss"])
    assert len(devices) == 14


def test_chain_in_order_in_both_netlists():
    print("Rset chain: vs to vss in order, whichever end each unit is drawn with")
    hier = spice_deck.resistor_chain(spice_deck.leaf_devices(HIER, "ref"), "xugen_vs", "vss")
    assert hier == [("xugen.xr1", "xugen.r1"), ("xugen.xr2", "xugen.r2"), ("xugen.xr3", "vss")]
    flat = spice_deck.resistor_chain(spice_deck.leaf_devices(FLAT, "ref"), "xugen_vs", "vss")
    assert flat == [("x5", "xugen_r1"), ("x3", "xugen_r2"), ("x0", "vss")]


def test_resistor_between_either_way_round():
    print("Rfix and Rb by their nets, given in both orders")
    for text, rfix, rb in ((HIER, "xdac.xrf", "xdac.xrb"), (FLAT, "x1", "x4")):
        devices = spice_deck.leaf_devices(text, "ref")
        assert spice_deck.resistor_between(devices, "out", "fb") == rfix
        assert spice_deck.resistor_between(devices, "fb", "out") == rfix
        assert spice_deck.resistor_between(devices, "xdac_m", "ibc") == rb


def test_missing_or_doubled_devices_fail():
    print("no resistor, two resistors, a broken chain and a missing cell fail")
    devices = spice_deck.leaf_devices(FLAT, "ref")
    with pytest.raises(BenchError):
        spice_deck.resistor_between(devices, "out", "vref")
    doubled = devices + [("x9", "rhigh", ["out", "fb", "vss"], {})]
    with pytest.raises(BenchError):
        spice_deck.resistor_between(doubled, "out", "fb")
    broken = [d for d in devices if d[0] != "x3"]
    with pytest.raises(BenchError):
        spice_deck.resistor_chain(broken, "xugen_vs", "vss")
    with pytest.raises(BenchError):
        spice_deck.leaf_devices(FLAT, "ancrel_ref")


def test_garbled_instance_fails():
    print("an instance whose nets don't fit its subcircuit's ports fails")
    garbled = HIER.replace("Xdac vddh vss out fb idac ibc dac", "Xdac vddh vss out fb idac dac")
    with pytest.raises(BenchError):
        spice_deck.leaf_devices(garbled, "ref")


def test_signoff_env_needs_all_three(monkeypatch):
    print("a command bench without signoff's three settings fails with its name")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, f"/tmp/{name}")
    assert spice_deck.signoff_env("b")[1] == "/tmp/SIGNOFF_HEADER"
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(BenchError, match="b: needs"):
        spice_deck.signoff_env("b")


def test_gain_parts_probes_need_twelve_units():
    print("gain_parts: the probes of a 12-unit chain, and a 3-unit chain fails")
    sys.path.insert(0, str(ROOT / "tb"))
    import gain_parts
    units = "\n".join(f"X{i} n{i} n{i + 1} vss rhigh l=305.8u w=4.24u" for i in range(12))
    text = (".subckt ancrel_ref vddh vss out fb\n" + units.replace("n0 ", "xugen_vs ").replace("n12 ", "vss ")
            + "\nX20 out fb vss rhigh l=305.8u w=4.24u\n" + CASCODES + ".ends\n")
    save, lines = gain_parts.probe_lines(text)
    assert "n.xdut.xloop.xref.x0.nr1#flow(b_re1)" in save and "v(xdut.xloop.xref.xugen_vs)" in save
    assert lines.count("let rset = rset +") == 12
    assert "let isink = n.xdut.xloop.xref.x20.nr1#flow(b_re1)" in lines
    assert "/ n.xdut.xloop.xref.x11.nr1#flow(b_re1)" in lines.splitlines()[-3]
    assert "[ids]" not in save and lines.splitlines()[-1].count("[ids]") == 4
    with pytest.raises(BenchError, match="3 segments, not 12 units of Rfix's 1"):
        gain_parts.probe_lines(HIER.replace("subckt ref ", "subckt ancrel_ref ").replace(".ends ref", ".ends"))


def test_gain_parts_units_in_segments():
    print("gain_parts: units drawn in two segments each, Rfix too: 24 steps of Rset; a 23-step chain fails")
    import gain_parts
    steps = "\n".join(f"XS{i} n{i} n{i + 1} vss rhigh l=152.9u w=4.24u" for i in range(24))
    rfix = "\nX40 out f1 vss rhigh l=152.9u w=4.24u\nX41 f1 fb vss rhigh l=152.9u w=4.24u\n"
    text = (".subckt ancrel_ref vddh vss out fb\n" + steps.replace("n0 ", "xugen_vs ").replace("n24 ", "vss ")
            + rfix + CASCODES + ".ends\n")
    _, lines = gain_parts.probe_lines(text)
    assert lines.count("let rset = rset +") == 24
    assert "let isink = n.xdut.xloop.xref.x40.nr1#flow(b_re1)" in lines
    short = text.replace("XS23 n23 vss vss", "XS23 n23 n24 vss").replace("XS22 n22 n23", "XS22 n22 vss")
    with pytest.raises(BenchError, match="23 segments, not 12 units of Rfix's 2"):
        gain_parts.probe_lines(short)


def test_units_drawn_either_way_round():
    print("gain_parts: a unit drawn from its lower net reads its current negated, and Rset stays positive")
    import gain_parts
    devices = spice_deck.leaf_devices(FLAT, "ref")
    assert spice_deck.runs_from(devices, "x5", "xugen_vs") and not spice_deck.runs_from(devices, "x5", "xugen_r1")
    with pytest.raises(BenchError):
        spice_deck.runs_from(devices, "x5", "out")
    units = "\n".join(f"X{i} n{i} n{i + 1} vss rhigh l=305.8u w=4.24u" if i % 2 else
                      f"X{i} n{i + 1} n{i} vss rhigh l=305.8u w=4.24u" for i in range(12))
    text = (".subckt ancrel_ref vddh vss out fb\n" + units.replace(" n0 ", " xugen_vs ").replace(" n12 ", " vss ")
            + "\nX20 fb out vss rhigh l=305.8u w=4.24u\n" + CASCODES + ".ends\n")
    _, lines = gain_parts.probe_lines(text)
    assert "let iu = (-n.xdut.xloop.xref.x0.nr1#flow(b_re1))" in lines
    assert "/ n.xdut.xloop.xref.x1.nr1#flow(b_re1)" in lines
    assert "let isink = (-n.xdut.xloop.xref.x20.nr1#flow(b_re1))" in lines
    assert "let idac = (@n.xdut.xloop.xref.x22.nsg13_hv_nmos[sdint] * @n.xdut.xloop.xref.x22.nsg13_hv_nmos[ids]" in lines
    assert "- @n.xdut.xloop.xref.x25.nsg13_hv_nmos[sdint] * @n.xdut.xloop.xref.x25.nsg13_hv_nmos[ids])" in lines


def test_comment_before_continuation():
    print("a ';' comment on a line does not swallow the '+' line after it")
    text = ".subckt ref vddh vss out fb\nXRF out fb ; Rfix\n+ vss rhigh w=4.24u l=305.8u\n.ends\n"
    assert spice_deck.leaf_devices(text, "ref") == [("xrf", "rhigh", ["out", "fb", "vss"], {"w": "4.24u", "l": "305.8u"})]


def test_drain_devices_by_their_ends():
    print("idac: the four cascodes in both netlists, an extraction's reversed ends negated")
    hier = spice_deck.drain_devices(spice_deck.leaf_devices(HIER, "ref"), "idac", 4)
    assert hier == [(f"xdac.xcr{k}", 1) for k in range(1, 5)]
    flat = spice_deck.drain_devices(spice_deck.leaf_devices(FLAT, "ref"), "idac", 4)
    assert flat == [("x8", -1), ("x9", 1), ("x10", 1), ("x11", -1)]
    expression = spice_deck.drain_current("xdut.", spice_deck.leaf_devices(FLAT, "ref"), "idac", 4)
    assert expression.startswith("(- @n.xdut.x8.nsg13_hv_nmos[sdint] * @n.xdut.x8.nsg13_hv_nmos[ids] + ")
    assert expression.count("[ids]") == 4


def test_drain_devices_wrong_count_or_net_fails():
    print("idac: three or five cascodes, a missing net and a shorted channel fail")
    devices = spice_deck.leaf_devices(FLAT, "ref")
    with pytest.raises(BenchError, match="3 sg13_hv_nmos"):
        spice_deck.drain_devices([d for d in devices if d[0] != "x10"], "idac", 4)
    with pytest.raises(BenchError, match="5 sg13_hv_nmos"):
        spice_deck.drain_devices(devices + [("x30", "sg13_hv_nmos", ["idac", "ibc", "vss", "vss"], {})], "idac", 4)
    with pytest.raises(BenchError, match="0 sg13_hv_nmos"):
        spice_deck.drain_devices(devices, "iref", 4)
    with pytest.raises(BenchError, match="both ends"):
        spice_deck.drain_devices(devices + [("x31", "sg13_hv_nmos", ["idac", "ibc", "idac", "vss"], {})], "idac", 5)


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
SINKS = """* four unequal sinks on idac, two of them written with their ends the other way round, and a
* fifth device that sources current into idac through its drain
.subckt ref vss idac ibc vhi
X1 vss ibc idac vss sg13_hv_nmos w=4u l=2u
X2 idac ibc vss vss sg13_hv_nmos w=8u l=2u
X3 idac ibc vss vss sg13_hv_nmos w=2u l=2u
X4 vss ibc idac vss sg13_hv_nmos w=4u l=4u
X5 ibc idac vss vss sg13_hv_nmos w=1u l=1u
X6 idac ibc ibc ibc sg13_hv_pmos w=1u l=1u
X7 idac ibc vhi vss sg13_hv_nmos w=1u l=4u
.ends ref
"""


def test_drain_current_known_answer(tmp_path):
    print("idac: the devices' currents add up to what a source forces into idac, before and after a reset")
    expression = spice_deck.drain_current("xdut.", spice_deck.leaf_devices(SINKS, "ref"), "idac", 5)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{KIT}/osdi/psp103.osdi'\n")
    deck = (f"drain current known answer\n.lib {KIT}/models/cornerMOShv.lib mos_tt\n{SINKS}"
            ".param iin=4u\nxdut 0 idac ibc vhi ref\nIin 0 idac dc {iin}\nVibc ibc 0 1.5\nVhi vhi 0 1\n.control\nop\n"
            f"let first = {expression}\necho \"first = $&first\"\n"
            f"alterparam iin=6u\nreset\nop\nlet second = {expression}\necho \"second = $&second\"\n.endc\n.end\n")
    (tmp_path / "sinks.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sinks.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = spice_deck.read_figures(result.stdout + result.stderr, ["first", "second"])
    print(f"idac: {figures['first']:.6g} A forced 4 uA, {figures['second']:.6g} A forced 6 uA")
    assert figures["first"] == pytest.approx(4e-6, rel=1e-4)
    assert figures["second"] == pytest.approx(6e-6, rel=1e-4)


def test_probe_m_finds_the_gate_line_in_the_schematic():
    print("probe_m: m and the bit drains from the fb-side switches, a switch drawn either way round")
    import probe_m
    text = "\n".join((ROOT / f"ip/{name}.sp").read_text() for name in ("ancrel_ref", "ancrel_ugen", "ancrel_fbdac"))
    m, bits = probe_m.dac_nets(spice_deck.leaf_devices(text, "ancrel_ref"))
    assert m == "xdac.m"
    assert bits == [(f"xdac.d{k}", f"xdac.xsf{k}") for k in range(4)]
    flipped = text.replace("XSF2 fb s2 d2 vss", "XSF2 d2 s2 fb vss")
    _, bits = probe_m.dac_nets(spice_deck.leaf_devices(flipped, "ancrel_ref"))
    assert bits[2] == ("xdac.d2", "xdac.xsf2")
    save, lines = probe_m.probe_lines(flipped)
    assert "@n.xdut.xloop.xref.xdac.xsf2.nsg13_hv_nmos[ids] * (2 * (fb ge d2) - 1)" in lines
    assert "v(xdut.fb)" in save and "v(xdut.xloop.xref.xdac.m)" in save
    with pytest.raises(BenchError, match="bit 3: 7 cascodes"):
        probe_m.dac_nets(spice_deck.leaf_devices(text.replace("XC3H d3 ", "XC3H d2b "), "ancrel_ref"))
