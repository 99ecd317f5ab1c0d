#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit as fitting  # noqa: E402
from model.loop import lock_point  # noqa: E402
from model.tables import Line, Nodes, Pump, linear_fit  # noqa: E402
from sim import line, spice  # noqa: E402

FREF = 500e6
SETTINGS = {"lock": 0, "wide": 1}      # level of the bias cell's wide input, as a share of vdd
DAMPING_BOUNDS = fitting.DAMPING_BOUNDS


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


def dummy_figures(numbers, dummies, fref=FREF):
    """Coupling of each node to its pump's dummy, share * fref / (C * WN), and the follower's
    frequency against the lock setting's WN2, at each node and in each setting.

    numbers holds loop_figures of each setting (C and WN of both nodes), and dummies the
    fitting.pump_step result of each (setting, node). The share may have either sign, and its
    size is what pulls the node."""
    rows = {}
    for setting in SETTINGS:
        for which in (1, 2):
            dummy = dummies.get((setting, which))
            if dummy is None or setting not in numbers:
                raise ValueError(f"no dummy fit or loop numbers for node {which}, {setting} setting")
            c, wn, wn2 = numbers[setting][f"c{which}"], numbers[setting][f"wn{which}"], numbers["lock"]["wn2"]
            share, frequency, damping = dummy["share"], dummy["frequency"], dummy["damping"]
            values = (c, wn, wn2, share, frequency, damping)
            if not all(np.isfinite(values)) or min(c, wn, wn2, frequency, damping) <= 0:
                raise ValueError(f"node {which}, {setting} setting: C, WN or follower garbled: {values}")
            rows[(setting, which)] = {"share": share, "wn": wn, "coupling": abs(share) * fref / (c * wn),
                                      "frequency": frequency, "follower": frequency / wn2, "damping": damping,
                                      "misfit": dummy.get("follow_misfit", float("nan"))}
    return {"coupling_ratio": max(row["coupling"] for row in rows.values()),
            "follower_ratio": min(row["follower"] for row in rows.values()),
            "follower_damping": min(row["damping"] for row in rows.values()), "rows": rows}


def dummy_table(coupling, vcs):
    """Comment lines of the per-node, per-setting dummy figures."""
    lines = ["# dummy at each node's lock point: share, coupling share*Fref/(C*WN), follower against the lock WN2",
             "# setting  node  vc_v   share_ff  wn_rad_s   coupling  follower_rad_s  follower/wn2  damping"
             "  misfit_mv"]
    for (setting, which), row in coupling["rows"].items():
        lines.append(f"# {setting:7s} {which:5d} {vcs[which - 1]:5.3f} {row['share'] * 1e15:9.2f} "
                     f"{row['wn']:10.4g} {row['coupling']:9.4f} {row['frequency']:14.4g} "
                     f"{row['follower']:13.3f} {row['damping']:8.3f} {row['misfit'] * 1e3:10.2f}")
        if row["damping"] <= DAMPING_BOUNDS[0] * 1.001:
            lines.append(f"#   node {which}, {setting} setting: damping on the fit's floor, the step response "
                         "does not decay within the record")
        elif row["damping"] >= DAMPING_BOUNDS[1] * 0.999:
            lines.append(f"#   node {which}, {setting} setting: damping on the fit's ceiling, the follower "
                         "does not ring")
    lines.append("# follower_ratio is the least over both nodes and both settings, each against the lock "
                 "setting's WN2")
    return lines


def step_or_refusal(*args):
    """fitting.pump_step, or the refusal of its follower fit. A refused fit leaves the dummy rows
    unmeasured and the loop numbers standing; any other failure ends the bench."""
    try:
        return fitting.pump_step(*args)
    except fitting.FollowerRefused as refusal:
        return refusal


def dummy_report(numbers, dummies, vcs):
    """Lines that the bench prints for the dummy rows: the table and the three figures, or, where
    a fit was refused, the refusal and no figure, so that the rows fail as not measured."""
    refused = {key: run for key, run in dummies.items() if isinstance(run, fitting.FollowerRefused)}
    if refused:
        lines = [f"# node {which}, {setting} setting: {refusal}" for (setting, which), refusal in refused.items()]
        return lines + ["# coupling_ratio, follower_ratio and follower_damping are the worst of every node and "
                        "setting, so none is printed while a fit is refused"]
    coupling = dummy_figures(numbers, dummies)
    return dummy_table(coupling, vcs) + [f"coupling_ratio = {coupling['coupling_ratio']:.4f}",
                                         f"follower_ratio = {coupling['follower_ratio']:.4f}",
                                         f"follower_damping = {coupling['follower_damping']:.4f}"]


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
    # The wide setting's pump and every dummy step run beside them, for the rows further down.
    pump_vcs = touched(fitting.PUMP_VCS, (vc1, vc2))
    node_vcs = touched(fitting.NODE_VCS, (vc1, vc2))
    deck, names = fitting.node_deck(header, cells, vdd, band, node_vcs)
    calls = {"lock": (fitting.pump_table, header, cells, work / "pump", vdd, 0, pump_vcs),
             "wide": (fitting.pump_table, header, cells, work / "pump_wide", vdd, 1, pump_vcs),
             "nodes": (spice.run, deck, work / "nodes", "nodes")}
    for setting, level in SETTINGS.items():
        for which, vc in ((1, vc1), (2, vc2)):
            calls[(setting, which)] = (step_or_refusal, header, cells, work / f"step{which}_{setting}", vdd,
                                       round(vc, 3), fitting.STEP_SIZE, level)
    runs = spice.parallel(calls)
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

    # DUMMY COUPLING AND FOLLOWER
    # The wide setting's WN takes the wide pump's Ip at the same lock point.
    numbers = {"lock": n, "wide": loop_figures(table, runs["wide"], nodes, band, vc1, vc2)}
    dummies = {(setting, which): runs[(setting, which)] for setting in SETTINGS for which in (1, 2)}
    for text in dummy_report(numbers, dummies, (vc1, vc2)):
        print(text)

    # RUN TIME
    print("# ngspice CPU by deck:")
    for row in spice.cpu_report():
        print(f"#   {row}")
    print(f"# python CPU {time.process_time():.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
