#!/usr/bin/env python3
"""ANCREL bench measurements: the figures that the decks' post scripts print.

Each deck writes its raw vectors with ngspice's `wrdata` (wr_singlescale, wr_vecnames) into its
run folder; this module reads them and prints `name = number` lines for signoff. Every function
fails loudly (MeasureError, exit 1) on a missing file, a missing column, a garbled number or a
waveform that never does what is measured: a figure is never made up.

    python3 tb/measure.py pm     DIR/tian.txt           -> pm_deg, ugb_mhz     (Tian probe, two runs)
    python3 tb/measure.py step   DIR/step.txt T0 BAND [settle-only]
                                                        -> droop_mv, settle_ns  (a step at T0)
    python3 tb/measure.py steps  DIR/step.txt T0 T1 BAND
                                                        -> droop_mv, settle_ns (step at T0),
                                                           overshoot_mv, release_settle_ns (release at T1)
    python3 tb/measure.py errors DIR/levels.txt NAME    -> NAME_mv = worst |measured - ideal|
    python3 tb/measure.py settle DIR/wave.txt COL TARGET BAND T_FROM T_TO NAME
                                                        -> NAME = last time outside the band, us
    python3 tb/measure.py probe  DIR/probe.txt NAME:START:FROM:STOP ...
                                                        -> NAME_m_exc_mv, NAME_m_rec_ns, NAME_fb_min_v,
                                                           NAME_q_fb_pc, NAME_dK_min_v, NAME_dK_max_v
"""

import cmath
import math
import sys
from pathlib import Path


class MeasureError(Exception):
    """A figure that can't be measured from what the deck wrote."""


def read_table(path):
    """{column name: [floats]} of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns of one name; they are returned as NAME and NAME#im.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the deck did not write it")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header, names = lines[0], []
    for name in header:
        names.append(name + "#im" if name in names else name)
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, the header has {len(names)}")
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    return columns


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(table)})")
    return table[name]


def complex_column(table, name):
    return [complex(re, im) for re, im in zip(column(table, name), column(table, name + "#im"))]


# ---- loop gain -------------------------------------------------------------------------------

def tian_loop_gain(vx1, ix1, vx2, ix2):
    """Loop gain T from Tian's two injections at one break (Tian et al., 'Striving for small-signal
    stability', IEEE Circuits and Devices, 2001).

    The probe is a series source Vi from node x (the amplifier's input side) to the feedback
    network, and a shunt source Ii into x. Run 1: Vi = 1, Ii = 0; run 2: Vi = 0, Ii = 1. vx is
    V(x), ix the current through Vi, in each run. T is positive at low frequency for negative
    feedback.
    """
    d = 2.0 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2
    return -1.0 / (1.0 - 1.0 / d)


def phase_margin(freqs, gains):
    """(phase margin in degrees, unity-gain frequency in Hz) of a loop gain T(f).

    The crossing is the first fall of |T| through 1, interpolated in log frequency; the phase is
    unwrapped from the lowest frequency, where T must be large and lie between -135 and +45
    degrees (a dominant pole may sit below the sweep; a sign error puts it near 180).
    """
    if len(freqs) != len(gains) or len(freqs) < 3:
        raise MeasureError("loop gain: too few points")
    if abs(gains[0]) <= 1.0:
        raise MeasureError(f"loop gain: |T| is {abs(gains[0]):.3g} at the lowest frequency, so no loop closes there")
    phases, last = [], None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if last is not None:
            phase -= 360.0 * round((phase - last) / 360.0)
        phases.append(phase)
        last = phase
    if not -135.0 <= phases[0] <= 45.0:
        raise MeasureError(f"loop gain: phase {phases[0]:.1f} deg at the lowest frequency: positive feedback or a sign error")
    for k in range(1, len(freqs)):
        m0, m1 = abs(gains[k - 1]), abs(gains[k])
        if m0 > 1.0 >= m1:
            share = math.log(m0) / (math.log(m0) - math.log(m1))
            f0, f1 = math.log(freqs[k - 1]), math.log(freqs[k])
            ugb = math.exp(f0 + share * (f1 - f0))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return 180.0 + phase, ugb
    raise MeasureError("loop gain: |T| never falls through 1 in the swept range")


def pm_from_file(path):
    table = read_table(path)
    freqs = column(table, "frequency", path)
    runs = []
    for run in ("1", "2"):
        runs.append((complex_column(table, f"vx{run}"), complex_column(table, f"ix{run}")))
    (vx1, ix1), (vx2, ix2) = runs
    gains = [tian_loop_gain(*values) for values in zip(vx1, ix1, vx2, ix2)]
    return phase_margin(freqs, gains)


# ---- time-domain figures ---------------------------------------------------------------------

def at_time(times, values, when):
    """Linear interpolation of a waveform at one time, inside the run."""
    if not times or when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:g} s lies outside the run")
    for k in range(1, len(times)):
        if times[k] >= when:
            t0, t1 = times[k - 1], times[k]
            share = 0.0 if t1 == t0 else (when - t0) / (t1 - t0)
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def mean_over(times, values, start, stop):
    """Time average over [start, stop], trapezoidal."""
    if not times or start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    area, t_last, v_last = 0.0, start, at_time(times, values, start)
    for t, v in zip(times, values):
        if start < t < stop:
            area += 0.5 * (v + v_last) * (t - t_last)
            t_last, v_last = t, v
    area += 0.5 * (v_last + at_time(times, values, stop)) * (stop - t_last)
    return area / (stop - start)


def last_outside(times, values, target, band, start, stop):
    """The last time in [start, stop] at which |v - target| > band; start if never.

    Fails where the waveform is still outside the band at stop, so that a run too short
    never passes for a settled one.
    """
    inside = [(t, abs(v - target) <= band) for t, v in zip(times, values) if start <= t <= stop]
    if not inside:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    if not inside[-1][1]:
        raise MeasureError(f"the waveform is still {band:g} away from {target:g} at {inside[-1][0]:g} s")
    last = start
    for (t0, ok0), (t1, ok1) in zip(inside, inside[1:]):
        if not ok0 and ok1:
            last = t1
    return last


def step_response(times, values, t_step, band, t_end=None):
    """(droop, settle time) of a load step applied at t_step: droop is the mean over the tenth of
    the run before the step less the lowest value after it; settling is to within band of the
    final value (the mean of the last 5 % of the run) and is counted from the step. A run whose
    last tenth still moves by more than band/2 fails: it is too short to show settling."""
    t_end = times[-1] if t_end is None else t_end
    if not times[0] < t_step < t_end:
        raise MeasureError(f"step time {t_step:g} s lies outside the run")
    before = mean_over(times, values, t_step - 0.1 * (t_step - times[0]), t_step)
    after = [v for t, v in zip(times, values) if t_step <= t <= t_end]
    tail = [v for t, v in zip(times, values) if t_end - 0.1 * (t_end - t_step) <= t <= t_end]
    if max(tail) - min(tail) > band / 2:
        raise MeasureError(f"the output is still moving by {1e3 * (max(tail) - min(tail)):.3g} mV at the end of the run")
    final = mean_over(times, values, t_end - 0.05 * (t_end - t_step), t_end)
    settled = last_outside(times, values, final, band, t_step, t_end)
    return before - min(after), settled - t_step


def release_response(times, values, t_release, band, t_end=None):
    """(overshoot, settle time) of a load release at t_release: the step response of the
    mirrored output, so the overshoot is the highest value after the release less the mean
    before it."""
    overshoot, settle = step_response(times, [-v for v in values], t_release, band, t_end)
    return overshoot, settle


def worst_abs_error(measured, ideal):
    """(worst |measured - ideal|, its index) over two equal-length lists."""
    if not measured or len(measured) != len(ideal):
        raise MeasureError(f"{len(measured)} measured values against {len(ideal)} ideal ones")
    errors = [abs(m - i) for m, i in zip(measured, ideal)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


# ---- the DAC's gate line and its bit drains --------------------------------------------------

PROBE_BAND = 1e-3
PROBE_BITS = 4


def window(times, values, start, stop):
    """The samples of [start, stop]; fails where the run does not cover it."""
    if not times or start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    return [v for t, v in zip(times, values) if start <= t <= stop]


def final_value(times, values, start, stop, band):
    """The mean of the window's last 5 %; fails where its last tenth still moves by more than band/2."""
    tail = window(times, values, stop - 0.1 * (stop - start), stop)
    if max(tail) - min(tail) > band / 2:
        raise MeasureError(f"still moving by {max(tail) - min(tail):.3g} at {stop:g} s, more than {band / 2:.3g}")
    return mean_over(times, values, stop - 0.05 * (stop - start), stop)


def excursion(times, values, start, settle_from, stop, fraction=PROBE_BAND):
    """(signed largest deviation from the final value over [start, stop], time from settle_from
    until the waveform stays within fraction of its final value, the final value)."""
    if not start <= settle_from < stop:
        raise MeasureError(f"recovery from {settle_from:g} s lies outside {start:g} to {stop:g} s")
    final = final_value(times, values, start, stop, fraction * abs(at_time(times, values, stop)))
    peak = max((v - final for v in window(times, values, start, stop)), key=abs)
    recovered = last_outside(times, values, final, fraction * abs(final), settle_from, stop)
    return peak, recovered - settle_from, final


def charge_deviation(times, currents, start, stop, band):
    """Integral over [start, stop] of the current less its final value (the mean of the window's
    last 5 %); band bounds how far the last tenth may move."""
    final = final_value(times, currents, start, stop, band)
    return (mean_over(times, currents, start, stop) - final) * (stop - start)


def probe_figures(table, events, path="table"):
    """[(figure, value)] of each event (name, start, settle_from, stop) from the columns time, m,
    fb, ifb and d0 to d3: m's excursion (mV) and recovery (ns), fb's lowest (V), the charge drawn
    from fb beyond its final rate (pC) and each bit drain's lowest and highest (V)."""
    times = column(table, "time", path)
    m, fb, ifb = (column(table, name, path) for name in ("m", "fb", "ifb"))
    drains = [column(table, f"d{bit}", path) for bit in range(PROBE_BITS)]
    figures = []
    for name, start, settle_from, stop in events:
        peak, recovery, _ = excursion(times, m, start, settle_from, stop)
        # the current's last tenth may move by 1 % of its peak: m's 0.1 % band is about 0.4 % of
        # the sinks' current (gm/Id near 4.4 /V), and the charge left in that tail is small
        band = 0.01 * max(abs(i) for i in window(times, ifb, start, stop))
        charge = charge_deviation(times, ifb, start, stop, band)
        figures += [(f"{name}_m_exc_mv", peak * 1e3), (f"{name}_m_rec_ns", recovery * 1e9),
                    (f"{name}_fb_min_v", min(window(times, fb, start, stop))), (f"{name}_q_fb_pc", charge * 1e12)]
        for bit, drain in enumerate(drains):
            samples = window(times, drain, start, stop)
            figures += [(f"{name}_d{bit}_min_v", min(samples)), (f"{name}_d{bit}_max_v", max(samples))]
    return figures


def probe_events(texts):
    """[(name, start, settle_from, stop)] from NAME:START:FROM:STOP arguments, in seconds."""
    events = []
    for text in texts:
        fields = text.split(":")
        if len(fields) != 4 or not fields[0].isidentifier():
            raise MeasureError(f"event '{text}' is not NAME:START:FROM:STOP")
        try:
            start, settle_from, stop = (float(field) for field in fields[1:])
        except ValueError:
            raise MeasureError(f"event '{text}' has a time that is not a number") from None
        events.append((fields[0], start, settle_from, stop))
    if not events:
        raise MeasureError("no event to measure")
    return events


# ---- command line ----------------------------------------------------------------------------

def main(argv):
    try:
        if len(argv) < 2:
            raise MeasureError(__doc__)
        what, path = argv[0], argv[1]
        if what == "pm" and len(argv) == 2:
            pm, ugb = pm_from_file(path)
            print(f"pm_deg = {pm:.3f}")
            print(f"ugb_mhz = {ugb / 1e6:.4f}")
        elif what == "step" and len(argv) in (4, 5) and argv[4:] in ([], ["settle-only"]):
            table = read_table(path)
            droop, settle = step_response(column(table, "time", path), column(table, "v(vout)", path), float(argv[2]), float(argv[3]))
            if not argv[4:]:
                print(f"droop_mv = {droop * 1e3:.3f}")
            print(f"settle_ns = {settle * 1e9:.2f}")
        elif what == "steps" and len(argv) == 5:
            table = read_table(path)
            times, vout = column(table, "time", path), column(table, "v(vout)", path)
            t_up, t_down, band = float(argv[2]), float(argv[3]), float(argv[4])
            if not t_up < t_down:
                raise MeasureError(f"the release at {t_down:g} s comes before the step at {t_up:g} s")
            droop, settle = step_response(times, vout, t_up, band, t_end=t_down)
            overshoot, release_settle = release_response(times, vout, t_down, band)
            print(f"droop_mv = {droop * 1e3:.3f}")
            print(f"settle_ns = {settle * 1e9:.2f}")
            print(f"overshoot_mv = {overshoot * 1e3:.3f}")
            print(f"release_settle_ns = {release_settle * 1e9:.2f}")
        elif what == "errors" and len(argv) == 3:
            table = read_table(path)
            worst, index = worst_abs_error(column(table, "measured", path), column(table, "ideal", path))
            print(f"{argv[2]}_mv = {worst * 1e3:.3f}")
            print(f"{argv[2]}_at = {index}")
        elif what == "settle" and len(argv) == 8:
            table = read_table(path)
            col, target, band, start, stop, name = argv[2], float(argv[3]), float(argv[4]), float(argv[5]), float(argv[6]), argv[7]
            when = last_outside(column(table, "time", path), column(table, col, path), target, band, start, stop)
            print(f"{name} = {when * 1e6:.3f}")
        elif what == "probe" and len(argv) >= 3:
            events = probe_events(argv[2:])
            for name, value in probe_figures(read_table(path), events, path):
                print(f"{name} = {value:.6g}")
        else:
            raise MeasureError(f"usage: {__doc__}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
