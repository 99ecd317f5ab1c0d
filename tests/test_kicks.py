import json

import numpy as np
import pytest

from scripts import load
from sim import closedloop, lockstate, measure, spice

bench = load("loop")

T = 2e-9


def cycle_times(count=120, start=0.0):
    return start + T * (np.arange(count) + 0.5)


# CYCLE MEANS

def test_cycle_mean_removes_a_ripple_at_the_cycle_rate():
    t = np.linspace(0, 20 * T, 4001)
    v = 0.8 + 0.05 * np.sin(2 * np.pi * t / T)
    means = measure.cycle_means(t, v, T * np.arange(21))
    assert means == pytest.approx(np.full(20, 0.8), abs=1e-6)


def test_cycle_mean_of_a_ramp_is_its_midpoint():
    t = np.linspace(0, 10 * T, 777)
    v = 1e6 * t
    means = measure.cycle_means(t, v, T * np.arange(11))
    assert means == pytest.approx(1e6 * T * (np.arange(10) + 0.5), rel=1e-9)


def test_cycle_mean_outside_the_trace_fails():
    t = np.linspace(0, 10 * T, 101)
    with pytest.raises(ValueError):
        measure.cycle_means(t, np.zeros(101), T * np.arange(12))
    with pytest.raises(ValueError):
        measure.cycle_means(t, np.zeros(100), T * np.arange(5))


# KICK RESPONSE

def one_pole(rate, step=15e-3, kick=20e-9, count=200):
    times = cycle_times(count)
    return times, np.where(times >= kick, step * np.exp(-rate * (times - times[times >= kick][0])), 0.0)


@pytest.mark.parametrize("rate, step", [(5.5e7, 20e-3), (7.8e7, -35e-3)])
def test_kick_response_of_one_pole_gives_its_rate(rate, step):
    times, difference = one_pole(rate, step)
    figures = closedloop.kick_response(times, difference, 20e-9)
    assert figures["step"] == pytest.approx(step)
    assert figures["rate"] == pytest.approx(rate, rel=0.01)
    assert figures["residual"] < 0.01
    assert figures["undershoot"] == 0


def test_kick_response_tells_a_factor_of_two():
    fast = closedloop.kick_response(*one_pole(8e7), 20e-9)["rate"]
    slow = closedloop.kick_response(*one_pole(4e7), 20e-9)["rate"]
    assert fast / slow == pytest.approx(2, rel=0.02)


def test_kick_response_gives_residual_undershoot_and_fast_part():
    times = cycle_times(200)
    kick = 20e-9
    after = np.clip(times - times[times >= kick][0], 0, None)
    slow = 14e-3 * np.exp(-6e7 * after)
    fast = 7e-3 * np.exp(-after / 1e-9)
    dip = -3e-3 * np.exp(-((after - 60e-9) / 15e-9) ** 2)
    difference = np.where(times >= kick, slow + fast + dip, 0.0)
    figures = closedloop.kick_response(times, difference, kick)
    first = np.flatnonzero(times >= kick)[0]
    step = difference[first]
    assert figures["step"] == pytest.approx(step)
    area = np.sum(0.5 * (difference[first + 1:first + 61] + difference[first:first + 60])) * T
    assert figures["rate"] == pytest.approx(step / area, rel=1e-9)
    assert figures["undershoot"] == pytest.approx(-difference.min() / step)
    assert 0.1 < figures["undershoot"] < 0.15
    assert figures["residual"] > 0.1
    expected = 1 - np.interp(times[first] + 6e-9, times, difference) / step
    assert figures["fast_share"] == pytest.approx(expected)


def test_kick_response_of_a_negative_kick_keeps_its_sign():
    times, difference = one_pole(5e7, -10e-3, kick=10e-9)
    figures = closedloop.kick_response(times, difference, 10e-9)
    assert figures["step"] < 0
    assert figures["undershoot"] == 0
    assert figures["rate"] == pytest.approx(5e7, rel=0.01)


def test_kick_response_of_an_undershoot_on_a_negative_kick():
    times, difference = one_pole(5e7, -10e-3, kick=10e-9)
    difference = difference + 2e-3 * np.exp(-((times - 80e-9) / 15e-9) ** 2)
    figures = closedloop.kick_response(times, difference, 10e-9)
    assert figures["undershoot"] == pytest.approx(difference.max() / 10e-3, rel=1e-6)
    assert 0.15 < figures["undershoot"] < 0.2


@pytest.mark.parametrize("values", [
    np.exp(2e7 * cycle_times(200)),                  # grows
    np.ones(200),                                    # holds
    np.zeros(200),                                   # no response
    np.full(200, np.nan),
])
def test_kick_response_with_no_decay_fails(values):
    with pytest.raises(ValueError):
        closedloop.kick_response(cycle_times(200), values, 10e-9)


def test_kick_response_of_a_run_too_short_fails():
    times = cycle_times(40)
    with pytest.raises(ValueError):
        closedloop.kick_response(times, np.exp(-5e7 * times), 10e-9)


# WORST OF THE RATES

@pytest.mark.parametrize("pairs, label", [
    ({"WN1": (5.5e7, 4.1e7), "WN2": (7.8e7, 7.6e7)}, "WN1"),
    ({"WN2": (7.8e7, 7.6e7), "WN1": (5.5e7, 4.1e7)}, "WN1"),
    ({"WN1": (5.5e7, 5.4e7), "WN2": (7.8e7, 9.9e7)}, "WN2"),
    ({"WN2": (7.8e7, 9.9e7), "WN1": (5.5e7, 5.4e7)}, "WN2"),
])
def test_worst_mismatch_in_either_order(pairs, label):
    worst, share = closedloop.worst_mismatch(pairs)
    assert worst == label
    measured, modelled = pairs[label]
    assert share == pytest.approx((modelled - measured) / measured)


@pytest.mark.parametrize("pairs", [{}, {"WN1": (0.0, 4e7)}, {"WN1": (np.nan, 4e7)}])
def test_worst_mismatch_of_garbled_pairs_fails(pairs):
    with pytest.raises(ValueError):
        closedloop.worst_mismatch(pairs)


# DECK

def test_pulse_carries_the_charge():
    width = closedloop.pulse_width()
    charge = closedloop.KICK_CURRENT * (width + closedloop.KICK_EDGE)
    assert charge == pytest.approx(closedloop.CHARGE)


def test_kick_falls_between_reference_edges_and_the_run_holds_its_window():
    start = closedloop.kick_time(T)
    # the deck goes on from a state at a whole period, so its reference edges lie at whole periods
    assert start % T == pytest.approx(T / 2)
    assert start > 2 * T
    assert closedloop.stop_time(T) - start > closedloop.FIT_WINDOW


STATE = {"xdll.vc1": 1.17, "xdll.vc2": 1.08, "xdll.xcp1.rep": 0.61, "arm": 1.8, "clk_p": 0.8, "vdd": 1.8}


def test_deck_from_a_state_goes_on_from_every_node_armed():
    text = closedloop.kick_deck("* header", "* cells", {"vdd": 1.8}, 2, T, STATE)
    rows = text.splitlines()
    ics = " ".join(row for row in rows if row.startswith(".ic "))
    assert "v(xdll.vc1)=1.170000" in ics and "v(xdll.xcp1.rep)=0.610000" in ics and "v(arm)=1.800000" in ics
    # a node that a source drives is left to it
    assert "v(vdd)=" not in ics
    assert "varm_src arm_src 0 pwl(0 1.8)" in rows
    assert "vpre_src pre_src 0 pwl(0 0)" in rows
    # the clock legs hold the running wave's level before their first edge
    assert any(row.startswith("vclkp sp 0 pwl(0 0.75 ") for row in rows)
    # the kick decks run at half the loop deck's largest step
    assert f"tran 5e-12 {closedloop.stop_time(T):.6g}" in rows


def test_deck_from_a_pair_arms_at_start():
    text = closedloop.kick_deck("* header", "* cells", {"vdd": 1.8}, 2, T, (0.5, 0.51), stop=404e-9)
    rows = text.splitlines()
    assert ".ic v(xdll.vc1)=0.5000 v(xdll.vc2)=0.5100" in rows
    assert "varm_src arm_src 0 pwl(0 0 4e-09 0 4.1e-09 1.8)" in rows
    assert "tran 5e-12 4.04e-07" in text
    # a control block given replaces the bench's own
    text = closedloop.kick_deck("* header", "* cells", {"vdd": 1.8}, 2, T, (0.5, 0.51), stop=404e-9,
                            control=["tran 1e-11 4.04e-07 4.03996e-07 1e-11", "wrdata state.dat all"])
    assert "wrdata state.dat all" in text and "loop.dat" not in text


def test_decks_differ_only_in_the_kicked_node_amplitude():
    decks = {node: closedloop.kick_deck("* header", "* cells", {"vdd": 1.8}, 2, T, STATE, node)
             for node in (None, "vc1", "vc2")}
    kicks = {node: [row for row in text.splitlines() if row.startswith("ikick_")] for node, text in decks.items()}
    assert all(" pulse(0 0 " in row for row in kicks[None])
    assert [" pulse(0 0.0001 " in row for row in kicks["vc1"]] == [True, False]
    assert [" pulse(0 0.0001 " in row for row in kicks["vc2"]] == [False, True]
    others = {node: [row for row in text.splitlines() if not row.startswith("ikick_")] for node, text in decks.items()}
    assert others[None] == others["vc1"] == others["vc2"]
    with pytest.raises(ValueError):
        closedloop.kick_deck("* header", "* cells", {"vdd": 1.8}, 2, T, STATE, "vc3")


def test_each_deck_is_timed_alone(monkeypatch, tmp_path):
    # two decks side by side: each gets its own ngspice CPU, not the children's sum
    seconds = {"quiet": 1270.9, "vc1": 1291.9}

    def fake_run(text, work, name, progress=None):
        spice.RUNS.append((str(work), name, seconds[work.name]))
        spice.RUNS.append((str(tmp_path / "other"), name, 9999.0))

    monkeypatch.setattr(spice, "run", fake_run)
    for run in ("quiet", "vc1"):
        cpu = closedloop.run_deck("* deck", tmp_path / run, "loop")
        assert cpu == seconds[run]


# SETTLED STATE ON TRANSISTORS

def test_lock_run_writes_the_state_at_a_whole_period(monkeypatch, tmp_path):
    # ngspice stands in: the state file holds two time points, the last at the snapshot
    decks = {}

    def fake_run(text, work, name):
        work.mkdir(parents=True, exist_ok=True)
        decks[name] = text
        if name == "op":
            (work / "op.txt").write_text("v(xdll.vc1) = 1.1\n")
        else:
            stop = float(next(row for row in text.splitlines() if row.startswith("tran ")).split()[2])
            names = ["time", "v(xdll.vc1)", "v(xdll.vc2)"] + [f"v({node})" for node in bench.SUMMARY_NODES[2:]]
            names += ["v(vdd)", "m.x1.m1#dbody", "vdd#branch"]
            rows = [" ".join(names), " ".join(["4.03996e-07"] + ["0.5"] * (len(names) - 1)),
                    " ".join([f"{stop:.12g}", "1.17", "1.08"] + ["0.6"] * (len(names) - 3))]
            (work / "state.dat").write_text("\n".join(rows) + "\n")
        spice.RUNS.append((str(work), name, 42.0))

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(closedloop, "check_operating_point", lambda path, vdd: None)
    record = bench.lock_run("* header", "* cells", {"vdd": 1.8}, "tt", 2, T, {"vc1": 1.1, "vc2": 1.0},
                            tmp_path)
    assert record["time"] == pytest.approx(404e-9)
    assert record["state"]["xdll.vc1"] == 1.17 and record["state"]["xdll.vc2"] == 1.08
    assert "vdd" not in record["state"] and len(record["state"]) == len(bench.SUMMARY_NODES)
    assert record["cpu_s"] == 42.0 and record["band"] == 2 and record["fref"] == bench.FREF
    assert "tran 1e-11 4.04e-07 4.03996e-07 1e-11" in decks["lock"].splitlines()
    # the record reads back against the same circuit
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(record))
    key = closedloop.circuit("* header", "* cells", {"vdd": 1.8}, 2, T)
    assert lockstate.committed(path, "tt", bench.FREF, 2, key)["xdll.vc2"] == 1.08


def test_lock_run_that_ends_off_its_snapshot_fails(monkeypatch, tmp_path):
    def fake_run(text, work, name):
        work.mkdir(parents=True, exist_ok=True)
        if name == "lock":
            (work / "state.dat").write_text("time v(xdll.vc1)\n1e-07 1.1\n")
        spice.RUNS.append((str(work), name, 1.0))

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(closedloop, "check_operating_point", lambda path, vdd: None)
    with pytest.raises(spice.SpiceError):
        bench.lock_run("* header", "* cells", {"vdd": 1.8}, "tt", 2, T, {"vc1": 1.1, "vc2": 1.0}, tmp_path)
