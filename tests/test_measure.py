import numpy as np
import pytest

from sim import measure

T = 2e-9


def square(t, period=T, delay=0.0, edge=50e-12, high=1.8):
    """Trapezoid clock with linear edges, rising at delay + k*period."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


def uneven_axis(t_end, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps) * t_end / steps.sum()))


# EDGES

def test_rising_edges_on_uneven_steps():
    t = uneven_axis(10e-9, 4000)
    edges = measure.rising_edges(t, square(t, delay=0.3e-9), 0.9)
    expected = 0.3e-9 + 25e-12 + T * np.arange(5)
    assert edges == pytest.approx(expected, abs=0.5e-12)


def test_falling_edges_on_uneven_steps():
    t = uneven_axis(10e-9, 4000)
    edges = measure.falling_edges(t, square(t, delay=0.3e-9), 0.9)
    expected = 0.3e-9 + T / 2 + 25e-12 + T * np.arange(5)
    assert edges == pytest.approx(expected, abs=0.5e-12)


def test_crossing_interpolates_between_two_samples():
    t = np.array([0.0, 1e-9, 3e-9])
    v = np.array([0.0, 0.5, 1.5])
    assert measure.rising_edges(t, v, 1.0) == pytest.approx([2e-9], abs=1e-18)
    assert measure.falling_edges(t, v[::-1], 1.0) == pytest.approx([0.5e-9], abs=1e-18)


def test_edges_keep_their_direction():
    t = np.linspace(0, 4e-9, 401)
    v = np.where(t < 1e-9, 0.0, np.where(t < 3e-9, 1.8, 0.0))
    assert measure.rising_edges(t, v, 0.9)[0] < 1.01e-9
    assert measure.falling_edges(t, v, 0.9)[0] > 2.99e-9


def test_level_touched_from_below_counts_once_each_way():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.rising_edges(t, v, 1.0) == pytest.approx([2.0])
    assert measure.falling_edges(t, v, 1.0) == pytest.approx([2.0])


@pytest.mark.parametrize("function", [measure.rising_edges, measure.falling_edges])
@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 2.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 2.0, 0.0]),
    ([0.0, np.nan, 2.0], [0.0, 2.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 0.0]),
    ([0.0, 1.0, 2.0], [0.5, 0.5, 0.5]),
])
def test_edges_reject_bad_traces(function, t, v):
    with pytest.raises(ValueError):
        function(t, v, 1.0)


# PHASE ERRORS

def test_phase_error_sign_and_value():
    ref = 1e-9 + T * np.arange(10)
    times, late = measure.phase_errors(ref, ref + 30e-12)
    assert times == pytest.approx(ref)
    assert late == pytest.approx(np.full(10, 30e-12), abs=1e-16)
    _, early = measure.phase_errors(ref, ref - 30e-12)
    assert early == pytest.approx(np.full(10, -30e-12), abs=1e-16)


def test_phase_error_picks_the_nearest_edge_of_two():
    ref = T * np.arange(1, 6)
    fb = np.sort(np.concatenate((ref - 0.4e-9, ref + 0.1e-9)))
    _, error = measure.phase_errors(ref, fb)
    assert error == pytest.approx(np.full(5, 0.1e-9), abs=1e-16)
    fb = np.sort(np.concatenate((ref - 0.1e-9, ref + 0.4e-9)))
    _, error = measure.phase_errors(ref, fb)
    assert error == pytest.approx(np.full(5, -0.1e-9), abs=1e-16)


def test_phase_error_skips_reference_edges_without_feedback():
    ref = T * np.arange(1, 9)
    fb = np.concatenate(([ref[1] - 0.9e-9], ref[3:6] + 20e-12))
    times, error = measure.phase_errors(ref, fb)
    assert times == pytest.approx(ref[[1, 3, 4, 5]])
    assert error == pytest.approx([-0.9e-9, 20e-12, 20e-12, 20e-12], abs=1e-16)


def test_phase_error_half_period_limit():
    ref = T * np.arange(1, 5)
    _, error = measure.phase_errors(ref, ref + 0.9e-9)
    assert error == pytest.approx(np.full(4, 0.9e-9))
    _, error = measure.phase_errors(ref, ref + 1.1e-9)
    assert error == pytest.approx(np.full(3, -0.9e-9))


@pytest.mark.parametrize("ref, fb", [
    ([], [1e-9]),
    ([1e-9, 3e-9], []),
    ([1e-9], [1e-9]),
    ([3e-9, 1e-9, 5e-9], [1e-9, 3e-9, 5e-9]),
    ([1e-9, 3e-9, 5e-9], [3e-9, 1e-9]),
    ([1e-9, np.nan, 5e-9], [1e-9]),
    ([1e-9, 3e-9, 5e-9], [100e-9]),
])
def test_phase_error_rejects_bad_edges(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


# SAMPLING

def test_sample_at_interpolates():
    t = np.array([0.0, 1e-9, 4e-9])
    v = np.array([0.4, 0.6, 1.2])
    assert measure.sample_at(t, v, [0.5e-9, 2e-9, 4e-9]) == pytest.approx([0.5, 0.8, 1.2])


@pytest.mark.parametrize("times", [[], [5e-9], [-1e-9], [np.nan]])
def test_sample_at_rejects_bad_times(times):
    with pytest.raises(ValueError):
        measure.sample_at([0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], times)


@pytest.mark.parametrize("t, v", [
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 2.0]),
])
def test_sample_at_rejects_bad_traces(t, v):
    with pytest.raises(ValueError):
        measure.sample_at(t, v, [0.5e-9])


# LOCK

def lock_inputs(count=40, error=None, vc1=0.9, vc2=0.8):
    times = T * np.arange(count)
    if error is None:
        error = np.full(count, 4e-12)
    return dict(times=times, errors=error, vc1=np.full(count, vc1), vc2=np.full(count, vc2),
                early=np.zeros(count), late=np.zeros(count), delays=T + error, period=T)


def test_lock_figures_locked():
    error = 4e-12 + 3e-12 * np.sin(np.arange(40))
    figures = measure.lock_figures(**lock_inputs(error=error))
    assert figures["locked"] == 1
    assert figures["mean_error_ps"] == pytest.approx(error[-32:].mean() * 1e12)
    assert figures["static_phase_error_ps"] == pytest.approx(abs(error[-32:].mean()) * 1e12)
    assert figures["error_pp_ps"] == pytest.approx(np.ptp(error[-32:]) * 1e12)


def test_lock_figures_negative_mean():
    figures = measure.lock_figures(**lock_inputs(error=np.full(40, -7e-12)))
    assert figures["mean_error_ps"] == pytest.approx(-7.0)
    assert figures["static_phase_error_ps"] == pytest.approx(7.0)


def test_lock_figures_static_error_is_the_magnitude_of_the_mean():
    error = np.tile([2e-12, -6e-12], 20)
    figures = measure.lock_figures(**lock_inputs(error=error))
    assert figures["mean_error_ps"] == pytest.approx(-2.0)
    assert figures["static_phase_error_ps"] == pytest.approx(2.0)


def test_lock_figures_look_only_at_the_last_cycles():
    error = np.concatenate((np.linspace(200e-12, 0, 8), np.full(32, 2e-12)))
    inputs = lock_inputs(error=error)
    inputs["vc1"][:8] = 0.1
    inputs["late"][:8] = 1.8
    figures = measure.lock_figures(**inputs)
    assert figures["locked"] == 1
    assert figures["error_pp_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vc1_min"] == pytest.approx(0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_figures_peak_to_peak_in_both_orders(order):
    error = np.full(40, 3e-12)
    error[-20], error[-10] = (-4e-12, 8e-12)[::order]
    figures = measure.lock_figures(**lock_inputs(error=error))
    assert figures["error_pp_ps"] == pytest.approx(12.0)
    assert figures["locked"] == 0


@pytest.mark.parametrize("name, index, value", [
    ("vc1", -5, 0.39), ("vc1", -25, 1.41), ("vc2", -5, 1.41), ("vc2", -25, 0.39),
    ("early", -3, 1.8), ("late", -30, 1.8),
])
def test_lock_figures_each_condition_breaks_lock(name, index, value):
    inputs = lock_inputs()
    inputs[name][index] = value
    figures = measure.lock_figures(**inputs)
    assert figures["locked"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_lock_figures_vc_extremes_in_both_orders(order):
    inputs = lock_inputs()
    inputs["vc1"][-10], inputs["vc1"][-20] = (0.5, 1.3)[::order]
    inputs["vc2"][-10], inputs["vc2"][-20] = (0.6, 1.1)[::order]
    figures = measure.lock_figures(**inputs)
    assert (figures["vc1_min"], figures["vc1_max"]) == pytest.approx((0.5, 1.3))
    assert (figures["vc2_min"], figures["vc2_max"]) == pytest.approx((0.6, 1.1))
    assert figures["locked"] == 1


def test_lock_figures_need_enough_edges():
    with pytest.raises(ValueError):
        measure.lock_figures(**lock_inputs(count=31))


@pytest.mark.parametrize("periods", [2, 3])
def test_lock_figures_reject_a_harmonic_lock(periods):
    ref = 0.2e-9 + T * np.arange(60)
    fb = ref[:-periods] + periods * T + 3e-12
    times, errors = measure.phase_errors(ref, fb, T)
    assert np.allclose(errors, 3e-12)
    paired, delays = measure.line_delays(ref, fb)
    assert np.allclose(delays, periods * T + 3e-12)
    count = 40
    inputs = lock_inputs(count=count, error=errors[-count:])
    inputs["delays"] = delays[-count:]
    figures = measure.lock_figures(**inputs)
    assert figures["locked"] == 0
    assert figures["delay_periods_min"] == pytest.approx(periods, abs=0.01)


def test_lock_figures_at_one_period_after_a_start_from_rest():
    ref = 0.2e-9 + T * np.arange(60)
    fb = ref + T - 5e-12
    paired, delays = measure.line_delays(ref, np.concatenate(([0.05e-9], fb)))
    assert paired.size == 60
    assert np.allclose(delays, T - 5e-12)
    inputs = lock_inputs(error=np.full(40, -5e-12))
    inputs["delays"] = delays[-40:]
    assert measure.lock_figures(**inputs)["locked"] == 1


def test_line_delays_pair_edges_by_count_not_by_distance():
    ref = T * np.arange(10)
    fb = ref[:8] + 2.4e-9
    paired, delays = measure.line_delays(ref, fb)
    assert paired.size == 8
    assert np.allclose(delays, 2.4e-9)


@pytest.mark.parametrize("error", [6e-12, -4e-12])
def test_line_delays_of_a_line_that_holds_an_edge_at_the_start(error):
    # a deck from a settled state: the edge launched before the run arrives a few ps after or
    # before the first reference edge, and the line's delay is one period plus the error
    ref = 0.3e-9 + T * np.arange(12)
    fb = np.concatenate(([ref[0] + error], ref + T + error))
    paired, delays = measure.line_delays(ref, fb, in_flight=1)
    assert paired == pytest.approx(ref)
    assert delays == pytest.approx(np.full(12, T + error), abs=1e-16)
    # counted as empty, a line whose held edge comes after the first reference edge would give
    # a delay of a few ps (the tt lock deck's first run, whose split came out NaN)
    _, empty = measure.line_delays(ref, fb)
    expected = error if error > 0 else T + error
    assert empty[:11] == pytest.approx(np.full(11, expected), abs=1e-16)
    with pytest.raises(ValueError):
        measure.line_delays(ref, fb, in_flight=-1)
    with pytest.raises(ValueError):
        measure.line_delays(ref[:1], fb, in_flight=1)


def test_half_delays_of_a_line_that_holds_an_edge_on_its_way_out():
    ref = 0.3e-9 + T * np.arange(12)
    first, second = 0.99e-9, 1.015e-9
    mid = np.concatenate(([ref[0] - T + first], ref + first))
    out = np.concatenate(([ref[0] - T + first + second], ref + first + second))
    _, d1, d2 = measure.half_delays(ref, mid, out, (0, 1))
    assert d1 == pytest.approx(np.full(12, first), abs=1e-16)
    assert d2 == pytest.approx(np.full(12, second), abs=1e-16)


@pytest.mark.parametrize("ref, fb", [([], [1e-9]), ([1e-9], []), ([1e-9, 0.5e-9], [2e-9]),
                                     ([2e-9], [1e-9]), ([np.nan], [1e-9])])
def test_line_delays_reject_bad_edges(ref, fb):
    with pytest.raises(ValueError):
        measure.line_delays(ref, fb)


@pytest.mark.parametrize("name", ["errors", "vc1", "late", "delays"])
def test_lock_figures_reject_bad_vectors(name):
    inputs = lock_inputs()
    inputs[name] = inputs[name][:-1]
    with pytest.raises(ValueError):
        measure.lock_figures(**inputs)
    inputs = lock_inputs()
    inputs[name][-4] = np.nan
    with pytest.raises(ValueError):
        measure.lock_figures(**inputs)


# LOOP TWO AND THE HALVES

def test_half_delays_of_a_split_line():
    ref = 0.2e-9 + T * np.arange(20)
    first, second = 0.97e-9, 1.05e-9
    launched, d1, d2 = measure.half_delays(ref, ref + first, ref + first + second)
    assert launched == pytest.approx(ref)
    assert d1 == pytest.approx(np.full(20, first), abs=1e-16)
    assert d2 == pytest.approx(np.full(20, second), abs=1e-16)


def test_half_delays_see_swapped_taps():
    ref = 0.2e-9 + T * np.arange(20)
    _, d1, d2 = measure.half_delays(ref, ref + 2.02e-9, ref + 0.97e-9)
    assert d1 == pytest.approx(np.full(20, 2.02e-9), abs=1e-16)
    assert d2 == pytest.approx(np.full(20, -1.05e-9), abs=1e-16)


def test_half_delays_pair_by_count_from_a_start_at_rest():
    ref = 0.2e-9 + T * np.arange(20)
    mid = np.concatenate(([0.1e-9], ref + 1.3e-9))
    out = ref[:-1] + 2.5e-9
    launched, d1, d2 = measure.half_delays(ref, mid, out)
    assert launched.size == 19
    assert d1 == pytest.approx(np.full(19, 1.3e-9), abs=1e-16)
    assert d2 == pytest.approx(np.full(19, 1.2e-9), abs=1e-16)


@pytest.mark.parametrize("ref, mid, out", [([], [1e-9], [2e-9]), ([0.0], [], [2e-9]), ([0.0], [1e-9], []),
                                           ([0.0], [1e-9], [np.nan]), ([0.0, 2e-9], [3e-9, 1e-9], [4e-9])])
def test_half_delays_reject_bad_edges(ref, mid, out):
    with pytest.raises(ValueError):
        measure.half_delays(ref, mid, out)


def test_nearest_values_pick_the_nearest_event_on_either_side():
    times = T * np.arange(1, 5)
    events = np.array([T - 0.3e-9, 2 * T + 0.6e-9, 3 * T + 0.2e-9, 4 * T - 0.1e-9, 4 * T + 0.5e-9])
    values = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert measure.nearest_values(times, events, values, T) == pytest.approx([1.0, 2.0, 3.0, 4.0])


def test_nearest_values_leave_a_gap_without_an_event():
    times = T * np.arange(1, 4)
    values = measure.nearest_values(times, [T + 0.1e-9, 3 * T - 0.2e-9], [7.0, 9.0], T)
    assert values[0] == 7.0 and values[2] == 9.0
    assert np.isnan(values[1])


@pytest.mark.parametrize("times, events, values, period", [
    ([1e-9], [1e-9, 2e-9], [1.0], T), ([1e-9], [], [], T), ([1e-9], [2e-9, 1e-9], [1.0, 2.0], T),
    ([np.nan], [1e-9], [1.0], T), ([1e-9], [1e-9], [np.nan], T), ([1e-9], [1e-9], [1.0], 0.0),
])
def test_nearest_values_reject_bad_input(times, events, values, period):
    with pytest.raises(ValueError):
        measure.nearest_values(times, events, values, period)


def loop_two_inputs(count=40, error2=3e-12, split=20e-12, vc1=0.9, vc2=0.8):
    return dict(errors2=np.full(count, error2), splits=np.full(count, split),
                vc1=np.full(count, vc1), vc2=np.full(count, vc2))


def test_loop_two_figures_known_answer():
    inputs = loop_two_inputs()
    inputs["errors2"] = 3e-12 + 2e-12 * np.sin(np.arange(40))
    inputs["vc2"] = 0.8 + 0.01 * np.cos(np.arange(40))
    figures = measure.loop_two_figures(**inputs)
    assert figures["mean_pfd2_error_ps"] == pytest.approx(inputs["errors2"][-32:].mean() * 1e12)
    assert figures["pfd2_error_ps"] == pytest.approx(figures["mean_pfd2_error_ps"])
    assert figures["split_ps"] == pytest.approx(20.0)
    assert figures["vc2_mean"] == pytest.approx(inputs["vc2"][-32:].mean())
    assert figures["split_v"] == pytest.approx(0.9 - inputs["vc2"][-32:].mean())
    assert figures["lock_margin_v"] == pytest.approx(inputs["vc2"][-32:].mean() - 0.4)
    assert figures["lock_margin_node"] == "vc2"


def test_loop_two_figures_print_magnitudes_and_keep_signs():
    figures = measure.loop_two_figures(**loop_two_inputs(error2=-6e-12, split=-25e-12, vc1=0.7, vc2=0.95))
    assert figures["mean_pfd2_error_ps"] == pytest.approx(-6.0)
    assert figures["pfd2_error_ps"] == pytest.approx(6.0)
    assert figures["mean_split_ps"] == pytest.approx(-25.0)
    assert figures["split_ps"] == pytest.approx(25.0)
    assert figures["mean_split_v"] == pytest.approx(-0.25)
    assert figures["split_v"] == pytest.approx(0.25)


def test_loop_two_figures_look_only_at_the_last_cycles():
    inputs = loop_two_inputs()
    inputs["errors2"][:8] = np.nan
    inputs["splits"][:8] = 300e-12
    inputs["vc1"][0] = np.nan
    figures = measure.loop_two_figures(**inputs)
    assert figures["pfd2_error_ps"] == pytest.approx(3.0)
    assert figures["split_ps"] == pytest.approx(20.0)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("low, high, margin", [(0.55, 1.3, 0.1), (0.45, 1.2, 0.05), (0.3, 1.2, -0.1),
                                               (0.9, 1.5, -0.1)])
def test_loop_two_figures_least_margin_in_both_orders(order, low, high, margin):
    vc1, vc2 = (low, high)[::order]
    figures = measure.loop_two_figures(**loop_two_inputs(vc1=vc1, vc2=vc2))
    assert figures["lock_margin_v"] == pytest.approx(margin)
    tighter = low if low - 0.4 < 1.4 - high else high
    assert figures["lock_margin_node"] == ("vc1" if vc1 == tighter else "vc2")


def test_loop_two_figures_need_enough_edges():
    with pytest.raises(ValueError):
        measure.loop_two_figures(**loop_two_inputs(count=31))


@pytest.mark.parametrize("name", ["errors2", "splits", "vc1", "vc2"])
def test_loop_two_figures_reject_bad_vectors(name):
    inputs = loop_two_inputs()
    inputs[name] = inputs[name][:-1]
    with pytest.raises(ValueError):
        measure.loop_two_figures(**inputs)
    inputs = loop_two_inputs()
    inputs[name][-5] = np.nan
    with pytest.raises(ValueError):
        measure.loop_two_figures(**inputs)


# POWER

def test_average_power_of_a_constant_current():
    t = uneven_axis(10e-9, 500)
    i = np.full(t.size, -1e-3)
    assert measure.average_power(t, 1.8, i, 2e-9, 8e-9) == pytest.approx(1.8e-3, rel=1e-12)


def test_average_power_sign_follows_the_current():
    t = np.linspace(0, 1e-9, 11)
    assert measure.average_power(t, 1.8, np.full(11, 1e-3), 0, 1e-9) == pytest.approx(-1.8e-3)


def test_average_power_of_a_ramp_over_part_of_the_run():
    t = uneven_axis(4e-9, 300)
    i = -1e-3 * t / 4e-9
    v = np.full(t.size, 2.0)
    # mean of -v*i from 1 ns to 3 ns is 2 V * 0.5 mA
    assert measure.average_power(t, v, i, 1e-9, 3e-9) == pytest.approx(1e-3, rel=1e-9)


def test_average_power_interpolates_the_window_edges():
    t = np.array([0.0, 1e-9, 2e-9])
    i = np.array([0.0, -2e-3, 0.0])
    # triangle over 0.5..1.5 ns: mean of 1, 2, 1 mA pieces is 1.5 mA
    assert measure.average_power(t, 1.0, i, 0.5e-9, 1.5e-9) == pytest.approx(1.5e-3)


@pytest.mark.parametrize("t0, t1", [(2e-9, 2e-9), (3e-9, 2e-9), (-1e-9, 2e-9), (1e-9, 20e-9),
                                    (np.nan, 2e-9)])
def test_average_power_rejects_bad_windows(t0, t1):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.average_power(t, 1.8, np.full(11, -1e-3), t0, t1)


@pytest.mark.parametrize("t, v, i", [
    ([], 1.8, []),
    ([0.0, 1e-9, 2e-9], 1.8, [0.0, -1e-3]),
    ([0.0, 1e-9, 2e-9], [1.8, 1.8], [0.0, -1e-3, 0.0]),
    ([0.0, 2e-9, 1e-9], 1.8, [0.0, -1e-3, 0.0]),
    ([0.0, 1e-9, 2e-9], 1.8, [0.0, np.nan, 0.0]),
])
def test_average_power_rejects_bad_traces(t, v, i):
    with pytest.raises(ValueError):
        measure.average_power(t, v, i, 0.2e-9, 0.8e-9)


# SETTLING

def decay(count=150, step=200e-12, final=5e-12, cycles_tau=12.0, release=4e-9):
    times = release + T * np.arange(1, count + 1)
    errors = final + step * np.exp(-np.arange(count) / cycles_tau)
    return times, errors


def test_settling_of_an_exponential():
    times, errors = decay()
    settled = measure.settling_time(times, errors, 4e-9)
    # |error - final| > 10% of the step up to index floor(tau*ln 10) = 27
    assert settled == pytest.approx(times[27] - 4e-9)


def test_settling_about_the_run_own_final_value():
    times, errors = decay(final=-30e-12)
    settled = measure.settling_time(times, errors, 4e-9)
    assert settled == pytest.approx(times[27] - 4e-9)


def test_settling_of_a_negative_step_and_a_slower_loop():
    times, errors = decay(step=-150e-12, cycles_tau=15.0)
    assert measure.settling_time(times, errors, 4e-9) == pytest.approx(times[34] - 4e-9)


def test_settling_sees_a_late_excursion():
    times, errors = decay()
    errors[80] += 50e-12
    assert measure.settling_time(times, errors, 4e-9) == pytest.approx(times[80] - 4e-9)


def test_settling_ignores_errors_before_release():
    times, errors = decay()
    times = np.concatenate(([1e-9, 2e-9], times))
    errors = np.concatenate(([900e-12, -900e-12], errors))
    assert measure.settling_time(times, errors, 4e-9) == pytest.approx(times[29] - 4e-9)


@pytest.mark.parametrize("final", [5e-12, 9e-12])
def test_settling_to_a_final_value_given(final):
    # the run's own tail rings by 5 ps; the final value of a settled run replaces its mean
    times, errors = decay(count=80)
    errors[-32:] += 5e-12 * np.sin(np.arange(32))
    settled = measure.settling_time(times, errors, 4e-9, final=final)
    last = np.flatnonzero(np.abs(errors - final) > 0.1 * abs(errors[0] - final))[-1]
    assert settled == pytest.approx(times[last] - 4e-9)
    # 200 ps exp(-k/12) - (final - 5 ps) stays over a tenth of the step up to k = 27 or 25
    assert last == (27 if final == 5e-12 else 25)
    with pytest.raises(ValueError):
        measure.settling_time(times, errors, 4e-9, final=float("nan"))


def test_settling_fails_when_the_tail_is_not_settled():
    times, errors = decay(count=50, cycles_tau=20.0)
    with pytest.raises(ValueError):
        measure.settling_time(times, errors, 4e-9)


@pytest.mark.parametrize("times, errors, release", [
    (T * np.arange(40), np.full(40, 3e-12), 0.0),
    (T * np.arange(40), np.linspace(1e-10, 0, 40), 100e-9),
    (T * np.arange(20), np.linspace(1e-10, 0, 20), 0.0),
    (T * np.arange(40), np.linspace(1e-10, 0, 39), 0.0),
    (T * np.arange(40)[::-1], np.linspace(1e-10, 0, 40), 0.0),
    (T * np.arange(40), np.full(40, np.nan), 0.0),
    (np.array([]), np.array([]), 0.0),
])
def test_settling_rejects_bad_input(times, errors, release):
    with pytest.raises(ValueError):
        measure.settling_time(times, errors, release)
