#!/usr/bin/env python3
import argparse
import csv
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import fit as fitting  # noqa: E402
from model.loop import run_from  # noqa: E402
from sim import line, lockstate, measure, netlist, spice, stimulus  # noqa: E402

FREF = 500e6
START_AT = 4e-9
# Two decks side by side where make locks has committed a settled state. The step from the
# presets gives the settling, which ends by 70 ns at every corner, and its last 32 cycles give
# the final value that the step settles to. The lock deck goes on from the settled state and
# gives the static figures over its last 32 cycles, 8 after its start. Without a state, one
# deck of 150 cycles gives both.
CYCLES = 80
ALONE_CYCLES = 150
LOCK_DECK_CYCLES = 40
LOCK_TAIL = 32
STEP = spice.largest_step(10e-12)
CENTRE = 0.9


def search_band(table, period, threshold):
    """Band in which the controller's search ends for this line and period.

    The search starts in band 0 and steps up while the mean control voltage lies above the
    centring threshold (a tap of wincmp's ladder). Past the short-delay edge after a step it
    keeps whichever of the two bands left the mean nearer the centre.
    """
    vcs = np.asarray(table["vcs"], dtype=float)
    delays = np.asarray(table["out"], dtype=float)

    def lock_vc(band):
        row = delays[band]
        if period > row[-1]:
            return np.inf
        if period < row[0]:
            return -np.inf
        return float(np.interp(period, row, vcs))

    band = 0
    while band < len(delays) - 1 and lock_vc(band) > threshold:
        band += 1
    if band > 0 and lock_vc(band) < line.WINDOW[0]:
        if abs(lock_vc(band - 1) - CENTRE) < abs(lock_vc(band) - CENTRE):
            band -= 1
    return band, lock_vc(band)


def deck(header, cells, corner, band, period, cycles, step, operating_point=False, start_vc=None, state=None):
    """The closed loop from the start-up's own state: presets closed, so vc1 = vc2 = vss, in
    the band the search ends in. The presets open and both detectors arm at START_AT.
    With start_vc, one voltage or a (vc1, vc2) pair, the presets stay open and the nodes start
    there instead. With state, every node of a settled run at a whole period (sim.lockstate),
    the deck goes on from it at t = 0: presets open, detectors armed and the clock running, and
    its cycles count from t = 0."""
    if state is not None and (start_vc is not None or operating_point):
        raise ValueError("a deck from a settled state takes no start_vc and no operating point")
    vdd = corner["vdd"]
    stop = (0 if state else START_AT) + cycles * period
    bits = [(band >> i) & 1 for i in range(3)]
    lines = ["* sirdll closed loop", header, cells, netlist.top_level(),
             netlist.kit_cell("sky130_fd_sc_hd__buf_2")]

    lines += ["* SUPPLIES",
              f"vdd vdd 0 {vdd}",
              f"vddl vddl 0 {vdd}",
              f"vdig vdig 0 {vdd}"]

    lines += ["* FORWARDED CLOCK", stimulus.forwarded_clock(period, periodic=state is not None)]

    lines += ["* CONTROLLER OUTPUTS THROUGH KIT BUFFERS"]
    controls = {f"b{i}": f"pwl(0 {vdd * bit})" for i, bit in enumerate(bits)}
    if state is not None:
        controls["pre"] = "pwl(0 0)"
        controls["arm"] = f"pwl(0 {vdd})"
    else:
        controls["pre"] = f"pwl(0 {vdd} {START_AT} {vdd} {START_AT + 100e-12} 0)" if start_vc is None else "pwl(0 0)"
        controls["arm"] = f"pwl(0 0 {START_AT} 0 {START_AT + 100e-12} {vdd})"
    # The run starts near lock and is compared with the model in the lock setting, which is
    # the one the Q and fn rows judge, as the control register can force it.
    controls["wide"] = "pwl(0 0)"
    for name, source in controls.items():
        lines += [f"v{name}_src {name}_src 0 {source}",
                  f"xbuf_{name} {name}_src 0 0 vdig vdig {name} sky130_fd_sc_hd__buf_2"]

    lines += ["* DEVICE UNDER TEST",
              "xdll clk_p clk_n clk_out clk_div b0 b1 b2 pre arm wide early late rng mhi mcen mlo v1hi v1lo "
              "v2hi v2lo miss vdd vddl 0 sirdll",
              "cload clk_out 0 100f",
              "* 1 Tohm from every node to ground lets the operating point pass the pumps' nulling nodes.",
              "* KLU, ngspice's sparse solver, takes about a fifth less CPU on this deck of about a",
              "* thousand devices and gives the same control voltages within 0.3 mV over 30 cycles",
              "* (doc/notes/convergence.md); no deck built on this one runs .noise, which KLU breaks.",
              spice.charge_options("rshunt=1e12", "klu")]
    if start_vc is not None:
        starts = (start_vc, start_vc) if np.ndim(start_vc) == 0 else tuple(start_vc)
        if len(starts) != 2:
            raise ValueError(f"start_vc {start_vc}: one voltage or a pair")
        if operating_point:
            lines += [f"vhold{n} xdll.vc{n} 0 {vc:.4f}" for n, vc in zip((1, 2), starts)]
        else:
            lines += [f".ic v(xdll.vc1)={starts[0]:.4f} v(xdll.vc2)={starts[1]:.4f}"]
    if state is not None:
        lines += ["* EVERY NODE FROM THE SETTLED RUN'S STATE"]
        lines += lockstate.ic_lines(state, driven=lockstate.driven_nodes("\n".join(lines)))
    lines += [
              ".control",
              "set num_threads=1"]
    if operating_point:
        lines += ["op", "print all > op.txt"]
    else:
        lines += ["set wr_singlescale",
                  "set wr_vecnames",
                  "save xdll.refr xdll.outr xdll.midb xdll.outm xdll.ref xdll.mid xdll.out xdll.vc1 xdll.vc2 "
                  "early late i(vdd) i(vddl) vdd vddl",
                  f"tran {step} {stop}",
                  "wrdata loop.dat v(xdll.refr) v(xdll.outr) v(xdll.midb) v(xdll.outm) v(xdll.ref) v(xdll.mid) "
                  "v(xdll.out) v(xdll.vc1) v(xdll.vc2) v(early) v(late) i(vdd) i(vddl)",
                  "rusage time"]
    lines += [
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def check_operating_point(path, vdd, margin=0.3):
    """Fail on a node outside the rails: ngspice can converge to a state no circuit reaches."""
    bad = []
    for row in Path(path).read_text().splitlines():
        name, _, value = row.partition("=")
        name = name.strip()
        if not value or "#" in name:
            continue
        v = float(value)
        if not -margin <= v <= vdd + margin:
            bad.append(f"{name} = {v:.3g} V")
    if bad:
        raise spice.SpiceError("operating point outside the rails: " + ", ".join(bad[:8]))


def figures(data, vdd, period, release, cycles=32, in_flight=0):
    """Loop one's lock figures over the last `cycles` reference edges after release. in_flight
    is 1 for a deck that goes on from a settled state, whose line holds one edge at the start."""
    t = data["time"]
    level = vdd / 2
    ref = measure.rising_edges(t, data["v(xdll.refr)"], level)
    out = measure.rising_edges(t, data["v(xdll.outr)"], level)
    times, errors = measure.phase_errors(ref, out, period)
    paired, delays = measure.line_delays(ref, out, in_flight)

    # flags settle after each reference edge, so they are read half a period later, and an
    # edge whose reading falls past the end of the run is dropped
    keep = (times > release) & (times + period / 2 <= t[-1]) & np.isin(times, paired)
    times, errors = times[keep], errors[keep]
    delays = delays[np.isin(paired, times)]
    mid_cycle = times + period / 2
    early = measure.sample_at(t, data["v(early)"], mid_cycle)
    late = measure.sample_at(t, data["v(late)"], mid_cycle)
    vc1 = measure.sample_at(t, data["v(xdll.vc1)"], times)
    vc2 = measure.sample_at(t, data["v(xdll.vc2)"], times)
    result = measure.lock_figures(times, errors, vc1, vc2, early, late, delays, period, cycles=cycles,
                                  level=level)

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


def loop_two(data, vdd, period, times, cycles=32, in_flight=0):
    """pfd2's error, the split of the halves and each node's cycle mean at every reference edge
    in times, and loop two's figures over the last `cycles` of them. in_flight as in figures:
    a line locked at one period then holds an edge on its way to out, none to mid."""
    t = data["time"]
    level = vdd / 2
    midb = measure.rising_edges(t, data["v(xdll.midb)"], level)
    outm = measure.rising_edges(t, data["v(xdll.outm)"], level)
    pfd2_times, pfd2_errors = measure.phase_errors(midb, outm, period)

    # The line's own nodes are timed at half of vddl, the level of the line delay tables, so that
    # D1 and D2 are the tables' first and second halves and the split reads against their gains.
    ref, mid, out = (measure.rising_edges(t, data[f"v(xdll.{node})"], level) for node in ("ref", "mid", "out"))
    launched, first, second = measure.half_delays(ref, mid, out, (0, in_flight))

    columns = {"error2": measure.nearest_values(times, pfd2_times, pfd2_errors, period),
               "first": measure.nearest_values(times, launched, first, period),
               "second": measure.nearest_values(times, launched, second, period)}
    columns["split"] = columns["second"] - columns["first"]

    # The line's edges kick both nodes within every cycle, each in its own half, so a node's lock
    # point is its mean over the cycle and not its value at refr's edge.
    for node in ("vc1", "vc2"):
        means = measure.cycle_means(t, data[f"v(xdll.{node})"], times)
        columns[f"{node}_mean"] = np.concatenate(([np.nan], means))

    result = measure.loop_two_figures(columns["error2"], columns["split"], columns["vc1_mean"],
                                      columns["vc2_mean"], cycles=cycles)
    result["first_ps"] = float(np.mean(columns["first"][-cycles:])) * 1e12
    result["second_ps"] = float(np.mean(columns["second"][-cycles:])) * 1e12
    return result, columns


def cut(data, stop):
    """A run's columns up to stop. A longer run cut there is the shorter run, as the largest
    step is set apart from the stop time."""
    t = data["time"]
    if t[-1] < stop * (1 - 1e-9):
        raise spice.SpiceError(f"the run ends at {t[-1]:.4g} s, before {stop:.4g} s")
    keep = t <= stop * (1 + 1e-9)
    return {name: column[keep] for name, column in data.items()}


def write_cycles(path, series):
    """One row a reference edge: time, pfd1 error, control voltages and, where present, the flags,
    pfd2's error and the split of the halves."""
    columns = [("time_ns", "time", 1e9), ("error_ps", "error", 1e12), ("vc1_v", "vc1", 1), ("vc2_v", "vc2", 1),
               ("early", "early", 1), ("late", "late", 1), ("pfd2_error_ps", "error2", 1e12),
               ("split_ps", "split", 1e12)]
    columns = [c for c in columns if c[1] in series]
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow([c[0] for c in columns])
        for row in zip(*(np.asarray(series[c[1]]) * c[2] for c in columns)):
            writer.writerow([f"{v:.6g}" for v in row])


def run_deck(text, work, name):
    """Run one deck, and the ngspice CPU of that deck alone."""
    spice.run(text, work, name)
    return spice.cpu_seconds(work, name)


def at_crossing(name, corner):
    """Whether this run's temperature or supply differs from its corner's own. signoff sets both
    at every corner, so their being set says nothing."""
    own = spice.corners()[name]
    return any(abs(float(corner[key]) - float(own[key])) > 1e-9 for key in ("temp", "vdd"))


def circuit(header, cells, corner, band, period):
    """The key of the loop deck's circuit, against which a committed state is checked."""
    return lockstate.circuit_key(deck(header, cells, corner, band, period, 1, STEP))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=None,
                        help=f"cycles of the step from the presets: {CYCLES} beside a lock deck, {ALONE_CYCLES} alone")
    parser.add_argument("--lock-cycles", type=int, default=LOCK_DECK_CYCLES,
                        help="cycles of the deck from the transistors' committed state")
    parser.add_argument("--fref", type=float, default=FREF, help="reference frequency in Hz")
    parser.add_argument("--armed-short", type=float, default=None,
                        help="start the step with the presets open and the line this many seconds short of the period")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated cells replaced by their behavioural stand-ins")
    parser.add_argument("--fresh", action="store_true", help="fit the model afresh instead of the committed fit")
    parser.add_argument("--alone", action="store_true",
                        help="one deck from the presets for every figure, without the committed state")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the run folder's last fit and loop runs again, cut to --cycles and --lock-cycles")
    args = parser.parse_args()

    corner = spice.run_corner()
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    crossing = at_crossing(name, corner)
    work = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "loop" / name)
    work.mkdir(parents=True, exist_ok=True)
    header = spice.run_header()
    cells = spice.cells_netlist()
    stand_ins = [c for c in args.behavioural.split(",") if c]
    if stand_ins:
        cells = netlist.swap(cells, stand_ins)

    period = 1 / args.fref
    if args.lock_cycles < LOCK_TAIL + 8:
        raise SystemExit(f"--lock-cycles {args.lock_cycles}: {LOCK_TAIL + 8} at least")

    # MODEL FITTED AT THIS CORNER
    # The committed fit, made by make fits from the same decks and identical to a fit made here
    # (doc/notes/convergence.md); a fit older than the cells, top or layout fails the run.
    # --fresh fits afresh, leaving out the line's supply tables, since the comparison runs at vddl
    # nominal.
    if args.reuse:
        fit = fitting.load_fit(work / "fit.json")
    elif args.fresh:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        fit = fitting.fit_corner(name, work / "fit", f"bench/loop.py at {name}", supply=False)
        (work / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"# model fit: {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f} s CPU")
    else:
        fit = fitting.committed_fit(name)
        (work / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")
        print(f"# model fit: model/fits/{name}.json")

    # BAND OF THE SEARCH, FROM THE FITTED LINE
    halves = fit["line"]
    nominal = halves["vddl"].index(fit["vdd"])
    table = {"vcs": halves["vcs"],
             "out": np.array(halves["first"][nominal]) + np.array(halves["second"][nominal])}
    band, lock_vc = search_band(table, period, fit["thresholds"]["mean_centre"])
    start_vc = None
    if args.armed_short is None:
        print(f"# band {band}, lock near vc {lock_vc:.3f} V; step from the presets at vss")
    else:
        delays = table["out"][band]
        start_vc = float(np.interp(period - args.armed_short, delays, table["vcs"]))
        print(f"# band {band}, lock near vc {lock_vc:.3f} V; step from {args.armed_short * 1e12:.0f} ps short "
              f"at vc {start_vc:.3f} V with the presets open")

    # THE TRANSISTORS' SETTLED STATE
    # make locks commits every node of a settled run at each corner of the kick bench, at 500 MHz
    # (sim.lockstate). There a lock deck goes on from it and gives the static figures over its
    # last LOCK_TAIL cycles, beside a shorter step from the presets for the settling: the step's
    # own last cycles lay on a slow tail at tt (doc/notes/convergence.md). A committed state made
    # on another circuit fails the run. At a crossing, another corner or another frequency there
    # is none, and one deck of ALONE_CYCLES from the presets gives every figure.
    path = lockstate.LOCKS / f"{name}.json"
    state = None
    if not (args.alone or crossing or args.fref != FREF or stand_ins) and path.is_file():
        state = lockstate.committed(path, name, args.fref, band, circuit(header, cells, corner, band, period))
        print(f"# lock deck: {args.lock_cycles} cycles from the settled state of make locks ({path.name}, "
              f"{len(state)} nodes, vc1 {state['xdll.vc1']:.4f} V, vc2 {state['xdll.vc2']:.4f} V); static "
              f"figures over its last {LOCK_TAIL}")
    else:
        print(f"# no committed state here: one deck from the presets gives every figure")
    cycles = args.cycles or (CYCLES if state else ALONE_CYCLES)

    # CLOSED LOOP, THE DECKS SIDE BY SIDE
    decks = {"step": dict(cycles=cycles, start_vc=start_vc, state=None, origin=START_AT)}
    if state:
        decks["lock"] = dict(cycles=args.lock_cycles, start_vc=None, state=state, origin=0.0)
    if args.reuse:
        cpu = {label: float("nan") for label in decks}
    else:
        spice.run(deck(header, cells, corner, band, period, cycles, STEP, operating_point=True, start_vc=start_vc),
                  work / "step", "op")
        check_operating_point(work / "step" / "op.txt", corner["vdd"])
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            futures = {label: pool.submit(run_deck, deck(header, cells, corner, band, period, options["cycles"],
                                                         STEP, start_vc=options["start_vc"], state=options["state"]),
                                          work / label, "loop")
                       for label, options in decks.items()}
            cpu = {label: future.result() for label, future in futures.items()}
    data = {label: cut(spice.read_wrdata(work / label / "loop.dat"), options["origin"] + options["cycles"] * period)
            for label, options in decks.items()}
    for label, options in decks.items():
        print(f"# {label} deck: {options['cycles']} cycles, {len(data[label]['time'])} time points, "
              f"{cpu[label]:.1f} s CPU")

    # STATIC FIGURES FROM THE LOCK DECK, OR FROM THE STEP'S LAST CYCLES
    static = "lock" if state else "step"
    tail = LOCK_TAIL if state else min(LOCK_TAIL, cycles // 2)
    in_flight = 1 if state else 0
    result, lock_series = figures(data[static], corner["vdd"], period, decks[static]["origin"], cycles=tail,
                                  in_flight=in_flight)
    print(f"# {static} deck: error {result['mean_error_ps']:+.2f} ps mean, {result['error_pp_ps']:.2f} ps p-p over "
          f"its last {tail} cycles; vc1 {result['vc1_min']:.3f}..{result['vc1_max']:.3f} V, "
          f"vc2 {result['vc2_min']:.3f}..{result['vc2_max']:.3f} V")
    print(f"# line delay {result['delay_periods_min']:.3f} to {result['delay_periods_max']:.3f} periods")
    print(f"static_phase_error_ps = {result['static_phase_error_ps']:.3f}")
    print(f"power_mw = {result['power_mw']:.4f}")

    # LOOP TWO AND THE HALVES
    # A run that gives no figure here still goes on to the settling, and these rows then fail as
    # not measured.
    try:
        two, columns = loop_two(data[static], corner["vdd"], period, lock_series["time"], cycles=tail,
                                in_flight=in_flight)
    except ValueError as error:
        print(f"# loop two: {error}")
    else:
        lock_series.update(error2=columns["error2"], split=columns["split"])
        print(f"# pfd2 error {two['mean_pfd2_error_ps']:+.2f} ps mean (positive: outm late); halves D1 "
              f"{two['first_ps']:.2f} ps, D2 {two['second_ps']:.2f} ps, D2 - D1 {two['mean_split_ps']:+.2f} ps")
        print(f"# cycle means vc1 {two['vc1_mean']:.4f} V, vc2 {two['vc2_mean']:.4f} V, vc1 - vc2 "
              f"{two['mean_split_v']:+.4f} V; least margin to 0.4..1.4 V on {two['lock_margin_node']}")
        print(f"pfd2_error_ps = {two['pfd2_error_ps']:.3f}")
        print(f"split_ps = {two['split_ps']:.3f}")
        print(f"split_v = {two['split_v']:.4f}")
        print(f"lock_margin_v = {two['lock_margin_v']:.4f}")
    write_cycles(work / ("lock_cycles.csv" if state else "loop_cycles.csv"), lock_series)

    # THE STEP FROM THE PRESETS
    step_tail = min(LOCK_TAIL, cycles // 2)
    if state:
        step_result, series = figures(data["step"], corner["vdd"], period, START_AT, cycles=step_tail)
        print(f"# step: error {step_result['mean_error_ps']:+.2f} ps mean, {step_result['error_pp_ps']:.2f} ps p-p "
              f"over its last {step_tail} cycles")
        try:
            _, step_columns = loop_two(data["step"], corner["vdd"], period, series["time"], cycles=step_tail)
            series.update(error2=step_columns["error2"], split=step_columns["split"])
        except ValueError as error:
            print(f"# step, loop two: {error}")
        write_cycles(work / "loop_cycles.csv", series)
    else:
        series = lock_series
    # The step settles to the lock deck's mean error where there is one: the step's own last
    # cycles still ring (12 ps p-p at tt and 14 ps at ss_hot over cycles 48 to 80).
    final = float(np.mean(lock_series["error"][-tail:])) if state else None
    try:
        measured = measure.settling_time(series["time"], series["error"], START_AT, tail=step_tail, final=final)
    except ValueError as error:
        measured = None
        print(f"# settling: {error}")
    # Locked: the step from the presets settles inside its run, and the static deck's last cycles
    # hold the lock (error, both nodes, flags and one period of delay).
    print(f"locked = {int(bool(result['locked']) and measured is not None)}")
    if measured is None:
        return

    # MODEL AGAINST TRANSISTORS FROM THE SAME START
    # A model run that has not settled gives no figure, and the row then fails as not measured.
    start = 0.0 if start_vc is None else start_vc
    # The model runs ALONE_CYCLES whatever the transistors' step, so that its own tail has settled.
    run = run_from(fit, args.fref, band, start, start, START_AT, max(cycles, ALONE_CYCLES))
    write_cycles(work / "model_cycles.csv", run)
    try:
        modelled = measure.settling_time(run["time"], run["error"], START_AT)
    except ValueError as error:
        print(f"# model settling: {error}")
        return
    difference = (modelled - measured) / measured * 100
    print(f"# settling to 10% of the step: transistors {measured * 1e9:.1f} ns, model {modelled * 1e9:.1f} ns "
          f"({difference:+.1f}%)")
    print(f"settling_ns = {measured * 1e9:.2f}")
    print(f"model_settling_ns = {modelled * 1e9:.2f}")
    print(f"settling_error_pct = {abs(difference):.2f}")


if __name__ == "__main__":
    main()
