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

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit as fitting  # noqa: E402
from model.loop import lock_point, run_from, settle_in_lock  # noqa: E402
from sim import closedloop as loop  # noqa: E402
from sim import lockstate, measure, netlist, spice  # noqa: E402

FREF = loop.FREF
# The step from the presets gives the settling, which ends by 70 ns at every corner. The lock
# deck goes on from the settled state of make locks and gives the static figures over its last
# LOCK_TAIL cycles; it is also the quiet run that each kicked deck is measured against, since the
# locked loop carries a pattern of 4 to 7 mV peak to peak at the clk_div rate (wincmp's reset
# kick), larger than a kick's error budget. Without a state, one deck of ALONE_CYCLES from the
# presets gives the lock figures and no kick figure.
STEP_CYCLES = 80
ALONE_CYCLES = 150
LOCK_TAIL = 32
LOCK_CYCLES = 16             # the lock deck's last cycle means, its lock point
# The lock run of make locks: the lock deck from the fit's lock point, armed at START_AT, long
# enough that vc1, whose time constant is about 1/WN1 (25 to 35 ns), has settled, and the pumps'
# slow nodes (nbias behind 0.2 pF, rep behind 147 kohm) with it: over 200 cycles each node's
# cycle mean drifted by under 0.3 mV in its last 16 at tt, ss_hot and ff_cold
# (doc/notes/loop-lock-start.md). Every node at its end starts the lock and kicked decks.
LOCK_RUN_CYCLES = 200
SUMMARY_NODES = tuple(f"xdll.{node}" for node in loop.NODES) + tuple(
    f"xdll.xcp{n}.{node}" for n in (1, 2) for node in loop.PUMP_NODES)


# MODEL

def model_response(fit, fref, band):
    """Cycle means of the model's vc1 and vc2, each kicked run less the quiet one, with the same
    charge on each node from a settled lock. The model holds vc constant between reference
    edges, so a cycle mean is the value after each edge."""
    period = 1 / fref
    window = loop.FIT_WINDOW + 4 * period
    runs = {}
    for kicked in (None,) + loop.NODES:
        model, _ = settle_in_lock(fit, fref, band=band)
        origin = model.time + period / 2
        model.ref_times, model.vc_samples = [], []
        if kicked:
            which = loop.NODES.index(kicked) + 1
            vc = model._node(which)
            model._set_node(which, vc + loop.CHARGE / model._capacitance(which, vc))
        model.run_edges(int(np.ceil(window / period)) + 1, band, 0, 1)
        runs[kicked] = (np.array(model.ref_times) - origin, np.array(model.vc_samples))
    times, quiet_vc = runs[None]
    times = times + period / 2
    responses = {}
    for i, node in enumerate(loop.NODES):
        kicked_vc = runs[node][1]
        count = min(len(kicked_vc), len(quiet_vc))
        responses[node] = loop.kick_response(times[:count], kicked_vc[:count, i] - quiet_vc[:count, i], 0.0)
    return responses


def model_lock_point(fit, fref, band, cycles=32):
    """The model's vc1 and vc2 in lock, each the mean of its last values after settling."""
    model, _ = settle_in_lock(fit, fref, band=band)
    samples = np.array(model.vc_samples[-cycles:])
    return {node: float(samples[:, i].mean()) for i, node in enumerate(loop.NODES)}


# SETTLED STATE ON TRANSISTORS

def lock_run(header, cells, corner, name, band, period, fit_start, work):
    """The lock run of make locks: the lock deck from the fit's lock point for LOCK_RUN_CYCLES,
    armed at START_AT, which writes every node at the first whole period after them. Returns
    the committed record."""
    pair = (fit_start["vc1"], fit_start["vc2"])
    stop = lockstate.snapshot_time(loop.START_AT + LOCK_RUN_CYCLES * period, period)
    check = work / "op_lock"
    spice.run(loop.kick_deck(header, cells, corner, band, period, pair, operating_point=True), check, "op")
    loop.check_operating_point(check / "op.txt", corner["vdd"])
    control = lockstate.snapshot_control(stop, loop.STEP)
    text = loop.kick_deck(header, cells, corner, band, period, pair, stop=stop, control=control)
    spice.run(text, work / "lock", "lock")
    cpu = spice.cpu_seconds(work / "lock", "lock")
    time, state = lockstate.read_state(work / "lock" / lockstate.STATE_FILE, lockstate.driven_nodes(text))
    if abs(time - stop) > 1e-15:
        raise spice.SpiceError(f"the lock run's last point is at {time:.6g} s, not {stop:.6g} s")
    missing = [node for node in SUMMARY_NODES if node not in state]
    if missing:
        raise spice.SpiceError(f"the lock run's state has no {', '.join(missing)}")
    generator = (f"python3 bench/loop.py --corner {name} --lock (make locks): the lock deck from the fit's lock "
                 f"point in the start-up's band, armed at {loop.START_AT * 1e9:g} ns, every circuit node at "
                 f"{stop * 1e9:g} ns ({LOCK_RUN_CYCLES} cycles and more, to a whole period)")
    summary = {"fit_start": {node: round(v, 4) for node, v in fit_start.items()},
               "nodes": {node: round(state[node], 5) for node in SUMMARY_NODES}}
    return lockstate.record(generator, name, FREF, band, stop, state,
                            loop.circuit(header, cells, corner, band, period), cpu, summary)


# KICKS

def kick_figures(data, vdd, period, work):
    """Each node's response to its kick, the kicked deck's cycle means less the lock deck's, and
    the lock deck's own cycle means. Each pump's nodes are read in the run that kicked its node."""
    quiet = data["lock"]
    stop = loop.stop_time(period)
    refs = measure.rising_edges(quiet["time"], quiet["v(xdll.refr)"], vdd / 2)
    refs = refs[(refs > 0) & (refs < stop)]
    bounds = refs[refs + period <= min(data[name]["time"][-1] for name in ("lock",) + loop.NODES)]
    centres = 0.5 * (bounds[1:] + bounds[:-1])
    columns = [("vc1", "v(xdll.vc1)", "vc1"), ("vc2", "v(xdll.vc2)", "vc2")]
    columns += [(f"{node}{n}", f"v(xdll.xcp{n}.{node})", f"vc{n}") for n in (1, 2) for node in loop.PUMP_NODES]
    quiet_means = {label: measure.cycle_means(quiet["time"], quiet[name], bounds) for label, name, _ in columns}
    differences = {label: measure.cycle_means(data[run]["time"], data[run][name], bounds) - quiet_means[label]
                   for label, name, run in columns}
    with open(work / "kick_cycles.csv", "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["time_ns", "vc1_quiet_v", "vc2_quiet_v"] + [f"d{label}_mv" for label, _, _ in columns])
        for i, t in enumerate(centres):
            writer.writerow([f"{t * 1e9:.6g}", f"{quiet_means['vc1'][i]:.6g}", f"{quiet_means['vc2'][i]:.6g}"]
                            + [f"{differences[label][i] * 1e3:.6g}" for label, _, _ in columns])
    responses = {node: loop.kick_response(centres, differences[node], loop.kick_end(period)) for node in loop.NODES}
    return responses, centres, quiet_means


def print_kicks(fit, band, start, transistors, centres, quiet_means, period):
    """The kick rows: the transistors' rates, residual and undershoot, and the model's rates and
    lock point against them. A model response that gives no rate leaves its figure out, and
    signoff fails that row as missing."""
    try:
        model = model_response(fit, FREF, band)
    except ValueError as why:
        model = None
        print(f"# model: no rate from its kicked response ({why})")
    kick = loop.kick_time(period)
    quiet_lock = {node: float(np.mean(quiet_means[node][-LOCK_CYCLES:])) for node in loop.NODES}
    for node in loop.NODES:
        early = quiet_means[node][(centres > kick) & (centres < kick + LOCK_CYCLES * period)]
        print(f"# lock deck {node}: {start['xdll.' + node]:.4f} V at the start, {np.mean(early):.4f} V over the "
              f"{LOCK_CYCLES} cycles after the kick time, {quiet_lock[node]:.4f} V over the last {LOCK_CYCLES}")
    model_lock = model_lock_point(fit, FREF, band)
    print(f"# model lock point: vc1 {model_lock['vc1']:.3f} V, vc2 {model_lock['vc2']:.3f} V")
    print("# node  run          step (mV)  rate (rad/s)  residual  undershoot  fast part")
    for node in loop.NODES:
        runs = [("transistors", transistors[node])] + ([("model", model[node])] if model else [])
        for label, figures in runs:
            print(f"# {node}   {label:<11}  {figures['step'] * 1e3:9.2f}  {figures['rate']:12.3e}  "
                  f"{figures['residual'] * 100:7.1f}%  {figures['undershoot'] * 100:9.1f}%  "
                  f"{figures['fast_share'] * 100:8.1f}%")
    wn1, wn2 = transistors["vc1"]["rate"], transistors["vc2"]["rate"]
    rates = [("transistors", wn1, wn2)]
    if model:
        rates.append(("model", model["vc1"]["rate"], model["vc2"]["rate"]))
    for label, first, second in rates:
        print(f"# {label}: Q {np.sqrt(first / second):.3f}, fn {np.sqrt(first * second) / 2 / np.pi / 1e6:.2f} MHz")
    residual = max(transistors, key=lambda node: transistors[node]["residual"])
    undershoot = max(transistors, key=lambda node: transistors[node]["undershoot"])
    lock_node = max(loop.NODES, key=lambda node: abs(model_lock[node] - quiet_lock[node]))
    print(f"# largest residual on {residual}, largest undershoot on {undershoot}, "
          f"lock point furthest from the model's on {lock_node}")
    print(f"wn1 = {wn1:.4g}")
    print(f"wn2 = {wn2:.4g}")
    print(f"q = {np.sqrt(wn1 / wn2):.4f}")
    print(f"fn_mhz = {np.sqrt(wn1 * wn2) / 2 / np.pi / 1e6:.4g}")
    print(f"residual_pct = {transistors[residual]['residual'] * 100:.2f}")
    print(f"undershoot_pct = {transistors[undershoot]['undershoot'] * 100:.2f}")
    if model:
        label, share = loop.worst_mismatch({"WN1": (wn1, model["vc1"]["rate"]), "WN2": (wn2, model["vc2"]["rate"])})
        print(f"# worst rate: {label}, model {share * 100:+.1f}% against transistors")
        print(f"model_rate_error_pct = {abs(share) * 100:.2f}")
    print(f"model_lock_mv = {abs(model_lock[lock_node] - quiet_lock[lock_node]) * 1e3:.1f}")


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="corner of a hand run (else SIGNOFF_CORNER, else tt)")
    parser.add_argument("--cycles", type=int, default=None,
                        help=f"cycles of the step from the presets: {STEP_CYCLES} beside a lock deck, "
                             f"{ALONE_CYCLES} alone")
    parser.add_argument("--fref", type=float, default=FREF, help="reference frequency in Hz")
    parser.add_argument("--armed-short", type=float, default=None,
                        help="start the step with the presets open and the line this many seconds short of the period")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated cells replaced by their behavioural stand-ins")
    parser.add_argument("--fresh", action="store_true", help="fit the model afresh instead of the committed fit")
    parser.add_argument("--alone", action="store_true",
                        help="one deck from the presets for the lock figures, without the committed state or kicks")
    parser.add_argument("--reuse", action="store_true", help="measure the run folder's last fit and decks again")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at a time (default: every deck)")
    parser.add_argument("--lock", action="store_true",
                        help=f"run the lock deck from the fit's lock point for {LOCK_RUN_CYCLES} cycles and write "
                             "every node at its end to model/locks/CORNER.json (make locks)")
    parser.add_argument("--lock-out", type=Path, default=None, help="with --lock, default model/locks/CORNER.json")
    args = parser.parse_args()

    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.run_corner()
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    crossing = loop.at_crossing(name, corner)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / name)
    work.mkdir(parents=True, exist_ok=True)
    header = spice.run_header()
    cells = spice.cells_netlist()
    stand_ins = [c for c in args.behavioural.split(",") if c]
    if stand_ins:
        cells = netlist.swap(cells, stand_ins)
    period = 1 / args.fref
    vdd = corner["vdd"]

    # MODEL FITTED AT THIS CORNER
    # The committed fit, made by make fits from the same decks and identical to a fit made here
    # (doc/notes/convergence.md); a fit older than the cells, top or layout fails the run.
    # --fresh fits afresh, leaving out the line's supply tables, since the comparison runs at vddl
    # nominal.
    fit_path = work / "fit.json"
    if args.reuse:
        fit = fitting.load_fit(fit_path)
    elif args.fresh:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        fit = fitting.fit_corner(name, work / "fit", f"bench/loop.py at {name}", supply=False)
        fit_path.write_text(json.dumps(fit, indent=1) + "\n")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"# model fit: {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f} s CPU")
    else:
        fit = fitting.committed_fit(name)
        fit_path.write_text(json.dumps(fit, indent=1) + "\n")
        print(f"# model fit: model/fits/{name}.json")

    # BAND OF THE START-UP
    # The controller of rtl/ closed around this fit from reset; its search runs in the wide
    # setting and steps on while the mean reads above the centring threshold.
    band = loop.start_band(fit_path, args.fref, work / "start")
    table = loop.line_table(fit)
    print(f"# band {band} (the start-up's, closed around the fit), whole-line lock near vc "
          f"{loop.lock_vc(table, band, period):.3f} V")

    # LOCK RUN
    if args.lock:
        _, *fit_vc = lock_point(fit, args.fref, band=band)
        fit_start = {node: round(v, 4) for node, v in zip(loop.NODES, fit_vc)}
        print(f"# {name}: lock run of {LOCK_RUN_CYCLES} cycles from the fit's lock point, vc1 {fit_start['vc1']:.3f} V, "
              f"vc2 {fit_start['vc2']:.3f} V, presets open")
        print(f"# the lock deck stores its last {lockstate.WINDOW * 1e12:g} ps alone, and ngspice reports no simulated "
              f"time before them: nothing more is printed until the deck ends", flush=True)
        record = lock_run(header, cells, corner, name, band, period, fit_start, work)
        out = args.lock_out or lockstate.LOCKS / f"{name}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(record, indent=1) + "\n")
        for node, value in record["summary"]["nodes"].items():
            print(f"# {node:<16} {value:.4f} V at {record['time'] * 1e9:g} ns")
        print(f"# lock run: {record['cpu_s']:.1f} s CPU, {len(record['state'])} nodes; wrote {out}")
        return

    start_vc = None
    if args.armed_short is not None:
        start_vc = float(np.interp(period - args.armed_short, table["out"][band], table["vcs"]))
        print(f"# step from {args.armed_short * 1e12:.0f} ps short at vc {start_vc:.3f} V with the presets open")

    # THE TRANSISTORS' SETTLED STATE
    # make locks commits every node of a settled run at each corner at 500 MHz (sim.lockstate).
    # A state made on another circuit or in another band fails the run. At a crossing, another
    # frequency or with stand-ins there is none, and one deck from the presets gives the lock
    # figures.
    path = lockstate.LOCKS / f"{name}.json"
    state = None
    if not (args.alone or crossing or args.fref != FREF or stand_ins):
        state = lockstate.committed(path, name, args.fref, band, loop.circuit(header, cells, corner, band, period))
        print(f"# lock deck and kicks from the settled state of make locks ({path.name}, {len(state)} nodes, vc1 "
              f"{state['xdll.vc1']:.4f} V, vc2 {state['xdll.vc2']:.4f} V); static figures over its last "
              f"{LOCK_TAIL} cycles; {loop.CHARGE * 1e15:.0f} fC on one node at {loop.kick_time(period) * 1e9:.1f} ns")
    else:
        print("# no settled state for this run: one deck from the presets gives the lock figures, and no kick runs")
    cycles = args.cycles or (STEP_CYCLES if state else ALONE_CYCLES)

    # CLOSED LOOP, THE DECKS SIDE BY SIDE
    texts = {"step": loop.deck(header, cells, corner, band, period, cycles, loop.STEP, start_vc=start_vc)}
    stops = {"step": loop.START_AT + cycles * period}
    if state:
        for label in ("lock",) + loop.NODES:
            texts[label] = loop.kick_deck(header, cells, corner, band, period, state,
                                          None if label == "lock" else label)
            stops[label] = loop.stop_time(period)
    if args.reuse:
        cpu = {label: float((work / label / "cpu.txt").read_text()) for label in texts}
    else:
        spice.run(loop.deck(header, cells, corner, band, period, cycles, loop.STEP, operating_point=True,
                            start_vc=start_vc), work / "step", "op")
        loop.check_operating_point(work / "step" / "op.txt", vdd)
        with ThreadPoolExecutor(max_workers=args.jobs or len(texts)) as pool:
            futures = {label: pool.submit(loop.run_deck, text, work / label, "loop",
                                          spice.Progress(f"loop {name} {label}", stops[label]))
                       for label, text in texts.items()}
            cpu = {label: future.result() for label, future in futures.items()}
        for label, seconds in cpu.items():
            (work / label / "cpu.txt").write_text(f"{seconds:.1f}\n")
    data = {label: loop.cut(spice.read_wrdata(work / label / "loop.dat"), stop) for label, stop in stops.items()}
    for label in texts:
        print(f"# {label} deck: {stops[label] * 1e9:.0f} ns, {len(data[label]['time'])} time points, "
              f"{cpu[label]:.1f} s CPU")
    print(f"# ngspice CPU of the decks: {sum(cpu.values()):.1f} s")

    # STATIC FIGURES FROM THE LOCK DECK, OR FROM THE STEP'S LAST CYCLES
    static = "lock" if state else "step"
    origin = 0.0 if state else loop.START_AT
    tail = LOCK_TAIL if state else min(LOCK_TAIL, cycles // 2)
    in_flight = 1 if state else 0
    result, lock_series = loop.figures(data[static], vdd, period, origin, cycles=tail, in_flight=in_flight)
    print(f"# {static} deck: error {result['mean_error_ps']:+.2f} ps mean, {result['error_pp_ps']:.2f} ps p-p over "
          f"its last {tail} cycles; vc1 {result['vc1_min']:.3f}..{result['vc1_max']:.3f} V, "
          f"vc2 {result['vc2_min']:.3f}..{result['vc2_max']:.3f} V")
    print(f"# line delay {result['delay_periods_min']:.3f} to {result['delay_periods_max']:.3f} periods")
    print(f"static_phase_error_ps = {result['static_phase_error_ps']:.3f}")
    print(f"power_mw = {result['power_mw']:.4f}")

    # LOOP TWO AND THE HALVES
    # A run that gives no figure here still goes on, and these rows then fail as not measured.
    try:
        two, columns = loop.loop_two(data[static], vdd, period, lock_series["time"], cycles=tail,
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
    loop.write_cycles(work / ("lock_cycles.csv" if state else "loop_cycles.csv"), lock_series)

    # KICKS, EACH LESS THE LOCK DECK
    if state:
        try:
            transistors, centres, quiet_means = kick_figures(data, vdd, period, work)
        except ValueError as error:
            print(f"# kicks: {error}")
        else:
            print_kicks(fit, band, state, transistors, centres, quiet_means, period)

    # THE STEP FROM THE PRESETS
    step_tail = min(LOCK_TAIL, cycles // 2)
    if state:
        step_result, series = loop.figures(data["step"], vdd, period, loop.START_AT, cycles=step_tail)
        print(f"# step: error {step_result['mean_error_ps']:+.2f} ps mean, {step_result['error_pp_ps']:.2f} ps p-p "
              f"over its last {step_tail} cycles")
        try:
            _, step_columns = loop.loop_two(data["step"], vdd, period, series["time"], cycles=step_tail)
            series.update(error2=step_columns["error2"], split=step_columns["split"])
        except ValueError as error:
            print(f"# step, loop two: {error}")
        loop.write_cycles(work / "loop_cycles.csv", series)
    else:
        series = lock_series
    # The step settles to the lock deck's mean error where there is one: the step's own last
    # cycles still ring (12 ps p-p at tt and 14 ps at ss_hot over cycles 48 to 80).
    final = float(np.mean(lock_series["error"][-tail:])) if state else None
    try:
        measured = measure.settling_time(series["time"], series["error"], loop.START_AT, tail=step_tail, final=final)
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
    begin = 0.0 if start_vc is None else start_vc
    # The model runs ALONE_CYCLES whatever the transistors' step, so that its own tail has settled.
    run = run_from(fit, args.fref, band, begin, begin, loop.START_AT, max(cycles, ALONE_CYCLES))
    loop.write_cycles(work / "model_cycles.csv", run)
    try:
        modelled = measure.settling_time(run["time"], run["error"], loop.START_AT)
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
