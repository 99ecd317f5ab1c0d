import importlib.util
import re

import numpy as np
import pytest

from model import fit as fitting
from scripts import load
from sim import closedloop as loop
from sim import lockstate, measure, spice

coldstart = load("coldstart")
ripple_check = load("ripple_check")
pump_budget = load("pump_budget")
rail_rate = load("cpump_rail_rate")
cpump = load("cpump")

T = 2e-9
CORNER = {"vdd": 1.8}


def option_lines(deck):
    return [row for row in deck.splitlines() if row.lower().startswith(".option")]


def charge_decks():
    """Every deck whose figure rests on charges of a few fC, by name."""
    pairs = [(cpump.widths(10e-12), cpump.widths(10e-12))]
    runs = [("a", "lock", {"0_1": 0.5, "0_2": 0.7})]
    return {
        "loop": loop.deck("* header", "* cells", CORNER, 2, T, 4, loop.STEP),
        "loop from a pair": loop.deck("* header", "* cells", CORNER, 2, T, 4, loop.STEP, start_vc=(0.8, 0.9)),
        "loop from a state": loop.deck("* header", "* cells", CORNER, 2, T, 4, loop.STEP, state={"xdll.vc1": 0.8}),
        "lock deck": loop.kick_deck("* header", "* cells", CORNER, 2, T, {"xdll.vc1": 0.8}),
        "kick": loop.kick_deck("* header", "* cells", CORNER, 2, T, {"xdll.vc1": 0.8}, "vc1"),
        "lock run": loop.kick_deck("* header", "* cells", CORNER, 2, T, (0.8, 0.9), stop=404e-9,
                                   control=lockstate.snapshot_control(404e-9, loop.STEP)),
        "cold start": coldstart.deck("* header", "* cells", CORNER, T, 1.2e-6, 3e-7),
        "ripple": ripple_check.deck("* header", "* cells", CORNER, 2, T, 0.9, 40e-9, 200e-9),
        "fit pump": fitting.pump_deck("* header", "* cells", 1.8, [0.9], fitting.PUMP_ERRORS)[0],
        "fit climb": fitting.climb_deck("* header", "* cells", 1.8, 300e-15, [-300e-12] * 30),
        "fit step": fitting.step_deck("* header", "* cells", 1.8),
        "pump budget": pump_budget.transient_deck("* header", "* cells", 1.8, pairs, runs, "test"),
        "rail rate": rail_rate.case_deck("* header", "* cells", "wide", 1.9, 20e-12, 100, "case.txt"),
        "pump charge": cpump.tran_deck("tt", ".", 0.9, "up", 10e-12),
        "pump move": cpump.move_deck("tt", ".", "m", 0.8, 0.9),
        "pump table": cpump.table_deck("* header", ".", 0.9, [10e-12]),
        "rail": (spice.ROOT / "bench" / "cpump_rail.sp").read_text(),
    }


@pytest.mark.parametrize("name", sorted(charge_decks()))
def test_every_charge_deck_takes_the_shared_options(name, monkeypatch):
    monkeypatch.delenv("CONVERGENCE", raising=False)
    deck = charge_decks()[name]
    lines = option_lines(deck)
    assert lines, f"{name}: no .options line"
    words = set(" ".join(lines).split())
    assert set(spice.CHARGE_OPTIONS.split()) <= words, f"{name}: {lines}"


def test_charge_options_keep_the_deck_own_options_after_the_shared_ones(monkeypatch):
    monkeypatch.delenv("CONVERGENCE", raising=False)
    assert spice.charge_options("rshunt=1e12") == ".options method=trap chgtol=1e-16 rshunt=1e12"
    assert "chgtol=1e-16" in spice.CHARGE_OPTIONS


def test_convergence_settings_halve_the_step_or_tighten_reltol(monkeypatch):
    monkeypatch.delenv("CONVERGENCE", raising=False)
    assert spice.largest_step(10e-12) == 10e-12
    assert "reltol" not in spice.charge_options()
    monkeypatch.setenv("CONVERGENCE", "step")
    assert spice.largest_step(10e-12) == pytest.approx(5e-12)
    assert "reltol" not in spice.charge_options()
    monkeypatch.setenv("CONVERGENCE", "reltol")
    assert spice.largest_step(10e-12) == 10e-12
    assert spice.charge_options().endswith("reltol=1e-4")


def test_loop_deck_step_follows_the_convergence_setting(monkeypatch):
    monkeypatch.setenv("CONVERGENCE", "step")
    # a module of its own, so that the halved steps do not reach the other tests
    spec = importlib.util.spec_from_file_location("closedloop_halved", loop.__file__)
    halved = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(halved)
    assert halved.STEP == pytest.approx(5e-12) and halved.KICK_STEP == pytest.approx(2.5e-12)
    assert "tran 5e-12 " in halved.deck("* header", "* cells", CORNER, 2, T, 4, halved.STEP)
    assert "tran 2.5e-12 " in halved.kick_deck("* header", "* cells", CORNER, 2, T, {"xdll.vc1": 0.8})
    deck = fitting.step_deck("* header", "* cells", 1.8)
    assert re.search(r"^tran 2p \S+ 0 1e-11$", deck, re.M)


@pytest.mark.parametrize("value", ["half", "STEP", "1"])
def test_an_unknown_convergence_setting_fails(value, monkeypatch):
    monkeypatch.setenv("CONVERGENCE", value)
    with pytest.raises(spice.SpiceError):
        spice.charge_options()
    with pytest.raises(spice.SpiceError):
        spice.largest_step(10e-12)


# REPEATED TIME POINTS

def test_repeated_time_point_keeps_its_last_values():
    t, a, b = measure.merge_repeated([0.0, 1.0, 2.0, 2.0, 3.0], [0, 1, 2, 5, 3], [9, 8, 7, 6, 5])
    assert t.tolist() == [0.0, 1.0, 2.0, 3.0]
    assert a.tolist() == [0, 1, 5, 3]
    assert b.tolist() == [9, 8, 6, 5]


def test_edges_and_means_read_through_a_repeated_point():
    t = np.linspace(0, 4 * T, 401)
    v = np.where((t % T) < T / 2, 1.8, 0.0)
    doubled = np.insert(t, 150, t[150])
    wave = np.insert(v, 150, v[150])
    assert measure.falling_edges(doubled, wave, 0.9) == pytest.approx(measure.falling_edges(t, v, 0.9))
    assert measure.cycle_means(doubled, wave, T * np.arange(4)) == pytest.approx(
        measure.cycle_means(t, v, T * np.arange(4)))


def test_time_that_goes_back_or_garbled_columns_fail():
    with pytest.raises(ValueError):
        measure.merge_repeated([0.0, 2.0, 1.0], [0, 1, 2])
    with pytest.raises(ValueError):
        measure.merge_repeated([0.0, 1.0, 2.0], [0, 1])
    with pytest.raises(ValueError):
        measure.merge_repeated([0.0, np.nan, 2.0], [0, 1, 2])


def test_wrdata_with_a_repeated_time_point_is_read_once(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 0\n1e-12 0.5\n1e-12 0.6\n2e-12 1\n")
    data = spice.read_wrdata(path)
    assert data["time"].tolist() == [0, 1e-12, 2e-12]
    assert data["v(a)"].tolist() == [0, 0.6, 1]
    path.write_text("time v(a)\n0 0\n2e-12 0.5\n1e-12 0.6\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path)


def test_hand_runs_read_the_same_start_up_lines_as_signoff():
    init = (spice.USERINIT / ".spiceinit").read_text().split("\n")
    assert "set ngbehavior=hsa" in init and "set numdgt=10" in init and "set num_threads=1" in init
