#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sim import spice  # noqa: E402
from sim.pfd import REFERENCE_LAG, arm_check, race_check, race_reference, race_verdict, transfer  # noqa: E402

FREQS_MHZ = (400, 500, 600)
# reference edge after the first feedback edge after arm; negative where the reference edge comes first
RACE_PS = (0, 20, 40, 60, 80, 120, 160, -20, -40, -60, -80)
RUNS = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "wincmp-pfd")) / "pfd"


def race_table(corner, work, lags=RACE_PS):
    reference = race_reference(race_check(corner, work, 2e-9, REFERENCE_LAG))
    print(f"race reference (feedback {REFERENCE_LAG} ps first): offset {1e12 * reference['offset']:.1f} ps, "
          f"reset pulse {1e12 * reference['up']:.1f} ps")
    print("race: lag_ps interval_ps first  dn first/steady_ps  up first/steady_ps  verdict")
    failures = 0
    for lag in lags:
        f = race_check(corner, work, 2e-9, lag)
        failed = race_verdict(f, lag, reference)
        failures += bool(failed)
        print(f"{lag:6d} {1e12 * f['interval']:8.1f}   {f['first']:>4}  {1e12 * f['dn_first']:7.1f} "
              f"{1e12 * f['dn_steady']:7.1f}   {1e12 * f['up_first']:6.1f} {1e12 * f['up_steady']:6.1f}   "
              + (",".join(failed) if failed else "ok"))
    return failures


def run_corner(corner):
    work = RUNS / corner
    work.mkdir(parents=True, exist_ok=True)
    print(f"== pfd {corner}")
    rows = transfer(corner, work, 2e-9)
    e = np.array([r[0] for r in rows], float)
    q = np.array([r[1] for r in rows]) * 1e15
    lead = e >= 0
    lag = e <= 0
    slope_lead = np.polyfit(e[lead], q[lead], 1)
    slope_lag = np.polyfit(e[lag], q[lag], 1)
    fit = np.polyfit(e, q, 1)
    resid = q - np.polyval(fit, e)
    print("error_ps  q_fc  up_width_ps  dn_width_ps")
    for (err, qq, uw, dw) in rows:
        print(f"{err:6d} {1e15 * qq:8.3f} {1e12 * uw:8.1f} {1e12 * dw:8.1f}")
    print(f"gain_lead_fc_per_ps {slope_lead[0]:.4f}  gain_lag_fc_per_ps {slope_lag[0]:.4f}")
    print(f"gain_all_fc_per_ps {fit[0]:.4f}  offset_ps {-fit[1] / fit[0]:.2f}  "
          f"worst_residual_fc {np.abs(resid).max():.3f}")
    for f in FREQS_MHZ:
        if f == 500:
            continue
        rows_f = transfer(corner, work, 1e-6 / f, (0, 50))
        print(f"{f} MHz: error 0 ps up {1e12 * rows_f[0][2]:.1f} ps dn {1e12 * rows_f[0][3]:.1f} ps, "
              f"error 50 ps q {1e15 * rows_f[1][1]:.3f} fC")
    before, dn_first, delay = arm_check(corner, work, 2e-9)
    print(f"arm: pulses before arm {before}, first pulse after arm is dn {dn_first}, "
          f"{1e12 * delay:.0f} ps after arm")
    return race_table(corner, work)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=list(spice.corners()))
    parser.add_argument("--race", action="store_true", help="arm race cases only")
    parser.add_argument("--lag", type=int, action="append", help="race lags in ps (default: all)")
    args = parser.parse_args()
    failures = 0
    for corner in args.corner or list(spice.corners()):
        if args.race:
            work = RUNS / corner
            work.mkdir(parents=True, exist_ok=True)
            print(f"== pfd {corner}")
            failures += race_table(corner, work, args.lag or RACE_PS)
        else:
            failures += run_corner(corner)
    print(f"pfd: {failures} race cases failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
