#!/usr/bin/env python3
import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(target, *sources, title="Extracted line, tuning bench (bench/tuning.py)"):
    """Cell delay against vc for every band, one panel a corner, from tuning-bench tables."""
    fig, axes = plt.subplots(1, len(sources), sharey=True, figsize=(3.2 * len(sources), 3.6), dpi=100,
                             squeeze=False)
    for axis, source in zip(axes[0], sources):
        corner, path = source.split("=", 1)
        curves = defaultdict(list)
        with open(path) as f:
            for row in csv.DictReader(f):
                curves[int(row["band"])].append((float(row["vc_v"]), float(row["ref_to_out_ps"]) / 8))
        if not curves:
            raise SystemExit(f"{path}: empty table")
        for band, points in sorted(curves.items()):
            axis.plot(*zip(*points), label=f"band {band}")
        for period_ps in (1e6 / 400, 1e6 / 500, 1e6 / 600):
            axis.axhline(period_ps / 8, color="0.7", lw=0.6, ls="--")
        axis.set_title(corner)
        axis.set_xlabel("vc1 = vc2 (V)")
    axes[0][0].set_ylabel("delay a cell (ps)")
    axes[0][-1].legend(fontsize=6, loc="upper left")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    args = sys.argv[1:]
    if "--title" in args:
        at = args.index("--title")
        main(*args[:at], *args[at + 2:], title=args[at + 1])
    else:
        main(*args)
