#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.fit import NODE_FREQUENCY  # noqa: E402
from sim import line, measure, spice  # noqa: E402

PERIOD = 2e-9
FREF = 1 / PERIOD
FIRST_EDGE = 1e-9            # first reference edge at the source
ARM_AT = 0.5e-9              # both clocks low
FIRST_LEAD = 20e-12          # first feedback edge ahead of its reference edge
SAMPLE_LEAD = 20e-12         # node read this long before each reference edge
ERRORS = (20e-12, 40e-12, 80e-12, 200e-12)
SETTINGS = {"lock": 0, "wide": 1}
LOW_START = 1.45             # just above the window
KICK = 0.1                   # the line's kick past the supply
LEVEL = 1.2
LEAST = 0.4                  # the row's share; the run is bounded for a pump at exactly this
EXTRA_CYCLES = 3
MAX_STEP = 20e-12
NODE_POINTS = 5              # vc points of the node capacitance, 1.2 V to the supply plus the kick
OTHER_CELLS = ("bias", "pfd", "tapmatch", "cfilt")


# NETLIST

def netlist(cell=None):
    """The cells of the bench: signoff's netlist, or cells/ with the pump of cell in place of cpump."""
    if cell:
        return spice.schematic_cells(OTHER_CELLS) + "\n" + Path(cell).read_text()
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return spice.schematic_cells(OTHER_CELLS + ("cpump",))


def circuit(wide, error, armed, reference):
    # Loop two's node: its one filter unit, a MIM capacitor for the line's four varactors and the
    # window comparator's inputs (about 270 fF), and pump two on ip2. Loop one's node is about
    # twice as large, so its cases would run about twice as many cycles.
    # The detector sees the reference and feedback through tapmatch's matched restoring pairs, as
    # loop one's does, so that the error at the detector is the applied one; pfd2's own inputs
    # pass the midpoint inverter and the transmission gate, whose delays differ.
    arm = f"pwl(0 0 {ARM_AT:.4g} 0 {ARM_AT + 50e-12:.4g} {{vdd}})" if armed else "0"
    first = FIRST_EDGE - FIRST_LEAD
    return f"""* SUPPLY AND BIAS
vsup vdd 0 {{vdd}}
vwide wide 0 {{vdd * {wide}}}
xbias ip1 ip2 imon wide vdd 0 bias
xlimon imon imon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCKS
* The detector starts on a feedback edge after arm and ignores a reference edge that came
* first, so a feedback edge that trails its reference from the start would pair with the next
* reference edge and pump the node up by nearly a period's charge. The first feedback edge
* therefore leads its reference by 20 ps, a race case that the detector passes, and every later
* one trails by the error.
vref refs 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} 50p 50p 950p {PERIOD:.4g})
rref refs refi 50
vfbfirst fbs fbm pwl(0 0 {first:.4g} 0 {first + 50e-12:.4g} {{vdd}} {first + 1e-9:.4g} {{vdd}} {first + 1.05e-9:.4g} 0)
vfb fbm 0 pulse(0 {{vdd}} {FIRST_EDGE + PERIOD + error:.4g} 50p 50p 950p {PERIOD:.4g})
rfb fbs fbi 50
varm arms 0 {arm}
rarm arms arm 50

* LOOP TWO
xtap refi refi fbi refr midr midb outm outr vdd 0 tapmatch
xpfd refr outr arm up dn vdd 0 pfd
xcp dn up 0 ip2 vc vdd 0 cpump
xunit vc 0 cfilt
xlineload vc 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4

{REFERENCE if reference else FINGER}"""


REFERENCE = """* REFERENCE PUMP
* Pump one's bias output into an equal pump with dn held on and its node at 0.9 V
vhold hold 0 0.9
xref 0 vdd 0 ip1 hold vdd 0 cpump
"""

# Pump one's bias output sees one source finger in the case runs. A whole reference pump there
# took a third of their time and gave the same share to six digits.
FINGER = """* PUMP ONE'S REFERENCE
xlip1 ip1 ip1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
"""


def node_points(vdd):
    return np.linspace(LEVEL, vdd + KICK, NODE_POINTS)


def reference_deck(header, cells, vdd, setting):
    """Ip of the setting and the node's capacitance at vc from 1.2 V to the supply plus the kick,
    with the detector held off and vc forced. The capacitance is taken at the frequency of the
    model's node totals."""
    steps = []
    for k, vc in enumerate(node_points(vdd)):
        steps.append(f"alter vforce dc = {vc:.4f}\nac lin 1 {NODE_FREQUENCY:.4g} {NODE_FREQUENCY:.4g}\n"
                     f"let c{k} = -imag(i(vforce)) / (2 * pi * {NODE_FREQUENCY:.4g})\nprint c{k}")
    return f"""* pump two's node idle at the top rail, {setting} setting
{header}
{spice.charge_options("gminsteps=0")}
{cells}
{circuit(SETTINGS[setting], 0.0, armed=False, reference=True)}
vforce vc 0 dc {LEVEL} ac 1

.control
set num_threads=1
op
let ip = -i(vhold)
print ip
{chr(10).join(steps)}
.endc
.end
"""


def reference(log, points):
    """Ip (A) and the node capacitance (F) at each of points from a reference run."""
    found = spice.measures(log)
    names = ["ip"] + [f"c{k}" for k in range(len(points))]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"reference run printed no {', '.join(missing)}")
    ip = found["ip"]
    c = np.array([found[f"c{k}"] for k in range(len(points))])
    if not np.isfinite(ip) or ip <= 0:
        raise spice.SpiceError(f"reference pump current {ip} A")
    if not np.all(np.isfinite(c)) or np.any(c <= 0):
        raise spice.SpiceError(f"node capacitance {c} F")
    return ip, c


def mean_capacitance(points, c, start):
    """Mean of c over 1.2 V to start, by the trapezoid rule on points."""
    points, c = np.asarray(points, float), np.asarray(c, float)
    if not LEVEL < start <= points[-1] + 1e-9 or points[0] > LEVEL + 1e-9:
        raise ValueError(f"start {start:.3f} V outside the points {points[0]:.3f} to {points[-1]:.3f} V")
    grid = np.unique(np.concatenate(([LEVEL, start], points[(points > LEVEL) & (points < start)])))
    return float(np.trapezoid(np.interp(grid, points, c), grid) / (start - LEVEL))


# RATE

def nominal_rate(ip, error, c, fref=FREF):
    """Ip * error * Fref / C in V/s."""
    if not (ip > 0 and error > 0 and c > 0 and fref > 0):
        raise ValueError("nominal rate needs a positive current, error, capacitance and frequency")
    return ip * error * fref / c


def cycles_needed(drop, rate, least=LEAST, extra=EXTRA_CYCLES, period=PERIOD):
    """Cycles in which a pump at least times rate covers drop, and extra cycles."""
    if not (drop > 0 and rate > 0):
        raise ValueError("a drop and a rate must be positive")
    return int(np.ceil(drop / (least * rate * period))) + extra


def sample_times(cycles):
    """The node is read just before the first reference edge with a late feedback edge, and just
    before each one after it."""
    edges = FIRST_EDGE + PERIOD * (1 + np.arange(cycles + 1))
    return edges - SAMPLE_LEAD


def fall_rate(times, values, level=LEVEL):
    """Rate (V/s) from the first sample to the first crossing of level, and whether it was reached.

    The crossing is interpolated between the samples either side of it. A record that never
    reaches level gives the mean rate over the whole record instead."""
    times = measure._increasing(measure._vector(times, "times"), "times")
    values = measure._vector(values, "values")
    if times.size != values.size or times.size < 2:
        raise ValueError("need at least two samples, as many values as times")
    if values[0] <= level:
        raise ValueError(f"start {values[0]:.3f} V is not above {level} V")
    below = np.flatnonzero(values <= level)
    if not below.size:
        return (values[0] - values[-1]) / (times[-1] - times[0]), False
    k = below[0]
    crossing = times[k - 1] + (values[k - 1] - level) / (values[k - 1] - values[k]) * (times[k] - times[k - 1])
    return (values[0] - level) / (crossing - times[0]), True


def share(times, values, r0, least=LEAST):
    """Measured rate over r0, whether 1.2 V was reached, and the measured rate."""
    rate, reached = fall_rate(times, values)
    ratio = rate / r0
    if not reached and ratio >= least:
        # the bound on cycles was too short for this start: a pump at least * r0 would have got there
        raise ValueError(f"never reached {LEVEL} V, yet the whole run gives {ratio:.3f} of r0")
    return ratio, reached, rate


def case_samples(t, v, cycles):
    """The node at the sample times that the record holds; the record must reach its bound or 1.2 V."""
    times = sample_times(cycles)
    t, v = measure._trace(t, v)
    held = times[times <= t[-1]]
    if held.size < 2:
        raise ValueError(f"record ends at {1e9 * t[-1]:.2f} ns, before its second sample")
    values = measure.sample_at(t, v, held)
    if held.size < times.size and not np.any(values <= LEVEL):
        raise ValueError(f"record ends at {1e9 * t[-1]:.2f} ns above {LEVEL} V, before its bound")
    return held, values


def least_share(cases):
    """The case with the least share from (key, share) pairs."""
    cases = list(cases)
    if not cases:
        raise ValueError("no case")
    for key, value in cases:
        if not np.isfinite(value):
            raise ValueError(f"case {key}: share {value}")
    return min(cases, key=lambda case: case[1])


# CASE RUN

def case_deck(header, cells, setting, start, error, cycles, data):
    # The node is also copied into held just before each reference edge, and the run stops once
    # held is under 1.2 V, so that a case ends with the first sample past the crossing.
    release, stop = sample_times(cycles)[[0, -1]] + [0, 10e-12]
    return f"""* pump two's node from {start} V, {setting} setting, feedback {1e12 * error:.0f} ps late
{header}
{spice.charge_options("gminsteps=0")}
{cells}
{circuit(SETTINGS[setting], error, armed=True, reference=False)}
* SAMPLER
* held tracks vc with 10 ps for 100 ps from each sample time, while the node is quiet. An ideal
* switch in its place stopped one run with vc still above 1.2 V.
vsample sample 0 pulse(0 1 {FIRST_EDGE - SAMPLE_LEAD:.4g} 10p 10p 80p {PERIOD:.4g})
bsample held 0 i = 0.1 * v(sample) * (v(held) - v(vc))
chold held 0 1p

* START
* vc is held at the start through the first cycle, whose feedback edge leads, and released just
* before the first late one.
bstart vc 0 i = 1 * v(holding) * (v(vc) - {start})
vholding holding 0 pwl(0 1 {release - 10e-12:.4g} 1 {release:.4g} 0)
.ic v(held)={start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* six digits, the default, printed two time points of one sample as one
set numdgt=12
stop when v(held) < {LEVEL}
tran 5p {stop:.4g} 0 {spice.largest_step(MAX_STEP):.4g}
wrdata {data} v(vc)
.endc
.end
"""


def stopped(log):
    """Whether the run stopped on its sampler; a run interrupted for another reason fails.

    ngspice reports the stop with the last message of the operating point (after source
    stepping, "Too many iterations without convergence"), so the condition line decides."""
    met = "condition met: stop" in log
    if "simulation interrupted" in log and not met:
        raise spice.SpiceError("transient interrupted before its sampler stopped it")
    return met


def run_case(header, cells, work, setting, start, error, ip, c):
    r0 = nominal_rate(ip, error, c)
    cycles = cycles_needed(start - LEVEL, r0)
    tag = f"{setting}_{start:.2f}_{1e12 * error:.0f}ps"
    log = spice.run(case_deck(header, cells, setting, start, error, cycles, f"{tag}.txt"), work, tag)
    stopped(log)
    d = spice.read_wrdata(work / f"{tag}.txt")
    times, values = case_samples(d["time"], d["v(vc)"], cycles)
    ratio, reached, rate = share(times, values, r0)
    return {"setting": setting, "start": start, "error": error, "ip": ip, "c": c, "r0": r0,
            "v_start": values[0], "v_end": values[-1], "cycles": len(times) - 1, "bound": cycles,
            "reached": reached, "t": times[-1] - times[0], "rate": rate, "share": ratio}


def run_corner(header, cells, work):
    """Every case of one corner. The cases are independent, so they run side by side, one
    ngspice each, and the rows keep the order of the settings, starts and errors."""
    vdd = line.header_vdd(header)
    points = node_points(vdd)
    logs = spice.parallel({setting: (spice.run, reference_deck(header, cells, vdd, setting), work,
                                     f"reference_{setting}") for setting in SETTINGS})
    cases = {}
    for setting in SETTINGS:
        ip, c = reference(logs[setting], points)
        print(f"# {setting}: Ip {1e6 * ip:.1f} uA, node " +
              ", ".join(f"{1e15 * x:.1f} fF at {v:.2f} V" for v, x in zip(points, c)))
        for start in (LOW_START, vdd + KICK):
            c_mean = mean_capacitance(points, c, start)
            for error in ERRORS:
                cases[(setting, start, error)] = (run_case, header, cells, work, setting, start, error, ip, c_mean)
    rows = spice.parallel(cases, workers=os.cpu_count())
    return [rows[key] for key in cases]


def table(rows):
    lines = ["setting  start_v  error_ps  ip_ua   c_ff   r0_mv_ns  v_start  v_end  cycles  bound  "
             "reached  rate_mv_ns  share"]
    for r in rows:
        lines.append(f"{r['setting']:7s}  {r['start']:7.3f}  {1e12 * r['error']:8.0f}  {1e6 * r['ip']:5.1f}  "
                     f"{1e15 * r['c']:5.1f}  {1e-6 * r['r0']:8.2f}  {r['v_start']:7.3f}  {r['v_end']:5.3f}  "
                     f"{r['cycles']:6d}  {r['bound']:5d}  {'yes' if r['reached'] else 'no':7s}  "
                     f"{1e-6 * r['rate']:10.2f}  {r['share']:5.3f}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=list(spice.corners()),
                        help="by hand, at each corner named; signoff's own header otherwise")
    parser.add_argument("--cell", help="a pump netlist to run in place of cells/cpump.spice")
    args = parser.parse_args()
    cells = netlist(args.cell)
    if os.environ.get("SIGNOFF_HEADER") and not args.corner:
        runs = [(os.environ.get("SIGNOFF_CORNER", "signoff"), spice.run_header(), Path(os.environ["SIGNOFF_DIR"]))]
    else:
        base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "railrate"))
        runs = [(name, spice.corner_header(name), base / name) for name in args.corner or ["tt"]]
    for name, header, work in runs:
        since = len(spice.RUNS)
        rows = run_corner(header, cells, work)
        print(f"# pump two's node at {name}: rate from the start to 1.2 V as a share of Ip * error * Fref / C")
        for text in table(rows):
            print(f"# {text}")
        worst = least_share((f"{r['setting']} {r['start']:.2f} V {1e12 * r['error']:.0f} ps", r["share"])
                            for r in rows)
        print(f"# least share: {worst[0]}")
        for text in spice.cpu_report(since=since):
            print(f"# {text}")
        print(f"rail_rate_share = {worst[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
