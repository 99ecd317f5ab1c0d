#!/usr/bin/env python3
import argparse
import copy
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
from model.fit import committed_fit, load_fit  # noqa: E402
from model.loop import lock_point, run_from, settle_in_lock  # noqa: E402
from sim import benches, lockstate, measure, spice  # noqa: E402


closed_loop = benches.load("loop")
coldstart = benches.load("coldstart")

FREF = 500e6
SETTLE_CYCLES = 4            # from the committed settled state, before the kick
# The largest step of the kick decks. At the loop deck's 10 ps, halving it moved WN2 by 13% at
# tt and WN1 by 18% at ff_cold; the rates are read at 5 ps, checked against 2.5 ps
# (doc/notes/convergence.md). The settled state itself comes from a 10 ps run (make locks).
STEP = spice.largest_step(5e-12)
CHARGE = 20e-15
KICK_CURRENT = 100e-6
KICK_EDGE = 20e-12
KICK_SOURCE_OHMS = 1e9
FIT_WINDOW = 120e-9
FAST_WINDOW = 6e-9
NODES = ("vc1", "vc2")
PUMP_NODES = ("dummy", "nbias", "rep")
RUNS = ("quiet",) + NODES    # one deck a kicked node, each less the quiet one
STEP_CYCLES = 150
LOCK_CYCLES = 16             # the quiet run's last cycle means, its lock point
# The lock run (make locks): the quiet deck from the model's lock point with the detectors armed
# at START_AT, long enough that vc1, whose time constant is about 1/WN1 (25 to 35 ns), has
# settled, and the pumps' slow nodes (nbias behind 0.2 pF, rep behind 147 kohm) with it: over
# 200 cycles each node's cycle mean drifted by under 0.3 mV in its last 16 at tt, ss_hot and
# ff_cold (doc/notes/loop-lock-start.md). Every node at its end starts every kick deck.
LOCK_RUN_CYCLES = 200
SUMMARY_NODES = tuple(f"xdll.{node}" for node in NODES) + tuple(
    f"xdll.xcp{n}.{node}" for n in (1, 2) for node in PUMP_NODES)


# MEASUREMENT

def kick_response(times, difference, kick_end, window=FIT_WINDOW, fast=FAST_WINDOW):
    """Figures of one node's kicked-minus-quiet cycle means after a kick ending at kick_end.

    step is the first cycle mean after the kick and rate the step over the area under the
    response from there to the end of the window (1/tau for one pole). residual is the largest
    distance of the response from that one pole, undershoot the largest excursion of the opposite
    sign and fast_share the part of the step gone fast seconds later, each a share of the step."""
    times = measure._increasing(measure._vector(times, "times"), "times")
    difference = measure._vector(difference, "difference")
    measure._same_length(times=times, difference=difference)
    if not (np.isfinite(kick_end) and np.isfinite(window)) or window <= 0:
        raise ValueError(f"kick end {kick_end}, window {window}")
    after = np.flatnonzero(times >= kick_end)
    if after.size < 2 or times[-1] < times[after[0]] + window:
        raise ValueError(f"cycle means end at {times[-1]:.4g} s, before the window after {kick_end:.4g} s closes")
    first = after[0]
    step = float(difference[first])
    if not np.isfinite(step) or step == 0:
        raise ValueError("the kick left no step")
    inside = (times >= times[first]) & (times <= times[first] + window)
    if inside.sum() < 5:
        raise ValueError(f"{inside.sum()} cycle means in the window, five at least")
    x, y = times[inside] - times[first], difference[inside]
    area = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))
    if not np.isfinite(area) or area * step <= 0:
        raise ValueError(f"no decay: area {area:.3g} V s against a step of {step:.3g} V")
    rate = step / area
    if rate < 2 / window:
        raise ValueError(f"no decay in the window: rate {rate:.3g} 1/s")
    pole = step * np.exp(-rate * x)
    later = float(np.interp(times[first] + fast, times, difference))
    return {"step": step, "rate": float(rate),
            "residual": float(np.max(np.abs(y - pole)) / abs(step)),
            "undershoot": float(max(0.0, np.max(-np.sign(step) * y)) / abs(step)),
            "fast_share": 1 - later / step}


def worst_mismatch(pairs):
    """Largest relative difference of model against transistors, with its label.

    pairs maps a label to (transistors, model)."""
    if not pairs:
        raise ValueError("no pairs")
    worst = None
    for label, (measured, modelled) in pairs.items():
        if not (np.isfinite(measured) and np.isfinite(modelled)) or measured == 0:
            raise ValueError(f"{label}: transistors {measured}, model {modelled}")
        share = (modelled - measured) / measured
        if worst is None or abs(share) > abs(worst[1]):
            worst = (label, share)
    return worst


# DECK

def kick_time(period):
    """Start of the charge pulse, half a period after a reference edge, SETTLE_CYCLES after the
    start from the settled state."""
    return SETTLE_CYCLES * period + period / 2


def stop_time(period):
    return kick_time(period) + FIT_WINDOW + 4 * period


def pulse_width(charge=CHARGE, current=KICK_CURRENT, edge=KICK_EDGE):
    width = charge / current - edge
    if width <= 0:
        raise ValueError(f"{charge} C at {current} A is shorter than its edges")
    return width


def deck(header, cells, corner, band, period, start, kicked=None, operating_point=False, stop=None, control=None):
    """The loop deck with the presets open and a charge on the node kicked, if any. start is a
    settled state (every node's voltage, sim.lockstate), from which the deck goes on at t = 0,
    or a (vc1, vc2) pair at which both nodes start, with the detectors armed at START_AT, as
    the lock run starts. Every run carries both kick sources, so the decks differ in one
    amplitude. stop defaults to the kick's window; control replaces the .control block."""
    settled = isinstance(start, dict)
    origin = 0.0 if settled else closed_loop.START_AT
    stop = stop_time(period) if stop is None else stop
    cycles = int(np.ceil((stop - origin) / period - 1e-9))
    base = closed_loop.deck(header, cells, corner, band, period, cycles, STEP,
                            operating_point=operating_point, start_vc=None if settled else tuple(start),
                            state=start if settled else None)
    if operating_point:
        return base
    if kicked not in (None,) + NODES:
        raise ValueError(f"no node {kicked!r} to kick")
    width = pulse_width()
    begin = kick_time(period)
    sources = ["* CHARGE KICKS BEHIND 1 GOHM"]
    for node in NODES:
        amplitude = KICK_CURRENT if node == kicked else 0.0
        sources += [f"ikick_{node} 0 xdll.{node} pulse(0 {amplitude:.6g} {begin:.6g} {KICK_EDGE:.6g} "
                    f"{KICK_EDGE:.6g} {width:.6g} 1)",
                    f"rkick_{node} xdll.{node} 0 {KICK_SOURCE_OHMS:.6g}"]
    saved = ["xdll.refr", "xdll.outr", "xdll.vc1", "xdll.vc2"]
    saved += [f"xdll.xcp{n}.{node}" for n in (1, 2) for node in PUMP_NODES]
    if control is None:
        control = ["set wr_singlescale",
                   "set wr_vecnames",
                   "save " + " ".join(saved),
                   f"tran {STEP} {stop}",
                   "wrdata smallsignal.dat " + " ".join(f"v({name})" for name in saved),
                   "rusage time"]
    text = coldstart.rework(base, control=control)
    head, tail = text.split("\n.control\n", 1)
    return head + "\n" + "\n".join(sources) + "\n.control\n" + tail


def run_deck(header, cells, corner, band, period, start, work, kicked):
    """One deck in its folder, and the ngspice CPU of that deck alone."""
    spice.run(deck(header, cells, corner, band, period, start, kicked), work, "smallsignal")
    return spice.cpu_seconds(work, "smallsignal")


def run_step(header, cells, corner, band, period, work):
    """The loop bench's own deck from the presets, whose settling the model must match."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(closed_loop.deck(header, cells, corner, band, period, STEP_CYCLES, closed_loop.STEP), work, "loop")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def step_settling(fit, work, vdd, band, period):
    """Settling of the step from the presets on transistors and in the model, as bench/loop.py
    measures it."""
    data = spice.read_wrdata(work / "loop.dat")
    tail = min(32, STEP_CYCLES // 2)
    _, series = closed_loop.figures(data, vdd, period, closed_loop.START_AT, cycles=tail)
    closed_loop.write_cycles(work / "loop_cycles.csv", series)
    run = run_from(fit, 1 / period, band, 0.0, 0.0, closed_loop.START_AT, STEP_CYCLES)
    closed_loop.write_cycles(work / "model_cycles.csv", run)
    measured = measure.settling_time(series["time"], series["error"], closed_loop.START_AT, tail=tail)
    modelled = measure.settling_time(run["time"], run["error"], closed_loop.START_AT)
    return measured, modelled


# MODEL

def model_response(fit, fref):
    """Cycle means of the model's vc1 and vc2, each kicked run less the quiet one, with the same
    charge on each node from a settled lock. The model holds vc constant between reference
    edges, so a cycle mean is the value after each edge."""
    period = 1 / fref
    window = FIT_WINDOW + 4 * period
    runs = {}
    for kicked in (None,) + NODES:
        loop, band = settle_in_lock(fit, fref)
        origin = loop.time + period / 2
        loop.ref_times, loop.vc_samples = [], []
        if kicked:
            which = NODES.index(kicked) + 1
            vc = loop._node(which)
            loop._set_node(which, vc + CHARGE / loop._capacitance(which, vc))
        loop.run_edges(int(np.ceil(window / period)) + 1, band, 0, 1)
        runs[kicked] = (np.array(loop.ref_times) - origin, np.array(loop.vc_samples))
    times, quiet_vc = runs[None]
    times = times + period / 2
    responses = {}
    for i, node in enumerate(NODES):
        kicked_vc = runs[node][1]
        count = min(len(kicked_vc), len(quiet_vc))
        responses[node] = kick_response(times[:count], kicked_vc[:count, i] - quiet_vc[:count, i], 0.0)
    return responses


def model_lock_point(fit, fref, cycles=32):
    """The model's vc1 and vc2 in lock, each the mean of its last values after settling."""
    loop, _ = settle_in_lock(fit, fref)
    samples = np.array(loop.vc_samples[-cycles:])
    return {node: float(samples[:, i].mean()) for i, node in enumerate(NODES)}


def with_dummy(fit, corner, work):
    """The fit with each pump's dummy follower and switch-node share from model.fit.pump_step
    at its lock point, and the release shortfall refitted from its stored climb, for a fit made
    before the fit measured them. A run folder that already holds the dummy runs reads them
    again."""
    path = work / "dummy.json"
    if not path.is_file():
        header = spice.run_header()
        cells = spice.cells_netlist()
        vdd = float(fit["vdd"])
        dummies = {f"pump{n}": fitting.pump_step(header, cells, work / f"dummy{n}", vdd,
                                                  round(fit["figures"][f"vc{n}"], 3)) for n in (1, 2)}
        path.write_text(json.dumps(dummies, indent=1) + "\n")
    dummies = json.loads(path.read_text())
    merged = copy.deepcopy(fit)
    merged["generator"] += f"; dummy tables from model.fit.pump_step at {corner}"
    for n in (1, 2):
        climb = fit[f"pump{n}"].get("release") or fit[f"pump{n}"].get("lag")
        if climb is None:
            raise SystemExit(f"the fit holds no climb of pump {n}")
        release = fitting.fit_release(climb.get("climb", climb.get("charge")), climb["held"])
        for name in (f"pump{n}", f"pump{n}_wide"):
            merged[name].pop("lag", None)
            merged[name]["dummy"] = dummies[f"pump{n}"]
            merged[name]["release"] = release
    return load_fit(merged)


# SETTLED STATE ON TRANSISTORS

def lock_run(header, cells, corner, name, band, period, fit_start, work):
    """The lock run of make locks: the quiet deck from the fit's lock point for LOCK_RUN_CYCLES,
    armed at START_AT, which writes every node at the first whole period after them. Returns
    the committed record."""
    pair = (fit_start["vc1"], fit_start["vc2"])
    stop = lockstate.snapshot_time(closed_loop.START_AT + LOCK_RUN_CYCLES * period, period)
    check = work / "op_lock"
    spice.run(deck(header, cells, corner, band, period, pair, operating_point=True), check, "op")
    closed_loop.check_operating_point(check / "op.txt", corner["vdd"])
    control = lockstate.snapshot_control(stop, closed_loop.STEP)
    text = deck(header, cells, corner, band, period, pair, stop=stop, control=control)
    spice.run(text, work / "lock", "lock")
    cpu = spice.cpu_seconds(work / "lock", "lock")
    time, state = lockstate.read_state(work / "lock" / lockstate.STATE_FILE, lockstate.driven_nodes(text))
    if abs(time - stop) > 1e-15:
        raise spice.SpiceError(f"the lock run's last point is at {time:.6g} s, not {stop:.6g} s")
    missing = [node for node in SUMMARY_NODES if node not in state]
    if missing:
        raise spice.SpiceError(f"the lock run's state has no {', '.join(missing)}")
    generator = (f"python3 bench/smallsignal.py --corner {name} --lock (make locks): the quiet kick deck from the "
                 f"fit's lock point, armed at {closed_loop.START_AT * 1e9:g} ns, every circuit node at "
                 f"{stop * 1e9:g} ns ({LOCK_RUN_CYCLES} cycles and more, to a whole period)")
    summary = {"fit_start": {node: round(v, 4) for node, v in fit_start.items()},
               "nodes": {node: round(state[node], 5) for node in SUMMARY_NODES}}
    return lockstate.record(generator, name, FREF, band, stop, state,
                            closed_loop.circuit(header, cells, corner, band, period), cpu, summary)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fit", type=Path, default=None, help="default model/fits/CORNER.json")
    parser.add_argument("--only", choices=RUNS + ("step",),
                        help="run one deck and stop: quiet, vc1, vc2 (the node kicked) or step (the loop bench's "
                             "start from the presets)")
    parser.add_argument("--reuse", action="store_true", help="measure the last runs' data again")
    parser.add_argument("--jobs", type=int, default=len(RUNS), help="ngspice processes at a time")
    parser.add_argument("--dummy", action="store_true",
                        help="measure each pump's dummy follower at this corner and carry it into the fit")
    parser.add_argument("--lock", action="store_true",
                        help="run the quiet deck from the fit's lock point for LOCK_RUN_CYCLES and write every "
                             "node at its end to model/locks/CORNER.json (make locks)")
    parser.add_argument("--lock-out", type=Path, default=None, help="with --lock, default model/locks/CORNER.json")
    args = parser.parse_args()

    os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.run_corner()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "smallsignal" / args.corner)
    work.mkdir(parents=True, exist_ok=True)
    # The committed fit, refused when older than the cells, top or layout; --fit names another.
    fit = load_fit(args.fit) if args.fit else committed_fit(args.corner)
    if args.dummy:
        fit = with_dummy(fit, args.corner, work)
        (work / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")
    period = 1 / FREF
    vdd = corner["vdd"]

    # BAND AND START FROM THE FITTED LINE
    halves = fit["line"]
    nominal = halves["vddl"].index(fit["vdd"])
    table = {"vcs": halves["vcs"],
             "out": np.array(halves["first"][nominal]) + np.array(halves["second"][nominal])}
    band, lock_vc = closed_loop.search_band(table, period, fit["thresholds"]["mean_centre"])
    _, *fit_vc = lock_point(fit, FREF, band=band)
    fit_start = {node: round(v, 4) for node, v in zip(NODES, fit_vc)}
    kick = kick_time(period)
    stop = stop_time(period)

    # LOCK RUN
    if args.lock:
        print(f"# {args.corner}: band {band}; lock run of {LOCK_RUN_CYCLES} cycles from the fit's lock point, "
              f"vc1 {fit_start['vc1']:.3f} V, vc2 {fit_start['vc2']:.3f} V, presets open")
        record = lock_run(spice.run_header(), spice.cells_netlist(), corner, args.corner, band, period, fit_start,
                          work)
        out = args.lock_out or lockstate.LOCKS / f"{args.corner}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(record, indent=1) + "\n")
        for node, value in record["summary"]["nodes"].items():
            print(f"# {node:<16} {value:.4f} V at {record['time'] * 1e9:g} ns")
        print(f"# lock run: {record['cpu_s']:.1f} s CPU, {len(record['state'])} nodes; wrote {out}")
        return

    # START FROM THE TRANSISTORS' SETTLED STATE
    # Every node of the lock run of make locks, refused when made on another circuit. From the
    # model's lock point (60 to 116 mV away) the quiet run was still settling through the kicks,
    # and the kicked run less the quiet one was a difference along a moving path; armed at the
    # transistors' lock from a few nodes, the detectors lost a reference edge
    # (doc/notes/loop-lock-start.md).
    if args.only != "step" or args.reuse:
        header = spice.run_header()
        cells = spice.cells_netlist()
        path = lockstate.LOCKS / f"{args.corner}.json"
        start = lockstate.committed(path, args.corner, FREF, band,
                                    closed_loop.circuit(header, cells, corner, band, period))
        print(f"# {args.corner}: band {band}; start from the settled state of make locks ({path.name}, "
              f"{len(start)} nodes), vc1 {start['xdll.vc1']:.4f} V, vc2 {start['xdll.vc2']:.4f} V, armed "
              f"(the fit's lock point is vc1 {fit_start['vc1']:.3f} V, vc2 {fit_start['vc2']:.3f} V); "
              f"{CHARGE * 1e15:.0f} fC on one node at {kick * 1e9:.1f} ns; stop {stop * 1e9:.0f} ns "
              f"({int(np.ceil(stop * FREF))} cycles)")

    # TRANSISTORS
    if args.only == "step" and not args.reuse:
        cpu = run_step(spice.run_header(), spice.cells_netlist(), corner, band, period, work / "step")
        (work / "step" / "cpu.txt").write_text(f"{cpu:.1f}\n")
        return
    runs = [args.only] if args.only else list(RUNS)
    if not args.reuse:
        work.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {name: pool.submit(run_deck, header, cells, corner, band, period, start, work / name,
                                         None if name == "quiet" else name) for name in runs}
            for name, future in futures.items():
                (work / name / "cpu.txt").write_text(f"{future.result():.1f}\n")
        if args.only:
            return
    data = {}
    for name in RUNS:
        path = work / name / "smallsignal.dat"
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run bench/smallsignal.py --corner {args.corner} first")
        data[name] = spice.read_wrdata(path)
        cpu = float((work / name / "cpu.txt").read_text())
        t = data[name]["time"]
        print(f"# {name} run: {t[-1] * 1e9:.1f} ns, {len(t)} time points, {cpu:.1f} s CPU")

    quiet = data["quiet"]
    refs = measure.rising_edges(quiet["time"], quiet["v(xdll.refr)"], vdd / 2)
    refs = refs[(refs > 0) & (refs < stop)]
    bounds = refs[refs + period <= min(d["time"][-1] for d in data.values())]
    centres = 0.5 * (bounds[1:] + bounds[:-1])
    # Each pump's own nodes are read in the run that kicked its control node.
    columns = [("vc1", "v(xdll.vc1)", "vc1"), ("vc2", "v(xdll.vc2)", "vc2")]
    columns += [(f"{node}{n}", f"v(xdll.xcp{n}.{node})", f"vc{n}") for n in (1, 2) for node in PUMP_NODES]
    differences = {label: measure.cycle_means(data[run]["time"], data[run][name], bounds)
                   - measure.cycle_means(quiet["time"], quiet[name], bounds) for label, name, run in columns}
    quiet_means = {label: measure.cycle_means(quiet["time"], quiet[name], bounds) for label, name, _ in columns[:2]}
    with open(work / "smallsignal_cycles.csv", "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["time_ns", "vc1_quiet_v", "vc2_quiet_v"] + [f"d{label}_mv" for label, _, _ in columns])
        for i, t in enumerate(centres):
            writer.writerow([f"{t * 1e9:.6g}", f"{quiet_means['vc1'][i]:.6g}", f"{quiet_means['vc2'][i]:.6g}"]
                            + [f"{differences[label][i] * 1e3:.6g}" for label, _, _ in columns])

    # RESPONSES SIDE BY SIDE
    # A model response that gives no rate leaves its figures out, and signoff fails their rows as
    # missing; the transistors' figures still print.
    kick_end = kick + pulse_width() + KICK_EDGE
    transistors = {node: kick_response(centres, differences[node], kick_end) for node in NODES}
    try:
        model = model_response(fit, FREF)
    except ValueError as why:
        model = None
        print(f"# model: no rate from its kicked response ({why})")
    # The quiet run's own lock is read at its end, and its drift from the start is printed: a
    # quiet run that moves through the kicks makes each difference one along a moving path.
    quiet_lock = {node: float(np.mean(quiet_means[node][-LOCK_CYCLES:])) for node in NODES}
    for node in NODES:
        early = quiet_means[node][(centres > kick) & (centres < kick + LOCK_CYCLES * period)]
        print(f"# quiet {node}: {start['xdll.' + node]:.4f} V at the start, {np.mean(early):.4f} V over the {LOCK_CYCLES} "
              f"cycles after the kick, {quiet_lock[node]:.4f} V over the last {LOCK_CYCLES}")
    model_lock = model_lock_point(fit, FREF)
    print(f"# quiet lock over its last {LOCK_CYCLES} cycles: vc1 {quiet_lock['vc1']:.3f} V, "
          f"vc2 {quiet_lock['vc2']:.3f} V; "
          f"model vc1 {model_lock['vc1']:.3f} V, vc2 {model_lock['vc2']:.3f} V")
    print("# node  run          step (mV)  rate (rad/s)  residual  undershoot  fast part")
    for node in NODES:
        runs = [("transistors", transistors[node])] + ([("model", model[node])] if model else [])
        for label, figures in runs:
            print(f"# {node}   {label:<11}  {figures['step'] * 1e3:9.2f}  {figures['rate']:12.3e}  "
                  f"{figures['residual'] * 100:7.1f}%  {figures['undershoot'] * 100:9.1f}%  "
                  f"{figures['fast_share'] * 100:8.1f}%")
    wn1, wn2 = transistors["vc1"]["rate"], transistors["vc2"]["rate"]
    rates = [("transistors", wn1, wn2)]
    if model:
        model_wn1, model_wn2 = model["vc1"]["rate"], model["vc2"]["rate"]
        rates.append(("model", model_wn1, model_wn2))
    for label, first, second in rates:
        print(f"# {label}: Q {np.sqrt(first / second):.3f}, fn {np.sqrt(first * second) / 2 / np.pi / 1e6:.2f} MHz")
    if model:
        label, share = worst_mismatch({"WN1": (wn1, model_wn1), "WN2": (wn2, model_wn2)})
        print(f"# worst rate: {label}, model {share * 100:+.1f}% against transistors")
    residual = max(transistors, key=lambda node: transistors[node]["residual"])
    undershoot = max(transistors, key=lambda node: transistors[node]["undershoot"])
    lock_node = max(NODES, key=lambda node: abs(model_lock[node] - quiet_lock[node]))
    print(f"# largest residual on {residual}, largest undershoot on {undershoot}, "
          f"lock point furthest from the model's on {lock_node}")
    print(f"wn1 = {wn1:.4g}")
    print(f"wn2 = {wn2:.4g}")
    print(f"q = {np.sqrt(wn1 / wn2):.4f}")
    print(f"fn_mhz = {np.sqrt(wn1 * wn2) / 2 / np.pi / 1e6:.4g}")
    print(f"residual_pct = {transistors[residual]['residual'] * 100:.2f}")
    print(f"undershoot_pct = {transistors[undershoot]['undershoot'] * 100:.2f}")
    if model:
        print(f"model_rate_error_pct = {abs(share) * 100:.2f}")
    print(f"model_lock_mv = {abs(model_lock[lock_node] - quiet_lock[lock_node]) * 1e3:.1f}")

    # STEP FROM THE PRESETS
    if (work / "step" / "loop.dat").is_file():
        measured, modelled = step_settling(fit, work / "step", vdd, band, period)
        difference = (modelled - measured) / measured * 100
        print(f"# step from the presets, {float((work / 'step' / 'cpu.txt').read_text()):.1f} s CPU: settling "
              f"transistors {measured * 1e9:.1f} ns, model {modelled * 1e9:.1f} ns ({difference:+.1f}%)")
        print(f"settling_error_pct = {abs(difference):.2f}")
    else:
        print(f"# no step run in {work / 'step'}: bench/smallsignal.py --corner {args.corner} --only step")


if __name__ == "__main__":
    main()
