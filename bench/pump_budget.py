#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import fit as fitting  # noqa: E402
from sim import line, measure, netlist, spice  # noqa: E402
from sim.pump import (EXTRAS, PERIOD, STEADY, VC_PULSED, VC_WINDOW, per_cycle, pulse, rail_row,  # noqa: E402
                      steady, widths)

SETTINGS = {"lock": 0, "wide": 1}      # level of the bias cell's wide input, as a share of vdd
PUMPS = (1, 2)
GAIN_VCS = (0.5, 0.7, 0.9, 1.1, 1.3)   # where a lock point may lie
GAIN_ERROR = 10e-12
OFFSET_VCS = tuple(round(0.3 + 0.1 * k, 3) for k in range(12))
LOW_RAIL_VCS = (0.0, 0.05, 0.1)
TOP_RAIL_STEPS = (-0.1, 0.0, 0.1)      # from vdd
DC_STEP = 0.1
CYCLES = 28                            # the last STEADY of them are measured
HEADROOM_VCS = (0.9, 1.4)              # up current at the top of the window against mid-window
SWITCH_NODES = ("ps", "ns")            # common sources of the up and dn switches
MAX_STEP = 100e-12
LOAD_IMON = ("sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
             "$ clkmon's mirror input")


class BudgetError(RuntimeError):
    pass


# CELLS

def pump_cells(cells, cell=None):
    """The cells of the run, with the cpump subcircuit (and any subcircuit beside it) taken from
    the netlist file cell where one is given."""
    bodies = netlist.subckts(cells)
    if cell:
        candidate = netlist.subckts(Path(cell).read_text())
        if "cpump" not in candidate:
            raise BudgetError(f"{cell} holds no cpump subcircuit")
        bodies.update(candidate)
        cells = "\n".join(bodies.values())
    for name in ("bias", "cpump"):
        if name not in bodies:
            raise BudgetError(f"the netlist has no {name} subcircuit")
    return cells


def run_cells():
    """signoff's netlist, or by hand the schematics of the bias cell and the pump alone."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.cells_netlist()
    return spice.schematic_cells(["bias", "cpump"])


# STATIC CURRENTS

def static_deck(header, cells, vdd):
    """Pump one on ip1 and pump two on ip2, both on one swept vc through their own meters, with
    up held and then dn held, in both settings."""
    stop = vdd + 0.2
    sweeps = []
    for setting, wide in SETTINGS.items():
        for held, other in (("up", "dn"), ("dn", "up")):
            sweeps += [f"alter vwide dc = {vdd * wide:.4g}",
                       f"alter v{held} dc = {vdd:.4g}", f"alter v{other} dc = 0",
                       f"dc vvc 0 {stop:.4g} {DC_STEP}",
                       f"wrdata dc_{setting}_{held}.txt i(vm1) i(vm2)",
                       "destroy all"]
    body = "\n".join(sweeps)
    return f"""* pump currents with up or dn held
{header}
.options {fitting.OP_OPTIONS}
{cells}
vsup vdd 0 {vdd:.4g}
vwide wide 0 0
vpre pre 0 0
vup up 0 0
vdn dn 0 0
vvc vc 0 0.9
xbias ip1 ip2 imon wide vdd 0 bias
xlimon imon imon vdd vdd {LOAD_IMON}
vm1 vc vc1 0
xcp1 up dn pre ip1 vc1 vdd 0 cpump
vm2 vc vc2 0
xcp2 up dn pre ip2 vc2 vdd 0 cpump

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
quit
.endc
.end
"""


def static_currents(header, cells, work, vdd):
    """Up and dn current of each pump into vc against vc, by setting and pump."""
    spice.run(static_deck(header, cells, vdd), work, "static")
    out = {}
    for setting in SETTINGS:
        up = spice.read_wrdata(Path(work) / f"dc_{setting}_up.txt")
        dn = spice.read_wrdata(Path(work) / f"dc_{setting}_dn.txt")
        if not np.array_equal(up["v-sweep"], dn["v-sweep"]):
            raise BudgetError(f"{setting}: the up and dn sweeps differ")
        for pump in PUMPS:
            # The meter's current flows from vc into the pump.
            out[(setting, pump)] = {"vc": up["v-sweep"], "up": -up[f"i(vm{pump})"], "dn": dn[f"i(vm{pump})"]}
    return out


def static_row(sweep, vdd):
    """Ip at vc 0.9 V (mean of up and dn) and the worst DC mismatch over VC_WINDOW."""
    vc, iup, idn = (np.asarray(sweep[key], dtype=float) for key in ("vc", "up", "dn"))
    if not (np.all(np.isfinite(iup)) and np.all(np.isfinite(idn))):
        raise BudgetError("a static current is not a number")
    inside = (vc >= VC_WINDOW[0] - 1e-6) & (vc <= VC_WINDOW[1] + 1e-6)
    if np.any(iup[inside] <= 0) or np.any(idn[inside] <= 0):
        raise BudgetError("up or dn current not positive inside the window")
    row = rail_row(vc, iup, idn, vdd)
    return {"ip": 0.5e-6 * (row["up_09_ua"] + row["dn_09_ua"]), "up_09_ua": row["up_09_ua"],
            "dn_09_ua": row["dn_09_ua"], "mismatch_pct": row["mismatch_pct"], "mismatch_vc": row["mismatch_vc"]}


def headroom_row(sweep, vcs=HEADROOM_VCS):
    """Up current at the two vcs and its shortfall (%) at the second against the first."""
    vc, iup = (np.asarray(sweep[key], dtype=float) for key in ("vc", "up"))
    if vc.ndim != 1 or vc.shape != iup.shape or len(vc) < 2:
        raise BudgetError(f"{vc.shape} sweep points for {iup.shape} up currents")
    if not (np.all(np.isfinite(vc)) and np.all(np.isfinite(iup))) or np.any(np.diff(vc) <= 0):
        raise BudgetError("the up sweep is not a finite rising vc")
    if vc[0] > min(vcs) + 1e-6 or vc[-1] < max(vcs) - 1e-6:
        raise BudgetError(f"sweep {vc[0]:.2f} to {vc[-1]:.2f} V misses {vcs} V")
    mid, top = (float(np.interp(point, vc, iup)) for point in vcs)
    if not mid > 0:
        raise BudgetError(f"up current {mid:.3e} A at {vcs[0]} V")
    return {"mid_ua": 1e6 * mid, "top_ua": 1e6 * top, "headroom_pct": 100 * (mid - top) / mid}


# PULSED PUMPS
# Pulse sources drive the pumps, not the detector. The budgets are stated per ps of pulse width,
# and a detector in front would add its own gain and the mismatch of its up and dn paths, which
# the detector's benches hold. Every pump has its own sources, so that the widths are exact.

def transient_deck(header, cells, vdd, pairs, runs, title, cycles=CYCLES, nodes=()):
    """Bias cells, each with pump one on ip1 and pump two on ip2, every pump on its own held vc
    and driven by its own up and dn pulses (sim.pump.pulse, real edges behind 50 ohm).

    pairs holds one ((up, dn), (up, dn)) pair of widths for each bias cell, and runs holds
    (name, setting, {pump id: vc}) for each transient. A pump id is "k_p", bias cell k and pump p.
    The pumps named in nodes also have their SWITCH_NODES written."""
    parts = []
    probes = []
    for k, pair in enumerate(pairs):
        parts.append(f"xbias{k} ip1_{k} ip2_{k} imon{k} wide vdd 0 bias\n"
                     f"xlimon{k} imon{k} imon{k} vdd vdd {LOAD_IMON}\n")
        for pump, (up, dn) in zip(PUMPS, pair):
            name = f"{k}_{pump}"
            parts.append(pulse(f"up{name}", f"up{name}", 0.5e-9, up)
                         + pulse(f"dn{name}", f"dn{name}", 0.5e-9, dn)
                         + f"vhold{name} vc{name} 0 0.9\n"
                         + f"xcp{name} up{name} dn{name} pre ip{pump}_{k} vc{name} vdd 0 cpump\n")
            probes.append(f"i(vhold{name}) v(xcp{name}.dummy)"
                          + "".join(f" v(xcp{name}.{node})" for node in SWITCH_NODES if name in nodes))
    ids = {f"{k}_{pump}" for k in range(len(pairs)) for pump in PUMPS}
    if not set(nodes) <= ids:
        raise BudgetError(f"switch nodes of {sorted(set(nodes) - ids)}, the deck has {sorted(ids)}")
    control = []
    for name, setting, vcs in runs:
        if set(vcs) != ids:
            raise BudgetError(f"run {name} holds {sorted(vcs)}, the deck {sorted(ids)}")
        control.append(f"alter vwide dc = {vdd * SETTINGS[setting]:.4g}")
        control += [f"alter vhold{pump} dc = {vc:.4g}" for pump, vc in sorted(vcs.items())]
        control += [f"tran 5p {(cycles + 0.25) * PERIOD:.6e} 0 {spice.largest_step(MAX_STEP):.3g}",
                    f"wrdata {name}.txt {' '.join(probes)}", "destroy all"]
    body = "\n".join(control)
    return f"""* {title}
{header}
{spice.charge_options(fitting.OP_OPTIONS)}
{cells}
vsup vdd 0 {vdd:.4g}
vwide wide 0 0
vpre pre 0 0
{"".join(parts)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
quit
.endc
.end
"""


def steady_pump(time, current, dummy, vc, last=STEADY):
    """Steady charge a cycle into vc and its spread, and over the same last cycles the mean of
    dummy less vc and the swing (max - min) of dummy's cycle means. Each cycle starts 0.25 ns
    ahead of its pulses."""
    charges = per_cycle(time, current)
    mean, spread = steady(charges, last)
    edges = 0.25e-9 + PERIOD * np.arange(len(charges) - last, len(charges) + 1)
    means = measure.cycle_means(time, dummy, edges)
    return {"charge": float(mean), "spread": float(spread), "offset": float(np.mean(means)) - vc,
            "swing": float(np.ptp(means))}


def last_cycle_swing(time, voltage, start=0.25e-9, period=PERIOD):
    """Peak-to-peak of voltage over the last whole period from start on."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise ValueError("time and voltage must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))) or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise and the voltage be finite")
    count = int((time[-1] - start) / period + 1e-6)
    if count < 1:
        raise ValueError("record shorter than one period")
    begin = start + period * (count - 1)
    inside = voltage[(time > begin) & (time < begin + period)]
    ends = np.interp([begin, begin + period], time, voltage)
    return float(np.ptp(np.concatenate((ends, inside))))


def run_transients(header, cells, work, vdd, tag, pairs, runs, nodes=()):
    """steady_pump of every pump in every run, keyed (run, pump id), with the last cycle's swing
    of each of SWITCH_NODES beside it for the pumps named in nodes."""
    deck = transient_deck(header, cells, vdd, pairs, runs, f"pump budgets, {tag}", nodes=nodes)
    spice.run(deck, work, tag)
    out = {}
    for name, _, vcs in runs:
        data = spice.read_wrdata(Path(work) / f"{name}.txt")
        for pump, vc in vcs.items():
            try:
                out[(name, pump)] = steady_pump(data["time"], data[f"i(vhold{pump})"],
                                                data[f"v(xcp{pump}.dummy)"], vc)
                if pump in nodes:
                    out[(name, pump)].update({node: last_cycle_swing(data["time"], data[f"v(xcp{pump}.{node})"])
                                              for node in SWITCH_NODES})
            except (KeyError, ValueError) as why:
                raise BudgetError(f"{tag} run {name}, pump {pump}: {why}") from why
    return out


def gain_case(header, cells, work, vdd):
    """Steady charge at +-GAIN_ERROR on both pumps at every GAIN_VCS, keyed (setting, pump, vc, sign)."""
    plus, minus = widths(GAIN_ERROR), widths(-GAIN_ERROR)
    pairs = [(plus, plus), (minus, minus)]
    runs = [(f"gain_{setting}_{vc}", setting, {pump: vc for pump in ("0_1", "0_2", "1_1", "1_2")})
            for setting in SETTINGS for vc in GAIN_VCS]
    found = run_transients(header, cells, work, vdd, "gain", pairs, runs)
    out = {}
    for name, setting, vcs in runs:
        vc = vcs["0_1"]
        for pump in PUMPS:
            out[(setting, pump, vc, +1)] = found[(name, f"0_{pump}")]["charge"]
            out[(setting, pump, vc, -1)] = found[(name, f"1_{pump}")]["charge"]
    return out


def lone_case(header, cells, work, vdd):
    """Steady charge at the lock width and with a lone extra pulse on up or dn, keyed
    (setting, vc, extra, case) with case lock, up or dn. Each extra runs on its own pump beside
    that pump's own lock case: the first extra on pump one, the second on pump two.

    Beside it, from the lock cases, each pump's steady charge keyed (setting, pump, vc) and the
    last cycle's swing of its switch nodes keyed (node, setting, pump, vc)."""
    first, second = EXTRAS
    lock = widths(0.0)
    pairs = [(lock, lock), (widths(first), widths(second)), (widths(-first), widths(-second))]
    runs = [(f"lone_{setting}_{vc}", setting, {f"{k}_{pump}": vc for k in range(3) for pump in PUMPS})
            for setting in SETTINGS for vc in VC_PULSED]
    found = run_transients(header, cells, work, vdd, "lone", pairs, runs, nodes=[f"0_{pump}" for pump in PUMPS])
    charges, zero, swings = {}, {}, {}
    for name, setting, vcs in runs:
        vc = vcs["0_1"]
        for pump, extra in zip(PUMPS, (first, second)):
            for k, case in enumerate(("lock", "up", "dn")):
                charges[(setting, vc, extra, case)] = found[(name, f"{k}_{pump}")]["charge"]
            locked = found[(name, f"0_{pump}")]
            zero[(setting, pump, vc)] = locked["charge"]
            for node in SWITCH_NODES:
                swings[(node, setting, pump, vc)] = locked[node]
    return charges, zero, swings


def offset_points(vdd):
    """vc of the dummy runs: the offset grid and the points near both rails."""
    top = tuple(round(vdd + step, 3) for step in TOP_RAIL_STEPS)
    return tuple(sorted(set(OFFSET_VCS) | set(LOW_RAIL_VCS) | set(top)))


def offset_case(header, cells, work, vdd):
    """Cycle mean of dummy less vc at the lock width and the swing of dummy's cycle means, each
    keyed (setting, vc). Pump one and pump two take alternate points."""
    points = offset_points(vdd)
    if len(points) % 2:
        points = points + (points[-1],)
    pairs = [(widths(0.0), widths(0.0))]
    runs = [(f"dummy_{setting}_{k}", setting, {"0_1": points[2 * k], "0_2": points[2 * k + 1]})
            for setting in SETTINGS for k in range(len(points) // 2)]
    found = run_transients(header, cells, work, vdd, "dummy", pairs, runs)
    keys = {(setting, vcs[pump]): (name, pump) for name, setting, vcs in runs for pump in vcs}
    return ({key: found[run]["offset"] for key, run in keys.items()},
            {key: found[run]["swing"] for key, run in keys.items()})


# FIGURES

def require(found, expected, what):
    """Fail on any expected key that a figure has no value for."""
    missing = sorted(set(expected) - set(found), key=str)
    if missing:
        more = " and more" if len(missing) > 4 else ""
        raise BudgetError(f"no {what} for {', '.join(map(str, missing[:4]))}{more}")


def small_signal_gain(q_plus, q_minus, error=GAIN_ERROR):
    """Charge a cycle per second of error between -error and +error."""
    if not (np.isfinite(q_plus) and np.isfinite(q_minus)) or error <= 0:
        raise BudgetError("gain needs two finite charges and a positive error")
    return (q_plus - q_minus) / (2 * error)


def gain_figures(charges, currents, settings=tuple(SETTINGS), vcs=GAIN_VCS):
    """Worst |G/Ip - 1| and, within one setting, the spread of G over every vc and both pumps.

    charges is keyed (setting, pump, vc, sign) and currents (setting, pump), and both must
    cover every setting, pump, vc and sign."""
    points = [(setting, pump, vc) for setting in settings for pump in PUMPS for vc in vcs]
    require(charges, [point + (sign,) for point in points for sign in (+1, -1)], "gain charge")
    require(currents, [(setting, pump) for setting in settings for pump in PUMPS], "static current")
    gains = {}
    for setting, pump, vc in points:
        ip = currents[(setting, pump)]
        if not ip > 0:
            raise BudgetError(f"{setting} pump {pump}: Ip {ip}")
        gain = small_signal_gain(charges[(setting, pump, vc, +1)], charges[(setting, pump, vc, -1)])
        if not gain > 0:
            raise BudgetError(f"{setting} pump {pump} at {vc} V: charge falls with up's width")
        gains[(setting, pump, vc)] = (gain, gain / ip)
    worst = max(gains, key=lambda key: abs(gains[key][1] - 1))
    spreads = {}
    for setting in settings:
        values = np.array([g for key, (g, _) in gains.items() if key[0] == setting])
        spreads[setting] = 100 * np.ptp(values) / values.mean()
    spread = max(spreads, key=spreads.get)
    return {"gain_error_pct": 100 * abs(gains[worst][1] - 1), "gain_error_at": worst,
            "gain_spread_pct": float(spreads[spread]), "gain_spread_at": spread, "gains": gains}


def lone_mismatch(q_lock, q_up, q_dn):
    """Mismatch (%) of a lone up pulse's charge against a lone dn pulse's, each on top of the
    lock width."""
    up, dn = q_up - q_lock, q_lock - q_dn
    if not (np.isfinite(up) and np.isfinite(dn)) or up <= 0 or dn <= 0:
        raise BudgetError(f"lone pulses carry {up:.3e} C up and {dn:.3e} C dn")
    return 100 * abs(up - dn) / ((up + dn) / 2)


def pulse_figures(charges, settings=tuple(SETTINGS), vcs=VC_PULSED, extras=EXTRAS):
    """Worst lone-pulse mismatch over every setting, vc and extra, from charges keyed
    (setting, vc, extra, case) with case lock, up or dn."""
    cases = ("lock", "up", "dn")
    points = [(setting, vc, extra) for setting in settings for vc in vcs for extra in extras]
    require(charges, [point + (case,) for point in points for case in cases], "lone-pulse charge")
    rows = {point: lone_mismatch(*(charges[point + (case,)] for case in cases)) for point in points}
    worst = max(rows, key=rows.get)
    return {"pulse_mismatch_pct": rows[worst], "pulse_mismatch_at": worst, "rows": rows}


def offset_figures(offsets, vdd, settings=tuple(SETTINGS)):
    """Worst |dummy - vc| over OFFSET_VCS, and the count of points near the rails where dummy
    lies beyond vc, away from the window, in every setting."""
    top = [round(vdd + step, 3) for step in TOP_RAIL_STEPS]
    worst, count, far = None, 0, []
    for setting in settings:
        def offset(vc):
            value = offsets.get((setting, round(vc, 3)))
            if value is None or not np.isfinite(value):
                raise BudgetError(f"{setting}: no dummy offset at {vc} V")
            return value
        for vc in OFFSET_VCS:
            if worst is None or abs(offset(vc)) > abs(worst[2]):
                worst = (setting, vc, offset(vc))
        for vc, above in [(vc, True) for vc in top] + [(vc, False) for vc in LOW_RAIL_VCS]:
            if (offset(vc) > 0) if above else (offset(vc) < 0):
                count += 1
                far.append((setting, vc))
    return {"dummy_offset_mv": 1e3 * abs(worst[2]), "dummy_offset_at": worst[:2],
            "dummy_far_side_points": count, "far_side": far}


def dc_figures(rows, settings=tuple(SETTINGS)):
    """Worst DC mismatch over every setting and pump, from static_row rows keyed (setting, pump)."""
    require(rows, [(setting, pump) for setting in settings for pump in PUMPS], "static current")
    worst = max(rows, key=lambda key: rows[key]["mismatch_pct"])
    return {"dc_mismatch_pct": rows[worst]["mismatch_pct"], "dc_mismatch_at": (*worst, rows[worst]["mismatch_vc"])}


def headroom_figures(sweeps, settings=tuple(SETTINGS)):
    """Largest signed shortfall of the up current at vc 1.4 V against 0.9 V over every setting and
    pump, from the static sweeps keyed (setting, pump)."""
    keys = [(setting, pump) for setting in settings for pump in PUMPS]
    require(sweeps, keys, "up current sweep")
    rows = {key: headroom_row(sweeps[key]) for key in keys}
    worst = max(rows, key=lambda key: rows[key]["headroom_pct"])
    return {"headroom_pct": rows[worst]["headroom_pct"], "headroom_at": worst, "rows": rows}


def zero_error_figures(charges, settings=tuple(SETTINGS), vcs=VC_PULSED):
    """Charge a cycle at the lock width, largest in magnitude over every setting, pump and vc,
    from charges keyed (setting, pump, vc)."""
    keys = [(setting, pump, vc) for setting in settings for pump in PUMPS for vc in vcs]
    require(charges, keys, "charge at the lock width")
    if not all(np.isfinite(charges[key]) for key in keys):
        raise BudgetError("a charge at the lock width is not a number")
    worst = max(keys, key=lambda key: abs(charges[key]))
    return {"zero_error_charge_fc": 1e15 * abs(charges[worst]), "zero_error_charge_signed_fc": 1e15 * charges[worst],
            "zero_error_charge_at": worst}


def switch_node_figures(swings, settings=tuple(SETTINGS), vcs=VC_PULSED):
    """Largest last-cycle swing of either switch node over every setting, pump and vc, and the
    largest of each node, from swings keyed (node, setting, pump, vc)."""
    keys = {node: [(node, setting, pump, vc) for setting in settings for pump in PUMPS for vc in vcs]
            for node in SWITCH_NODES}
    require(swings, [key for node in SWITCH_NODES for key in keys[node]], "switch node swing")
    if not all(np.isfinite(swings[key]) and swings[key] >= 0 for node in SWITCH_NODES for key in keys[node]):
        raise BudgetError("a switch node swing is negative or not a number")
    largest = {node: max(keys[node], key=swings.get) for node in SWITCH_NODES}
    worst = max(largest.values(), key=swings.get)
    return {"switch_node_swing_mv": 1e3 * swings[worst], "switch_node_swing_at": worst,
            "largest": {node: (1e3 * swings[key], key) for node, key in largest.items()}}


# REPORT

def report(static, gain, pulse, offset, offsets, swings, vdd, headroom, zero, nodes):
    lines = ["# static currents at vc 0.9 V and the worst DC mismatch over vc 0.4 to 1.4 V",
             "# setting  pump  up_ua  dn_ua  mismatch_pct  at_vc"]
    for (setting, pump), row in sorted(static.items()):
        lines.append(f"# {setting:7s} {pump:5d} {row['up_09_ua']:6.2f} {row['dn_09_ua']:6.2f} "
                     f"{row['mismatch_pct']:12.2f} {row['mismatch_vc']:6.2f}")
    lines += [f"# up current at vc {HEADROOM_VCS[0]} and {HEADROOM_VCS[1]} V and its shortfall at the second",
              "# setting  pump  up_mid_ua  up_top_ua  headroom_pct"]
    for (setting, pump), row in sorted(headroom["rows"].items()):
        lines.append(f"# {setting:7s} {pump:5d} {row['mid_ua']:10.2f} {row['top_ua']:10.2f} "
                     f"{row['headroom_pct']:13.3f}")
    lines += ["# at the lock width: charge a cycle into vc, and the swing of ps and ns over the last cycle",
              "# setting  pump  vc_v  charge_fc  ps_mv  ns_mv"]
    for (setting, pump, vc), charge in sorted(zero.items()):
        node_mv = "  ".join(f"{1e3 * nodes[(node, setting, pump, vc)]:6.2f}" for node in SWITCH_NODES)
        lines.append(f"# {setting:7s} {pump:5d} {vc:5.2f} {1e15 * charge:10.3f}  {node_mv}")
    lines += [f"# small-signal charge gain over +-{GAIN_ERROR * 1e12:.0f} ps, G/Ip of each pump",
              "# setting  vc_v  " + "  ".join(f"g{p}_ua  g{p}/ip{p}" for p in PUMPS)]
    for setting in SETTINGS:
        for vc in GAIN_VCS:
            cols = [f"{gain['gains'][(setting, p, vc)][0] * 1e6:6.1f}  {gain['gains'][(setting, p, vc)][1]:7.4f}"
                    for p in PUMPS]
            lines.append(f"# {setting:7s} {vc:5.2f}  " + "  ".join(cols))
    lines += ["# lone-pulse mismatch, each extra on its own pump (first on pump one, second on pump two)",
              "# setting  vc_v  extra_ps  mismatch_pct"]
    for (setting, vc, extra), value in sorted(pulse["rows"].items()):
        lines.append(f"# {setting:7s} {vc:5.2f} {extra * 1e12:8.0f} {value:13.2f}")
    lines += ["# cycle mean of dummy less vc at the lock width, and the swing of dummy's cycle means over the",
              "# same cycles (mV), pumps one and two alternate",
              "# vc_v  " + "  ".join(f"{s}_mv  swing_mv" for s in SETTINGS)]
    for vc in offset_points(vdd):
        lines.append(f"# {vc:5.2f}  " + "  ".join(f"{1e3 * offsets[(s, vc)]:7.2f} {1e3 * swings[(s, vc)]:9.2f}"
                                                    for s in SETTINGS))
    if offset["far_side"]:
        far = ", ".join(f"{setting} {vc:.2f} V" for setting, vc in offset["far_side"])
        lines.append(f"# dummy on the far side of vc at {far}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="corner of a hand run (else SIGNOFF_CORNER, else tt)")
    parser.add_argument("--cell", help="a netlist whose cpump subcircuit runs in place of the pump's")
    parser.add_argument("--work", help="run folder (else SIGNOFF_DIR, else build/pump_budget/CORNER)")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "pump_budget" / corner)
    work.mkdir(parents=True, exist_ok=True)
    header = spice.run_header()
    vdd = line.header_vdd(header)
    try:
        cells = pump_cells(run_cells(), args.cell)

        # MEASUREMENTS
        sweeps = static_currents(header, cells, work, vdd)
        static = {key: static_row(sweep, vdd) for key, sweep in sweeps.items()}
        gain = gain_figures(gain_case(header, cells, work, vdd), {key: row["ip"] for key, row in static.items()})
        lone, zero, nodes = lone_case(header, cells, work, vdd)
        pulse = pulse_figures(lone)
        offsets, swings = offset_case(header, cells, work, vdd)
        offset = offset_figures(offsets, vdd)
        dc = dc_figures(static)
        headroom = headroom_figures(sweeps)
        zero_error = zero_error_figures(zero)
        switch = switch_node_figures(nodes)
    except (spice.SpiceError, BudgetError, ValueError, KeyError, OSError) as why:
        print(f"pump_budget: {why}", file=sys.stderr)
        return 1

    # PRINTED FIGURES
    print(f"# {corner}, vdd {vdd:.3f} V{', pump from ' + args.cell if args.cell else ''}")
    for text in report(static, gain, pulse, offset, offsets, swings, vdd, headroom, zero, nodes):
        print(text)
    setting, pump, vc = gain["gain_error_at"]
    print(f"# worst gain error on pump {pump} at {vc:.2f} V, {setting} setting; "
          f"widest gain spread in the {gain['gain_spread_at']} setting")
    setting, vc = offset["dummy_offset_at"]
    print(f"# worst dummy offset at {vc:.2f} V, {setting} setting")
    setting, pump, vc = dc["dc_mismatch_at"]
    print(f"# worst DC mismatch on pump {pump} at {vc:.2f} V, {setting} setting")
    setting, vc, extra = pulse["pulse_mismatch_at"]
    print(f"# worst lone-pulse mismatch at {vc:.2f} V with {extra * 1e12:.0f} ps, {setting} setting")
    setting, pump = headroom["headroom_at"]
    print(f"# largest up current shortfall on pump {pump}, {setting} setting")
    setting, pump, vc = zero_error["zero_error_charge_at"]
    print(f"# largest charge at the lock width on pump {pump} at {vc:.2f} V, {setting} setting")
    node, setting, pump, vc = switch["switch_node_swing_at"]
    print(f"# largest switch node swing on {node} of pump {pump} at {vc:.2f} V, {setting} setting")
    for node, (value, (_, setting, pump, vc)) in switch["largest"].items():
        print(f"# largest {node} swing {value:.2f} mV on pump {pump} at {vc:.2f} V, {setting} setting")
    print(f"gain_error_pct = {gain['gain_error_pct']:.4g}")
    print(f"gain_spread_pct = {gain['gain_spread_pct']:.4g}")
    print(f"dummy_offset_mv = {offset['dummy_offset_mv']:.4g}")
    print(f"dummy_far_side_points = {offset['dummy_far_side_points']}")
    print(f"dc_mismatch_pct = {dc['dc_mismatch_pct']:.4g}")
    print(f"pulse_mismatch_pct = {pulse['pulse_mismatch_pct']:.4g}")
    print(f"headroom_pct = {headroom['headroom_pct']:.4g}")
    print(f"zero_error_charge_fc = {zero_error['zero_error_charge_fc']:.4g}")
    print(f"zero_error_charge_signed_fc = {zero_error['zero_error_charge_signed_fc']:.4g}")
    print(f"switch_node_swing_mv = {switch['switch_node_swing_mv']:.4g}")

    # RUN TIME
    spice.print_run_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
