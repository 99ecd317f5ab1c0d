import re

import numpy as np
import pytest

from scripts import load
from sim.pump import EXTRAS, PERIOD, widths

bench = load("pump_budget")


def sweep(up=224e-6, dn=220e-6, bump=None, vdd=1.8):
    """A DC sweep with flat up and dn currents, and one vc where dn is raised by bump."""
    vc = np.round(np.arange(0.0, vdd + 0.2 + 1e-9, 0.1), 3)
    iup, idn = np.full(vc.size, up), np.full(vc.size, dn)
    if bump:
        idn[np.isclose(vc, bump[0])] *= bump[1]
    return {"vc": vc, "up": iup, "dn": idn}


# CELLS

def test_candidate_pump_replaces_the_cell(tmp_path):
    cells = ".subckt bias a b\nr1 a b 1\n.ends bias\n.subckt cpump up dn\nr1 up dn 1\n.ends cpump\n"
    candidate = tmp_path / "cpump.spice"
    candidate.write_text(".subckt cpump up dn\nr1 up dn 2\n.ends cpump\n.subckt helper a\n.ends helper\n")
    text = bench.pump_cells(cells, candidate)
    assert "r1 up dn 2" in text and "r1 up dn 1" not in text
    assert ".subckt helper" in text and ".subckt bias" in text
    assert bench.pump_cells(cells) == cells


def test_candidate_without_a_pump_or_netlist_without_bias_fails(tmp_path):
    cells = ".subckt bias a b\n.ends bias\n.subckt cpump up dn\n.ends cpump\n"
    candidate = tmp_path / "other.spice"
    candidate.write_text(".subckt pfd a b\n.ends pfd\n")
    with pytest.raises(bench.BudgetError):
        bench.pump_cells(cells, candidate)
    with pytest.raises(bench.BudgetError):
        bench.pump_cells(".subckt cpump up dn\n.ends cpump\n")
    with pytest.raises(FileNotFoundError):
        bench.pump_cells(cells, tmp_path / "missing.spice")


def test_bench_exits_non_zero_on_a_candidate_without_a_pump(tmp_path, capsys, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    candidate = tmp_path / "other.spice"
    candidate.write_text(".subckt pfd a b\n.ends pfd\n")
    assert bench.main(["--cell", str(candidate), "--work", str(tmp_path / "run")]) == 1
    assert "no cpump" in capsys.readouterr().err


# STATIC CURRENTS

def test_static_row_known_currents():
    row = bench.static_row(sweep(up=230e-6, dn=220e-6), 1.8)
    assert row["ip"] == pytest.approx(225e-6)
    assert row["mismatch_pct"] == pytest.approx(100 * 10 / 225)


def test_static_row_counts_only_the_window():
    assert bench.static_row(sweep(bump=(0.3, 1.5)), 1.8)["mismatch_pct"] == pytest.approx(100 * 4 / 222)
    row = bench.static_row(sweep(bump=(1.4, 1.5)), 1.8)
    assert row["mismatch_vc"] == pytest.approx(1.4)


@pytest.mark.parametrize("value", [np.nan, -1e-6, 0.0])
def test_static_row_fails_on_garbled_currents(value):
    data = sweep()
    data["dn"][8] = value
    with pytest.raises(bench.BudgetError):
        bench.static_row(data, 1.8)


def test_static_row_fails_on_a_short_sweep():
    data = {key: value[:15] for key, value in sweep().items()}
    with pytest.raises(ValueError):
        bench.static_row(data, 1.8)


def fake_run(columns):
    """A stand-in for spice.run that writes every wrdata file of a deck from columns(name,
    probe, alters, deck), with alters the deck's alter values before that wrdata."""
    def run(deck, work, name):
        alters = {}
        for line in deck.splitlines():
            match = re.match(r"alter (\S+) dc = (\S+)", line)
            if match:
                alters[match.group(1)] = float(match.group(2))
            match = re.match(r"wrdata (\S+)\.txt (.*)", line)
            if match:
                file = match.group(1)
                found = [columns(file, None, alters, deck)] + [columns(file, probe, alters, deck)
                                                               for probe in match.group(2).split()]
                with open(f"{work}/{file}.txt", "w") as f:
                    f.write(" ".join(name for name, _ in found) + "\n")
                    np.savetxt(f, np.array([data for _, data in found]).T)
        return ""
    return run


def test_static_currents_take_the_meter_signs(tmp_path, monkeypatch):
    vc = np.round(np.arange(0.0, 2.0 + 1e-9, 0.1), 3)

    def columns(file, probe, alters, deck):
        if probe is None:
            return "v-sweep", vc
        scale = 2 if "wide" in file else 1
        # the meter reads current from vc into the pump: negative with up held
        current = {"i(vm1)": 220e-6, "i(vm2)": 230e-6}[probe] * scale
        return probe, np.full(vc.size, -current if file.endswith("_up") else current)

    monkeypatch.setattr(bench.spice, "run", fake_run(columns))
    found = bench.static_currents("", "", tmp_path, 1.8)
    assert set(found) == {(s, p) for s in bench.SETTINGS for p in bench.PUMPS}
    assert found[("lock", 1)]["up"][5] == pytest.approx(220e-6)
    assert found[("lock", 2)]["dn"][5] == pytest.approx(230e-6)
    assert found[("wide", 2)]["up"][5] == pytest.approx(460e-6)


# STEADY CHARGE AND DUMMY

def steady_record(charge, offset, vc=0.9, cycles=bench.CYCLES, step=20e-12):
    """Constant current that carries charge a period, and dummy at vc + offset with a ripple
    that averages to zero over each cycle."""
    time = np.arange(0, (cycles + 0.25) * PERIOD + step / 2, step)
    current = np.full(time.size, charge / PERIOD)
    dummy = vc + offset + 1e-3 * np.sin(2 * np.pi * (time - 0.25e-9) / PERIOD)
    return time, current, dummy


def test_steady_pump_known_charge_and_offset():
    found = bench.steady_pump(*steady_record(-3.4e-15, -2.7e-3), 0.9)
    assert found["charge"] == pytest.approx(-3.4e-15, rel=1e-6, abs=0)
    assert found["spread"] == pytest.approx(0.0, abs=1e-20)
    assert found["offset"] == pytest.approx(-2.7e-3, abs=1e-6)
    assert found["swing"] == pytest.approx(0.0, abs=1e-6)


def test_steady_pump_swing_of_a_drifting_dummy():
    time, current, dummy = steady_record(-3.4e-15, 0.0)
    # 1 mV a cycle, so the last 16 cycle means span 15 mV about a mean 7.5 mV under the end
    drift = dummy + 1e-3 * (time - 0.25e-9) / PERIOD
    found = bench.steady_pump(time, current, drift, 0.9)
    assert found["swing"] == pytest.approx(15e-3, rel=1e-3)
    assert found["offset"] == pytest.approx(1e-3 * (bench.CYCLES - 8), rel=1e-3)


def test_steady_pump_fails_unsettled_short_or_garbled():
    time, current, dummy = steady_record(-3.4e-15, 0.0)
    wander = current * (1 + 0.5 * np.sin(2 * np.pi * time / (8 * PERIOD)))
    with pytest.raises(ValueError):
        bench.steady_pump(time, wander, dummy, 0.9)
    with pytest.raises(ValueError):
        bench.steady_pump(*steady_record(-3.4e-15, 0.0, cycles=10), 0.9)
    with pytest.raises(ValueError):
        bench.steady_pump(time, current[:-1], dummy, 0.9)
    dummy[500] = np.nan
    with pytest.raises(ValueError):
        bench.steady_pump(time, current, dummy, 0.9)


# GAIN

def gain_charges(gains, zero=-3e-15):
    """Charges at +-10 ps that give each (setting, pump, vc) its gain (A)."""
    out = {}
    for key, gain in gains.items():
        out[(*key, +1)] = zero + gain * bench.GAIN_ERROR
        out[(*key, -1)] = zero - gain * bench.GAIN_ERROR
    return out


def test_gain_known_answer():
    assert bench.small_signal_gain(2e-15, -2.8e-15) == pytest.approx(240e-6)
    gains = {("lock", 1, 0.9): 220e-6, ("lock", 2, 0.9): 200e-6}
    currents = {("lock", 1): 200e-6, ("lock", 2): 200e-6}
    figures = bench.gain_figures(gain_charges(gains), currents, ("lock",), (0.9,))
    assert figures["gain_error_pct"] == pytest.approx(10.0)
    assert figures["gain_error_at"] == ("lock", 1, 0.9)
    assert figures["gain_spread_pct"] == pytest.approx(100 * 20 / 210)


@pytest.mark.parametrize("low, high", [(0.5, 1.3), (1.3, 0.5)])
def test_gain_picks_the_worst_in_either_order(low, high):
    gains = {("lock", 1, low): 230e-6, ("lock", 1, high): 166e-6, ("lock", 2, low): 200e-6,
             ("lock", 2, high): 200e-6}
    figures = bench.gain_figures(gain_charges(gains), {("lock", 1): 200e-6, ("lock", 2): 200e-6}, ("lock",),
                                 (low, high))
    assert figures["gain_error_pct"] == pytest.approx(17.0)
    assert figures["gain_error_at"] == ("lock", 1, high)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_gain_holds_each_pump_to_its_own_ip(first, second):
    gains = {("lock", first, 0.9): 200e-6, ("lock", second, 0.9): 220e-6}
    currents = {("lock", first): 200e-6, ("lock", second): 250e-6}
    figures = bench.gain_figures(gain_charges(gains), currents, ("lock",), (0.9,))
    assert figures["gain_error_pct"] == pytest.approx(12.0)
    assert figures["gain_error_at"] == ("lock", second, 0.9)


def test_gain_spread_stays_within_one_setting():
    gains = {("lock", 1, 0.5): 200e-6, ("lock", 2, 0.5): 204e-6, ("wide", 1, 0.5): 400e-6,
             ("wide", 2, 0.5): 440e-6}
    currents = {("lock", 1): 200e-6, ("lock", 2): 200e-6, ("wide", 1): 420e-6, ("wide", 2): 420e-6}
    figures = bench.gain_figures(gain_charges(gains), currents, vcs=(0.5,))
    assert figures["gain_spread_pct"] == pytest.approx(100 * 40 / 420)
    assert figures["gain_spread_at"] == "wide"


def test_gain_fails_on_a_swapped_missing_or_garbled_input():
    currents = {("lock", 1): 200e-6, ("lock", 2): 200e-6}
    charges = gain_charges({("lock", 1, 0.9): 200e-6, ("lock", 2, 0.9): 200e-6})

    def figures(charges=charges, currents=currents, settings=("lock",)):
        return bench.gain_figures(charges, currents, settings, (0.9,))

    assert figures()["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    swapped = {key[:3] + (-key[3],): value for key, value in charges.items()}
    with pytest.raises(bench.BudgetError):
        figures(charges=swapped)
    for key in charges:
        with pytest.raises(bench.BudgetError):
            figures(charges={k: v for k, v in charges.items() if k != key})
    with pytest.raises(bench.BudgetError):
        figures(currents={("lock", 1): 200e-6, ("lock", 2): 0.0})
    with pytest.raises(bench.BudgetError):
        figures(currents={("lock", 1): 200e-6})
    with pytest.raises(bench.BudgetError):
        figures(charges={**charges, ("lock", 2, 0.9, 1): np.nan})
    with pytest.raises(bench.BudgetError):
        figures(settings=("lock", "wide"))
    with pytest.raises(bench.BudgetError):
        bench.gain_figures(charges, currents, ("lock",), (0.9, 1.1))


# LONE PULSES

def test_lone_mismatch_known_answer():
    assert bench.lone_mismatch(-3e-15, 1.4e-15, -7e-15) == pytest.approx(100 * 0.4 / 4.2)


@pytest.mark.parametrize("lock, up, dn", [(0.0, -4e-15, -4e-15), (0.0, 4e-15, 4e-15), (0.0, np.nan, -4e-15)])
def test_lone_mismatch_fails_on_swapped_or_missing_pulses(lock, up, dn):
    with pytest.raises(bench.BudgetError):
        bench.lone_mismatch(lock, up, dn)


def lone_charges(rows):
    out = {}
    for key, (up, dn) in rows.items():
        out[(*key, "lock")] = -1e-15
        out[(*key, "up")] = -1e-15 + up
        out[(*key, "dn")] = -1e-15 - dn
    return out


@pytest.mark.parametrize("worse, better", [(0.4, 1.4), (1.4, 0.4)])
def test_pulse_mismatch_picks_the_worst_in_either_order(worse, better):
    rows = {("lock", worse, 20e-12): (4.8e-15, 4.0e-15), ("lock", better, 20e-12): (4.4e-15, 4.0e-15),
            ("wide", worse, 20e-12): (4.0e-15, 4.0e-15), ("wide", better, 20e-12): (4.1e-15, 4.0e-15)}
    figures = bench.pulse_figures(lone_charges(rows), vcs=(worse, better), extras=(20e-12,))
    assert figures["pulse_mismatch_pct"] == pytest.approx(100 * 0.8 / 4.4)
    assert figures["pulse_mismatch_at"] == ("lock", worse, 20e-12)


def test_pulse_mismatch_fails_on_a_missing_case():
    charges = lone_charges({("lock", 0.9, 20e-12): (4e-15, 4e-15)})
    assert bench.pulse_figures(charges, ("lock",), (0.9,), (20e-12,))["pulse_mismatch_pct"] == pytest.approx(0.0)
    with pytest.raises(bench.BudgetError):
        bench.pulse_figures(charges, ("lock", "wide"), (0.9,), (20e-12,))
    with pytest.raises(bench.BudgetError):
        bench.pulse_figures(charges, ("lock",), (0.9,), (20e-12, 40e-12))
    del charges[("lock", 0.9, 20e-12, "dn")]
    with pytest.raises(bench.BudgetError):
        bench.pulse_figures(charges, ("lock",), (0.9,), (20e-12,))
    with pytest.raises(bench.BudgetError):
        bench.pulse_figures({})


# DUMMY OFFSET AND RAILS

def offsets(vdd=1.8, value=1e-3, changes=None, settings=("lock", "wide")):
    """Dummy offsets on the good side near both rails and value inside the window."""
    out = {}
    for setting in settings:
        for vc in bench.offset_points(vdd):
            near_top = vc > 1.5
            near_vss = vc <= 0.1
            out[(setting, vc)] = -0.05 if near_top else 0.05 if near_vss else value
    out.update(changes or {})
    return out


def test_offset_points_cover_the_grid_and_both_rails():
    points = bench.offset_points(1.71)
    assert points[:3] == (0.0, 0.05, 0.1)
    assert points[-3:] == (1.61, 1.71, 1.81)
    assert set(bench.OFFSET_VCS) <= set(points)
    assert len(points) == 18


def test_offset_known_answer():
    figures = bench.offset_figures(offsets(changes={("wide", 0.9): -4.5e-3}), 1.8)
    assert figures["dummy_offset_mv"] == pytest.approx(4.5)
    assert figures["dummy_offset_at"] == ("wide", 0.9)
    assert figures["dummy_far_side_points"] == 0


@pytest.mark.parametrize("first, second", [(0.3, 1.4), (1.4, 0.3)])
def test_offset_picks_the_worst_in_either_order(first, second):
    changes = {("lock", first): 6e-3, ("lock", second): -8e-3}
    figures = bench.offset_figures(offsets(changes=changes), 1.8)
    assert figures["dummy_offset_mv"] == pytest.approx(8.0)
    assert figures["dummy_offset_at"] == ("lock", second)


def test_offset_leaves_out_the_rail_points():
    # the rail points lie 50 mV off, on the good side, and do not count as offset
    assert bench.offset_figures(offsets(), 1.8)["dummy_offset_mv"] == pytest.approx(1.0)


def test_far_side_counts_one_sided_near_each_rail():
    changes = {("lock", 1.7): 2e-3, ("wide", 1.9): 1e-4, ("lock", 0.0): -1e-3, ("wide", 0.05): -0.02,
               ("lock", 0.1): 0.3}
    figures = bench.offset_figures(offsets(changes=changes), 1.8)
    assert figures["dummy_far_side_points"] == 4
    assert sorted(figures["far_side"]) == [("lock", 0.0), ("lock", 1.7), ("wide", 0.05), ("wide", 1.9)]


def test_far_side_follows_the_corner_supply():
    figures = bench.offset_figures(offsets(vdd=1.71, changes={("lock", 1.81): 1e-3}), 1.71)
    assert figures["far_side"] == [("lock", 1.81)]


@pytest.mark.parametrize("drop", [("lock", 0.7), ("wide", 1.9), ("lock", 0.05)])
def test_offset_fails_on_a_missing_point(drop):
    data = offsets()
    del data[drop]
    with pytest.raises(bench.BudgetError):
        bench.offset_figures(data, 1.8)


def test_offset_fails_on_garbled_input():
    with pytest.raises(bench.BudgetError):
        bench.offset_figures(offsets(changes={("lock", 0.5): np.nan}), 1.8)
    with pytest.raises(bench.BudgetError):
        bench.offset_figures({}, 1.8)
    with pytest.raises(bench.BudgetError):
        bench.offset_figures(offsets(), 1.71)
    with pytest.raises(bench.BudgetError):
        bench.offset_figures(offsets(settings=("lock",)), 1.8)


# DC MISMATCH

@pytest.mark.parametrize("order", [1, -1])
def test_dc_mismatch_picks_the_worst_in_either_order(order):
    rows = {("lock", 1): bench.static_row(sweep(bump=(0.6, 1.03)), 1.8),
            ("lock", 2): bench.static_row(sweep(), 1.8),
            ("wide", 1): bench.static_row(sweep(), 1.8),
            ("wide", 2): bench.static_row(sweep(bump=(1.2, 1.06)), 1.8)}
    rows = dict(list(rows.items())[::order])
    figures = bench.dc_figures(rows)
    assert figures["dc_mismatch_pct"] == pytest.approx(rows[("wide", 2)]["mismatch_pct"])
    assert figures["dc_mismatch_at"] == ("wide", 2, pytest.approx(1.2))
    with pytest.raises(bench.BudgetError):
        bench.dc_figures({key: row for key, row in rows.items() if key != ("lock", 2)})
    with pytest.raises(bench.BudgetError):
        bench.dc_figures({})


# HEADROOM

def up_sweep(mid=200e-6, slope=-8e-6, dn=210e-6, top=2.0):
    """Up current flat to vc 0.9 V and sloping by slope (A/V) above it, with a flat dn beside it."""
    vc = np.round(np.arange(0.0, top + 1e-9, 0.1), 3)
    iup = mid + slope * np.clip(vc - 0.9, 0, None)
    return {"vc": vc, "up": iup, "dn": np.full(vc.size, dn)}


def test_headroom_known_answer():
    row = bench.headroom_row(up_sweep())
    assert row["mid_ua"] == pytest.approx(200.0)
    assert row["top_ua"] == pytest.approx(196.0)
    assert row["headroom_pct"] == pytest.approx(2.0)
    # a rising up current is a negative shortfall, and dn plays no part
    assert bench.headroom_row(up_sweep(slope=4e-6, dn=100e-6))["headroom_pct"] == pytest.approx(-1.0)


def headroom_sweeps(slopes):
    return {key: up_sweep(slope=slope) for key, slope in slopes.items()}


@pytest.mark.parametrize("first, second", [(-6e-6, -12e-6), (-12e-6, -6e-6)])
def test_headroom_picks_the_largest_in_either_order(first, second):
    slopes = {("lock", 1): first, ("lock", 2): 0.0, ("wide", 1): 2e-6, ("wide", 2): second}
    figures = bench.headroom_figures(headroom_sweeps(slopes))
    assert figures["headroom_pct"] == pytest.approx(3.0)
    assert figures["headroom_at"] == (("lock", 1) if first < second else ("wide", 2))


def test_headroom_keeps_the_sign_of_the_largest():
    slopes = {("lock", 1): 2e-6, ("lock", 2): 8e-6, ("wide", 1): 12e-6, ("wide", 2): 4e-6}
    figures = bench.headroom_figures(headroom_sweeps(slopes))
    assert figures["headroom_pct"] == pytest.approx(-0.5)
    assert figures["headroom_at"] == ("lock", 1)


def test_headroom_fails_on_a_missing_or_garbled_sweep():
    slopes = {(s, p): -4e-6 for s in bench.SETTINGS for p in bench.PUMPS}
    assert bench.headroom_figures(headroom_sweeps(slopes))["headroom_pct"] == pytest.approx(1.0)
    with pytest.raises(bench.BudgetError):
        bench.headroom_figures({key: value for key, value in headroom_sweeps(slopes).items() if key[0] != "wide"})
    with pytest.raises(bench.BudgetError):
        bench.headroom_figures(headroom_sweeps(slopes), ("lock", "fast"))
    garbled = [up_sweep(), up_sweep(), up_sweep(top=1.3), up_sweep(mid=0.0, slope=0.0)]
    garbled[0]["up"][9] = np.nan
    garbled[1]["up"] = garbled[1]["up"][:-1]
    for sweep in garbled:
        with pytest.raises(bench.BudgetError):
            bench.headroom_row(sweep)


# ZERO-ERROR CHARGE

def lock_charges(changes=None, value=0.3e-15, settings=("lock", "wide")):
    out = {(s, p, vc): value for s in settings for p in bench.PUMPS for vc in bench.VC_PULSED}
    out.update(changes or {})
    return out


def test_zero_error_charge_known_answer():
    figures = bench.zero_error_figures(lock_charges({("wide", 2, 1.4): -0.8e-15}))
    assert figures["zero_error_charge_fc"] == pytest.approx(0.8)
    assert figures["zero_error_charge_signed_fc"] == pytest.approx(-0.8)
    assert figures["zero_error_charge_at"] == ("wide", 2, 1.4)
    assert bench.zero_error_figures(lock_charges())["zero_error_charge_signed_fc"] == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(0.6e-15, -0.9e-15), (-0.9e-15, 0.6e-15)])
def test_zero_error_charge_picks_the_largest_magnitude_in_either_order(first, second):
    figures = bench.zero_error_figures(lock_charges({("lock", 1, 0.4): first, ("lock", 2, 0.4): second}))
    assert figures["zero_error_charge_fc"] == pytest.approx(0.9)
    assert figures["zero_error_charge_signed_fc"] == pytest.approx(-0.9)
    assert figures["zero_error_charge_at"] == ("lock", 1 if first < 0 else 2, 0.4)


def test_zero_error_charge_fails_on_a_missing_or_garbled_charge():
    with pytest.raises(bench.BudgetError):
        bench.zero_error_figures(lock_charges(settings=("lock",)))
    with pytest.raises(bench.BudgetError):
        bench.zero_error_figures({key: value for key, value in lock_charges().items() if key[2] != 0.9})
    with pytest.raises(bench.BudgetError):
        bench.zero_error_figures(lock_charges({("lock", 2, 0.9): np.nan}))


# SWITCH NODES

def node_record(bumps, cycles=4, step=10e-12):
    """ps near vdd with a dip of bumps[k] volts in cycle k, each cycle from 0.25 ns on."""
    time = np.arange(0, (cycles + 0.25) * PERIOD + step / 2, step)
    voltage = np.full(time.size, 1.7)
    for k, bump in enumerate(bumps):
        start = 0.25e-9 + k * PERIOD
        voltage[(time > start + 0.5e-9) & (time < start + 0.7e-9)] -= bump
    return time, voltage


def test_last_cycle_swing_reads_only_the_last_cycle():
    assert bench.last_cycle_swing(*node_record([0.08, 0.05, 0.06, 0.012])) == pytest.approx(0.012)
    time, voltage = node_record([0.0] * 4)
    # a ramp over the last cycle alone: the ends come from the record between samples
    ramp = voltage + 0.02 * np.clip((time - 6.25e-9) / PERIOD, 0, None)
    assert bench.last_cycle_swing(time, ramp) == pytest.approx(0.02)


def test_last_cycle_swing_fails_on_a_garbled_record():
    time, voltage = node_record([0.01] * 4)
    with pytest.raises(ValueError):
        bench.last_cycle_swing(time, voltage[:-1])
    with pytest.raises(ValueError):
        bench.last_cycle_swing(time[:100], voltage[:100])
    voltage[-3] = np.nan
    with pytest.raises(ValueError):
        bench.last_cycle_swing(time, voltage)


def node_swings(changes=None, ps=10e-3, ns=8e-3, settings=("lock", "wide")):
    out = {(node, s, p, vc): {"ps": ps, "ns": ns}[node]
           for node in bench.SWITCH_NODES for s in settings for p in bench.PUMPS for vc in bench.VC_PULSED}
    out.update(changes or {})
    return out


def test_switch_node_swing_known_answer():
    figures = bench.switch_node_figures(node_swings({("ns", "wide", 1, 0.4): 17e-3}))
    assert figures["switch_node_swing_mv"] == pytest.approx(17.0)
    assert figures["switch_node_swing_at"] == ("ns", "wide", 1, 0.4)
    assert figures["largest"]["ps"] == (pytest.approx(10.0), ("ps", "lock", 1, 0.4))


@pytest.mark.parametrize("ps, ns", [(14e-3, 11e-3), (11e-3, 14e-3)])
def test_switch_node_swing_picks_the_largest_node_in_either_order(ps, ns):
    changes = {("ps", "lock", 2, 1.4): ps, ("ns", "wide", 2, 0.9): ns}
    figures = bench.switch_node_figures(node_swings(changes, ps=3e-3, ns=3e-3))
    assert figures["switch_node_swing_mv"] == pytest.approx(14.0)
    assert figures["switch_node_swing_at"] == (("ps", "lock", 2, 1.4) if ps > ns else ("ns", "wide", 2, 0.9))
    assert figures["largest"]["ps"][0] == pytest.approx(1e3 * ps)
    assert figures["largest"]["ns"][0] == pytest.approx(1e3 * ns)


def test_switch_node_swing_fails_on_a_missing_or_garbled_swing():
    with pytest.raises(bench.BudgetError):
        bench.switch_node_figures(node_swings(settings=("lock",)))
    with pytest.raises(bench.BudgetError):
        bench.switch_node_figures({key: value for key, value in node_swings().items() if key[0] != "ns"})
    for value in (np.nan, -1e-3):
        with pytest.raises(bench.BudgetError):
            bench.switch_node_figures(node_swings({("ps", "lock", 1, 0.9): value}))


# DECKS AND THEIR RECORDS

def test_transient_deck_runs_every_pump_in_both_settings():
    pairs = [(widths(10e-12), widths(10e-12))]
    runs = [("a", "lock", {"0_1": 0.5, "0_2": 0.7}), ("b", "wide", {"0_1": 0.9, "0_2": 1.1})]
    deck = bench.transient_deck("* header", "* cells", 1.8, pairs, runs, "test")
    assert deck.count(" cpump\n") == 2 and deck.count(" bias\n") == 1
    assert "alter vwide dc = 0\n" in deck and "alter vwide dc = 1.8\n" in deck
    assert "alter vhold0_2 dc = 1.1" in deck
    assert "chgtol=1e-16" in deck
    assert "pulse(0 {vdd} 5e-10 30p 30p 1.6e-10" in deck
    with pytest.raises(bench.BudgetError):
        bench.transient_deck("", "", 1.8, pairs, [("a", "lock", {"0_1": 0.5})], "test")
    assert ".ps)" not in deck and ".ns)" not in deck


def test_transient_deck_writes_the_switch_nodes_of_the_named_pumps():
    pairs = [(widths(0.0), widths(0.0))] * 2
    runs = [("a", "lock", {"0_1": 0.4, "0_2": 0.4, "1_1": 0.9, "1_2": 0.9})]
    deck = bench.transient_deck("", "", 1.8, pairs, runs, "test", nodes=["0_2", "1_1"])
    probes = re.search(r"^wrdata a\.txt (.*)$", deck, re.M).group(1).split()
    assert [probe for probe in probes if probe.endswith(("ps)", "ns)"))] == [
        "v(xcp0_2.ps)", "v(xcp0_2.ns)", "v(xcp1_1.ps)", "v(xcp1_1.ns)"]
    with pytest.raises(bench.BudgetError):
        bench.transient_deck("", "", 1.8, pairs, runs, "test", nodes=["2_1"])


def pulse_widths(deck):
    """Up and dn pulse widths of each pump id in a transient deck."""
    widths = {}
    pattern = r"^v(up|dn)(\d+_\d) \S+ 0 pulse\(0 \{vdd\} \S+ 30p 30p (\S+) "
    for side, pump, width in re.findall(pattern, deck, re.M):
        widths.setdefault(pump, {})[side] = float(width)
    return widths


def pulse_case_columns(ip):
    """Columns of a transient record: dummy 2 mV above its held vc, and the current of a pump
    that carries ip(file, pump) times its up width less its dn width a period, with 0.1 fC/V
    on top."""
    time = np.arange(0, (bench.CYCLES + 0.25) * PERIOD + 10e-12, 20e-12)

    def columns(file, probe, alters, deck):
        if probe is None:
            return "time", time
        pump = re.search(r"(\d+_\d)", probe).group(1)
        vc = alters[f"vhold{pump}"]
        if probe.startswith("v("):
            return probe, np.full(time.size, vc + 2e-3)
        width = pulse_widths(deck)[pump]
        charge = ip(file, pump) * (width["up"] - width["dn"]) + 1e-16 * vc
        return probe, np.full(time.size, charge / PERIOD)
    return columns


def test_gain_case_keys_plus_and_minus_per_pump(tmp_path, monkeypatch):
    def ip(file, pump):
        return (200e-6 if pump.endswith("_1") else 220e-6) * (2 if "wide" in file else 1)

    monkeypatch.setattr(bench.spice, "run", fake_run(pulse_case_columns(ip)))
    found = bench.gain_case("", "", tmp_path, 1.8)
    assert len(found) == 2 * 2 * len(bench.GAIN_VCS) * 2
    assert found[("lock", 1, 0.5, +1)] == pytest.approx(200e-6 * 10e-12 + 0.5e-16, rel=1e-9, abs=0)
    assert found[("lock", 2, 1.3, -1)] == pytest.approx(-220e-6 * 10e-12 + 1.3e-16, rel=1e-9, abs=0)
    assert found[("wide", 1, 0.9, -1)] == pytest.approx(-400e-6 * 10e-12 + 0.9e-16, rel=1e-9, abs=0)
    figures = bench.gain_figures(found, {(s, p): ip(s, f"0_{p}") for s in bench.SETTINGS for p in bench.PUMPS})
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_lone_case_keys_each_extra_on_its_own_pump(tmp_path, monkeypatch):
    def ip(file, pump):
        return 200e-6 if pump.endswith("_1") else 300e-6

    monkeypatch.setattr(bench.spice, "run", fake_run(pulse_case_columns(ip)))
    found, _, _ = bench.lone_case("", "", tmp_path, 1.8)
    first, second = EXTRAS
    assert found[("lock", 1.4, first, "lock")] == pytest.approx(1.4e-16, rel=1e-9, abs=0)
    assert found[("lock", 1.4, first, "up")] == pytest.approx(200e-6 * first + 1.4e-16, rel=1e-9, abs=0)
    assert found[("wide", 0.4, second, "dn")] == pytest.approx(-300e-6 * second + 0.4e-16, rel=1e-9, abs=0)
    assert bench.pulse_figures(found)["pulse_mismatch_pct"] == pytest.approx(0.0, abs=1e-6)


def test_lone_case_keys_the_lock_charge_and_switch_nodes_per_pump(tmp_path, monkeypatch):
    columns = pulse_case_columns(lambda *_: 200e-6)
    step = 20e-12

    def with_nodes(file, probe, alters, deck):
        name, data = columns(file, probe, alters, deck)
        if probe == "i(vhold0_2)":
            data = data + 0.5e-15 / PERIOD
        match = re.match(r"v\(xcp(\d)_(\d)\.(ps|ns)\)", probe or "")
        if match:
            # a square dip in the last cycle only, of a depth set by node, pump and vc
            k, pump, node = int(match.group(1)), int(match.group(2)), match.group(3)
            assert k == 0
            depth = {"ps": 1e-3, "ns": 3e-3}[node] * pump * (1 + alters[f"vhold0_{pump}"])
            time = np.arange(data.size) * step
            last = 0.25e-9 + (bench.CYCLES - 1) * PERIOD
            data = data - depth * ((time > last + 0.5e-9) & (time < last + 0.8e-9))
        return name, data

    monkeypatch.setattr(bench.spice, "run", fake_run(with_nodes))
    _, zero, swings = bench.lone_case("", "", tmp_path, 1.8)
    assert zero[("wide", 1, 1.4)] == pytest.approx(1.4e-16, rel=1e-9, abs=0)
    assert zero[("lock", 2, 0.4)] == pytest.approx(0.4e-16 + 0.5e-15, rel=1e-9, abs=0)
    assert swings[("ps", "lock", 1, 0.9)] == pytest.approx(1.9e-3)
    assert swings[("ns", "wide", 2, 1.4)] == pytest.approx(2 * 3e-3 * 2.4)
    figures = bench.switch_node_figures(swings)
    assert figures["switch_node_swing_at"] == ("ns", "lock", 2, 1.4)
    assert bench.zero_error_figures(zero)["zero_error_charge_at"] == ("lock", 2, 1.4)


def test_offset_case_covers_every_point_in_both_settings(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.spice, "run", fake_run(pulse_case_columns(lambda *_: 200e-6)))
    offsets, swings = bench.offset_case("", "", tmp_path, 1.8)
    assert set(offsets) == set(swings) == {(s, vc) for s in bench.SETTINGS for vc in bench.offset_points(1.8)}
    assert all(value == pytest.approx(2e-3) for value in offsets.values())
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in swings.values())


def test_a_missing_record_column_fails(tmp_path, monkeypatch):
    columns = pulse_case_columns(lambda *_: 200e-6)

    def without_dummy(file, probe, alters, deck):
        name, data = columns(file, probe, alters, deck)
        return (name.replace("dummy", "dumy"), data) if probe else (name, data)

    monkeypatch.setattr(bench.spice, "run", fake_run(without_dummy))
    with pytest.raises(bench.BudgetError):
        bench.offset_case("", "", tmp_path, 1.8)
