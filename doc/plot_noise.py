#!/usr/bin/env python3
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {"cells_first": "delay cells, first half", "cells_second": "delay cells, second half",
          "pump1": "pump 1", "pump2": "pump 2", "total": "total"}


def main(target, *sources):
    """Output jitter density by source, one panel a corner, from the PSD tables of model/noise.py."""
    fig, axes = plt.subplots(1, len(sources), sharey=True, figsize=(3.4 * len(sources), 3.6), dpi=100,
                             squeeze=False)
    for axis, source in zip(axes[0], sources):
        corner, path = source.split("=", 1)
        data = np.genfromtxt(path, delimiter=",", names=True)
        if data.size < 10:
            raise SystemExit(f"{path}: empty table")
        f = data["f_hz"]
        band = (f >= 1e4) & (f <= 250e6)
        total = np.sqrt(np.trapezoid(data["total_s2_per_hz"][band], f[band])) * 1e12
        for name, label in LABELS.items():
            style = dict(color="k", lw=1.4) if name == "total" else dict(lw=0.9)
            axis.loglog(f, np.sqrt(data[f"{name}_s2_per_hz"]) * 1e15, label=label, **style)
        axis.set_title(f"{corner}: {total:.2f} ps rms (estimate)", fontsize=9)
        axis.set_xlabel("offset frequency (Hz)")
        axis.grid(True, which="major", color="0.85", lw=0.5)
    axes[0][0].set_ylabel("output jitter density (fs/√Hz)")
    axes[0][-1].legend(fontsize=6, loc="lower left")
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], *sys.argv[2:])
