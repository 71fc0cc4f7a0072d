"""Tests of the datasheet plot script"""

import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_benches.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tb"))
import measure  # noqa: E402
import plot_benches  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def two_pole(a0, p1, p2):
    return lambda f: a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def sweep(gain, start=0.1, stop=1e9, per_decade=20):
    n = int(round(math.log10(stop / start) * per_decade))
    freqs = [start * 10 ** (k / per_decade) for k in range(n + 1)]
    return freqs, [gain(f) for f in freqs]


# ---- headerless wrdata pairs ----

def test_read_pairs_known(tmp_path):
    path = write(tmp_path / "bod.txt", " 0 3.3 0 3.29\n 1e-6 3.2 1e-6 3.19\n 2e-6 3.1 2e-6 0.0\n")
    table = plot_benches.read_pairs(path, ["v(vh)", "v(ok)"])
    assert table["time"] == [0.0, 1e-6, 2e-6]
    assert table["v(vh)"] == [3.3, 3.2, 3.1]
    assert table["v(ok)"] == [3.29, 3.19, 0.0]


def test_read_pairs_missing_file_fails(tmp_path):
    with pytest.raises(plot_benches.PlotError, match="no such file"):
        plot_benches.read_pairs(tmp_path / "absent.txt", ["v(vh)", "v(ok)"])


@pytest.mark.parametrize("text, reason", [
    (" 0 3.3 0 3.3\n 1e-6 3.2 1e-6\n", "fields"),
    (" 0 3.3 0 3.3\n 1e-6 3.2 1e-6 x\n", "not a number"),
    (" 0 3.3 0 3.3\n 1e-6 3.2 1e-6 nan\n", "not finite"),
    (" 0 3.3 0 3.3\n 1e-6 3.2 2e-6 3.2\n", "time columns differ"),
    (" 0 3.3 0 3.3\n", "fewer than two"),
])
def test_read_pairs_garbled_fails(tmp_path, text, reason):
    path = write(tmp_path / "bod.txt", text)
    with pytest.raises(plot_benches.PlotError, match=reason):
        plot_benches.read_pairs(path, ["v(vh)", "v(ok)"])


# ---- printed figures and run settings ----

def test_printed_known(tmp_path):
    log = write(tmp_path / "run.log", "fall_v              =  2.751439e+00\nx.fall_v = 9\nhyst_mv = 74.662\n")
    assert plot_benches.printed(log, "fall_v") == ("2.751439e+00", pytest.approx(2.751439))
    assert plot_benches.printed(log, "hyst_mv")[1] == pytest.approx(74.662)


def test_printed_twice_alike_passes_and_unlike_fails(tmp_path):
    log = write(tmp_path / "run.log", "pm_deg = 76.017\npm_deg = 76.017\nugb_mhz = 4.6\nugb_mhz = 9.2\n")
    assert plot_benches.printed(log, "pm_deg")[0] == "76.017"
    with pytest.raises(plot_benches.PlotError, match="different values"):
        plot_benches.printed(log, "ugb_mhz")


def test_printed_absent_or_garbled_fails(tmp_path):
    log = write(tmp_path / "run.log", "rise_v = oops\n")
    with pytest.raises(plot_benches.PlotError, match="printed no fall_v"):
        plot_benches.printed(log, "fall_v")
    with pytest.raises(plot_benches.PlotError, match="not a number"):
        plot_benches.printed(log, "rise_v")


def test_setting_takes_the_last_param(tmp_path):
    write(tmp_path / "run.sp", "* run at tt, 3 V, 27 C\n.param code=0 trim=32\n.param code=15\n.param vdd=3.0\n")
    assert plot_benches.setting(tmp_path, "code") == "15"
    with pytest.raises(plot_benches.PlotError, match="no .param iload"):
        plot_benches.setting(tmp_path, "iload")


def test_step_times_from_post_command(tmp_path):
    write(tmp_path / "post.log.cmd", "cd /x && bash -c 'python3 tb/measure.py steps $SIGNOFF_DIR/step.txt 2e-6 5e-6 0.010'\n")
    assert plot_benches.step_times(tmp_path) == (2e-6, 5e-6)
    write(tmp_path / "post.log.cmd", "python3 tb/measure.py pm tian.txt\n")
    with pytest.raises(plot_benches.PlotError, match="no 'measure.py steps'"):
        plot_benches.step_times(tmp_path)


def test_run_title_names_corner_and_netlist(tmp_path):
    run = tmp_path / "typ_vdd_3.0"
    run.mkdir()
    write(run / "run.sp", "* run at tt, 3 V, 27 C\n")
    write(run / "cells.spice", "* The cells of bench load_step\n* ancrel_core, extracted by Magic\n")
    title = plot_benches.run_title(run, "load_step")
    assert "typ corner (tt, 3 V, 27 C)" in title and title.endswith("with the extracted core")
    write(run / "cells.spice", "* The cells of bench bod\n* ancrel_ref, extracted by Magic\n* ancrel_bod\n")
    assert plot_benches.run_title(run, "bod").endswith("with the extracted reference")
    write(run / "cells.spice", "* ancrel_core, extracted by Magic\n* ancrel_ref, extracted by Magic\n")
    assert plot_benches.run_title(run, "x").endswith("with the extracted core and reference")
    write(run / "cells.spice", "* The cells of bench bod\n* ancrel_bod\n")
    assert "no drawn block" in plot_benches.run_title(run, "bod")


# ---- loop gain phase ----

def test_phase_at_crossing_matches_measure():
    freqs, gains = sweep(two_pole(1e5, 30.0, 8e6))
    pm, ugb = measure.phase_margin(freqs, gains)
    phases = plot_benches.unwrapped_phase(gains)
    k = next(k for k in range(len(freqs)) if freqs[k] >= ugb)
    assert phases[k - 1] >= pm - 180 >= phases[k]
    assert pm == pytest.approx(180 - math.degrees(math.atan(ugb / 30) + math.atan(ugb / 8e6)), abs=0.5)


def test_phase_unwraps_past_minus_180():
    freqs, gains = sweep(lambda f: 1e3 / (1 + 1j * f / 1e3) ** 3)
    phases = plot_benches.unwrapped_phase(gains)
    assert phases[0] == pytest.approx(0, abs=0.1)
    assert phases[-1] == pytest.approx(-270, abs=0.1)  # not +90


def test_phase_of_inverted_loop_starts_near_180():
    freqs, gains = sweep(two_pole(1e4, 300.0, 4e6))
    assert abs(plot_benches.unwrapped_phase([-g for g in gains])[0]) == pytest.approx(180, abs=0.1)


def tian_file(path, gain):
    """A tian.txt of an ideal loop with gain T: the amplifier draws no input current and drives
    the feedback node as -T V(x), so run 1 gives vx1 = 1/(1 + T), ix1 = 0, and run 2 gives
    vx2 = 0, ix2 = 1."""
    freqs, _ = sweep(gain)
    lines = [" frequency vx1 vx1 ix1 ix1 vx2 vx2 ix2 ix2"]
    for f in freqs:
        vx1 = 1 / (1 + gain(f))
        row = [f, vx1.real, vx1.imag, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0]
        lines.append(" " + " ".join(f"{v:.15e}" for v in row))
    write(path, "\n".join(lines) + "\n")


def test_loop_gain_reads_tian_file(tmp_path):
    gain = two_pole(1e4, 300.0, 4e6)
    tian_file(tmp_path / "tian.txt", gain)
    freqs, gains = plot_benches.loop_gain(tmp_path / "tian.txt")
    assert len(freqs) == 201
    for f, g in zip(freqs, gains):
        assert cmath.isclose(g, gain(f), rel_tol=1e-6, abs_tol=1e-9)  # T itself, not 2T or -T


def test_printed_margin_must_match_the_waveform(tmp_path):
    gain = two_pole(1e4, 300.0, 4e6)
    tian_file(tmp_path / "tian.txt", gain)
    freqs, gains = plot_benches.loop_gain(tmp_path / "tian.txt")
    pm, ugb = measure.phase_margin(freqs, gains)
    write(tmp_path / "post.log", f"pm_deg = {pm:.3f}\nugb_mhz = {ugb / 1e6:.4f}\n")
    pm_text, ugb_text, ugb_hz = plot_benches.check_printed_margin(tmp_path, freqs, gains)
    assert float(pm_text) == pytest.approx(pm, abs=1e-3) and ugb_hz == pytest.approx(ugb, rel=1e-4)
    write(tmp_path / "post.log", f"pm_deg = {pm + 1:.3f}\nugb_mhz = {ugb / 1e6:.4f}\n")
    with pytest.raises(plot_benches.PlotError, match="tian.txt gives"):
        plot_benches.check_printed_margin(tmp_path, freqs, gains)


# ---- brown-out ramps ----

def test_split_ramps_known():
    vddh = [3.3, 3.0, 2.7, 2.5, 2.7, 3.0, 3.3]
    falling, rising = plot_benches.split_ramps(vddh)
    assert list(falling) == [0, 1, 2, 3] and list(rising) == [3, 4, 5, 6]


def test_split_ramps_one_way_fails():
    with pytest.raises(plot_benches.PlotError, match="does not fall and rise"):
        plot_benches.split_ramps([3.3, 3.0, 2.7, 2.5])


# ---- command line ----

@pytest.mark.parametrize("plot", ["load-step", "bod", "noise"])
def test_cli_missing_run_fails(tmp_path, plot):
    print(f"running plot_benches.py {plot} on an empty folder")
    result = subprocess.run([sys.executable, str(SCRIPT), plot, str(tmp_path), str(tmp_path / "out.png")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_cli_bod_known_run(tmp_path):
    print("running plot_benches.py bod on a made-up run")
    run = tmp_path / "typ"
    run.mkdir()
    write(run / "run.sp", "* run at tt, 3.3 V, 27 C\n")
    write(run / "cells.spice", "* The cells of bench bod\n")
    write(run / "run.log", "fall_v = 2.75\nrise_v = 2.83\nhyst_mv = 80\n")
    rows = [(k * 1e-6, 3.3 - 0.01 * min(k, 160 - k)) for k in range(161)]
    write(run / "bod.txt", "".join(f" {t} {v} {t} {v if v > 2.8 else 0.0}\n" for t, v in rows))
    result = subprocess.run([sys.executable, str(SCRIPT), "bod", str(run), str(tmp_path / "bod.png")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "bod.png").stat().st_size > 1000


def noise_run(folder, code, floor_nv, printed_1k=None):
    """A made-up noise run: 1/f below 10 kHz on a flat floor, 20 points a decade."""
    folder.mkdir()
    write(folder / "run.sp", f"* run at tt, 3.3 V, 27 C\n.param code=0\n.param code={code}\n")
    write(folder / "cells.spice", "* The cells of bench noise\n* ancrel_core, extracted by Magic\n")
    freqs = [10 * 10 ** (k / 20) for k in range(101)]
    powers = [(floor_nv * 1e-9) ** 2 * (1 + 1e4 / f) for f in freqs]
    write(folder / "noise_density.txt", " frequency onoise_spectrum\n"
          + "".join(f" {f:.15e} {p:.15e}\n" for f, p in zip(freqs, powers)))
    at_1k = floor_nv * 11 ** 0.5 if printed_1k is None else printed_1k
    write(folder / "run.log", f"vn_1k_nv = {at_1k:.10e}\nvn_100k_nv = {floor_nv * 1.1 ** 0.5:.10e}\n"
          f"vref_gain_1k = 1.0\nvn_int_uv = {floor_nv * 1e-3:.10e}\n")
    return folder


def test_cli_noise_known_runs(tmp_path):
    print("running plot_benches.py noise on two made-up runs")
    runs = [noise_run(tmp_path / "typ_code_0", 0, 50.0), noise_run(tmp_path / "typ_code_15", 15, 300.0)]
    result = subprocess.run([sys.executable, str(SCRIPT), "noise", *map(str, runs), str(tmp_path / "noise.png")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "noise.png").stat().st_size > 1000


@pytest.mark.parametrize("printed_1k", [50.0 * 11 ** 0.5 * 2, 50.0 * 11 ** 0.5 / 2, 50.0])
def test_noise_printed_density_must_match_the_file(tmp_path, printed_1k):
    run = noise_run(tmp_path / "typ_code_0", 0, 50.0, printed_1k)
    with pytest.raises(plot_benches.PlotError, match="the run printed vn_1k_nv"):
        plot_benches.plot_noise([run], tmp_path / "noise.png")
    assert not (tmp_path / "noise.png").exists()


def test_noise_negative_power_fails(tmp_path):
    run = noise_run(tmp_path / "typ_code_0", 0, 50.0)
    text = (run / "noise_density.txt").read_text().splitlines()
    text[5] = text[5].rsplit(" ", 1)[0] + " -1e-15"
    write(run / "noise_density.txt", "\n".join(text) + "\n")
    with pytest.raises(plot_benches.PlotError, match="negative noise power"):
        plot_benches.plot_noise([run], tmp_path / "noise.png")
