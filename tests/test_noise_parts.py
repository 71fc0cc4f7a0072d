"""Tests of the output noise contributions in tb/noise_parts.py"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "noise_parts.py"
sys.path.insert(0, str(ROOT / "tb"))
import noise_parts  # noqa: E402

# a top level, a schematic block with an rhigh and a MOS, and a flat (extracted) core with an
# ea device (xea_ net), a trim device (xtrim_ net) and one on the core's own nets
DECK = """* run at tt, 3.3 V, 27 C
.subckt ancrel_ugen vddh vss vs
XR1 vs r1 vss rhigh w=4.24u l=305.8u
XP0 x0 nd vddh vddh sg13_hv_pmos w=12u l=48u ng=1
.ends ancrel_ugen
.subckt ancrel_core vddh vss out
X12 tp inp xea_cs vddh sg13_hv_pmos w=10u l=0.4u
X13 tp inp xea_cs vddh sg13_hv_pmos w=10u l=0.4u
X3 xtrim_n5 ibtrm vss vss sg13_hv_nmos w=1.5u l=20u
X192 tp ibea vss vss sg13_hv_nmos w=6.4u l=2u
Rfloat0 net_1 0 1e15
.ends ancrel_core
.subckt ancrel_loop vddh vss vout
xugen vddh vss vs ancrel_ugen
xcore vddh vss vout
+ ancrel_core
.ends ancrel_loop
.subckt ancrel vddh vss vout
xloop vddh vss vout ancrel_loop
.ends ancrel
xdut vddh 0 vout ancrel
rs0 a b 1k
"""

RHIGH = "n.xdut.xloop.xugen.xr1.nr1"
PMOS = "n.xdut.xloop.xugen.xp0.nsg13_hv_pmos"
PAIR = ["n.xdut.xloop.xcore.x12.nsg13_hv_pmos", "n.xdut.xloop.xcore.x13.nsg13_hv_pmos"]
TRIM = "n.xdut.xloop.xcore.x3.nsg13_hv_nmos"
CORE = "n.xdut.xloop.xcore.x192.nsg13_hv_nmos"
FLOAT = "r.xdut.xloop.xcore.rfloat0"


def sources(powers):
    """Output-referred source integrals of each device (V^2); its own vector holds a wrong total,
    as ngspice writes for the kit's Verilog-A devices."""
    split = {
        RHIGH: [("body 1/f noise", 0.0), ("body thermal noise", 1.0), ("end 1 resistance thermal noise", 0.0)],
        PMOS: [("flicker", 0.0), ("flicker", 0.25), ("idid", 0.75)],
        PAIR[0]: [("flicker", 0.5), ("idid", 0.5)],
        PAIR[1]: [("flicker", 0.5), ("idid", 0.5)],
        TRIM: [("idid", 1.0)],
        CORE: [("idid", 1.0)],
        FLOAT: [("thermal", 1.0), ("1overf", 0.0)],
        "rs0": [("thermal", 1.0), ("1overf", 0.0)],
    }
    rows = []
    for device, power in powers.items():
        rows.append((f"onoise_total_{device}", 2.7 * power))
        rows.extend((f"onoise_total_{device}_{name}", share * power) for name, share in split[device])
    return rows


def raw_text(rows, total=None):
    total = sum(value for name, value in rows if name.count("_") > 2 and not is_device(name, rows)) \
        if total is None else total
    rows = [("inoise_total", 9.0), ("onoise_total", total)] + rows
    head = ["Title: * run at tt, 3.3 v, 27 c", "Plotname: Integrated Noise - V^2 or A^2", "Flags: real",
            f"No. Variables: {len(rows)}", "No. Points: 1", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage^2" for k, (name, _) in enumerate(rows)]
    head += ["Values:", f" 0\t{rows[0][1]:.15e}"] + [f"\t{value:.15e}" for _, value in rows[1:]]
    return "\n".join(head) + "\n"


def is_device(name, rows):
    return any(other.startswith(name + "_") for other, _ in rows)


POWERS = {RHIGH: 4e-10, PMOS: 2e-10, PAIR[0]: 1e-10, PAIR[1]: 1e-10, TRIM: 5e-11, CORE: 4e-11,
          FLOAT: 1e-20, "rs0": 1e-11}
TOTAL = sum(POWERS.values())


def write_run(tmp_path, powers=POWERS, total=None):
    print(f"writing a made-up run with {len(powers)} devices")
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "noise_totals.raw").write_text(raw_text(sources(powers), total))
    return tmp_path / "noise_totals.raw", tmp_path / "run.sp"


def run_cli(raw, deck):
    return subprocess.run([sys.executable, str(SCRIPT), str(raw), str(deck)], capture_output=True, text=True)


# ---- known answers ----

def test_device_powers_sum_sources_not_device_vectors(tmp_path):
    raw, _ = write_run(tmp_path)
    total, powers = noise_parts.device_powers(noise_parts.read_raw(raw))
    assert total == pytest.approx(TOTAL, rel=1e-12)
    for device, power in POWERS.items():
        assert powers[device] == pytest.approx(power, rel=1e-12)  # not the 2.7x device vector


def test_blocks_parts_and_rhigh_share(tmp_path):
    raw, deck = write_run(tmp_path)
    total, powers = noise_parts.device_powers(noise_parts.read_raw(raw))
    blocks, devices, rhigh, resistors = noise_parts.contributions(total, powers, noise_parts.read_listing(deck))
    shares = {block: share for share, block in blocks}
    assert shares["ugen"] == pytest.approx(6e-10 / TOTAL)
    assert shares["core/ea"] == pytest.approx(2e-10 / TOTAL)
    assert shares["core/trim"] == pytest.approx(5e-11 / TOTAL)
    assert shares["core"] == pytest.approx((4e-11 + 1e-20) / TOTAL)
    assert shares["bench"] == pytest.approx(1e-11 / TOTAL)
    assert rhigh == pytest.approx(4e-10 / TOTAL) and resistors == 1

    # the two pair fingers merge; the largest comes first
    first = devices[0]
    assert first[1][:2] == ("ugen", "rhigh") and first[1][2] == "4.24/305.8"
    pair = next(row for row in devices if row[1][0] == "core/ea")
    assert pair[2] == 2 and pair[0] == pytest.approx(2e-10 / TOTAL)
    assert [row[0] for row in devices] == sorted((row[0] for row in devices), reverse=True)


def test_order_follows_the_powers_both_ways(tmp_path):
    swapped = dict(POWERS, **{RHIGH: 2e-10, PMOS: 4e-10})
    raw, deck = write_run(tmp_path, swapped)
    total, powers = noise_parts.device_powers(noise_parts.read_raw(raw))
    _, devices, rhigh, _ = noise_parts.contributions(total, powers, noise_parts.read_listing(deck))
    assert devices[0][1][1] == "sg13_hv_pmos" and devices[1][1][1] == "rhigh"
    assert rhigh == pytest.approx(2e-10 / TOTAL)


def test_factor_two_in_one_source_shows(tmp_path):
    doubled = dict(POWERS, **{RHIGH: 8e-10})
    raw, deck = write_run(tmp_path, doubled)
    total, powers = noise_parts.device_powers(noise_parts.read_raw(raw))
    _, _, rhigh, _ = noise_parts.contributions(total, powers, noise_parts.read_listing(deck))
    assert rhigh == pytest.approx(8e-10 / (TOTAL + 4e-10))


def test_cli_prints_rhigh_share(tmp_path):
    result = run_cli(*write_run(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(printed) == {"rhigh_share", "negative_share"}
    assert float(printed["rhigh_share"]) == pytest.approx(4e-10 / TOTAL, rel=1e-5)
    assert float(printed["negative_share"]) == 0


# ---- inputs that must fail ----

def test_sources_not_adding_up_fail(tmp_path):
    raw, _ = write_run(tmp_path, total=2 * TOTAL)
    with pytest.raises(noise_parts.NoiseError, match="add up"):
        noise_parts.device_powers(noise_parts.read_raw(raw))


def test_silent_rhigh_fails(tmp_path):
    result = run_cli(*write_run(tmp_path, dict(POWERS, **{RHIGH: 0.0})))
    assert result.returncode == 1 and "rhigh devices give no noise" in result.stderr
    assert "rhigh_share" not in result.stdout


def test_negative_power_fails(tmp_path):
    raw, deck = write_run(tmp_path, dict(POWERS, **{CORE: -2e-11}))
    result = run_cli(raw, deck)
    assert result.returncode == 1 and "negative noise power" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path / "absent.raw", tmp_path / "run.sp")
    assert result.returncode == 1 and "no such file" in result.stderr


@pytest.mark.parametrize("damage, reason", [
    (lambda text: text.replace("Values:", "Data:"), "not an ASCII raw file"),
    (lambda text: text.replace("4.000000000000000e-10", "oops", 1), "not a number"),
    (lambda text: text.replace("4.000000000000000e-10", "nan", 1), "is nan"),
    (lambda text: text.rsplit("\t", 1)[0] + "\n", "values for"),
])
def test_garbled_raw_fails(tmp_path, damage, reason):
    raw, deck = write_run(tmp_path)
    raw.write_text(damage(raw.read_text()))
    result = run_cli(raw, deck)
    assert result.returncode == 1 and reason in result.stderr


def test_device_outside_the_listing_fails(tmp_path):
    raw, deck = write_run(tmp_path)
    deck.write_text(DECK.replace("X192 ", "X193 "))
    result = run_cli(raw, deck)
    assert result.returncode == 1 and "x192 is not in the listing" in result.stderr


def test_no_device_contributions_fails(tmp_path):
    raw = tmp_path / "noise_totals.raw"
    raw.write_text(raw_text([], total=1e-9))
    with pytest.raises(noise_parts.NoiseError, match="no per-device"):
        noise_parts.device_powers(noise_parts.read_raw(raw))
