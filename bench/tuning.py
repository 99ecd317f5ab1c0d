import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import line, spice  # noqa: E402

VCS = [round(0.4 + 0.1 * i, 2) for i in range(11)]
CLIMB_VCS = [round(0.1 * i, 2) for i in range(15)]
LOCK_PERIOD = 2e-9
FIGURES = ("f_low_mhz", "f_high_mhz", "overlap_min_pct", "band_step_max_v", "window_v")


def write_table(path, table):
    header = "band,vc_v,ref_to_mid_ps,ref_to_out_ps,inv_rise_ps,tg_rise_ps"
    rows = [header]
    for i, band in enumerate(table["bands"]):
        for j, vc in enumerate(table["vcs"]):
            values = [table[key][i, j] * 1e12 for key in ("mid", "out", "inv_rise", "tg_rise")]
            rows.append(f"{band},{vc:.2f}," + ",".join(f"{v:.2f}" for v in values))
    path.write_text("\n".join(rows) + "\n")


def lock_report(table, header, cells, workdir, vdd):
    """Lock point at 500 MHz, each half's gain there, the climb of that band from vc = 0 V and the
    capacitance of each control node, written to lock.csv and printed as comments."""
    band, vc, _ = line.lock_setting(table, LOCK_PERIOD)
    first, second = line.half_gains(table, band, vc)
    climb = line.delay_table(header, cells, workdir / "climb", CLIMB_VCS, bands=[band], vdd=vdd)
    cell = climb["out"][0] / 8 * 1e12
    if np.any(np.diff(cell) <= 0):
        raise ValueError(f"band {band} does not climb with vc from 0 V")
    control = line.control_table(header, cells, workdir / "control", band, vdd=vdd, period=LOCK_PERIOD)

    rows = ["vc_v,cell_delay_ps"] + [f"{v:.2f},{d:.2f}" for v, d in zip(CLIMB_VCS, cell)]
    rows += ["", "vc_v,vc1_ff,vc2_ff"]
    rows += [f"{v:.3f},{c1 * 1e15:.2f},{c2 * 1e15:.2f}"
             for v, c1, c2 in zip(control["vc"], control["vc1"], control["vc2"])]
    (workdir / "lock.csv").write_text("\n".join(rows) + "\n")

    print(f"# lock at 500 MHz: band {band}, vc {vc:.3f} V")
    print(f"# gain of each half there: {first * 1e12:.1f} and {second * 1e12:.1f} ps/V")
    print("# cell delay from vc 0 V: " + " ".join(f"{v:.1f}:{d:.1f}" for v, d in zip(CLIMB_VCS, cell)))
    for target in (0.0, 0.4, 0.9, 1.4):
        c1 = np.interp(target, control["vc"], control["vc1"]) * 1e15
        c2 = np.interp(target, control["vc"], control["vc2"]) * 1e15
        print(f"# control node at {target:.1f} V: vc1 {c1:.1f} fF, vc2 {c2:.1f} fF")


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
    if "--lock" in sys.argv[1:]:
        try:
            lock_report(table, spice.run_header(), spice.cells_netlist(), workdir, vdd)
        except (spice.SpiceError, ValueError, OSError) as error:
            print(f"tuning failed: {error}", file=sys.stderr)
            return 1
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
