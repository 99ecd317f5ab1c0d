#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sim import spice  # noqa: E402
from sim.bias import SETTINGS, operating_point, start_up  # noqa: E402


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
