#!/usr/bin/env python3
import argparse
import csv
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.fit import load_fit  # noqa: E402
from model.loop import Loop  # noqa: E402
from sim import closedloop as closed_loop  # noqa: E402
from sim import measure, spice  # noqa: E402


FREF = 500e6
CORNERS = ("tt", "ss_hot", "ff_cold")
WRAPPER = ROOT / "bench" / "coldstart_ctrl.sv"
AFTER_LOCK = 80              # reference cycles run past the lock flag
CYCLE_LIMIT = 600            # reference cycles at most, locked or not
EDGE = 100e-12
SETUP = 20e-12               # flags are read this long before the clk_div edge
CLOCK_DELAY = 1e-12
OUTPUT_DELAY = 300e-12       # clock to output of the controller's flops
RELEASE = 40e-9              # rst_n is taken on the first falling clk_div edge after this
CONTROLS = ("b2", "b1", "b0", "pre", "arm", "wide")
FLAGS = ("mhi", "mcen", "mlo", "v1hi", "v1lo", "v2hi", "v2lo", "early", "late", "rng")
NODE_FLAGS = ("v1hi", "v1lo", "v2hi", "v2lo")
CONTROLLER_INPUTS = ("clk_div", "rst_n", "miss") + FLAGS
CONTROLLER_OUTPUTS = CONTROLS + ("lock", "low", "high", "rst")
MONITORS = ("lock", "low", "high", "rst")
WRAPPER_NAMES = {"band": ("b2", "b1", "b0"), "out_of_band_low": ("low",), "out_of_band_high": ("high",),
                 "rst_n": ("rst",)}
TRACE_COLUMNS = ("cycle", "time_s", "rst_n", "band", "pre", "arm", "wide", "lock", "vc1", "vc2", "error_s")
SWITCH_AT = 100e-9
SWITCH_STOP = 200e-9
SWITCH_VC = 0.80             # near the transistor lock point of band 2 at tt
PUMP_NODES = ("xdll.ip1", "xdll.xcp1.nbias", "xdll.xcp2.nbias")
LOSS_COUNT = 4


# MODEL TRACE

def read_trace(path):
    """Rows of the controller's reset-to-lock trace around the model, one a clk_div cycle, as numbers."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no trace; run make coldstart, which writes it with tb/run.py reset-to-lock")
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


def model_run(fit, rows, period, stop):
    """The model stepped by the trace's controller outputs and held at its last row until stop,
    one row a reference cycle."""
    loop = Loop(fit, 1 / period)
    loop.record = True
    spacing = rows[1]["time_s"] - rows[0]["time_s"]
    count = int(np.floor((stop - rows[0]["time_s"]) / spacing))
    for cycle in range(count):
        row = rows[min(cycle, len(rows) - 1)]
        if cycle < len(rows):
            drift = max(abs(loop.vc1 - row["vc1"]), abs(loop.vc2 - row["vc2"]))
            if drift > 2e-5 or abs(loop.time - row["time_s"]) > 1e-13:
                raise ValueError(f"the model leaves the trace at cycle {cycle} ({drift * 1e3:.2f} mV): "
                                 f"the trace is not of this fit")
        loop.step(row["band"], row["pre"], row["arm"], row["wide"])
    refs = np.array(loop.ref_times)
    times, errors = measure.phase_errors(refs, np.array(loop.out_times), period)
    nodes = np.array(loop.vc_samples)[np.searchsorted(refs, times)]
    return {"time": times, "error": errors, "vc1": nodes[:, 0], "vc2": nodes[:, 1]}


# CONTROLLER IN ICARUS

def build_controller(work):
    """The wrapper and rtl/ compiled for ivlng into work/controller.vvp."""
    if shutil.which("iverilog") is None:
        raise spice.SpiceError("iverilog is not on the PATH")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise spice.SpiceError("no SystemVerilog sources in rtl/")
    check_wrapper(WRAPPER.read_text())
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    # The wrapper goes first so that its timescale holds for the files after it.
    command = ["iverilog", "-g2012", "-s", "coldstart_ctrl", "-o", str(work / "controller.vvp"), str(WRAPPER)]
    proc = subprocess.run(command + [str(s) for s in sources], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (work / "iverilog.log").write_text(proc.stdout)
    if proc.returncode != 0:
        raise spice.SpiceError(f"iverilog failed; see {work / 'iverilog.log'}")
    return work / "controller.vvp"


def wrapper_pins(text):
    """Names in the input and output concatenations of the wrapper, in order."""
    found = {}
    for vector, pattern in (("in", r"assign\s*\{([^}]*)\}\s*=\s*pins_in\s*;"),
                            ("out", r"assign\s+pins_out\s*=\s*\{([^}]*)\}\s*;")):
        hits = re.findall(pattern, text)
        if len(hits) != 1:
            raise ValueError(f"the wrapper has {len(hits)} assignments of pins_{vector}, one expected")
        found[vector] = tuple(name.strip() for name in hits[0].split(","))
    return found["in"], found["out"]


def check_wrapper(text):
    """Fail unless the wrapper's pin vectors list the deck's bridge nodes in the same order."""
    inputs, outputs = wrapper_pins(text)
    if inputs != CONTROLLER_INPUTS:
        raise ValueError(f"the wrapper reads {', '.join(inputs)}; the deck drives {', '.join(CONTROLLER_INPUTS)}")
    named = tuple(WRAPPER_NAMES.get(name, (name,)) for name in outputs)
    flat = tuple(pin for group in named for pin in group)
    if flat != CONTROLLER_OUTPUTS:
        raise ValueError(f"the wrapper drives {', '.join(flat)}; the deck reads {', '.join(CONTROLLER_OUTPUTS)}")


def controller_block(vdd, program="controller.vvp"):
    """The controller in d_cosim, fed by bridges from the transistor flags and driving the
    buffer inputs b0_src to wide_src, with lock, the out-of-band flags and rst_n on monitor nodes."""
    level = vdd / 2
    inputs = " ".join(f"d_{name}" for name in CONTROLLER_INPUTS)
    outputs = " ".join(f"d_{name}" for name in CONTROLLER_OUTPUTS)
    analog = " ".join(f"{name}_src" if name in CONTROLS else f"{name}_pin" for name in CONTROLLER_OUTPUTS)
    flags = " ".join(("miss",) + FLAGS)
    return "\n".join([
        "* CONTROLLER IN ICARUS",
        f"vrelease release 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + EDGE:.6g} {vdd})",
        "abridge_clock [clk_div release] [d_clk_div d_release] clock_bridge",
        f".model clock_bridge adc_bridge in_low={level} in_high={level} rise_delay={CLOCK_DELAY:.3g} "
        f"fall_delay={CLOCK_DELAY:.3g}",
        # Each flag reaches the controller SETUP later than clk_div, so a flop reads it as it was
        # SETUP before the edge.
        f"abridge_flags [{flags}] [" + " ".join(f"d_{n}" for n in ("miss",) + FLAGS) + "] flag_bridge",
        f".model flag_bridge adc_bridge in_low={level} in_high={level} rise_delay={CLOCK_DELAY + SETUP:.3g} "
        f"fall_delay={CLOCK_DELAY + SETUP:.3g}",
        "arelease d_release ~d_clk_div null null d_rst_n null release_flop",
        f".model release_flop d_dff clk_delay={CLOCK_DELAY:.3g} set_delay={CLOCK_DELAY:.3g} "
        f"reset_delay={CLOCK_DELAY:.3g} rise_delay={CLOCK_DELAY:.3g} fall_delay={CLOCK_DELAY:.3g} ic=0",
        f"actrl [{inputs}] [{outputs}] controller",
        f".model controller d_cosim simulation=\"ivlng\" sim_args=[\"{program}\"] delay={OUTPUT_DELAY:.3g}",
        f"adrive [{outputs}] [{analog}] drive_bridge",
        f".model drive_bridge dac_bridge out_low=0 out_high={vdd} out_undef={level} t_rise={EDGE:.3g} "
        f"t_fall={EDGE:.3g}",
    ])


# DECK

SAVED = ("xdll.refr", "xdll.outr", "xdll.vc1", "xdll.vc2", "clk_div", "miss") + FLAGS + CONTROLS \
    + tuple(f"{name}_pin" for name in MONITORS)


def deck(header, cells, corner, period, limit, after, operating_point=False):
    """The loop deck from power-up with the controller in d_cosim in place of the six sources.
    The transient stops `after` past the rise of lock, or at `limit`."""
    vdd = corner["vdd"]
    base = closed_loop.deck(header, cells, corner, 0, period, 1, closed_loop.STEP,
                            operating_point=operating_point)
    if operating_point:
        # d_cosim starts every output low, so the transient's operating point has the presets
        # open and band 0 until the reset state arrives OUTPUT_DELAY later. The check sees the same.
        return closed_loop.rework(base, {f"v{name}_src": f"v{name}_src {name}_src 0 0" for name in CONTROLS})
    sources = {f"v{name}_src": None for name in CONTROLS}
    sources["vb0_src"] = controller_block(vdd)
    control = ["set wr_singlescale",
               "set wr_vecnames",
               "save " + " ".join(SAVED) + " i(vdd) i(vddl)",
               f"stop when v(lock_pin) > {vdd / 2}",
               f"tran {closed_loop.STEP} {limit:.6g}",
               "let stopped = time[length(time) - 1]",
               f"if stopped < {limit * (1 - 1e-6):.6g}",
               "  delete all",
               f"  let finish = stopped + {after:.6g}",
               "  stop when time > $&finish",
               "  resume",
               "end",
               "wrdata coldstart.dat " + " ".join(f"v({name})" for name in SAVED) + " i(vdd) i(vddl)",
               "rusage time"]
    return closed_loop.rework(base, sources, control)


def switch_deck(header, cells, corner, band, period, operating_point=False):
    """The loop started near lock with the presets open and wide high, which falls at SWITCH_AT."""
    vdd = corner["vdd"]
    cycles = int(np.ceil((SWITCH_STOP - closed_loop.START_AT) / period))
    base = closed_loop.deck(header, cells, corner, band, period, cycles, closed_loop.STEP, start_vc=SWITCH_VC,
                            operating_point=operating_point)
    wide = f"vwide_src wide_src 0 pwl(0 {vdd} {SWITCH_AT:.6g} {vdd} {SWITCH_AT + EDGE:.6g} 0)"
    if operating_point:
        return closed_loop.rework(base, {"vwide_src": wide})
    saved = ("xdll.refr", "xdll.outr", "xdll.vc1", "xdll.vc2") + PUMP_NODES
    control = ["set wr_singlescale",
               "set wr_vecnames",
               "save " + " ".join(saved),
               f"tran {closed_loop.STEP} {SWITCH_STOP}",
               "wrdata switch.dat " + " ".join(f"v({name})" for name in saved),
               "rusage time"]
    return closed_loop.rework(base, {"vwide_src": wide}, control)


def transient(operating_point, deck_text, work, name, vdd, reuse=False, progress=None):
    """Operating-point check, then the transient with its CPU time kept beside the data; progress,
    a spice.Progress, prints the transient's simulated time as it runs."""
    work = Path(work)
    if not reuse:
        spice.run(operating_point, work, f"{name}_op")
        closed_loop.check_operating_point(work / "op.txt", vdd)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(deck_text, work, name, progress=progress)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        (work / f"{name}_cpu.txt").write_text(f"{cpu:.1f}\n")
    return float((work / f"{name}_cpu.txt").read_text())


def switch_run(work, band, period, corner, reuse):
    """Pump bias nodes and both control nodes, as cycle means, around the drop of wide."""
    vdd = corner["vdd"]
    if reuse:
        cpu = transient(None, None, work, "switch", vdd, reuse=True)
    else:
        header, cells = spice.run_header(), spice.cells_netlist()
        cpu = transient(switch_deck(header, cells, corner, band, period, operating_point=True),
                        switch_deck(header, cells, corner, band, period), work, "switch", vdd,
                        progress=spice.Progress(f"coldstart {corner['name']} switch", SWITCH_STOP))
    data = spice.read_wrdata(Path(work) / "switch.dat")
    t = data["time"]
    refs = measure.rising_edges(t, data["v(xdll.refr)"], vdd / 2)
    times, errors = measure.phase_errors(refs, measure.rising_edges(t, data["v(xdll.outr)"], vdd / 2), period)
    nodes = ("xdll.vc1", "xdll.vc2") + PUMP_NODES
    means = {node: measure.cycle_means(t, data[f"v({node})"], refs) for node in nodes}
    print(f"# wide falls at {SWITCH_AT * 1e9:.0f} ns, start {SWITCH_VC:.2f} V in band {band}; {cpu:.1f} s CPU")
    print("# time_ns error_ps " + " ".join(node.replace("xdll.", "") for node in nodes) + " (cycle means, V)")
    for k, edge in enumerate(refs[:-1]):
        if SWITCH_AT - 4 * period <= edge <= SWITCH_AT + 30 * period:
            error = errors[np.argmin(np.abs(times - edge))]
            print(f"# {edge * 1e9:7.1f} {error * 1e12:7.1f} " + " ".join(f"{means[n][k]:.4f}" for n in nodes))


# SAMPLES AT CLK_DIV

def single_times(data):
    """The columns with each repeated time point kept once, at its last sample.

    The run stops at lock and resumes for the cycles after it, and ngspice writes the time point of
    each stop twice. A time that falls back is still an error for the measurements."""
    names = list(data)
    columns = measure.merge_repeated(data["time"], *(data[name] for name in names))
    return dict(zip(names, columns[1:]))


def flag_samples(t, waves, clock, vdd, names=FLAGS, setup=SETUP):
    """Each flag as logic at every rising clk_div edge, read setup before the edge as the
    controller's flops see it. Returns the edge times and one 0/1 vector a flag."""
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


def levels(t, waves, times, vdd):
    """The controller's outputs as logic at the given times: band from its three bits, and
    pre, arm, wide, lock, the out-of-band flags and rst_n where their waves are given."""
    times = measure._vector(times, "times")
    level = vdd / 2
    out = {}
    for name, wave in waves.items():
        out[name] = (measure.sample_at(t, wave, times) > level).astype(int)
    missing = [b for b in ("b0", "b1", "b2") if b not in out]
    if missing:
        raise ValueError(f"no wave for {', '.join(missing)}")
    out["band"] = out.pop("b0") + 2 * out.pop("b1") + 4 * out.pop("b2")
    return out


def decisions(edges, after):
    """Per clk_div edge the controller's outputs after it, with the edges at which rst_n is
    first seen high, arm rises, the band steps and lock rises and falls."""
    edges = measure._increasing(measure._vector(edges, "edges"), "edges")
    for name in ("band", "arm", "lock", "rst"):
        if name not in after:
            raise ValueError(f"no {name} after each edge")
        if len(after[name]) != edges.size:
            raise ValueError(f"{name}: {len(after[name])} values for {edges.size} edges")
    rst = np.asarray(after["rst"], dtype=int)
    released = np.flatnonzero(rst)
    if released.size == 0:
        raise ValueError("rst_n never rises")
    released = int(released[0])
    if not np.all(rst[released:]):
        raise ValueError("rst_n falls again after its release")
    band = np.asarray(after["band"], dtype=int)
    arm = np.asarray(after["arm"], dtype=int)
    lock = np.asarray(after["lock"], dtype=int)
    steps = [(int(k), int(band[k - 1]), int(band[k])) for k in range(1, edges.size) if band[k] != band[k - 1]]
    armed = next((k for k in range(released, edges.size) if arm[k]), None)
    rises = [k for k in range(1, edges.size) if lock[k] and not lock[k - 1]]
    falls = [k for k in range(1, edges.size) if lock[k - 1] and not lock[k]]
    if lock[0]:
        raise ValueError("lock is high before the first edge")
    if rises and rises[0] < released:
        raise ValueError("lock rises before rst_n is released")
    return {"released": released, "armed": armed, "steps": steps,
            "lock": rises[0] if rises else None, "falls": [k for k in falls if rises and k > rises[0]]}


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


def window_margin(dip, window):
    """Distance from the furthest error after the switch to the lksamp window edge on its side,
    negative once outside."""
    low, high = window
    if not low < 0 < high:
        raise ValueError(f"window {low * 1e12:.0f} to {high * 1e12:.0f} ps does not hold zero")
    return dip - low if dip < 0 else high - dip


def hold(times, errors, switch, window, edges, lock_after, lock_edge, reads=LOSS_COUNT):
    """Lock is held through the drop of wide when the controller's flag stays high from its
    rise to the end of the run and the run has at least `reads` clk_div edges after the drop,
    enough for the loss count to act. Also the dip (the error's furthest departure after the
    drop from its level before), the margin that the error itself leaves to lksamp's window
    there, and the reference cycles outside the window."""
    times = measure._increasing(measure._vector(times, "times"), "times")
    errors = measure._vector(errors, "errors")
    measure._same_length(times=times, errors=errors)
    edges = measure._increasing(measure._vector(edges, "edges"), "edges")
    lock_after = np.asarray(lock_after, dtype=int)
    if lock_after.size != edges.size:
        raise ValueError(f"{lock_after.size} lock values for {edges.size} edges")
    if not 0 <= lock_edge < edges.size or not lock_after[lock_edge]:
        raise ValueError(f"lock is not high after edge {lock_edge}")
    step = step_at(times, errors, switch)
    dip = step["peak"]
    since = times >= switch
    outside = since & ((errors < window[0]) | (errors > window[1]))
    count = int(np.sum(edges > switch))
    held = int(bool(np.all(lock_after[lock_edge:])) and count >= reads)
    return {"held": held, "dip": dip, "margin": window_margin(step["before"] + dip, window),
            "outside": int(outside.sum()), "cycles": int(since.sum()), "reads": count}


# REPORT

def write_rows(path, series, columns):
    """One row a sample, columns given as (heading, key, scale); a key missing from series fails."""
    missing = [key for _, key, _ in columns if key not in series]
    if missing:
        raise ValueError(f"no series {', '.join(missing)}")
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow([c[0] for c in columns])
        for row in zip(*(np.asarray(series[c[1]]) * c[2] for c in columns)):
            writer.writerow([f"{v:.6g}" for v in row])


CYCLE_COLUMNS = [("time_ns", "time", 1e9), ("error_ps", "error", 1e12), ("vc1_v", "vc1", 1), ("vc2_v", "vc2", 1),
                 ("vc1_mean_v", "vc1_mean", 1), ("vc2_mean_v", "vc2_mean", 1), ("early", "early", 1),
                 ("late", "late", 1), ("band", "band", 1), ("pre", "pre", 1), ("arm", "arm", 1),
                 ("wide", "wide", 1), ("lock", "lock", 1)]
MODEL_COLUMNS = [("time_ns", "time", 1e9), ("error_ps", "error", 1e12), ("vc1_v", "vc1", 1), ("vc2_v", "vc2", 1)]
CLKDIV_COLUMNS = [("edge_ns", "edge", 1e9), ("vc1_v", "vc1", 1), ("vc2_v", "vc2", 1)] \
    + [(name, name, 1) for name in FLAGS] \
    + [(f"{name}_after", name, 1) for name in ("band", "pre", "arm", "wide", "lock", "low", "high", "rst")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=CORNERS, default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--trace", type=Path, help="the model's trace (default: the run folder's own)")
    parser.add_argument("--after-lock", type=int, default=AFTER_LOCK,
                        help="reference cycles run past the controller's lock flag")
    parser.add_argument("--cycles", type=int, default=CYCLE_LIMIT,
                        help="reference cycles at most, locked or not")
    parser.add_argument("--reuse", action="store_true", help="measure the last run's data again")
    parser.add_argument("--switch", action="store_true",
                        help="only the drop of wide near lock, with the pump bias nodes")
    args = parser.parse_args()

    if os.environ.get("SIGNOFF_CORNER", args.corner) != args.corner:
        raise SystemExit(f"SIGNOFF_CORNER is {os.environ['SIGNOFF_CORNER']}, not {args.corner}")
    os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.run_corner()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "coldstart" / args.corner)
    work.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    period = 1 / FREF
    fit_path = ROOT / "model" / "fits" / f"{args.corner}.json"
    fit = load_fit(fit_path)

    rows = read_trace(args.trace or work / "model" / "reset_to_lock" / "trace_500.csv")
    model_released = next(r["cycle"] for r in rows if r["rst_n"])
    model_lock = next(r for r in rows if r["lock"])
    if args.switch:
        switch_run(work / "switch", model_lock["band"], period, corner, args.reuse)
        return

    # TRANSISTORS WITH THE CONTROLLER
    limit = closed_loop.START_AT + args.cycles * period
    if not args.reuse:
        header = spice.run_header()
        cells = spice.cells_netlist()
        build_controller(work)
        # The transient stops after_lock cycles past the lock flag, so its stop here is a bound.
        transient(deck(header, cells, corner, period, limit, args.after_lock * period, operating_point=True),
                  deck(header, cells, corner, period, limit, args.after_lock * period), work, "coldstart", vdd,
                  progress=spice.Progress(f"coldstart {args.corner}", limit))
    cpu = float((work / "coldstart_cpu.txt").read_text())
    data = single_times(spice.read_wrdata(work / "coldstart.dat"))
    t = data["time"]
    print(f"# {args.corner}, 500 MHz: transistor run to {t[-1] * 1e9:.1f} ns, {len(t)} time points, "
          f"{cpu:.1f} s CPU ({cpu / (t[-1] * FREF):.2f} s a reference cycle)")

    # CONTROLLER DECISIONS AT CLK_DIV
    waves = {n: data[f"v({n})"] for n in FLAGS}
    edges, flags = flag_samples(t, waves, data["v(clk_div)"], vdd)
    spacing = float(np.median(np.diff(edges)))
    outputs = {name: data[f"v({name})"] for name in CONTROLS}
    outputs.update({name: data[f"v({name}_pin)"] for name in MONITORS})
    after = levels(t, outputs, np.minimum(edges + spacing / 2, t[-1]), vdd)
    found = decisions(edges, after)
    means = {node: measure.cycle_means(t, data[f"v(xdll.{node})"], np.append(edges, min(edges[-1] + spacing, t[-1])))
             for node in ("vc1", "vc2")}
    write_rows(work / "clkdiv_samples.csv", {"edge": edges, **means, **flags, **after}, CLKDIV_COLUMNS)
    released = found["released"]
    misses = data["v(miss)"] > vdd / 2
    print(f"# rst_n seen high from clk_div edge {released} ({edges[released] * 1e9:.1f} ns); "
          f"clkmon's miss high for {np.ptp(t[misses]) * 1e9 if misses.any() else 0:.1f} ns of the run")
    print(f"# arm at edge {found['armed']}, band steps " +
          (", ".join(f"{b} to {a} at edge {k}" for k, b, a in found["steps"]) or "none"))
    model_steps = [(r["cycle"], p["band"], r["band"]) for p, r in zip(rows, rows[1:]) if r["band"] != p["band"]]
    model_armed = next(r["cycle"] for r in rows if r["arm"])
    print(f"# model: rst_n high from cycle {model_released}, arm at cycle {model_armed}, band steps " +
          (", ".join(f"{b} to {a} at cycle {k}" for k, b, a in model_steps) or "none"))

    if found["armed"] is not None:
        armed = t >= edges[found["armed"]]
        for node in ("vc1", "vc2"):
            wave = data[f"v(xdll.{node})"][armed]
            print(f"# {node} after arm: highest {wave.max():.3f} V at {t[armed][np.argmax(wave)] * 1e9:.1f} ns, "
                  f"{means[node][found['armed']:].max():.3f} V as a clk_div cycle mean")

    # RESET TO LOCK
    model_us = (model_lock["time_s"] - rows[model_released]["time_s"]) * 1e6
    model_cycles = model_lock["cycle"] - model_released
    lock = found["lock"]
    if lock is None:
        print(f"# no lock flag in the run; model {model_us:.3f} us ({model_cycles} clk_div cycles)")
        print("transistor_lock = 0")
    else:
        took = (edges[lock] - edges[released]) * 1e6
        print(f"# reset to lock: transistors {took:.3f} us ({lock - released} clk_div cycles, band "
              f"{after['band'][lock]}), model {model_us:.3f} us ({model_cycles}, band {model_lock['band']})")
        print("transistor_lock = 1")
        print(f"reset_to_lock_us = {took:.3f}")

    # PER REFERENCE CYCLE
    result, series = closed_loop.figures(data, vdd, period, 0.0)
    refs = measure.rising_edges(t, data["v(xdll.refr)"], vdd / 2)
    index = np.searchsorted(refs, series["time"])
    keep = index < refs.size - 1
    series = {key: value[keep] for key, value in series.items()}
    # The varactors kick both nodes at every cell's edge, by tens of mV within a cycle, so a
    # node is compared by its mean over the reference cycle and not by its value at refr's edge.
    for node in ("vc1", "vc2"):
        series[f"{node}_mean"] = measure.cycle_means(t, data[f"v(xdll.{node})"], refs)[index[keep]]
    # Outputs are read mid-cycle, away from refr's edge, which lies within a buffer delay of
    # the controller's own output edges.
    series.update(levels(t, outputs, np.minimum(series["time"] + period / 2, t[-1]), vdd))
    write_rows(work / "coldstart_cycles.csv", series, CYCLE_COLUMNS)

    model_stop = rows[model_released]["time_s"] + (t[-1] - edges[released])
    model = model_run(fit, rows, period, max(model_stop, model_lock["time_s"] + 64 * period))
    # The model's clk_div starts at t = 0, and div8 starts from its operating point, so the model
    # is moved to the transistors' release edge.
    shift = edges[released] - rows[model_released]["time_s"]
    model["time"] = model["time"] + shift
    write_rows(work / "model_cycles.csv", model, MODEL_COLUMNS)

    summary = {"corner": args.corner, "cpu_s": cpu, "stop_ns": t[-1] * 1e9, "released_edge": released,
               "lock_edge": lock, "model_reset_to_lock_us": model_us, "model_shift_ns": shift * 1e9,
               "power_mw": result["power_mw"], "lksamp_window_ps": [w * 1e12 for w in fit["lksamp_window"]]}
    if lock is not None:
        summary.update(reset_to_lock_us=(edges[lock] - edges[released]) * 1e6, band=int(after["band"][lock]))

    # HOLD THROUGH THE DROP OF WIDE
    wide_falls = measure.falling_edges(t, data["v(wide)"], vdd / 2) if lock is not None else []
    if len(wide_falls) == 0:
        print("# wide never falls, so there is no switch to judge")
        print("lock_held = 0")
    else:
        switch = float(wide_falls[-1])
        window = fit["lksamp_window"]
        figures = hold(series["time"], series["error"], switch, window, edges, after["lock"], lock)
        bad = [flags["early"][k] or flags["late"][k] or any(flags[n][k] for n in NODE_FLAGS)
               for k in range(lock, edges.size)]
        span = t >= switch
        low = min(data["v(xdll.vc1)"][span].min(), data["v(xdll.vc2)"][span].min())
        high = max(data["v(xdll.vc1)"][span].max(), data["v(xdll.vc2)"][span].max())
        print(f"# wide falls at {switch * 1e9:.1f} ns; after it {figures['outside']} of {figures['cycles']} reference "
              f"cycles outside lksamp's window ({window[0] * 1e12:.0f} to {window[1] * 1e12:.0f} ps), nodes within "
              f"{low:.3f} to {high:.3f} V, {sum(bad)} bad clk_div samples of {len(bad)} from the lock edge "
              f"(longest run {longest_run(bad)}), {figures['reads']} reads after the switch, lock falls at edges "
              f"{found['falls'] or 'none'}")
        print(f"lock_held = {figures['held']}")
        for what, scale, unit in (("vc1", 1e3, "mV"), ("vc2", 1e3, "mV"), ("error", 1e12, "ps")):
            name = what + "_mean" if what != "error" else what
            s = step_at(series["time"], series[name], switch)
            print(f"# {what} at the switch: {s['before'] * scale:.2f} before, {s['after'] * scale:.2f} "
                  f"settled, step {s['step'] * scale:+.2f} {unit}, furthest {s['peak'] * scale:+.2f} {unit}")
        model_switch = model_lock["time_s"] + shift
        for what, scale, unit in (("vc1", 1e3, "mV"), ("vc2", 1e3, "mV"), ("error", 1e12, "ps")):
            s = step_at(model["time"], model[what], model_switch)
            print(f"# {what} at the model's switch ({model_switch * 1e9:.1f} ns): "
                  f"step {s['step'] * scale:+.2f} {unit}, furthest {s['peak'] * scale:+.2f} {unit}")
        print(f"switch_dip_ps = {figures['dip'] * 1e12:.2f}")
        print(f"window_margin_ps = {figures['margin'] * 1e12:.2f}")
        summary.update(switch_ns=switch * 1e9, lock_held=figures["held"], dip_ps=figures["dip"] * 1e12,
                       window_margin_ps=figures["margin"] * 1e12, cycles_after_switch=figures["cycles"],
                       reads_after_switch=figures["reads"])
    print(f"# last 32 cycles: error {result['mean_error_ps']:+.2f} ps mean, {result['error_pp_ps']:.2f} ps p-p, "
          f"vc1 {series['vc1_mean'][-32:].mean():.3f} V, vc2 {series['vc2_mean'][-32:].mean():.3f} V (cycle means), "
          f"locked = {result['locked']}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    (work / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")


if __name__ == "__main__":
    main()
