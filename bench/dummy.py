#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit as fitting  # noqa: E402
from model.loop import lock_point  # noqa: E402
from model.tables import Tables  # noqa: E402
from sim import line, spice  # noqa: E402

FREF = 500e6
SETTINGS = {"lock": 0, "wide": 1}      # level of the bias cell's wide input, as a share of vdd
DAMPING_BOUNDS = fitting.DAMPING_BOUNDS


def loop_settings(fit, fref=FREF):
    """Lock point of a fit, and C and WN of both nodes there in each setting. The wide setting
    takes the wide pump tables at the lock setting's lock point."""
    tables = Tables(fit)
    band, vc1, vc2 = lock_point(fit, fref)
    numbers = {}
    for setting, pumps in (("lock", tables.pumps), ("wide", tables.wide_pumps)):
        numbers[setting] = {}
        for which, vc in ((1, vc1), (2, vc2)):
            _, _, c, wn = fitting.loop_numbers(tables.line, pumps[which - 1], tables.nodes, which, band, vc, fref)
            numbers[setting].update({f"c{which}": c, f"wn{which}": wn})
    return (band, vc1, vc2), numbers


def dummy_figures(numbers, dummies, fref=FREF):
    """Coupling of each node to its pump's dummy, share * fref / (C * WN), and the follower's
    frequency against the lock setting's WN2, at each node and in each setting.

    numbers holds C and WN of both nodes in each setting, and dummies the fitting.pump_step
    result of each (setting, node). The share may have either sign, and its size is what pulls
    the node."""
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
    unmeasured; any other failure ends the bench."""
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
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dummy" / corner)
    work.mkdir(parents=True, exist_ok=True)
    header, cells = spice.run_header(), spice.cells_netlist()
    vdd = line.header_vdd(header)

    # LOCK POINT AND LOOP NUMBERS OF THE COMMITTED FIT
    # The committed fit stands in for the line, pump and node decks. It is refused when older
    # than the cells, top or layout, as in the model bench.
    fit = fitting.committed_fit(corner)
    (band, vc1, vc2), numbers = loop_settings(fit)
    print(f"# fit of the blocks and the extracted line at {corner}: model/fits/{corner}.json")
    print(f"# lock point at {FREF / 1e6:.0f} MHz: band {band}, vc1 {vc1:.3f} V, vc2 {vc2:.3f} V")
    for setting, n in numbers.items():
        print(f"# {setting} setting: C1 = {n['c1'] * 1e15:.1f} fF, WN1 = {n['wn1']:.4g} rad/s, "
              f"C2 = {n['c2'] * 1e15:.1f} fF, WN2 = {n['wn2']:.4g} rad/s")

    # DUMMY STEPS
    calls = {}
    for setting, level in SETTINGS.items():
        for which, vc in ((1, vc1), (2, vc2)):
            calls[(setting, which)] = (step_or_refusal, header, cells, work / f"step{which}_{setting}", vdd,
                                       round(vc, 3), fitting.STEP_SIZE, level)
    dummies = spice.parallel(calls)
    for text in dummy_report(numbers, dummies, (vc1, vc2)):
        print(text)

    # RUN TIME
    spice.print_run_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
