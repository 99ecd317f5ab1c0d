#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sim import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "sizing" / "tables" / "invdelay.csv"
RUNDIR = ROOT / "build" / "sizing"

CORNERS = ("tt", "ss_hot", "ff_cold")
LENGTHS = (0.15, 0.3)
NMOS_WIDTHS = (0.42, 0.84, 1.68, 3.36)
PMOS_RATIOS = (1.0, 1.5, 2.0, 2.5, 3.0)
FANOUTS = (1, 2, 4)
LOADS_FF = (5, 10, 20, 50, 100)
PERIOD_NS = 20.0
EDGE_PS = 50
START_NS = 0.2


def cases():
    for wn in NMOS_WIDTHS:
        for ratio in PMOS_RATIOS:
            wp = round(wn * ratio, 2)
            for fanout in FANOUTS:
                yield wn, wp, fanout, 0
            for load in LOADS_FF:
                yield wn, wp, 0, load


def fet(name, drain, gate, source, model, width, length):
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    bulk = source
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={width} l={length} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def inverter(name, node_in, node_out, wn, wp, length):
    return [fet(f"xn{name}", node_out, node_in, "0", "nfet_01v8", wn, length),
            fet(f"xp{name}", node_out, node_in, "vdd", "pfet_01v8", wp, length)]


def deck(corner, length):
    vdd = spice.corners()[corner]["vdd"]
    half = PERIOD_NS / 2
    lines = [f"* inverter delay, {corner}, L {length}", spice.corner_header(corner),
             ".options method=trap", "",
             "* SUPPLY AND STIMULUS",
             f"vsup vdd 0 {vdd}",
             f"vclk src 0 pulse(0 {vdd} {START_NS}n {EDGE_PS}p {EDGE_PS}p "
             f"{half - EDGE_PS / 1000:.3f}n {PERIOD_NS}n)", ""]

    # Each chain is a shaping inverter of the same size feeding the one under test
    saves = []
    for k, (wn, wp, fanout, load) in enumerate(cases()):
        lines.append(f"* CHAIN {k}")
        lines += inverter(f"s{k}", "src", f"a{k}", wn, wp, length)
        lines.append(f"vs{k} a{k} i{k} 0")
        lines += inverter(f"d{k}", f"i{k}", f"o{k}", wn, wp, length)
        for j in range(fanout):
            lines += inverter(f"f{k}_{j}", f"o{k}", f"z{k}_{j}", wn, wp, length)
        if load:
            lines.append(f"cl{k} o{k} 0 {load}f")
        saves += [f"v(i{k})", f"v(o{k})", f"i(vs{k})"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"tran 10p {PERIOD_NS + START_NS}n",
              f"wrdata inv_{corner}_{length}.txt " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(time, wave, level, rising, after):
    """First time after `after` at which the wave crosses level in the given direction."""
    above = wave > level
    edge = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    index = np.nonzero(edge & (time[1:] > after))[0]
    if len(index) == 0:
        raise ValueError("no crossing")
    i = index[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def measure(time, node_in, node_out, current, vdd):
    half = vdd / 2
    t_in_fall = crossing(time, node_in, half, False, 0)
    t_out_rise = crossing(time, node_out, half, True, 0)
    t_in_rise = crossing(time, node_in, half, True, t_in_fall)
    t_out_fall = crossing(time, node_out, half, False, t_out_rise)
    slew_rise = (crossing(time, node_out, 0.9 * vdd, True, 0)
                 - crossing(time, node_out, 0.1 * vdd, True, 0))
    slew_fall = (crossing(time, node_out, 0.1 * vdd, False, t_out_rise)
                 - crossing(time, node_out, 0.9 * vdd, False, t_out_rise))

    # Gate charge over each half period, Miller charge included
    middle = START_NS * 1e-9 + PERIOD_NS * 1e-9 / 2
    first = time <= middle
    charge_fall = abs(np.trapezoid(current[first], time[first]))
    charge_rise = abs(np.trapezoid(current[~first], time[~first]))
    cin = (charge_fall + charge_rise) / 2 / vdd
    return (t_out_rise - t_in_fall, t_out_fall - t_in_rise, slew_rise, slew_fall, cin)


def simulate(corner, length):
    name = f"inv_{corner}_{length}"
    spice.run(deck(corner, length), RUNDIR, name)
    data = spice.read_wrdata(RUNDIR / f"{name}.txt")
    vdd = spice.corners()[corner]["vdd"]
    rows = []
    for k, (wn, wp, fanout, load) in enumerate(cases()):
        rise, fall, slew_rise, slew_fall, cin = measure(
            data["time"], data[f"v(i{k})"], data[f"v(o{k})"], data[f"i(vs{k})"], vdd)
        rows.append((corner, length, wn, wp, fanout, load, rise * 1e12, fall * 1e12,
                     (rise + fall) / 2 * 1e12, slew_rise * 1e12, slew_fall * 1e12, cin * 1e15))
    return rows


def main():
    jobs = [(c, l) for c in CORNERS for l in LENGTHS]

    # Two runs at a time on the shared machine
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))

    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w") as f:
        f.write("# written by sizing/invdelay.py: single-finger inverter, input edge from an "
                "equal inverter, delays at vdd/2, slews 10 to 90%\n")
        f.write("corner,l_um,wn_um,wp_um,fanout,cload_ff,t_rise_ps,t_fall_ps,t_avg_ps,"
                "slew_rise_ps,slew_fall_ps,cin_ff\n")
        for rows in results:
            for r in rows:
                f.write(f"{r[0]},{r[1]:.2f},{r[2]:.2f},{r[3]:.2f},{r[4]},{r[5]},"
                        + ",".join(f"{x:.4g}" for x in r[6:]) + "\n")
    print(TABLE.relative_to(ROOT), sum(len(r) for r in results), "rows")


if __name__ == "__main__":
    main()
