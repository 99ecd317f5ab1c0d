#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import deck  # noqa: E402
from sim import spice  # noqa: E402

RAMPS_US = (0.1, 10.0)
SETTINGS = ("low", "high")  # wide
FIGURES = ("ip1", "ip2", "imon", "own")

# loads as the pumps and clkmon present them, each behind a 0 V meter
LOADS = """vmip1 vdd mip1 0
xlip1 ip1 ip1 mip1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
vmip2 vdd mip2 0
xlip2 ip2 ip2 mip2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
vmimon vdd mimon 0
xlimon imon imon mimon vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def cell():
    return (ROOT / "cells" / "bias.spice").read_text()


def op_figures(values):
    """Output currents and own supply current (A) for each wide setting, from the measures of
    bench/bias.sp."""
    out = {}
    for setting in SETTINGS:
        out[setting] = {}
        for name in FIGURES:
            value = values.get(f"{name}_{setting}")
            if value is None or not np.isfinite(value):
                raise ValueError(f"bias.sp gave no {name}_{setting}")
            out[setting][name] = float(value)
    return out


def operating_point(corner, work):
    return op_figures(spice.measures(deck.run("bias", corner, work)))


def ramp_deck(corner, ramp):
    # every node starts at 0 V and the supply ramps up, with wide low
    stop = ramp + 3e-6
    return f"""* bias start-up, {corner}, {ramp} s ramp
{spice.corner_header(corner)}
.options method=trap
{cell()}
vsup vdd 0 pwl(0 0 {ramp} {{vdd}})
{LOADS}
xbias ip1 ip2 imon 0 vdd 0 bias
.control
set num_threads=1
tran {ramp / 2000} {stop} uic
meas tran i_end find i(vmip1) at={stop - 0.1e-6}
meas tran t_up when i(vmip1)=2e-6 rise=1
.endc
.end
"""


def start_up(corner, work):
    """ip1 at the end of each ramp and the time it reaches 2 uA, keyed by the ramp time in us."""
    ramps = {}
    for ramp in RAMPS_US:
        m = spice.measures(spice.run(ramp_deck(corner, ramp * 1e-6), work, f"ramp_{ramp}"))
        ramps[ramp] = (m.get("i_end"), m.get("t_up"))
    return ramps


def run_corner(corner):
    work = ROOT / "build" / "pump" / "bias" / corner
    vdd = spice.corners()[corner]["vdd"]
    op = operating_point(corner, work)
    print(f"== bias {corner}")
    for setting in SETTINGS:
        f = op[setting]
        outputs = f["ip1"] + f["ip2"] + f["imon"]
        label = "" if setting == "low" else "wide high: "
        print(f"{label}ip1_ua {1e6 * f['ip1']:.3f}  ip2_ua {1e6 * f['ip2']:.3f}  imon_ua {1e6 * f['imon']:.3f}")
        print(f"{label}power_uw own {1e6 * vdd * f['own']:.1f}  with outputs {1e6 * vdd * (f['own'] + outputs):.1f}")
    for ramp, (end, t_up) in start_up(corner, work).items():
        print(f"ramp {ramp} us: ip1 {1e6 * end:.3f} uA at the end, "
              f"2 uA reached {1e6 * t_up:.3f} us after the ramp began")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=list(spice.corners()))
    args = parser.parse_args()
    for corner in args.corner or list(spice.corners()):
        run_corner(corner)


if __name__ == "__main__":
    main()
