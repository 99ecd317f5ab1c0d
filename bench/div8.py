#!/usr/bin/env python3
import argparse
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sim import div8, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "aux" / "div8"
CORNERS = ("tt", "ss_hot", "ff_cold")


def one(corner, freq_mhz, start=None, tag=""):
    return div8.run(corner, freq_mhz, RUNS / f"{corner}_{freq_mhz}{tag}", start)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--starts", type=int, default=4, help="seeded start states at 500 MHz")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()
    corners = args.corner or CORNERS

    jobs = [(c, f, None, "") for c in corners for f in div8.FREQS_MHZ]
    rng = random.Random(8)
    for c in corners:
        for k in range(args.starts):
            vdd = spice.corners()[c]["vdd"]
            state = {n: rng.choice((0.0, vdd)) for n in div8.DYNAMIC_NODES}
            jobs.append((c, 500, state, f"_start{k}"))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda j: one(*j), jobs))

    print(f"{'corner':8} {'MHz':>4} {'start':>6} {'ratio':>6} {'duty':>6} {'delay ps':>9} "
          f"{'power uW':>9} ok")
    failures = 0
    for (c, f, _, tag), r in zip(jobs, results):
        failures += not r["ok"]
        print(f"{c:8} {f:4d} {tag.lstrip('_') or '-':>6} {r['ratio']:6.3f} {r['duty']:6.3f} "
              f"{r['delay_ps']:9.1f} {r['power_uw']:9.1f} {'yes' if r['ok'] else 'NO'}")
    print(f"div8: {len(jobs) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
