#!/usr/bin/env python3
import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold", "tt_cold")
CASES = ("lock_400", "lock_500", "lock_600", "lock_400_ff_cold", "lock_600_ss_hot", "above_every_band", "below_every_band", "just_above_band_0",
         "clock_stop", "reset_while_locked", "override_6", "supply_and_cooling", "offset_plus_50mv",
         "offset_minus_50mv", "mean_past_window", "node_out_of_range", "loop_setting_forced")
FLAG_CHECKS = {"above_every_band": "out-of-band high within four cycles of release",
               "below_every_band": "out-of-band low within"}


class CannotRun(Exception):
    pass


def work_folder(command):
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder = base.resolve() / command
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build(work):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise CannotRun("no SystemVerilog sources in rtl/")
    runner.build(sources=sources, hdl_toplevel="sirdll_ctrl", build_dir=work / "sim_build",
                 timescale=("1ps", "1ps"), always=True, log_file=work / "build.log")
    return runner


def simulate(runner, work, module, env):
    """Run one cocotb module; its tests append their results to a file named in LOGIC_RESULT."""
    result = work / f"{module}.jsonl"
    result.unlink(missing_ok=True)
    runner.test(test_module=module, hdl_toplevel="sirdll_ctrl", test_dir=ROOT / "tb", build_dir=work / "sim_build",
                results_xml=str(work / f"{module}.xml"), log_file=work / f"{module}.log",
                extra_env={"LOGIC_RESULT": str(result), **env})
    if not result.is_file():
        raise CannotRun(f"{module} wrote no result; see {work / (module + '.log')}")
    return result


# LOGIC BENCH

def summarise(records, reset):
    """Report lines and the four figures from the case records and the reset test's result.
    Every failed check counts, and a case that reported nothing counts as one failure."""
    records = {record["name"]: record for record in records}
    report = []
    failures = 0
    for name in ("fits_current",) + CASES:
        record = records.get(name)
        if record is None:
            failures += 1
            report.append(f"{name}: FAIL, the case reported nothing")
            continue
        failed = [c for c in record["checks"] if not c["ok"]]
        if not record["checks"]:
            failed = [{"what": "the case made no check", "detail": ""}]
        failures += len(failed)
        report.append(f"{name}: {'FAIL' if failed else 'pass'} ({record['setting']}, {len(record['checks'])} checks)")
        for check in failed:
            report.append(f"    failed: {check['what']}" + (f" ({check['detail']})" if check["detail"] else ""))

    def flagged(name):
        record = records.get(name, {"checks": []})
        return any(c["ok"] and c["what"].startswith(FLAG_CHECKS[name]) for c in record["checks"])

    figures = {
        "failures": failures,
        "cases": sum(name in records for name in CASES),
        "out_of_band_flagged": int(flagged("above_every_band") and flagged("below_every_band")),
        "unknown_outputs": int(reset["unknown_outputs"]),
    }
    return report, figures


def logic(fits):
    missing = [c for c in CORNERS if not (fits / f"{c}.json").is_file()]
    if missing:
        raise CannotRun(f"no fit for {', '.join(missing)} in {fits}")
    work = work_folder("logic_bench")
    runner = build(work)

    reset = json.loads(simulate(runner, work, "test_reset", {}).read_text())
    for name, points in reset["unknown"].items():
        print(f"unknown after reset: {name} at {', '.join(points)}")

    lines = simulate(runner, work, "test_logic", {"LOGIC_FITS": str(fits)}).read_text().splitlines()
    report, figures = summarise([json.loads(line) for line in lines], reset)
    print("\n".join(report))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


# RESET TO LOCK

def reset_to_lock(fit):
    if not Path(fit).is_file():
        raise CannotRun(f"no fit file {fit}")
    work = work_folder("reset_to_lock")
    runner = build(work)
    rows = json.loads(simulate(runner, work, "test_reset_to_lock", {"LOGIC_FIT": str(Path(fit).resolve())}).read_text())
    for row in rows:
        mhz = row["fref"] / 1e6
        if row["us"] is None:
            print(f"{mhz:.0f} MHz: no lock")
        else:
            print(f"{mhz:.0f} MHz: lock after {row['us']:.3f} us ({row['cycles']} clk_div cycles), band {row['band']}")
    result = worst(rows)
    if result is None:
        return 1
    print(f"reset_to_lock_us = {result:.4g}")
    return 0


# BAND OF THE START-UP

def start_band(fit, fref):
    """The band in which the controller's start-up ends at fref, closed around this fit."""
    if not Path(fit).is_file():
        raise CannotRun(f"no fit file {fit}")
    work = work_folder("start_band")
    runner = build(work)
    rows = json.loads(simulate(runner, work, "test_reset_to_lock",
                               {"LOGIC_FIT": str(Path(fit).resolve()), "LOGIC_FREQUENCIES": f"{fref:.9g}"}).read_text())
    if len(rows) != 1 or rows[0]["band"] is None:
        print(f"{fref / 1e6:.0f} MHz: no lock within the run")
        return 1
    print(f"# {fref / 1e6:.0f} MHz: lock after {rows[0]['us']:.3f} us ({rows[0]['cycles']} clk_div cycles)")
    print(f"band = {rows[0]['band']}")
    return 0


def worst(rows):
    """Longest reset to lock over 400, 500 and 600 MHz, or None when one is missing or never locked."""
    if sorted(round(row["fref"]) for row in rows) != [400_000_000, 500_000_000, 600_000_000]:
        return None
    if any(row["us"] is None for row in rows):
        return None
    return max(float(row["us"]) for row in rows)


def main():
    parser = argparse.ArgumentParser(description="cocotb benches of the controller, closed around the phase model")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("logic", help="logic bench cases and the Icarus reset test")
    bench.add_argument("--fits", type=Path, default=ROOT / "model" / "fits",
                       help="folder holding tt, ss_hot, ff_cold and tt_cold fits")
    timing = commands.add_parser("reset-to-lock", help="reset to lock at 400, 500 and 600 MHz with one fit")
    timing.add_argument("fit", type=Path)
    band = commands.add_parser("start-band", help="band in which the start-up ends at one frequency, with one fit")
    band.add_argument("fit", type=Path)
    band.add_argument("--fref", type=float, default=500e6, help="reference frequency in Hz")
    args = parser.parse_args()
    try:
        if args.command == "logic":
            return logic(args.fits.resolve())
        if args.command == "start-band":
            return start_band(args.fit, args.fref)
        return reset_to_lock(args.fit)
    except (CannotRun, OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"cannot run: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
