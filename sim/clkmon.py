import numpy as np

from sim import spice

CURRENTS_UA = (3.5, 5.0, 7.0)
LIMIT_NS = 50.0
EDGE = 50e-12

# clock segments as (frequency in Hz or stopped level, duration)
SEGMENTS = [(400e6, 100e-9), ("high", 100e-9), (400e6, 50e-9), ("low", 100e-9), (400e6, 30e-9)]


def clock_pwl(vdd):
    """Ref at 400 MHz with stops, as PWL text, with the times of the stops and restarts."""
    t, level = 0.0, 0.0
    points = [(0.0, 0.0)]
    marks = []
    for kind, duration in SEGMENTS:
        start = t
        if isinstance(kind, float):
            half = 0.5 / kind
            if t > 0:
                marks.append(("restart", t))
            while t + half <= start + duration + 1e-15:
                t += half
                points.append((t, level))
                level = vdd - level
                points.append((t + EDGE, level))
        else:
            want = vdd if kind == "high" else 0.0
            if level != want:
                t += 0.5 / 400e6
                points.append((t, level))
                level = want
                points.append((t + EDGE, level))
            marks.append((kind, t))
            t = start + duration
    points.append((t, level))
    text = " ".join(f"{p[0] * 1e9:.4f}n {p[1]:.3f}" for p in points)
    return text, marks, t


def deck(corner, current_ua):
    vdd = spice.corners()[corner]["vdd"]
    pwl, _, t_end = clock_pwl(vdd)
    return f"""* clkmon bench {corner} {current_ua} uA
{spice.corner_header(corner)}
{(spice.ROOT / 'cells' / 'clkmon.spice').read_text()}

* SUPPLY AND CLOCK
vdd vdd 0 {{vdd}}
vdut vdut 0 {{vdd}}
vsrc src 0 pwl({pwl})
rsrc src ckin 50

* REF DRIVER
* Two inverters of kit devices stand in for the receiver's restoring stage.
xpd1 refb ckin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1 refb ckin 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2 ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd2 ref refb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* line, tapmatch and the other ref loads
cref ref 0 12f

* BIAS OUTPUT
* The bias cell's output device sinks the monitor current from imon.
iimon imon 0 {current_ua}u

* DEVICE UNDER TEST
xdut ref imon miss vdut 0 clkmon
cmiss miss 0 5f
.ic v(xdut.ramp)=0

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {t_end * 1e9:.2f}n 0 25p
wrdata clkmon.dat v(ref) v(miss) v(xdut.ramp) i(vdut)
.endc
.end
"""


def crossings(t, v, level):
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    times = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return times, above[idx + 1]


def measure(data, vdd):
    t = data["time"]
    ref_t, _ = crossings(t, data["v(ref)"], vdd / 2)
    miss_t, miss_up = crossings(t, data["v(miss)"], vdd / 2)
    ramp = data["v(xdut.ramp)"]
    _, marks, _ = clock_pwl(vdd)

    # running stretches, each from 10 ns after its start to the next stop
    # The ramp starts discharged, but after a stop it needs a few edges to come down.
    bounds = [-10e-9] + [m[1] for m in marks] + [t[-1]]
    running = np.zeros_like(t, dtype=bool)
    for k, (lo, hi) in enumerate(zip(bounds[:-1], bounds[1:])):
        if k % 2 == 0:
            running |= (t >= lo + 10e-9) & (t <= hi)
    result = {"ramp_peak_mv": float(ramp[running].max() * 1e3),
              "false_trip": bool(data["v(miss)"][running].max() > vdd / 2)}

    for kind, when in marks:
        if kind in ("high", "low"):
            last = ref_t[ref_t <= when + 1e-9].max()
            rises = miss_t[miss_up & (miss_t > last)]
            result[f"trip_{kind}_ns"] = float((rises[0] - last) * 1e9) if len(rises) else float("nan")
        else:
            first = ref_t[ref_t >= when].min()
            falls = miss_t[~miss_up & (miss_t > first)]
            result.setdefault("clear_ns", [])
            result["clear_ns"].append(float((falls[0] - first) * 1e9) if len(falls) else float("nan"))

    first_stop = marks[0][1]
    window = (t > 10e-9) & (t < first_stop)
    result["power_uw"] = float(-np.trapezoid(data["i(vdut)"][window], t[window])
                               / (t[window][-1] - t[window][0]) * vdd * 1e6)
    return result


def run(corner, current_ua, work):
    """Figures of one run in work with the given monitor current."""
    spice.run(deck(corner, current_ua), work, "clkmon")
    return measure(spice.read_wrdata(work / "clkmon.dat"), spice.corners()[corner]["vdd"])
