#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {"cells_first": "delay cells, first half", "cells_second": "delay cells, second half",
          "pump1": "pump 1", "pump2": "pump 2", "total": "total"}


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402


def transfers(axis, fit_path):
    """Magnitude of the loop's transfers from each source to the output's rising edge, with the
    WN1 and WN2 of a fit. The pump transfers are scaled to 1 at low frequency."""
    numbers = json.loads(Path(fit_path).read_text())["figures"]
    wn1, wn2 = numbers["wn1"], numbers["wn2"]
    f = np.logspace(4, np.log10(250e6), 400)
    s = 2j * np.pi * f
    curves = {
        "first half, delay": noise.first_half_both_edges(s, wn1, wn2),
        "second half, delay": noise.second_half(s, wn1, wn2),
        "pump 1, current": noise.pump_one(s, wn1, wn2, 1.0, 1.0) * wn1,
        "pump 2, current": noise.pump_two(s, wn1, wn2, 1.0, 1.0) * wn2,
    }
    for label, h in curves.items():
        axis.loglog(f, np.abs(h), label=label, lw=0.9)
    axis.set_ylim(1e-4, 2)
    axis.set_title(f"loop transfers, {numbers['fn'] / 1e6:.2f} MHz, Q {numbers['q']:.3f}", fontsize=9)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("|H| to the output edge")
    axis.grid(True, which="major", color="0.85", lw=0.5)
    axis.legend(fontsize=6, loc="lower right")


def main(target, *sources):
    """Output jitter density by source, one panel a corner, from the PSD tables of model/noise.py,
    and with a source fit=PATH a last panel of the loop's transfers at that fit's lock point."""
    fits = [s.split("=", 1)[1] for s in sources if s.startswith("fit=")]
    sources = [s for s in sources if not s.startswith("fit=")]
    panels = len(sources) + len(fits)
    fig, axes = plt.subplots(1, panels, figsize=(3.6 * panels, 3.6), dpi=100, squeeze=False)
    for axis, fit_path in zip(axes[0][len(sources):], fits):
        transfers(axis, fit_path)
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
    axes[0][len(sources) - 1].legend(fontsize=6, loc="lower left")
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], *sys.argv[2:])
