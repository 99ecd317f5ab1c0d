#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sim import spice, wincmp  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "wincmp-pfd")) / "wincmp"
CORNERS = ("tt", "ss_hot", "ff_cold")


def fmt(v):
    if v is None:
        return "  none"
    return f"{v:6.3f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=list(spice.corners()), action="append")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--part", choices=wincmp.PARTS, action="append", help="run only these parts")
    parser.add_argument("--sweep", choices=tuple(wincmp.SWEEPS), action="append", help="run only these sweeps")
    args = parser.parse_args()
    corners = args.corner or CORNERS
    parts = args.part or wincmp.PARTS

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        sweeps = args.sweep or tuple(wincmp.SWEEPS)
        reports = dict(zip(corners, pool.map(lambda c: wincmp.run_corner(c, RUNS / c, parts, sweeps), corners)))

    failures = checks = 0
    for corner, rep in reports.items():
        vdd = spice.corners()[corner]["vdd"]
        print(f"\n{corner} (vdd {vdd} V): trip points in volts of the compared quantity")
        print(f"{'sweep':21} " + " ".join(f"{o:>6}" for o in wincmp.OUTPUTS))
        for name, tr in rep["sweeps"].items():
            print(f"{name:21} " + " ".join(fmt(tr[o]) for o in wincmp.OUTPUTS))
        print(f"{'ladder':21} " + " ".join(f"{wincmp.NOMINAL[o] * vdd / 1.8:6.3f}" for o in wincmp.OUTPUTS))
        for name, tr in rep["sweeps"].items():
            checks += len(wincmp.OUTPUTS)
            for o in wincmp.OUTPUTS:
                trip = tr[o]
                if o in wincmp.expected_trips(name):
                    tap = wincmp.NOMINAL[o] * vdd / 1.8
                    bad = trip is None or np.isnan(trip) or abs(trip - tap) > wincmp.TRIP_TOLERANCE
                else:
                    bad = trip is not None
                if bad:
                    failures += 1
                    print(f"sweep {name}: {o} trip {fmt(trip)} WRONG")
        if all(name in rep["sweeps"] for name in ("equal_centre", "equal_centre_falling")):
            f = wincmp.threshold_figures(rep["sweeps"], "mcen", "centre", wincmp.NOMINAL["mcen"] * vdd / 1.8)
            print(f"mcen: threshold {f['threshold']:.3f} V, offset {1e3 * f['offset']:+.1f} mV, "
                  f"hysteresis {1e3 * f['hysteresis']:+.1f} mV, trip shift with vc1 and vc2 apart "
                  f"{1e3 * f['split_shift']:+.1f} mV")
        for vc1, vc2, expected, got in rep["cases"]:
            checks += 1
            ok = expected == got
            failures += not ok
            print(f"case vc1 {vc1:.2f} vc2 {vc2:.2f} (x{vdd / 1.8:.3f}): {''.join(map(str, got))} "
                  f"expected {''.join(map(str, expected))} {'ok' if ok else 'WRONG'}")
        for level, k in rep["kick"].items():
            print(f"kickback at {level} V: vc1 eval {k['vc1']['eval_fc']:+.2f} fC cycle "
                  f"{k['vc1']['cycle_fc']:+.3f} fC peak {k['vc1']['peak_mv']:.2f} mV, vc2 eval "
                  f"{k['vc2']['eval_fc']:+.2f} fC cycle {k['vc2']['cycle_fc']:+.3f} fC peak "
                  f"{k['vc2']['peak_mv']:.2f} mV, power {k['power_uw']:.1f} uW")
        if rep["powerup"]:
            taps = rep["powerup"]
            worst = max(taps, key=lambda tap: taps[tap]["time"])
            print(f"ladder from a {wincmp.RAMP * 1e9:g} ns supply ramp: every tap within "
                  f"{1e3 * wincmp.LADDER_TOLERANCE:g} mV of its settled value "
                  f"{1e6 * taps[worst]['time']:.3f} us after the ramp ends (last {worst})")
            for tap, f in taps.items():
                print(f"  {tap} ({wincmp.TAPS[tap]}/18 of vdd, {wincmp.TAPS[tap] * vdd / 18:.4f} V): settled "
                      f"{f['settled']:.4f} V at {1e6 * f['time']:.3f} us")
    print(f"wincmp: {checks - failures} passed, {failures} failed")
    spice.print_run_time()
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
