import json
from pathlib import Path

import numpy as np

REQUIRED = {
    "line": ("bands", "vcs", "vddl", "first", "second", "inv_rise", "tg_rise"),
    "pump1": ("vcs", "errors", "charge", "period", "leak"),
    "pump2": ("vcs", "errors", "charge", "period", "leak"),
    "pump1_wide": ("vcs", "errors", "charge", "period", "leak"),
    "pump2_wide": ("vcs", "errors", "charge", "period", "leak"),
    "nodes": ("vcs", "c1", "c2"),
    "thresholds": ("mean_high", "mean_centre", "mean_low", "node_high", "node_low"),
}
DUMMY = ("share", "frequency", "damping", "floor")


def check(fit):
    """Raise ValueError when a table of a fit is missing, misshapen or not finite."""
    for section, keys in REQUIRED.items():
        if section not in fit:
            raise ValueError(f"fit has no {section} table")
        for key in keys:
            if key not in fit[section]:
                raise ValueError(f"fit table {section} has no {key}")
    for key in ("vdd", "lksamp_window", "clkmon_trip"):
        if key not in fit:
            raise ValueError(f"fit has no {key}")
    line = fit["line"]
    shape = (len(line["vddl"]), len(line["bands"]), len(line["vcs"]))
    for key in ("first", "second"):
        table = np.asarray(line[key], dtype=float)
        if table.shape != shape:
            raise ValueError(f"line {key} has shape {table.shape}, expected {shape}")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ValueError(f"line {key} holds a missing or non-positive delay")
    for key in ("inv_rise", "tg_rise"):
        table = np.asarray(line[key], dtype=float)
        if table.shape != shape[1:] or not np.all(np.isfinite(table)):
            raise ValueError(f"line {key} is missing values or has shape {table.shape}")
    for name in ("pump1", "pump2", "pump1_wide", "pump2_wide"):
        pump = fit[name]
        charge = np.asarray(pump["charge"], dtype=float)
        if charge.shape != (len(pump["vcs"]), len(pump["errors"])) or not np.all(np.isfinite(charge)):
            raise ValueError(f"{name} charge table is missing values or has shape {charge.shape}")
        if len(pump["leak"]) != len(pump["vcs"]):
            raise ValueError(f"{name} leak has {len(pump['leak'])} points for {len(pump['vcs'])} vc")
        release = pump.get("release")
        if release is not None:
            values = [release.get(key) for key in ("charge", "end", "width", "rise")]
            if not all(isinstance(v, (int, float)) and np.isfinite(v) for v in values) or values[1] < 0 \
                    or values[2] <= 0 or values[3] < 0:
                raise ValueError(f"{name} release needs a finite charge, an end of 0 or more, a positive "
                                 f"width and a rise of 0 or more")
        dummy = pump.get("dummy")
        if dummy is not None:
            values = [dummy.get(key) for key in DUMMY]
            if not all(isinstance(v, (int, float)) and np.isfinite(v) for v in values):
                raise ValueError(f"{name} dummy needs a finite {', '.join(DUMMY)}")
            if dummy["share"] < 0 or dummy["frequency"] <= 0 or not 0 < dummy["damping"] < 1:
                raise ValueError(f"{name} dummy needs a share of at least 0, a positive frequency and a "
                                 f"damping between 0 and 1")
    nodes = fit["nodes"]
    for key in ("c1", "c2"):
        c = np.asarray(nodes[key], dtype=float)
        if c.shape != (len(nodes["vcs"]),) or not np.all(c > 0):
            raise ValueError(f"node total {key} is missing or not positive")
    return fit


def load_fit(fit):
    """A fit from a path or a dict, checked for every table the model reads."""
    if isinstance(fit, dict):
        data = fit
    else:
        path = Path(fit)
        if not path.is_file():
            raise FileNotFoundError(f"no fit file {path}")
        data = json.loads(path.read_text())
    for key in ("generator", "corner", "sources"):
        if key not in data:
            raise ValueError(f"fit has no {key}")
    check(data)
    if data.get("cold"):
        check(data["cold"])
    return data


class Line:
    """Half-line and tap delays of one fit, looked up by band, vc and vddl."""

    def __init__(self, line):
        self.vcs = np.asarray(line["vcs"], dtype=float)
        self.vddl = np.asarray(line["vddl"], dtype=float)
        self.halves = (np.asarray(line["first"], dtype=float), np.asarray(line["second"], dtype=float))
        self.inv_rise = np.asarray(line["inv_rise"], dtype=float)
        self.tg_rise = np.asarray(line["tg_rise"], dtype=float)
        self.nominal = float(self.vddl[len(self.vddl) // 2])

    def half(self, which, band, vc, vddl):
        """Delay of one half (1 or 2) for a rising edge, linear in vddl between and past the points."""
        rows = self.halves[which - 1][:, band, :]
        if len(self.vddl) == 1 or vddl == self.nominal:
            return float(np.interp(vc, self.vcs, rows[len(self.vddl) // 2]))
        i = int(np.clip(np.searchsorted(self.vddl, vddl) - 1, 0, len(self.vddl) - 2))
        low = np.interp(vc, self.vcs, rows[i])
        high = np.interp(vc, self.vcs, rows[i + 1])
        share = (vddl - self.vddl[i]) / (self.vddl[i + 1] - self.vddl[i])
        return float(low + share * (high - low))

    def inverter(self, band, vc):
        return float(np.interp(vc, self.vcs, self.inv_rise[band]))

    def gate(self, band, vc):
        return float(np.interp(vc, self.vcs, self.tg_rise[band]))


def release_shape(elapsed, end, width, rise):
    """Shape of a pump's shortfall against the time since the presets opened: it builds up
    linearly over rise (at once for a rise of 0), holds while the matching loop and the dummy
    buffer catch up with vc, and ends near end over about width."""
    elapsed = np.asarray(elapsed, dtype=float)
    build = 1.0 if rise == 0 else np.minimum(elapsed / rise, 1.0)
    return build / (1 + np.exp(np.clip((elapsed - end) / width, -700, 700)))


class Pump:
    """Charge per cycle of one detector and pump into its node, against vc and phase error.

    The error is the feedback edge minus the reference edge. Beyond the table the pulse
    adds the pump current at the table's end, which is the slope of its last two points.
    """

    def __init__(self, pump):
        self.vcs = np.asarray(pump["vcs"], dtype=float)
        self.errors = np.asarray(pump["errors"], dtype=float)
        self.charge_table = np.asarray(pump["charge"], dtype=float)
        self.period = float(pump["period"])
        self.leak_table = np.asarray(pump["leak"], dtype=float)
        step = self.errors[-1] - self.errors[-2], self.errors[1] - self.errors[0]
        self.late_current = (self.charge_table[:, -1] - self.charge_table[:, -2]) / step[0]
        self.early_current = -(self.charge_table[:, 1] - self.charge_table[:, 0]) / step[1]
        dummy = pump.get("dummy") or {}
        self.share = float(dummy.get("share", 0.0))
        self.dummy_frequency = float(dummy.get("frequency", 1.0))
        self.dummy_damping = float(dummy.get("damping", 0.5))
        self.dummy_floor = float(dummy.get("floor", 0.0))
        release = pump.get("release") or {}
        self.release_charge = float(release.get("charge", 0.0))
        self.release_end = float(release.get("end", 0.0))
        self.release_width = float(release.get("width", 1.0))
        self.release_rise = float(release.get("rise", 0.0))

    def _row(self, vc):
        i = int(np.clip(np.searchsorted(self.vcs, vc) - 1, 0, len(self.vcs) - 2))
        share = float(np.clip((vc - self.vcs[i]) / (self.vcs[i + 1] - self.vcs[i]), 0.0, 1.0))
        return i, share

    def charge(self, vc, error):
        """Charge of one pulse pair, less the leakage that the bench's cycle held."""
        i, share = self._row(vc)
        error = float(np.clip(error, self.errors[0], self.errors[-1]))
        low = np.interp(error, self.errors, self.charge_table[i])
        high = np.interp(error, self.errors, self.charge_table[i + 1])
        return float(low + share * (high - low)) - self.leak(vc) * self.period

    def current(self, vc, first):
        """Pump current while one pulse is held open: first = 'ref' lowers vc, 'fb' raises it."""
        table = self.late_current if first == "ref" else self.early_current
        return float(np.interp(vc, self.vcs, table))

    def leak(self, vc):
        return float(np.interp(vc, self.vcs, self.leak_table))

    def follow(self, dummy, vc, elapsed):
        """Dummy node voltage and slope after elapsed seconds of following a constant vc.

        The dummy buffer is a second-order follower: its deviation x from vc obeys
        x'' + 2 z w x' + w^2 x = 0."""
        level, slope = dummy
        w, z = self.dummy_frequency, self.dummy_damping
        sigma, ring = z * w, w * np.sqrt(1 - z * z)
        x0 = level - vc
        a, b = x0, (slope + sigma * x0) / ring
        decay = np.exp(-sigma * elapsed)
        c, s = np.cos(ring * elapsed), np.sin(ring * elapsed)
        x = decay * (a * c + b * s)
        v = decay * ((ring * b - sigma * a) * c - (sigma * b + ring * a) * s)
        return vc + float(x), float(v)

    def release(self, elapsed):
        """Charge a cycle lost elapsed seconds after the presets open, while the matching loop
        and the dummy buffer recover from the state the presets left them in."""
        return self.release_charge * float(release_shape(elapsed, self.release_end, self.release_width,
                                                         self.release_rise))

    def sharing(self, vc, dummy):
        """Charge into vc a cycle from the switch nodes, which swing between vc and dummy."""
        return self.share * (dummy[0] - vc)


class Nodes:
    def __init__(self, nodes):
        self.vcs = np.asarray(nodes["vcs"], dtype=float)
        self.totals = (np.asarray(nodes["c1"], dtype=float), np.asarray(nodes["c2"], dtype=float))

    def capacitance(self, which, vc):
        return float(np.interp(vc, self.vcs, self.totals[which - 1]))


class Tables:
    def __init__(self, fit):
        check(fit)
        self.line = Line(fit["line"])
        self.pumps = (Pump(fit["pump1"]), Pump(fit["pump2"]))
        self.wide_pumps = (Pump(fit["pump1_wide"]), Pump(fit["pump2_wide"]))
        self.nodes = Nodes(fit["nodes"])


# SYNTHETIC LINEAR FIT

def linear_fit(fref=500e6, wn1=4.4e7, wn2=8.9e7, gain=300e-12, current=240e-6, band_step=0.36,
               supply_sensitivity=-1.0, tap=60e-12, duty=0.5, vdd=1.8):
    """A fit with straight-line tables: each half is T/2 at vc 0.9 V in band 3 and rises by
    gain seconds a volt, the pumps give -current * error a cycle, and the node totals are
    chosen so that Fref * Ip * K / C gives wn1 and wn2. supply_sensitivity is the relative
    change of delay a volt of vddl."""
    period = 1 / fref
    vcs = np.round(np.arange(0.0, 1.801, 0.1), 3)
    bands = np.arange(8)
    vddl = np.array([vdd - 0.03, vdd, vdd + 0.03])
    half = period / 2 + gain * (vcs[None, :] - 0.9) + gain * band_step * (bands[:, None] - 3)
    scale = 1 + supply_sensitivity * (vddl - vdd)
    halves = scale[:, None, None] * half[None, :, :]
    errors = np.array([-300, -200, -100, -50, -20, 0, 20, 50, 100, 200, 300]) * 1e-12
    pump = {"vcs": vcs.tolist(), "errors": errors.tolist(),
            "charge": (-current * errors[None, :] * np.ones((len(vcs), 1))).tolist(),
            "period": 2e-9, "leak": [0.0] * len(vcs)}
    wide = dict(pump, charge=(2 * np.asarray(pump["charge"])).tolist())
    c1 = fref * current * gain / wn1
    c2 = fref * current * gain / wn2
    return {
        "generator": "model.tables.linear_fit",
        "corner": "linear",
        "sources": {},
        "vdd": vdd,
        "line": {"bands": bands.tolist(), "vcs": vcs.tolist(), "vddl": vddl.tolist(),
                 "first": halves.tolist(), "second": halves.tolist(),
                 "inv_rise": np.full((8, len(vcs)), tap).tolist(),
                 "tg_rise": np.full((8, len(vcs)), tap).tolist(), "duty": duty},
        "pump1": pump,
        "pump2": dict(pump),
        "pump1_wide": wide,
        "pump2_wide": dict(wide),
        "nodes": {"vcs": [0.0, 1.8], "c1": [c1, c1], "c2": [c2, c2]},
        "thresholds": {"mean_high": 13 / 18 * vdd, "mean_centre": 11 / 18 * vdd, "mean_low": 5 / 18 * vdd,
                       "node_high": 14 / 18 * vdd, "node_low": 4 / 18 * vdd},
        "lksamp_window": [-60e-12, 60e-12],
        "clkmon_trip": 22.5e-9,
    }
