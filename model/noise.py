import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import line, netlist, spice  # noqa: E402

FREF = 500e6
BAND = (10e3, 250e6)
POINTS = 8000                        # integration grid over the band, resolves the pump's peak

# LOOP NUMBERS
# The architecture's starting point at tt and 500 MHz, until fitted values are passed in.
WN1 = 4.4e7                          # rad/s
WN2 = 8.9e7                          # rad/s
K_HALF = 300e-12                     # s/V, delay gain of one half
C1 = 0.8e-12
C2 = 0.4e-12

LOCK_VCS = np.round(np.arange(0.2, 1.61, 0.2), 2)   # line table of runs by hand

# CHARGE KICKS
KICK = 1e-15                         # C, a few tens of mV on a cell node
KICK_WIDTH = 2e-12
# Kick times against the kicked node's crossing, in cell delays. The window is checked after
# the run: the sensitivity at both ends must have fallen well below its peak.
KICK_SPAN = (-1.7, 1.5)
# 17 kicks, 0.2 cell delays apart. 33 gave the same estimate at tt within 0.3% (0.5543 against
# 0.5529 ps rms on the extracted line) for 1.65 times the CPU.
KICK_COUNT = 17
# Print step of the kick transient, with its largest step at twice that. At 8 ps the estimate is
# within 0.2% of the 4 ps run at tt, ss_hot and ff_cold, for a fifth of the kick CPU at 1 ps.
KICK_STEP = 8e-12                    # s
WARM = 3                             # cycles before the first kick
NOISE_SWEEP = (1e3, 1e11, 10)        # Hz, Hz, points a decade

# PUMP AND DETECTOR
# The pump's matching loop can ring at 35 to 80 MHz. Before the pump's repair its peak was
# 1.4% wide at ff_cold, which 10 points a decade miss.
PUMP_SWEEP = (1e3, 1e11, 1000)
# The pump's compensation node floats while the operating point steps its sources, and ngspice
# then reports a singular matrix. 1 Tohm from every node to ground holds it and adds noise
# some eight orders below the pump's own.
RSHUNT = 1e12
DETECTOR_CYCLES = 6
DETECTOR_EDGE = 50e-12

TRANSITIONS = ("x_fall", "out_rise", "x_rise", "out_fall")
CELLS_PER_HALF = 4


class NoiseError(spice.SpiceError):
    pass


# LOOP TRANSFERS
# Delay disturbances of the line and pump currents to the rising edge of the line output,
# noiseless reference. Loop one integrates e1 = D1 + D2 - T, loop two e2 = D1r - D1f + D2 - T/2,
# because pfd2 compares the midpoint's falling edge (inverted) with the output's rising edge.

def first_half_rising(s, wn1, wn2):
    return s**2 / ((s + wn1) * (s + wn2))


def first_half_falling(s, wn1, wn2):
    return s * wn2 / ((s + wn1) * (s + wn2))


def first_half_both_edges(s, wn1, wn2):
    return first_half_rising(s, wn1, wn2) + first_half_falling(s, wn1, wn2)   # = s / (s + wn1)


def second_half(s, wn1, wn2):
    return s**2 / ((s + wn1) * (s + wn2))


def pump_one(s, wn1, wn2, k1, c1):
    return first_half_both_edges(s, wn1, wn2) * k1 / (s * c1)                  # = k1 / (c1 (s + wn1))


def pump_two(s, wn1, wn2, k2, c2):
    return second_half(s, wn1, wn2) * k2 / (s * c2)


# Falling edge of the line output. Neither detector sees the second half's falling edges.

def falling_output(s, wn1, wn2):
    p1, p2 = s + wn1, s + wn2
    common = -(wn1 * s + wn2 * p1) / (p1 * p2)
    return {"first_rising": common,
            "first_falling": 1 - wn1 * wn2 / (p1 * p2) + wn2 / p2,
            "second_rising": common,
            "second_falling": np.ones_like(s)}


# NOISE OF SAMPLED EDGES

def window_spectrum(offsets, gamma, f):
    """Fourier transform of a sampled sensitivity Gamma(t), linear between samples, zero outside."""
    t = np.asarray(offsets, dtype=float)
    g = np.asarray(gamma, dtype=float)
    f = np.asarray(f, dtype=float)
    dense = np.linspace(t[0], t[-1], 20 * len(t))
    gd = np.interp(dense, t, g)
    weights = np.full(len(dense), dense[1] - dense[0])
    weights[[0, -1]] /= 2
    phase = np.exp(-2j * np.pi * np.multiply.outer(f, dense))
    return phase @ (gd * weights)


def log_interp(f, freq, psd):
    """PSD at f, log-log between sweep points, held flat past either end."""
    lf = np.log(np.clip(f, freq[0], freq[-1]))
    return np.exp(np.interp(lf, np.log(freq), np.log(psd)))


def edge_delay_psd(f, freq, current_psd, offsets, gamma, fs=FREF):
    """One-sided PSD (s^2/Hz) of the delay of one edge a cycle, from a node's noise current
    (A^2/Hz) and the delay per injected charge Gamma (s/C) at kick offsets (s).

    The edge sequence is sampled at fs, so every band of the current folds into 0 to fs/2."""
    f = np.asarray(f, dtype=float)
    folds = int(freq[-1] / fs)
    grid = np.linspace(0, (folds + 1) * fs, 20 * (folds + 1) + 1)
    window = np.abs(window_spectrum(offsets, gamma, grid))**2
    m = np.arange(-folds, folds + 1)
    nu = np.abs(f[:, None] - m[None, :] * fs)
    shaped = np.interp(nu, grid, window) * log_interp(np.maximum(nu, freq[0]), freq, current_psd)
    return np.sum(shaped, axis=1)


def integrate_rms(f, psd, band=BAND):
    f = np.asarray(f, dtype=float)
    keep = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if keep.sum() < 2:
        raise NoiseError("no frequency points inside the band")
    return float(np.sqrt(np.trapezoid(psd[keep], f[keep])))


def read_spectrum(path):
    """Noise density (unit/sqrt(Hz)) of a wrdata file, as PSD; fails on a missing or garbled file."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: no noise output")
    try:
        data = spice.read_wrdata(path)
    except ValueError as err:
        raise NoiseError(f"{path}: {err}") from err
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise NoiseError(f"{path}: columns {sorted(data)}")
    freq, density = data["frequency"], data["onoise_spectrum"]
    if len(freq) < 10 or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{path}: frequency points missing or out of order")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError(f"{path}: non-positive or non-finite noise density")
    return freq, density**2


# DECK PIECES

def supplies(vdd, band, vc1, vc2):
    bits = line.band_bits(band)
    return "\n".join([f"vvdd vdd 0 {vdd}", f"vvddl vddl 0 {vdd}",
                      f"vvc1 vc1 0 {vc1}", f"vvc2 vc2 0 {vc2}"]
                     + [f"vb{i} b{i} 0 {vdd * bit}" for i, bit in enumerate(bits)])


def chain(tag, half):
    """A whole line at one half's vc. Its second cell is under test, shaped by the first and
    loaded by the third as in the loop."""
    vc = f"vc{half}"
    return f"x{tag} ref {tag}_mid {tag}_out {vc} {vc} b0 b1 b2 vddl 0 vcdl"


def flat_line(cells):
    """Whether the line is one flat subcircuit, as extracted, where the schematic's x2.x is x2_x."""
    return bool(re.search(r"\bx2_x\b", netlist.subckts(cells).get("vcdl", "")))


def nodes(tag, flat):
    """The input, x and output of the cell under test in line x{tag}, and the next cell's x."""
    inner = (lambda k: f"x{tag}.x{k}_x") if flat else (lambda k: f"x{tag}.x{k}.x")
    return {"in": f"x{tag}.n1", "x": inner(2), "out": f"x{tag}.n2", "next": inner(3)}


def clock(vdd, period):
    return (f"vsrc src 0 pulse(0 {vdd} 0.2n 50p 50p {period / 2 - 50e-12} {period})\n"
            + line.driver("ref"))


def kick_source(name, node, times):
    points = ["0 0"]
    peak = KICK / KICK_WIDTH                 # triangle of area KICK
    for t in sorted(times):
        points.append(f"{t - KICK_WIDTH:.5e} 0 {t:.5e} {peak:.5e} {t + KICK_WIDTH:.5e} 0")
    return f"i{name} 0 {node} pwl({' '.join(points)})"


def transient_control(stop, save, out, step=1e-12):
    """Control block of a transient at a print step, with its largest step at twice that."""
    if not np.isfinite(step) or step <= 0:
        raise NoiseError(f"transient step {step!r} s")
    picoseconds = round(step * 1e12, 6)
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=9",
                      f"tran {picoseconds:g}p {stop} 0 {2 * picoseconds:g}p",
                      f"wrdata {out} {' '.join(save)}",
                      "quit", ".endc", ".end", ""])


# DELAY CELL: SWITCHING POINTS

def cell_baseline(header, cells, workdir, vdd, band, vcs, period):
    """Crossing times, slews and node voltages of the cell under test, each half's vc."""
    flat = flat_line(cells)
    stop = (WARM + 1.6) * period
    body = [f"* delay cell switching points", header, ".options method=trap", cells,
            supplies(vdd, band, *vcs), clock(vdd, period)]
    save = []
    for half in (1, 2):
        tag = f"h{half}r"
        body.append(chain(tag, half))
        save += [f"v({nodes(tag, flat)[k]})" for k in ("in", "x", "out")]
    spice.run("\n".join(body) + "\n" + transient_control(stop, save, "baseline.txt"), workdir, "baseline")
    data = spice.read_wrdata(Path(workdir) / "baseline.txt")

    time = data["time"]
    start = 0.2e-9 + WARM * period
    points = {}
    for half in (1, 2):
        tag = f"h{half}r"
        waves = {k: data[f"v({nodes(tag, flat)[k]})"] for k in ("in", "x", "out")}
        points[half, "delay"] = cell_delay(time, waves["in"], waves["out"], vdd / 2, start)
        for name in TRANSITIONS:
            node, direction = name.split("_")
            crossings = line.edges(time, waves[node], vdd / 2, rising=direction == "rise")
            crossings = crossings[crossings > start]
            if len(crossings) == 0:
                raise NoiseError(f"half {half}: no {name} crossing after {start * 1e9:.2f} ns")
            t = crossings[0]
            slope = np.gradient(waves[node], time)
            points[half, name] = {
                "time": t,
                "slew": abs(float(np.interp(t, time, slope))),
                "bias": {k: float(np.interp(t, time, v)) for k, v in waves.items()},
            }
    return points


# DELAY CELL: SENSITIVITY TO CHARGE

def cell_delay(time, node_in, node_out, level, start):
    """Delay of the first rising edge after start, input to output."""
    rises = line.edges(time, node_in, level, rising=True)
    rises = rises[rises > start]
    outs = line.edges(time, node_out, level, rising=True)
    if len(rises) == 0 or not np.any(outs > rises[0]):
        raise NoiseError("no rising edge through the cell under test")
    return float(outs[outs > rises[0]][0] - rises[0])


def kick_offsets(delay, period):
    """Kick times against a node's crossing, scaled to the cell delay."""
    span = (KICK_SPAN[1] - KICK_SPAN[0]) * delay
    if span > 0.45 * period:
        raise NoiseError(f"a cell delay of {delay * 1e12:.0f} ps is far from lock at this period, "
                         "so the kicks of one edge would reach the next")
    return np.linspace(KICK_SPAN[0] * delay, KICK_SPAN[1] * delay, KICK_COUNT)


def cell_sensitivity(header, cells, workdir, vdd, band, vcs, period, points, offsets, step=KICK_STEP):
    """Delay of the next cell's first node per charge kicked into x or out of the cell under test.

    Chain a kicks x on rising input edges and out on falling ones, chain b the other way round,
    and chain r is not kicked; every edge is timed against the same edge of chain r."""
    flat = flat_line(cells)
    cycles = len(offsets)
    stop = (WARM + cycles + 0.6) * period
    body = ["* delay cell charge kicks", header, ".options method=trap", cells,
            supplies(vdd, band, *vcs), clock(vdd, period)]
    save = []
    plan = {"a": {"x": "x_fall", "out": "out_fall"}, "b": {"out": "out_rise", "x": "x_rise"}}
    for half in (1, 2):
        for role in ("r", "a", "b"):
            tag = f"h{half}{role}"
            body.append(chain(tag, half))
            save.append(f"v({nodes(tag, flat)['next']})")
            if role == "r":
                continue
            for node, name in plan[role].items():
                base = points[half, name]["time"]
                times = [base + (j * period) + offset for j, offset in enumerate(offsets)]
                body.append(kick_source(f"{tag}{node}", nodes(tag, flat)[node], times))
    spice.run("\n".join(body) + "\n" + transient_control(stop, save, "kicks.txt", step), workdir, "kicks")
    data = spice.read_wrdata(Path(workdir) / "kicks.txt")

    time = data["time"]
    gamma = {}
    for half in (1, 2):
        for role, kicked in plan.items():
            for node, name in kicked.items():
                # rising input edges make the next cell's x fall
                rising_input = name in ("x_fall", "out_rise")
                start = points[half, name]["time"]
                shifts = []
                for tag in (f"h{half}r", f"h{half}{role}"):
                    t = line.edges(time, data[f"v({nodes(tag, flat)['next']})"], vdd / 2,
                                   rising=not rising_input)
                    t = t[t > start]
                    if len(t) < cycles:
                        raise NoiseError(f"{tag}: {len(t)} edges of the next cell for {cycles} kicks")
                    shifts.append(t[:cycles])
                gamma[half, name] = kick_sensitivity(*shifts, KICK, name=f"half {half}, {name}")
    return gamma


def kick_sensitivity(reference, kicked, kick, name="edge"):
    """Delay per injected charge (s/C) from edge times without and with the kicks.

    The ends must have fallen well below the peak, or the kicks missed part of the edge."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.shape != kicked.shape or reference.size < 3:
        raise NoiseError(f"{name}: {kicked.size} kicked edges against {reference.size}")
    g = (kicked - reference) / kick
    peak = np.max(np.abs(g))
    if not np.isfinite(peak) or peak == 0:
        raise NoiseError(f"{name}: the kicks moved no edge")
    if max(abs(g[0]), abs(g[-1])) > 0.15 * peak:
        raise NoiseError(f"{name}: the kicks miss part of the edge's sensitivity "
                         f"(ends {g[0]:.3g}, {g[-1]:.3g} s/C against a peak of {peak:.3g})")
    return g


# DELAY CELL: NOISE AT THE SWITCHING POINTS

def cell_noise(header, cells, workdir, vdd, band, vcs, points):
    """Noise current (A^2/Hz) into x or out of the cell under test, every node held where it
    was when that node crossed vddl/2."""
    start, stop, per_decade = NOISE_SWEEP
    held = nodes("line", flat_line(cells))
    body = ["* delay cell noise at its switching points", header, cells, supplies(vdd, band, *vcs),
            "vprobe probe 0 dc 0 ac 1", "rprobe probe 0 1k",
            f"vin {held['in']} 0 0.9", "vxhold xh 0 0.9", f"vxsense xh {held['x']} 0",
            "vouthold oh 0 0.9", f"voutsense oh {held['out']} 0",
            "hx xcur 0 vxsense 1", "hout outcur 0 voutsense 1",
            "vlinein linein 0 0", "xline linein linemid lineout vc vc b0 b1 b2 vddl 0 vcdl",
            "vvc vc 0 0.9",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    files = {}
    for half in (1, 2):
        for name in TRANSITIONS:
            bias = points[half, name]["bias"]
            node = name.split("_")[0]
            files[half, name] = f"noise_h{half}_{name}.txt"
            body += [f"alter vvc dc = {vcs[half - 1]}",
                     f"alter vin dc = {bias['in']:.6f}",
                     f"alter vxhold dc = {bias['x']:.6f}",
                     f"alter vouthold dc = {bias['out']:.6f}",
                     f"noise v({'xcur' if node == 'x' else 'outcur'}) vprobe dec {per_decade} {start} {stop}",
                     "setplot noise1",
                     f"wrdata {files[half, name]} onoise_spectrum",
                     "destroy all"]
    body += ["quit", ".endc", ".end", ""]
    spice.run("\n".join(body), workdir, "cell_noise")
    return {key: read_spectrum(Path(workdir) / path) for key, path in files.items()}


# PUMP NOISE

def probed_pump(cells):
    """A copy of the pump whose dummy switches reach the dummy node through current probes,
    with their net current (into dummy) as the voltage of an added port, isum."""
    body = netlist.subckts(cells).get("cpump")
    if body is None:
        raise NoiseError("no cpump subcircuit in the netlist")
    body, count = re.subn(r"^(\.subckt\s+)cpump(\b.*)$", r"\1cpump_probed\2 isum", body, count=1,
                          flags=re.I | re.M)
    for device, probe in (("xpdummy", "dprobe_p"), ("xndummy", "dprobe_n")):
        body, found = re.subn(rf"^({device}\s+)dummy\b", rf"\g<1>{probe}", body, flags=re.I | re.M)
        count += found
    if count != 3:
        raise NoiseError("the pump's dummy switches are not where the probes expect them")
    probes = "\n".join(["vprobe_p dprobe_p dummy 0", "vprobe_n dummy dprobe_n 0",
                        "hprobe_p isum isum_n vprobe_p 1", "hprobe_n isum_n vss vprobe_n -1", ""])
    return re.sub(r"^\.ends\b", lambda m: probes + m.group(0), body, count=1, flags=re.I | re.M)


def pump_noise(header, cells, workdir, vdd, vcs, capacitances):
    """Noise currents (A^2/Hz) of each pump: into its held vc between pulses, and the net
    current that its source and sink steer into the dummy node, which the switches pass to vc
    during a pulse.

    The steered current is taken between pulses, with vc on its node capacitance (held for DC
    only, through a large inductor) and the dummy node on its own buffer. The matching loop
    rings near 60 MHz, and its damping depends on the impedance at the steered node, so a
    pump held in the pulse state with vc on an ideal source overstates that peak many times."""
    start, stop, per_decade = PUMP_SWEEP
    common = [header, f".options rshunt={RSHUNT:g}", cells, f"vvdd vdd 0 {vdd}", "vup up 0 0", "vdn dn 0 0", "vpre pre 0 0",
              "vprobe probe 0 dc 0 ac 1", "rprobe probe 0 1k", "xbias ip1 ip2 vdd 0 vdd 0 bias"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    idle = ["* pump noise between pulses, vc held"] + common
    steered = ["* pump steered current, vc on its node", probed_pump(cells)] + common
    for half in (1, 2):
        vc = vcs[half - 1]
        idle += [f"vhold{half} held{half} 0 {vc}",
                 f"vsense{half} held{half} vc{half} 0",
                 f"hcur{half} cur{half} 0 vsense{half} 1",
                 f"xcp{half} up dn pre ip{half} vc{half} vdd 0 cpump"]
        steered += [f"vhold{half} held{half} 0 {vc}",
                    f"lhold{half} held{half} vc{half} 1e6",
                    f"cnode{half} vc{half} 0 {capacitances[half - 1]:.4e}",
                    f"xcp{half} up dn pre ip{half} vc{half} vdd 0 isum{half} cpump_probed"]

    files = {}
    for name, deck, output in (("idle", idle, "cur"), ("pulse", steered, "isum")):
        lines = deck + control
        for half in (1, 2):
            files[half, name] = f"pump{half}_{name}.txt"
            lines += [f"noise v({output}{half}) vprobe dec {per_decade} {start} {stop}",
                      "setplot noise1",
                      f"wrdata {files[half, name]} onoise_spectrum",
                      "destroy all"]
        lines += ["quit", ".endc", ".end", ""]
        spice.run("\n".join(lines), workdir, f"pump_{name}")
    return {key: read_spectrum(Path(workdir) / path) for key, path in files.items()}


def detector_pulses(header, cells, workdir, vdd, vcs, fref):
    """Width of the up and dn pulses of each detector at zero phase error, driving its pump at
    the lock vc, as the loop holds them between corrections."""
    from model.fit import PAIR

    period = 1 / fref
    edge = DETECTOR_EDGE
    clock = f"pulse(0 {vdd} {period - edge / 2} {edge} {edge} {period / 2 - edge} {period})"
    body = ["* detector pulses at zero error", header, f".options method=trap rshunt={RSHUNT:g}", cells, PAIR,
            f"vvdd vdd 0 {vdd}", f"vref refs 0 {clock}", f"vfb fbs 0 {clock}",
            "rref refs refi 50", "rfb fbs fbi 50", f"varm arm 0 {vdd}", "vpre pre 0 0",
            "xbias ip1 ip2 vdd 0 vdd 0 bias"]
    for half in (1, 2):
        body += [f"xpr{half} refi refr{half} vdd 0 pair",
                 f"xpf{half} fbi fbr{half} vdd 0 pair",
                 f"xpfd{half} refr{half} fbr{half} arm up{half} dn{half} vdd 0 pfd",
                 f"xcp{half} dn{half} up{half} pre ip{half} vc{half} vdd 0 cpump",
                 f"vhold{half} vc{half} 0 {vcs[half - 1]}"]
    save = [f"v({pin}{half})" for half in (1, 2) for pin in ("up", "dn")]
    stop = (DETECTOR_CYCLES + 0.75) * period
    spice.run("\n".join(body) + "\n" + transient_control(stop, save, "detector.txt"), workdir, "detector")
    data = spice.read_wrdata(Path(workdir) / "detector.txt")
    widths = {}
    for half in (1, 2):
        both = [last_pulse_width(data["time"], data[f"v({pin}{half})"], vdd / 2) for pin in ("up", "dn")]
        widths[half] = float(np.mean(both))
    return widths


def last_pulse_width(time, wave, level, count=3):
    """Median width of the last whole pulses of a waveform."""
    rises = line.edges(time, wave, level, rising=True)
    falls = line.edges(time, wave, level, rising=False)
    pairs = [(r, falls[falls > r][0]) for r in rises if np.any(falls > r)]
    if len(pairs) < count:
        raise NoiseError(f"{len(pairs)} whole pulses, at least {count} needed")
    return float(np.median([f - r for r, f in pairs[-count:]]))


def window_weights(duty, folds):
    """|c_k|^2 of a periodic window that is on for a share duty of each cycle, k = -folds..folds."""
    k = np.arange(-folds, folds + 1)
    c = np.where(k == 0, duty, np.sin(np.pi * k * duty) / (np.pi * np.where(k == 0, 1, k)))
    return k, np.abs(c)**2


def pump_psd(f, idle, pulse, duty, fs=FREF):
    """Pump noise current reaching vc, averaged over a cycle (A^2/Hz).

    The source and sink conduct all the time, and the switches pass their noise to vc only
    during the pulse, so the pulse state's noise is a stationary noise times a window of the
    pulse's duty. Its low-frequency PSD is the sum over k of |c_k|^2 S(f - k fs): flicker comes
    in about duty^2 times, white noise duty times. The idle state takes the rest of the cycle."""
    f = np.asarray(f, dtype=float)
    total = np.zeros(len(f))
    for (freq, psd), share in ((pulse, duty), (idle, 1 - duty)):
        k, weight = window_weights(share, int(freq[-1] / fs))
        nu = np.maximum(np.abs(f[:, None] - k[None, :] * fs), freq[0])
        total += np.sum(weight[None, :] * log_interp(nu, freq, psd), axis=1)
    return total


# CHECK OF THE SENSITIVITY BY INJECTED NOISE

def noise_source(name, node, stop, sigma, step, seed):
    """Seeded white current into a node: independent samples every step, linear between them,
    one-sided PSD 2 sigma^2 step well below 1/step."""
    rng = np.random.default_rng(seed)
    times = step * np.arange(int(round(stop / step)) + 1)
    values = rng.normal(0.0, sigma, len(times))
    points = [f"{t:.6e} {v:.6e}" for t, v in zip(times, values)]
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return f"i{name} 0 {node} pwl(\n+ " + "\n+ ".join(rows) + ")"


def injection_check(header, cells, workdir, band, vcs, fref=FREF, cycles=60, sigma=20e-6, step=2e-12,
                    seed=1, vdd=None):
    """Edge jitter of the first half's cell under white noise injected into x, against the
    sensitivity's prediction sqrt(sigma^2 step * integral of Gamma^2)."""
    flat = flat_line(cells)
    workdir = Path(workdir)
    if vdd is None:
        vdd = line.header_vdd(header)
    period = 1 / fref
    points = cell_baseline(header, cells, workdir, vdd, band, vcs, period)
    offsets = kick_offsets(max(points[1, "delay"], points[2, "delay"]), period)
    gamma = cell_sensitivity(header, cells, workdir, vdd, band, vcs, period, points, offsets)

    stop = (WARM + cycles + 0.6) * period
    body = ["* delay cell under injected noise", header, ".options method=trap", cells,
            supplies(vdd, band, *vcs), clock(vdd, period), chain("h1r", 1), chain("h1q", 1),
            noise_source("inject", nodes("h1q", flat)["x"], stop, sigma, step, seed)]
    save = [f"v({nodes(tag, flat)['next']})" for tag in ("h1r", "h1q")]
    spice.run("\n".join(body) + "\n" + transient_control(stop, save, "injected.txt"), workdir, "injected")
    data = spice.read_wrdata(workdir / "injected.txt")

    out = {}
    for name, rising_input in (("x_fall", True), ("x_rise", False)):
        start = points[1, name]["time"]
        times = []
        for tag in ("h1r", "h1q"):
            t = line.edges(data["time"], data[f"v({nodes(tag, flat)['next']})"], vdd / 2,
                           rising=not rising_input)
            times.append(t[t > start][:cycles])
        if min(len(t) for t in times) < cycles:
            raise NoiseError(f"{name}: fewer than {cycles} edges under injection")
        measured = float(np.std(times[1] - times[0]))
        predicted = float(np.sqrt(sigma**2 * step * np.trapezoid(gamma[1, name]**2, offsets)))
        out[name] = {"measured_ps": measured * 1e12, "predicted_ps": predicted * 1e12}
    return out


# ESTIMATE

def random_jitter(header, cells, workdir, wn1=WN1, wn2=WN2, k1=K_HALF, k2=K_HALF, fref=FREF,
                  band=2, vc1=0.9, vc2=0.9, c1=C1, c2=C2, pulse_width=None, vdd=None, kick_step=KICK_STEP):
    """Estimate of the line-induced random jitter of the output's rising edge, noiseless
    reference, from .noise of the delay cell and the pumps shaped by the loop's transfers."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if vdd is None:
        vdd = line.header_vdd(header)
    period = 1 / fref
    vcs = (vc1, vc2)

    points = cell_baseline(header, cells, workdir, vdd, band, vcs, period)
    offsets = kick_offsets(max(points[1, "delay"], points[2, "delay"]), period)
    gamma = cell_sensitivity(header, cells, workdir, vdd, band, vcs, period, points, offsets, kick_step)
    currents = cell_noise(header, cells, workdir, vdd, band, vcs, points)
    pumps = pump_noise(header, cells, workdir, vdd, vcs, (c1, c2))

    f = np.geomspace(BAND[0], BAND[1], POINTS)
    s = 2j * np.pi * f

    # delay PSD of each half, one edge a cycle
    edge = {}
    for key, (freq, psd) in currents.items():
        edge[key] = edge_delay_psd(f, freq, psd, offsets, gamma[key], fs=fref)
    half_psd = {}
    for half in (1, 2):
        half_psd[half, "rising"] = CELLS_PER_HALF * (edge[half, "x_fall"] + edge[half, "out_rise"])
        half_psd[half, "falling"] = CELLS_PER_HALF * (edge[half, "x_rise"] + edge[half, "out_fall"])

    # pump current PSD, cycle average
    if pulse_width is None:
        widths = detector_pulses(header, cells, workdir, vdd, vcs, fref)
    else:
        widths = {1: pulse_width, 2: pulse_width}
    duty = {half: widths[half] * fref for half in (1, 2)}
    pump_at_f = {half: pump_psd(f, pumps[half, "idle"], pumps[half, "pulse"], duty[half], fref)
                 for half in (1, 2)}

    # shaped by the loop
    out = {
        "cells_first": np.abs(first_half_rising(s, wn1, wn2))**2 * half_psd[1, "rising"]
        + np.abs(first_half_falling(s, wn1, wn2))**2 * half_psd[1, "falling"],
        "cells_second": np.abs(second_half(s, wn1, wn2))**2 * half_psd[2, "rising"],
        "pump1": np.abs(pump_one(s, wn1, wn2, k1, c1))**2 * pump_at_f[1],
        "pump2": np.abs(pump_two(s, wn1, wn2, k2, c2))**2 * pump_at_f[2],
    }
    total = sum(out.values())
    parts = {name: integrate_rms(f, psd) * 1e12 for name, psd in out.items()}

    falling = falling_output(s, wn1, wn2)
    falling_psd = (np.abs(falling["first_rising"])**2 * half_psd[1, "rising"]
                   + np.abs(falling["first_falling"])**2 * half_psd[1, "falling"]
                   + np.abs(falling["second_rising"])**2 * half_psd[2, "rising"]
                   + np.abs(falling["second_falling"])**2 * half_psd[2, "falling"]
                   + out["pump1"] + out["pump2"])

    transitions = {}
    for (half, name), (freq, psd) in currents.items():
        g = gamma[half, name]
        transitions[f"h{half}_{name}"] = {
            "slew_v_per_ns": points[half, name]["slew"] * 1e-9,
            "bias": points[half, name]["bias"],
            "gamma_area_ps_per_ua": float(np.trapezoid(g, offsets)) * 1e12 * 1e-6,
            "gamma_ends_ps_per_fc": (float(g[0]) * 1e-3, float(g[-1]) * 1e-3),
            "gamma_peak_ps_per_fc": float(np.max(np.abs(g))) * 1e-3,
            "noise_pa_rthz_10k": float(np.sqrt(log_interp(1e4, freq, psd))) * 1e12,
            "noise_pa_rthz_1g": float(np.sqrt(log_interp(1e9, freq, psd))) * 1e12,
            "edge_rms_ps": integrate_rms(f, edge[half, name], (BAND[0], fref / 2)) * 1e12,
        }

    return {
        "rj_ps_rms": integrate_rms(f, total) * 1e12,
        "parts_ps_rms": parts,
        "falling_edge_ps_rms": integrate_rms(f, falling_psd) * 1e12,
        "cell_delay_ps": [points[1, "delay"] * 1e12, points[2, "delay"] * 1e12],
        "unshaped_ps_rms": {f"half{h}_{e}": integrate_rms(f, half_psd[h, e]) * 1e12
                            for h in (1, 2) for e in ("rising", "falling")},
        "transitions": transitions,
        "loop": {"wn1": wn1, "wn2": wn2, "k1": k1, "k2": k2, "c1": c1, "c2": c2, "fref": fref,
                 "band": band, "vc1": vc1, "vc2": vc2, "pump_duty": [duty[1], duty[2]]},
        "kick_step": kick_step,
        "psd": {"f": f, "total": total, **out},
    }


def lock_point(header, cells, workdir, fref=FREF):
    """Band, the vc of each half at which it delays by half a period, and each half's delay gain
    there, from the line's delay table at vc1 = vc2 (sim/line.py), for runs by hand."""
    period = 1 / fref
    table = line.delay_table(header, cells, Path(workdir) / "line", LOCK_VCS)
    band, _, _ = line.lock_setting(table, period)
    row = list(table["bands"]).index(band)
    first = table["mid"][row]
    second = table["out"][row] - table["mid"][row]
    vcs = table["vcs"]
    for delays in (first, second):
        if not delays[0] <= period / 2 <= delays[-1] or np.any(np.diff(delays) <= 0):
            raise NoiseError(f"band {band}: a half does not reach {period / 2 * 1e12:.0f} ps on the table")
    vc1 = float(np.interp(period / 2, first, vcs))
    vc2 = float(np.interp(period / 2, second, vcs))
    gains = (line.half_gains(table, band, vc1)[0], line.half_gains(table, band, vc2)[1])
    return band, vc1, vc2, gains


def fit_loop(path, corner):
    """Lock point and loop numbers of a committed fit, as the model bench passes them, refused
    where the fit is of another corner or older than its sources."""
    from model import fit as fitting
    try:
        fit = fitting.load_fit(path)
        loop = {name: float(fit["figures"][name]) for name in ("wn1", "wn2", "k1", "k2", "c1", "c2", "vc1", "vc2")}
        loop["band"] = int(fit["figures"]["band"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NoiseError(f"{path}: {error!r}") from error
    if fit["corner"] != corner:
        raise NoiseError(f"{path} holds the fit of {fit['corner']}, not of {corner}")
    changed = fitting.stale(fit)
    if changed:
        raise NoiseError(f"{path} is older than {', '.join(changed)}: run make fits")
    return loop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, help="with --vc1 and --vc2; else the lock point is found")
    parser.add_argument("--vc1", type=float)
    parser.add_argument("--vc2", type=float)
    for name, value in (("wn1", WN1), ("wn2", WN2), ("k1", K_HALF), ("k2", K_HALF), ("c1", C1), ("c2", C2)):
        parser.add_argument(f"--{name}", type=float, help=f"SI units, default {value:g}")
    parser.add_argument("--fit", help="take the lock point and loop numbers from this committed fit instead")
    parser.add_argument("--kick-step", type=float, default=KICK_STEP,
                        help=f"print step of the kick transient in s, default {KICK_STEP:g}")
    parser.add_argument("--json", help="write the figures here")
    parser.add_argument("--psd", help="write the output jitter PSD of each source here (CSV)")
    parser.add_argument("--check-injection", action="store_true",
                        help="only compare edge jitter under injected white noise with the sensitivity")
    args = parser.parse_args()
    if not np.isfinite(args.kick_step) or args.kick_step <= 0:
        parser.error(f"--kick-step {args.kick_step:g} s")

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    work = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "noise" / corner)
    loop = {"wn1": WN1, "wn2": WN2, "k1": K_HALF, "k2": K_HALF, "c1": C1, "c2": C2}
    given = {name: getattr(args, name) for name in ("band", "vc1", "vc2", *loop) if getattr(args, name) is not None}
    if args.fit:
        if given:
            parser.error(f"--fit sets {', '.join(given)} itself")
        loop.update(fit_loop(args.fit, corner))
        args.band, args.vc1, args.vc2 = loop.pop("band"), loop.pop("vc1"), loop.pop("vc2")
    else:
        loop.update({name: value for name, value in given.items() if name in loop})
    header, cells = spice.run_header(), spice.cells_netlist()
    if None in (args.band, args.vc1, args.vc2):
        band, vc1, vc2, gains = lock_point(header, cells, work)
        print(f"# line table: delay gain of each half at its lock vc {gains[0] * 1e12:.0f}, "
              f"{gains[1] * 1e12:.0f} ps/V")
    else:
        band, vc1, vc2 = args.band, args.vc1, args.vc2

    if args.check_injection:
        for name, value in injection_check(header, cells, work / "injection", band, (vc1, vc2)).items():
            print(f"# {corner} {name} under injected noise: measured {value['measured_ps']:.4f} ps, "
                  f"predicted {value['predicted_ps']:.4f} ps")
        return

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = random_jitter(header, cells, work, band=band, vc1=vc1, vc2=vc2, kick_step=args.kick_step, **loop)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    kick_cpu = spice.cpu_seconds(work, "kicks")

    print(f"# {corner}: kick step {args.kick_step * 1e12:g} ps, ngspice CPU of the kick transient {kick_cpu:.1f} s")
    print(f"# {corner}: band {band}, vc1 {vc1:.3f} V, vc2 {vc2:.3f} V, ngspice CPU {cpu:.1f} s, "
          f"pump duty {np.round(result['loop']['pump_duty'], 4)}, "
          f"cell delay {np.round(result['cell_delay_ps'], 1)} ps")
    for name, value in result["transitions"].items():
        shown = {k: v for k, v in value.items() if k != "bias"}
        print(f"# {name}: " + ", ".join(f"{k} {np.round(v, 4)}" for k, v in shown.items()))
    for name, value in result["unshaped_ps_rms"].items():
        print(f"# unshaped {name}: {value:.4f} ps")
    print(f"# falling edge (estimate): {result['falling_edge_ps_rms']:.4f} ps")
    for name, value in result["parts_ps_rms"].items():
        print(f"rj_{name}_ps_rms = {value:.4f}")
    print(f"rj_ps_rms = {result['rj_ps_rms']:.4f}")
    if args.json:
        keep = {k: v for k, v in result.items() if k != "psd"}
        keep.update(corner=corner, cpu_s=cpu, kick_cpu_s=kick_cpu)
        Path(args.json).write_text(json.dumps(keep, indent=1))
    if args.psd:
        psd = result["psd"]
        names = [name for name in psd if name != "f"]
        rows = np.column_stack([psd["f"]] + [psd[name] for name in names])
        np.savetxt(args.psd, rows, delimiter=",", header=",".join(["f_hz"] + [f"{n}_s2_per_hz" for n in names]),
                   comments="")


if __name__ == "__main__":
    main()
