import re
from pathlib import Path

import numpy as np

from sim import spice

CONTROL_RANGE = (0.4, 1.4)
WINDOW = (0.5, 1.3)


# DECK PIECES

def header_vdd(header):
    """Supply of a corner header, from its vdd parameter or else the run's corner."""
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*\{?\s*([0-9.eE+-]+)", header, re.I | re.M)
    if match:
        return float(match.group(1))
    return float(spice.run_corner()["vdd"])


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(3)]


def driver(node):
    """Pulse behind 50 ohm and two bench inverters. Loaded by the line's first cell and tapmatch, ref
    rises in about 95 ps and falls in about 58 ps (10 to 90%) at tt."""
    return f"""
* CLOCK DRIVER
rsrc src drv_in 50
xdn1 drv drv_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp1 drv drv_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn2 {node} drv 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdp2 {node} drv vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
"""


def line_and_loads(vc1, vc2, estimate_note=False):
    """The line with tapmatch, and the inputs that hang on its nodes as estimated capacitors."""
    note = "* Inputs of div8, clkmon, outbuf, the detectors and lksamp are estimated as capacitors.\n"
    return f"""* LINE AND ITS LOADS
{note if estimate_note else ""}xline ref mid out {vc1} {vc2} b0 b1 b2 vddl 0 vcdl
xtap ref mid out refr midr midb outm outr vddl 0 tapmatch
cwref ref 0 4f $ wire load
cdivmon ref 0 3f
coutbuf out 0 2f
crefr refr 0 3f
coutr outr 0 5f
cmidb midb 0 3f
coutm outm 0 3f
cmidr midr 0 2f
"""


def line_deck(header, cells, points, vdd, vddl, tstop, period, maxstep=20e-12, title="line delay table",
              prefix=""):
    """One deck that runs a transient for every (band, vc) point and writes each to its own file."""
    lines = [f"* {title}", header, ".options method=trap", cells, ""]
    lines.append(f"""
* SUPPLIES AND CONTROLS
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvc vc 0 0.9
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vsrc src 0 pulse(0 {vdd} 0.2n 50p 50p {period / 2 - 50e-12} {period})
{driver("ref")}
{line_and_loads("vc", "vc", estimate_note=True)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
""")
    names = []
    for band, vc in points:
        name = f"{prefix}b{band}_vc{vc:.3f}"
        names.append(name)
        for bit, level in zip(("vb0", "vb1", "vb2"), band_bits(band)):
            lines.append(f"alter {bit} dc = {vdd * level}")
        lines.append(f"alter vvc dc = {vc}")
        lines.append(f"tran 10p {tstop} 0 {maxstep}")
        lines.append(f"wrdata {name}.txt v(ref) v(mid) v(out) v(midb) v(outm)")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), names


# EDGE TIMES

def edges(time, wave, level, rising=True):
    """Times at which a waveform crosses level in one direction, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_delays(data, level, edge):
    """Delays ref to mid and ref to out of one rising edge, counted from the start of the run."""
    time = data["time"]
    start = edges(time, data["v(ref)"], level)
    delays = []
    for node in ("v(mid)", "v(out)"):
        stop = edges(time, data[node], level)
        if len(start) <= edge or len(stop) <= edge:
            raise spice.SpiceError(f"{node} has {len(stop)} rising edges for ref's {len(start)}")
        delays.append(stop[edge] - start[edge])
    return tuple(delays)


def follow(time, source, target, level, source_rising, target_rising, edge):
    """Delay from one edge of source to the next edge of target."""
    starts = edges(time, source, level, source_rising)
    if len(starts) <= edge:
        raise spice.SpiceError(f"only {len(starts)} source edges")
    stops = edges(time, target, level, target_rising)
    stops = stops[stops > starts[edge]]
    if len(stops) == 0:
        raise spice.SpiceError("no target edge after the source edge")
    return stops[0] - starts[edge]


def tap_delays(data, level, edge):
    """Delays to the rising edges that pfd2 compares: mid falling to midb, out rising to outm."""
    time = data["time"]
    return {
        "inv_rise": follow(time, data["v(mid)"], data["v(midb)"], level, False, True, edge),
        "tg_rise": follow(time, data["v(out)"], data["v(outm)"], level, True, True, edge),
    }


# DELAY TABLE

# A point of a first pass counts only when its last timed crossing lies this far before the
# stop. The steps that ngspice shortens to land on the stop then stay clear of every crossing,
# so the point is the same as in a full-length run.
FIRST_PASS_MARGIN = 100e-12


def point_timing(data, level, edge):
    """Delays of one table point and the time of the last crossing that they use."""
    time = data["time"]
    mid, out = edge_delays(data, level, edge)
    taps = tap_delays(data, level, edge)
    start = edges(time, data["v(ref)"], level)[edge]
    fall = edges(time, data["v(mid)"], level, rising=False)[edge]
    latest = max(start + out + taps["tg_rise"], fall + taps["inv_rise"])
    return {"mid": mid, "out": out, **taps}, latest


def delay_table(header, cells, workdir, vcs, bands=range(8), vddl=None, vdd=None, period=4e-9,
                edge=1, longest=8e-9, maxstep=20e-12, first_tail=None):
    """Rising-edge delays in seconds for every band and vc, with vc1 = vc2 = vc.

    mid and out are the delays from ref, inv_rise and tg_rise those of the two paths into pfd2.
    With first_tail every point is first run to first_tail past the timed reference edge, and
    only the points whose edges have not all passed by then are run again to longest.
    """
    vcs = [float(v) for v in vcs]
    bands = [int(b) for b in bands]
    if vdd is None:
        vdd = header_vdd(header)
    if vddl is None:
        vddl = vdd
    workdir = Path(workdir)
    start = 0.2e-9 + edge * period
    passes = [("line", start + longest, "")]
    if first_tail is not None and first_tail < longest:
        passes.insert(0, ("line_first", start + first_tail, "first_"))

    # The bank's floating plates settle over the first edges, so an edge after them is timed.
    pending = [(band, vc) for band in bands for vc in vcs]
    found = {}
    for deck_name, tstop, prefix in passes:
        if not pending:
            break
        last = deck_name == "line"
        deck, names = line_deck(header, cells, pending, vdd, vddl, tstop, period, maxstep, prefix=prefix)
        spice.run(deck, workdir, deck_name)
        again = []
        for point, name in zip(pending, names):
            data = spice.read_wrdata(workdir / f"{name}.txt")
            try:
                values, latest = point_timing(data, vddl / 2, edge)
            except spice.SpiceError:
                if last:
                    raise
                again.append(point)
                continue
            if not last and latest > tstop - FIRST_PASS_MARGIN:
                again.append(point)
                continue
            found[point] = values
        pending = again

    shape = (len(bands), len(vcs))
    table = {"bands": np.array(bands), "vcs": np.array(vcs), "vddl": vddl}
    for key in ("mid", "out", "inv_rise", "tg_rise"):
        table[key] = np.empty(shape)
    for (band, vc), values in found.items():
        i, j = bands.index(band), vcs.index(vc)
        for key, value in values.items():
            table[key][i, j] = value
    return table


# TUNING FIGURES

def _value_at(vcs, delays, vc):
    return float(np.interp(vc, vcs, delays))


def _vc_for_delay(vcs, delays, target):
    """vc at which a rising delay curve reaches target, extended linearly past either end."""
    if target <= delays[0]:
        slope = (delays[1] - delays[0]) / (vcs[1] - vcs[0])
        return vcs[0] + (target - delays[0]) / slope
    if target >= delays[-1]:
        slope = (delays[-1] - delays[-2]) / (vcs[-1] - vcs[-2])
        return vcs[-1] + (target - delays[-1]) / slope
    return float(np.interp(target, delays, vcs))


def tuning_figures(vcs, bands, delays, control=CONTROL_RANGE, window=WINDOW):
    """Range, overlap and band-step figures of a line delay table (delays[band, vc] in seconds)."""
    vcs = np.asarray(vcs, dtype=float)
    bands = list(bands)
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 2 or delays.shape != (len(bands), len(vcs)):
        raise ValueError(f"delay table of shape {delays.shape} for {len(bands)} bands and {len(vcs)} vc")
    if bands != list(range(8)):
        raise ValueError(f"bands {bands} are not 0 to 7")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise ValueError("delay table holds a missing or non-positive value")
    if np.any(np.diff(vcs) <= 0):
        raise ValueError("vc points are not strictly rising")
    low, high = control
    for edge in (low, high, *window):
        if not np.any(np.isclose(vcs, edge)):
            raise ValueError(f"vc {edge} V is not a point of the table")
    if np.any(np.diff(delays, axis=1) <= 0):
        raise ValueError("delay does not rise with vc in some band")

    # Ends of the control range
    lower = np.array([_value_at(vcs, row, low) for row in delays])
    upper = np.array([_value_at(vcs, row, high) for row in delays])
    if np.any(np.diff(lower) <= 0) or np.any(np.diff(upper) <= 0):
        raise ValueError("delay does not rise with the band code")

    # Overlap of adjacent bands, against the wider of the two spans
    span = upper - lower
    overlap = (upper[:-1] - lower[1:]) / np.maximum(span[:-1], span[1:]) * 100

    # Band step seen from the window's long-delay edge
    steps = []
    for band in range(7):
        target = _value_at(vcs, delays[band], window[1])
        steps.append(window[1] - _vc_for_delay(vcs, delays[band + 1], target))

    return {
        "f_low_mhz": 1e-6 / upper[-1],
        "f_high_mhz": 1e-6 / lower[0],
        "overlap_min_pct": float(np.min(overlap)),
        "band_step_max_v": float(np.max(steps)),
        "window_v": window[1] - window[0],
        "overlap_pct": overlap,
        "band_step_v": np.array(steps),
    }


# LOCK SETTING

def lock_setting(table, period, start_error=0.0, centre=0.9):
    """Band whose one-period voltage lies nearest the window centre, that voltage, and the
    voltage at which the line is start_error shorter than the period (vc1 = vc2).

    Bands in which the table reaches the start point come first, so that the start error holds."""
    vcs = np.asarray(table["vcs"], dtype=float)
    candidates = []
    for band, delays in zip(table["bands"], np.asarray(table["out"], dtype=float)):
        if not delays[0] <= period <= delays[-1]:
            continue
        lock_vc = float(np.interp(period, delays, vcs))
        reaches_start = delays[0] <= period - start_error
        candidates.append((not reaches_start, abs(lock_vc - centre), int(band), lock_vc, delays))
    if not candidates:
        raise spice.SpiceError(f"no band reaches {period * 1e9:.3g} ns of delay")
    _, _, band, lock_vc, delays = min(candidates, key=lambda c: c[:2])
    start_vc = float(np.interp(period - start_error, delays, vcs))
    return band, lock_vc, start_vc


# LOCK POINT FIGURES

def half_gains(table, band, vc):
    """Delay gains (s/V) of the first half (ref to mid) and the second half (mid to out) at vc in
    one band, from the local slopes of a table run with vc1 = vc2."""
    vcs = np.asarray(table["vcs"], dtype=float)
    bands = [int(b) for b in table["bands"]]
    if band not in bands:
        raise ValueError(f"band {band} is not in the table")
    if len(vcs) < 2 or np.any(np.diff(vcs) <= 0):
        raise ValueError("vc points are not strictly rising")
    if not vcs[0] <= vc <= vcs[-1]:
        raise ValueError(f"vc {vc} V lies outside the table")
    row = bands.index(band)
    first = np.asarray(table["mid"], dtype=float)[row]
    second = np.asarray(table["out"], dtype=float)[row] - first
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("delay table holds a missing value")
    return tuple(float(np.interp(vc, vcs, np.gradient(half, vcs))) for half in (first, second))


def control_capacitance(time, charge_current, voltage, period, start):
    """Capacitance that a slowly ramped control node shows, one figure for every whole period after
    the first one past start.

    The line's edges kick the node every period, and their timing drifts as the ramp moves the delay,
    so a window of one period catches a varying part of a kick. The charge and the voltage are
    therefore averaged over a sliding period first, which takes in every phase of the kicks."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(charge_current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or current.shape != time.shape or voltage.shape != time.shape:
        raise ValueError("time, current and voltage are not one trace")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise ValueError("NaN or inf in the trace")
    # ngspice repeats the time of a breakpoint, so equal neighbours are allowed
    if time.size < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time goes back or does not advance")
    if period <= 0:
        raise ValueError(f"period {period}")
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < 3 or start < time[0]:
        raise ValueError("the trace holds fewer than three whole periods after start")

    def integral(values):
        return np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])

    charge = integral(current)
    bounds = start + period * np.arange(count + 1)
    sliding = []
    for wave in (charge, voltage):
        area = np.interp(bounds, time, integral(wave))
        sliding.append(np.diff(area) / period)
    charge_mean, voltage_mean = sliding
    rise = np.diff(voltage_mean)
    if np.any(np.abs(rise) < 1e-9):
        raise ValueError("the voltage does not move within a period")
    return (voltage_mean[:-1] + voltage_mean[1:]) / 2, np.diff(charge_mean) / rise


def ramp_deck(header, cells, band, vdd, vddl, period, v0, v1, hold, ramp, maxstep=20e-12):
    """vc1 and vc2 held at v0 for hold, then ramped together to v1 over ramp, with their currents."""
    bits = [vdd * level for level in band_bits(band)]
    tstop = 0.2e-9 + hold + ramp
    wave = f"pwl(0 {v0} {0.2e-9 + hold} {v0} {tstop} {v1})"
    # A tighter reltol, because the default stopped on a too-small time step at tt on the extracted line.
    return f"""* control node capacitance
{header}
.options method=trap reltol=1e-4
{cells}

* SUPPLIES AND CONTROLS
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvc1 vc1 0 {wave}
vvc2 vc2 0 {wave}
vb0 b0 0 {bits[0]}
vb1 b1 0 {bits[1]}
vb2 b2 0 {bits[2]}
vsrc src 0 pulse(0 {vdd} 0.2n 50p 50p {period / 2 - 50e-12} {period})
{driver("ref")}
{line_and_loads("vc1", "vc2")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p {tstop} 0 {maxstep}
wrdata ramp.txt v(vc1) v(vc2) i(vvc1) i(vvc2)
quit
.endc
.end
"""


def control_table(header, cells, workdir, band, vdd=None, vddl=None, period=2e-9, v0=0.0, v1=1.4,
                  hold=8e-9, ramp=140e-9):
    """Capacitance of each half's control node against its voltage, with the line running."""
    if vdd is None:
        vdd = header_vdd(header)
    if vddl is None:
        vddl = vdd
    workdir = Path(workdir)
    spice.run(ramp_deck(header, cells, band, vdd, vddl, period, v0, v1, hold, ramp), workdir, "ramp")
    data = spice.read_wrdata(workdir / "ramp.txt")
    start = 0.2e-9 + hold
    result = {}
    for half in ("vc1", "vc2"):
        # A source's current flows from its positive node through it, so the node takes -i.
        volts, farads = control_capacitance(data["time"], -data[f"i(v{half})"], data[f"v({half})"],
                                            period, start)
        result["vc"], result[half] = volts, farads
    return result
