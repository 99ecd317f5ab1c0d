#!/usr/bin/env python3
import argparse
import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import line, measure, netlist, spice, stimulus  # noqa: E402

FREF = 500e6
PERIOD = 1 / FREF
START_ERROR = 200e-12
ARM_AT = 4e-9
CYCLES = 150
STEP = 10e-12
PRESET_VC = np.round(np.arange(0.0, 1.81, 0.2), 2)


def deck(header, cells, corner, band, start_vc, cycles, step, operating_point=False):
    vdd = corner["vdd"]
    stop = ARM_AT + cycles * PERIOD
    bits = [(band >> i) & 1 for i in range(3)]
    lines = ["* sirdll closed loop", header, cells, netlist.top_level(),
             netlist.kit_cell("sky130_fd_sc_hd__buf_2")]

    lines += ["* SUPPLIES",
              f"vdd vdd 0 {vdd}",
              f"vddl vddl 0 {vdd}",
              f"vdig vdig 0 {vdd}"]

    lines += ["* FORWARDED CLOCK", stimulus.forwarded_clock(PERIOD)]

    lines += ["* CONTROLLER OUTPUTS THROUGH KIT BUFFERS"]
    controls = {f"b{i}": f"pwl(0 {vdd * bit})" for i, bit in enumerate(bits)}
    controls["pre"] = "pwl(0 0)"
    controls["arm"] = f"pwl(0 0 {ARM_AT} 0 {ARM_AT + 100e-12} {vdd})"
    for name, source in controls.items():
        lines += [f"v{name}_src {name}_src 0 {source}",
                  f"xbuf_{name} {name}_src 0 0 vdig vdig {name} sky130_fd_sc_hd__buf_2"]

    lines += ["* DEVICE UNDER TEST",
              "xdll clk_p clk_n clk_out clk_div b0 b1 b2 pre arm early late rng mhi mlo v1hi v1lo "
              "v2hi v2lo miss vdd vddl 0 sirdll",
              "cload clk_out 0 100f",
              ".options method=trap"]
    if operating_point:
        lines += [f"vhold{n} xdll.vc{n} 0 {start_vc:.4f}" for n in (1, 2)]
    else:
        lines += [f".ic v(xdll.vc1)={start_vc:.4f} v(xdll.vc2)={start_vc:.4f}"]
    lines += [
              ".control",
              "set num_threads=1"]
    if operating_point:
        lines += ["op", "print all > op.txt"]
    else:
        lines += ["set wr_singlescale",
                  "set wr_vecnames",
                  "save xdll.refr xdll.outr xdll.midb xdll.outm xdll.vc1 xdll.vc2 early late i(vdd) i(vddl) vdd vddl",
                  f"tran {step} {stop}",
                  "wrdata loop.dat v(xdll.refr) v(xdll.outr) v(xdll.midb) v(xdll.outm) v(xdll.vc1) v(xdll.vc2) v(early) v(late) "
                  "i(vdd) i(vddl)",
                  "rusage time"]
    lines += [
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def check_operating_point(path, vdd, margin=0.3):
    """Fail on a node outside the rails: ngspice can converge to a state no circuit reaches."""
    bad = []
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if not value or "#" in name:
            continue
        v = float(value)
        if not -margin <= v <= vdd + margin:
            bad.append(f"{name} = {v:.3g} V")
    if bad:
        raise spice.SpiceError("operating point outside the rails: " + ", ".join(bad[:8]))


def figures(data, vdd, release, cycles=32):
    t = data["time"]
    level = vdd / 2
    ref = measure.rising_edges(t, data["v(xdll.refr)"], level)
    out = measure.rising_edges(t, data["v(xdll.outr)"], level)
    times, errors = measure.phase_errors(ref, out)
    keep = times > release
    times, errors = times[keep], errors[keep]

    # flags settle after each reference edge, so read them half a period later
    mid_cycle = times + PERIOD / 2
    early = measure.sample_at(t, data["v(early)"], mid_cycle)
    late = measure.sample_at(t, data["v(late)"], mid_cycle)
    vc1 = measure.sample_at(t, data["v(xdll.vc1)"], times)
    vc2 = measure.sample_at(t, data["v(xdll.vc2)"], times)
    result = measure.lock_figures(times, errors, vc1, vc2, early, late, cycles=cycles, level=level)

    t1 = times[-1]
    t0 = times[-cycles]
    power = 0.0
    for supply in ("i(vdd)", "i(vddl)"):
        delivered = measure.average_power(t, vdd, data[supply], t0, t1)
        if delivered <= 0:
            raise spice.SpiceError(f"{supply} delivers {delivered * 1e3:.3g} mW: the run is not physical")
        power += delivered
    result["power_mw"] = power * 1e3
    return result, dict(time=times, error=errors, vc1=vc1, vc2=vc2, early=early, late=late)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--behavioural", default="",
                        help="comma-separated cells replaced by their behavioural stand-ins")
    args = parser.parse_args()

    corner = spice.run_corner()
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    work = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "loop" / name)
    work.mkdir(parents=True, exist_ok=True)
    header = spice.run_header()
    cells = spice.cells_netlist()
    stand_ins = [c for c in args.behavioural.split(",") if c]
    if stand_ins:
        cells = netlist.swap(cells, stand_ins)

    # PRESET CODES FROM THE LINE AT THIS CORNER
    table = line.delay_table(header, cells, work / "line", PRESET_VC)
    band, lock_vc, start_vc = line.lock_setting(table, PERIOD, START_ERROR)
    print(f"# preset band {band}, lock near vc {lock_vc:.3f} V, start vc {start_vc:.3f} V")

    # CLOSED LOOP
    spice.run(deck(header, cells, corner, band, start_vc, args.cycles, STEP, operating_point=True), work, "op")
    check_operating_point(work / "op.txt", corner["vdd"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck(header, cells, corner, band, start_vc, args.cycles, STEP), work, "loop")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    data = spice.read_wrdata(work / "loop.dat")
    steps = len(data["time"])

    tail = min(32, args.cycles // 2)
    result, series = figures(data, corner["vdd"], ARM_AT, cycles=tail)
    with open(work / "loop_cycles.csv", "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["time_ns", "error_ps", "vc1_v", "vc2_v", "early", "late"])
        for row in zip(series["time"] * 1e9, series["error"] * 1e12, series["vc1"], series["vc2"],
                       series["early"], series["late"]):
            writer.writerow([f"{v:.6g}" for v in row])

    print(f"# loop run: {args.cycles} cycles, {steps} time points, {cpu:.1f} s CPU")
    print(f"# error {result['mean_error_ps']:+.2f} ps mean, {result['error_pp_ps']:.2f} ps p-p over the last "
          f"{tail} cycles; vc1 {result['vc1_min']:.3f}..{result['vc1_max']:.3f} V, "
          f"vc2 {result['vc2_min']:.3f}..{result['vc2_max']:.3f} V")
    print(f"locked = {result['locked']}")
    print(f"static_phase_error_ps = {result['static_phase_error_ps']:.3f}")
    print(f"power_mw = {result['power_mw']:.4f}")


if __name__ == "__main__":
    main()
