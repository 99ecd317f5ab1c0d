import importlib.util

import numpy as np
import pytest

from sim import closedloop, measure, spice

spec = importlib.util.spec_from_file_location("coldstart", spice.ROOT / "bench" / "coldstart.py")
coldstart = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coldstart)

HEADER = "cycle,time_s,rst_n,band,pre,arm,wide,lock,vc1,vc2,error_s\n"


def trace_text(rows):
    return HEADER + "".join(",".join(str(v) for v in row) + "\n" for row in rows)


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


# DECK

DECK = "* t\nvdd vdd 0 1.8\nvddl vddl 0 1.8\n.control\nset num_threads=1\ntran 1p 1n\n.endc\n.end\n"


def test_rework_replaces_lines_and_the_control_block():
    text = closedloop.rework(DECK, {"vddl": "vddl vddl 0 sin(1.8 0.01 1e7)"}, ["tran 10p 2n"])
    assert "vddl vddl 0 sin(1.8 0.01 1e7)" in text and "vdd vdd 0 1.8" in text
    assert text.count(".control\nset num_threads=1\ntran 10p 2n\n.endc") == 1


@pytest.mark.parametrize("deck, lines", [(DECK, {"vclk": "vclk a 0 1"}),
                                         (DECK + "vddl x 0 1\n", {"vddl": "vddl vddl 0 1"})])
def test_rework_fails_on_a_missing_or_repeated_line(deck, lines):
    with pytest.raises(spice.SpiceError):
        closedloop.rework(deck, lines)


def test_rework_drops_a_line_replaced_by_nothing():
    text = closedloop.rework(DECK, {"vddl": None, "vdd": "vdd vdd 0 1.71"})
    assert "vddl" not in text and "vdd vdd 0 1.71\n.control" in text


def test_rework_fails_without_a_control_block():
    with pytest.raises(spice.SpiceError):
        closedloop.rework("* t\n.end\n", control=["tran 1p 1n"])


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


def test_cycle_means_of_a_ramp_and_a_pulse():
    t = np.linspace(0, 10e-9, 1001)
    assert measure.cycle_means(t, t * 1e9, [1.234e-9, 3.5e-9, 8e-9]) == pytest.approx([2.367, 5.75])
    pulse = np.where(np.mod(t, 2e-9) < 0.6e-9, 1.8, 0.0)
    means = measure.cycle_means(t, pulse, [0.3e-9, 2.3e-9, 4.3e-9])
    assert means == pytest.approx([0.54, 0.54], abs=0.01)


@pytest.mark.parametrize("edges", [[1e-9], [1e-9, 11e-9], [-1e-9, 2e-9], [3e-9, 2e-9]])
def test_cycle_means_fail_without_two_edges_inside_the_trace(edges):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.cycle_means(t, np.zeros(101), edges)


# CONTROLLER IN THE DECK

WRAPPER = coldstart.WRAPPER.read_text()


def test_wrapper_pins_follow_the_bridges():
    inputs, outputs = coldstart.wrapper_pins(WRAPPER)
    assert inputs[:3] == ("clk_div", "rst_n", "miss") and outputs[0] == "band"
    coldstart.check_wrapper(WRAPPER)


@pytest.mark.parametrize("old, new", [("mhi, mcen, mlo", "mcen, mhi, mlo"),
                                      ("lock, out_of_band_low", "out_of_band_low, lock"),
                                      ("early, late, rng}", "early, late}")])
def test_wrapper_with_pins_swapped_or_missing_fails(old, new):
    assert old in WRAPPER
    with pytest.raises(ValueError):
        coldstart.check_wrapper(WRAPPER.replace(old, new))


def test_wrapper_without_its_input_assignment_fails():
    with pytest.raises(ValueError):
        coldstart.wrapper_pins(WRAPPER.replace("= pins_in;", "= 13'd0;"))


def test_every_bridge_gate_and_cosim_delay_is_set():
    block = coldstart.controller_block(1.8)
    needed = {"adc_bridge": ("rise_delay", "fall_delay"), "dac_bridge": ("t_rise", "t_fall"),
              "d_dff": ("clk_delay", "set_delay", "reset_delay", "rise_delay", "fall_delay"),
              "d_cosim": ("delay",)}
    models = [row.split() for row in block.splitlines() if row.startswith(".model")]
    assert sorted({m[2] for m in models}) == sorted(needed)
    for model in models:
        for name in needed[model[2]]:
            assert any(word.startswith(name + "=") for word in model[3:]), (model[1], name)
    instances = [row for row in block.splitlines() if row.startswith("a")]
    assert {row.split()[-1] for row in instances} == {m[1] for m in models}


def test_flags_reach_the_controller_later_than_clk_div_by_the_setup_time():
    block = coldstart.controller_block(1.8)
    delay = {row.split()[1]: float(row.split("rise_delay=")[1].split()[0])
             for row in block.splitlines() if "adc_bridge" in row}
    assert delay["flag_bridge"] - delay["clock_bridge"] == pytest.approx(coldstart.SETUP)


def test_deck_replaces_the_six_sources_and_stops_after_lock():
    text = coldstart.deck("* header", "* cells", {"vdd": 1.8}, 2e-9, 1.2e-6, 3e-7)
    assert not any(row.startswith(f"v{name}_src") for row in text.splitlines() for name in coldstart.CONTROLS)
    assert "actrl [d_clk_div d_rst_n d_miss" in text
    assert "stop when v(lock_pin) > 0.9" in text and "let finish = stopped + 3e-07" in text
    assert "tran 1e-11 1.2e-06" in text
    op = coldstart.deck("* header", "* cells", {"vdd": 1.8}, 2e-9, 1.2e-6, 3e-7, operating_point=True)
    assert "d_cosim" not in op
    assert all(f"v{name}_src {name}_src 0 0" in op for name in coldstart.CONTROLS)


# CONTROLLER OUTPUTS

def test_band_is_read_from_its_three_bits():
    t = np.linspace(0, 4e-9, 401)
    high, low = np.full(t.size, 1.8), np.zeros(t.size)
    late = np.where(t >= 2e-9, 1.8, 0.0)
    out = coldstart.levels(t, {"b0": late, "b1": low, "b2": high, "arm": late}, [1e-9, 3e-9], 1.8)
    assert list(out["band"]) == [4, 5] and list(out["arm"]) == [0, 1]
    swapped = coldstart.levels(t, {"b0": high, "b1": low, "b2": late}, [1e-9, 3e-9], 1.8)
    assert list(swapped["band"]) == [1, 5]


def test_band_without_a_bit_fails():
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError):
        coldstart.levels(t, {"b0": np.zeros(t.size), "b2": np.zeros(t.size)}, [1e-9], 1.8)


def after(rst, band, arm, lock):
    return {"rst": rst, "band": band, "arm": arm, "lock": lock}


EDGES = 16e-9 * np.arange(12)


def test_release_arm_band_steps_and_lock():
    found = coldstart.decisions(EDGES, after(rst=[0, 0, 0] + [1] * 9,
                                             band=[0] * 6 + [1] * 3 + [2] * 3,
                                             arm=[0] * 4 + [1] * 8,
                                             lock=[0] * 10 + [1] * 2))
    assert found["released"] == 3 and found["armed"] == 4
    assert found["steps"] == [(6, 0, 1), (9, 1, 2)]
    assert found["lock"] == 10 and found["falls"] == []


def test_lock_that_falls_is_reported_and_a_run_without_lock_gives_none():
    found = coldstart.decisions(EDGES, after([1] * 12, [0] * 12, [1] * 12, [0] * 5 + [1] * 3 + [0] * 4))
    assert found["lock"] == 5 and found["falls"] == [8]
    assert coldstart.decisions(EDGES, after([1] * 12, [0] * 12, [1] * 12, [0] * 12))["lock"] is None


@pytest.mark.parametrize("values", [
    after([0] * 12, [0] * 12, [0] * 12, [0] * 12),                      # never released
    after([0, 1, 1, 0] + [1] * 8, [0] * 12, [0] * 12, [0] * 12),        # reset again
    after([0] * 6 + [1] * 6, [0] * 12, [1] * 12, [0, 0, 1] + [1] * 9),  # lock before release
    after([1] * 12, [0] * 12, [1] * 12, [1] * 12),                      # lock high from the start
    after([1] * 11, [0] * 12, [1] * 12, [0] * 12),                      # one value short
])
def test_garbled_controller_outputs_fail(values):
    with pytest.raises(ValueError):
        coldstart.decisions(EDGES, values)


def test_edges_out_of_order_fail():
    with pytest.raises(ValueError):
        coldstart.decisions(EDGES[::-1], after([1] * 12, [0] * 12, [1] * 12, [0] * 12))


# WINDOW MARGIN

@pytest.mark.parametrize("dip, margin", [(-34e-12, 37e-12), (+34e-12, 27e-12), (-75e-12, -4e-12), (0.0, 61e-12)])
def test_margin_is_taken_on_the_side_of_the_dip(dip, margin):
    assert coldstart.window_margin(dip, (-71e-12, 61e-12)) == pytest.approx(margin)


def test_window_without_zero_fails():
    with pytest.raises(ValueError):
        coldstart.window_margin(-1e-12, (10e-12, 60e-12))


def test_rows_with_a_missing_series_fail(tmp_path):
    with pytest.raises(ValueError):
        coldstart.write_rows(tmp_path / "rows.csv", {"time": [1e-9]}, coldstart.MODEL_COLUMNS)


def test_rows_are_scaled(tmp_path):
    path = tmp_path / "rows.csv"
    coldstart.write_rows(path, {"time": [2e-9], "error": [-3e-12], "vc1": [0.8], "vc2": [0.7]}, coldstart.MODEL_COLUMNS)
    assert path.read_text().splitlines() == ["time_ns,error_ps,vc1_v,vc2_v", "2,-3,0.8,0.7"]


# HOLD THROUGH THE DROP OF WIDE

TIMES = 2e-9 * np.arange(120)
SWITCH = 100e-9
CLOCK = 16e-9 * np.arange(15)


def dip_trace(depth):
    errors = np.full(TIMES.size, -4e-12)
    errors[55] = -4e-12 + depth
    return errors


def test_lock_held_with_a_dip_inside_the_window():
    lock = [0] * 6 + [1] * 9
    figures = coldstart.hold(TIMES, dip_trace(-30e-12), SWITCH, (-60e-12, 60e-12), CLOCK, lock, 6)
    assert figures["held"] == 1 and figures["dip"] == pytest.approx(-30e-12)
    assert figures["margin"] == pytest.approx(26e-12) and figures["outside"] == 0
    assert figures["cycles"] == 70 and figures["reads"] == 8


def test_dip_outside_the_window_is_counted_and_its_margin_negative():
    lock = [0] * 6 + [1] * 9
    figures = coldstart.hold(TIMES, dip_trace(-70e-12), SWITCH, (-60e-12, 60e-12), CLOCK, lock, 6)
    assert figures["outside"] == 1 and figures["margin"] == pytest.approx(-14e-12)


@pytest.mark.parametrize("lock, edges", [([0] * 6 + [1] * 5 + [0] * 4, CLOCK),      # lock falls after the drop
                                          ([0] * 6 + [1] * 3, CLOCK[:9])])           # three reads after it
def test_lock_that_falls_or_is_not_read_long_enough_is_not_held(lock, edges):
    assert coldstart.hold(TIMES, dip_trace(-30e-12), SWITCH, (-60e-12, 60e-12), edges, lock, 6)["held"] == 0


@pytest.mark.parametrize("lock, edge", [([0] * 15, 6), ([0] * 6 + [1] * 9, 20), ([0] * 6 + [1] * 8, 6)])
def test_hold_without_a_lock_edge_or_with_unequal_lengths_fails(lock, edge):
    with pytest.raises(ValueError):
        coldstart.hold(TIMES, dip_trace(-30e-12), SWITCH, (-60e-12, 60e-12), CLOCK, lock, edge)


# RUNS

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


# REPEATED TIME POINTS

def test_repeated_time_points_keep_the_last_sample():
    data = {"time": np.array([0.0, 1e-9, 1e-9, 2e-9]), "v(x)": np.array([0.1, 0.2, 0.3, 0.4])}
    once = coldstart.single_times(data)
    assert once["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert once["v(x)"].tolist() == [0.1, 0.3, 0.4]
    assert measure.rising_edges(once["time"], once["v(x)"], 0.25).size == 1


def test_time_that_falls_back_still_fails():
    with pytest.raises(ValueError):
        coldstart.single_times({"time": np.array([0.0, 2e-9, 1e-9]), "v(x)": np.array([0.0, 1.0, 0.0])})
    with pytest.raises(ValueError):
        measure.rising_edges(np.array([0.0, 2e-9, 1e-9]), np.array([0.0, 1.0, 0.0]), 0.5)
