#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench import deck  # noqa: E402
from sim import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "aux" / "lksamp"
CORNERS = ("tt", "ss_hot", "ff_cold")
PERIOD = 2e-9
EDGE = 50e-12
# offsets of outr and midr as bench/lksamp.sp sweeps them
SPAN = 200e-12  # from -SPAN to +SPAN
STEP = 2.5e-12  # change per cycle
STEP_TOLERANCE_PS = 0.5
WINDOW_PS = 60.0

# range check on the real line at preset (band 0, vc1 = vc2 = 0)
PRESET_CORNER = "ss_hot"
PRESET_FREQS_MHZ = (500, 600, 700, 800)
PRESET_CYCLES = 12


def offsets():
    return np.arange(-SPAN, SPAN + STEP / 2, STEP)


def driver(name, node):
    """Two inverters of kit devices, as in the tapmatch restoring pair, behind a 50 Ohm source."""
    return f"""rs{name} s{name} c{name} 50
xpa{name} b{name} c{name} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna{name} b{name} c{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb{name} {node} b{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb{name} {node} b{name} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""


def crossings(t, v, level, rising):
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def edge_of(offset_ps, bits):
    """Offset where a monotonic flag changes; NaN when it changes more than once or never."""
    changes = np.nonzero(bits[1:] != bits[:-1])[0]
    if len(changes) != 1:
        return float("nan")
    k = changes[0]
    return float((offset_ps[k] + offset_ps[k + 1]) / 2)


def measure(data, vdd):
    t = data["time"]
    ref_up = crossings(t, data["v(refr)"], vdd / 2, True)
    ref_down = crossings(t, data["v(refr)"], vdd / 2, False)
    out_up = crossings(t, data["v(outr)"], vdd / 2, True)
    mid_up = crossings(t, data["v(midr)"], vdd / 2, True)

    # offsets at the cell's pins, one a cycle
    # A deck whose sweep differs from offsets() fails here instead of giving edges on a wrong scale.
    n = len(offsets())
    if len(out_up) != n or len(mid_up) != n or len(ref_up) < n + 2 or len(ref_down) < n + 1:
        raise ValueError(f"{len(out_up)} outr and {len(mid_up)} midr edges, the sweep has {n}")
    refs = ref_up[1:1 + n]
    out_off = (out_up - refs) * 1e12
    mid_off = (mid_up - ref_down[1:1 + n]) * 1e12
    for name, off in (("outr", out_off), ("midr", mid_off)):
        if np.abs(np.diff(off) - 1e12 * STEP).max() > STEP_TOLERANCE_PS:
            raise ValueError(f"{name} does not step by {1e12 * STEP:g} ps a cycle against refr")
    read = refs + PERIOD - 0.1e-9
    bits = {k: (np.interp(read, t, data[f"v({k})"]) > vdd / 2).astype(int) for k in ("early", "late", "rng")}

    early_edge = edge_of(out_off, bits["early"])
    late_edge = edge_of(out_off, bits["late"])
    rng_edge = edge_of(mid_off, bits["rng"])
    polarity_ok = (bits["early"][0] == 1 and bits["early"][-1] == 0 and bits["late"][0] == 0
                   and bits["late"][-1] == 1 and bits["rng"][0] == 1 and bits["rng"][-1] == 0)
    window = (t > refs[0]) & (t < refs[-1])
    power = -np.trapezoid(data["i(vdut)"][window], t[window]) / (refs[-1] - refs[0]) * vdd
    return {"early_ps": early_edge, "late_ps": late_edge, "rng_ps": rng_edge,
            "polarity_ok": bool(polarity_ok), "power_uw": float(power * 1e6)}


def preset_deck(corner, freq_mhz):
    period = 1e-6 / freq_mhz
    t_end = PRESET_CYCLES * period
    return f"""* lksamp range check on the preset line {corner} {freq_mhz} MHz
{spice.corner_header(corner)}
{spice.cells_netlist()}

* SUPPLIES AND CONTROLS
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
vdut vdut 0 {{vdd}}
vvc1 vc1 0 0
vvc2 vc2 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
varm arm 0 0

* REF
vsref sref 0 pulse(0 {{vdd}} 0.2n {EDGE * 1e9}n {EDGE * 1e9}n {(period / 2 - EDGE) * 1e9:.4f}n {period * 1e9:.4f}n)
{driver('ref', 'ref')}
* LINE, TAPS AND DETECTORS AT PRESET
xline ref mid out vc1 vc2 b0 b1 b2 vddl 0 vcdl
xtap ref mid out refr midr midb outm outr vddl 0 tapmatch
xout out clk_out vdd 0 outbuf
cclk clk_out 0 100f
xpfd1 refr outr arm up1 dn1 vdd 0 pfd
xpfd2 midb outm arm up2 dn2 vdd 0 pfd
xdut refr outr midr early late rng vdut 0 lksamp

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {t_end * 1e9:.3f}n 0 5p
wrdata preset.dat v(refr) v(midr) v(rng)
.endc
.end
"""


def preset_check(corner, freq_mhz):
    """Half-line margin against the high time at lksamp's pins, and the rng flag it produced."""
    work = RUNS / f"preset_{corner}_{freq_mhz}"
    spice.run(preset_deck(corner, freq_mhz), work, "preset")
    vdd = spice.corners()[corner]["vdd"]
    data = spice.read_wrdata(work / "preset.dat")
    t = data["time"]
    period = 1e-6 / freq_mhz
    ref_down = crossings(t, data["v(refr)"], vdd / 2, False)
    mid_up = crossings(t, data["v(midr)"], vdd / 2, True)
    mid_up = mid_up[mid_up > t[-1] - 4 * period][:2]
    margins = [float((m - ref_down[ref_down < m + period / 2].max()) * 1e12) for m in mid_up]
    # the last flag value before the end
    rng = int(np.interp(t[-1] - 0.1e-9, t, data["v(rng)"]) > vdd / 2)
    return {"mid_minus_fall_ps": float(np.mean(margins)), "rng": rng}


def one(corner):
    work = RUNS / corner
    deck.run("lksamp", corner, work)
    return measure(spice.read_wrdata(work / "lksamp.dat"), spice.corners()[corner]["vdd"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--preset", action="store_true", help="range check on the preset line instead")
    args = parser.parse_args()
    if args.preset:
        return preset_main(args)
    corners = args.corner or CORNERS
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, corners))

    print(f"{'corner':8} {'early edge ps':>13} {'late edge ps':>12} {'rng edge ps':>11} {'power uW':>8} polarity")
    failures = 0
    for corner, r in zip(corners, results):
        ok = r["polarity_ok"] and not np.isnan(r["early_ps"] + r["late_ps"] + r["rng_ps"])
        failures += not ok
        print(f"{corner:8} {r['early_ps']:13.1f} {r['late_ps']:12.1f} {r['rng_ps']:11.1f} "
              f"{r['power_uw']:8.1f} {'ok' if r['polarity_ok'] else 'WRONG'}")
    print(f"lksamp: {len(corners) - failures} passed, {failures} failed")
    return 1 if failures else 0


def preset_main(args):
    corner = (args.corner or [PRESET_CORNER])[0]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda f: preset_check(corner, f), PRESET_FREQS_MHZ))
    print(f"{'corner':8} {'MHz':>4} {'midr - refr fall ps':>19} rng expected")
    failures = 0
    for f, r in zip(PRESET_FREQS_MHZ, results):
        expected = int(r["mid_minus_fall_ps"] < 0)
        # within 30 ps of the edge either answer is accepted
        ok = r["rng"] == expected or abs(r["mid_minus_fall_ps"]) < 30
        failures += not ok
        print(f"{corner:8} {f:4d} {r['mid_minus_fall_ps']:19.1f} {r['rng']:3d} {expected:8d} {'ok' if ok else 'WRONG'}")
    print(f"lksamp preset: {len(results) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
