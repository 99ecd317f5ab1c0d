#!/usr/bin/env python3
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, title="Closed loop on transistors, tt, 500 MHz"):
    with open(source) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise SystemExit(f"{source}: no cycles")
    t = [float(r["time_ns"]) for r in rows]

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(t, [float(r["error_ps"]) for r in rows], ".-", ms=2, lw=0.8)
    top.axhline(0, color="0.6", lw=0.6)
    top.set_ylabel("phase error at pfd1 (ps)")
    top.set_title(title)
    bottom.plot(t, [float(r["vc1_v"]) for r in rows], label="vc1")
    bottom.plot(t, [float(r["vc2_v"]) for r in rows], label="vc2")
    bottom.axhspan(0.4, 1.4, color="0.92", zorder=0)
    bottom.set_ylabel("control voltage (V)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="lower right")
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
