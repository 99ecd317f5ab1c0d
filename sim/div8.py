import numpy as np

from sim import spice

FREQS_MHZ = (300, 400, 500, 600, 700)
DYNAMIC_NODES = ("n1", "n2", "q1", "n4", "n5", "q2", "n7", "n8", "q3")


def deck(corner, freq_mhz, start_state=None):
    period = 1e3 / freq_mhz  # ns
    cycles = 96
    ic = ""
    if start_state:
        ic = ".ic " + " ".join(f"v(xdut.{n})={v:.3f}" for n, v in start_state.items())
    return f"""* div8 bench {corner} {freq_mhz} MHz
{spice.corner_header(corner)}
{(spice.ROOT / 'cells' / 'div8.spice').read_text()}

* SUPPLY AND CLOCK
vdd vdd 0 {{vdd}}
vdut vdut 0 {{vdd}}
vsrc src 0 pulse(0 {{vdd}} 0.2n 50p 50p {period / 2 - 0.05:.4f}n {period:.4f}n)
rsrc src ckin 50

* REF DRIVER
* Two inverters of kit devices stand in for the receiver's restoring stage.
xpd1 refb ckin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1 refb ckin 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2 ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd2 ref refb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* line, tapmatch and the other ref loads
cref ref 0 12f

* DEVICE UNDER TEST
xdut ref div vdut 0 div8
cload div 0 10f
{ic}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {period / 100:.4f}n {cycles * period:.3f}n 0 {period / 100:.4f}n
wrdata div8.dat v(ref) v(div) i(vdut)
.endc
.end
"""


def crossings(t, v, level, rising=True):
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1]] if rising else idx[~above[idx + 1]]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def measure(data, vdd, freq_mhz):
    t, ref, div = data["time"], data["v(ref)"], data["v(div)"]
    period = 1e-6 / freq_mhz
    ref_edges = np.sort(np.concatenate([crossings(t, ref, vdd / 2),
                                        crossings(t, ref, vdd / 2, rising=False)]))
    div_up = crossings(t, div, vdd / 2)
    div_down = crossings(t, div, vdd / 2, rising=False)
    settled = div_up[div_up > 24 * period]
    if len(settled) < 4:
        return {"ok": False, "ratio": float("nan"), "duty": float("nan"), "delay_ps": float("nan"),
                "swing": float(div.max() - div.min()), "power_uw": float("nan")}
    spacing = np.diff(settled) / period
    ratio = float(np.mean(spacing))
    ok = bool(np.all(np.abs(spacing - 8) < 0.05)) and div.max() > 0.9 * vdd and div.min() < 0.1 * vdd
    falls = [d for d in div_down if d > settled[0]]
    duty = float((falls[0] - settled[0]) / (8 * period)) if falls else float("nan")
    prior = ref_edges[ref_edges < settled[-1]]
    delay = float(settled[-1] - prior[-1])

    # power over whole output periods
    window = (t >= settled[0]) & (t <= settled[-1])
    current = -data["i(vdut)"][window]
    power = float(np.trapezoid(current, t[window]) / (settled[-1] - settled[0]) * vdd)
    return {"ok": ok, "ratio": ratio, "duty": duty, "delay_ps": delay * 1e12,
            "swing": float(div.max() - div.min()), "power_uw": power * 1e6}


def run(corner, freq_mhz, work, start=None):
    """Figures of one run in work, from the given start state of the dynamic nodes or from none."""
    spice.run(deck(corner, freq_mhz, start), work, "div8")
    vdd = spice.corners()[corner]["vdd"]
    return measure(spice.read_wrdata(work / "div8.dat"), vdd, freq_mhz)
