import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import line, spice  # noqa: E402

VCS = [round(0.4 + 0.1 * i, 2) for i in range(11)]
FIGURES = ("f_low_mhz", "f_high_mhz", "overlap_min_pct", "band_step_max_v", "window_v")


def write_table(path, table):
    header = "band,vc_v,ref_to_mid_ps,ref_to_out_ps,inv_rise_ps,tg_rise_ps"
    rows = [header]
    for i, band in enumerate(table["bands"]):
        for j, vc in enumerate(table["vcs"]):
            values = [table[key][i, j] * 1e12 for key in ("mid", "out", "inv_rise", "tg_rise")]
            rows.append(f"{band},{vc:.2f}," + ",".join(f"{v:.2f}" for v in values))
    path.write_text("\n".join(rows) + "\n")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "tuning" / corner)
    try:
        vdd = float(spice.run_corner()["vdd"])
        table = line.delay_table(spice.run_header(), spice.cells_netlist(), workdir, VCS, vdd=vdd)
        figures = line.tuning_figures(table["vcs"], table["bands"], table["out"])
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"tuning failed: {error}", file=sys.stderr)
        return 1

    write_table(workdir / "delay_table.csv", table)
    cell = table["out"] / 8 * 1e12
    print(f"corner {corner}, cell delay {cell.min():.1f} to {cell.max():.1f} ps over every band and vc")
    print("band steps in volts: " + " ".join(f"{v:.3f}" for v in figures["band_step_v"]))
    print("band overlaps in percent: " + " ".join(f"{v:.1f}" for v in figures["overlap_pct"]))
    for name in FIGURES:
        value = figures[name]
        if not np.isfinite(value):
            print(f"tuning failed: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
