import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sim import measure, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
CELLS = ("clkrx", "dcell", "tapmatch", "pfd", "cpump", "cfilt", "bias", "div8", "wincmp",
         "lksamp", "clkmon", "outbuf")
PERIOD = 2e-9
ARM = 4e-9
CYCLES = 150
BAND = 2
START_SHORT = 200e-12
LAW_POINTS = ((0, 0.4), (0, 1.4), (2, 0.4), (2, 1.4), (7, 0.4), (7, 1.4))


def kit_buffer():
    text = spice.STDCELLS.read_text()
    match = re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise spice.SpiceError(f"{spice.STDCELLS}: no sky130_fd_sc_hd__buf_2")
    return match.group(0) + "\n"


def netlist():
    parts = [(HERE / f"{cell}.spice").read_text() for cell in CELLS]
    parts += [(ROOT / "cells" / "vcdl.spice").read_text(), (ROOT / "top" / "sirdll.spice").read_text()]
    return "\n".join(parts)


def clock(vdd, period, width, delay=0.0):
    """Differential clock, 0.9 V common mode, 0.2 V a leg, 50 ps edges, behind 50 ohm."""
    high = width - 50e-12
    return (f"vclkp clkp_source 0 pulse(0.7 1.1 {delay} 50p 50p {high} {period})\n"
            f"vclkn clkn_source 0 pulse(1.1 0.7 {delay} 50p 50p {high} {period})\n"
            "rclkp clkp_source clk_p 50\n"
            "rclkn clkn_source clk_n 50\n")


def control(name, level_at, vdd):
    """A PWL control level through a kit buffer, as the synthesised logic drives it.

    The buffers have their own supply, so that the power figure holds the DLL alone.
    """
    points = " ".join(f"{t:.4g} {v * vdd:.4g}" for t, v in level_at)
    return (f"v{name} {name}_source 0 pwl({points})\n"
            f"xbuffer{name} {name}_source 0 0 vlogic vlogic {name} sky130_fd_sc_hd__buf_2\n")


def supplies(vdd):
    return f"vdd vdd 0 {vdd}\nvddl vddl 0 {vdd}\nvlogic vlogic 0 {vdd}\n"


def band_bits(vdd):
    return "".join(control(f"b{k}", [(0, (BAND >> k) & 1)], vdd) for k in range(3))


def run_line(workdir, corner, vdd, step):
    """Delay of the behavioural line for one rising edge, at two control voltages."""
    levels = (0.5, 0.7)
    deck = ["* behavioural line delay", spice.corner_header(corner), kit_buffer(), netlist()]
    deck.append(supplies(vdd) + clock(vdd, 20e-9, 10e-9, delay=1e-9) + band_bits(vdd))
    deck.append("xrx clk_p clk_n ref vdd 0 clkrx\n")
    for k, level in enumerate(levels):
        deck.append(f"vcontrol{k} vc{k} 0 {level}\n"
                    f"xline{k} ref mid{k} out{k} vc{k} vc{k} b0 b1 b2 vddl 0 vcdl\n"
                    f"xtap{k} ref mid{k} out{k} refr{k} midr{k} midb{k} outm{k} outr{k} vddl 0 tapmatch\n"
                    f"xout{k} out{k} clk_out{k} vdd 0 outbuf\n"
                    f"cload{k} clk_out{k} 0 100f\n")
    deck.append(f"""
.options method=trap num_threads=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 8n 0 {step:.3g}
wrdata line.txt v(ref) v(out0) v(out1)
.endc
.end
""")
    spice.run("\n".join(deck), workdir, "line")
    data = spice.read_wrdata(Path(workdir) / "line.txt")
    start = measure.rising_edges(data["time"], data["v(ref)"], vdd / 2)[0]
    delays = [measure.rising_edges(data["time"], data[f"v(out{k})"], vdd / 2)[0] - start
              for k in range(len(levels))]
    return levels, delays


def run_loop(workdir, corner, vdd, vstart, step):
    stop = ARM + CYCLES * PERIOD
    deck = ["* behavioural closed loop", spice.corner_header(corner), kit_buffer(), netlist()]
    deck.append(supplies(vdd) + clock(vdd, PERIOD, PERIOD / 2) + band_bits(vdd))
    deck.append(control("pre", [(0, 0)], vdd))
    deck.append(control("arm", [(0, 0), (ARM, 0), (ARM + 50e-12, 1)], vdd))
    deck.append(f"""
xdll clk_p clk_n clk_out clk_div b0 b1 b2 pre arm early late rng mhi mlo v1hi v1lo v2hi v2lo
+ miss vdd vddl 0 sirdll
cload clk_out 0 100f

.ic v(xdll.vc1)={vstart:.4f} v(xdll.vc2)={vstart:.4f}
.options method=trap num_threads=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdll.refr xdll.outr xdll.midb xdll.outm xdll.vc1 xdll.vc2 early late miss i(vdd) i(vddl)
tran 2p {stop:.4g} 0 {step:.3g}
wrdata loop.txt v(xdll.refr) v(xdll.outr) v(xdll.midb) v(xdll.outm) v(xdll.vc1) v(xdll.vc2)
+ v(early) v(late) v(miss) i(vdd) i(vddl)
.endc
.end
""")
    spice.run("\n".join(deck), workdir, "loop")
    return spice.read_wrdata(Path(workdir) / "loop.txt")


def run_cells(workdir, corner, vdd, step):
    """Open-loop runs of the cells that the closed loop does not exercise on its own."""
    high = f"{vdd:.4g}"
    deck = ["* behavioural cell checks", spice.corner_header(corner), netlist()]
    deck.append(f"""vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* DETECTOR AND SAMPLER, FEEDBACK 100 PS AND 30 PS EACH SIDE, ARM AT 3.1 NS
vref refsource 0 pulse(0 {high} 1n 30p 30p 970p 2n)
rref refsource ref 50
varm arm 0 pwl(0 0 3.1n 0 3.15n {high})
vmid midsource 0 pulse(0 {high} 1.8n 30p 30p 970p 2n)
rmid midsource mid 50
""")
    for name, offset in (("late", 100e-12), ("early", -100e-12), ("inlate", 30e-12),
                         ("inearly", -30e-12)):
        deck.append(f"v{name} {name}source 0 pulse(0 {high} {1e-9 + offset:.4g} 30p 30p 970p 2n)\n"
                    f"r{name} {name}source fb{name} 50\n"
                    f"xpfd{name} ref fb{name} arm up{name} dn{name} vdd 0 pfd\n"
                    f"xlk{name} ref fb{name} mid early{name} late{name} rng{name} vdd 0 lksamp\n")
    deck.append(f"""
* PUMP INTO A HELD NODE, REFERENCE FROM THE BIAS
vup up 0 pwl(0 0 5n 0 5.05n {high} 10n {high} 10.05n 0)
vdn dn 0 pwl(0 0 15n 0 15.05n {high} 20n {high} 20.05n 0)
vpre pre 0 pwl(0 0 25n 0 25.05n {high})
vvc vc 0 0.9
xbias ip1 ip2 imon 0 vdd 0 bias
xpump up dn pre ip1 vc vdd 0 cpump
rip2 vdd ip2 25k

* MONITOR AT 400 MHZ, CLOCK STOPPED HIGH AND LOW AT 20 NS
bhigh stophigh 0 v = time < 20e-9 ? {vdd / 2}*(1 + tanh(20*sin(2*pi*400e6*time))) : {high}
blow stoplow 0 v = time < 18.75e-9 ? {vdd / 2}*(1 - tanh(20*sin(2*pi*400e6*time))) : 0
xmonhigh stophigh imon misshigh vdd 0 clkmon
xmonlow stoplow imonlow misslow vdd 0 clkmon
xbiaslow ip1low ip2low imonlow 0 vdd 0 bias

* DIVIDER AND WINDOW COMPARATOR, BOTH CONTROL VOLTAGES RAMPED
xdiv ref div vdd 0 div8
vramp ramp 0 pwl(0 0.2 100n 1.6)
xwin ramp ramp div mhi mcen mlo v1hi v1lo v2hi v2lo vdd 0 wincmp

* DELAY LAW, ONE RISING EDGE AT 1 NS
vvc04 vc04 0 0.4
vvc14 vc14 0 1.4
""")
    for k, (band, vc) in enumerate(LAW_POINTS):
        bits = " ".join("vdd" if (band >> b) & 1 else "0" for b in range(3))
        deck.append(f"xline{k} ref linemid{k} lineout{k} vc{vc * 10:02.0f} vc{vc * 10:02.0f} {bits} vddl 0 vcdl\n")
    names = ["ref", "div", "misshigh", "misslow", "ramp", "mhi", "mlo", "v1hi", "v1lo", "v2hi",
             "v2lo"]
    names += [f"{s}{n}" for n in ("late", "early", "inlate", "inearly")
              for s in ("up", "dn", "early", "late", "rng")]
    names += [f"linemid{k}" for k in range(len(LAW_POINTS))]
    vectors = " ".join(f"v({n})" for n in names)
    deck.append(f"""
.options method=trap num_threads=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 100n 0 {step:.3g}
wrdata cells.txt {vectors} i(vvc)
.endc
.end
""")
    spice.run("\n".join(deck), workdir, "cells")
    return spice.read_wrdata(Path(workdir) / "cells.txt")


def cell_figures(data, vdd):
    t = data["time"]
    level = vdd / 2
    v = {name[2:-1]: trace for name, trace in data.items() if name.startswith("v(")}
    result = {}

    # detector pulses after arm
    def widths(name):
        rise = measure.rising_edges(t, v[name], level)
        fall = measure.falling_edges(t, v[name], level)
        fall = fall[fall > rise[0]]
        count = min(rise.size, fall.size)
        return rise[:count], fall[:count] - rise[:count]

    up_rise, up_width = widths("uplate")
    dn_rise, dn_width = widths("dnlate")
    result["pfd_first_after_arm"] = "dn" if dn_rise[0] < up_rise[0] else "up"
    result["pfd_reset_ps"] = float(np.median(dn_width[1:])) * 1e12
    result["pfd_late_100ps_ps"] = float(np.median(up_width[1:] - dn_width[1:])) * 1e12
    up_rise, up_width = widths("upearly")
    dn_rise, dn_width = widths("dnearly")
    result["pfd_early_100ps_ps"] = float(np.median(up_width[1:] - dn_width[1:])) * 1e12

    # sampler flags at the end of the run
    for name in ("late", "early", "inlate", "inearly"):
        result[f"lksamp_{name}"] = "".join(
            str(int(v[f"{flag}{name}"][-1] > level)) for flag in ("early", "late", "rng"))

    # pump current into vc
    current = data["i(vvc)"]  # what the pump drives into vc enters the source's + terminal
    for label, (t0, t1) in (("up", (6e-9, 9e-9)), ("dn", (16e-9, 19e-9)), ("off", (11e-9, 14e-9))):
        window = (t > t0) & (t < t1)
        result[f"pump_{label}_ua"] = float(np.mean(current[window])) * 1e6

    # monitor
    result["miss_while_running"] = float(max(v["misshigh"][t < 20e-9].max(),
                                             v["misslow"][t < 18.75e-9].max()))
    result["miss_stop_high_ns"] = (measure.rising_edges(t, v["misshigh"], level)[0] - 20e-9) * 1e9
    result["miss_stop_low_ns"] = (measure.rising_edges(t, v["misslow"], level)[0] - 18.75e-9) * 1e9

    # divider and window comparator
    div_edges = measure.rising_edges(t, v["div"], level)
    result["div8_period_ns"] = float(np.median(np.diff(div_edges))) * 1e9
    ramp = measure.sample_at(t, v["ramp"], div_edges)
    expected = {"mhi": ramp > 1.3, "mlo": ramp < 0.5, "v1hi": ramp > 1.4, "v1lo": ramp < 0.4,
                "v2hi": ramp > 1.4, "v2lo": ramp < 0.4}
    later = div_edges + 1e-9
    wrong = 0
    for name, flags in expected.items():
        wrong += int(np.sum((measure.sample_at(t, v[name], later) > level) != flags))
    result["wincmp_wrong_flags"] = wrong
    result["wincmp_samples"] = div_edges.size * len(expected)

    # delay law, four cells from the one edge at 1 ns
    start = measure.rising_edges(t, v["ref"], level)[0]
    for k, (band, vc) in enumerate(LAW_POINTS):
        delay = (measure.rising_edges(t, v[f"linemid{k}"], level)[0] - start) / 4
        result[f"dcell_b{band}_vc{vc:g}_ps"] = delay * 1e12
    return result


def cell_failures(result):
    """Names of the cell figures outside the numbers the loop is built on."""
    bounds = {"pfd_reset_ps": (135, 165), "pfd_late_100ps_ps": (95, 105),
              "pfd_early_100ps_ps": (-105, -95), "pump_up_ua": (228, 252),
              "pump_dn_ua": (-252, -228), "pump_off_ua": (-1, 1), "miss_while_running": (0, 0.5),
              "miss_stop_high_ns": (0, 50), "miss_stop_low_ns": (0, 50),
              "div8_period_ns": (15.9, 16.1), "wincmp_wrong_flags": (0, 0)}
    for band, vc in LAW_POINTS:
        law = 115 + 48 * band + 80 * (vc - 0.4)
        bounds[f"dcell_b{band}_vc{vc:g}_ps"] = (law - 3, law + 3)
    failed = [name for name, (low, high) in bounds.items() if not low <= result[name] <= high]
    expected = {"pfd_first_after_arm": "dn", "lksamp_late": "011", "lksamp_early": "101",
                "lksamp_inlate": "001", "lksamp_inearly": "001"}
    failed += [name for name, value in expected.items() if result[name] != value]
    return failed


def figures(data, vdd):
    t = data["time"]
    level = vdd / 2
    times, errors = measure.phase_errors(measure.rising_edges(t, data["v(xdll.refr)"], level),
                                         measure.rising_edges(t, data["v(xdll.outr)"], level))
    _, errors_two = measure.phase_errors(measure.rising_edges(t, data["v(xdll.midb)"], level),
                                         measure.rising_edges(t, data["v(xdll.outm)"], level))
    sample = {name: measure.sample_at(t, data[f"v({name})"], times)
              for name in ("xdll.vc1", "xdll.vc2", "early", "late")}
    result = measure.lock_figures(times, errors, sample["xdll.vc1"], sample["xdll.vc2"],
                                  sample["early"], sample["late"], level=level)

    # power over the last 32 cycles
    t1 = t[-1]
    t0 = t1 - 32 * PERIOD
    power = (measure.average_power(t, vdd, data["i(vdd)"], t0, t1)
             + measure.average_power(t, vdd, data["i(vddl)"], t0, t1))
    result["power_mw"] = power * 1e3

    result["loop_two_error_ps"] = float(np.mean(errors_two[-32:])) * 1e12
    result["first_error_ps"] = float(errors[times > ARM][0]) * 1e12
    result["settling_ns"] = measure.settling_time(times, errors, ARM) * 1e9
    result["miss_max"] = float(np.max(data["v(miss)"][t > ARM]))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    # adc_bridge sees a crossing only at the next time point, so the step bounds its timing error
    parser.add_argument("--step", type=float, default=2e-12, help="largest time step (s)")
    parser.add_argument("--cells", action="store_true", help="check the cells open loop instead")
    args = parser.parse_args()
    vdd = float(spice.corners()[args.corner]["vdd"])
    bench = "cells" if args.cells else "loop"
    workdir = ROOT / "build" / "behavioural" / f"{bench}_{args.corner}_{args.step * 1e12:g}ps"

    if args.cells:
        result = cell_figures(run_cells(workdir, args.corner, vdd, args.step), vdd)
        for name, value in result.items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
        failed = cell_failures(result)
        print(f"failed_checks = {len(failed)}" + (f" ({', '.join(failed)})" if failed else ""))
        return 1 if failed else 0

    # START POINT
    levels, delays = run_line(workdir, args.corner, vdd, args.step)
    gain = (delays[1] - delays[0]) / (levels[1] - levels[0])
    vstart = levels[0] + (PERIOD - START_SHORT - delays[0]) / gain
    print(f"line_delay_ns = {delays[0] * 1e9:.4f} at vc {levels[0]}, "
          f"{delays[1] * 1e9:.4f} at vc {levels[1]}")
    print(f"line_gain_ps_per_v = {gain * 1e12:.1f}")
    print(f"vc_start = {vstart:.4f}")

    # CLOSED LOOP
    result = figures(run_loop(workdir, args.corner, vdd, vstart, args.step), vdd)
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0 if result["locked"] == 1 else 1


if __name__ == "__main__":
    sys.exit(main())
