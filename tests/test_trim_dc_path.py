"""trim_dc's path sources"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import trim_dc_path  # noqa: E402


def test_committed_include_is_the_generators(tmp_path):
    out = tmp_path / "path.inc"
    assert trim_dc_path.main(out) == 0
    assert out.read_text() == (ROOT / "tb/inc/trim_dc_path.inc").read_text()


def test_codes_change_one_bit_at_a_time_and_cover_every_code():
    states = trim_dc_path.code_states()
    assert sorted({s["code"] for s in states}) == list(range(16))
    for a, b in zip(states, states[1:]):
        changed = bin(a["code"] ^ b["code"]).count("1") + (a["load"] != b["load"])
        assert changed == 1


def test_each_code_has_both_loads():
    states = trim_dc_path.code_states()
    for code in range(16):
        assert sorted(s["load"] for s in states if s["code"] == code) == [0, 1]


def test_search_state_of_trim_t_sits_at_three_plus_t():
    states = trim_dc_path.search_states()
    assert [states[i]["trim"] for i in range(3)] == ["32", "0", "63"]
    assert all(states[i]["cal"] == 0 for i in range(3))
    for t in (0, 17, 63):
        assert states[3 + t] == dict(code=0, load=0, trim=str(t), cal=1)


def test_levels_are_bits_of_the_code():
    assert trim_dc_path.level("5", 0, "vdd") == "{vdd}"
    assert trim_dc_path.level("5", 1, "vdd") == "0"
    assert trim_dc_path.level("trim_held", 3, "vddl") == "{vddl * bit(trim_held, 3)}"


def test_pwl_lists_every_point_once():
    text = trim_dc_path.pwl("bx", "a 0", [(0, "0"), (1, "{vdd}"), (2, "0")], "v")
    assert text.startswith("bx a 0 v = pwl(v(path),")
    assert text.rstrip().endswith("2, 0)")
    assert text.count("{vdd}") == 1
