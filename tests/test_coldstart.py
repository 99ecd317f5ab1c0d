import importlib.util

import numpy as np
import pytest

from sim import spice

spec = importlib.util.spec_from_file_location("coldstart", spice.ROOT / "bench" / "coldstart.py")
coldstart = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coldstart)

HEADER = "cycle,time_s,rst_n,band,pre,arm,wide,lock,vc1,vc2,error_s\n"
QUIET = {name: 0 for name in coldstart.FLAGS}


def trace_text(rows):
    return HEADER + "".join(",".join(str(v) for v in row) + "\n" for row in rows)


def sample(**flags):
    return {**QUIET, "rng": 1, **flags}


# TRACE

def test_trace_reads_numbers_and_controls(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(trace_text([(0, 0.0, 0, 0, 1, 0, 1, 0, 0.0, 0.0, 0.0),
                                (1, 16e-9, 1, 1, 0, 1, 1, 0, 0.5, 0.4, -1e-11),
                                (2, 32e-9, 1, 2, 0, 1, 0, 1, 0.8, 0.7, 2e-12)]))
    rows = coldstart.read_trace(path)
    assert [r["band"] for r in rows] == [0, 1, 2]
    assert rows[2]["lock"] == 1 and rows[1]["vc2"] == pytest.approx(0.4)


@pytest.mark.parametrize("text", [
    HEADER,
    HEADER.replace("wide,", "") + "0,0,0,0,1,0,0,0,0,0\n1,1.6e-8,1,0,1,0,1,0,0,0\n",
    trace_text([(0, 0.0, 0, 0, 1, 0, 1, 0, 0, 0, 0), (1, 16e-9, 1, 0, 1, 0, 1, 0, "x", 0, 0)]),
    trace_text([(0, 0.0, 0, 0, 1, 0, 1, 0, 0, 0, 0), (1, 16e-9, 1, 0, 1, 0, 1, 0, 0, 0, 0)]),
    trace_text([(1, 0.0, 0, 0, 1, 0, 1, 1, 0, 0, 0), (0, 16e-9, 1, 0, 1, 0, 1, 1, 0, 0, 0)]),
    trace_text([(0, 0.0, 0, 0, 1, 0, 1, 1, 0, 0, 0), (1, 16e-9, 1, 0, 1, 0, 1, 1, 0, 0, 0),
                (2, 40e-9, 1, 0, 1, 0, 1, 1, 0, 0, 0)]),
])
def test_trace_that_is_empty_garbled_or_never_locks_fails(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        coldstart.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ValueError):
        coldstart.read_trace(tmp_path / "none.csv")


# SOURCES AND DECK

def test_band_bits_step_at_the_clk_div_times():
    rows = [{"time_s": 16e-9 * c, "band": b, "pre": p, "arm": a, "wide": w}
            for c, (b, p, a, w) in enumerate([(0, 1, 0, 1), (1, 0, 1, 1), (2, 0, 1, 0)])]
    sources = coldstart.control_sources(rows, 1.8)
    assert sources["b0"] == "pwl(0 0 1.6e-08 0 1.61e-08 1.8 3.2e-08 1.8 3.21e-08 0)"
    assert sources["b1"] == "pwl(0 0 3.2e-08 0 3.21e-08 1.8)"
    assert sources["b2"] == "pwl(0 0)"
    assert sources["wide"] == "pwl(0 1.8 3.2e-08 1.8 3.21e-08 0)"


DECK = "* t\nvdd vdd 0 1.8\nvddl vddl 0 1.8\n.control\nset num_threads=1\ntran 1p 1n\n.endc\n.end\n"


def test_rework_replaces_lines_and_the_control_block():
    text = coldstart.rework(DECK, {"vddl": "vddl vddl 0 sin(1.8 0.01 1e7)"}, ["tran 10p 2n"])
    assert "vddl vddl 0 sin(1.8 0.01 1e7)" in text and "vdd vdd 0 1.8" in text
    assert text.count(".control\nset num_threads=1\ntran 10p 2n\n.endc") == 1


@pytest.mark.parametrize("deck, lines", [(DECK, {"vclk": "vclk a 0 1"}),
                                         (DECK + "vddl x 0 1\n", {"vddl": "vddl vddl 0 1"})])
def test_rework_fails_on_a_missing_or_repeated_line(deck, lines):
    with pytest.raises(spice.SpiceError):
        coldstart.rework(deck, lines)


def test_rework_fails_without_a_control_block():
    with pytest.raises(spice.SpiceError):
        coldstart.rework("* t\n.end\n", control=["tran 1p 1n"])


# SAMPLES AT CLK_DIV

def test_flags_are_read_just_before_each_clk_div_edge():
    t = np.linspace(0, 6e-9, 6001)
    clock = np.where(np.mod(t, 2e-9) >= 1e-9, 1.8, 0.0)
    waves = {"mhi": np.where(t >= 2.97e-9, 1.8, 0.0),      # 30 ps before the second edge
             "mlo": np.where(t >= 2.995e-9, 1.8, 0.0)}     # 5 ps before it, inside the setup time
    edges, read = coldstart.flag_samples(t, waves, clock, 1.8, names=("mhi", "mlo"))
    assert edges == pytest.approx([1e-9, 3e-9, 5e-9], abs=2e-12)
    assert list(read["mhi"]) == [0, 1, 1]
    assert list(read["mlo"]) == [0, 0, 1]


def test_flag_without_a_wave_fails():
    t = np.linspace(0, 4e-9, 401)
    clock = np.where(np.mod(t, 2e-9) >= 1e-9, 1.8, 0.0)
    with pytest.raises(ValueError):
        coldstart.flag_samples(t, {}, clock, 1.8, names=("mhi",))


def test_cycles_pair_with_the_nearest_edge_or_none():
    pairs = coldstart.pair_cycles([0.0, 16e-9, 32e-9, 48e-9], [10e-9, 26e-9, 42e-9], 16e-9)
    assert list(pairs) == [-1, 0, 1, 2]


def test_cycle_means_of_a_ramp_and_a_pulse():
    t = np.linspace(0, 10e-9, 1001)
    assert coldstart.cycle_means(t, t * 1e9, [1.234e-9, 3.5e-9, 8e-9]) == pytest.approx([2.367, 5.75])
    pulse = np.where(np.mod(t, 2e-9) < 0.6e-9, 1.8, 0.0)
    means = coldstart.cycle_means(t, pulse, [0.3e-9, 2.3e-9, 4.3e-9])
    assert means == pytest.approx([0.54, 0.54], abs=0.01)


@pytest.mark.parametrize("edges", [[1e-9], [1e-9, 11e-9], [-1e-9, 2e-9], [3e-9, 2e-9]])
def test_cycle_means_fail_without_two_edges_inside_the_trace(edges):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        coldstart.cycle_means(t, np.zeros(101), edges)


# CONTROLLER

def test_search_steps_up_on_the_mean_and_locks_after_sixteen_good_samples():
    inputs = [sample(mhi=1, mcen=1, early=1)] * 12 + [sample(mcen=1)] * 6 + [sample()] * 30
    run = coldstart.controller(inputs, released=0)
    assert [c for c, r in enumerate(run) if r["note"] == "arm"] == [3]
    assert run[9]["band"] == 1 and run[15]["band"] == 2
    assert run[21]["note"] == "track in band 2" and run[21]["band"] == 2
    # the step at edge 15 clears the count at edge 16, so edges 17 to 32 are the sixteen good ones
    assert [c for c, r in enumerate(run) if r["lock"]][0] == 32


def test_overshoot_after_a_centring_step_goes_back_one_band():
    inputs = [sample(mcen=1)] * 10 + [sample(mlo=1)] * 10
    run = coldstart.controller(inputs, released=0)
    assert run[9]["band"] == 1 and run[15]["band"] == 0 and run[15]["state"] == "track"


def test_low_range_sample_parks_the_search():
    run = coldstart.controller([sample(rng=0)] * 8, released=0)
    assert run[3]["note"] == "out of band high" and not any(r["arm"] for r in run)


def test_four_misses_drop_lock():
    inputs = [sample()] * 40 + [sample(late=1)] * 3 + [sample()] + [sample(v2hi=1)] * 4
    run = coldstart.controller(inputs, released=0)
    locked = [c for c, r in enumerate(run) if r["lock"]]
    assert locked[0] == 19
    assert run[43]["lock"] == 1 and run[47]["lock"] == 0 and run[47]["note"] == "lost"


def test_lock_counter_on_samples():
    goods = [1] * 20
    clears = [1, 1] + [0] * 18
    tracking = [0] * 5 + [1] * 15
    assert coldstart.lock_on_samples(goods, clears, tracking) == 17
    goods[10] = 0
    assert coldstart.lock_on_samples(goods, clears, tracking) is None
    with pytest.raises(ValueError):
        coldstart.lock_on_samples(goods, clears, tracking[:-1])
    with pytest.raises(ValueError):
        coldstart.lock_on_samples([], [], [])


@pytest.mark.parametrize("values", [[1, 1, 0, 1, 1, 1, 0], [0, 1, 1, 1, 0, 1, 1]])
def test_longest_run_in_either_order(values):
    assert coldstart.longest_run(values) == 3


def test_longest_run_of_nothing_fails():
    with pytest.raises(ValueError):
        coldstart.longest_run([])


# STEP AT THE SWITCH

def test_step_and_settled_level():
    times = np.arange(100) * 2e-9
    values = np.where(times < 100e-9, 0.80, 0.83)
    s = coldstart.step_at(times, values, 100e-9)
    assert s["before"] == pytest.approx(0.80) and s["after"] == pytest.approx(0.83)
    assert s["step"] == pytest.approx(0.03) and s["peak"] == pytest.approx(0.03)


@pytest.mark.parametrize("first, second, peak", [(+0.05, -0.02, +0.05), (-0.02, +0.05, +0.05),
                                                 (-0.06, +0.02, -0.06), (+0.02, -0.06, -0.06)])
def test_step_keeps_the_furthest_departure_with_its_sign(first, second, peak):
    times = np.arange(100) * 2e-9
    values = np.full(100, 0.5)
    values[55], values[60] = 0.5 + first, 0.5 + second
    assert coldstart.step_at(times, values, 100e-9)["peak"] == pytest.approx(peak)


@pytest.mark.parametrize("at", [4e-9, 190e-9, np.nan])
def test_step_without_enough_samples_on_either_side_fails(at):
    times = np.arange(100) * 2e-9
    with pytest.raises(ValueError):
        coldstart.step_at(times, np.zeros(100), at)
