import heapq

import numpy as np

from model.tables import Tables, load_fit
from sim import measure

CELLS = 8
EDGES_PER_STEP = 8
DRIFT_STEP = 1e-9            # longest step of the leakage and held-pulse integration


class Detector:
    """Tri-state detector on edge times, with the pfd cell's arm rule.

    After arm it ignores reference edges until the first feedback edge. A pair completes
    on its second edge and returns the phase error, feedback minus reference."""

    def __init__(self):
        self.armed = False
        self.waiting = False
        self.pending = None      # (input, time) of the first edge of an open pair

    def set_arm(self, arm):
        if arm and not self.armed:
            self.waiting = True
        if not arm:
            self.pending = None
            self.waiting = False
        self.armed = bool(arm)

    def reference(self, t):
        if not self.armed or self.waiting:
            return None
        if self.pending is None:
            self.pending = ("ref", t)
            return None
        first, t0 = self.pending
        if first == "fb":
            self.pending = None
            return t0 - t
        return None

    def feedback(self, t):
        if not self.armed:
            return None
        self.waiting = False
        if self.pending is None:
            self.pending = ("fb", t)
            return None
        first, t0 = self.pending
        if first == "ref":
            self.pending = None
            return t - t0
        return None


class Loop:
    """Edge-by-edge model of the two loops, the line and the analog blocks the controller reads."""

    def __init__(self, fit, fref=500e6):
        self.fit = load_fit(fit)
        self.tables = Tables(self.fit)
        self.cold = Tables(self.fit["cold"]) if self.fit.get("cold") else None
        self.vdd = float(self.fit["vdd"])
        self.duty = float(self.fit["line"].get("duty", 0.5))
        self.thresholds = self.fit["thresholds"]
        self.window = self.fit["lksamp_window"]
        self.trip = float(self.fit["clkmon_trip"])

        self.period = 1 / fref
        self.vddl = self.vdd
        self.rippled = (1, 2)       # halves whose cells see vddl when it is a function of time
        self.temperature_blend = 0.0
        self.comparator_offset = 0.0
        self.delay_offset = None     # optional f(half, t): seconds added to that half

        self.time = 0.0
        self.vc1 = 0.0
        self.vc2 = 0.0
        self.error = 0.0
        self.band, self.pre, self.arm, self.wide = 0, 1, 0, 0
        self.detectors = (Detector(), Detector())
        self.held = [None, None]
        self.dummies = [(0.0, 0.0), (0.0, 0.0)]    # each pump's dummy node, voltage and slope
        self._dummy_times = [0.0, 0.0]
        self.opened = None          # time the presets last opened

        self.record = False
        self.ref_times, self.out_times, self.vc_samples = [], [], []

        self._queue = []
        self._count = 0
        self._now = 0.0
        self._next_ref = 0.0
        self._last_ref = -self.period
        self._recent_refs = []
        self._queued_refs = []
        self._range = 1
        self._early = 0
        self._late = 0

    # CONTROLLER INTERFACE

    def step(self, band, pre, arm, wide=0):
        """One clk_div period: eight reference edges with the controller's outputs held."""
        self.run_edges(EDGES_PER_STEP, band, pre, arm, wide)

    def run_edges(self, count, band, pre, arm, wide=0):
        self._set_controls(band, pre, arm, wide)
        for _ in range(count):
            self._push(self._next_ref, "ref")
            self._queued_refs.append(self._next_ref)
            self._next_ref += self.period
        self._run_until(self._next_ref)
        self.time = self._next_ref

    def outputs(self):
        th = self.thresholds
        mean = (self.vc1 + self.vc2) / 2 + self.comparator_offset
        return {
            "mhi": int(mean > th["mean_high"]),
            "mcen": int(mean > th["mean_centre"]),
            "mlo": int(mean < th["mean_low"]),
            "v1hi": int(self.vc1 > th["node_high"]),
            "v1lo": int(self.vc1 < th["node_low"]),
            "v2hi": int(self.vc2 > th["node_high"]),
            "v2lo": int(self.vc2 < th["node_low"]),
            "early": self._early,
            "late": self._late,
            "rng": self._range,
            "miss": int(self.time - self._last_ref > self.trip),
        }

    def set_fref(self, hz):
        """New reference frequency from the next edge on."""
        self._next_ref += 1 / hz - self.period
        self.period = 1 / hz

    def stop_clock(self, seconds):
        """No reference edges for this long; open detector pulses and leakage move vc."""
        end = self.time + seconds
        self._run_until(end)
        self._next_ref = end
        self.time = end

    def hold(self, vc1=None, vc2=None):
        self.held = [vc1, vc2]
        self._apply_holds()

    def reset_divider(self):
        """Every step starts on a reference edge, so the divider has no phase to reset."""

    # EVENTS

    def _push(self, t, kind, *data):
        self._count += 1
        heapq.heappush(self._queue, (t, self._count, kind, data))

    def _run_until(self, end):
        while self._queue and self._queue[0][0] < end:
            t, _, kind, data = heapq.heappop(self._queue)
            if kind == "ref":
                self._drift(t)
            getattr(self, "_on_" + kind)(t, *data)
        self._drift(end)

    def _on_ref(self, t):
        self._queued_refs.pop(0)
        self._last_ref = t
        self._recent_refs = self._recent_refs[-3:] + [t]
        if self.record:
            self.ref_times.append(t)
            self.vc_samples.append((self.vc1, self.vc2))
        self._pump(1, t, self.detectors[0].reference(t))
        self._push(t, "cell", 0, True, t)
        self._push(t + self.duty * self.period, "cell", 0, False, t)

    def _on_cell(self, t, index, rising, start):
        """An edge enters cell index; its delay follows that half's vc at this moment."""
        half = 1 if index < CELLS // 2 else 2
        leave = t + self._cell_delay(half, t)
        if index == CELLS // 2 - 1:
            self._push(leave, "mid", rising, start)
        elif index == CELLS - 1:
            self._push(leave, "out")
        if rising and index < CELLS - 1:
            self._push(leave, "cell", index + 1, True, start)
        elif not rising and index < CELLS // 2 - 1:
            self._push(leave, "cell", index + 1, False, start)

    def _on_mid(self, t, rising, start):
        if rising:
            self._range = int(t - start < self.duty * self.period)
        else:
            self._push(t + self._tap("inverter", self.vc1), "midb")

    def _on_midb(self, t):
        self._pump(2, t, self.detectors[1].reference(t))

    def _on_out(self, t):
        if self.record:
            self.out_times.append(t)
        refs = self._recent_refs + [self._queued_refs[0] if self._queued_refs else self._next_ref]
        self.error = t - min(refs, key=lambda r: abs(t - r))
        self._early = int(self.error < self.window[0])
        self._late = int(self.error > self.window[1])
        self._pump(1, t, self.detectors[0].feedback(t))
        self._push(t + self._tap("gate", self.vc2), "outm")

    def _on_outm(self, t):
        self._pump(2, t, self.detectors[1].feedback(t))

    # LINE

    def _blend(self, lookup):
        value = lookup(self.tables)
        if self.cold is not None and self.temperature_blend:
            value += self.temperature_blend * (lookup(self.cold) - value)
        return value

    def _cell_delay(self, half, t):
        vc = self.vc1 if half == 1 else self.vc2
        vddl = self.vddl
        if callable(vddl):
            vddl = vddl(t) if half in self.rippled else self.vdd
        delay = self._blend(lambda tables: tables.line.half(half, self.band, vc, vddl))
        if self.delay_offset is not None:
            delay += self.delay_offset(half, t)
        return delay / (CELLS // 2)

    def _tap(self, path, vc):
        return self._blend(lambda tables: getattr(tables.line, path)(self.band, vc))

    # PUMPS AND NODES

    def _pumps(self, tables):
        """Pump tables of the present setting: wide high doubles the reference current."""
        return tables.wide_pumps if self.wide else tables.pumps

    def _node(self, which):
        return self.vc1 if which == 1 else self.vc2

    def _set_node(self, which, vc):
        vc = float(np.clip(vc, 0.0, self.vdd))
        if which == 1:
            self.vc1 = vc
        else:
            self.vc2 = vc
        self._apply_holds()

    def _apply_holds(self):
        if self.pre:
            self.vc1 = self.vc2 = 0.0
        if self.held[0] is not None:
            self.vc1 = float(self.held[0])
        if self.held[1] is not None:
            self.vc2 = float(self.held[1])

        # Under the presets the dummy buffer sits on its floor; behind a held node it has
        # settled to that node.
        for which in (1, 2):
            if self.held[which - 1] is not None:
                self.dummies[which - 1] = (self._node(which), 0.0)
            elif self.pre:
                self.dummies[which - 1] = (self._pumps(self.tables)[which - 1].dummy_floor, 0.0)
            else:
                continue
            self._dummy_times[which - 1] = self._now

    def _capacitance(self, which, vc):
        return self._blend(lambda tables: tables.nodes.capacitance(which, vc))

    def _pump(self, which, t, error):
        """Charge of one completed pulse pair onto its node: the table within its errors, plus
        the charge that the switch nodes carry between vc and a dummy node that lags it, then
        the pump current held for the rest of a longer pulse."""
        if error is None:
            return
        vc = self._node(which)
        pump = self._pumps(self.tables)[which - 1]
        dummy = pump.follow(self.dummies[which - 1], vc, t - self._dummy_times[which - 1])
        self.dummies[which - 1], self._dummy_times[which - 1] = dummy, t
        charge = self._blend(lambda tables: self._pumps(tables)[which - 1].charge(vc, error))
        charge += pump.sharing(vc, dummy)
        if self.opened is not None:
            charge -= pump.release(t - self.opened)
        self._set_node(which, vc + charge / self._capacitance(which, vc))
        errors = pump.errors
        rest = error - np.clip(error, errors[0], errors[-1])
        if rest:
            first = "ref" if rest > 0 else "fb"
            self._integrate(which, abs(rest), lambda tables, v: self._pumps(tables)[which - 1].current(v, first))

    def _integrate(self, which, duration, current):
        steps = max(1, int(np.ceil(duration / DRIFT_STEP)))
        dt = duration / steps
        for _ in range(steps):
            vc = self._node(which)
            amps = self._blend(lambda tables: current(tables, vc))
            self._set_node(which, vc + amps * dt / self._capacitance(which, vc))

    def _drift(self, t):
        """Leakage of both pumps, and the current of a pulse still open, up to time t.

        It runs at reference edges only, because the leakage moves vc by microvolts a period."""
        duration = t - self._now
        if duration <= 0:
            return
        self._now = t
        for which, detector in zip((1, 2), self.detectors):
            pending = detector.pending
            long_pulse = pending is not None and t - pending[1] > self.period

            def current(tables, vc, pending=pending, long_pulse=long_pulse):
                pump = self._pumps(tables)[which - 1]
                amps = pump.leak(vc)
                if long_pulse:
                    amps += pump.current(vc, pending[0])
                return amps

            if long_pulse:
                # A pulse held open past a period (a stopped clock) charges the node as it
                # goes, and its pair then counts only from here.
                detector.pending = (pending[0], t)
            self._integrate(which, duration, current)

    # CONTROLS

    def _set_controls(self, band, pre, arm, wide=0):
        if not 0 <= int(band) < 8:
            raise ValueError(f"band {band} outside 0 to 7")
        # A node let go from a holding source starts settled, so only the presets start a release.
        if self.pre and not pre and self.held == [None, None]:
            self.opened = self._now
        self.band, self.pre, self.arm = int(band), int(bool(pre)), int(bool(arm))
        self.wide = int(bool(wide))
        for detector in self.detectors:
            detector.set_arm(self.arm)
        self._apply_holds()


# RUNS WITH FIXED CONTROLLER OUTPUTS

def run_from(fit, fref, band, vc1, vc2, arm_after, cycles):
    """Presets open at band, vc1 and vc2, detectors armed at the first reference edge after
    arm_after, then cycles reference edges. With vc1 = vc2 = 0 the presets stay closed until
    arm, as in the start-up. Returns per-edge time, pfd1 error (nearest
    feedback edge, + = feedback late), vc1 and vc2, as the transistor loop bench measures them."""
    loop = Loop(fit, fref)
    loop.record = True
    preset = int(vc1 == 0 and vc2 == 0)
    loop.hold(None if preset else vc1, None if preset else vc2)
    loop.run_edges(1, band, preset, 0)
    loop.hold()
    before = max(0, int(np.ceil(arm_after * fref)) - 1)
    if before:
        loop.run_edges(before, band, preset, 0)
    loop.run_edges(cycles, band, 0, 1)

    refs = np.array(loop.ref_times)
    times, errors = measure.phase_errors(refs, np.array(loop.out_times), 1 / fref)
    index = np.searchsorted(refs, times)
    samples = np.array(loop.vc_samples)[index]
    return {"time": times, "error": errors, "vc1": samples[:, 0], "vc2": samples[:, 1]}


def settling_from(fit, fref, band, vc1, vc2, arm_after=4e-9, cycles=150):
    """Model settling time of the pfd1 error after arm, by the loop bench's own measure."""
    run = run_from(fit, fref, band, vc1, vc2, arm_after, cycles)
    return measure.settling_time(run["time"], run["error"], arm_after)


def settle_in_lock(fit, fref, edges=400, below=0.1, wide=0, band=None):
    """A loop armed just below its lock point (in band, else the band nearest the centre) and
    run for some edges, with recording on.

    Both halves start a little short, as they do after the presets: armed with zero error,
    a detector can take the feedback edge of one cycle with the reference edge of the next
    and drive its node to the rail, and so can the cell."""
    band, vc1, vc2 = lock_point(fit, fref, band=band)
    loop = Loop(fit, fref)
    loop.record = True
    loop.hold(max(vc1 - below, 0.0), max(vc2 - below, 0.0))
    loop.run_edges(1, band, 0, 0, wide)
    loop.hold()
    loop.run_edges(edges, band, 0, 1, wide)
    return loop, band


def output_offsets(loop, since):
    """Output edge minus its reference edge plus one period, for reference edges after since."""
    count = len(loop.out_times)
    refs = np.array(loop.ref_times[:count])
    outs = np.array(loop.out_times)
    keep = refs >= since
    return refs[keep], outs[keep] - refs[keep] - loop.period


SETTINGS = ("lock", "wide", "first_order")


def supply_jitter(fit, fref=500e6, ripple_pp=0.02, frequency=2e6, periods=4, setting="lock", halves=(1, 2),
                  band=None):
    """Peak-to-peak output jitter in lock for a sine on vddl, over whole ripple periods after
    the first, which holds the start transient.

    setting is the lock setting, wide (both pump currents doubled) or first_order, the
    conventional loop that the lock setting becomes with vc2 held where it settled. halves
    names the halves of the line whose cells see the ripple, and band, where given, the band of
    the lock point (else the band nearest the centre)."""
    if setting not in SETTINGS:
        raise ValueError(f"setting {setting} is not one of {', '.join(SETTINGS)}")
    wide = int(setting == "wide")
    loop, band = settle_in_lock(fit, fref, wide=wide, band=band)
    loop.rippled = tuple(halves)
    if setting == "first_order":
        loop.hold(vc2=loop.vc2)
    start = loop.time
    nominal = float(loop.vdd)
    loop.vddl = lambda t: nominal + ripple_pp / 2 * np.sin(2 * np.pi * frequency * (t - start))
    loop.run_edges(int(round((periods + 1) / frequency * fref)), band, 0, 1, wide)
    _, offsets = output_offsets(loop, start + 1 / frequency)
    return float(offsets.max() - offsets.min())


def lock_point(fit, fref, band=None):
    """Band and the vc1, vc2 at which both detectors see zero error at fref (vddl nominal)."""
    tables = Tables(load_fit(fit))
    line = tables.line
    period = 1 / fref
    duty = float(load_fit(fit)["line"].get("duty", 0.5))
    vcs = line.vcs
    candidates = []
    for b in ([band] if band is not None else range(len(line.halves[0][0]))):
        second = np.array([line.half(2, b, v, line.nominal) for v in vcs])
        tap = np.array([line.gate(b, v) - line.inverter(b, v) for v in vcs])
        target2 = duty * period - tap
        if not np.all(np.diff(second) > 0):
            continue
        vc2 = float(np.interp(0.0, second - target2, vcs, left=np.nan, right=np.nan))
        first = np.array([line.half(1, b, v, line.nominal) for v in vcs])
        d2 = line.half(2, b, vc2, line.nominal) if np.isfinite(vc2) else np.nan
        vc1 = float(np.interp(period - d2, first, vcs, left=np.nan, right=np.nan))
        if np.isfinite(vc1) and np.isfinite(vc2):
            candidates.append((abs((vc1 + vc2) / 2 - 0.5 * (vcs[0] + vcs[-1])), b, vc1, vc2))
    if not candidates:
        raise ValueError(f"no band locks at {fref / 1e6:.0f} MHz")
    _, b, vc1, vc2 = min(candidates)
    return b, vc1, vc2
