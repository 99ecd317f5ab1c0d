import numpy as np


# INPUT CHECKS

def _vector(x, name, allow_empty=False):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D vector, got shape {a.shape}")
    if a.size == 0 and not allow_empty:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: NaN or inf")
    return a


def _increasing(a, name):
    if np.any(np.diff(a) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return a


def merge_repeated(t, *columns):
    """The time axis and columns with every time point written more than once kept once, at its
    last values. ngspice writes a breakpoint twice in some runs (the loop deck with reltol 1e-4).
    A time that goes back still raises."""
    t = _vector(t, "t")
    columns = [_vector(c, "column") for c in columns]
    _same_length(t=t, **{f"column {i}": c for i, c in enumerate(columns)})
    steps = np.diff(t)
    if np.any(steps < 0):
        raise ValueError(f"t: goes back at {t[np.flatnonzero(steps < 0)[0]]:.6g}")
    keep = np.concatenate((steps > 0, [True]))
    return [t[keep]] + [c[keep] for c in columns]


def _trace(t, v):
    t, v = _vector(t, "t"), _vector(v, "v")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples, v has {v.size}")
    t, v = merge_repeated(t, v)
    if t.size < 2:
        raise ValueError("a trace needs at least two samples")
    return t, v


def _same_length(**vectors):
    sizes = {name: np.asarray(a).size for name, a in vectors.items()}
    if len(set(sizes.values())) != 1:
        raise ValueError(f"lengths differ: {sizes}")


# EDGES

def _crossings(t, v, level, rising):
    t, v = _trace(t, v)
    if not np.isfinite(level):
        raise ValueError("level: NaN or inf")
    below = v < level
    if rising:
        i = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        i = np.flatnonzero(~below[:-1] & below[1:])
    if i.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    frac = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + frac * (t[i + 1] - t[i])


def rising_edges(t, v, level):
    """Times at which v crosses level going up, interpolated between samples."""
    return _crossings(t, v, level, rising=True)


def falling_edges(t, v, level):
    """Times at which v crosses level going down, interpolated between samples."""
    return _crossings(t, v, level, rising=False)


def phase_errors(ref_edges, fb_edges, period=None):
    """Nearest feedback edge minus each reference edge, in seconds (positive: feedback late).

    Reference edges with no feedback edge within half a period on either side are
    left out. The period defaults to the median spacing of the reference edges.
    """
    ref = _increasing(_vector(ref_edges, "ref_edges"), "ref_edges")
    fb = _increasing(_vector(fb_edges, "fb_edges"), "fb_edges")
    if period is None:
        if ref.size < 2:
            raise ValueError("ref_edges: two edges are needed to find the period")
        period = float(np.median(np.diff(ref)))
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period: {period}")

    # nearest feedback edge on either side
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    error = np.where(np.abs(early) < np.abs(late), early, late)

    keep = np.abs(error) <= period / 2
    if not np.any(keep):
        raise ValueError("no feedback edge within half a period of any reference edge")
    return ref[keep], error[keep]


def line_delays(ref_edges, fb_edges, in_flight=0):
    """Delay of the line for each reference edge, with edges paired by count.

    The k-th feedback edge after the first reference edge is the one that the k-th
    reference edge launched, so a line settled at 2T gives delays of two periods where
    the nearest-edge pairing of phase_errors sees a small error. The line must start
    empty and lose no edge, or hold in_flight edges launched before the run, as a deck
    that goes on from a settled state does: near lock the last of those arrives within
    a few ps of the first reference edge, on either side, so the first in_flight feedback
    edges from half a reference period before it on are theirs and are dropped. Returns
    the reference edges that have a feedback edge and their delays.
    """
    ref = _increasing(_vector(ref_edges, "ref_edges"), "ref_edges")
    fb = _increasing(_vector(fb_edges, "fb_edges"), "fb_edges")
    if in_flight < 0 or in_flight != int(in_flight):
        raise ValueError(f"in_flight: {in_flight}")
    if in_flight:
        if ref.size < 2:
            raise ValueError("edges in flight need two reference edges to give the period")
        fb = fb[fb > ref[0] - (ref[1] - ref[0]) / 2][int(in_flight):]
    else:
        fb = fb[fb > ref[0]]
    if fb.size == 0:
        raise ValueError("no feedback edge after the first reference edge")
    count = min(ref.size, fb.size)
    return ref[:count], fb[:count] - ref[:count]


# SAMPLING

def sample_at(t, v, times):
    """Values of v at the given times, by linear interpolation."""
    t, v = _trace(t, v)
    times = _vector(times, "times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("times outside the trace")
    return np.interp(times, t, v)


# LOCK

def lock_figures(times, errors, vc1, vc2, early, late, delays, period, cycles=32, pp_max=10e-12,
                 vmin=0.4, vmax=1.4, level=0.9):
    """Lock figures over the last `cycles` reference edges.

    All vectors hold one value a reference edge (times and errors from phase_errors,
    delays from line_delays, the rest from sample_at at those times). Locked means the
    error stays within pp_max peak to peak, vc1 and vc2 stay inside [vmin, vmax], early
    and late stay below level, and the line delays each edge by one period, not two or three.
    """
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period: {period}")
    vectors = {"times": times, "errors": errors, "vc1": vc1, "vc2": vc2,
               "early": early, "late": late, "delays": delays}
    vectors = {name: _vector(a, name) for name, a in vectors.items()}
    _same_length(**vectors)
    _increasing(vectors["times"], "times")
    if cycles < 2:
        raise ValueError(f"cycles: {cycles}")
    if vectors["times"].size < cycles:
        raise ValueError(f"{vectors['times'].size} reference edges, {cycles} needed")

    last = {name: a[-cycles:] for name, a in vectors.items()}
    error = last["errors"]
    pp = float(error.max() - error.min())
    mean = float(error.mean())
    vc_low = min(last["vc1"].min(), last["vc2"].min())
    vc_high = max(last["vc1"].max(), last["vc2"].max())
    flags_low = max(last["early"].max(), last["late"].max()) < level
    periods = last["delays"] / period
    one_period = bool(np.all(np.abs(periods - 1) < 0.5))
    locked = pp < pp_max and vc_low >= vmin and vc_high <= vmax and flags_low and one_period

    return {
        "locked": int(locked),
        "static_phase_error_ps": abs(mean) * 1e12,
        "mean_error_ps": mean * 1e12,
        "error_pp_ps": pp * 1e12,
        "vc1_min": float(last["vc1"].min()),
        "vc1_max": float(last["vc1"].max()),
        "vc2_min": float(last["vc2"].min()),
        "vc2_max": float(last["vc2"].max()),
        "early_max": float(last["early"].max()),
        "late_max": float(last["late"].max()),
        "delay_periods_min": float(periods.min()),
        "delay_periods_max": float(periods.max()),
    }


# LOOP TWO AND THE HALVES

def half_delays(ref_edges, mid_edges, out_edges, in_flight=(0, 0)):
    """Delays of the two halves for each reference edge, with edges paired by count.

    D1 runs from ref to mid and D2 from mid to out, each edge the one that the reference
    edge launched, as in line_delays; in_flight gives the edges that each of ref to mid
    and ref to out holds at the start. Returns the reference edges, D1 and D2.
    """
    ref, to_mid = line_delays(ref_edges, mid_edges, in_flight[0])
    _, to_out = line_delays(ref_edges, out_edges, in_flight[1])
    count = min(to_mid.size, to_out.size)
    return ref[:count], to_mid[:count], to_out[:count] - to_mid[:count]


def nearest_values(times, event_times, values, period):
    """Value of the event nearest each time, NaN where no event lies within half a period."""
    times = _increasing(_vector(times, "times"), "times")
    events = _increasing(_vector(event_times, "event_times"), "event_times")
    values = _vector(values, "values")
    _same_length(event_times=events, values=values)
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period: {period}")

    after = np.clip(np.searchsorted(events, times), 0, events.size - 1)
    before = np.clip(after - 1, 0, events.size - 1)
    nearest = np.where(np.abs(events[before] - times) < np.abs(events[after] - times), before, after)
    found = np.abs(events[nearest] - times) <= period / 2
    return np.where(found, values[nearest], np.nan)


def loop_two_figures(errors2, splits, vc1, vc2, cycles=32, vmin=0.4, vmax=1.4):
    """Loop two's static error, the split of the halves and the lock points over the last
    `cycles` reference edges.

    Every vector holds one value a reference edge: errors2 is pfd2's error (outm less midb,
    positive when outm is late), splits is D2 - D1, and vc1 and vc2 are the nodes' means over
    the cycle that ends at the edge. The lock margin is the least distance of either node's
    mean from the nearer end of [vmin, vmax], negative outside it. A missing value inside the
    window raises.
    """
    vectors = {"errors2": errors2, "splits": splits, "vc1": vc1, "vc2": vc2}
    vectors = {name: np.asarray(a, dtype=float) for name, a in vectors.items()}
    _same_length(**vectors)
    if cycles < 2:
        raise ValueError(f"cycles: {cycles}")
    if vectors["vc1"].size < cycles:
        raise ValueError(f"{vectors['vc1'].size} reference edges, {cycles} needed")
    last = {name: _vector(a[-cycles:], name) for name, a in vectors.items()}

    error2 = float(last["errors2"].mean())
    split = float(last["splits"].mean())
    means = {node: float(last[node].mean()) for node in ("vc1", "vc2")}
    margins = {node: min(v - vmin, vmax - v) for node, v in means.items()}
    tightest = min(margins, key=margins.get)

    return {
        "pfd2_error_ps": abs(error2) * 1e12,
        "mean_pfd2_error_ps": error2 * 1e12,
        "split_ps": abs(split) * 1e12,
        "mean_split_ps": split * 1e12,
        "split_v": abs(means["vc1"] - means["vc2"]),
        "mean_split_v": means["vc1"] - means["vc2"],
        "vc1_mean": means["vc1"],
        "vc2_mean": means["vc2"],
        "lock_margin_v": margins[tightest],
        "lock_margin_node": tightest,
    }


# POWER

def average_power(t, v, i, t0, t1):
    """Mean power that a supply delivers over [t0, t1].

    ngspice gives a voltage source's current flowing into its + terminal, so the
    delivered power is -v*i. v can be a scalar or a trace on the same time axis.
    """
    t = _increasing(_vector(t, "t"), "t")
    i = _vector(i, "i")
    if np.ndim(v) == 0:
        v = np.full(t.size, float(v))
    v = _vector(v, "v")
    _same_length(t=t, v=v, i=i)
    if not (np.isfinite(t0) and np.isfinite(t1)):
        raise ValueError("window: NaN or inf")
    if t1 <= t0 or t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0}, {t1}] is empty or outside [{t[0]}, {t[-1]}]")

    power = -v * i
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    pw = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    energy = np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw))
    return float(energy / (t1 - t0))


# SETTLING

def settling_time(times, errors, t_release, tail=32, final=None):
    """Time after t_release at which the error last lies outside 10% of its step.

    The final value is the mean of the last `tail` errors, or `final` where a settled
    run gives it, and the step is the distance of the first error after release from it.
    A last excursion inside the tail window means the run ended before it settled, and
    raises.
    """
    times = _increasing(_vector(times, "times"), "times")
    errors = _vector(errors, "errors")
    _same_length(times=times, errors=errors)
    if not np.isfinite(t_release):
        raise ValueError("t_release: NaN or inf")
    if tail < 1 or times.size < tail:
        raise ValueError(f"{times.size} errors for a tail of {tail}")

    if final is None:
        final = float(errors[-tail:].mean())
    elif not np.isfinite(final):
        raise ValueError(f"final value: {final}")
    after = np.flatnonzero(times > t_release)
    if after.size == 0:
        raise ValueError("no error after release")
    step = abs(errors[after[0]] - final)
    if step == 0:
        raise ValueError("zero step")

    outside = after[np.abs(errors[after] - final) > 0.1 * step]
    last = outside[-1]
    if last >= times.size - tail:
        raise ValueError("not settled before the tail window")
    return float(times[last] - t_release)


def cycle_means(t, v, edges):
    """Mean of v over each interval between consecutive edges, one value fewer than edges."""
    t, v = _trace(t, v)
    edges = _increasing(_vector(edges, "edges"), "edges")
    if edges.size < 2:
        raise ValueError("two edges at least are needed")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("edges outside the trace")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))

    def integral(x):
        k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
        vx = np.interp(x, t, v)
        return area[k] + 0.5 * (v[k] + vx) * (x - t[k])

    whole = integral(edges)
    return np.diff(whole) / np.diff(edges)
