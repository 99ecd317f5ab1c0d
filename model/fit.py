import argparse
import hashlib
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from model.loop import lock_point, run_from
from model.tables import Pump, Tables, check, load_fit, release_shape
from sim import line, netlist, spice, stimulus

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("cells/*.spice", "top/*.spice", "layout/*.py")


# FIT FILES

def source_hashes(root=ROOT):
    hashes = {}
    for pattern in SOURCES:
        for path in sorted(Path(root).glob(pattern)):
            hashes[str(path.relative_to(root))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return hashes


def stale(fit, root=ROOT):
    """Source files of a fit whose hash no longer matches, or that are gone or new since."""
    fit = load_fit(fit)
    now = source_hashes(root)
    then = fit["sources"]
    changed = [name for name, digest in then.items() if now.get(name) != digest]
    added = [name for name in now if name not in then] if then else []
    return sorted(changed + added)


def committed_fit(corner, folder=ROOT / "model" / "fits"):
    """The committed fit of a corner, refused where the sources it was made from have changed."""
    fit = load_fit(Path(folder) / f"{corner}.json")
    if fit["corner"] != corner:
        raise spice.SpiceError(f"model/fits/{corner}.json holds the fit of {fit['corner']}")
    changed = stale(fit)
    if changed:
        raise spice.SpiceError(f"model/fits/{corner}.json is older than {', '.join(changed)}: run make fits")
    return fit


# PUMP BENCH

PERIOD = 2e-9
# Up to 2.0 V, past the fast corner's supply by the line's kick on vc (70 to 140 mV), so that
# the model sees the pump at the top rail as well as at vss.
PUMP_VCS = np.round(np.arange(0.0, 2.001, 0.2), 3)
# Signs alternate so that the pump's dummy node, which integrates any imbalance, stays centred.
PUMP_ERRORS = np.array([0, 20, -20, 60, -60, 150, -150, 300, -300]) * 1e-12
SETTLE = 3                    # cycles before the first error group
GROUP = 2                     # cycles at each error, the last one measured
EDGE = 50e-12

# With the pump's nulling resistor (a kit poly model) ngspice's gmin stepping reports a
# singular matrix before it converges, which sim.spice takes as a failure. The operating
# point is found without it and is the same. A shunt on every node (rshunt=1e12) is no way
# out: with vc held it lands the pump on a state no circuit reaches (its compensation node at
# -1e9 V, dummy at 2.8 V), and the table then shows 130 fC a cycle of offset.
OP_OPTIONS = "gminsteps=0"

# Restoring pair as tapmatch builds it, in front of each detector input.
PAIR = """.subckt pair in out vdd vss
xn1 a in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends pair
"""


def feedback_edges(errors, vdd):
    """PWL of the feedback clock: each error held for GROUP cycles after SETTLE at the first."""
    return feedback_wave([errors[0]] * SETTLE + [e for e in errors for _ in range(GROUP)], vdd)


def feedback_wave(shifts, vdd):
    """PWL of the feedback clock with its rising edge k shifted from (k + 1) periods."""
    points = [(0.0, 0.0)]
    for k, shift in enumerate(shifts):
        rise = (k + 1) * PERIOD + shift
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points), (len(shifts) + 1) * PERIOD + PERIOD / 2


def filter_units(node):
    """The filter units of one control node, as the analog top places them."""
    text = (ROOT / "top" / "sirdll.spice").read_text()
    units = re.findall(rf"^x\w+\s+vc{node}\s+vss\s+cfilt\s*$", text, re.I | re.M)
    if not units:
        raise spice.SpiceError(f"top/sirdll.spice has no filter unit on vc{node}")
    return "\n".join(f"xfilter{node}_{i} vc{node} 0 cfilt" for i in range(len(units)))


def pump_deck(header, cells, vdd, vcs, errors, wide=0):
    """Loop one's detector and pump, fed by the bias cell, with vc held at each level, in the
    lock setting or with wide high.

    Loop two's pump is the same cell on an equal bias output, so one table serves both."""
    fb_wave, stop = feedback_edges(errors, vdd)
    lines = ["* detector and pump charge per cycle", header, spice.charge_options(OP_OPTIONS), cells, PAIR, f"""
vsup vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} {PERIOD - EDGE / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
vfb fbs 0 pwl({fb_wave})
rref refs refi 50
rfb fbs fbi 50
varm arms 0 {vdd}
rarm arms arm 50
vpre pre 0 0
vwide wide 0 {vdd * wide}

* BIAS, METERED INTO PUMP ONE
xbias ip1 ip2 imon wide vdd 0 bias
vmip1 ip1 ip1p 0
xlip2 ip2 ip2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pump two's reference finger
xlimon imon imon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clkmon's mirror input

* LOOP ONE: up and dn cross into the pump as in the analog top
xpr1 refi refr1 vdd 0 pair
xpf1 fbi fbr1 vdd 0 pair
xpfd1 refr1 fbr1 arm up1 dn1 vdd 0 pfd
xcp1 dn1 up1 pre ip1p vc1 vdd 0 cpump
{filter_units(1)}
vhold1 vc1 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ipump = -i(vmip1)
print ipump
alter varm dc = 0
dc vhold1 0 {max(vdd, vcs[-1]):.4g} 0.1
let leak = i(vhold1)
let nbias = v(xcp1.nbias)
wrdata leak.txt leak nbias
alter varm dc = {vdd}
"""]
    names = []
    for vc in vcs:
        name = f"pump_vc{vc:.3f}"
        names.append(name)
        lines += [f"alter vhold1 dc = {vc}",
                  f"tran 2p {stop:.6e} 0 {spice.largest_step(20e-12):.6g}",
                  "let ivc = i(vhold1)",
                  f"wrdata {name}.txt ivc", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def cycle_charge(time, current, errors):
    """Charge into the node in the last cycle of each error group, over a window centred on
    the reference edge. ngspice's source current flows into its + terminal, that is out of the
    held node, so it equals the pump's current into the node."""
    charges = []
    for j in range(len(errors)):
        edge = (SETTLE + (j + 1) * GROUP) * PERIOD
        inside = (time >= edge - PERIOD / 2) & (time <= edge + PERIOD / 2)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"no samples in the cycle at {edge * 1e9:.1f} ns")
        charges.append(np.trapezoid(current[inside], time[inside]))
    return np.array(charges)


# CLIMB BENCH

# The feedback edge of each cycle after the release is the error of the model's own climb from
# the presets (the fit's line, pump and node tables, with no shortfall or dummy terms), so that the
# pump climbs as it does in the loop. A fixed schedule of -300 to -60 ps that fell in steps left the
# node at ss_hot for 24 ns near 0.35 V with small errors, a shortfall that lasted past 60 ns where
# the loop's had gone by 55 ns, and the model settled 40% slow (doc/notes/model-preset-climb.md).
CLIMB_CYCLES = 30
CLIMB_LIMIT = 0.45 * PERIOD   # of a schedule's error, so that every feedback edge keeps its cycle
CLIMB_RELEASE = 5.5e-9        # arm while feedback is low, just ahead of its edge, as in the loop
CLIMB_TOP = 1.5               # cycles above this vc are left out, as the lock window ends at 1.3 V
RELEASE_ENDS = np.concatenate(([0.0], np.geomspace(0.5e-9, 150e-9, 61)))
RELEASE_WIDTHS = np.geomspace(0.5e-9, 30e-9, 25)
RELEASE_RISES = np.concatenate(([0.0], np.geomspace(1e-9, 100e-9, 31)))
CLIMB_SCALES = {1: 1.0, 2: 0.5}  # each pump's climb error against loop one's


def loop_climb(fit, band, fref=500e6, cycles=CLIMB_CYCLES):
    """pfd1 error of the model's first cycles after arm from the presets in band, from a fit
    whose pump tables and node totals are done, with its shortfall and dummy terms left out."""
    pumps = {name: {key: value for key, value in fit[name].items() if key not in ("release", "dummy")}
             for name in ("pump1", "pump2", "pump1_wide", "pump2_wide")}
    bare = dict(fit, **pumps, generator="climb schedule", sources={})
    run = run_from(bare, fref, band, 0.0, 0.0, CLIMB_RELEASE, cycles + 1)
    errors = np.asarray(run["error"][:cycles], dtype=float)
    if errors.size < cycles or not np.all(np.isfinite(errors)):
        raise ValueError(f"the model's climb gives {errors.size} of {cycles} cycles")
    return errors


def climb_errors(schedule, scale=1.0):
    """Phase error of each cycle after the release: the schedule times scale, within CLIMB_LIMIT."""
    errors = np.asarray(schedule, dtype=float)
    if errors.ndim != 1 or errors.size < 6 or not np.all(np.isfinite(errors)):
        raise ValueError("a climb schedule needs six or more finite errors")
    return np.clip(errors * scale, -CLIMB_LIMIT, CLIMB_LIMIT)


def climb_deck(header, cells, vdd, load, schedule, scale=1.0):
    """Loop one's detector and pump as in pump_deck, but into a free node of the node total at
    the lock point, presets released and detector armed at CLIMB_RELEASE, and the feedback
    leading by the schedule's errors times scale. A zero-volt source meters the pump's output."""
    before = int(np.floor(CLIMB_RELEASE / PERIOD))
    errors = climb_errors(schedule, scale)
    fb_wave, _ = feedback_wave([errors[0]] * before + list(errors) + [errors[-1]], vdd)
    stop = (before + len(errors) + 1.5) * PERIOD
    ramp = CLIMB_RELEASE - 100e-12
    # The free node has no DC path but the pump. Under ngspice's hsa compatibility mode the
    # operating point then settled with the node at -0.7 V and the transient stopped at ss_hot,
    # so every node gets 1 Tohm to ground (at most 2 pA).
    return f"""* detector and pump climbing from the presets
{header}
{spice.charge_options(OP_OPTIONS, "rshunt=1e12")}
{cells}
{PAIR}
vsup vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} {PERIOD - EDGE / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
vfb fbs 0 pwl({fb_wave})
rref refs refi 50
rfb fbs fbi 50
varm arms 0 pwl(0 0 {ramp:.4e} 0 {CLIMB_RELEASE:.4e} {vdd})
rarm arms arm 50
vpres pres 0 pwl(0 {vdd} {ramp:.4e} {vdd} {CLIMB_RELEASE:.4e} 0)
rpre pres pre 50

* BIAS
xbias ip1 ip2 imon 0 vdd 0 bias
xlip2 ip2 ip2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pump two's reference finger
xlimon imon imon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clkmon's mirror input

* LOOP ONE INTO A FREE NODE
xpr1 refi refr1 vdd 0 pair
xpf1 fbi fbr1 vdd 0 pair
xpfd1 refr1 fbr1 arm up1 dn1 vdd 0 pfd
xcp1 dn1 up1 pre ip1 vcp vdd 0 cpump
vmout vcp vc1 0
cnode vc1 0 {load:.4e}
* Under hsa mode the operating point of the bias with its wide leg put the node at -0.72 V again
* at ss_hot, and the transient stopped; the closed preset holds it at vss.
.nodeset v(vc1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop:.6e} 0 {spice.largest_step(20e-12):.6g}
let iout = i(vmout)
let nbias = v(xcp1.nbias)
wrdata climb.txt v(vc1) iout nbias
quit
.endc
.end
"""


def climb_cycles(time, vc, current, count=CLIMB_CYCLES, release=CLIMB_RELEASE, top=CLIMB_TOP):
    """vc at the start of each of count cycles after release and the charge into the node over
    that cycle, the window centred on its reference edge as in cycle_charge."""
    starts, charges = [], []
    first = int(np.floor(release / PERIOD)) + 1
    for k in range(first, first + count):
        edge = k * PERIOD
        inside = (time >= edge - PERIOD / 2) & (time <= edge + PERIOD / 2)
        if np.count_nonzero(inside) < 3:
            break
        start = float(np.interp(edge - PERIOD / 2, time, vc))
        if start > top:
            break
        starts.append(start)
        charges.append(np.trapezoid(current[inside], time[inside]))
    if len(starts) < 6 or not np.all(np.isfinite(charges)):
        raise ValueError(f"climb run gives {len(starts)} usable cycles")
    return np.array(starts), np.array(charges)


def fit_release(charges, held, period=PERIOD, ends=RELEASE_ENDS, widths=RELEASE_WIDTHS, rises=RELEASE_RISES):
    """Charge a cycle that the pump loses after the presets open, from a climb.

    The shortfall of cycle k against the held table is taken as charge * release_shape(k period,
    end, width, rise): it builds up over rise, holds, and ends near end. The transistor loop's own
    shortfall at ss_hot holds for 15 to 30 ns and has gone by about 55 ns, where an exponential
    decay fitted on a climb left 4 to 8 fC a cycle from 45 to 65 ns. For each end, width
    and rise on the grids the charge follows by least squares, and the set of the smallest misfit
    is kept. Returns charge (C), end, width and rise (s) and the rms misfit (C)."""
    charges, held = (np.asarray(a, dtype=float) for a in (charges, held))
    if charges.shape != held.shape or charges.size < 6:
        raise ValueError("climb charges and held charges differ in length or are too few")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(held))):
        raise ValueError("climb cycles hold a missing value")
    shortfall = held - charges
    elapsed = np.arange(1, charges.size + 1) * period
    best = None
    for end in ends:
        for width in widths:
            for rise in rises:
                shape = release_shape(elapsed, end, width, rise)
                norm = float(shape @ shape)
                if norm == 0:
                    continue
                charge = float(shape @ shortfall / norm)
                misfit = float(np.sqrt(np.mean((shortfall - charge * shape) ** 2)))
                if best is None or misfit < best[4]:
                    best = (charge, float(end), float(width), float(rise), misfit)
    return dict(zip(("charge", "end", "width", "rise", "misfit"), best))


def climb_release(header, cells, work, vdd, pump, load, schedule, scale=1.0):
    """Shortfall of the pump after the presets open, fitted from the climb run against the held
    table."""
    spice.run(climb_deck(header, cells, vdd, load, schedule, scale), work, "climb")
    data = spice.read_wrdata(Path(work) / "climb.txt")
    errors = climb_errors(schedule, scale)
    starts, charges = climb_cycles(data["time"], data["v(vc1)"], data["iout"], len(errors))
    table = Pump(pump)
    errors = errors[:len(starts)]
    held = [table.charge(v, e) + table.leak(v) * table.period for v, e in zip(starts, errors)]
    release = fit_release(charges, held)
    release.update(load=load, error=errors.tolist(), vc=starts.tolist(), climb=charges.tolist(), held=held)
    return release


# STEP BENCH

STEP_VC = 0.9
STEP_SIZE = 0.02              # a small move, as a charge kick gives on vc1 in lock
STEP_AT = 8                   # cycle in which the held vc steps
STEP_AFTER = 24               # cycles measured after the step
STEP_EDGE = 100e-12
DAMPING_BOUNDS = (0.01, 0.99)  # of the dummy follower's fit
FREQUENCY_BOUNDS = (1e6, 1e11)  # rad/s
FOLLOWER_STARTS = tuple((f, z) for f in (3e7, 1e8, 3e8, 1e9, 3e9) for z in (0.1, 0.4, 0.8))
# The follower has no zero, so the dip at the start of the trace at ss_hot and ff_cold stays
# in its misfit (21 to 40% of the step). Past half of the step the fit has found nothing.
FOLLOWER_MISFIT = 0.5


class FollowerRefused(ValueError):
    """A dummy trace that the second-order follower does not describe: its best fit lies on a
    bound or misses the trace by over FOLLOWER_MISFIT of the step."""


def step_deck(header, cells, vdd, vc=STEP_VC, size=STEP_SIZE, wide=0):
    """Two detectors and pumps on the bias cell's two outputs, both with their edges
    coincident as in lock. Pump one's held vc steps by size in cycle STEP_AT; pump two's stays
    where it was, so the difference of the two metered charges is the response to the move.
    With wide the bias cell's wide input is high."""
    step = STEP_AT * PERIOD + PERIOD / 2
    stop = (STEP_AT + STEP_AFTER + 1.5) * PERIOD
    return f"""* detector and pump after a small vc step
{header}
{spice.charge_options(OP_OPTIONS)}
{cells}
{PAIR}
vsup vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} {PERIOD - EDGE / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
rref refs refi 50
varm arms 0 {vdd}
rarm arms arm 50
vpre pre 0 0
vwide wide 0 {vdd * wide if wide else 0}
xbias ip1 ip2 imon wide vdd 0 bias
xlimon imon imon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clkmon's mirror input

* TWO LOOPS ON ONE REFERENCE
xpr1 refi refr1 vdd 0 pair
xpf1 refi fbr1 vdd 0 pair
xpfd1 refr1 fbr1 arm up1 dn1 vdd 0 pfd
xcp1 dn1 up1 pre ip1 vc1 vdd 0 cpump
vhold1 vc1 0 pwl(0 {vc} {step:.6e} {vc} {step + STEP_EDGE:.6e} {vc + size})
xpr2 refi refr2 vdd 0 pair
xpf2 refi fbr2 vdd 0 pair
xpfd2 refr2 fbr2 arm up2 dn2 vdd 0 pfd
xcp2 dn2 up2 pre ip2 vc2 vdd 0 cpump
vhold2 vc2 0 {vc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop:.6e} 0 {spice.largest_step(20e-12):.6g}
let i1 = i(vhold1)
let i2 = i(vhold2)
wrdata step.txt i1 i2 v(xcp1.dummy) v(xcp2.dummy) v(xcp1.nbias) v(xcp2.nbias)
quit
.endc
.end
"""


def step_charges(time, current, first=STEP_AT - 2, count=STEP_AFTER + 2):
    """Charge of each cycle from cycle first on, the window centred on its reference edge as in
    cycle_charge."""
    charges = []
    for k in range(first, first + count):
        edge = (k + 1) * PERIOD
        inside = (time >= edge - PERIOD / 2) & (time <= edge + PERIOD / 2)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"no samples in the cycle at {edge * 1e9:.1f} ns")
        charges.append(np.trapezoid(current[inside], time[inside]))
    return np.array(charges)


def follower_step(time, frequency, damping, size):
    """Step response of a second-order follower with damping below 1, from t = 0."""
    t = np.clip(np.asarray(time, dtype=float), 0.0, None)
    ring = frequency * np.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * frequency * t)
    return size * (1 - decay * (np.cos(ring * t) + damping / np.sqrt(1 - damping ** 2) * np.sin(ring * t)))


def fit_dummy(time, dummy, charges, step, size, period=PERIOD, skip=3):
    """The dummy buffer as a second-order follower of vc, and the charge that the switch nodes
    carry between the two, from a held step of vc.

    dummy is pump one's dummy node less pump two's against time, and charges the difference of
    their charges a cycle, one value for each reference edge from cycle STEP_AT - 1 on. The
    first skip cycles after the step also hold the charge that went into the pump's resistor-fed
    nodes, which the node total already counts, and are left out of the share."""
    from scipy.optimize import least_squares
    time, dummy, charges = (np.asarray(a, dtype=float) for a in (time, dummy, charges))
    if time.shape != dummy.shape or not np.all(np.isfinite(dummy)) or not np.all(np.isfinite(charges)):
        raise ValueError("dummy trace and time differ in length or hold a missing value")
    if not np.isfinite(size) or size == 0:
        raise ValueError(f"step size {size}")
    keep = (time >= step) & (time < step + STEP_AFTER * period)
    if np.count_nonzero(keep) < 20:
        raise ValueError("the dummy trace does not cover the cycles after the step")
    x, y = time[keep] - step, dummy[keep]

    # Several starts, because one start landed on a damping of 0.99 with a far better minimum
    # elsewhere. The best fit must lie inside its bounds and follow the trace.
    lower, upper = (FREQUENCY_BOUNDS[0], DAMPING_BOUNDS[0]), (FREQUENCY_BOUNDS[1], DAMPING_BOUNDS[1])
    result = min((least_squares(lambda p: follower_step(x, p[0], p[1], size) - y, start, bounds=(lower, upper),
                                x_scale=[1e8, 0.1]) for start in FOLLOWER_STARTS), key=lambda r: r.cost)
    frequency, damping = (float(v) for v in result.x)
    if not (1.01 * lower[0] < frequency < upper[0] / 1.01 and lower[1] + 1e-3 < damping < upper[1] - 1e-3):
        raise FollowerRefused(f"dummy follower fit on a bound: {frequency:.3g} rad/s, damping {damping:.3f}")
    follow_misfit = float(np.sqrt(np.mean(result.fun ** 2)))
    if follow_misfit > FOLLOWER_MISFIT * abs(size):
        raise FollowerRefused(f"dummy follower fit misses the trace by {follow_misfit * 1e3:.2f} mV rms "
                         f"on a {abs(size) * 1e3:.0f} mV step")

    edges = (STEP_AT + np.arange(charges.size)) * period
    lag = np.interp(edges, time, dummy) - np.where(edges > step, size, 0.0)
    used = edges > step + skip * period
    if np.count_nonzero(used) < 6:
        raise ValueError(f"{np.count_nonzero(used)} cycles for the share, six at least")
    share = float(lag[used] @ charges[used] / (lag[used] @ lag[used]))
    misfit = float(np.sqrt(np.mean((charges[used] - share * lag[used]) ** 2)))
    return {"share": share, "frequency": frequency, "damping": damping,
            "follow_misfit": follow_misfit, "share_misfit": misfit}


def floor_deck(header, cells, vdd, wide=0):
    """One pump on the bias cell with its node held at vss, as under the presets."""
    return f"""* dummy floor under the presets
{header}
.options {OP_OPTIONS}
{cells}
vsup vdd 0 {vdd}
vpre pre 0 {vdd}
vwide wide 0 {vdd * wide if wide else 0}
xbias ip1 ip2 imon wide vdd 0 bias
xlimon imon imon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clkmon's mirror input
xcp 0 0 pre ip2 vc vdd 0 cpump
vhold vc 0 0

.control
set num_threads=1
op
let floor = v(xcp.dummy)
print floor
quit
.endc
.end
"""


def pump_step(header, cells, work, vdd, vc, size=STEP_SIZE, wide=0):
    """Dummy follower and switch-node share of the pump at vc, from one run of step_deck, and
    the dummy's floor with vc at vss from an operating point of its own. An operating point
    taken after the step run, from that run's state, landed the dummy at 1.55 V at tt, where a
    transient from a held vc of 1.07 V dropped to vss settles at 0.13 V."""
    spice.run(step_deck(header, cells, vdd, vc, size, wide), work, "step")
    data = spice.read_wrdata(Path(work) / "step.txt")
    time = data["time"]
    charges = step_charges(time, data["i1"]) - step_charges(time, data["i2"])
    step = STEP_AT * PERIOD + PERIOD / 2
    dummy = fit_dummy(time, data["v(xcp1.dummy)"] - data["v(xcp2.dummy)"], charges[1:], step, size)
    log = spice.run(floor_deck(header, cells, vdd, wide), work, "floor")
    floor = spice.measures(log).get("floor")
    if floor is None or not -0.1 < floor < vdd:
        raise spice.SpiceError(f"step bench: dummy floor {floor}")
    dummy.update(floor=floor, vc=vc, size=size, charge=charges[1:].tolist())
    return dummy


# NODE TOTALS

NODE_VCS = np.round(np.arange(0.0, 1.801, 0.45), 3)
NODE_FREQUENCY = 10e6


def top_ports():
    """Ports of the analog top, read from its netlist so that a new output needs no edit here."""
    text = (ROOT / "top" / "sirdll.spice").read_text()
    match = re.search(r"^\.subckt\s+sirdll\s+(.*?)\n(?!\+)", text, re.I | re.M | re.S)
    if not match:
        raise spice.SpiceError("top/sirdll.spice has no sirdll subcircuit")
    return match.group(1).replace("\n+", " ").split()


def pump_nodesets(cells, vdd):
    """A first guess for the pumps' compensation node, from which the top's operating point
    converges without the singular-matrix step that sim.spice takes as a failure."""
    if not re.search(r"\bccz\b", netlist.subckts(cells).get("cpump", "")):
        return ""
    text = (ROOT / "top" / "sirdll.spice").read_text()
    pumps = re.findall(r"^(x\w+)\s.*\scpump\s*$", text, re.I | re.M)
    return ".nodeset " + " ".join(f"v(xdll.{name}.ccz)={vdd / 2:.3g}" for name in pumps)


def node_deck(header, cells, vdd, band, vcs):
    """The analog top with ref held low and vc1, vc2 held; an AC volt on one node at a time
    gives its total capacitance (filter units, varactors, pump, wincmp and wires).

    ref is forced, because the receiver's input coupling leaves it at its self-bias point on a
    stopped clock. Each cell then has one node high and one low, as it has between edges,
    and the other clock level only swaps the two varactors of a cell."""
    bits = [(band >> i) & 1 for i in range(3)]
    lines = ["* control node totals", header, f".options {OP_OPTIONS}", cells, netlist.top_level(),
             netlist.kit_cell("sky130_fd_sc_hd__buf_2"), f"""
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vdig vdig 0 {vdd}
vclkp clk_p 0 0.9
vclkn clk_n 0 0.9
"""]
    controls = {f"b{i}": vdd * bit for i, bit in enumerate(bits)}
    controls.update(pre=0.0, arm=0.0, wide=0.0)
    for name, level in controls.items():
        lines += [f"v{name}_src {name}_src 0 {level}",
                  f"xbuf_{name} {name}_src 0 0 vdig vdig {name} sky130_fd_sc_hd__buf_2"]
    lines += [f"xdll {' '.join('0' if port == 'vss' else port for port in top_ports())} sirdll",
              "cload clk_out 0 100f",
              "vforce xdll.ref 0 0",
              pump_nodesets(cells, vdd),
              "vhold1 xdll.vc1 0 dc 0.9 ac 1",
              "vhold2 xdll.vc2 0 dc 0.9 ac 0",
              ".control", "set num_threads=1"]
    names = []
    for vc in vcs:
        lines += [f"alter vhold1 dc = {vc}", f"alter vhold2 dc = {vc}"]
        for node, (one, two) in ((1, (1, 0)), (2, (0, 1))):
            name = f"c{node}_{int(round(vc * 1000))}"
            names.append((name, vc, node))
            lines += [f"alter @vhold1[acmag] = {one}", f"alter @vhold2[acmag] = {two}",
                      f"ac lin 1 {NODE_FREQUENCY} {NODE_FREQUENCY}",
                      f"let {name} = -imag(i(vhold{node})) / (2 * pi * {NODE_FREQUENCY})",
                      f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def node_totals(log, names, vcs):
    """C1 and C2 against vc."""
    values = spice.measures(log)
    totals = {1: np.zeros(len(vcs)), 2: np.zeros(len(vcs))}
    for name, vc, node in names:
        if name not in values:
            raise spice.SpiceError(f"node deck printed no {name}")
        totals[node][list(vcs).index(vc)] = values[name]
    for node, c in totals.items():
        if not np.all(np.isfinite(c)) or np.any(c <= 0):
            raise spice.SpiceError(f"node total C{node} is not positive: {c}")
    return totals[1], totals[2]


# LINE BENCH

LINE_VCS = np.round(np.arange(0.0, 1.801, 0.1), 3)
SUPPLY_VCS = np.round(np.arange(0.0, 1.801, 0.3), 3)
SUPPLY_SHIFT = 0.03
# Every point is first run 4.5 ns past its timed reference edge, which covers the whole line
# at tt and ff_cold. Only the slow bands at high vc are then run again to the full 8 ns.
LINE_FIRST_TAIL = 4.5e-9


def line_tables(header, cells, work, vdd, supply=True):
    """Half delays at every band and vc at vddl nominal, and at vddl +-30 mV on a coarser vc
    grid whose change is carried onto the fine one. Without supply the table holds vddl
    nominal alone."""
    nominal = line.delay_table(header, cells, Path(work) / "line", LINE_VCS, vddl=vdd, vdd=vdd,
                               first_tail=LINE_FIRST_TAIL)
    first = nominal["mid"]
    second = nominal["out"] - nominal["mid"]
    halves = {"first": [], "second": []}
    levels = (vdd - SUPPLY_SHIFT, vdd, vdd + SUPPLY_SHIFT) if supply else (vdd,)
    for level in levels:
        if level == vdd:
            halves["first"].append(first)
            halves["second"].append(second)
            continue
        shifted = line.delay_table(header, cells, Path(work) / f"line_{int(round(level * 1000))}",
                                   SUPPLY_VCS, vddl=level, vdd=vdd, first_tail=LINE_FIRST_TAIL)
        coarse = {"first": shifted["mid"], "second": shifted["out"] - shifted["mid"]}
        for key, base in (("first", first), ("second", second)):
            at_coarse = base[:, [list(LINE_VCS).index(v) for v in SUPPLY_VCS]]
            change = coarse[key] - at_coarse
            halves[key].append(base + np.array([np.interp(LINE_VCS, SUPPLY_VCS, row) for row in change]))
    return {"bands": list(range(8)), "vcs": LINE_VCS.tolist(), "vddl": list(levels),
            "first": np.array(halves["first"]).tolist(), "second": np.array(halves["second"]).tolist(),
            "inv_rise": nominal["inv_rise"].tolist(), "tg_rise": nominal["tg_rise"].tolist(), "duty": 0.5}


def pump_table(header, cells, work, vdd, wide=0, vcs=PUMP_VCS):
    vcs = np.asarray(vcs, dtype=float)
    deck, names = pump_deck(header, cells, vdd, vcs, PUMP_ERRORS, wide)
    log = spice.run(deck, work, "pump")
    order = np.argsort(PUMP_ERRORS)
    charge = []
    for name in names:
        data = spice.read_wrdata(Path(work) / f"{name}.txt")
        charge.append(cycle_charge(data["time"], data["ivc"], PUMP_ERRORS)[order])
    leak = spice.read_wrdata(Path(work) / "leak.txt")
    reference = spice.measures(log).get("ipump")
    if reference is None or not reference > 0:
        raise spice.SpiceError(f"pump bench: bias current {reference}")
    return {"vcs": vcs.tolist(), "errors": PUMP_ERRORS[order].tolist(),
            "charge": np.array(charge).tolist(), "period": PERIOD,
            "leak": np.interp(vcs, leak["v-sweep"], leak["leak"]).tolist(),
            "reference": reference}


# RECEIVER DUTY

def duty_deck(header, cells, vdd, band):
    """The receiver from the forwarded clock into the line and tapmatch, as in the analog top."""
    bits = [(band >> i) & 1 for i in range(3)]
    return f"""* receiver duty cycle into the line
{header}
.options method=trap
{cells}
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vvc vc 0 0.9
{chr(10).join(f"vb{i} b{i} 0 {vdd * bit}" for i, bit in enumerate(bits))}
{stimulus.forwarded_clock(PERIOD)}
xrx clk_p clk_n ref vdd 0 clkrx
xline ref mid out vc vc b0 b1 b2 vddl 0 vcdl
xtap ref mid out refr midr midb outm outr vddl 0 tapmatch
cwref ref 0 4f $ wire load
cdivmon ref 0 3f $ div8 and clkmon inputs
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {12 * PERIOD:.6e}
wrdata duty.txt v(ref)
quit
.endc
.end
"""


def high_share(time, wave, level, skip=4):
    """Mean high time of a clock over its period, after the first few cycles."""
    rises = line.edges(time, wave, level, rising=True)
    falls = line.edges(time, wave, level, rising=False)
    rises = rises[skip:]
    falls = falls[falls > rises[0]] if len(rises) else falls
    count = min(len(rises) - 1, len(falls))
    if count < 3:
        raise spice.SpiceError(f"ref has {len(rises)} rising and {len(falls)} falling edges to time")
    period = np.mean(np.diff(rises[:count + 1]))
    return float(np.mean(falls[:count] - rises[:count]) / period)


def receiver_duty(header, cells, work, vdd):
    """ref's high share of the period, behind the receiver in band 0."""
    spice.run(duty_deck(header, cells, vdd, 0), work, "duty")
    data = spice.read_wrdata(Path(work) / "duty.txt")
    return high_share(data["time"], data["v(ref)"], vdd / 2)


# WHOLE FIT

# Comparator thresholds are the taps of wincmp's ladder (k/18 of vdd), the lock window is
# lksamp's design window, and the clkmon trip times are those its bench recorded at 5 uA.
LADDER = {"mean_high": 13, "mean_centre": 11, "mean_low": 5, "node_high": 14, "node_low": 4}
LOCK_WINDOW = (-60e-12, 60e-12)
CLKMON_TRIP = {"tt": 22.5e-9, "ss_hot": 26.3e-9, "ff_cold": 19.6e-9}


def fit_corner(corner, work, generator, supply=True):
    header = spice.run_header()
    cells = spice.cells_netlist()
    vdd = line.header_vdd(header)
    work = Path(work)
    fit = {"generator": generator, "corner": corner, "sources": source_hashes(), "vdd": vdd,
           "thresholds": {name: k / 18 * vdd for name, k in LADDER.items()},
           "lksamp_window": list(LOCK_WINDOW),
           "clkmon_trip": CLKMON_TRIP.get(corner, CLKMON_TRIP["tt"])}

    first = spice.parallel({"line": (line_tables, header, cells, work, vdd, supply),
                            "duty": (receiver_duty, header, cells, work / "duty", vdd),
                            "pump": (pump_table, header, cells, work / "pump", vdd),
                            "wide": (pump_table, header, cells, work / "pump_wide", vdd, 1)})
    fit["line"] = first["line"]
    fit["line"]["duty"] = first["duty"]
    pump, wide = first["pump"], first["wide"]
    fit["pump1"] = fit["pump2"] = pump
    fit["pump1_wide"] = fit["pump2_wide"] = wide

    band, vc1, vc2 = lock_point({**fit, "nodes": {"vcs": [0, 1], "c1": [1, 1], "c2": [1, 1]}}, 500e6)
    deck, names = node_deck(header, cells, vdd, band, NODE_VCS)
    c1, c2 = node_totals(spice.run(deck, work / "nodes", "nodes"), names, NODE_VCS)
    fit["nodes"] = {"vcs": NODE_VCS.tolist(), "c1": c1.tolist(), "c2": c2.tolist(), "band": band}

    # Each pump climbs into its own node total, because the shortfall depends on how fast vc
    # moves. Loop two's detector sees only the second half's share of the line's deficit, about
    # half of loop one's error, so pump two climbs at half the error. The dummy follower is
    # measured at each pump's own lock point.
    schedule = loop_climb(fit, band)
    fit["climb_schedule"] = {"band": band, "errors": schedule.tolist()}
    calls = {}
    for which, (vc, totals) in enumerate(((vc1, c1), (vc2, c2)), start=1):
        load = float(np.interp(vc, NODE_VCS, totals))
        calls[f"climb{which}"] = (climb_release, header, cells, work / f"climb{which}", vdd, pump, load,
                                  schedule, CLIMB_SCALES[which])
        calls[f"step{which}"] = (pump_step, header, cells, work / f"step{which}", vdd, round(vc, 3))
    second = spice.parallel(calls)
    for which in (1, 2):
        release, dummy = second[f"climb{which}"], second[f"step{which}"]
        fit[f"pump{which}"] = dict(pump, release=release, dummy=dummy)
        # Both are run in the lock setting only, and carried over to wide.
        fit[f"pump{which}_wide"] = dict(wide, release=release, dummy=dummy)
    fit["figures"] = figures(fit)
    return check(fit)


GAIN_STEP = 0.1              # V either side of the lock point for K
PUMP_STEP = 20e-12           # s of phase error either side of zero for Ip


def loop_numbers(line_table, pump, nodes, which, band, vc, fref=500e6):
    """K, Ip, C and WN of one loop at its node voltage, from the tables' own classes: the
    half's delay slope over +-0.1 V at vddl nominal, the pump's charge slope over +-20 ps and
    the node total."""
    step = GAIN_STEP
    gain = (line_table.half(which, band, vc + step, line_table.nominal)
            - line_table.half(which, band, vc - step, line_table.nominal)) / (2 * step)
    current = -(pump.charge(vc, PUMP_STEP) - pump.charge(vc, -PUMP_STEP)) / (2 * PUMP_STEP)
    capacitance = nodes.capacitance(which, vc)
    return gain, current, capacitance, fref * current * gain / capacitance


def rates(wn1, wn2):
    """Natural frequency (Hz) and Q of the two loops."""
    return np.sqrt(wn1 * wn2) / (2 * np.pi), np.sqrt(wn1 / wn2)


def figures(fit, fref=500e6):
    """Loop numbers at the lock point: K, Ip and C of each loop, WN1, WN2, fn and Q in the lock
    setting and with wide high, and fn with both nodes at each window edge."""
    tables = Tables(fit)
    band, vc1, vc2 = lock_point(fit, fref)

    def numbers(which, vc, pumps=tables.pumps):
        return loop_numbers(tables.line, pumps[which - 1], tables.nodes, which, band, vc, fref)

    out = {"fref": fref, "band": band, "vc1": vc1, "vc2": vc2}
    for which, vc in ((1, vc1), (2, vc2)):
        k, ip, c, wn = numbers(which, vc)
        out.update({f"k{which}": k, f"ip{which}": ip, f"c{which}": c, f"wn{which}": wn})
    out["fn"], out["q"] = rates(out["wn1"], out["wn2"])
    wide = [numbers(which, vc, tables.wide_pumps) for which, vc in ((1, vc1), (2, vc2))]
    out["ip1_wide"], out["ip2_wide"] = wide[0][1], wide[1][1]
    out["wn1_wide"], out["wn2_wide"] = wide[0][3], wide[1][3]
    out["fn_wide"], out["q_wide"] = rates(out["wn1_wide"], out["wn2_wide"])
    th = fit["thresholds"]
    for edge, vc in (("low", th["mean_low"]), ("high", th["mean_high"])):
        wn1, wn2 = numbers(1, vc)[3], numbers(2, vc)[3]
        out[f"fn_{edge}"], out[f"q_{edge}"] = rates(wn1, wn2)
    return {key: float(value) for key, value in out.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.fit")
    parser.add_argument("--corner", help="corner when signoff gives no header (else SIGNOFF_CORNER)")
    parser.add_argument("--out", required=True, help="fit file to write")
    parser.add_argument("--work", help="run folder (else SIGNOFF_DIR)")
    parser.add_argument("--cold", help="a tt_cold fit to carry as the cooling case's end point")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    work = args.work or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "model" / corner)
    generator = " ".join(["python3 -m model.fit"] + (argv if argv is not None else sys.argv[1:]))
    fit = fit_corner(corner, work, generator)
    if args.cold:
        fit["cold"] = load_fit(args.cold)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(fit, indent=1) + "\n")
    numbers = fit["figures"]
    print(f"# {corner}: band {numbers['band']:.0f}, vc1 {numbers['vc1']:.3f} V, vc2 {numbers['vc2']:.3f} V")
    for key in ("k1", "k2", "ip1", "ip2", "c1", "c2", "wn1", "wn2", "fn", "q", "fn_low", "fn_high"):
        print(f"{key} = {numbers[key]:.4g}")
    for row in spice.cpu_report():
        print(f"# {row}")
    return fit


if __name__ == "__main__":
    main()
