#!/usr/bin/env python3
import argparse
import csv
import importlib.util
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.fit import load_fit  # noqa: E402
from model.loop import Loop  # noqa: E402
from sim import measure, spice  # noqa: E402

_spec = importlib.util.spec_from_file_location("bench_loop", ROOT / "bench" / "loop.py")
closed_loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(closed_loop)

FREF = 500e6
TRACE = ROOT / "build" / "logic" / "reset_to_lock" / "trace_500.csv"
FIT = ROOT / "model" / "fits" / "tt.json"
AFTER_LOCK = 150             # reference cycles run past the model's lock flag
EDGE = 100e-12
SETUP = 20e-12               # flags are read this long before the clk_div edge
CONTROLS = ("b0", "b1", "b2", "pre", "arm", "wide")
FLAGS = ("mhi", "mcen", "mlo", "v1hi", "v1lo", "v2hi", "v2lo", "early", "late", "rng")
NODE_FLAGS = ("v1hi", "v1lo", "v2hi", "v2lo")
TRACE_COLUMNS = ("cycle", "time_s", "rst_n", "band", "pre", "arm", "wide", "lock", "vc1", "vc2", "error_s")
SWITCH_AT = 100e-9
SWITCH_STOP = 200e-9
SWITCH_VC = 0.80             # near the transistor lock point of band 2 at tt
PUMP_NODES = ("xdll.ip1", "xdll.xcp1.nbias", "xdll.xcp2.nbias")
LOCK_COUNT = 16
LOSS_COUNT = 4
READ_CYCLES = 6


# CONTROLLER TRACE

def read_trace(path):
    """Rows of the controller's reset-to-lock trace, one a clk_div cycle, as numbers."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no trace; run python3 tb/run.py reset-to-lock model/fits/tt.json")
    with open(path) as f:
        reader = csv.DictReader(f)
        missing = [c for c in TRACE_COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for line, raw in enumerate(reader, start=2):
            try:
                row = {c: float(raw[c]) for c in TRACE_COLUMNS}
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: unreadable row")
            for c in ("cycle", "rst_n", "band", "pre", "arm", "wide", "lock"):
                row[c] = int(row[c])
            rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two cycles")
    if [r["cycle"] for r in rows] != list(range(len(rows))):
        raise ValueError(f"{path}: cycles not numbered from 0 in order")
    times = np.array([r["time_s"] for r in rows])
    spacing = np.diff(times)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-3 * spacing.mean():
        raise ValueError(f"{path}: clk_div cycles not evenly spaced")
    if not any(r["lock"] for r in rows):
        raise ValueError(f"{path}: the lock flag never rises")
    return rows


def control_levels(row):
    band = row["band"]
    return {"b0": band & 1, "b1": band >> 1 & 1, "b2": band >> 2 & 1,
            "pre": row["pre"], "arm": row["arm"], "wide": row["wide"]}


def control_sources(rows, vdd, edge=EDGE):
    """One PWL a controller output, stepping with a linear edge at each clk_div time where the
    trace changes it."""
    sources = {}
    for name in CONTROLS:
        level = control_levels(rows[0])[name]
        points = [(0.0, level)]
        for row in rows[1:]:
            new = control_levels(row)[name]
            if new != level:
                points += [(row["time_s"], level), (row["time_s"] + edge, new)]
                level = new
        sources[name] = "pwl(" + " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in points) + ")"
    return sources


# DECK

def rework(deck, lines=None, control=None):
    """Deck of bench/loop.py with whole lines replaced, each found by its first word, and the
    .control block replaced."""
    rows = deck.splitlines()
    for first, new in (lines or {}).items():
        hits = [i for i, row in enumerate(rows) if row.split(" ", 1)[0] == first]
        if len(hits) != 1:
            raise spice.SpiceError(f"{first}: {len(hits)} lines in the loop deck, one expected")
        rows[hits[0]] = new
    if control is not None:
        starts = [i for i, row in enumerate(rows) if row.strip() == ".control"]
        ends = [i for i, row in enumerate(rows) if row.strip() == ".endc"]
        if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
            raise spice.SpiceError("the loop deck has no single .control block")
        rows[starts[0] + 1:ends[0]] = ["set num_threads=1"] + list(control)
    return "\n".join(rows) + "\n"


SAVED = ("xdll.refr", "xdll.outr", "xdll.vc1", "xdll.vc2", "early", "late", "clk_div", "mhi", "mcen", "mlo",
         "v1hi", "v1lo", "v2hi", "v2lo", "rng", "wide", "arm", "b1")


def deck(header, cells, corner, rows, period, stop, operating_point=False):
    base = closed_loop.deck(header, cells, corner, 0, period, 1, closed_loop.STEP,
                            operating_point=operating_point)
    sources = {f"v{name}_src": f"v{name}_src {name}_src 0 {source}"
               for name, source in control_sources(rows, corner["vdd"]).items()}
    if operating_point:
        return rework(base, sources)
    control = ["set wr_singlescale",
               "set wr_vecnames",
               "save " + " ".join(SAVED) + " i(vdd) i(vddl)",
               f"tran {closed_loop.STEP} {stop}",
               "wrdata coldstart.dat " + " ".join(f"v({name})" for name in SAVED) + " i(vdd) i(vddl)",
               "rusage time"]
    return rework(base, sources, control)


def switch_deck(header, cells, corner, band, period):
    """The loop started near lock with the presets open and wide high, which falls at SWITCH_AT."""
    vdd = corner["vdd"]
    cycles = int(np.ceil((SWITCH_STOP - closed_loop.START_AT) / period))
    base = closed_loop.deck(header, cells, corner, band, period, cycles, closed_loop.STEP, start_vc=SWITCH_VC)
    saved = ("xdll.refr", "xdll.outr", "xdll.vc1", "xdll.vc2") + PUMP_NODES
    wide = f"vwide_src wide_src 0 pwl(0 {vdd} {SWITCH_AT:.6g} {vdd} {SWITCH_AT + EDGE:.6g} 0)"
    control = ["set wr_singlescale",
               "set wr_vecnames",
               "save " + " ".join(saved),
               f"tran {closed_loop.STEP} {SWITCH_STOP}",
               "wrdata switch.dat " + " ".join(f"v({name})" for name in saved),
               "rusage time"]
    return rework(base, {"vwide_src": wide}, control)


def switch_run(work, band, period, vdd, reuse):
    """Pump bias nodes and both control nodes, as cycle means, around the drop of wide."""
    work = Path(work)
    if not reuse:
        corner = spice.run_corner()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(switch_deck(spice.run_header(), spice.cells_netlist(), corner, band, period), work, "switch")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        (work / "switch_cpu.txt").write_text(f"{(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}\n")
    data = spice.read_wrdata(work / "switch.dat")
    t = data["time"]
    refs = measure.rising_edges(t, data["v(xdll.refr)"], vdd / 2)
    times, errors = measure.phase_errors(refs, measure.rising_edges(t, data["v(xdll.outr)"], vdd / 2), period)
    nodes = ("xdll.vc1", "xdll.vc2") + PUMP_NODES
    means = {node: cycle_means(t, data[f"v({node})"], refs) for node in nodes}
    print(f"# wide falls at {SWITCH_AT * 1e9:.0f} ns, start {SWITCH_VC:.2f} V in band {band}; "
          f"{float((work / 'switch_cpu.txt').read_text()):.1f} s CPU")
    print("# time_ns error_ps " + " ".join(node.replace("xdll.", "") for node in nodes) + " (cycle means, V)")
    for k, edge in enumerate(refs[:-1]):
        if SWITCH_AT - 4 * period <= edge <= SWITCH_AT + 30 * period:
            error = errors[np.argmin(np.abs(times - edge))]
            print(f"# {edge * 1e9:7.1f} {error * 1e12:7.1f} " + " ".join(f"{means[n][k]:.4f}" for n in nodes))


# SAMPLES AT CLK_DIV

def flag_samples(t, waves, clock, vdd, names=FLAGS, setup=SETUP):
    """Each flag as logic at every rising clk_div edge, read setup before the edge as the
    controller's flops would see it. Returns the edge times and one 0/1 vector a flag."""
    level = vdd / 2
    edges = measure.rising_edges(t, clock, level)
    edges = edges[edges - setup >= t[0]]
    if edges.size == 0:
        raise ValueError("no clk_div edge inside the run")
    read = {}
    for name in names:
        if name not in waves:
            raise ValueError(f"no wave for {name}")
        read[name] = (measure.sample_at(t, waves[name], edges - setup) > level).astype(int)
    return edges, read


def pair_cycles(model_times, edges, spacing):
    """Index into edges of the clk_div edge nearest each model cycle, -1 where none lies within
    half a clk_div period."""
    model_times = np.asarray(model_times, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no clk_div edges")
    after = np.clip(np.searchsorted(edges, model_times), 0, edges.size - 1)
    before = np.clip(after - 1, 0, edges.size - 1)
    nearest = np.where(np.abs(edges[before] - model_times) < np.abs(edges[after] - model_times), before, after)
    return np.where(np.abs(edges[nearest] - model_times) < spacing / 2, nearest, -1)


def cycle_means(t, v, edges):
    """Mean of v over each interval between consecutive edges, one value fewer than edges."""
    t, v = measure._trace(t, v)
    edges = measure._increasing(measure._vector(edges, "edges"), "edges")
    if edges.size < 2:
        raise ValueError("two edges at least are needed")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("edges outside the trace")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))

    def integral(x):
        k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
        vx = np.interp(x, t, v)
        return area[k] + 0.5 * (v[k] + vx) * (x - t[k])

    whole = integral(edges)
    return np.diff(whole) / np.diff(edges)


# CONTROLLER ON SAMPLED INPUTS

def good(inputs):
    return int(not inputs["early"] and not inputs["late"] and not any(inputs[n] for n in NODE_FLAGS))


def search_read(inputs, band, last_high):
    """One read of the band search with the override off: (band, last_high, state) after it."""
    node_out = any(inputs[n] for n in NODE_FLAGS)
    if inputs["mhi"] and band == 7:
        return band, last_high, "park"
    if (inputs["mhi"] or inputs["mcen"]) and band != 7:
        return band + 1, bool(inputs["mhi"]), "search"
    if inputs["mlo"] and band != 0:
        return (band if last_high else band - 1), last_high, "track"
    if inputs["mlo"] and node_out:
        return band, last_high, "park"
    return band, last_high, "track"


def controller(inputs, released, lock_count=LOCK_COUNT, loss_count=LOSS_COUNT):
    """The sequencer and lock counter of rtl/ on a list of sampled inputs, one a clk_div edge,
    with rst_n high from edge `released` on. Returns per edge the band, arm, lock, state, a
    note of each decision, and the good and miss runs."""
    # The reset synchroniser holds the core for two more edges.
    active = released + 2
    state, band, arm, timer, last_high = "preset", 0, 0, 0, False
    last_band, good_run, miss_run, lock = 0, 0, 0, 0
    out = []
    for cycle, sample in enumerate(inputs):
        note = ""
        clear = not arm or band != last_band
        tracking = state == "track"
        is_good = good(sample)
        last_band = band

        # LOCK COUNTER
        if cycle >= active:
            if clear:
                good_run, miss_run, lock = 0, 0, 0
            elif not lock:
                miss_run = 0
                good_run = good_run + 1 if is_good else 0
                if tracking and is_good and good_run >= lock_count:
                    lock = 1
                    note = "lock"
            elif is_good:
                miss_run = 0
            elif miss_run + 1 >= loss_count:
                lock, good_run, miss_run = 0, 0, 0
                note = "lost"
            else:
                miss_run += 1

        # SEQUENCER
        if cycle < active:
            pass
        elif state == "preset":
            state = "range"
        elif state == "range":
            if sample["rng"]:
                arm, timer, state = 1, 0, "search"
                note = "arm"
            else:
                state, note = "park", "out of band high"
        elif state == "search":
            if timer != READ_CYCLES - 1:
                timer += 1
            else:
                timer = 0
                before = band
                band, last_high, state = search_read(sample, band, last_high)
                note = {"search": f"band {before} to {band}", "park": "out of band",
                        "track": f"track in band {band}"}[state]
        out.append({"band": band, "arm": arm, "lock": lock, "note": note, "good": is_good,
                    "good_run": good_run, "miss_run": miss_run, "state": state})
    return out


def lock_on_samples(goods, clears, tracking, lock_count=LOCK_COUNT):
    """First edge at which the lock counter raises the flag on the given good samples, with the
    count cleared and enabled on the given schedule; None if it never does."""
    goods, clears, tracking = (np.asarray(a, dtype=bool) for a in (goods, clears, tracking))
    if not goods.size == clears.size == tracking.size:
        raise ValueError("goods, clears and tracking differ in length")
    if goods.size == 0:
        raise ValueError("no samples")
    run = 0
    for cycle, (ok, clear, enabled) in enumerate(zip(goods, clears, tracking)):
        if clear:
            run = 0
            continue
        run = run + 1 if ok else 0
        if enabled and ok and run >= lock_count:
            return cycle
    return None


def longest_run(values):
    """Longest run of true values."""
    values = np.asarray(values, dtype=bool)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("need a non-empty vector")
    best = run = 0
    for value in values:
        run = run + 1 if value else 0
        best = max(best, run)
    return best


# STEP AT THE SWITCH

def step_at(times, values, at, span=8, tail=32):
    """Level over the last span samples before time at, the settled level over the last tail
    samples of the run, the step between them and the sample after at that lies furthest from
    the level before (signed, as a departure from it)."""
    times = measure._increasing(measure._vector(times, "times"), "times")
    values = measure._vector(values, "values")
    measure._same_length(times=times, values=values)
    if not np.isfinite(at):
        raise ValueError("at: NaN or inf")
    before = np.flatnonzero(times < at)
    after = np.flatnonzero(times >= at)
    if before.size < span:
        raise ValueError(f"{before.size} samples before the switch, {span} needed")
    if after.size < tail:
        raise ValueError(f"{after.size} samples after the switch, {tail} needed")
    level = float(values[before[-span:]].mean())
    settled = float(values[-tail:].mean())
    departures = values[after] - level
    peak = float(departures[np.argmax(np.abs(departures))])
    return {"before": level, "after": settled, "step": settled - level, "peak": peak}


# MODEL REPLAY

def replay(fit, rows, period, stop):
    """The model stepped by the trace's controller outputs and held at its last row until stop.
    Returns the model's inputs and nodes at each clk_div edge and its per-reference-cycle run."""
    loop = Loop(fit, 1 / period)
    loop.record = True
    spacing = rows[1]["time_s"] - rows[0]["time_s"]
    count = int(np.floor((stop - rows[0]["time_s"]) / spacing))
    samples = []
    for cycle in range(count):
        row = rows[min(cycle, len(rows) - 1)]
        if cycle < len(rows):
            drift = max(abs(loop.vc1 - row["vc1"]), abs(loop.vc2 - row["vc2"]))
            if drift > 2e-5 or abs(loop.time - row["time_s"]) > 1e-13:
                raise ValueError(f"model replay leaves the trace at cycle {cycle} ({drift * 1e3:.2f} mV): "
                                 f"the trace is not of this fit")
        inputs = loop.outputs()
        samples.append({"time": loop.time, "vc1": loop.vc1, "vc2": loop.vc2, **inputs})
        loop.step(row["band"], row["pre"], row["arm"], row["wide"])
    refs = np.array(loop.ref_times)
    times, errors = measure.phase_errors(refs, np.array(loop.out_times), period)
    index = np.searchsorted(refs, times)
    nodes = np.array(loop.vc_samples)[index]
    cycles = {"time": times, "error": errors, "vc1": nodes[:, 0], "vc2": nodes[:, 1]}
    return samples, cycles


# REPORT

def write_samples(path, cycles, model, transistor, edges, pairs, vc1, vc2):
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["cycle", "model_time_ns", "edge_ns", "model_vc1", "model_vc2", "vc1", "vc2"]
                        + [f"model_{n}" for n in FLAGS] + list(FLAGS))
        for cycle in cycles:
            index = pairs[cycle]
            writer.writerow([cycle, f"{model[cycle]['time'] * 1e9:.3f}", f"{edges[index] * 1e9:.3f}",
                             f"{model[cycle]['vc1']:.4f}", f"{model[cycle]['vc2']:.4f}",
                             f"{vc1[index]:.4f}", f"{vc2[index]:.4f}"]
                            + [model[cycle][n] for n in FLAGS] + [transistor[n][index] for n in FLAGS])


def write_cycles(path, series):
    columns = [("time_ns", "time", 1e9), ("error_ps", "error", 1e12), ("vc1_v", "vc1", 1), ("vc2_v", "vc2", 1),
               ("vc1_mean_v", "vc1_mean", 1), ("vc2_mean_v", "vc2_mean", 1), ("early", "early", 1),
               ("late", "late", 1)]
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow([c[0] for c in columns])
        for row in zip(*(np.asarray(series[c[1]]) * c[2] for c in columns)):
            writer.writerow([f"{v:.6g}" for v in row])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trace", type=Path, default=TRACE)
    parser.add_argument("--fit", type=Path, default=FIT)
    parser.add_argument("--after-lock", type=int, default=AFTER_LOCK,
                        help="reference cycles run past the model's lock flag")
    parser.add_argument("--stop", type=float, default=None, help="end the transient here instead (s)")
    parser.add_argument("--reuse", action="store_true", help="measure the last run's data again")
    parser.add_argument("--switch", action="store_true",
                        help="only the drop of wide near lock, with the pump bias nodes")
    args = parser.parse_args()

    corner = spice.run_corner()
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    if name != "tt":
        raise SystemExit(f"the trace is of tt, not {name}")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "coldstart" / name)
    work.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    period = 1 / FREF

    rows = read_trace(args.trace)
    if args.switch:
        band = next(r["band"] for r in rows if r["lock"])
        switch_run(work / "switch", band, period, vdd, args.reuse)
        return
    fit = load_fit(args.fit)
    spacing = rows[1]["time_s"] - rows[0]["time_s"]
    lock_row = next(r for r in rows if r["lock"])
    released = next(r["cycle"] for r in rows if r["rst_n"])
    switch = lock_row["time_s"]
    stop = args.stop if args.stop else switch + args.after_lock * period
    print(f"# trace {args.trace}: released at cycle {released}, model lock flag at cycle {lock_row['cycle']} "
          f"({switch * 1e9:.1f} ns), band {lock_row['band']}; run to {stop * 1e9:.1f} ns")

    # MODEL ON THE TRACE'S CONTROLS
    model, model_cycles = replay(fit, rows, period, stop)
    closed_loop.write_cycles(work / "model_cycles.csv", model_cycles)
    replayed = controller(model, released)
    bands = [s["band"] for s in replayed[:len(rows)]]
    locks = [s["lock"] for s in replayed[:len(rows)]]
    if bands != [r["band"] for r in rows] or locks != [r["lock"] for r in rows]:
        raise SystemExit("the controller replayed on the model's inputs does not give the trace's band and lock")
    print(f"# model reset to lock: {(switch - rows[released]['time_s']) * 1e6:.3f} us "
          f"({lock_row['cycle'] - released} clk_div cycles)")

    # TRANSISTORS
    if not args.reuse:
        header = spice.run_header()
        cells = spice.cells_netlist()
        spice.run(deck(header, cells, corner, rows, period, stop, operating_point=True), work, "op")
        closed_loop.check_operating_point(work / "op.txt", vdd)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(deck(header, cells, corner, rows, period, stop), work, "coldstart")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        (work / "cpu.txt").write_text(f"{cpu:.1f}\n")
    cpu = float((work / "cpu.txt").read_text())
    data = spice.read_wrdata(work / "coldstart.dat")
    t = data["time"]
    print(f"# transistor run: {t[-1] * 1e9:.1f} ns, {len(t)} time points, {cpu:.1f} s CPU "
          f"({cpu / (t[-1] * FREF):.2f} s a reference cycle)")

    result, series = closed_loop.figures(data, vdd, period, 0.0)

    # The varactors kick both nodes at every cell's edge, by tens of mV within a cycle, so a
    # node is compared by its mean over the reference cycle and not by its value at refr's edge.
    refs = measure.rising_edges(t, data["v(xdll.refr)"], vdd / 2)
    index = np.searchsorted(refs, series["time"])
    keep = index < refs.size - 1
    series = {key: value[keep] for key, value in series.items()}
    for node in ("vc1", "vc2"):
        series[f"{node}_mean"] = cycle_means(t, data[f"v(xdll.{node})"], refs)[index[keep]]
    write_cycles(work / "coldstart_cycles.csv", series)

    # FLAGS AT CLK_DIV
    waves = {n: data[f"v({n})"] for n in FLAGS}
    edges, flags = flag_samples(t, waves, data["v(clk_div)"], vdd)
    vc1 = measure.sample_at(t, data["v(xdll.vc1)"], edges - SETUP)
    vc2 = measure.sample_at(t, data["v(xdll.vc2)"], edges - SETUP)
    pairs = pair_cycles([s["time"] for s in model], edges, spacing)
    offsets = edges[pairs[pairs >= 0]] - np.array([s["time"] for s in model])[pairs >= 0]
    print(f"# clk_div edges on transistors lie {offsets.min() * 1e9:+.3f} to {offsets.max() * 1e9:+.3f} ns "
          f"from the model's")
    paired = [c for c in range(len(model)) if pairs[c] >= 0]
    write_samples(work / "clkdiv_samples.csv", paired, model, flags, edges, pairs, vc1, vc2)

    transistor = [{n: int(flags[n][pairs[c]]) for n in FLAGS} if pairs[c] >= 0 else None
                  for c in range(len(model))]

    # INPUT BY INPUT
    print("# inputs that differ from the model's at the same clk_div cycle (cycle: flag model/transistors)")
    for cycle in paired:
        differ = [f"{n} {model[cycle][n]}/{transistor[cycle][n]}" for n in FLAGS
                  if model[cycle][n] != transistor[cycle][n]]
        if differ:
            print(f"#   {cycle}: " + ", ".join(differ))

    # wincmp latches at each clk_div edge, so the controller reads the flags of the edge before
    print("# wincmp flags evaluated at the same clk_div cycle, read one cycle later (cycle: flag model/transistors)")
    for cycle in paired:
        if cycle + 1 >= len(model) or transistor[cycle + 1] is None:
            continue
        differ = [f"{n} {model[cycle][n]}/{transistor[cycle + 1][n]}" for n in FLAGS[:7]
                  if model[cycle][n] != transistor[cycle + 1][n]]
        if differ:
            print(f"#   {cycle}: " + ", ".join(differ) + f" (model vc {model[cycle]['vc1']:.3f}, "
                  f"{model[cycle]['vc2']:.3f} V; transistors {vc1[pairs[cycle]]:.3f}, {vc2[pairs[cycle]]:.3f} V)")

    # DECISIONS
    first = paired[0]
    if first > released:
        raise SystemExit(f"no transistor clk_div edge for cycles {released} to {first - 1}")
    filled = [transistor[c] if transistor[c] is not None else model[c] for c in range(len(model))]
    decided = controller(filled, released)
    for cycle, (m, d) in enumerate(zip(replayed, decided)):
        if m["note"] != d["note"] and (m["note"] or d["note"]):
            print(f"# decision at cycle {cycle}: model '{m['note'] or 'none'}', transistors '{d['note'] or 'none'}'")
    diverged = next((c for c, (m, d) in enumerate(zip(replayed, decided))
                     if (m["band"], m["arm"]) != (d["band"], d["arm"])), None)
    if diverged is None:
        print("# the controller on transistor samples drives the same band and arm as on the model's")
    else:
        print(f"# the controller on transistor samples leaves the model's band and arm at cycle {diverged}")

    # LOCK ON TRANSISTOR SAMPLES
    # The count runs on the trace's schedule, which is the controller's as long as the
    # decisions agree.
    clears = [not replayed[c - 1]["arm"] or (c >= 2 and replayed[c - 1]["band"] != replayed[c - 2]["band"])
              if c >= 1 else True for c in range(len(model))]
    tracking = [c >= 1 and replayed[c - 1]["state"] == "track" for c in range(len(model))]
    goods = [good(filled[c]) for c in range(len(model))]
    lock_cycle = lock_on_samples(goods, clears, tracking)
    if lock_cycle is None:
        print("# lock counter on transistor samples: no lock in the run")
        print("transistor_lock = 0")
    else:
        took = model[lock_cycle]["time"] - rows[released]["time_s"]
        print(f"# reset to lock: transistors {took * 1e6:.3f} us ({lock_cycle - released} clk_div cycles), "
              f"model {(switch - rows[released]['time_s']) * 1e6:.3f} us ({lock_row['cycle'] - released})")
        print("transistor_lock = 1")
        print(f"reset_to_lock_us = {took * 1e6:.3f}")

    # HOLD THROUGH THE SWITCH
    window = fit["lksamp_window"]
    later = [c for c in paired if c >= lock_row["cycle"]]
    misses = [not good(transistor[c]) for c in later]
    outside = (series["time"] >= switch) & ((series["error"] < window[0]) | (series["error"] > window[1]))
    nodes = series["time"] >= switch
    since = t >= switch
    low = min(data["v(xdll.vc1)"][since].min(), data["v(xdll.vc2)"][since].min())
    high = max(data["v(xdll.vc1)"][since].max(), data["v(xdll.vc2)"][since].max())
    longest = longest_run(misses) if misses else 0
    print(f"# after the switch at {switch * 1e9:.1f} ns: {int(outside.sum())} of {int(nodes.sum())} reference "
          f"cycles outside lksamp's window ({window[0] * 1e12:.0f} to {window[1] * 1e12:.0f} ps), nodes within "
          f"{low:.3f} to {high:.3f} V, {sum(misses)} bad clk_div samples of {len(later)}, longest run {longest}")
    held = int(lock_cycle is not None and not outside.any() and low >= 0.4 and high <= 1.4 and longest < LOSS_COUNT)
    print(f"lock_held = {held}")
    for what, scale, unit in (("vc1", 1e3, "mV"), ("vc2", 1e3, "mV"), ("error", 1e12, "ps")):
        for label, cycles in (("transistors", series), ("model", model_cycles)):
            name = what + "_mean" if label == "transistors" and what != "error" else what
            s = step_at(cycles["time"], cycles[name], switch)
            print(f"# {what} at the switch, {label}: {s['before'] * scale:.2f} before, {s['after'] * scale:.2f} "
                  f"settled, step {s['step'] * scale:+.2f} {unit}, furthest {s['peak'] * scale:+.2f} {unit}")
    print(f"# last 32 cycles: error {result['mean_error_ps']:+.2f} ps mean, {result['error_pp_ps']:.2f} ps p-p, "
          f"locked = {result['locked']}, power {result['power_mw']:.3f} mW")
    print(f"ngspice_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
