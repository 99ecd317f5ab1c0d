#!/usr/bin/env python3
import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sim import spice  # noqa: E402

CURRENT = 224e-6             # steered current of one pump
PS = 1.63                    # up switch source, 0.17 V under the supply
NS = 0.17                    # dn switch source
DRAIN = 0.9
LEAKS = (1e-3, 1e-4)
# device, L, total W (um), fingers
CANDIDATES = (("pfet", 0.15, 40, 10), ("pfet", 0.18, 48, 10), ("pfet", 0.2, 54, 10), ("pfet", 0.25, 66, 10),
              ("nfet", 0.15, 20, 10), ("nfet", 0.2, 20, 10))


def device(kind, length, width, fingers, drain, gate, source):
    bulk = "0" if kind == "nfet" else source
    return (f"x1 {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w={width / fingers:g} l={length} "
            f"m={fingers}")


def gate_deck(header, kind, length, width, fingers):
    # the gate swept for the drain current, then ramped for its charge
    source = NS if kind == "nfet" else PS
    return f"""* switch gate sweep and charge
{header}
vs s 0 {source}
vd d 0 {DRAIN}
vg g 0 pwl(0 0 1n 1.8)
{device(kind, length, width, fingers, "d", "g", "s")}
.control
set wr_singlescale
set wr_vecnames
dc vg 0 1.8 0.005
let id = abs(i(vd))
wrdata sweep.txt id
tran 1p 1n
let ig = i(vg)
wrdata ramp.txt v(g) ig
.endc
.end
"""


def slope_deck(header, kind, length, width, fingers):
    # the source fed by the steered current, the drain swept over the lock range
    if kind == "nfet":
        feed, gate = f"i1 s 0 {CURRENT}", "vg g 0 1.0"
    else:
        feed, gate = f"i1 vdd s {CURRENT}", "vg g 0 0.6"
    return f"""* switch source against drain
{header}
vdd vdd 0 1.8
{feed}
{gate}
vd d 0 {DRAIN}
{device(kind, length, width, fingers, "d", "g", "s")}
.control
set wr_singlescale
set wr_vecnames
dc vd 0.5 1.3 0.1
wrdata slope.txt v(s)
.endc
.end
"""


def columns(path):
    data = spice.read_wrdata(path)
    return [data[name] for name in data]


def figures(header, kind, length, width, fingers, work):
    spice.run(gate_deck(header, kind, length, width, fingers), work, "gate")
    spice.run(slope_deck(header, kind, length, width, fingers), work, "slope")
    gate, current = columns(work / "sweep.txt")
    source = NS if kind == "nfet" else PS
    vgs = gate - source if kind == "nfet" else source - gate
    order = np.argsort(vgs)
    vgs, current = vgs[order], np.maximum(current[order], 1e-18)
    on = float(np.interp(np.log(CURRENT), np.log(current), vgs))
    offs = [float(np.interp(np.log(CURRENT * leak), np.log(current), vgs)) for leak in LEAKS]
    time, ramp, gate_current = columns(work / "ramp.txt")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (gate_current[1:] + gate_current[:-1]) / 2)))

    def level(v):
        return source + v if kind == "nfet" else source - v

    reduced = abs(np.interp(level(on), ramp, charge) - np.interp(level(offs[-1]), ramp, charge))
    rail = abs(np.interp(level(on), ramp, charge) - np.interp(0.0 if kind == "nfet" else 1.8, ramp, charge))
    drain, node = columns(work / "slope.txt")
    slope = abs(node[-1] - node[0]) / (drain[-1] - drain[0])
    return on, offs, reduced, rail, slope


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=list(spice.corners()))
    args = parser.parse_args()
    header = spice.corner_header(args.corner)
    print(f"# {args.corner}: {CURRENT * 1e6:.0f} uA, ps {PS} V, ns {NS} V, drain {DRAIN} V")
    print("device  L     W    Vgs_on  Vgs_off(1e-3)  Vgs_off(1e-4)  Q_reduced_fC  Q_to_rail_fC  dVs/dVd")
    with tempfile.TemporaryDirectory() as folder:
        for kind, length, width, fingers in CANDIDATES:
            work = Path(folder) / f"{kind}_{length}"
            on, offs, reduced, rail, slope = figures(header, kind, length, width, fingers, work)
            print(f"{kind}  {length:<5} {width:<4} {on:.3f}   {offs[0]:.3f}          {offs[1]:.3f}          "
                  f"{reduced * 1e15:5.1f}         {rail * 1e15:5.1f}         {slope:.4f}")


if __name__ == "__main__":
    main()
