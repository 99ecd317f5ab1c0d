import importlib.util

import numpy as np
import pytest

from sim import spice

spec = importlib.util.spec_from_file_location("ripple_check", spice.ROOT / "bench" / "ripple_check.py")
ripple_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ripple_check)

T = 2e-9
RIPPLE = 100e-9


def edges(count=260, start=0.0):
    return start + T * np.arange(count)


def test_peak_to_peak_of_a_sine_in_whole_periods():
    times = edges()
    offsets = 5e-12 * np.sin(2 * np.pi * times / RIPPLE)
    assert ripple_check.offset_pp(times, offsets, 0.0, RIPPLE, 4) == pytest.approx(10e-12, rel=1e-3)


def test_first_ripple_period_is_left_out():
    times = edges()
    offsets = np.zeros(times.size)
    offsets[10] = 40e-12
    offsets[120] = 3e-12
    assert ripple_check.offset_pp(times, offsets, 0.0, RIPPLE, 4) == pytest.approx(3e-12)


@pytest.mark.parametrize("high, low", [(60, 200), (200, 60)])
def test_spike_and_dip_in_either_order(high, low):
    times = edges()
    offsets = np.zeros(times.size)
    offsets[high] = 8e-12
    offsets[low] = -3e-12
    assert ripple_check.offset_pp(times, offsets, 0.0, RIPPLE, 4) == pytest.approx(11e-12)


@pytest.mark.parametrize("times, offsets", [
    (edges(200), np.zeros(200)),                     # ends a ripple period short
    (edges(260, start=120e-9), np.zeros(260)),       # starts after the first period
    (edges(260), np.zeros(259)),
    (np.array([]), np.array([])),
])
def test_run_that_does_not_cover_the_periods_fails(times, offsets):
    with pytest.raises(ValueError):
        ripple_check.offset_pp(times, offsets, 0.0, RIPPLE, 4)


@pytest.mark.parametrize("amplitude, phase", [(7e-12, 0.4), (3e-12, -2.0)])
def test_sine_component_gives_amplitude_phase_and_mean(amplitude, phase):
    times = edges()
    values = amplitude * np.sin(2 * np.pi * times / RIPPLE + phase) - 2e-12
    part = ripple_check.sine_component(times, values, 1 / RIPPLE)
    assert part["amplitude"] == pytest.approx(amplitude, rel=1e-6)
    assert part["phase"] == pytest.approx(phase, abs=1e-6)
    assert part["mean"] == pytest.approx(-2e-12, rel=1e-6)
    assert part["residual_pp"] < 1e-18


def test_sine_component_of_too_few_samples_fails():
    with pytest.raises(ValueError):
        ripple_check.sine_component(edges(3), np.zeros(3), 1 / RIPPLE)


# HARMONIC FIT OVER ONE PERIOD

SLOW = 2e6


def window(start=60e-9, span=500e-9):
    return start + T * np.arange(int(span / T))


@pytest.mark.parametrize("pp, phase", [(6.1e-12, 0.3), (3.05e-12, -1.9)])
def test_fundamental_under_harmonics_and_drift(pp, phase):
    times = window()
    angle = 2 * np.pi * SLOW * times
    values = pp / 2 * np.sin(angle + phase) + 0.8e-12 * np.sin(2 * angle) - 5e-12 + 4e-6 * (times - 3e-7)
    part = ripple_check.harmonic_component(times, values, SLOW)
    assert part["pp"] == pytest.approx(pp, rel=1e-6)
    assert part["phase"] == pytest.approx(phase, abs=1e-6)
    assert part["slope"] == pytest.approx(4e-6, rel=1e-6)
    assert part["residual_pp"] < 1e-18


@pytest.mark.parametrize("times, values", [
    (window(span=300e-9), np.zeros(window(span=300e-9).size)),     # under one period
    (window(), np.zeros(window().size - 1)),
    (window(), np.full(window().size, np.nan)),
])
def test_harmonic_fit_of_a_short_or_garbled_window_fails(times, values):
    with pytest.raises(ValueError):
        ripple_check.harmonic_component(times, values, SLOW)


# RIPPLED LESS QUIET

def quiet_pair(count=160):
    """A rippled run with a 5 ps p-p sine at the ripple frequency on top of a 2 ps p-p
    disturbance every other edge, and the quiet run with the disturbance alone."""
    times = edges(count)
    disturbance = 1e-12 * np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    ripple = 2.5e-12 * np.sin(2 * np.pi * times / RIPPLE)
    return times, ripple + disturbance, disturbance


def test_difference_takes_out_the_quiet_runs_disturbance():
    times, rippled, quiet = quiet_pair()
    less = ripple_check.quiet_difference(times, rippled, times, quiet, 0.0, RIPPLE, 2, 1 / RIPPLE)
    assert less["pp"] == pytest.approx(5e-12, rel=0.01)
    assert less["fundamental_pp"] == pytest.approx(5e-12, rel=0.01)
    assert less["quiet_pp"] == pytest.approx(2e-12, rel=1e-6)
    assert less["rippled_pp"] == pytest.approx(7e-12, rel=0.01)
    # only periods 2 and 3 are measured
    assert less["times"][0] >= RIPPLE and less["times"][-1] < 3 * RIPPLE


def test_difference_is_rippled_less_quiet_not_the_other_way():
    times, rippled, quiet = quiet_pair()
    rippled = rippled + 3e-12 * (times > 2 * RIPPLE)      # a step in the rippled run alone
    less = ripple_check.quiet_difference(times, rippled, times, quiet, 0.0, RIPPLE, 2, 1 / RIPPLE)
    late = less["times"] > 2 * RIPPLE
    assert np.mean(less["difference"][late]) > 2e-12
    swapped = ripple_check.quiet_difference(times, quiet, times, rippled, 0.0, RIPPLE, 2, 1 / RIPPLE)
    assert np.mean(swapped["difference"][late]) < -2e-12
    assert swapped["quiet_pp"] > less["quiet_pp"]


def test_quiet_edges_are_matched_by_time_not_by_index():
    times, rippled, quiet = quiet_pair()
    # the quiet run lost its first three edges: matching by index would shift it by three
    less = ripple_check.quiet_difference(times, rippled, times[3:], quiet[3:], 0.0, RIPPLE, 2, 1 / RIPPLE)
    assert less["pp"] == pytest.approx(5e-12, rel=0.01)


@pytest.mark.parametrize("quiet_times", [
    edges(160) + 0.3 * T,          # the quiet run's edges lie between the rippled run's
    edges(120),                    # the quiet run ends before the window does
    edges(1),                      # one edge
])
def test_unmatched_or_short_quiet_run_fails(quiet_times):
    times, rippled, _ = quiet_pair()
    with pytest.raises(ValueError):
        ripple_check.quiet_difference(times, rippled, quiet_times, np.zeros(quiet_times.size), 0.0, RIPPLE, 2,
                                      1 / RIPPLE)


def test_garbled_quiet_offsets_fail():
    times, rippled, quiet = quiet_pair()
    quiet[40] = np.nan
    with pytest.raises(ValueError):
        ripple_check.quiet_difference(times, rippled, times, quiet, 0.0, RIPPLE, 2, 1 / RIPPLE)


@pytest.mark.parametrize("corner, band", [("tt", 3), ("ss_hot", 1), ("ff_cold", 5)])
def test_model_run_covers_the_measured_periods(corner, band):
    # the model's offsets must reach the end of the last measured ripple period at every corner
    from model.fit import load_fit
    fit = load_fit(spice.ROOT / "model" / "fits" / f"{corner}.json")
    frequency = 2e6
    times, offsets = ripple_check.model_offsets(fit, 500e6, band, 2, frequency, 1.5e-6)
    assert times[-1] >= 1.5e-6 - 1.5 * T
    assert np.isfinite(ripple_check.offset_pp(times, offsets, 0.0, 1 / frequency, 2))
