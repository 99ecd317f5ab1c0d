import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sim import lockstate, measure, netlist, spice, stimulus

FREF = 500e6
START_AT = 4e-9
# The step from the presets runs at 10 ps. Every deck that goes on from the settled state (the
# lock deck and the kicked decks) runs at 5 ps: at 10 ps, halving the step moved the kick rates
# by 13% at tt (doc/notes/convergence.md).
STEP = spice.largest_step(10e-12)
KICK_STEP = spice.largest_step(5e-12)
CENTRE = 0.9


# BAND OF THE START-UP

def line_table(fit):
    """Whole-line delay at vddl nominal against vc, for every band, from a fit's half tables."""
    halves = fit["line"]
    nominal = halves["vddl"].index(fit["vdd"])
    return {"vcs": halves["vcs"],
            "out": np.array(halves["first"][nominal]) + np.array(halves["second"][nominal])}


def lock_vc(table, band, period):
    """The vc at which the whole line of one band delays by one period (both nodes alike)."""
    row = np.asarray(table["out"][band], dtype=float)
    if period > row[-1]:
        return np.inf
    if period < row[0]:
        return -np.inf
    return float(np.interp(period, row, np.asarray(table["vcs"], dtype=float)))


def start_band(fit_path, fref, work):
    """The band in which the start-up ends at fref: the SystemVerilog controller of rtl/ closed
    around the phase model of this fit (tb/run.py start-band), from reset to the lock flag.
    The search runs in the wide setting and reads wincmp while the loop still settles, so its
    band is not always the band whose lock point lies nearest the centre."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(work.resolve())
    done = subprocess.run([sys.executable, str(spice.ROOT / "tb" / "run.py"), "start-band", str(Path(fit_path).resolve()),
                           "--fref", f"{fref:.9g}"], cwd=spice.ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "start_band.log").write_text(done.stdout)
    return read_band(done.stdout, done.returncode)


def read_band(output, returncode=0):
    """The band that tb/run.py start-band printed; a failed run, or anything but one band from
    0 to 7, fails."""
    found = re.findall(r"^band\s*=\s*(\S+)\s*$", output, re.M)
    if returncode != 0 or len(found) != 1:
        raise spice.SpiceError(f"tb/run.py start-band: exit {returncode}, {len(found)} bands printed")
    try:
        band = int(found[0])
    except ValueError:
        raise spice.SpiceError(f"tb/run.py start-band printed band {found[0]!r}") from None
    if not 0 <= band <= 7:
        raise spice.SpiceError(f"tb/run.py start-band printed band {band}")
    return band


# DECKS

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


def rework(deck_text, lines=None, control=None):
    """A loop deck with whole lines replaced, each found by its first word, and the .control
    block replaced. A line replaced by None is dropped."""
    rows = deck_text.splitlines()
    for first, new in (lines or {}).items():
        hits = [i for i, row in enumerate(rows) if row is not None and row.split(" ", 1)[0] == first]
        if len(hits) != 1:
            raise spice.SpiceError(f"{first}: {len(hits)} lines in the loop deck, one expected")
        rows[hits[0]] = new
    rows = [row for row in rows if row is not None]
    if control is not None:
        starts = [i for i, row in enumerate(rows) if row.strip() == ".control"]
        ends = [i for i, row in enumerate(rows) if row.strip() == ".endc"]
        if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
            raise spice.SpiceError("the loop deck has no single .control block")
        rows[starts[0] + 1:ends[0]] = ["set num_threads=1"] + list(control)
    return "\n".join(rows) + "\n"


def circuit(header, cells, corner, band, period):
    """The key of the loop deck's circuit, against which a committed state is checked."""
    return lockstate.circuit_key(deck(header, cells, corner, band, period, 1, STEP))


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


def run_deck(text, work, name, progress=None):
    """Run one deck, and the ngspice CPU of that deck alone; progress, a spice.Progress, prints its
    simulated time as it runs."""
    spice.run(text, work, name, progress=progress)
    return spice.cpu_seconds(work, name)


def at_crossing(name, corner):
    """Whether this run's temperature or supply differs from its corner's own. signoff sets both
    at every corner, so their being set says nothing."""
    own = spice.corners()[name]
    return any(abs(float(corner[key]) - float(own[key])) > 1e-9 for key in ("temp", "vdd"))


# CHARGE KICKS
# A 20 fC kick on one node of the locked loop, from a current pulse behind 1 Gohm half a period
# after a reference edge. Every deck from the settled state carries both kick sources, so the
# lock deck and the kicked decks differ in one amplitude.
SETTLE_CYCLES = 4            # from the settled state, before the kick
CHARGE = 20e-15
KICK_CURRENT = 100e-6
KICK_EDGE = 20e-12
KICK_SOURCE_OHMS = 1e9
FIT_WINDOW = 120e-9
FAST_WINDOW = 6e-9
NODES = ("vc1", "vc2")
PUMP_NODES = ("dummy", "nbias", "rep")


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


def kick_end(period):
    return kick_time(period) + pulse_width() + KICK_EDGE


def kick_deck(header, cells, corner, band, period, start, kicked=None, operating_point=False, stop=None,
              control=None):
    """The loop deck with the presets open and a charge on the node kicked, if any. start is a
    settled state (every node's voltage, sim.lockstate), from which the deck goes on at t = 0,
    or a (vc1, vc2) pair at which both nodes start, with the detectors armed at START_AT, as
    the lock run starts. stop defaults to the kick's window; control replaces the .control
    block. The lock deck is this deck with no node kicked."""
    settled = isinstance(start, dict)
    origin = 0.0 if settled else START_AT
    stop = stop_time(period) if stop is None else stop
    cycles = int(np.ceil((stop - origin) / period - 1e-9))
    base = deck(header, cells, corner, band, period, cycles, KICK_STEP, operating_point=operating_point,
                start_vc=None if settled else tuple(start), state=start if settled else None)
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
    if control is None:
        saved = ["xdll.refr", "xdll.outr", "xdll.midb", "xdll.outm", "xdll.ref", "xdll.mid", "xdll.out",
                 "xdll.vc1", "xdll.vc2", "early", "late"]
        saved += [f"xdll.xcp{n}.{node}" for n in (1, 2) for node in PUMP_NODES]
        control = ["set wr_singlescale",
                   "set wr_vecnames",
                   "save " + " ".join(saved) + " i(vdd) i(vddl) vdd vddl",
                   f"tran {KICK_STEP} {stop}",
                   "wrdata loop.dat " + " ".join(f"v({name})" for name in saved) + " i(vdd) i(vddl)",
                   "rusage time"]
    text = rework(base, control=control)
    head, tail = text.split("\n.control\n", 1)
    return head + "\n" + "\n".join(sources) + "\n.control\n" + tail


# MEASURES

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


# RUN DATA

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

