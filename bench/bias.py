#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sim import spice  # noqa: E402

RAMPS_US = (0.1, 10.0)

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


def op_deck(corner):
    return f"""* bias operating point, {corner}
{spice.corner_header(corner)}
{cell()}
vsup vdd 0 {{vdd}}
{LOADS}
xbias ip1 ip2 imon 0 vdd 0 bias
.control
set num_threads=1
op
let own = -i(vsup) - i(vmip1) - i(vmip2) - i(vmimon)
print i(vmip1) i(vmip2) i(vmimon) own v(xbias.start)
.endc
.end
"""


def ramp_deck(corner, ramp):
    # every node starts at 0 V and the supply ramps up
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


def run_corner(corner):
    work = ROOT / "build" / "pump" / "bias" / corner
    vdd = spice.corners()[corner]["vdd"]
    log = spice.run(op_deck(corner), work, "op")
    values = dict(re.findall(r"^(\S+) = (\S+)", log, re.M))
    ip1, ip2, imon = (float(values[f"i(vm{o})"]) for o in ("ip1", "ip2", "imon"))
    own = float(values["own"])
    print(f"== bias {corner}")
    print(f"ip1_ua {1e6 * ip1:.3f}  ip2_ua {1e6 * ip2:.3f}  imon_ua {1e6 * imon:.3f}")
    print(f"power_uw own {1e6 * vdd * own:.1f}  with outputs {1e6 * vdd * (own + ip1 + ip2 + imon):.1f}")
    for ramp in RAMPS_US:
        m = spice.measures(spice.run(ramp_deck(corner, ramp * 1e-6), work, f"ramp_{ramp}"))
        print(f"ramp {ramp} us: ip1 {1e6 * m['i_end']:.3f} uA at the end, "
              f"2 uA reached {1e6 * m['t_up']:.3f} us after the ramp began")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=list(spice.corners()))
    args = parser.parse_args()
    for corner in args.corner or list(spice.corners()):
        run_corner(corner)


if __name__ == "__main__":
    main()
