#!/usr/bin/env python3
"""Datasheet plots of bench runs"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MultipleLocator  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import measure  # noqa: E402

SIZE = (7.0, 4.0)
DPI = 100


class PlotError(Exception):
    """A plot that can't be made from what the run left."""


def say(text):
    print(f"plot_benches: {text}", flush=True)


# ---- run folder ------------------------------------------------------------------------------

def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path.read_text()


def read_pairs(path, names):
    """{"time": [...], name: [...]} of a wrdata file written without wr_singlescale and
    wr_vecnames: no header, and each vector as a (scale, value) pair of columns."""
    rows = [line.split() for line in read_file(path).splitlines() if line.strip()]
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two data rows")
    table = {"time": [], **{name: [] for name in names}}
    for number, row in enumerate(rows, start=1):
        if len(row) != 2 * len(names):
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected {2 * len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise PlotError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: a field is not finite")
        scales = values[0::2]
        if any(scale != scales[0] for scale in scales):
            raise PlotError(f"{path}:{number}: the vectors' time columns differ")
        table["time"].append(scales[0])
        for name, value in zip(names, values[1::2]):
            table[name].append(value)
    return table


def printed(path, name):
    """(text, value) of the figure NAME as a run printed it (`name = value`)."""
    found = set(re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", read_file(path), re.MULTILINE))
    if not found:
        raise PlotError(f"{path}: the run printed no {name}")
    if len(found) > 1:
        raise PlotError(f"{path}: {name} printed with different values ({', '.join(sorted(found))})")
    text = found.pop()
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}: {name} = '{text}' is not a number") from None
    return text, value


def setting(folder, name):
    """The value of parameter NAME in the run's deck: its last `.param NAME=VALUE` line."""
    path = Path(folder) / "run.sp"
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", read_file(path), re.MULTILINE)
    if not found:
        raise PlotError(f"{path}: no .param {name}")
    return found[-1]


def run_title(folder, bench):
    """'BENCH bench, CORNER corner (process, supply, temperature), NETLIST' of a run folder."""
    folder = Path(folder)
    first = read_file(folder / "run.sp").splitlines()[0]
    match = re.fullmatch(r"\* run at (.+)", first.strip())
    if not match:
        raise PlotError(f"{folder / 'run.sp'}: first line '{first}' names no corner")
    corner = folder.name.split("_")[0]
    cells = read_file(folder / "cells.spice")
    drawn = [name for cell, name in (("ancrel_core", "core"), ("ancrel_ref", "reference"))
             if re.search(rf"^\* {cell}, extracted", cells, re.MULTILINE)]
    if drawn:
        netlist = "schematic blocks with the extracted " + " and ".join(drawn)
    else:
        netlist = "schematic blocks (this bench holds no drawn block)"
    return f"ANCREL {bench} bench, {corner} corner ({match.group(1)}),\n{netlist}"


def step_times(folder):
    """(step, release) times that the run's post script measured from."""
    path = Path(folder) / "post.log.cmd"
    match = re.search(r"measure\.py steps \S+ (\S+) (\S+) \S+", read_file(path))
    if not match:
        raise PlotError(f"{path}: no 'measure.py steps' command")
    try:
        return float(match.group(1)), float(match.group(2))
    except ValueError:
        raise PlotError(f"{path}: step times '{match.group(1)}', '{match.group(2)}' are not numbers") from None


# ---- loop gain -------------------------------------------------------------------------------

def loop_gain(path):
    """(frequencies, loop gains) of a Tian probe run, formed as tb/measure.py's pm does."""
    table = measure.read_table(path)
    freqs = measure.column(table, "frequency", path)
    vx1, ix1 = measure.complex_column(table, "vx1"), measure.complex_column(table, "ix1")
    vx2, ix2 = measure.complex_column(table, "vx2"), measure.complex_column(table, "ix2")
    return freqs, [measure.tian_loop_gain(*values) for values in zip(vx1, ix1, vx2, ix2)]


def unwrapped_phase(gains):
    """Phase in degrees, unwrapped from the first point as measure.phase_margin does."""
    phases, last = [], None
    for gain in gains:
        phase = math.degrees(math.atan2(gain.imag, gain.real))
        if last is not None:
            phase -= 360.0 * round((phase - last) / 360.0)
        phases.append(phase)
        last = phase
    return phases


def check_printed_margin(folder, freqs, gains):
    """(pm text, ugb text, ugb in Hz) as printed, after checking that tian.txt gives them."""
    pm_text, _ = printed(Path(folder) / "post.log", "pm_deg")
    ugb_text, ugb_mhz = printed(Path(folder) / "post.log", "ugb_mhz")
    pm, ugb = measure.phase_margin(freqs, gains)
    if (f"{pm:.3f}", f"{ugb / 1e6:.4f}") != (pm_text, ugb_text):
        raise PlotError(f"{folder}: tian.txt gives pm_deg {pm:.3f}, ugb_mhz {ugb / 1e6:.4f}; "
                        f"the run printed {pm_text}, {ugb_text}")
    return pm_text, ugb_text, ugb_mhz * 1e6


# ---- brown-out ramps -------------------------------------------------------------------------

def split_ramps(vddh):
    """(falling, rising) index ranges of a ramp down and back up, split at the lowest VDDH."""
    if len(vddh) < 3:
        raise PlotError("brown-out ramp: too few points")
    low = min(range(len(vddh)), key=vddh.__getitem__)
    if low == 0 or low == len(vddh) - 1:
        raise PlotError("brown-out ramp: VDDH does not fall and rise again")
    return range(0, low + 1), range(low, len(vddh))


# ---- plots -----------------------------------------------------------------------------------

def save(fig, out):
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    say(f"wrote {out} ({Path(out).stat().st_size / 1024:.0f} kB)")


def plot_load_step(folder, out):
    folder = Path(folder)
    say(f"load step from {folder}")
    table = measure.read_table(folder / "step.txt")
    times = measure.column(table, "time", folder / "step.txt")
    vout = measure.column(table, "v(vout)", folder / "step.txt")
    t_step, t_release = step_times(folder)
    post = folder / "post.log"
    figures = {name: printed(post, name)[0] for name in ("droop_mv", "settle_ns", "overshoot_mv", "release_settle_ns")}

    # window each edge
    span = min(t_release - t_step, times[-1] - t_release)
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    edges = [(t_step, "load step", f"droop_mv = {figures['droop_mv']}\nsettle_ns = {figures['settle_ns']}"),
             (t_release, "load release", f"overshoot_mv = {figures['overshoot_mv']}\n"
                                               f"release_settle_ns = {figures['release_settle_ns']}")]
    for axis, (edge, label, text) in zip(axes, edges):
        start, stop = edge - 0.1 * span, edge + 0.4 * span
        kept = [(t, v) for t, v in zip(times, vout) if start <= t <= stop]
        if len(kept) < 2:
            raise PlotError(f"{folder / 'step.txt'}: no samples from {start:g} to {stop:g} s")
        axis.plot([1e6 * t for t, _ in kept], [v for _, v in kept], lw=0.9)
        axis.axvline(1e6 * edge, color="0.5", lw=0.7, ls=":")
        axis.set_title(label, fontsize=9)
        axis.text(0.97, 0.05 if edge == t_step else 0.95, text, transform=axis.transAxes, fontsize=8,
                  ha="right", va="bottom" if edge == t_step else "top", family="monospace")
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    fig.suptitle(run_title(folder, "load_step") + ", code " + setting(folder, "code"), fontsize=9)
    fig.tight_layout()
    save(fig, out)


def plot_loop_gain(folders, out):
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for number, folder in enumerate(folders):
        folder = Path(folder)
        say(f"loop gain from {folder}")
        freqs, gains = loop_gain(folder / "tian.txt")
        pm_text, ugb_text, ugb = check_printed_margin(folder, freqs, gains)
        phases = unwrapped_phase(gains)
        colour = f"C{number}"
        label = f"code {setting(folder, 'code')}, iload {setting(folder, 'iload')} A"
        magnitude.semilogx(freqs, [20 * math.log10(abs(gain)) for gain in gains], color=colour, lw=0.9, label=label)
        phase.semilogx(freqs, phases, color=colour, lw=0.9,
                       label=f"{label}: ugb_mhz = {ugb_text}, pm_deg = {pm_text}")
        for axis in (magnitude, phase):
            axis.axvline(ugb, color=colour, lw=0.7, ls="--")
        phase.plot([ugb], [float(pm_text) - 180], "o", color=colour, ms=4)
    magnitude.axhline(0, color="0.5", lw=0.7)
    phase.axhline(-180, color="0.5", lw=0.7)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.yaxis.set_major_locator(MultipleLocator(90))
    phase.legend(fontsize=7, loc="lower left")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both", lw=0.4)
    titles = {run_title(folder, "loop_ac") for folder in folders}
    if len(titles) > 1:
        raise PlotError(f"the runs differ in corner or netlist: {' / '.join(sorted(titles))}")
    fig.suptitle(titles.pop(), fontsize=9)
    fig.tight_layout()
    save(fig, out)


def plot_bod(folder, out):
    folder = Path(folder)
    say(f"brown-out ramps from {folder}")
    table = read_pairs(folder / "bod.txt", ["v(vh)", "v(ok)"])
    vddh, ok = table["v(vh)"], table["v(ok)"]
    _, fall_v = printed(folder / "run.log", "fall_v")
    _, rise_v = printed(folder / "run.log", "rise_v")
    falling, rising = split_ramps(vddh)

    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot([vddh[k] for k in falling], [ok[k] for k in falling], color="C0", lw=1.2, label="VDDH falling")
    axis.plot([vddh[k] for k in rising], [ok[k] for k in rising], color="C1", lw=1.2, ls="--", label="VDDH rising")
    hyst_text, _ = printed(folder / "run.log", "hyst_mv")
    axis.axvline(fall_v, color="C0", lw=0.7, ls=":", label=f"fall_v = {fall_v:.4f} V")
    axis.axvline(rise_v, color="C1", lw=0.7, ls=":", label=f"rise_v = {rise_v:.4f} V")

    # arrows along the trips
    top = max(ok)
    for trip, colour, low, high in ((fall_v, "C0", 0.65, 0.35), (rise_v, "C1", 0.35, 0.65)):
        axis.annotate("", xy=(trip, high * top), xytext=(trip, low * top),
                      arrowprops={"arrowstyle": "->", "color": colour, "lw": 1.2})
    axis.plot([], [], " ", label=f"hyst_mv = {hyst_text}")
    axis.set_xlabel("VDDH (V)")
    axis.set_ylabel("ok (V)")
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    fig.suptitle(run_title(folder, "bod"), fontsize=9)
    fig.tight_layout()
    save(fig, out)


def plot_noise(folders, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for number, folder in enumerate(folders):
        folder = Path(folder)
        say(f"output noise density from {folder}")
        path = folder / "noise_density.txt"
        table = measure.read_table(path)
        freqs = measure.column(table, "frequency", path)
        if any(power < 0 for power in measure.column(table, "onoise_spectrum", path)):
            raise PlotError(f"{path}: a negative noise power")
        density = [1e9 * math.sqrt(power) for power in measure.column(table, "onoise_spectrum", path)]
        figures = {name: printed(folder / "run.log", name) for name in ("vn_int_uv", "vn_1k_nv", "vn_100k_nv")}

        # the printed spot densities must be the file's
        for name, spot in (("vn_1k_nv", 1e3), ("vn_100k_nv", 1e5)):
            near = min(range(len(freqs)), key=lambda k: abs(math.log(freqs[k] / spot)))
            if abs(freqs[near] / spot - 1) > 1e-6 or abs(density[near] / figures[name][1] - 1) > 1e-6:
                raise PlotError(f"{path}: {density[near]:.6g} nV/sqrt(Hz) at {freqs[near]:g} Hz; "
                                f"the run printed {name} = {figures[name][0]}")
        colour = f"C{number}"
        value = {name: f"{figures[name][1]:.4g}" for name in figures}
        axis.loglog(freqs, density, color=colour, lw=1.0,
                    label=f"code {setting(folder, 'code')}: vn_int_uv = {value['vn_int_uv']} (10 Hz to 1 MHz)")
        axis.plot([1e3, 1e5], [figures["vn_1k_nv"][1], figures["vn_100k_nv"][1]], "o", color=colour, ms=4,
                  label=f"vn_1k_nv = {value['vn_1k_nv']}, vn_100k_nv = {value['vn_100k_nv']}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT noise (nV/sqrt(Hz))")
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(alpha=0.3, which="both", lw=0.4)
    titles = {run_title(folder, "noise") for folder in folders}
    if len(titles) > 1:
        raise PlotError(f"the runs differ in corner or netlist: {' / '.join(sorted(titles))}")
    fig.suptitle(titles.pop() + ", no load, VREF noiseless", fontsize=9)
    fig.tight_layout()
    save(fig, out)


# ---- command line ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff run folders.")
    commands = parser.add_subparsers(dest="plot", required=True)
    command = commands.add_parser("load-step", help="VOUT at the load step and release (load_step run)")
    command.add_argument("run")
    command.add_argument("out")
    command = commands.add_parser("loop-gain", help="loop gain and phase (one or more loop_ac runs)")
    command.add_argument("runs", nargs="+")
    command.add_argument("out")
    command = commands.add_parser("bod", help="ok against VDDH over both ramps (bod run)")
    command.add_argument("run")
    command.add_argument("out")
    command = commands.add_parser("noise", help="output noise density (one or more noise runs)")
    command.add_argument("runs", nargs="+")
    command.add_argument("out")
    args = parser.parse_args(argv)
    try:
        if args.plot == "load-step":
            plot_load_step(args.run, args.out)
        elif args.plot == "loop-gain":
            plot_loop_gain(args.runs, args.out)
        elif args.plot == "noise":
            plot_noise(args.runs, args.out)
        else:
            plot_bod(args.run, args.out)
    except (PlotError, measure.MeasureError) as error:
        print(f"plot_benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
