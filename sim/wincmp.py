from pathlib import Path

import numpy as np

from sim import spice
from sim.measure import rising_edges, sample_at

OUTPUTS = ("mhi", "mcen", "mlo", "v1hi", "v1lo", "v2hi", "v2lo")
PERIOD = 16e-9  # clk_div at 500 MHz
SLOPE = 3e-3  # volts per comparison
FILTER_CAP = 0.4e-12

# sweeps of the mean m (vc1 = m + split, vc2 = m - split) from start to end across each trip,
# at vdd = 1.8 V and scaled to the corner's vdd, since the ladder taps track it
SWEEPS = {
    "equal_low": (0.0, 0.355, 0.545),
    "equal_high": (0.0, 1.255, 1.445),
    "split_up_low": (0.3, 0.42, 0.58),
    "split_up_high": (0.3, 1.22, 1.38),
    "split_down_low": (-0.3, 0.42, 0.58),
    "split_down_high": (-0.3, 1.22, 1.38),
    "equal_low_falling": (0.0, 0.545, 0.355),
    "equal_high_falling": (0.0, 1.445, 1.255),
    "split_up_high_falling": (0.3, 1.38, 1.22),
    # vc1 and vc2 only 0.4 V apart around the centring threshold, to keep them off the 1.4 V taps
    "equal_centre": (0.0, 1.005, 1.195),
    "split_up_centre": (0.2, 1.02, 1.18),
    "split_down_centre": (-0.2, 1.02, 1.18),
    "equal_centre_falling": (0.0, 1.195, 1.005),
    "split_up_centre_falling": (0.2, 1.18, 1.02),
}
SERIES_R = "100k"  # source resistance in front of each 0.4 pF filter node
NOMINAL = {"mhi": 1.3, "mcen": 1.1, "mlo": 0.5, "v1hi": 1.4, "v1lo": 0.4, "v2hi": 1.4, "v2lo": 0.4}
TRIP_TOLERANCE = 0.05  # volts from the ladder tap


def expected_trips(name):
    """Outputs that must trip once inside a sweep. The others must not trip."""
    side = name.replace("_falling", "").rsplit("_", 1)[1]
    mean = {"low": ("mlo",), "centre": ("mcen",), "high": ("mhi",)}[side]
    single = {"low": ("v1lo", "v2lo"), "centre": (), "high": ("v1hi", "v2hi")}[side]
    return mean + single if name.startswith("equal") else mean

# held cases of bench/wincmp.sp, in its order, at vdd = 1.8 V and scaled like the sweeps:
# vc1, vc2, expected mhi mcen mlo v1hi v1lo v2hi v2lo
CASES = [
    (1.5, 0.9, (0, 1, 0, 1, 0, 0, 0)),
    (0.9, 1.5, (0, 1, 0, 0, 0, 1, 0)),
    (1.8, 0.0, (0, 0, 0, 1, 0, 0, 1)),
    (0.0, 1.8, (0, 0, 0, 0, 1, 1, 0)),
    (1.8, 1.8, (1, 1, 0, 1, 0, 1, 0)),
    (0.0, 0.0, (0, 0, 1, 0, 1, 0, 1)),
    (0.9, 0.9, (0, 0, 0, 0, 0, 0, 0)),
    (0.3, 0.6, (0, 0, 1, 0, 1, 0, 0)),
    (1.2, 1.5, (1, 1, 0, 0, 0, 1, 0)),
    # centring threshold with unequal inputs
    (1.7, 0.7, (0, 1, 0, 1, 0, 0, 0)),
    (0.7, 1.7, (0, 1, 0, 0, 0, 1, 0)),
    (1.35, 0.95, (0, 1, 0, 0, 0, 0, 0)),
    (0.95, 1.35, (0, 1, 0, 0, 0, 0, 0)),
    (1.35, 0.7, (0, 0, 0, 0, 0, 0, 0)),
    (0.7, 1.35, (0, 0, 0, 0, 0, 0, 0)),
    (1.3, 1.0, (0, 1, 0, 0, 0, 0, 0)),
    (1.0, 1.3, (0, 1, 0, 0, 0, 0, 0)),
]
HOLD = 3  # comparisons per held case
CASE_TOLERANCE = 0.01  # volts between a held input and its case

# kickback levels on both filter nodes
KICK_LEVELS = (0.4, 0.9, 1.4)
KICK_CYCLES = 8


def kit_cell(name):
    """One standard cell's subcircuit, copied from the kit's netlist."""
    text = Path(spice.STDCELLS).read_text()
    start = text.index(f".subckt {name} ")
    return text[start:text.index(".ends", start) + 5]


def common(corner, title, supply="{vdd}", clock_at=10e-9):
    """Header, cell, supply, clk_div from clock_at on and the comparator with its loads. supply is
    the vdd source's value, DC at the corner's vdd unless given."""
    return f"""* {title}
{spice.corner_header(corner)}
{(spice.ROOT / 'cells' / 'wincmp.spice').read_text()}
{kit_cell('sky130_fd_sc_hd__inv_1')}

* SUPPLY AND CLOCK
vdd vdd 0 {supply}
vsrc src 0 pulse(0 {{vdd}} {clock_at * 1e9:g}n 100p 100p {PERIOD / 2 * 1e9 - 0.1:.3f}n {PERIOD * 1e9:.3f}n)
rsrc src clk 50

* DEVICE UNDER TEST AND CONTROLLER INPUTS
xdut vc1 vc2 clk mhi mcen mlo v1hi v1lo v2hi v2lo vdd 0 wincmp
""" + "".join(f"xld{o} {o} 0 0 vdd vdd ld{o} sky130_fd_sc_hd__inv_1\n" for o in OUTPUTS)


def cases_deck(corner):
    """bench/wincmp.sp with the corner's header and the cell placed below its title line."""
    title, rest = (spice.ROOT / "bench" / "wincmp.sp").read_text().split("\n", 1)
    return f"{title}\n{spice.corner_header(corner)}\n{(spice.ROOT / 'cells' / 'wincmp.spice').read_text()}\n{rest}"


def sweep_deck(corner, split, low, high):
    scale = spice.corners()[corner]["vdd"] / 1.8
    low, high = low * scale, high * scale
    steps = int(round(abs(high - low) / SLOPE))
    t_end = 10e-9 + steps * PERIOD
    pwl1 = f"0 {low + split:.4f} 10n {low + split:.4f} {t_end * 1e9:.1f}n {high + split:.4f}"
    pwl2 = f"0 {low - split:.4f} 10n {low - split:.4f} {t_end * 1e9:.1f}n {high - split:.4f}"
    return common(corner, f"wincmp sweep {corner} split {split}") + f"""
* FILTER NODES
vvc1 s1 0 pwl({pwl1})
vvc2 s2 0 pwl({pwl2})
rvc1 s1 vc1 {SERIES_R}
rvc2 s2 vc2 {SERIES_R}
cvc1 vc1 0 {FILTER_CAP}
cvc2 vc2 0 {FILTER_CAP}
.ic v(vc1)={low + split:.4f} v(vc2)={low - split:.4f}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {t_end * 1e9 + 20:.1f}n 0 20p
wrdata sweep.dat v(clk) v(vc1) v(vc2) {' '.join(f'v({o})' for o in OUTPUTS)}
.endc
.end
"""


def kick_deck(corner, level):
    t_end = 10e-9 + KICK_CYCLES * PERIOD
    return common(corner, f"wincmp kickback {corner} at {level} V") + f"""
* FILTER NODES
* 0.4 pF behind 10 MOhm holds each node for 4 us, far longer than a comparison.
vset set 0 {level}
rvc1 set vc1 10meg
rvc2 set vc2 10meg
cvc1 vc1 0 {FILTER_CAP}
cvc2 vc2 0 {FILTER_CAP}
.ic v(vc1)={level} v(vc2)={level}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {t_end * 1e9:.1f}n 0 20p
wrdata kick.dat v(clk) v(vc1) v(vc2) i(vdd)
.endc
.end
"""


def samples(data, vdd):
    """Inputs at each clk rise and the latched outputs just before the next one."""
    t = data["time"]
    edges = rising_edges(t, data["v(clk)"], vdd / 2)
    edges = edges[edges + PERIOD <= t[-1]]
    at_edge = {k: np.interp(edges, t, data[f"v({k})"]) for k in ("vc1", "vc2")}
    late = edges + PERIOD - 1e-9
    bits = {o: (np.interp(late, t, data[f"v({o})"]) > vdd / 2).astype(int) for o in OUTPUTS}
    return edges, at_edge, bits


def case_results(data, vdd):
    """vc1, vc2, expected and latched outputs of each held case, at the last comparison of its hold.

    The inputs at that comparison must be the case's own, so that the deck and CASES cannot drift
    apart unnoticed."""
    edges, at_edge, bits = samples(data, vdd)
    if len(edges) < len(CASES) * HOLD:
        raise ValueError(f"{len(edges)} comparisons for {len(CASES)} cases of {HOLD}")
    scale = vdd / 1.8
    results = []
    for i, (vc1, vc2, expected) in enumerate(CASES):
        k = (i + 1) * HOLD - 1
        for name, level in (("vc1", vc1), ("vc2", vc2)):
            if not abs(at_edge[name][k] - level * scale) <= CASE_TOLERANCE:
                raise ValueError(f"case {i + 1}: {name} {at_edge[name][k]:.3f} V, expected {level * scale:.3f} V")
        results.append((vc1, vc2, expected, tuple(int(bits[o][k]) for o in OUTPUTS)))
    return results


def trips(data, vdd, split):
    """Trip point of every output, as the mean and as its own input."""
    _, inputs, bits = samples(data, vdd)
    result = {}
    for o in OUTPUTS:
        seq = bits[o]
        changes = np.nonzero(seq[1:] != seq[:-1])[0]
        drive = {"m": (inputs["vc1"] + inputs["vc2"]) / 2, "1": inputs["vc1"], "2": inputs["vc2"]}["m" if o[0] == "m" else o[1]]
        if len(changes) == 1:
            k = changes[0]
            result[o] = float((drive[k] + drive[k + 1]) / 2)
        elif len(changes) == 0:
            result[o] = None  # no trip inside this sweep
        else:
            result[o] = float("nan")  # chatter
    return result


def threshold_figures(sweeps, output, side, tap):
    """Threshold, offset from the tap and hysteresis of one mean output from its equal sweeps,
    and the worst shift of its trip with vc1 and vc2 apart."""
    rising = sweeps[f"equal_{side}"][output]
    falling = sweeps[f"equal_{side}_falling"][output]
    if rising is None or falling is None or np.isnan(rising) or np.isnan(falling):
        raise ValueError(f"{output}: no single trip in the equal {side} sweeps")
    splits = [trip[output] for name, trip in sweeps.items()
              if name.startswith("split_") and name.endswith(f"_{side}")]
    if not splits or any(x is None or np.isnan(x) for x in splits):
        raise ValueError(f"{output}: no single trip in the split {side} sweeps")
    threshold = (rising + falling) / 2
    return {"threshold": threshold, "offset": threshold - tap, "hysteresis": rising - falling,
            "split_shift": max(splits, key=lambda x: abs(x - rising)) - rising}


def kickback(data, vdd):
    """Charge moved into each 0.4 pF node during evaluation and over a whole cycle."""
    t = data["time"]
    edges = rising_edges(t, data["v(clk)"], vdd / 2)[2:-1]
    out = {}
    for k in ("vc1", "vc2"):
        v = data[f"v({k})"]
        before = np.interp(edges - 0.2e-9, t, v)
        during = np.interp(edges + PERIOD / 2 - 0.5e-9, t, v)
        after = np.interp(edges + PERIOD - 0.2e-9, t, v)
        peak = max(np.max(np.abs(v[(t > e - 0.2e-9) & (t < e + PERIOD - 0.2e-9)] - b))
                   for e, b in zip(edges, before))
        out[k] = {"eval_fc": float(np.mean(during - before) * FILTER_CAP * 1e15),
                  "cycle_fc": float(np.mean(after - before) * FILTER_CAP * 1e15),
                  "peak_mv": float(peak * 1e3)}
    window = (t > edges[0]) & (t < edges[-1])
    out["power_uw"] = float(-np.trapezoid(data["i(vdd)"][window], t[window])
                            / (edges[-1] - edges[0]) * vdd * 1e6)
    return out


# POWER-UP OF THE REFERENCE LADDER
# vdd ramps from 0 V in RAMP with no initial condition, and clk_div starts 10 ns after the ramp
# ends, once the divider has a supply. Each tap is read at every clk rise, where the comparators
# decide. The inputs sit at 0.88 V (scaled like the sweeps); they reach the ladder only through
# the comparators' gates.
RAMP = 20e-9
POWERUP_STOP = 4e-6
POWERUP_INPUT = 0.88
TAPS = {"r04": 4, "r05": 5, "r11": 11, "r13": 13, "r14": 14}  # tap node: eighteenths of vdd
LADDER_TOLERANCE = 0.01  # volts from the settled tap, five times the mcen threshold's offset at ss_hot
LADDER_TAIL = 16  # last reads that give a tap's settled value


def powerup_deck(corner):
    scale = spice.corners()[corner]["vdd"] / 1.8
    level = POWERUP_INPUT * scale
    supply = f"pwl(0 0 {RAMP * 1e9:g}n {{vdd}})"
    return common(corner, f"wincmp ladder from a supply ramp {corner}", supply, RAMP + 10e-9) + f"""
* FILTER NODES
vvc1 s1 0 {level:.4f}
vvc2 s2 0 {level:.4f}
rvc1 s1 vc1 1k
rvc2 s2 vc2 1k
cvc1 vc1 0 {FILTER_CAP}
cvc2 vc2 0 {FILTER_CAP}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {POWERUP_STOP * 1e9:g}n 0 100p
wrdata powerup.dat v(vdd) v(clk) {' '.join(f'v(xdut.{tap})' for tap in TAPS)}
.endc
.end
"""


def ladder_settling(data, vdd, ramp=RAMP, tolerance=LADDER_TOLERANCE, tail=LADDER_TAIL):
    """Settled value of each ladder tap and the time from the end of the supply ramp to the first
    clk rise from which every later read of the tap lies within tolerance of it.

    The settled value is the mean of the last `tail` reads. A tap that still moves by half the
    tolerance over those reads, or that last lies outside the tolerance inside them, has not
    settled before the run ends, and raises."""
    t = data["time"]
    edges = rising_edges(t, data["v(clk)"], vdd / 2)
    if edges.size < 2 * tail:
        raise ValueError(f"{edges.size} clk rises for a tail of {tail}")
    result = {}
    for tap in TAPS:
        reads = sample_at(t, data[f"v(xdut.{tap})"], edges)
        settled = float(reads[-tail:].mean())
        if np.ptp(reads[-tail:]) > tolerance / 2:
            raise ValueError(f"{tap}: moves by {1e3 * np.ptp(reads[-tail:]):.1f} mV over its last {tail} reads")
        outside = np.flatnonzero(np.abs(reads - settled) > tolerance)
        first = outside[-1] + 1 if outside.size else 0
        if first >= edges.size - tail:
            raise ValueError(f"{tap}: not settled before its last {tail} reads")
        result[tap] = {"settled": settled, "time": float(edges[first] - ramp)}
    return result


PARTS = ("sweeps", "cases", "kick", "powerup")


def run_corner(corner, work, parts=PARTS, sweeps=tuple(SWEEPS)):
    vdd = spice.corners()[corner]["vdd"]
    report = {"sweeps": {}, "cases": [], "kick": {}, "powerup": {}}
    for name in (sweeps if "sweeps" in parts else ()):
        split, low, high = SWEEPS[name]
        spice.run(sweep_deck(corner, split, low, high), work / name, "sweep")
        report["sweeps"][name] = trips(spice.read_wrdata(work / name / "sweep.dat"), vdd, split)

    if "cases" in parts:
        spice.run(cases_deck(corner), work / "cases", "cases")
        report["cases"] = case_results(spice.read_wrdata(work / "cases" / "cases.dat"), vdd)

    for level in (KICK_LEVELS if "kick" in parts else ()):
        name = f"kick_{level}"
        spice.run(kick_deck(corner, level), work / name, "kick")
        report["kick"][level] = kickback(spice.read_wrdata(work / name / "kick.dat"), vdd)

    if "powerup" in parts:
        spice.run(powerup_deck(corner), work / "powerup", "powerup")
        report["powerup"] = ladder_settling(spice.read_wrdata(work / "powerup" / "powerup.dat"), vdd)
    return report
