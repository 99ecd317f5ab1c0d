import numpy as np

from sim import deck, spice

PERIOD = 2e-9
# offsets of outr and midr as bench/lksamp.sp sweeps them
SPAN = 200e-12  # from -SPAN to +SPAN
STEP = 2.5e-12  # change per cycle
STEP_TOLERANCE_PS = 0.5


def offsets():
    return np.arange(-SPAN, SPAN + STEP / 2, STEP)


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


def run(corner, work):
    """Flag edges and power of bench/lksamp.sp, run in work."""
    deck.run("lksamp", corner, work)
    return measure(spice.read_wrdata(work / "lksamp.dat"), spice.corners()[corner]["vdd"])
