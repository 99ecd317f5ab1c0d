#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sim import spice  # noqa: E402
from sim.pump import (CLIMB_ERROR, CLIMB_LOAD, EXTRAS, IREF, NODE_VC, PERIOD, VC_PULSED,  # noqa: E402
                      VC_WINDOW, WIDTH, climb, node_capacitance, per_cycle, preset_fall, pulse, rail_row,
                      static_currents, steady, widths)

CORNERS = ("tt", "ss_hot", "ff_cold")
CYCLES = 6
UNITS = ((3, 1), (5, 2))     # filter units on vc1 and vc2
MOVES = ((0.9, 1.0), (1.0, 0.9), (0.4, 0.5), (1.4, 1.3),
         (0.6, 1.1), (1.1, 0.6), (0.9, 1.4), (0.9, 0.4))
NET_DN = 200e-12             # extra dn width, about -45 fC a cycle as in the loop
MOVE_AT = 4                  # cycle in which vc moves
AFTER = 12                   # cycles recorded after the move
TABLE_VC = tuple(round(0.1 * k, 1) for k in range(16))
TABLE_ERRORS = (-800e-12, -400e-12, -200e-12, -100e-12, -20e-12, 0.0,
                20e-12, 100e-12, 200e-12, 400e-12, 800e-12)
TABLE_CYCLES = 24
LOW_VC = (0.0, 0.1, 0.2, 0.3, 0.4, 0.9, 1.4)
LOW_ERRORS = (-100e-12, -20e-12, 0.0, 20e-12, 100e-12)
RAIL_FIGURES = ("ip_ua", "vc_start", "vc_4", "vc_8", "vc_16", "fall_mv_per_cycle",
                "rail_share", "rail_drop_mv")
STATE_RAMPS = (0.1e-6, 10e-6)  # supply ramps of the second-state check


def cell():
    return (ROOT / "cells" / "cpump.spice").read_text()


def tran_deck(corner, work, vc, case, extra):
    start = 0.5e-9
    up_width = WIDTH + (extra if case == "up" else 0)
    dn_width = WIDTH + (extra if case == "dn" else 0)
    stop = (CYCLES + 0.25) * PERIOD
    return f"""* cpump charge per cycle, {corner}, vc {vc}, {case}
{spice.corner_header(corner)}
{spice.charge_options()}
{cell()}
vsup vdd 0 {{vdd}}
{pulse("up", "up", start, up_width)}{pulse("dn", "dn", start, dn_width)}vpre pre 0 0
iref ibias 0 {IREF}
vvc vc 0 {vc}
xdut up dn pre ibias vc vdd 0 cpump
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop}
linearize
let isup = -i(vsup)
let ivc = i(vvc)
wrdata {work}/tran_{case}_{int(extra * 1e12)}_{vc}.txt ivc isup v(xdut.dummy)
.endc
.end
"""


def move_deck(corner, work, tag, v0, v1):
    # vc follows a forced PWL: steady, one period of linear move, steady
    start = 0.5e-9
    t0 = MOVE_AT * PERIOD
    stop = (MOVE_AT + 1 + AFTER) * PERIOD
    return f"""* cpump charge after a vc move, {corner}, {v0} to {v1}
{spice.corner_header(corner)}
{spice.charge_options()}
{cell()}
vsup vdd 0 {{vdd}}
{pulse("up", "up", start, WIDTH)}{pulse("dn", "dn", start, WIDTH + NET_DN)}vpre pre 0 0
iref ibias 0 {IREF}
vvc vc 0 pwl(0 {v0} {t0} {v0} {t0 + PERIOD} {v1})
xdut up dn pre ibias vc vdd 0 cpump
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop}
linearize
let isup = -i(vsup)
let ivc = i(vvc)
wrdata {work}/{tag}.txt ivc isup v(vc) v(xdut.dummy) v(xdut.nbias) v(xdut.rep)
.endc
.end
"""


def track_deck(corner, work, tag, wave):
    # pump idle, vc forced; dummy and nbias must follow
    return f"""* cpump tracking, {corner}, {tag}
{spice.corner_header(corner)}
{spice.charge_options()}
{cell()}
vsup vdd 0 {{vdd}}
vup up 0 0
vdn dn 0 0
vpre pre 0 0
iref ibias 0 {IREF}
vvc vc 0 pwl({wave})
xdut up dn pre ibias vc vdd 0 cpump
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 60n
linearize
wrdata {work}/{tag}.txt v(vc) v(xdut.dummy) v(xdut.nbias) v(xdut.rep)
.endc
.end
"""


def cycle_charges(path, start=0.25e-9):
    d = spice.read_wrdata(path)
    return per_cycle(d["time"], d["ivc"], start), d


def fraction(q, error, ip):
    """Charge against its nominal ip * error."""
    if error == 0 or ip <= 0:
        raise ValueError("fraction needs a nonzero error and a positive current")
    return q / (ip * error)


def table_deck(header, work, vc, errors, cycles=TABLE_CYCLES):
    # one pump per phase error, each on its own forced vc
    start = 0.5e-9
    parts = []
    for k, error in enumerate(errors):
        up, dn = widths(error)
        parts.append(pulse(f"up{k}", f"up{k}", start, up) + pulse(f"dn{k}", f"dn{k}", start, dn)
                     + f"iref{k} ibias{k} 0 {IREF}\nvvc{k} vc{k} 0 {vc}\n"
                     + f"xdut{k} up{k} dn{k} 0 ibias{k} vc{k} vdd 0 cpump\n")
    probes = " ".join(f"i(vvc{k})" for k in range(len(errors)))
    return f"""* cpump charge table, vc {vc}
{header}
{spice.charge_options()}
{cell()}
vsup vdd 0 {{vdd}}
{"".join(parts)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {(cycles + 0.25) * PERIOD} 0 10p
wrdata {work}/table_{vc}.txt {probes}
.endc
.end
"""


def charge_table(header, work, vcs=TABLE_VC, errors=TABLE_ERRORS):
    """Steady charge per cycle (C) into vc and its spread, rows vc, columns phase error."""
    out = np.zeros((len(vcs), len(errors)))
    spread = np.zeros_like(out)
    for row, vc in enumerate(vcs):
        spice.run(table_deck(header, work, vc, errors), work, f"table_{vc}")
        d = spice.read_wrdata(work / f"table_{vc}.txt")
        for col in range(len(errors)):
            out[row, col], spread[row, col] = steady(per_cycle(d["time"], d[f"i(vvc{col})"]))
    return out, spread


def write_table(path, vcs, errors, q, spread):
    with open(path, "w") as f:
        f.write("vc_v,up_ps,dn_ps,charge_fc,spread_fc\n")
        for row, vc in enumerate(vcs):
            for col, error in enumerate(errors):
                up, dn = widths(error)
                f.write(f"{vc:.2f},{1e12 * up:.0f},{1e12 * dn:.0f},"
                        f"{1e15 * q[row, col]:.3f},{1e15 * spread[row, col]:.3f}\n")


def moves(corner, work):
    # charge each cycle after a move against the steady charge at the new vc
    rows = []
    for v0, v1 in MOVES:
        tag = f"move_{v0}_{v1}"
        spice.run(move_deck(corner, work, tag, v0, v1), work, tag)
        q, d = cycle_charges(work / f"{tag}.txt")
        ref = f"move_{v1}_{v1}"
        if not (work / f"{ref}.txt").exists():
            spice.run(move_deck(corner, work, ref, v1, v1), work, ref)
        # cycles 1 and 2 of the steady run, while dummy still sits at its operating point
        q_ref = cycle_charges(work / f"{ref}.txt")[0][1:3].mean()
        after = q[MOVE_AT + 1:]
        error = 100 * (after - q_ref) / abs(q_ref)
        bad = np.nonzero(np.abs(error) > 10)[0]
        settled = bad[-1] + 2 if len(bad) else 1
        if len(bad) and bad[-1] == len(error) - 1:
            settled = 0                      # still off in the last cycle
        rows.append((v0, v1, 1e15 * q_ref, settled, error))
    return rows


def move_worst(rows):
    """Worst |error| (%) from the second cycle after 0.1 V moves and the tenth after 0.5 V moves."""
    small, large = [], []
    for v0, v1, _, _, error in rows:
        step = round(abs(v1 - v0), 3)
        if step == 0.1:
            small.append(np.abs(error[1:]).max())
        elif step == 0.5:
            large.append(np.abs(error[9:]).max())
        else:
            raise ValueError(f"move {v0} to {v1} is neither 0.1 nor 0.5 V")
    if not small or not large:
        raise ValueError("need both 0.1 V and 0.5 V moves")
    return max(small), max(large)


def tracking(corner, work, rerun=True):
    # ramp at 50 mV/ns up and down, then 0.3 V steps
    ramp = "0 0.4 5n 0.4 25n 1.4 30n 1.4 50n 0.4"
    step = "0 0.6 5n 0.6 5.05n 0.9 20n 0.9 20.05n 0.6 35n 0.6 35.05n 1.2 50n 1.2 50.05n 0.9"
    out = {}
    for tag, wave in (("ramp", ramp), ("step", step)):
        if rerun:
            spice.run(track_deck(corner, work, tag, wave), work, tag)
        out[tag] = spice.read_wrdata(work / f"{tag}.txt")
    d = out["ramp"]
    t = d["time"]
    lag = d["v(xdut.dummy)"] - d["v(vc)"]
    rep = d["v(xdut.rep)"] - d["v(vc)"]
    rising = (t > 10e-9) & (t < 25e-9)
    falling = (t > 35e-9) & (t < 50e-9)
    res = {"ramp_up_dummy_lag_mv": 1e3 * np.abs(lag[rising]).max(),
           "ramp_down_dummy_lag_mv": 1e3 * np.abs(lag[falling]).max(),
           "ramp_up_rep_lag_mv": 1e3 * np.abs(rep[rising]).max(),
           "ramp_down_rep_lag_mv": 1e3 * np.abs(rep[falling]).max()}
    d = out["step"]
    t = d["time"]
    lag = d["v(xdut.dummy)"] - d["v(vc)"]
    for name, (a, b) in (("0.6_0.9", (5.05e-9, 20e-9)), ("0.9_0.6", (20.05e-9, 35e-9)),
                         ("0.6_1.2", (35.05e-9, 50e-9)), ("1.2_0.9", (50.05e-9, 60e-9))):
        sel = (t > a) & (t < b)
        res[f"step_{name}_ns_to_20mv"] = settling(t[sel] - a, np.abs(lag[sel]), 0.02)
        nb = d["v(xdut.nbias)"][sel]
        res[f"step_{name}_lag_mv_at_end"] = 1e3 * lag[sel][-1]
        res[f"step_{name}_nbias_move_mv"] = 1e3 * (nb[-1] - nb[0])
    return res


def settling(t, error, limit):
    # nan when the error is still above the limit at the end of the window
    late = np.nonzero(error > limit)[0]
    if not len(late):
        return 0.0
    if late[-1] == len(error) - 1:
        return np.nan
    return 1e9 * t[late[-1]]


def charge(path):
    d = spice.read_wrdata(path)
    t, i = d["time"], d["ivc"]
    isup = d["isup"]
    sel = (t >= 0.25e-9 + (CYCLES - 3) * PERIOD) & (t < 0.25e-9 + CYCLES * PERIOD)
    q = np.trapezoid(i[sel], t[sel]) / 3
    p = np.trapezoid(isup[sel], t[sel]) / (3 * PERIOD)
    return q, p, d["v(xdut.dummy)"][sel]


def move_table(corner, work):
    for key, value in tracking(corner, work).items():
        print(f"{key:32s} {value:8.2f}")
    print("v0  v1  q_ref_fc  settled_cycle (0: never)  error_pct per cycle after the move")
    rows = moves(corner, work)
    for v0, v1, q_ref, settled, error in rows:
        print(f"{v0:3.1f} {v1:3.1f} {q_ref:8.2f} {settled:4d}   " + " ".join(f"{e:6.1f}" for e in error))
    small, large = move_worst(rows)
    print(f"worst error from cycle 2 after 0.1 V moves {small:.1f} %, from cycle 10 after 0.5 V moves {large:.1f} %")


def work_dir(corner):
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "pump")).resolve()
    work = base / "cpump" / corner
    work.mkdir(parents=True, exist_ok=True)
    return work


def run_corner(corner):
    work = work_dir(corner)
    sweeps = static_currents(corner, work)
    up, dn, idle = sweeps["up"], sweeps["dn"], sweeps["idle"]
    vc = up["v-sweep"]
    iup, idn = up["ivc"], dn["ivc"]
    window = (vc >= VC_WINDOW[0] - 1e-6) & (vc <= VC_WINDOW[1] + 1e-6)
    mismatch = 100 * np.abs(iup - idn) / ((iup + idn) / 2)
    vdd = spice.corners()[corner]["vdd"]
    res = {
        "iup_ua_at_0v9": 1e6 * np.interp(0.9, vc, iup),
        "idn_ua_at_0v9": 1e6 * np.interp(0.9, vc, idn),
        "ip_ua_min": 1e6 * min(iup[window].min(), idn[window].min()),
        "ip_ua_max": 1e6 * max(iup[window].max(), idn[window].max()),
        "mismatch_pct_max": mismatch[window].max(),
        "mismatch_vc": vc[window][np.argmax(mismatch[window])],
        "leak_na_max": 1e9 * np.abs(idle["ivc"][window]).max(),
        "power_uw_idle": 1e6 * vdd * np.interp(0.9, vc, idle["isup"]),
    }
    rows = []
    for v in VC_PULSED:
        tag = f"lock_0_{v}"
        spice.run(tran_deck(corner, work, v, "lock", 0), work, f"tran_{tag}")
        q_lock, p, _ = charge(work / f"tran_{tag}.txt")
        res[f"power_uw_lock_{v}"] = 1e6 * vdd * p
        for extra in EXTRAS:
            q = {}
            for case in ("up", "dn"):
                tag = f"{case}_{int(extra * 1e12)}_{v}"
                spice.run(tran_deck(corner, work, v, case, extra), work, f"tran_{tag}")
                q[case], _, _ = charge(work / f"tran_{tag}.txt")
            qup = q["up"] - q_lock
            qdn = q_lock - q["dn"]
            rows.append((v, 1e12 * extra, 1e15 * q_lock, 1e15 * qup, 1e15 * qdn,
                         100 * abs(qup - qdn) / ((qup + qdn) / 2), 1e6 * qup / extra, 1e6 * qdn / extra))
    res["preset_ns"] = 1e9 * preset_fall(corner, work)
    return res, rows, node_capacitance(corner, work)


def low_vc(corner, work, ip):
    """Fraction of the nominal charge ip * error, rows LOW_VC, columns LOW_ERRORS."""
    q, spread = charge_table(spice.corner_header(corner), work, LOW_VC, LOW_ERRORS)
    rows = []
    for row, vc in enumerate(LOW_VC):
        zero = q[row, LOW_ERRORS.index(0.0)]
        parts = [fraction(q[row, col], e, ip) for col, e in enumerate(LOW_ERRORS) if e != 0]
        gains = [fraction(q[row, col] - zero, e, ip) for col, e in enumerate(LOW_ERRORS) if e != 0]
        rows.append((vc, 1e15 * zero, 1e15 * spread[row].max(), *parts, *gains))
    return rows


# TOP RAIL

def rail_deck(header, cell=None):
    """bench/cpump_rail.sp behind a corner header, with its cell includes made absolute and the
    pump taken from cell where one is given."""
    text = (ROOT / "bench" / "cpump_rail.sp").read_text()
    if cell:
        if ".include ../cells/cpump.spice" not in text:
            raise spice.SpiceError("bench/cpump_rail.sp does not include the pump")
        text = text.replace(".include ../cells/cpump.spice", f".include {Path(cell).resolve()}")
    text = text.replace(".include ../cells/", f".include {ROOT}/cells/")
    title, rest = text.split("\n", 1)
    return f"{title}\n{header}\n{rest}"


def rail_figures(log):
    """The printed figures of the rail deck; every one must be there and finite."""
    found = spice.measures(log)
    missing = [name for name in RAIL_FIGURES if name not in found]
    if missing:
        raise spice.SpiceError(f"rail deck printed no {', '.join(missing)}")
    figures = {name: found[name] for name in RAIL_FIGURES}
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise spice.SpiceError(f"rail deck figures not finite: {', '.join(bad)}")
    if figures["ip_ua"] <= 0:
        raise spice.SpiceError(f"rail deck reference pump current {figures['ip_ua']} uA")
    return figures


def rail(corner, work, cell=None):
    log = spice.run(rail_deck(spice.corner_header(corner), cell), work, "rail")
    return rail_figures(log)


# CURRENTS TO THE RAILS

def rail_current_deck(header, vdd, wide, cell=None):
    """Pump one on its bias output, vc swept from vss to 0.2 V past the supply with up held and
    then with dn held."""
    pump = Path(cell) if cell else ROOT / "cells" / "cpump.spice"
    cells = (ROOT / "cells" / "bias.spice").read_text() + "\n" + pump.read_text()
    return f"""* cpump currents to the rails, wide {wide}
{header}
{cells}
vsup vdd 0 {vdd}
vwide wide 0 {vdd * wide}
xbias ip1 ip2 imon wide vdd 0 bias
xlip2 ip2 ip2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimon imon imon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vup up 0 {vdd}
vdn dn 0 0
vvc vc 0 0.9
xdut up dn 0 ip1 vc vdd 0 cpump
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vvc 0 {vdd + 0.2:.3f} 0.05
let iup = i(vvc)
wrdata rail_up_{wide}.txt iup
alter vup dc = 0
alter vdn dc = {vdd}
dc vvc 0 {vdd + 0.2:.3f} 0.05
let idn = -i(vvc)
wrdata rail_dn_{wide}.txt idn
.endc
.end
"""


def rail_currents(corner, work, cell=None):
    """Up and down current at 0.9 V, at the supply and 0.1 V past it, and the worst mismatch
    over VC_WINDOW, in the lock and wide settings."""
    vdd = spice.corners()[corner]["vdd"]
    rows = {}
    for wide in (0, 1):
        spice.run(rail_current_deck(spice.corner_header(corner), vdd, wide, cell), work, f"rail_dc_{wide}")
        up = spice.read_wrdata(work / f"rail_up_{wide}.txt")
        dn = spice.read_wrdata(work / f"rail_dn_{wide}.txt")
        rows["wide" if wide else "lock"] = rail_row(up["v-sweep"], up["iup"], dn["idn"], vdd)
    return rows


# SECOND OPERATING POINT

def state_deck(header, cell_text, vdd, sweep=None, ramp=None, ideal=False, after_up=False):
    """The pump on its bias output, or on the forced 5 uA of bench/cpump_dc.sp, with dn held and
    vc forced: a DC sweep of vc in either direction, or a supply ramp with vc at 0.9 V. With
    after_up the dn sweep starts from the end of an up sweep, as in bench/cpump_dc.sp."""
    if ideal:
        reference = f"iref ip1 0 {IREF}"
    else:
        reference = ("vwide wide 0 0\nxbias ip1 ip2 imon wide vdd 0 bias\n"
                     "xlip2 ip2 ip2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58\n"
                     "xlimon imon imon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    if ramp:
        supply = f"vsup vdd 0 pwl(0 0 {ramp:.4g} {vdd})\nvup up 0 0\nvdn dn vdd 0"
        analysis = (f"tran {ramp / 2000:.4g} {ramp + 200e-9:.4g}\n"
                    f"meas tran idn_end find i(vvc) at={ramp + 190e-9:.4g}\n"
                    f"meas tran nbias_end find v(xdut.nbias) at={ramp + 190e-9:.4g}\n"
                    f"meas tran vcf_end find v(xdut.vcf) at={ramp + 190e-9:.4g}")
    else:
        start, stop, step = sweep
        supply = f"vsup vdd 0 {vdd}\nvup up 0 0\nvdn dn 0 {vdd}"
        analysis = ""
        if after_up:
            analysis = (f"alter vup dc = {vdd}\nalter vdn dc = 0\ndc vvc {start} {stop} {step}\n"
                        f"alter vup dc = 0\nalter vdn dc = {vdd}\n")
        analysis += (f"dc vvc {start} {stop} {step}\n"
                     "let idn = -i(vvc)\nlet nbias = v(xdut.nbias)\nlet vcf = v(xdut.vcf)\n"
                     "wrdata state.txt idn nbias vcf")
    return f"""* cpump state with dn held
{header}
{cell_text}
{(ROOT / "cells" / "bias.spice").read_text()}
{supply}
{reference}
xdut up dn 0 ip1 vc vdd 0 cpump
vvc vc 0 0.9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def second_state(corner, work, cell_text):
    """Down current at vc 0.9 V from DC sweeps up and down and from supply ramps."""
    vdd = spice.corners()[corner]["vdd"]
    header = spice.corner_header(corner)
    out = {}
    cases = [(ideal, direction, False) for ideal in (False, True) for direction in ("up", "down")]
    cases += [(True, "up", True)]
    for ideal, direction, after_up in cases:
        sweep = (0, 1.5, 0.05) if direction == "up" else (1.5, 0, -0.05)
        name = f"sweep_{direction}_{'forced_5ua' if ideal else 'bias'}{'_after_up' if after_up else ''}"
        spice.run(state_deck(header, cell_text, vdd, sweep=sweep, ideal=ideal, after_up=after_up), work, name)
        d = spice.read_wrdata(work / "state.txt")
        order = np.argsort(d["v-sweep"])
        vc = d["v-sweep"][order]
        out[name] = {key: float(np.interp(0.9, vc, d[key][order])) for key in ("idn", "nbias", "vcf")}
        out[name]["idn_max"] = float(np.abs(d["idn"]).max())
    for ramp in STATE_RAMPS:
        log = spice.run(state_deck(header, cell_text, vdd, ramp=ramp), work, f"ramp_{ramp:.0e}")
        m = spice.measures(log)
        out[f"ramp_{1e6 * ramp:g}us"] = {"idn": -m["idn_end"], "nbias": m["nbias_end"], "vcf": m["vcf_end"]}
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=list(spice.corners()))
    parser.add_argument("--moves", action="store_true", help="tracking and vc move cases only")
    parser.add_argument("--table", metavar="CSV",
                        help="write the charge per cycle against vc and pulse widths at the "
                             "corner of SIGNOFF_CORNER or SIGNOFF_HEADER, and nothing else")
    parser.add_argument("--rail", action="store_true", help="the rail deck only")
    parser.add_argument("--rail-currents", action="store_true",
                        help="up and down currents on the bias from vss to past the supply, both settings")
    parser.add_argument("--cell", help="the pump netlist that --rail and --rail-currents run, cells/cpump.spice by default")
    parser.add_argument("--second-state", metavar="CELL",
                        help="down current with dn held from DC sweeps both ways and supply ramps, "
                             "for the pump netlist in CELL")
    args = parser.parse_args()
    if args.rail or args.second_state or args.rail_currents:
        for corner in args.corner or CORNERS:
            work = work_dir(corner)
            if args.rail_currents:
                for setting, row in rail_currents(corner, work, args.cell).items():
                    print(f"== {corner} {setting} " + " ".join(f"{k}={v:.4g}" for k, v in row.items()))
            elif args.rail:
                figures = rail(corner, work, args.cell)
                print(f"== rail {corner} " + " ".join(f"{k}={v:.4g}" for k, v in figures.items()))
            else:
                for case, row in second_state(corner, work, Path(args.second_state).read_text()).items():
                    print(f"== {corner} {case} " + " ".join(f"{k}={v:.4g}" for k, v in row.items()))
        return
    if args.table:
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        work = work_dir(corner)
        q, spread = charge_table(spice.run_header(), work)
        write_table(args.table, TABLE_VC, TABLE_ERRORS, q, spread)
        print(f"wrote {args.table}: {len(TABLE_VC)} vc by {len(TABLE_ERRORS)} errors, {corner}")
        return
    for corner in args.corner or CORNERS:
        if args.moves:
            work = work_dir(corner)
            print(f"== cpump {corner}")
            move_table(corner, work)
            continue
        res, rows, node = run_corner(corner)
        print(f"== cpump {corner}")
        for key, value in res.items():
            print(f"{key:20s} {value:10.3f}")
        print("vc_v  extra_ps  q_lock_fc  q_up_fc  q_dn_fc  q_mismatch_pct  i_up_ua  i_dn_ua")
        for r in rows:
            print("{:4.2f} {:8.0f} {:10.3f} {:8.2f} {:8.2f} {:15.2f} {:8.1f} {:8.1f}".format(*r))
        unit = node["unit"]
        print(f"filter unit {1e15 * unit:.1f} fF")
        print("vc_v  line_ff  pump_ff  " + "  ".join(f"c1_{a}u_ff c2_{b}u_ff ratio" for a, b in UNITS))
        for vc in NODE_VC:
            p = node[("line", vc)] + node[("pump", vc)]
            cols = []
            for a, b in UNITS:
                c1, c2 = a * unit + p, b * unit + p
                cols.append(f"{1e15 * c1:9.0f} {1e15 * c2:9.0f} {c1 / c2:5.2f}")
            print(f"{vc:4.2f} {1e15 * node[('line', vc)]:8.1f} {1e15 * node[('pump', vc)]:8.1f}  " + "  ".join(cols))
        ip = 0.5e-6 * (res["iup_ua_at_0v9"] + res["idn_ua_at_0v9"])
        print("steady pulse pairs: charge at zero error, worst spread, then the charge and the "
              "charge less the zero-error charge as fractions of ip * error, ip at vc 0.9 V")
        steps = "  ".join(f"{1e12 * e:+.0f}ps" for e in LOW_ERRORS if e != 0)
        print(f"vc_v  q_0_fc  spread_fc  {steps}  {steps}")
        for r in low_vc(corner, work_dir(corner), ip):
            print(f"{r[0]:4.2f} {r[1]:7.2f} {r[2]:9.2f}  " + "  ".join(f"{f:6.2f}" for f in r[3:]))
        vc, share = climb(corner, work_dir(corner), ip)
        print(f"climb from the preset, {1e12 * CLIMB_ERROR:.0f} ps, {1e12 * CLIMB_LOAD:.1f} pF: "
              "vc_v at cycle start and share of ip * error")
        for k in range(0, len(vc), 2):
            print(f"{k:3d} {vc[k]:6.3f} {share[k]:6.2f}")


if __name__ == "__main__":
    main()
