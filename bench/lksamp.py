#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sim import lksamp, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "aux" / "lksamp"
CORNERS = ("tt", "ss_hot", "ff_cold")
EDGE = 50e-12
WINDOW_PS = 60.0

# range check on the real line at preset (band 0, vc1 = vc2 = 0)
PRESET_CORNER = "ss_hot"
PRESET_FREQS_MHZ = (500, 600, 700, 800)
PRESET_CYCLES = 12


def driver(name, node):
    """Two inverters of kit devices, as in the tapmatch restoring pair, behind a 50 Ohm source."""
    return f"""rs{name} s{name} c{name} 50
xpa{name} b{name} c{name} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna{name} b{name} c{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb{name} {node} b{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb{name} {node} b{name} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""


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
    ref_down = lksamp.crossings(t, data["v(refr)"], vdd / 2, False)
    mid_up = lksamp.crossings(t, data["v(midr)"], vdd / 2, True)
    mid_up = mid_up[mid_up > t[-1] - 4 * period][:2]
    margins = [float((m - ref_down[ref_down < m + period / 2].max()) * 1e12) for m in mid_up]
    # the last flag value before the end
    rng = int(np.interp(t[-1] - 0.1e-9, t, data["v(rng)"]) > vdd / 2)
    return {"mid_minus_fall_ps": float(np.mean(margins)), "rng": rng}


def one(corner):
    return lksamp.run(corner, RUNS / corner)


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
