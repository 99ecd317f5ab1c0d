#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sim import spice, wincmp  # noqa: E402


def wrong_cases(results):
    """Held cases whose latched outputs differ from the expected ones."""
    if len(results) != len(wincmp.CASES):
        raise ValueError(f"{len(results)} held cases, {len(wincmp.CASES)} expected")
    return [(vc1, vc2, expected, got) for vc1, vc2, expected, got in results if expected != got]


def main():
    data = spice.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "cases.dat")
    results = wincmp.case_results(data, spice.run_corner()["vdd"])
    wrong = wrong_cases(results)
    order = " ".join(wincmp.OUTPUTS)
    for vc1, vc2, expected, got in wrong:
        print(f"wrong: vc1 {vc1:.2f} V, vc2 {vc2:.2f} V (scaled): {order} {''.join(map(str, got))}, "
              f"expected {''.join(map(str, expected))}")
    print(f"held_cases = {len(results)}")
    print(f"wrong_cases = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
