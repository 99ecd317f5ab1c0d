#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit as fitting  # noqa: E402
from model.loop import supply_jitter  # noqa: E402
from sim import spice  # noqa: E402

FREF = 500e6
RIPPLE_PP = 0.02
RIPPLE_HZ = 2e6
RIPPLE_PERIODS = 4


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def random_jitter(fit, work):
    from model import noise
    numbers = fit["figures"]
    result = noise.random_jitter(spice.run_header(), spice.cells_netlist(), work,
                                 wn1=numbers["wn1"], wn2=numbers["wn2"], k1=numbers["k1"], k2=numbers["k2"],
                                 c1=numbers["c1"], c2=numbers["c2"], fref=FREF, band=int(numbers["band"]),
                                 vc1=numbers["vc1"], vc2=numbers["vc2"])
    return float(result["rj_ps_rms"])


def reset_to_lock(fit_path):
    """Worst reset-to-lock time of the controller closed around this fit, from the logic bench."""
    runner = ROOT / "tb" / "run.py"
    if not runner.is_file():
        raise RuntimeError(f"{runner} is not there, so the controller cannot be run")
    proc = subprocess.run([sys.executable, str(runner), "reset-to-lock", str(fit_path)], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in proc.stdout.splitlines():
        print(f"# reset-to-lock: {line}")
    found = re.findall(r"^reset_to_lock_us\s*=\s*([-+0-9.eE]+)\s*$", proc.stdout, re.M)
    if proc.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"tb/run.py reset-to-lock exit {proc.returncode}, {len(found)} figures")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fresh", action="store_true", help="fit the model afresh instead of the committed fit")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner)
    work.mkdir(parents=True, exist_ok=True)
    failures = []

    # FIT AT THIS CORNER
    # The committed fit, made by make fits from the same decks (doc/notes/convergence.md); a fit
    # older than the cells, top or layout fails the run, and the rates bench refits the lock
    # point's loop numbers in every run. --fresh fits afresh.
    fit_path = work / "fit.json"
    if args.fresh:
        start = child_cpu()
        fit = fitting.fit_corner(corner, work / "fit", f"bench/model.py at {corner}")
        made = f"fitted here, ngspice CPU {child_cpu() - start:.1f} s"
    else:
        fit = fitting.committed_fit(corner)
        made = f"model/fits/{corner}.json"
    fit_path.write_text(json.dumps(fit, indent=1) + "\n")
    n = fit["figures"]
    print(f"# fit of the blocks and the extracted line at {corner}: {made}")
    print(f"# lock point at {FREF / 1e6:.0f} MHz: band {n['band']:.0f}, vc1 {n['vc1']:.3f} V, vc2 {n['vc2']:.3f} V")
    for i in (1, 2):
        print(f"# loop {i}: K{i} = {n[f'k{i}'] * 1e12:.1f} ps/V, Ip{i} = {n[f'ip{i}'] * 1e6:.1f} uA, "
              f"C{i} = {n[f'c{i}'] * 1e15:.1f} fF, WN{i} = {n[f'wn{i}']:.4g} rad/s")
    print(f"# fn with both nodes at the window edges: {n['fn_low'] / 1e6:.2f} MHz at low, "
          f"{n['fn_high'] / 1e6:.2f} MHz at high; Q {n['q_low']:.3f} and {n['q_high']:.3f}")
    print(f"# wide setting (acquisition): Ip1 = {n['ip1_wide'] * 1e6:.1f} uA, Ip2 = {n['ip2_wide'] * 1e6:.1f} uA, "
          f"fn {n['fn_wide'] / 1e6:.2f} MHz, Q {n['q_wide']:.3f}; the rows below are the lock setting's")
    print(f"q = {n['q']:.4f}")
    print(f"fn_mhz = {n['fn'] / 1e6:.4f}")

    # SUPPLY RIPPLE THROUGH THE MODEL
    begin = time.process_time()
    jitter = supply_jitter(fit, FREF, RIPPLE_PP, RIPPLE_HZ, RIPPLE_PERIODS)
    print(f"# supply ripple: {RIPPLE_PP * 1e3:.0f} mV p-p at {RIPPLE_HZ / 1e6:.0f} MHz on vddl, model in lock "
          f"over {RIPPLE_PERIODS} ripple periods, {time.process_time() - begin:.1f} s CPU")
    print(f"supply_jitter_pp_ps = {jitter * 1e12:.4f}")

    # RANDOM JITTER ESTIMATE
    try:
        start = child_cpu()
        rj = random_jitter(fit, work / "noise")
        print(f"# random jitter is an estimate from .noise of the cells and pumps, shaped by WN1 and WN2 "
              f"(ngspice CPU {child_cpu() - start:.1f} s)")
        print(f"rj_ps_rms = {rj:.4f}")
    except Exception as error:
        failures.append(f"rj_ps_rms: {error}")

    # RESET TO LOCK THROUGH THE CONTROLLER
    try:
        print(f"reset_to_lock_us = {reset_to_lock(fit_path):.4f}")
    except Exception as error:
        failures.append(f"reset_to_lock_us: {error}")

    # RUN TIME
    print("# ngspice CPU by deck:")
    for row in spice.cpu_report():
        print(f"#   {row}")
    print(f"# python CPU {time.process_time():.1f} s, child CPU {child_cpu():.1f} s")

    for failure in failures:
        print(f"model bench: no figure for {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
