#!/usr/bin/env python3
"""Plot the function bench's run: VOUT and PGOOD against time, and the error at each code.

    python3 scripts/plot_function.py RUN_FOLDER OUT.png

RUN_FOLDER is the function bench's run folder of a signoff run or sim (it holds wave.txt and
levels.txt, written by tb/function.sp). The PNG is committed as doc/function_typ.png; the
waveform itself is not.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import measure  # noqa: E402


def main(folder, out):
    folder = Path(folder)
    wave = measure.read_table(folder / "wave.txt")
    levels = measure.read_table(folder / "levels.txt")
    time_us = [t * 1e6 for t in measure.column(wave, "time")]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5.5), height_ratios=[3, 2])
    top.plot(time_us, measure.column(wave, "v(vout)"), lw=0.7, label="VOUT")
    top.plot(time_us, measure.column(wave, "v(pgood)"), lw=0.9, label="PGOOD")
    top.set_xlabel("time (us)")
    top.set_ylabel("V")
    top.set_title("ANCREL function bench, typical corner, extracted core and reference")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)
    errors = [1e3 * (m - i) for m, i in zip(measure.column(levels, "measured"), measure.column(levels, "ideal"))]
    codes = list(range(len(errors) // 2))
    bottom.plot(codes, errors[0::2], "o-", ms=3, label="no load")
    bottom.plot(codes, errors[1::2], "s-", ms=3, label="500 uA")
    bottom.axhline(25, color="r", lw=0.8)
    bottom.axhline(-25, color="r", lw=0.8)
    bottom.set_xlabel("code")
    bottom.set_ylabel("VOUT error (mV)")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"plot_function: {error}")
