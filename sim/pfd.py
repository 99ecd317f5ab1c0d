import os
from pathlib import Path

import numpy as np

from sim import measure, spice

IREF = 5e-6
VC = 0.9
ERRORS_PS = list(range(-100, 101, 10))
CYCLES = 6
RACE_CYCLES = 8
RACE_TOLERANCE = 10e-12  # first pulse against the steady ones
REFERENCE_LAG = 160

# restoring pair in front of each detector input, as in the tap buffers
PAIR = """.subckt pair in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends pair
"""


# CORNER AND DECK

class Setting:
    """Name, model header, cell netlist and supply of the runs of one corner."""

    def __init__(self, name, header, cells, vdd):
        self.name, self.header, self.cells, self.vdd = name, header, cells, vdd


def cells():
    return "\n".join((spice.ROOT / "cells" / f"{name}.spice").read_text() for name in ("pfd", "cpump"))


def setting(corner):
    """A corner name of sim/spice.py with the cells of cells/, or a Setting as it is."""
    if isinstance(corner, Setting):
        return corner
    return Setting(corner, spice.corner_header(corner), cells(), spice.corners()[corner]["vdd"])


def signoff_setting():
    """The corner of a signoff run: its header, its netlist and its supply."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or "SIGNOFF_HEADER" not in os.environ:
        raise spice.SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
    corner = spice.run_corner()
    return Setting(f"{corner['name']} at {corner['temp']} C", spice.run_header(), Path(netlist).read_text(),
                   corner["vdd"])


def clock(name, node, delay, period):
    return (f"v{name} {name}s 0 pulse(0 {{vdd}} {delay} 50p 50p {period / 2 - 50e-12} {period})\n"
            f"r{name} {name}s {name}r 50\n"
            f"x{name}pair {name}r {node} vdd 0 pair\n")


def deck(corner, work, tag, error, period, arm_at=0.0, cycles=CYCLES):
    # phase error is the feedback edge time minus the reference edge time
    start = 0.6e-9
    stop = start + cycles * period
    arm = (f"varms arms 0 pwl(0 0 {arm_at} 0 {arm_at + 50e-12} {{vdd}})\nrarm arms arm 50\n"
           if arm_at else "varm arm 0 {vdd}\n")
    run = setting(corner)
    return f"""* pfd with one pump, {run.name}, {tag}
{run.header}
* 1 Tohm from every node to ground lets the operating point pass the pump's nulling node
.options method=trap rshunt=1e12
{run.cells}
{PAIR}
vsup vdd 0 {{vdd}}
{clock("ref", "ref", start, period)}{clock("fb", "fb", start + error, period)}{arm}vpre pre 0 0
iref ibias 0 {IREF}
vvc vc 0 {VC}
xpfd ref fb arm up dn vdd 0 pfd
xcp dn up pre ibias vc vdd 0 cpump
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop}
linearize
let ivc = i(vvc)
wrdata {work}/{tag}.txt ivc v(ref) v(fb) v(up) v(dn) v(arm) v(xcp.dummy)
.endc
.end
"""


# TRANSFER AND ARM

def crossings(t, v, level, rising=True):
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def transfer(corner, work, period, errors=ERRORS_PS):
    vdd = setting(corner).vdd

    def one(error_ps):
        tag = f"err_{int(1e12 * period)}_{error_ps}"
        spice.run(deck(corner, work, tag, error_ps * 1e-12, period), work, tag)
        d = spice.read_wrdata(work / f"{tag}.txt")
        t = d["time"]
        end = t[-1] - 0.25 * period
        sel = (t >= end - 3 * period) & (t < end)
        q = np.trapezoid(d["ivc"][sel], t[sel]) / 3
        up_r = crossings(t, d["v(up)"], vdd / 2, True)
        up_f = crossings(t, d["v(up)"], vdd / 2, False)
        dn_r = crossings(t, d["v(dn)"], vdd / 2, True)
        dn_f = crossings(t, d["v(dn)"], vdd / 2, False)
        up_w = np.median(up_f[-3:] - up_r[-3:]) if len(up_r) >= 3 and len(up_f) >= 3 else np.nan
        dn_w = np.median(dn_f[-3:] - dn_r[-3:]) if len(dn_r) >= 3 and len(dn_f) >= 3 else np.nan
        return error_ps, q, up_w, dn_w

    return [one(e) for e in errors]


def arm_check(corner, work, period):
    # line shorter than T: feedback 600 ps after ref; arm rises 100 ps before a ref
    # edge, which the reference side must ignore
    start = 0.6e-9
    arm_at = start + 2 * period - 100e-12
    tag = f"arm_{int(1e12 * period)}"
    spice.run(deck(corner, work, tag, 600e-12, period, arm_at), work, tag)
    d = spice.read_wrdata(work / f"{tag}.txt")
    vdd = setting(corner).vdd
    t = d["time"]
    up_r = crossings(t, d["v(up)"], vdd / 2, True)
    dn_r = crossings(t, d["v(dn)"], vdd / 2, True)
    before = np.sum(up_r < arm_at) + np.sum(dn_r < arm_at)
    first_up = up_r[up_r > arm_at][0] if np.any(up_r > arm_at) else np.inf
    first_dn = dn_r[dn_r > arm_at][0] if np.any(dn_r > arm_at) else np.inf
    return before, first_dn < first_up, first_dn - arm_at


# ARM RACE

def pulses(t, v, level, after):
    """Rise times and widths of the whole pulses of v that rise after the given time."""
    rise = measure.rising_edges(t, v, level)
    fall = measure.falling_edges(t, v, level)
    rise = rise[rise > after]
    if rise.size:
        fall = fall[fall > rise[0]]
    count = min(rise.size, fall.size)
    return rise[:count], fall[:count] - rise[:count]


def race_figures(t, up, dn, fb, ref, level, arm_at):
    """Widths of the first and steady pulses after arm, and the interval that the first pulse spans.

    The steady width is the median of the last two whole pulses. The first interval runs from the
    first feedback edge after arm to the next reference edge."""
    figures = {}
    first_rise = {}
    for name, v in (("up", up), ("dn", dn)):
        rise, width = pulses(t, v, level, arm_at)
        if width.size < 3:
            raise ValueError(f"{name}: {width.size} whole pulses after arm, at least 3 needed")
        first_rise[name] = rise[0]
        figures[f"{name}_first"] = float(width[0])
        figures[f"{name}_steady"] = float(np.median(width[-2:]))
    figures["first"] = "dn" if first_rise["dn"] <= first_rise["up"] else "up"
    fb_edges = measure.rising_edges(t, fb, level)
    fb_edges = fb_edges[fb_edges > arm_at]
    if fb_edges.size == 0:
        raise ValueError("no feedback edge after arm")
    ref_edges = measure.rising_edges(t, ref, level)
    ref_edges = ref_edges[ref_edges > fb_edges[0]]
    if ref_edges.size == 0:
        raise ValueError("no reference edge after the first feedback edge")
    figures["interval"] = float(ref_edges[0] - fb_edges[0])
    return figures


def race_verdict(figures, lag, reference):
    """Names of the failed checks of one race case.

    Every case must pulse dn first. Where the feedback edge comes first, the first pulses must
    equal the steady ones. Where the reference edge comes first, that edge is ignored and the
    first pulse must carry exactly the interval from the first feedback edge to the next reference
    edge: dn minus up, less that interval, equals the offset of the steady pulses of the reference
    case (feedback 160 ps first), and the first up pulse is the reset pulse of that case."""
    failed = []
    if figures["first"] != "dn":
        failed.append("first")
    if lag >= 0:
        for name in ("up", "dn"):
            if abs(figures[f"{name}_first"] - figures[f"{name}_steady"]) > RACE_TOLERANCE:
                failed.append(name)
        return failed
    charge = figures["dn_first"] - figures["up_first"] - figures["interval"]
    if abs(charge - reference["offset"]) > RACE_TOLERANCE:
        failed.append("charge")
    if abs(figures["up_first"] - reference["up"]) > RACE_TOLERANCE:
        failed.append("reset")
    return failed


def race_deviation(figures, lag, reference):
    """Worst of the differences that race_verdict holds to RACE_TOLERANCE in one case, in seconds.

    The order of the first pulses is not a difference, so a case with up first can pass here and
    still fail race_verdict."""
    if lag >= 0:
        values = [figures[f"{name}_first"] - figures[f"{name}_steady"] for name in ("up", "dn")]
    else:
        values = [figures["dn_first"] - figures["up_first"] - figures["interval"] - reference["offset"],
                  figures["up_first"] - reference["up"]]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"race case at {lag} ps: a pulse width is not a number")
    return float(np.max(np.abs(values)))


def race_check(corner, work, period, lag_ps):
    # the first feedback edge after arm is followed or preceded closely by a reference edge,
    # as when the loop starts with the line nearly one period long
    start = 0.6e-9
    first_fb = start + 2 * period - lag_ps * 1e-12
    arm_at = first_fb - 300e-12
    tag = f"race_{int(1e12 * period)}_{lag_ps}"
    spice.run(deck(corner, work, tag, -lag_ps * 1e-12, period, arm_at, RACE_CYCLES), work, tag)
    d = spice.read_wrdata(work / f"{tag}.txt")
    vdd = setting(corner).vdd
    return race_figures(d["time"], d["v(up)"], d["v(dn)"], d["v(fb)"], d["v(ref)"], vdd / 2, arm_at)


def race_reference(figures):
    """Offset and reset pulse of the steady pulses of a feedback-first case."""
    if figures["dn_steady"] < figures["up_steady"]:
        raise ValueError("reference case: dn is not the leading output")
    return {"offset": figures["dn_steady"] - figures["up_steady"] - figures["interval"],
            "up": figures["up_steady"]}
