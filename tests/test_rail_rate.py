import re

import numpy as np
import pytest

from scripts import load
from sim import spice

bench = load("cpump_rail_rate")

T = bench.PERIOD


def staircase(start, step, cycles, settle=300e-12, dt=10e-12):
    """Node that drops by step just after each reference edge from the first late one on, as a
    pump does, starting at release."""
    edges = bench.FIRST_EDGE + T * (1 + np.arange(cycles + 2))
    t = np.arange(0, edges[-1] + T / 2, dt)
    v = np.full_like(t, start)
    for edge in edges:
        after = t > edge + 100e-12
        ramp = np.clip((t - edge - 100e-12) / settle, 0, 1)
        v -= np.where(after, step * ramp, 0)
    return t, v


# NOMINAL RATE AND RUN LENGTH

def test_nominal_rate_known_answer():
    assert bench.nominal_rate(240e-6, 20e-12, 0.48e-12) == pytest.approx(5e6)
    assert bench.nominal_rate(240e-6, 40e-12, 0.96e-12) == pytest.approx(5e6)


@pytest.mark.parametrize("args", [(0, 20e-12, 0.5e-12), (240e-6, -20e-12, 0.5e-12), (240e-6, 20e-12, 0),
                                  (float("nan"), 20e-12, 0.5e-12)])
def test_nominal_rate_refuses_a_bad_input(args):
    with pytest.raises(ValueError):
        bench.nominal_rate(*args)


def test_cycles_needed_covers_a_pump_at_the_least_share():
    # 0.4 of 5 mV/ns is 4 mV a cycle, 62.5 cycles for 0.25 V, and the extra cycles
    assert bench.cycles_needed(0.25, 5e6) == 63 + bench.EXTRA_CYCLES
    assert bench.cycles_needed(0.25, 10e6) == 32 + bench.EXTRA_CYCLES


def test_sample_times_sit_before_the_reference_edges():
    times = bench.sample_times(3)
    assert times == pytest.approx(3e-9 + T * np.arange(4) - bench.SAMPLE_LEAD)


def test_mean_capacitance_over_the_fall():
    points = np.linspace(1.2, 1.9, 5)
    assert bench.mean_capacitance(points, 1e-12 * (points - 0.7), 1.9) == pytest.approx(0.85e-12)
    assert bench.mean_capacitance(points, 1e-12 * (points - 0.7), 1.45) == pytest.approx(0.625e-12)
    with pytest.raises(ValueError):
        bench.mean_capacitance(points, 1e-12 * points, 2.0)
    with pytest.raises(ValueError):
        bench.mean_capacitance(points, 1e-12 * points, 1.1)


# RATE TO 1.2 V

def test_fall_rate_known_answer():
    times = T * np.arange(30)
    rate, reached = bench.fall_rate(times, 1.45 - 0.012 * np.arange(30))
    assert reached
    assert rate == pytest.approx(0.012 / T)
    rate, _ = bench.fall_rate(T * np.arange(60), 1.45 - 0.006 * np.arange(60))
    assert rate == pytest.approx(0.006 / T)


def test_fall_rate_interpolates_the_crossing():
    # 1.3 V at 2 ns and 1.1 V at 4 ns: 1.2 V at 3 ns
    rate, reached = bench.fall_rate([0, 2e-9, 4e-9], [1.45, 1.3, 1.1])
    assert reached
    assert rate == pytest.approx(0.25 / 3e-9)


def test_share_of_a_staircase_that_reaches_the_level():
    t, v = staircase(1.45, 0.01, 40)
    times, values = bench.case_samples(t, v, 40)
    ratio, reached, rate = bench.share(times, values, 10e6)
    assert reached
    assert rate == pytest.approx(0.01 / T, rel=0.02)
    assert ratio == pytest.approx(0.5, rel=0.02)
    ratio, _, _ = bench.share(times, values, 5e6)
    assert ratio == pytest.approx(1.0, rel=0.02)


def test_a_case_that_never_reaches_the_level_gives_its_whole_run_share():
    t, v = staircase(1.9, 0.001, 50)
    times, values = bench.case_samples(t, v, 50)
    ratio, reached, rate = bench.share(times, values, 5e6)
    assert not reached
    assert rate == pytest.approx(0.001 / T, rel=0.02)
    assert ratio == pytest.approx(0.1, rel=0.02)


def test_a_rising_node_gives_a_negative_share():
    t, v = staircase(1.45, -0.002, 20)
    ratio, reached, _ = bench.share(*bench.case_samples(t, v, 20), 5e6)
    assert not reached
    assert ratio < 0


def test_a_run_too_short_to_judge_fails():
    # never reaches 1.2 V, yet falls at 0.5 of r0 over the run
    t, v = staircase(1.9, 0.005, 20)
    with pytest.raises(ValueError):
        bench.share(*bench.case_samples(t, v, 20), 5e6)


def test_a_record_that_ends_early_above_the_level_fails():
    t, v = staircase(1.9, 0.001, 50)
    keep = t < 40e-9
    with pytest.raises(ValueError):
        bench.case_samples(t[keep], v[keep], 50)


def test_a_record_that_stops_past_the_crossing_is_whole():
    t, v = staircase(1.45, 0.05, 40)
    keep = t < bench.sample_times(40)[6] + 15e-12
    times, values = bench.case_samples(t[keep], v[keep], 40)
    assert len(times) == 7 and values[-1] < bench.LEVEL


@pytest.mark.parametrize("times, values", [
    ([0, 2e-9, 4e-9], [1.45, float("nan"), 1.1]),
    ([0, 4e-9, 2e-9], [1.45, 1.3, 1.1]),
    ([0, 2e-9], [1.45, 1.3, 1.1]),
    ([0], [1.45]),
    ([0, 2e-9, 4e-9], [1.2, 1.1, 1.0]),
])
def test_fall_rate_refuses_garbled_samples(times, values):
    with pytest.raises(ValueError):
        bench.fall_rate(times, values)


# WORST CASE

@pytest.mark.parametrize("cases", [[("a", 0.5), ("b", 0.3)], [("b", 0.3), ("a", 0.5)]])
def test_least_share_in_either_order(cases):
    assert bench.least_share(cases) == ("b", 0.3)


def test_least_share_takes_a_negative_share():
    assert bench.least_share([("a", 0.9), ("b", -0.1), ("c", 0.2)]) == ("b", -0.1)


@pytest.mark.parametrize("cases", [[], [("a", 0.5), ("b", float("nan"))]])
def test_least_share_refuses_no_case_or_a_missing_share(cases):
    with pytest.raises(ValueError):
        bench.least_share(cases)


# RUN LOGS

POINTS = np.linspace(1.2, 1.9, 5)
REFERENCE_LOG = "ip = 2.232000e-04\n" + "".join(f"c{k} = {5.0e-13 + k * 1e-14:e}\n" for k in range(5))


def test_reference_reads_the_current_and_the_node():
    ip, c = bench.reference(REFERENCE_LOG, POINTS)
    assert ip == pytest.approx(223.2e-6)
    assert c == pytest.approx([5.0e-13, 5.1e-13, 5.2e-13, 5.3e-13, 5.4e-13])


@pytest.mark.parametrize("log", [
    REFERENCE_LOG.replace("c3 = 5.300000e-13\n", ""),
    REFERENCE_LOG.replace("ip = 2.232000e-04", "ip = nan"),
    REFERENCE_LOG.replace("ip = 2.232000e-04", "ip = -2.232000e-04"),
    REFERENCE_LOG.replace("c1 = 5.100000e-13", "c1 = -5.100000e-13"),
    "",
])
def test_reference_fails_on_a_missing_or_garbled_figure(log):
    with pytest.raises(spice.SpiceError):
        bench.reference(log, POINTS)


def test_stopped_reads_the_sampler_stop():
    assert bench.stopped("1 : condition met: stop  when v(held) < 1.2\ntran simulation interrupted\n")
    assert not bench.stopped("Note: Simulation executed from .control section\n")
    with pytest.raises(spice.SpiceError):
        bench.stopped("doAnalyses: Too many iterations without convergence\ntran simulation interrupted\n")


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        spice.read_wrdata(tmp_path / "lock_1.45_20ps.txt")


# DECKS

def test_cell_takes_the_place_of_the_pump(tmp_path):
    cell = tmp_path / "pump.spice"
    cell.write_text(".subckt cpump up dn pre ibias vc vdd vss\n* candidate\n.ends cpump\n")
    cells = bench.netlist(str(cell))
    assert "* candidate" in cells
    assert cells.count(".subckt cpump") == 1
    assert ".subckt bias" in cells and ".subckt pfd" in cells


def test_case_deck_reaches_the_pump_through_its_ports_only():
    deck = bench.case_deck("* corner header", "* cells", "wide", 1.9, 20e-12, 100, "case.txt")
    assert deck.splitlines()[1] == "* corner header"
    assert not re.search(r"\bx(cp|ref)\.", deck)
    assert "xcp dn up 0 ip2 vc vdd 0 cpump" in deck
    assert "vwide wide 0 {vdd * 1}" in deck
    assert "stop when v(held) < 1.2" in deck
    assert "xref" not in deck


def test_reference_deck_holds_the_reference_pump_and_forces_the_node():
    deck = bench.reference_deck("* corner header", "* cells", 1.8, "lock")
    assert "xref 0 vdd 0 ip1 hold vdd 0 cpump" in deck
    assert "vforce vc 0 dc" in deck
    assert "vwide wide 0 {vdd * 0}" in deck
    assert deck.count("ac lin 1") == bench.NODE_POINTS
    assert not re.search(r"\bx(cp|ref)\.", deck)
