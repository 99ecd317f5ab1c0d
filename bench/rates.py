#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit as fitting  # noqa: E402
from model.loop import lock_point  # noqa: E402
from model.tables import Line, Nodes, Pump, linear_fit  # noqa: E402
from sim import line, spice  # noqa: E402

FREF = 500e6


def touched(grid, vcs, reach=0.0):
    """Points of a grid that linear interpolation reads at every vc and at vc +- reach."""
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise ValueError("grid points are not strictly rising")
    keep = set()
    for vc in vcs:
        for x in (vc - reach, vc, vc + reach):
            if not np.isfinite(x) or not grid[0] <= x <= grid[-1]:
                raise ValueError(f"{x:.3f} V lies outside the grid")
            # A point on the grid is read from either side, so both neighbours are kept.
            for side in ("left", "right"):
                i = int(np.clip(np.searchsorted(grid, x, side=side) - 1, 0, len(grid) - 2))
                keep.update((i, i + 1))
    return grid[sorted(keep)]


def lock_of_line(table, vdd, fref=FREF):
    """Band, vc1 and vc2 of the model's lock point on a line table alone."""
    # lock_point reads only the line and its duty. The linear fit fills the other tables that
    # the fit check asks for.
    return lock_point({**linear_fit(vdd=vdd), "line": table}, fref)


def loop_figures(table, pump, nodes, band, vc1, vc2, fref=FREF):
    """K, Ip, C and WN of both loops at the lock point, with fn and Q."""
    half_delays, charge, totals = Line(table), Pump(pump), Nodes(nodes)
    out = {"band": band, "vc1": vc1, "vc2": vc2}
    for which, vc in ((1, vc1), (2, vc2)):
        k, ip, c, wn = fitting.loop_numbers(half_delays, charge, totals, which, band, vc, fref)
        out.update({f"k{which}": k, f"ip{which}": ip, f"c{which}": c, f"wn{which}": wn})
    out["fn"], out["q"] = fitting.rates(out["wn1"], out["wn2"])
    return out


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rates" / corner)
    work.mkdir(parents=True, exist_ok=True)
    header, cells = spice.run_header(), spice.cells_netlist()
    vdd = line.header_vdd(header)

    # LOCK POINT ON THE NOMINAL LINE
    first = spice.parallel({"line": (fitting.line_tables, header, cells, work, vdd, False),
                            "duty": (fitting.receiver_duty, header, cells, work / "duty", vdd)})
    table = dict(first["line"], duty=first["duty"])
    band, vc1, vc2 = lock_of_line(table, vdd)

    # PUMP AND NODE TOTALS AT THE LOCK POINT
    pump_vcs = touched(fitting.PUMP_VCS, (vc1, vc2))
    node_vcs = touched(fitting.NODE_VCS, (vc1, vc2))
    deck, names = fitting.node_deck(header, cells, vdd, band, node_vcs)
    runs = spice.parallel({"lock": (fitting.pump_table, header, cells, work / "pump", vdd, 0, pump_vcs),
                           "nodes": (spice.run, deck, work / "nodes", "nodes")})
    pump = runs["lock"]
    c1, c2 = fitting.node_totals(runs["nodes"], names, node_vcs)
    nodes = {"vcs": node_vcs.tolist(), "c1": c1.tolist(), "c2": c2.tolist()}

    # LOOP NUMBERS
    n = loop_figures(table, pump, nodes, band, vc1, vc2)
    print(f"# lock point at {FREF / 1e6:.0f} MHz: band {band}, vc1 {vc1:.3f} V, vc2 {vc2:.3f} V")
    for i in (1, 2):
        print(f"# loop {i}: K{i} = {n[f'k{i}'] * 1e12:.1f} ps/V, Ip{i} = {n[f'ip{i}'] * 1e6:.1f} uA, "
              f"C{i} = {n[f'c{i}'] * 1e15:.1f} fF, WN{i} = {n[f'wn{i}']:.4g} rad/s")
    print(f"# pump table at vc {pump['vcs']}, node totals at vc {nodes['vcs']}")
    print(f"q = {n['q']:.4f}")
    print(f"fn_mhz = {n['fn'] / 1e6:.4f}")

    # RUN TIME
    spice.print_run_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
