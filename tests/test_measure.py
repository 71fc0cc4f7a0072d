"""Tests of the bench measurements in tb/measure.py: known answers, both orders, bad input."""

import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import measure  # noqa: E402


def two_pole(a0, p1, p2):
    return lambda f: a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def sweep(gain, start=1.0, stop=1e9, per_decade=100):
    n = int(round(math.log10(stop / start) * per_decade))
    freqs = [start * 10 ** (k / per_decade) for k in range(n + 1)]
    return freqs, [gain(f) for f in freqs]


def exact_pm(a0, p1, p2):
    """Phase margin of a0/((1+s/p1)(1+s/p2)) by bisection on |T| = 1."""
    lo, hi = p1, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(two_pole(a0, p1, p2)(mid)) > 1:
            lo = mid
        else:
            hi = mid
    return 180 - math.degrees(math.atan(lo / p1) + math.atan(lo / p2)), lo


@pytest.mark.parametrize("p2", [2e6, 8e6, 30e6])
def test_phase_margin_known_two_pole(p2):
    a0, p1 = 1e4, 300.0
    freqs, gains = sweep(two_pole(a0, p1, p2))
    pm, ugb = measure.phase_margin(freqs, gains)
    want_pm, want_ugb = exact_pm(a0, p1, p2)
    assert pm == pytest.approx(want_pm, abs=0.2)
    assert ugb == pytest.approx(want_ugb, rel=0.01)


def test_phase_margin_dominant_pole_below_sweep():
    a0, p1, p2 = 1e5, 0.3, 4e6  # the first pole lies below the sweep's 1 Hz start
    freqs, gains = sweep(two_pole(a0, p1, p2))
    pm, _ = measure.phase_margin(freqs, gains)
    assert pm == pytest.approx(exact_pm(a0, p1, p2)[0], abs=0.2)


def test_phase_margin_factor_two_in_gain_moves_it():
    freqs, gains = sweep(two_pole(1e4, 300.0, 4e6))
    pm1, ugb1 = measure.phase_margin(freqs, gains)
    pm2, ugb2 = measure.phase_margin(freqs, [2 * g for g in gains])
    assert pm2 < pm1 - 5 and ugb2 > 1.3 * ugb1


def test_phase_margin_sign_error_fails():
    freqs, gains = sweep(two_pole(1e4, 300.0, 4e6))
    with pytest.raises(measure.MeasureError, match="positive feedback"):
        measure.phase_margin(freqs, [-g for g in gains])


def test_phase_margin_no_crossing_fails():
    freqs, gains = sweep(two_pole(1e4, 300.0, 4e6), stop=1e4)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin(freqs, gains)


def test_tian_formula_against_return_ratio(tmp_path):
    """ngspice on a known loop: Tian's two runs give the return ratio of the controlled source."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "tian_known.sp"
    shutil.copy(ROOT / "tests/cases/tian_known.sp", deck)
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    pm, ugb = measure.pm_from_file(tmp_path / "tian.txt")
    table = measure.read_table(tmp_path / "tref.txt")
    want_pm, want_ugb = measure.phase_margin(table["frequency"], measure.complex_column(table, "tr"))
    assert pm == pytest.approx(want_pm, abs=0.05)
    assert ugb == pytest.approx(want_ugb, rel=1e-3)
    assert 40 < pm < 60  # the case is built near 48 degrees


def test_tian_probe_reversed_gives_other_answer():
    """Swapping the two runs' roles (a wrongly placed probe) does not give the same loop gain."""
    vx1, ix1, vx2, ix2 = 0.01 + 0.001j, -2e-8 + 1e-9j, 11.9 + 0.1j, 0.9999 - 1e-6j
    right = measure.tian_loop_gain(vx1, ix1, vx2, ix2)
    wrong = measure.tian_loop_gain(vx2, ix2, vx1, ix1)
    assert abs(right - wrong) > 0.5 * abs(right)


def write(path, text):
    path.write_text(text)
    return path


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt")


def test_read_table_garbled_fails(tmp_path):
    path = write(tmp_path / "t.txt", " time v(vout)\n 0 1.0\n 1e-9 abc\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(path)


def test_read_table_short_row_fails(tmp_path):
    path = write(tmp_path / "t.txt", " time v(vout)\n 0 1.0\n 1e-9\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_table(path)


def test_read_table_nan_fails(tmp_path):
    path = write(tmp_path / "t.txt", " time v(vout)\n 0 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def step_wave(droop, tau, t_step=1e-6, final_offset=0.0, stop=3e-6, dt=1e-9):
    """A regulator's output: 2.7 V, falls by droop at t_step and recovers as exp(-t/tau)."""
    times, values = [], []
    for k in range(int(round(stop / dt)) + 1):
        t = k * dt
        v = 2.7
        if t >= t_step:
            v += -droop * math.exp(-(t - t_step) / tau) + final_offset * (1 - math.exp(-(t - t_step) / tau))
        times.append(t)
        values.append(v)
    return times, values


def test_step_response_known():
    times, values = step_wave(0.120, 50e-9)
    droop, settle = measure.step_response(times, values, 1e-6, 0.010)
    assert droop == pytest.approx(0.120, rel=0.01)
    assert settle == pytest.approx(50e-9 * math.log(12), rel=0.03)  # 120 mV -> 10 mV


def test_step_response_factor_two_in_tau():
    times, values = step_wave(0.120, 100e-9)
    _, settle = measure.step_response(times, values, 1e-6, 0.010)
    assert settle == pytest.approx(100e-9 * math.log(12), rel=0.03)


def test_step_response_unsettled_fails():
    times, values = step_wave(0.120, 2e-6, stop=1.5e-6)
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.step_response(times, values, 1e-6, 0.001, t_end=1.2e-6)


def test_step_outside_run_fails():
    times, values = step_wave(0.1, 50e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.step_response(times, values, 5e-6, 0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_abs_error_both_orders(order):
    ideal = [1.2, 1.3, 1.4, 1.5]
    measured = [1.201, 1.3, 1.38, 1.507]  # worst is -20 mV at index 2, not the +7 mV
    ideal, measured = ideal[::order], measured[::order]
    worst, index = measure.worst_abs_error(measured, ideal)
    assert worst == pytest.approx(0.020)
    assert index == (2 if order == 1 else 1)


def test_worst_abs_error_sign_does_not_hide():
    worst, _ = measure.worst_abs_error([1.17], [1.2])
    assert worst == pytest.approx(0.03)


def test_worst_abs_error_length_mismatch_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_abs_error([1.2, 1.3], [1.2])
    with pytest.raises(measure.MeasureError):
        measure.worst_abs_error([], [])


def test_last_outside_finds_last_exit():
    times = [k * 1e-6 for k in range(100)]
    values = [0.0 if k < 30 else (2.3 if k < 40 else 2.0) for k in range(100)]
    when = measure.last_outside(times, values, 2.0, 0.02, 0.0, 99e-6)
    assert when == pytest.approx(40e-6)


def test_mean_over_known():
    times = [k * 1e-9 for k in range(1001)]
    values = [t * 1e6 for t in times]  # a ramp: mean over [0.2, 0.6] us is 0.4e-3... scaled
    assert measure.mean_over(times, values, 0.2e-6, 0.6e-6) == pytest.approx(0.4, rel=1e-6)


def test_cli_missing_file_exit_code(tmp_path):
    assert measure.main(["pm", str(tmp_path / "none.txt")]) == 1
    assert measure.main(["bogus"]) == 1


def test_cli_errors_and_settle(tmp_path, capsys):
    levels = write(tmp_path / "levels.txt", "index measured ideal\n0 2.004 2.0\n1 2.688 2.7\n2 1.2 1.2\n")
    assert measure.main(["errors", str(levels), "err_abs"]) == 0
    out = capsys.readouterr().out
    assert "err_abs_mv = 12.000" in out and "err_abs_at = 1" in out
    rows = ["time v(vout)"] + [f"{k * 1e-6} {0.0 if k < 30 else (2.3 if k < 40 else 2.0)}" for k in range(100)]
    wave = write(tmp_path / "wave.txt", "\n".join(rows) + "\n")
    assert measure.main(["settle", str(wave), "v(vout)", "2.0", "0.02", "0", "99e-6", "t_settle_us"]) == 0
    assert "t_settle_us = 40.000" in capsys.readouterr().out


def test_cli_settle_never_in_band_fails(tmp_path):
    rows = ["time v(vout)"] + [f"{k * 1e-6} 0.5" for k in range(10)]
    wave = write(tmp_path / "wave.txt", "\n".join(rows) + "\n")
    assert measure.main(["settle", str(wave), "v(vout)", "2.0", "0.02", "0", "9e-6", "t"]) == 1


def test_cli_step_settle_only(tmp_path, capsys):
    times, values = step_wave(0.120, 50e-9)
    wave = write(tmp_path / "step.txt", "time v(vout)\n" + "".join(f"{t} {v}\n" for t, v in zip(times, values)))
    assert measure.main(["step", str(wave), "1e-6", "0.01", "settle-only"]) == 0
    out = capsys.readouterr().out
    assert "droop_mv" not in out and "settle_ns" in out
    assert measure.main(["step", str(wave), "1e-6", "0.01", "bogus"]) == 1


def step_and_release(droop, tau_down, overshoot, tau_up, t_up=1e-6, t_down=3e-6, stop=5e-6, dt=1e-9):
    """The output falls by droop at t_up and recovers with tau_down; rises by overshoot at t_down
    and recovers with tau_up."""
    times, values = [], []
    for k in range(int(round(stop / dt)) + 1):
        t = k * dt
        v = 2.7
        if t_up <= t <= t_down:
            v -= droop * math.exp(-(t - t_up) / tau_down)
        elif t > t_down:
            v += overshoot * math.exp(-(t - t_down) / tau_up)
        times.append(t)
        values.append(v)
    return times, values


@pytest.mark.parametrize("droop, overshoot", [(0.120, 0.060), (0.060, 0.120)])
def test_cli_steps_known_both_orders(tmp_path, capsys, droop, overshoot):
    times, values = step_and_release(droop, 50e-9, overshoot, 100e-9)
    wave = write(tmp_path / "step.txt", "time v(vout)\n" + "".join(f"{t} {v}\n" for t, v in zip(times, values)))
    assert measure.main(["steps", str(wave), "1e-6", "3e-6", "0.01"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["droop_mv"]) == pytest.approx(droop * 1e3, rel=0.01)
    assert float(figures["overshoot_mv"]) == pytest.approx(overshoot * 1e3, rel=0.01)
    assert float(figures["settle_ns"]) == pytest.approx(50 * math.log(droop / 0.01), rel=0.03)
    assert float(figures["release_settle_ns"]) == pytest.approx(100 * math.log(overshoot / 0.01), rel=0.03)


def test_release_reads_no_overshoot_in_a_droop():
    times, values = step_wave(0.120, 50e-9)
    overshoot, _ = measure.release_response(times, values, 1e-6, 0.010)
    assert abs(overshoot) < 1e-3


def test_cli_steps_release_before_step_fails(tmp_path):
    times, values = step_and_release(0.1, 50e-9, 0.1, 50e-9)
    wave = write(tmp_path / "step.txt", "time v(vout)\n" + "".join(f"{t} {v}\n" for t, v in zip(times, values)))
    assert measure.main(["steps", str(wave), "3e-6", "1e-6", "0.01"]) == 1
    assert measure.main(["steps", str(wave), "1e-6", "3e-6"]) == 1


# ---- the probe of the DAC's gate line ----

def probe_wave(m_dip=-0.050, tau=0.5e-6, i_step=15e-6, tau_i=0.2e-6, pulses=()):
    """Columns of one event at 2 us in a 12 us run: m dips by m_dip from 0.9 V and recovers with
    tau, plus 0.1 us pulses (start, height); ifb rises to i_step with tau_i; fb and the drains dip
    to known lows."""
    table = {name: [] for name in ("time", "m", "fb", "ifb", "d0", "d1", "d2", "d3")}
    t_event, dt = 2e-6, 2e-9
    for k in range(6001):
        t = k * dt
        late = t - t_event
        m = 0.9 + (m_dip * math.exp(-late / tau) if late >= 0 else 0.0)
        m += sum(height for start, height in pulses if start <= t < start + 0.1e-6)
        table["time"].append(t)
        table["m"].append(m)
        table["fb"].append(0.5 if 3e-6 <= t <= 3.1e-6 else 1.5)
        table["ifb"].append(i_step * (1 - math.exp(-late / tau_i)) if late >= 0 else 0.0)
        for bit in range(4):
            table[f"d{bit}"].append(0.4 - 0.1 * bit if 3e-6 <= t <= 3.1e-6 else 2.4 - 0.1 * bit)
    return table


EVENT = [("up", 2e-6, 2e-6, 12e-6)]


def probe_dict(table):
    return dict(measure.probe_figures(table, EVENT))


def test_probe_known_answer():
    figures = probe_dict(probe_wave())
    assert figures["up_m_exc_mv"] == pytest.approx(-50.0, rel=0.01)
    assert figures["up_m_rec_ns"] == pytest.approx(500 * math.log(0.050 / 0.0009), rel=0.02)  # 50 mV -> 0.9 mV
    assert figures["up_q_fb_pc"] == pytest.approx(-15e-6 * 0.2e-6 * 1e12, rel=0.02)  # -3 pC
    assert figures["up_fb_min_v"] == pytest.approx(0.5)
    assert figures["up_d0_min_v"] == pytest.approx(0.4) and figures["up_d3_max_v"] == pytest.approx(2.1)


def test_probe_factor_two_and_sign():
    figures = probe_dict(probe_wave(m_dip=0.100, tau=1e-6, tau_i=0.4e-6))
    assert figures["up_m_exc_mv"] == pytest.approx(100.0, rel=0.01)
    assert figures["up_m_rec_ns"] == pytest.approx(1000 * math.log(0.100 / 0.0009), rel=0.02)
    assert figures["up_q_fb_pc"] == pytest.approx(-6.0, rel=0.02)


@pytest.mark.parametrize("heights, worst", [((0.030, -0.050), -50.0), ((-0.050, 0.030), -50.0),
                                             ((0.050, -0.030), 50.0), ((-0.030, 0.050), 50.0)])
def test_probe_excursion_picks_the_larger_in_either_order(heights, worst):
    pulses = list(zip((3e-6, 5e-6), heights))
    figures = probe_dict(probe_wave(m_dip=0.0, pulses=pulses))
    assert figures["up_m_exc_mv"] == pytest.approx(worst, abs=0.01)
    assert figures["up_m_rec_ns"] == pytest.approx(3100, abs=5)


def test_probe_unsettled_fails():
    with pytest.raises(measure.MeasureError, match="still moving"):
        probe_dict(probe_wave(tau=5e-6))


def test_probe_missing_column_fails():
    table = probe_wave()
    del table["ifb"]
    with pytest.raises(measure.MeasureError, match="no column ifb"):
        probe_dict(table)


def test_probe_window_outside_run_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.probe_figures(probe_wave(), [("up", 2e-6, 2e-6, 20e-6)])


@pytest.mark.parametrize("event", ["up:2e-6:2e-6", "up:2e-6:x:12e-6", "2up:2e-6:2e-6:12e-6"])
def test_probe_garbled_event_fails(event):
    with pytest.raises(measure.MeasureError):
        measure.probe_events([event])


def test_cli_probe(tmp_path, capsys):
    table = probe_wave()
    names = list(table)
    rows = [" ".join(names)] + [" ".join(f"{table[n][k]:.9g}" for n in names) for k in range(len(table["time"]))]
    wave = write(tmp_path / "probe.txt", "\n".join(rows) + "\n")
    assert measure.main(["probe", str(wave), "up:2e-6:2e-6:12e-6"]) == 0
    assert "up_m_exc_mv = -50" in capsys.readouterr().out
    assert measure.main(["probe", str(tmp_path / "none.txt"), "up:2e-6:2e-6:12e-6"]) == 1
    assert measure.main(["probe", str(wave)]) == 1
