#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_cycles(path):
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise SystemExit(f"{path}: no cycles")
    return {name: [float(r[name]) for r in rows] for name in rows[0]}


def main(source, target, title="Closed loop from the presets, tt, 500 MHz (extracted line)"):
    loop = read_cycles(source)
    model_path = Path(source).with_name("model_cycles.csv")
    model = read_cycles(model_path) if model_path.is_file() else None

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(loop["time_ns"], loop["error_ps"], ".-", ms=2, lw=0.8, label="transistors")
    if model:
        top.plot(model["time_ns"], model["error_ps"], "-", lw=0.8, label="model")
        top.legend(loc="lower right")
    top.axhline(0, color="0.6", lw=0.6)
    top.set_ylabel("phase error at pfd1 (ps)")
    top.set_title(title)
    bottom.plot(loop["time_ns"], loop["vc1_v"], label="vc1")
    bottom.plot(loop["time_ns"], loop["vc2_v"], label="vc2")
    if model:
        bottom.plot(model["time_ns"], model["vc1_v"], "--", lw=0.8, color="C0", label="vc1, model")
        bottom.plot(model["time_ns"], model["vc2_v"], "--", lw=0.8, color="C1", label="vc2, model")
    bottom.axhspan(0.4, 1.4, color="0.92", zorder=0)
    bottom.set_ylabel("control voltage (V)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="lower right", fontsize="small")
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
