#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sim import clkmon  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "aux" / "clkmon"
CORNERS = ("tt", "ss_hot", "ff_cold")


def one(job):
    corner, current = job
    return clkmon.run(corner, current, RUNS / f"{corner}_{current}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()
    jobs = [(c, i) for c in (args.corner or CORNERS) for i in clkmon.CURRENTS_UA]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, jobs))

    print(f"{'corner':8} {'imon uA':>7} {'stop high ns':>12} {'stop low ns':>11} {'ramp peak mV':>12} "
          f"{'false trip':>10} {'clear ns':>13} {'power uW':>8}")
    failures = 0
    for (corner, current), r in zip(jobs, results):
        ok = (not r["false_trip"] and r["trip_high_ns"] < clkmon.LIMIT_NS and r["trip_low_ns"] < clkmon.LIMIT_NS)
        failures += not ok
        clear = "/".join(f"{c:.1f}" for c in r["clear_ns"])
        print(f"{corner:8} {current:7.1f} {r['trip_high_ns']:12.1f} {r['trip_low_ns']:11.1f} "
              f"{r['ramp_peak_mv']:12.0f} {'yes' if r['false_trip'] else 'no':>10} {clear:>13} "
              f"{r['power_uw']:8.1f}")
    print(f"clkmon: {len(jobs) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
