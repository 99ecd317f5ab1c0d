#!/usr/bin/env python3
import argparse
import json
import os
import random
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import sim.bias  # noqa: E402
import sim.clkmon  # noqa: E402
import sim.div8  # noqa: E402
import sim.lksamp  # noqa: E402
import sim.pfd  # noqa: E402
import sim.pump  # noqa: E402
import sim.wincmp  # noqa: E402
from sim import line, spice  # noqa: E402

RUNS = ROOT / "build" / "crossings"
NOTE = ROOT / "doc" / "notes" / "crossings.md"
BEGIN = "<!-- crossings table: written by bench/crossings.py --note; do not edit by hand -->"
END = "<!-- end of crossings table -->"

BLOCKS = ("clkrx", "dcell", "tapmatch", "pfd", "cpump", "cfilt", "bias", "div8", "wincmp", "lksamp",
          "clkmon", "outbuf", "path")
BENCHES = {
    "clkrx": "bench/clkrx.sp",
    "dcell": "bench/tuning.py",
    "tapmatch": "bench/tuning.py (delay table)",
    "pfd": "bench/pfd.py (reduced transfer, arm, two races)",
    "cpump": "bench/cpump.py (DC sweep, preset, climb)",
    "cfilt": "bench/cpump.py (node decks)",
    "bias": "bench/bias.py",
    "div8": "bench/div8.py",
    "wincmp": "bench/wincmp.py (equal sweeps, cases)",
    "lksamp": "bench/lksamp.py",
    "clkmon": "bench/clkmon.py",
    "outbuf": "bench/outbuf.sp",
    "path": "bench/duty.py",
}

# LIMITS
# Row and block limits that hold at every corner. Power budgets hold at tt alone and are
# printed, not judged.
F_LOW_MAX_MHZ = 400.0
F_HIGH_MIN_MHZ = 600.0
OVERLAP_MIN_PCT = 10.0
DUTY_ROW_PCT = (47.0, 53.0)
RX_DUTY_ERROR_PCT = 0.5
TAP_MISMATCH_PS = 8.0
PUMP_MISMATCH_PCT = 5.0
BIAS_START_TOLERANCE = 0.05
WIDE_TOLERANCE = 0.05  # against twice the current with wide low

PFD_ERRORS_PS = (-100, -20, -10, 0, 10, 20, 100)
PFD_RACE_PS = (0, 20, -20)
TAP_FREQS_MHZ = (400, 500, 600)
SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED",
                     "SIGNOFF_CORNER", "SIGNOFF_DIR")


class BenchFault(RuntimeError):
    pass


def finite(value):
    return value is not None and bool(np.isfinite(value))


def require(values, names, what):
    """The named figures of a bench, each a finite number, or BenchFault naming the missing ones."""
    missing = [n for n in names if not finite(values.get(n))]
    if missing:
        raise BenchFault(f"{what}: no figure for {', '.join(missing)}")
    return {n: float(values[n]) for n in names}


def header_check(work, crossing):
    """Every deck a bench wrote under work, and every header.spice that a deck of bench/ read there,
    carries the crossing's own header."""
    header = spice.corner_header(crossing)
    decks = sorted(Path(work).rglob("*.sp")) + sorted(Path(work).rglob("header.spice"))
    if not decks:
        raise BenchFault(f"no deck written under {work}")
    wrong = [d.name for d in decks if header not in d.read_text()]
    if wrong:
        raise BenchFault(f"decks without the {crossing} header: {', '.join(wrong[:3])}")


def bench_env(crossing, work):
    env = {k: v for k, v in os.environ.items() if k not in SIGNOFF_VARIABLES}
    env.update(SIGNOFF_CORNER=crossing, SIGNOFF_DIR=str(work), OMP_NUM_THREADS="1")
    return env


# DECK BENCHES

MEASURE_ERROR = re.compile(r"^Error: measure .*\n(?:\s*\n)*\s*\.meas.* failed!$", re.M)


STEPPING_VARIANT = "-stepping"
STEPPING = re.compile(r"^Warning: singular matrix:.*$(?=[\s\S]*^Note: .*stepping completed)", re.M)


class SteppingTolerant:
    """A fatal pattern that lets pass a singular matrix met during gmin or source stepping that then completed."""

    def __init__(self, strict):
        self.strict = strict

    def search(self, log):
        return self.strict.search(STEPPING.sub("", log))


def log_fault(log):
    """The first fatal message of a batch log. A failed .meas is a missing figure, judged later."""
    return spice.FATAL.search(MEASURE_ERROR.sub("", log))

def run_deck_bench(deck, crossing, work):
    """A bench deck of bench/, run unchanged in work beside the crossing's header.spice."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text(spice.corner_header(crossing))
    (work / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", str(ROOT / "bench" / deck)], cwd=work, env=bench_env(crossing, work),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "run.log").write_text(proc.stdout)
    bad = log_fault(proc.stdout)
    if proc.returncode != 0 or bad:
        raise BenchFault(f"ngspice {deck}: {bad.group(0) if bad else f'exit {proc.returncode}'}")
    return spice.measures(proc.stdout)


def clkrx_verdict(values):
    faults, missing = [], []
    for level, cm in (("low", 0.6), ("mid", 0.9), ("high", 1.2)):
        duty = values.get(f"duty_{level}")
        if not finite(duty):
            missing.append(f"{cm:g}")
        elif abs(duty - 50.0) > RX_DUTY_ERROR_PCT:
            faults.append(f"common mode {cm} V: ref duty {duty:.2f}%, beyond 50 +- {RX_DUTY_ERROR_PCT}%")
    if missing:
        faults.insert(0, f"no duty figure (ref lacks rising edge 14 or 15) at common mode {', '.join(missing)} V")
    return faults


def clkrx(crossing, work):
    values = run_deck_bench("clkrx.sp", crossing, work)
    duties = "/".join(f"{values[k]:.2f}" if finite(values.get(k)) else "none"
                      for k in ("duty_low", "duty_mid", "duty_high"))
    power = values.get("power_mid_uw", float("nan"))
    return f"ref duty {duties}% at common mode 0.6/0.9/1.2 V, power {power:.0f} uW", clkrx_verdict(values)


def outbuf(crossing, work):
    values = run_deck_bench("outbuf.sp", crossing, work)
    v = require(values, ("duty_line", "duty_out", "duty_shift", "rise_delay", "power_uw"), "outbuf.sp")
    faults = []
    if not DUTY_ROW_PCT[0] <= v["duty_out"] <= DUTY_ROW_PCT[1]:
        faults.append(f"clk_out duty {v['duty_out']:.2f}%, outside {DUTY_ROW_PCT[0]:g} to {DUTY_ROW_PCT[1]:g}%")
    text = (f"clk_out duty {v['duty_out']:.2f}% (line end {v['duty_line']:.2f}%, shift {v['duty_shift']:+.2f}%), "
            f"delay {1e12 * v['rise_delay']:.0f} ps, power {v['power_uw']:.0f} uW")
    return text, faults


# LINE

TUNING = {}


def tuning(crossing):
    """The tuning bench at one crossing, run once an invocation, in the dcell folder."""
    if crossing in TUNING:
        return TUNING[crossing]
    work = RUNS / crossing / "dcell"
    work.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run([sys.executable, str(ROOT / "bench" / "tuning.py")], cwd=ROOT,
                          env=bench_env(crossing, work), stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    (work / "tuning.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        last = (proc.stderr.strip().splitlines() or [f"exit {proc.returncode}"])[-1]
        raise BenchFault(f"tuning.py: {last}")
    header_check(work, crossing)
    TUNING[crossing] = (spice.measures(proc.stdout), work / "delay_table.csv", proc.stdout)
    return TUNING[crossing]


def tuning_verdict(v):
    faults = []
    if v["f_low_mhz"] > F_LOW_MAX_MHZ:
        faults.append(f"f_low {v['f_low_mhz']:.1f} MHz, above {F_LOW_MAX_MHZ:g}")
    if v["f_high_mhz"] < F_HIGH_MIN_MHZ:
        faults.append(f"f_high {v['f_high_mhz']:.1f} MHz, below {F_HIGH_MIN_MHZ:g}")
    if v["overlap_min_pct"] < OVERLAP_MIN_PCT:
        faults.append(f"band overlap {v['overlap_min_pct']:.1f}%, below {OVERLAP_MIN_PCT:g}%")
    if v["band_step_max_v"] >= v["window_v"]:
        faults.append(f"band step {v['band_step_max_v']:.2f} V, not inside the {v['window_v']:.2f} V window")
    return faults


def dcell(crossing, work):
    values, _, stdout = tuning(crossing)
    v = require(values, ("f_low_mhz", "f_high_mhz", "overlap_min_pct", "band_step_max_v", "window_v"), "tuning.py")
    cell = re.search(r"cell delay (\S+) to (\S+) ps", stdout)
    span = f", cell delay {cell.group(1)} to {cell.group(2)} ps" if cell else ""
    text = (f"f_low {v['f_low_mhz']:.1f} MHz, f_high {v['f_high_mhz']:.1f} MHz, overlap {v['overlap_min_pct']:.1f}%, "
            f"band step {v['band_step_max_v']:.2f} V{span}")
    return text, tuning_verdict(v)


def read_delay_table(path):
    """The tuning bench's delay_table.csv as the table of sim/line.py, in seconds."""
    with open(path) as f:
        names = f.readline().strip().split(",")
        rows = f.read().strip()
    if not rows:
        raise BenchFault(f"{path}: no rows")
    data = np.loadtxt(rows.splitlines(), delimiter=",", ndmin=2)
    wanted = ("band", "vc_v", "ref_to_out_ps", "inv_rise_ps", "tg_rise_ps")
    if any(n not in names for n in wanted) or data.shape[1] != len(names) or data.shape[0] == 0:
        raise BenchFault(f"{path}: not a delay table")
    column = {n: data[:, names.index(n)] for n in wanted}
    bands = np.unique(column["band"]).astype(int)
    vcs = np.unique(column["vc_v"])
    if bands.size * vcs.size != data.shape[0]:
        raise BenchFault(f"{path}: {data.shape[0]} rows for {bands.size} bands and {vcs.size} vc points")
    order = np.lexsort((column["vc_v"], column["band"]))
    shape = (bands.size, vcs.size)
    table = {"bands": bands, "vcs": vcs}
    for key, name in (("out", "ref_to_out_ps"), ("inv_rise", "inv_rise_ps"), ("tg_rise", "tg_rise_ps")):
        values = column[name][order].reshape(shape) * 1e-12
        if not np.all(np.isfinite(values)):
            raise BenchFault(f"{path}: {name} holds a missing value")
        table[key] = values
    return table


def tap_mismatch(table, period):
    """Band, vc and inverter-path minus gate-path delay (s) at the line's lock point for period."""
    band, vc, _ = line.lock_setting(table, period)
    row = list(table["bands"]).index(band)
    inv = np.interp(vc, table["vcs"], table["inv_rise"][row])
    gate = np.interp(vc, table["vcs"], table["tg_rise"][row])
    return band, vc, float(inv - gate)


def tapmatch(crossing, work):
    _, path, _ = tuning(crossing)
    table = read_delay_table(path)
    parts, faults = [], []
    for freq in TAP_FREQS_MHZ:
        try:
            band, vc, diff = tap_mismatch(table, 1e-6 / freq)
        except spice.SpiceError:
            parts.append(f"{freq} MHz: no band")
            if freq == 500:
                faults.append("no band reaches one period at 500 MHz")
            continue
        parts.append(f"{freq} MHz: {1e12 * diff:+.1f} ps (band {band}, {vc:.2f} V)")
        if freq == 500 and abs(diff) > TAP_MISMATCH_PS * 1e-12:
            faults.append(f"inverter against gate {1e12 * diff:+.1f} ps at 500 MHz, beyond {TAP_MISMATCH_PS:g} ps")
    return "inverter minus gate path, " + ", ".join(parts), faults


# PUMP AND DETECTOR

def transfer_faults(errors_ps, charges):
    """Faults of a detector-and-pump transfer: charge a cycle against phase error."""
    errors = np.asarray(errors_ps, dtype=float)
    q = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != q.shape or errors.size < 5:
        raise ValueError("need at least five (error, charge) pairs")
    if not np.all(np.isfinite(q)) or np.any(np.diff(errors) <= 0):
        raise ValueError("charges must be finite and errors strictly rising")
    faults = []
    overall = (q[-1] - q[0]) / (errors[-1] - errors[0])
    steps = np.diff(q) * np.sign(overall)
    if overall == 0 or np.any(steps <= 0):
        faults.append("charge is not monotonic in the phase error")
    inner = np.abs(errors) <= 10
    if inner.sum() >= 2:
        e, c = errors[inner], q[inner]
        centre = (c[-1] - c[0]) / (e[-1] - e[0])
        if overall != 0 and centre / overall < 0.5:
            faults.append(f"gain within 10 ps is {100 * centre / overall:.0f}% of the overall gain (dead zone)")
    else:
        faults.append("no errors within 10 ps to judge a dead zone")
    return faults


def pfd(crossing, work):
    work.mkdir(parents=True, exist_ok=True)
    work = work.resolve()
    rows = sim.pfd.transfer(crossing, work, 2e-9, PFD_ERRORS_PS)
    errors = [r[0] for r in rows]
    charges = [1e15 * r[1] for r in rows]
    faults = transfer_faults(errors, charges)
    zero = rows[errors.index(0)]
    if not (finite(zero[2]) and finite(zero[3])):
        faults.append("no up and dn pulse at zero error")
    before, dn_first, _ = sim.pfd.arm_check(crossing, work, 2e-9)
    if before or not dn_first:
        faults.append(f"arm: {before} pulses before arm, first pulse after arm {'dn' if dn_first else 'up'}")

    # race cases as the bench judges them, against its feedback-first reference case
    reference = sim.pfd.race_reference(sim.pfd.race_check(crossing, work, 2e-9, sim.pfd.REFERENCE_LAG))
    races = []
    for lag in PFD_RACE_PS:
        figures = sim.pfd.race_check(crossing, work, 2e-9, lag)
        failed = sim.pfd.race_verdict(figures, lag, reference)
        races.append(f"{lag:+d} ps {1e12 * figures['dn_first']:.0f}/{1e12 * figures['dn_steady']:.0f} ps")
        if failed:
            faults.append(f"race at {lag:+d} ps: {', '.join(failed)} wrong")
    header_check(work, crossing)
    gain = np.polyfit(errors, charges, 1)[0]
    text = (f"up/dn at zero error {1e12 * zero[2]:.0f}/{1e12 * zero[3]:.0f} ps, net {charges[errors.index(0)]:+.2f} fC, "
            f"gain {gain:.3f} fC/ps, race first/steady dn {', '.join(races)}")
    return text, faults


def pump_currents(vc, iup, idn, window=(0.4, 1.4)):
    """Up and down currents at 0.9 V and their worst mismatch (percent) over the window."""
    vc, iup, idn = (np.asarray(a, dtype=float) for a in (vc, iup, idn))
    if not (vc.shape == iup.shape == idn.shape) or vc.size < 2 or not np.all(np.isfinite(iup + idn)):
        raise ValueError("sweeps of unequal length or with missing points")
    inside = (vc >= window[0] - 1e-6) & (vc <= window[1] + 1e-6)
    if not inside.any():
        raise ValueError("no sweep point inside the window")
    mean = (iup + idn) / 2
    if np.any(mean[inside] <= 0):
        raise ValueError("pump current is not positive inside the window")
    mismatch = 100 * np.abs(iup - idn)[inside] / mean[inside]
    worst = int(np.argmax(mismatch))
    return {"iup_09": float(np.interp(0.9, vc, iup)), "idn_09": float(np.interp(0.9, vc, idn)),
            "mismatch_pct": float(mismatch[worst]), "mismatch_vc": float(vc[inside][worst])}


def climb_faults(vc):
    """Faults of the climb from the preset: vc at the start of each cycle must rise every cycle."""
    vc = np.asarray(vc, dtype=float)
    if vc.ndim != 1 or vc.size < 3 or not np.all(np.isfinite(vc)):
        raise ValueError("climb needs at least three finite cycle starts")
    stalled = np.flatnonzero(np.diff(vc) <= 0)
    if stalled.size:
        k = int(stalled[0])
        return [f"climb from the preset stalls in cycle {k + 1} at {vc[k]:.3f} V"]
    return []


def cpump(crossing, work):
    work.mkdir(parents=True, exist_ok=True)
    sweeps = sim.pump.static_currents(crossing, work)
    up, dn, idle = sweeps["up"], sweeps["dn"], sweeps["idle"]
    fig = pump_currents(up["v-sweep"], up["ivc"], dn["ivc"], sim.pump.VC_WINDOW)
    vdd = spice.corners()[crossing]["vdd"]
    power = 1e6 * vdd * np.interp(0.9, idle["v-sweep"], idle["isup"])
    fall = sim.pump.preset_fall(crossing, work)
    vc, share = sim.pump.climb(crossing, work.resolve(), (fig["iup_09"] + fig["idn_09"]) / 2)
    header_check(work, crossing)
    faults = climb_faults(vc)
    if fig["mismatch_pct"] > PUMP_MISMATCH_PCT:
        faults.append(f"up/down mismatch {fig['mismatch_pct']:.2f}% at vc {fig['mismatch_vc']:.2f} V, "
                      f"above {PUMP_MISMATCH_PCT:g}%")
    if not finite(fall):
        faults.append("preset never pulls vc below 0.1 V")
        pre = "none"
    else:
        pre = f"{1e9 * fall:.1f} ns"
    text = (f"up/dn {1e6 * fig['iup_09']:.0f}/{1e6 * fig['idn_09']:.0f} uA at 0.9 V, worst mismatch "
            f"{fig['mismatch_pct']:.2f}% at {fig['mismatch_vc']:.2f} V, idle power {power:.0f} uW, preset to 0.1 V {pre}, "
            f"climb from the preset to {vc[-1]:.3f} V in {len(vc)} cycles, least share of ip x error {min(share[1:]):.2f}")
    return text, faults


def filter_units(netlist):
    """Filter units on vc1 and on vc2 in the analog top."""
    counts = []
    for node in ("vc1", "vc2"):
        counts.append(len(re.findall(rf"^x\S+\s+{node}\s+\S+\s+cfilt\s*$", netlist, re.I | re.M)))
    if not all(counts):
        raise BenchFault(f"filter units on vc1 and vc2: {counts[0]} and {counts[1]}")
    return tuple(counts)


def node_ratios(node, units):
    """C1/C2 at each vc of a node_capacitance result, with the given units on each node."""
    ratios = {}
    for vc in sorted({key[1] for key in node if isinstance(key, tuple)}):
        shared = node[("line", vc)] + node[("pump", vc)]
        ratios[vc] = (units[0] * node["unit"] + shared) / (units[1] * node["unit"] + shared)
    if not ratios:
        raise ValueError("no node capacitance")
    return ratios


def cfilt(crossing, work):
    units = filter_units((ROOT / "top" / "sirdll.spice").read_text())
    node = sim.pump.node_capacitance(crossing, work)
    header_check(work, crossing)
    unit = node["unit"]
    if not finite(unit) or unit <= 0:
        raise BenchFault("node deck gave no capacitance")
    ratios = node_ratios(node, units)
    text = (f"one unit {1e15 * unit:.1f} fF at 10 MHz, C1/C2 with {units[0]} and {units[1]} units "
            + "/".join(f"{r:.2f}" for r in ratios.values()) + " at vc " + "/".join(f"{v:g}" for v in ratios) + " V")
    return text, []


# BIAS

def bias_faults(ip1, ramps):
    """Faults of the start-up runs: ramps maps ramp time (us) to (current at the end, time to 2 uA)."""
    if not finite(ip1) or ip1 <= 0:
        return [f"operating point ip1 {ip1!r}, not a current"]
    faults = []
    for ramp, (end, t_up) in ramps.items():
        if not finite(t_up):
            faults.append(f"{ramp:g} us ramp: ip1 never reaches 2 uA")
        elif not finite(end) or abs(end - ip1) > BIAS_START_TOLERANCE * ip1:
            faults.append(f"{ramp:g} us ramp: ip1 {1e6 * end:.2f} uA at the end, operating point {1e6 * ip1:.2f} uA")
    return faults


def wide_faults(low, high):
    """Faults of the wide setting: ip1 and ip2 with wide high against twice their value with wide low.
    low and high map each output to its current."""
    faults = []
    for name in ("ip1", "ip2"):
        base, wide = low.get(name), high.get(name)
        if not (finite(base) and finite(wide)) or base <= 0:
            faults.append(f"wide: no {name} figure in both settings ({base!r}, {wide!r})")
        elif abs(wide - 2 * base) > WIDE_TOLERANCE * 2 * base:
            faults.append(f"wide high: {name} {1e6 * wide:.2f} uA, not within {100 * WIDE_TOLERANCE:g}% "
                          f"of twice {1e6 * base:.2f} uA")
    return faults


def bias(crossing, work):
    op = sim.bias.operating_point(crossing, work)
    ramps = sim.bias.start_up(crossing, work)
    header_check(work, crossing)
    vdd = spice.corners()[crossing]["vdd"]
    low, high = op["low"], op["high"]
    start_faults = bias_faults(low["ip1"], ramps)
    faults = start_faults + wide_faults(low, high)
    ramp_times = " and ".join(f"{r:g}" for r in sim.bias.RAMPS_US)
    text = (f"ip1/ip2 {1e6 * low['ip1']:.2f}/{1e6 * low['ip2']:.2f} uA with wide low and "
            f"{1e6 * high['ip1']:.2f}/{1e6 * high['ip2']:.2f} uA with wide high, imon {1e6 * low['imon']:.2f} uA, "
            f"own power {1e6 * vdd * low['own']:.0f} uW, start-up on {ramp_times} us ramps "
            f"{'fails' if start_faults else 'reaches the operating point'}")
    return text, faults


# DIGITAL AND MIXED BLOCKS

def div8(crossing, work):
    vdd = spice.corners()[crossing]["vdd"]
    rng = random.Random(8)
    jobs = [(f, None, "") for f in sim.div8.FREQS_MHZ]
    for k in range(4):
        jobs.append((500, {n: rng.choice((0.0, vdd)) for n in sim.div8.DYNAMIC_NODES}, f"_start{k}"))
    faults, duties = [], []
    power = float("nan")
    for freq, state, tag in jobs:
        r = sim.div8.run(crossing, freq, work / f"{crossing}_{freq}{tag}", state)
        if not r["ok"]:
            faults.append(f"{freq} MHz{tag.replace('_', ', ')}: ratio {r['ratio']:.3f}, swing {r['swing']:.2f} V")
        if finite(r["duty"]):
            duties.append(100 * r["duty"])
        if freq == 500 and not tag:
            power = r["power_uw"]
    header_check(work, crossing)
    span = f"{min(duties):.1f} to {max(duties):.1f}%" if duties else "none"
    freqs = f"{sim.div8.FREQS_MHZ[0]} to {sim.div8.FREQS_MHZ[-1]} MHz"
    text = (f"divides by 8 in {len(jobs) - len(faults)} of {len(jobs)} runs ({freqs}, 4 start states), "
            f"duty {span}, power {power:.0f} uW at 500 MHz")
    return text, faults


def clkmon(crossing, work):
    faults, trips, peaks = [], [], []
    for current in sim.clkmon.CURRENTS_UA:
        r = sim.clkmon.run(crossing, current, work / f"{crossing}_{current}")
        trip = max(r["trip_high_ns"], r["trip_low_ns"])
        trips.append(trip)
        peaks.append(r["ramp_peak_mv"])
        if r["false_trip"]:
            faults.append(f"{current:g} uA: trips while the clock runs at 400 MHz")
        if not trip < sim.clkmon.LIMIT_NS:
            faults.append(f"{current:g} uA: trips {trip:.1f} ns after the last edge, "
                          f"limit {sim.clkmon.LIMIT_NS:g} ns")
    header_check(work, crossing)
    currents = "/".join(f"{c:g}" for c in sim.clkmon.CURRENTS_UA)
    text = (f"trip {'/'.join(f'{t:.1f}' for t in trips)} ns at {currents} uA, "
            f"ramp peak while running {max(peaks):.0f} mV")
    return text, faults


def lksamp(crossing, work):
    r = sim.lksamp.run(crossing, work / crossing)
    header_check(work, crossing)
    faults = []
    if not r["polarity_ok"]:
        faults.append("a flag has the wrong polarity at the ends of the sweep")
    for name in ("early_ps", "late_ps", "rng_ps"):
        if not finite(r[name]):
            faults.append(f"{name[:-3]} flag changes more than once or never")
    text = (f"early/late edges {r['early_ps']:+.0f}/{r['late_ps']:+.0f} ps, rng edge {r['rng_ps']:+.0f} ps, "
            f"power {r['power_uw']:.0f} uW")
    return text, faults


def wincmp(crossing, work):
    vdd = spice.corners()[crossing]["vdd"]
    sweeps = tuple(name for name in ("equal_low", "equal_centre", "equal_high") if name in sim.wincmp.SWEEPS)
    report = sim.wincmp.run_corner(crossing, work / crossing, ("sweeps", "cases"), sweeps)
    header_check(work, crossing)
    faults = []
    for name, trips in report["sweeps"].items():
        for o in sim.wincmp.OUTPUTS:
            trip = trips[o]
            tap = sim.wincmp.NOMINAL[o] * vdd / 1.8
            if o in sim.wincmp.expected_trips(name):
                if not finite(trip):
                    faults.append(f"{name}: {o} does not trip once")
                elif abs(trip - tap) > sim.wincmp.TRIP_TOLERANCE:
                    faults.append(f"{name}: {o} trips at {trip:.3f} V, tap {tap:.3f} V")
            elif trip is not None:
                faults.append(f"{name}: {o} trips where it must not")
    wrong = [case for case in report["cases"] if case[2] != case[3]]
    order = " ".join(sim.wincmp.OUTPUTS)
    faults += [f"held case vc1 {vc1:.2f} V, vc2 {vc2:.2f} V (scaled): {order} {''.join(map(str, got))}, "
               f"expected {''.join(map(str, expected))}" for vc1, vc2, expected, got in wrong]
    low, high = report["sweeps"]["equal_low"], report["sweeps"]["equal_high"]

    def show(value):
        return f"{value:.3f}" if finite(value) else "none"

    centre = report["sweeps"].get("equal_centre", {})
    middle = f", mcen {show(centre['mcen'])} V" if "mcen" in centre else ""
    text = (f"mlo/mhi {show(low['mlo'])}/{show(high['mhi'])} V{middle}, v1lo/v1hi {show(low['v1lo'])}/"
            f"{show(high['v1hi'])} V, held cases {len(report['cases']) - len(wrong)} of {len(report['cases'])} right")
    return text, faults


def path(crossing, work):
    """The receive path of the duty bench: clkrx, the line at its 500 MHz lock point, tapmatch and outbuf."""
    proc = subprocess.run([sys.executable, str(ROOT / "bench" / "duty.py")], cwd=ROOT,
                          env=bench_env(crossing, work), stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    (work / "bench.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        last = (proc.stderr.strip().splitlines() or [f"exit {proc.returncode}"])[-1]
        raise BenchFault(f"duty.py: {last}")
    header_check(work, crossing)
    duty = require(spice.measures(proc.stdout), ("duty_pct",), "duty.py")["duty_pct"]
    setting = re.search(r"band (\d+), vc1 and vc2 at (\S+) V", proc.stdout)
    where = f" (band {setting.group(1)}, {setting.group(2)} V)" if setting else ""
    faults = []
    if not DUTY_ROW_PCT[0] <= duty <= DUTY_ROW_PCT[1]:
        faults.append(f"clk_out duty {duty:.2f}%, outside {DUTY_ROW_PCT[0]:g} to {DUTY_ROW_PCT[1]:g}%")
    return f"clk_out duty {duty:.2f}% at the 500 MHz lock point{where}", faults


RUNNERS = {"clkrx": clkrx, "dcell": dcell, "tapmatch": tapmatch, "pfd": pfd, "cpump": cpump, "cfilt": cfilt,
           "bias": bias, "div8": div8, "wincmp": wincmp, "lksamp": lksamp, "clkmon": clkmon, "outbuf": outbuf,
           "path": path}


# ONE ROW

CELLS = {
    "clkrx": ("cells/clkrx.spice", "cells/dcell.spice"),
    "dcell": ("cells/dcell.spice", "cells/tapmatch.spice", "cells/vcdl.spice"),
    "tapmatch": ("cells/dcell.spice", "cells/tapmatch.spice", "cells/vcdl.spice"),
    "pfd": ("cells/pfd.spice", "cells/cpump.spice"),
    "cpump": ("cells/cpump.spice",),
    "cfilt": ("cells/cfilt.spice", "cells/dcell.spice", "cells/cpump.spice", "top/sirdll.spice"),
    "bias": ("cells/bias.spice",),
    "div8": ("cells/div8.spice",),
    "wincmp": ("cells/wincmp.spice",),
    "lksamp": ("cells/lksamp.spice",),
    "clkmon": ("cells/clkmon.spice",),
    "outbuf": ("cells/outbuf.spice", "cells/dcell.spice", "cells/tapmatch.spice"),
    "path": ("cells/clkrx.spice", "cells/dcell.spice", "cells/tapmatch.spice", "cells/outbuf.spice",
             "cells/vcdl.spice"),
}


def cells_commit(block):
    """Last commit of the cells a block's bench reads, marked when the work tree differs from it."""
    paths = list(CELLS[block])
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], cwd=ROOT,
                            stdout=subprocess.PIPE, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT,
                           stdout=subprocess.PIPE, text=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_block(crossing, block, variant=""):
    """One row: the block's bench at one crossing. A bench that raises is a failed row."""
    work = RUNS / crossing / (block + variant)
    work.mkdir(parents=True, exist_ok=True)
    commit = cells_commit(block)
    start = child_cpu()
    try:
        figures, faults = RUNNERS[block](crossing, work)
    except Exception as error:  # noqa: BLE001, every crash is a failed row
        message = str(error).replace(f"{ROOT}/", "")
        figures, faults = "no figures", [f"bench did not run to the end: {type(error).__name__}: {message}"]
    bench = BENCHES[block] + (", stepping warnings accepted" if variant else "")
    row = {"crossing": crossing, "block": block, "bench": bench, "figures": figures,
           "faults": list(faults), "cells": commit, "cpu_s": round(child_cpu() - start, 1)}
    (work / "row.json").write_text(json.dumps(row, indent=1) + "\n")
    return row


def verdict(row):
    return "fail" if row["faults"] else "pass"


# TABLE

def stored_rows(crossings=spice.CROSSINGS, blocks=BLOCKS):
    rows = []
    for crossing in crossings:
        for block in blocks:
            path = RUNS / crossing / block / "row.json"
            if path.exists():
                rows.append(json.loads(path.read_text()))
            else:
                rows.append({"crossing": crossing, "block": block, "bench": BENCHES[block], "figures": "not run",
                             "faults": ["not run"], "cells": "-", "cpu_s": 0.0})
            tolerant = RUNS / crossing / (block + STEPPING_VARIANT) / "row.json"
            if tolerant.exists():
                rows.append(json.loads(tolerant.read_text()))
    return rows


def table(rows):
    lines = ["| Crossing | Block | Bench | Figures | Verdict | Cells | CPU s |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['crossing']} | {r['block']} | {r['bench']} | {r['figures']} | {verdict(r)} | "
                     f"{r['cells']} | {r['cpu_s']:.0f} |")
    failed = [r for r in rows if r["faults"]]
    total = sum(r["cpu_s"] for r in rows)
    lines += ["", f"CPU time of the rows above: {total / 60:.1f} min, one ngspice process at a time."]
    if failed:
        lines += ["", "Failed rows:", ""]
        lines += [f"- {r['crossing']}, {r['block']}: {'; '.join(r['faults'])}" for r in failed]
    return "\n".join(lines) + "\n"


def write_note(text, path=NOTE):
    note = path.read_text()
    if BEGIN not in note or END not in note:
        raise BenchFault(f"{path}: no table markers")
    head, rest = note.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    path.write_text(f"{head}{BEGIN}\n{text}{END}{tail}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", action="append", choices=spice.CROSSINGS)
    parser.add_argument("--block", action="append", choices=BLOCKS)
    parser.add_argument("--table-only", action="store_true", help="print the stored rows without running")
    parser.add_argument("--note", action="store_true", help=f"write the table into {NOTE.relative_to(ROOT)}")
    parser.add_argument("--stepping", action="store_true",
                        help="accept a singular matrix met during gmin or source stepping that then "
                             "completed, in the benches run inside this process; kept as extra rows")
    args = parser.parse_args()
    variant = ""
    if args.stepping:
        spice.FATAL = SteppingTolerant(spice.FATAL)
        variant = STEPPING_VARIANT
    for name in SIGNOFF_VARIABLES:
        os.environ.pop(name, None)
    os.environ["OMP_NUM_THREADS"] = "1"

    crossings = args.crossing or spice.CROSSINGS
    blocks = args.block or BLOCKS
    if not args.table_only:
        for crossing in crossings:
            for block in blocks:
                row = run_block(crossing, block, variant)
                print(f"{crossing:9} {block:8} {verdict(row):4} {row['cpu_s']:7.0f} s  {row['figures']}", flush=True)
                for fault in row["faults"]:
                    print(f"{'':19} {fault}", flush=True)

    text = table(stored_rows())
    print(text)
    if args.note:
        write_note(text)
    return 1 if any(r["faults"] for r in stored_rows(crossings, blocks)) else 0


if __name__ == "__main__":
    sys.exit(main())
