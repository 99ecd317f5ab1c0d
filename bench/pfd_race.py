#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sim import pfd  # noqa: E402

PERIOD = 2e-9
# the lags either side of the arm latch's decision point, where the cold slow corner fails first
LAGS_PS = (0, 10, 20, -20)


def name(lag):
    return f"{'m' if lag < 0 else ''}{abs(lag)}"


def summary(cases, reference):
    """Worst deviation (s) and count of failed cases over (lag, figures) pairs."""
    if not cases:
        raise ValueError("no race case")
    worst, failed = 0.0, 0
    for lag, figures in cases:
        worst = max(worst, pfd.race_deviation(figures, lag, reference))
        failed += bool(pfd.race_verdict(figures, lag, reference))
    return worst, failed


def main():
    run = pfd.signoff_setting()
    work = Path(os.environ["SIGNOFF_DIR"])
    reference = pfd.race_reference(pfd.race_check(run, work, PERIOD, pfd.REFERENCE_LAG))
    print(f"race_reference_offset_ps = {1e12 * reference['offset']:.2f}")
    cases = []
    for lag in LAGS_PS:
        figures = pfd.race_check(run, work, PERIOD, lag)
        cases.append((lag, figures))
        print(f"race_{name(lag)}_first_dn_ps = {1e12 * figures['dn_first']:.2f}")
        print(f"race_{name(lag)}_steady_dn_ps = {1e12 * figures['dn_steady']:.2f}")
        print(f"race_{name(lag)}_first_up_ps = {1e12 * figures['up_first']:.2f}")
        print(f"race_{name(lag)}_steady_up_ps = {1e12 * figures['up_steady']:.2f}")
    worst, failed = summary(cases, reference)
    print(f"race_worst_ps = {1e12 * worst:.2f}")
    print(f"race_failed = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
