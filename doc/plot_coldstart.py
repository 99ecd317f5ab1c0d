#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from plot_lock import read_cycles as read_columns  # noqa: E402


def events(cycles):
    """Times (ns) at which the controller armed, stepped the band and dropped wide, from its
    outputs at each reference edge."""
    marks = []
    steps = zip(zip(cycles["band"], cycles["arm"], cycles["wide"]),
                zip(cycles["band"][1:], cycles["arm"][1:], cycles["wide"][1:]), cycles["time_ns"][1:])
    for before, now, time in steps:
        if now[1] and not before[1]:
            marks.append((time, "arm"))
        if now[0] != before[0]:
            marks.append((time, f"band {now[0]:.0f}"))
        if before[2] and not now[2]:
            marks.append((time, "lock, wide low"))
    return marks


def main(run, target):
    run = Path(run)
    summary = json.loads((run / "summary.json").read_text())
    window = summary["lksamp_window_ps"]
    loop = read_columns(run / "coldstart_cycles.csv")
    model = read_columns(run / "model_cycles.csv")
    marks = events(loop)

    fig, (top, zoom, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7.2, 7.2), dpi=100,
                                            gridspec_kw={"height_ratios": (2, 2, 3)})
    for axis in (top, zoom):
        axis.plot(loop["time_ns"], loop["error_ps"], ".-", ms=2, lw=0.8, label="transistors")
        axis.plot(model["time_ns"], model["error_ps"], "-", lw=0.8, label="model")
        axis.axhline(0, color="0.6", lw=0.6)
    top.set_ylabel("pfd1 error (ps)")
    top.set_title(f"Cold start at {summary['corner']}, 500 MHz, controller of rtl/ in d_cosim (extracted line)",
                  fontsize="medium")
    top.legend(loc="lower right", fontsize="small")
    zoom.axhspan(*window, color="0.92", zorder=0)
    zoom.set_ylim(1.5 * window[0], 1.5 * window[1])
    zoom.set_ylabel("pfd1 error (ps),\nlksamp window shaded")

    bottom.plot(loop["time_ns"], loop["vc1_mean_v"], color="C0", label="vc1")
    bottom.plot(loop["time_ns"], loop["vc2_mean_v"], color="C1", label="vc2")
    bottom.plot(model["time_ns"], model["vc1_v"], "--", lw=0.8, color="C0", label="vc1, model")
    bottom.plot(model["time_ns"], model["vc2_v"], "--", lw=0.8, color="C1", label="vc2, model")
    bottom.axhspan(0.4, 1.4, color="0.92", zorder=0)
    bottom.set_ylabel("control voltage (V),\ntransistors as cycle means")
    bottom.set_xlabel("time (ns), model moved to the transistors' release edge")
    bottom.legend(loc="upper right", fontsize="small", ncol=2)

    for time, label in marks:
        for axis in (top, zoom, bottom):
            axis.axvline(time, color="0.4", lw=0.7, ls=":")
        bottom.annotate(label, (time, 0.02), xycoords=("data", "axes fraction"), rotation=90,
                        fontsize="x-small", ha="right", va="bottom")
    fig.tight_layout()
    fig.savefig(target, metadata={"Software": "doc/plot_coldstart.py"})


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_coldstart.py RUN_FOLDER OUT.png")
    main(*sys.argv[1:3])
