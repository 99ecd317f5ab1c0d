import numpy as np

from sim import deck, spice

IREF = 5e-6                  # pump reference, as the bias block sinks it
VC_WINDOW = (0.4, 1.4)
VC_PULSED = (0.4, 0.9, 1.4)
PERIOD = 2e-9
WIDTH = 150e-12              # both outputs of the detector at lock
EXTRAS = (20e-12, 40e-12)    # lone pulse on top of the lock width
STEADY = 16                  # last cycles averaged for a steady charge
NODE_VC = (0.5, 0.9, 1.3)
# climb as bench/cpump_climb.sp drives it
CLIMB_ERROR = 100e-12        # steady phase error after the preset opens
CLIMB_LOAD = 1.2e-12         # about the loop-one node total


# DRIVE AND CHARGE

def pulse(name, node, start, width):
    # detector-like drive: 30 ps edges behind 50 ohm
    return (f"v{name} {name}s 0 pulse(0 {{vdd}} {start} 30p 30p {width} {PERIOD})\n"
            f"r{name} {name}s {node} 50\n")


def per_cycle(t, i, start=0.25e-9, period=PERIOD):
    """Charge of each whole period from start on."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    if t.ndim != 1 or t.shape != i.shape or len(t) < 2 or not np.all(np.isfinite(i)):
        raise ValueError("time and current must be finite vectors of one length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    count = int((t[-1] - start) / period + 1e-6)
    if count < 1:
        raise ValueError("record shorter than one period")
    edges = start + period * np.arange(count + 1)
    q = []
    for a, b in zip(edges[:-1], edges[1:]):
        grid = np.concatenate(([a], t[(t > a) & (t < b)], [b]))
        q.append(np.trapezoid(np.interp(grid, t, i), grid))
    return np.array(q)


def steady(q, last=STEADY):
    """Mean and spread (max - min) of the last cycles.

    Under a steady lone pulse the dummy loop makes the charge wander with a period
    of 15 to 30 cycles, so the mean of the last cycles stands for the steady charge
    and the spread goes with it. A spread above 30% and 0.5 fC means an unsettled
    record and fails."""
    q = np.asarray(q, float)
    if last < 2 or len(q) < last + 1 or not np.all(np.isfinite(q)):
        raise ValueError(f"{len(q)} cycles, need more than {last} finite ones")
    tail = q[-last:]
    mean, spread = tail.mean(), np.ptp(tail)
    if spread > 0.3 * abs(mean) + 0.5e-15:
        raise ValueError(f"charge not steady: {spread:.3e} C spread about {mean:.3e} C")
    return mean, spread


def widths(error, lock=WIDTH):
    """up and dn widths of a detector with a lock width; positive error lengthens up."""
    return lock + max(error, 0.0), lock + max(-error, 0.0)


# PLAIN DECKS

def static_currents(corner, work):
    """Sweeps of bench/cpump_dc.sp against vc: up on, dn on and idle."""
    deck.run("cpump_dc", corner, work)
    return {name: spice.read_wrdata(work / f"{name}.txt") for name in ("up", "dn", "idle")}


def fall_time(measures, edge=2e-9):
    """Time (s) from the preset edge until vc falls through 0.1 V, NaN where it never does."""
    t_fall = measures.get("t_fall", np.nan)
    return float(t_fall - edge) if t_fall > edge else np.nan


def preset_fall(corner, work):
    return fall_time(spice.measures(deck.run("cpump_preset", corner, work)))


def climb(corner, work, ip):
    """vc at the start of each cycle after the preset opens, and that cycle's share of ip * error."""
    deck.run("cpump_climb", corner, work)
    d = spice.read_wrdata(work / "climb.txt")
    start = 20.25e-9
    q = per_cycle(d["time"], d["ivc"], start)
    vc = np.interp(start + PERIOD * np.arange(len(q)), d["time"], d["v(vc)"])
    return vc, q / (ip * CLIMB_ERROR)


# CONTROL NODE

def node_deck(corner, vc, parts):
    # small-signal capacitance of one control node at 10 MHz
    load = {
        "line": ("x1 in0 n1 vc b0 b1 b2 vdd 0 dcell\nx2 n1 n2 vc b0 b1 b2 vdd 0 dcell\n"
                 "x3 n2 n3 vc b0 b1 b2 vdd 0 dcell\nx4 n3 n4 vc b0 b1 b2 vdd 0 dcell\n"
                 "x5 n4 n5 vnext b0 b1 b2 vdd 0 dcell\nvnext vnext 0 0.9\n"),
        "pump": "xcp 0 0 0 ibias vc vdd 0 cpump\niref ibias 0 {}\n".format(IREF),
        "unit": "xunit vc 0 cfilt\n",
    }
    lib = "\n".join((spice.ROOT / "cells" / f"{name}.spice").read_text() for name in ("dcell", "cpump", "cfilt"))
    return f"""* control node capacitance, {corner}, vc {vc}
{spice.corner_header(corner)}
{lib}
vsup vdd 0 {{vdd}}
vin in0 0 0
vb0 b0 0 0
vb1 b1 0 {{vdd}}
vb2 b2 0 0
vvc vc 0 dc {vc} ac 1
{"".join(load[p] for p in parts)}
.control
set num_threads=1
ac lin 1 10meg 10meg
let cnode = -imag(i(vvc)) / (2 * 3.14159265 * 10e6)
print cnode
.endc
.end
"""


def node_capacitance(corner, work):
    out = {}
    for vc in NODE_VC:
        for part in ("line", "pump"):
            log = spice.run(node_deck(corner, vc, [part]), work, f"node_{part}_{vc}")
            out[(part, vc)] = spice.measures(log)["cnode"]
    out["unit"] = spice.measures(spice.run(node_deck(corner, 0.9, ["unit"]), work, "node_unit"))["cnode"]
    return out


# CURRENTS TO THE RAILS

def rail_row(vc, iup, idn, vdd, window=VC_WINDOW):
    vc, iup, idn = (np.asarray(x, float) for x in (vc, iup, idn))
    if vc.ndim != 1 or not (vc.shape == iup.shape == idn.shape) or len(vc) < 2 or np.any(np.diff(vc) <= 0):
        raise ValueError("vc must rise and the currents must match it")
    if vc[0] > window[0] or vc[-1] < vdd + 0.1:
        raise ValueError(f"sweep {vc[0]:.2f} to {vc[-1]:.2f} V does not reach from the window to past the supply")
    inside = (vc >= window[0] - 1e-6) & (vc <= window[1] + 1e-6)
    mismatch = 100 * np.abs(iup - idn)[inside] / ((iup + idn)[inside] / 2)
    worst = int(np.argmax(mismatch))
    return {"up_09_ua": 1e6 * np.interp(0.9, vc, iup), "dn_09_ua": 1e6 * np.interp(0.9, vc, idn),
            "mismatch_pct": float(mismatch[worst]), "mismatch_vc": float(vc[inside][worst]),
            "dn_vdd_ua": 1e6 * np.interp(vdd, vc, idn), "dn_past_ua": 1e6 * np.interp(vdd + 0.1, vc, idn),
            "dn_least_ua": 1e6 * idn[(vc >= 0.3) & (vc <= vdd + 0.1 + 1e-6)].min()}
