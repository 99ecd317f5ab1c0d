import json

import numpy as np
import pytest
from scipy.optimize import curve_fit

from model import fit as fitting
from model.loop import Detector, Loop, lock_point, output_offsets, run_from, settle_in_lock, supply_jitter
from model.tables import linear_fit, release_shape
from sim import spice

FREF = 500e6
GAIN = 300e-12               # s/V of one half in the linear fit


def vc_for(error, gain=GAIN):
    """vc at which a half of the linear fit (band 3) is error longer than T/2."""
    return 0.9 + error / gain


def amplitude(times, values, frequency):
    """Amplitude of the sine at frequency in a record, by least squares with an offset."""
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(times)])
    coeffs = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(np.hypot(coeffs[0], coeffs[1]))


# LOOP NUMBERS OF A KNOWN FIT

def test_figures_of_a_linear_fit():
    fit = linear_fit(wn1=3e7, wn2=7e7)
    numbers = fitting.figures(fit)
    assert numbers["band"] == 3
    assert numbers["vc1"] == pytest.approx(0.9, abs=1e-6)
    assert numbers["k1"] == pytest.approx(GAIN, rel=1e-6)
    assert numbers["ip2"] == pytest.approx(240e-6, rel=1e-6)
    assert numbers["wn1"] == pytest.approx(3e7, rel=1e-6)
    assert numbers["wn2"] == pytest.approx(7e7, rel=1e-6)
    assert numbers["q"] == pytest.approx(np.sqrt(3 / 7), rel=1e-6)
    assert numbers["fn"] == pytest.approx(np.sqrt(21e14) / (2 * np.pi), rel=1e-6)


# STEP RESPONSE: TWO REAL POLES

@pytest.mark.parametrize("wn1, wn2", [(1e7, 2e7), (2e7, 1e7)])
def test_step_response_has_real_poles_at_wn1_and_wn2(wn1, wn2):
    # First half 150 ps short, second half 50 ps short: loop two settles alone at WN2 and
    # loop one takes its residue as a disturbance, so E = A exp(-WN1 t) + B exp(-WN2 t)
    # with B = WN2 e2 / (WN2 - WN1). Both halves start short, as after the presets, so that
    # each detector's first edge after arm is a feedback edge.
    fit = linear_fit(wn1=wn1, wn2=wn2)
    e1, e2 = -150e-12, -50e-12
    run = run_from(fit, FREF, 3, vc_for(e1), vc_for(e2), 4e-9, 400)
    armed = run["time"] > 4e-9
    t = run["time"][armed] - 4e-9
    error = run["error"][armed]
    assert error[0] == pytest.approx(e1 + e2, abs=1e-15)

    def model(t, a, rate_a, b, rate_b):
        return a * np.exp(-rate_a * t) + b * np.exp(-rate_b * t)

    b_expected = wn2 * e2 / (wn2 - wn1)
    a_expected = e1 + e2 - b_expected
    guess = (0.8 * a_expected, 0.8 * wn1, 1.2 * b_expected, 1.25 * wn2)
    (a, rate_a, b, rate_b), _ = curve_fit(model, t, error, p0=guess, maxfev=20000)
    # The discrete loop's pole per cycle is 1 - WN/Fref, a rate of -ln(1 - WN/Fref) Fref.
    assert rate_a == pytest.approx(-np.log(1 - wn1 / FREF) * FREF, rel=0.03)
    assert rate_b == pytest.approx(-np.log(1 - wn2 / FREF) * FREF, rel=0.03)
    assert b == pytest.approx(b_expected, rel=0.05)
    assert a == pytest.approx(a_expected, rel=0.05)


def test_short_line_raises_both_voltages():
    fit = linear_fit()
    run = run_from(fit, FREF, 3, vc_for(-100e-12), vc_for(-100e-12), 4e-9, 60)
    assert run["vc1"][-1] > vc_for(-100e-12) + 0.2
    assert run["vc2"][-1] > vc_for(-100e-12) + 0.2
    assert abs(run["error"][-1]) < 2e-12


# DISTURBANCE REJECTION

def rejection(half, frequency, wn1=2e7, wn2=4e7, size=10e-12):
    fit = linear_fit(wn1=wn1, wn2=wn2)
    loop, band = settle_in_lock(fit, FREF, edges=200)
    start = loop.time
    loop.delay_offset = lambda which, t: size * np.sin(2 * np.pi * frequency * (t - start)) if which == half else 0.0
    loop.run_edges(int(round(1.2 / frequency * FREF)), band, 0, 1)
    refs, offsets = output_offsets(loop, start + 0.2 / frequency)
    return amplitude(refs - start, offsets, frequency) / size


@pytest.mark.parametrize("half, slope", [(2, 40.0), (1, 20.0)])
def test_disturbance_rejection_slope(half, slope):
    low, high = rejection(half, 50e3), rejection(half, 500e3)
    assert 20 * np.log10(high / low) == pytest.approx(slope, abs=2.0)
    s = 2j * np.pi * 500e3
    expected = abs(s / (s + 2e7)) * (abs(s / (s + 4e7)) if half == 2 else 1.0)
    assert high == pytest.approx(expected, rel=0.1)


def test_supply_jitter_of_a_linear_fit():
    # Both halves move by T/2 * 1.0/V * 10 mV peak; at 2 MHz the loop passes each through its
    # high-pass, s/(s+WN1) for the first half and s^2/((s+WN1)(s+WN2)) for the second.
    fit = linear_fit(wn1=4.4e7, wn2=8.9e7, supply_sensitivity=-1.0)
    s = 2j * np.pi * 2e6
    first = s / (s + 4.4e7)
    second = first * s / (s + 8.9e7)
    expected = 2 * 1e-9 * 0.01 * abs(first + second)
    assert supply_jitter(fit, periods=2) == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("setting, halves, wn1, wn2", [
    ("lock", (1,), 4.4e7, None),
    ("lock", (2,), 4.4e7, 8.9e7),
    ("wide", (1, 2), 8.8e7, 17.8e7),
    ("first_order", (1, 2), 4.4e7, None),
])
def test_supply_jitter_by_setting_and_half(setting, halves, wn1, wn2):
    # wide doubles both pump currents; with vc2 held (first order) the second half's ripple
    # passes to loop one as the first half's does.
    fit = linear_fit(wn1=4.4e7, wn2=8.9e7, supply_sensitivity=-1.0)
    s = 2j * np.pi * 2e6
    first = s / (s + wn1)
    second = first * s / (s + wn2) if wn2 else first
    parts = {1: first, 2: second}
    expected = 2 * 1e-9 * 0.01 * abs(sum(parts[h] for h in halves))
    assert supply_jitter(fit, periods=2, setting=setting, halves=halves) == pytest.approx(expected, rel=0.1)


def test_supply_jitter_refuses_an_unknown_setting():
    with pytest.raises(ValueError):
        supply_jitter(linear_fit(), periods=2, setting="narrow")


# DETECTOR, PRESET AND CONTROLLER OUTPUTS

def test_detector_ignores_reference_until_first_feedback():
    detector = Detector()
    detector.set_arm(1)
    assert detector.reference(0.0) is None
    assert detector.pending is None
    assert detector.feedback(1.5e-9) is None
    assert detector.reference(2.0e-9) == pytest.approx(-0.5e-9)
    assert detector.reference(4.0e-9) is None
    assert detector.feedback(4.2e-9) == pytest.approx(0.2e-9)


def test_preset_holds_vss_and_outputs_follow():
    loop = Loop(linear_fit())
    loop.step(0, 1, 1)
    assert loop.vc1 == 0.0 and loop.vc2 == 0.0
    out = loop.outputs()
    assert (out["mlo"], out["v1lo"], out["v2lo"], out["mhi"], out["miss"]) == (1, 1, 1, 0, 0)
    loop.hold(vc1=1.5, vc2=0.9)
    loop.step(3, 0, 0)
    out = loop.outputs()
    assert (out["v1hi"], out["v2hi"], out["mcen"], out["mhi"]) == (1, 0, 1, 0)
    loop.stop_clock(100e-9)
    assert loop.outputs()["miss"] == 1


def test_out_edge_before_a_queued_reference_pairs_with_it():
    # At 600 MHz the line settles a hair short of a period, so every out edge comes just
    # before its reference edge, which may still be queued in the step.
    loop = Loop(linear_fit(fref=420e6), 600e6)
    loop.step(0, 1, 0)
    loop.step(0, 1, 0)
    errors = []
    for _ in range(40):
        loop.step(0, 0, 1)
        errors.append(loop.error)
    assert max(abs(e) for e in errors[-16:]) < 5e-12
    assert (loop.outputs()["early"], loop.outputs()["late"]) == (0, 0)


def test_range_sample_sees_a_half_longer_than_the_high_time():
    fit = linear_fit()
    short, long = Loop(fit), Loop(fit, fref=1.5e9)
    short.step(0, 1, 0)
    long.step(0, 1, 0)
    assert short.outputs()["rng"] == 1      # band 0 at vss: 406 ps against 1 ns
    assert long.outputs()["rng"] == 0       # against 333 ps


def test_lock_point_picks_the_band_nearest_the_centre():
    band, vc1, vc2 = lock_point(linear_fit(), 500e6)
    assert (band, vc1, vc2) == (3, pytest.approx(0.9), pytest.approx(0.9))
    band, vc1, _ = lock_point(linear_fit(), 1 / (2e-9 + 2 * GAIN * 0.36))
    assert band == 4 and vc1 == pytest.approx(0.9, abs=1e-6)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("section", ["line", "pump1", "pump2", "nodes", "thresholds"])
def test_missing_table_fails(section):
    fit = linear_fit()
    del fit[section]
    with pytest.raises(ValueError):
        Loop(fit)


def test_garbled_table_fails():
    fit = linear_fit()
    fit["line"]["first"][1][3][4] = float("nan")
    with pytest.raises(ValueError):
        Loop(fit)
    fit = linear_fit()
    fit["pump1"]["charge"] = fit["pump1"]["charge"][:-1]
    with pytest.raises(ValueError):
        Loop(fit)


def test_missing_or_truncated_fit_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fitting.load_fit(tmp_path / "none.json")
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(linear_fit())[:500])
    with pytest.raises(ValueError):
        fitting.load_fit(path)


def test_garbled_bench_output_fails(tmp_path):
    names = [("c1_0", 0.0, 1), ("c2_0", 0.0, 2)]
    with pytest.raises(spice.SpiceError):
        fitting.node_totals("c1_0 = 8.1e-13\n", names, [0.0])
    with pytest.raises(spice.SpiceError):
        fitting.node_totals("c1_0 = 8.1e-13\nc2_0 = -4e-13\n", names, [0.0])
    with pytest.raises(ValueError):
        fitting.cycle_charge(np.linspace(0, 5e-9, 50), np.zeros(50), fitting.PUMP_ERRORS)
    path = tmp_path / "pump.txt"
    path.write_text("time ivc\n1e-9\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path)


def test_cycle_charge_of_known_pulses():
    # 240 uA pulses as wide as each group's error, centred on the reference edge
    time = np.arange(0, (fitting.SETTLE + (len(fitting.PUMP_ERRORS) + 1) * fitting.GROUP) * fitting.PERIOD, 1e-12)
    current = np.zeros_like(time)
    for j, error in enumerate(fitting.PUMP_ERRORS):
        edge = (fitting.SETTLE + (j + 1) * fitting.GROUP) * fitting.PERIOD
        current[(time >= edge) & (time < edge + abs(error))] = -240e-6 * np.sign(error)
    charge = fitting.cycle_charge(time, current, fitting.PUMP_ERRORS)
    assert charge == pytest.approx(-240e-6 * fitting.PUMP_ERRORS, abs=0.3e-15)


def test_stale_names_changed_and_new_sources(tmp_path):
    for name in ("cells", "top"):
        (tmp_path / name).mkdir()
    (tmp_path / "cells" / "a.spice").write_text("* a\n")
    (tmp_path / "top" / "b.spice").write_text("* b\n")
    fit = linear_fit()
    fit["sources"] = fitting.source_hashes(tmp_path)
    assert fitting.stale(fit, tmp_path) == []
    (tmp_path / "cells" / "a.spice").write_text("* a, mended\n")
    (tmp_path / "cells" / "c.spice").write_text("* c\n")
    assert fitting.stale(fit, tmp_path) == ["cells/a.spice", "cells/c.spice"]


def test_stopped_clock_ramps_vc1_and_trips_miss():
    fit = linear_fit()
    loop, band = settle_in_lock(fit, FREF)
    loop.stop_clock(15e-9)
    assert loop.outputs()["miss"] == 0
    loop.stop_clock(15e-9)
    assert loop.outputs()["miss"] == 1
    assert loop.vc1 == pytest.approx(fit["vdd"])
    loop.step(band, 0, 0)
    assert loop.outputs()["miss"] == 0


@pytest.mark.parametrize("share", [0.4, 0.6])
def test_high_share_of_a_known_clock(share):
    time = np.arange(0, 20e-9, 1e-12)
    wave = np.where((time % 2e-9) < share * 2e-9, 1.8, 0.0)
    assert fitting.high_share(time, wave, 0.9) == pytest.approx(share, abs=1e-3)


def test_high_share_fails_without_edges():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(spice.SpiceError):
        fitting.high_share(time, np.full_like(time, 1.8), 0.9)


# PUMP IN MOTION

def climb(end, width, charge, rise=0.0, cycles=30):
    """Held and climbing charges a cycle of a pump that loses charge * release_shape(k T)."""
    held = 80e-15 - 2e-15 * np.arange(cycles)
    elapsed = np.arange(1, cycles + 1) * fitting.PERIOD
    return held - charge * release_shape(elapsed, end, width, rise), held


@pytest.mark.parametrize("end_index, width_index, charge", [(40, 10, 50e-15), (50, 16, 30e-15)])
def test_release_of_a_known_climb(end_index, width_index, charge):
    end, width = fitting.RELEASE_ENDS[end_index], fitting.RELEASE_WIDTHS[width_index]
    charges, held = climb(end, width, charge)
    release = fitting.fit_release(charges, held)
    assert release["end"] == pytest.approx(end, rel=1e-9)
    assert release["width"] == pytest.approx(width, rel=1e-9)
    assert release["rise"] == 0
    assert release["charge"] == pytest.approx(charge, rel=1e-6)
    assert release["misfit"] < 1e-20


@pytest.mark.parametrize("end_index, rise_index", [(50, 12), (45, 20)])
def test_release_that_builds_up_before_it_ends(end_index, rise_index):
    end, rise = fitting.RELEASE_ENDS[end_index], fitting.RELEASE_RISES[rise_index]
    width = fitting.RELEASE_WIDTHS[8]
    charges, held = climb(end, width, 40e-15, rise=rise)
    release = fitting.fit_release(charges, held)
    assert release["end"] == pytest.approx(end, rel=1e-9)
    assert release["rise"] == pytest.approx(rise, rel=1e-9)
    assert release["charge"] == pytest.approx(40e-15, rel=1e-6)


def test_release_shape_builds_holds_and_ends():
    elapsed = np.array([0.0, 5e-9, 10e-9, 20e-9, 60e-9])
    plain = release_shape(elapsed, 20e-9, 2e-9, 0.0)
    assert plain[0] == pytest.approx(1 / (1 + np.exp(-10)))
    assert plain[3] == pytest.approx(0.5)
    assert plain[4] < 1e-8
    built = release_shape(elapsed, 20e-9, 2e-9, 10e-9)
    assert built[0] == 0
    assert built[1] == pytest.approx(0.5 * plain[1])
    assert built[2] == pytest.approx(plain[2])
    assert np.all(built <= plain)


def test_release_fails_on_short_or_garbled_climbs():
    charges, held = climb(20e-9, 3e-9, 50e-15)
    with pytest.raises(ValueError):
        fitting.fit_release(charges[:4], held[:4])
    with pytest.raises(ValueError):
        fitting.fit_release(charges[:-1], held)
    charges[3] = np.nan
    with pytest.raises(ValueError):
        fitting.fit_release(charges, held)


def test_climb_cycles_of_known_pulses():
    # 40 fC a cycle into 1 pF: vc climbs 40 mV a cycle from the release
    time = np.arange(0, 70e-9, 1e-12)
    current = np.zeros_like(time)
    first = int(fitting.CLIMB_RELEASE / fitting.PERIOD) + 1
    for k in range(first, first + fitting.CLIMB_CYCLES):
        current[(time >= k * fitting.PERIOD - 0.3e-9) & (time < k * fitting.PERIOD - 0.1e-9)] = 200e-6
    vc = np.concatenate(([0.0], np.cumsum(current[1:] * np.diff(time)))) / 1e-12
    starts, charges = fitting.climb_cycles(time, vc, current)
    assert len(starts) == fitting.CLIMB_CYCLES
    assert charges == pytest.approx(40e-15, rel=0.01)
    assert starts[:3] == pytest.approx([0.0, 0.04, 0.08], abs=1e-3)
    assert len(fitting.climb_cycles(time, vc, current, top=0.5)[0]) == 13
    with pytest.raises(ValueError):
        fitting.climb_cycles(time[:4000], vc[:4000], current[:4000])


def dummy_fit(share, frequency=1.3e8, damping=0.13, floor=0.12, release=None):
    fit = linear_fit()
    for name in ("pump1", "pump2"):
        fit[name] = dict(fit[name], dummy={"share": share, "frequency": frequency, "damping": damping,
                                           "floor": floor})
        if release:
            fit[name]["release"] = release
    return fit


def test_release_shortfall_slows_only_the_climb_from_the_presets():
    release = {"charge": 20e-15, "end": 20e-9, "width": 2e-9, "rise": 0.0}
    plain = run_from(linear_fit(), FREF, 3, 0.0, 0.0, 4e-9, 200)
    slowed = run_from(dummy_fit(0.0, release=release), FREF, 3, 0.0, 0.0, 4e-9, 200)
    assert slowed["vc1"][5] < plain["vc1"][5] - 0.02
    assert slowed["error"][-1] == pytest.approx(plain["error"][-1], abs=1e-12)
    start = vc_for(-150e-12)
    held = run_from(dummy_fit(0.0, release=release), FREF, 3, start, start, 4e-9, 20)
    assert held["error"] == pytest.approx(run_from(linear_fit(), FREF, 3, start, start, 4e-9, 20)["error"], abs=1e-15)


@pytest.mark.parametrize("release", [{"charge": 1e-14, "end": 1e-8, "width": 0.0, "rise": 0.0},
                                     {"charge": float("nan"), "end": 1e-8, "width": 1e-9, "rise": 0.0},
                                     {"end": 1e-8, "width": 1e-9, "rise": 0.0},
                                     {"charge": 1e-14, "end": -1e-9, "width": 1e-9, "rise": 0.0},
                                     {"charge": 1e-14, "end": 1e-8, "width": 1e-9, "rise": -1e-9}])
def test_garbled_release_fails(release):
    fit = linear_fit()
    fit["pump1"]["release"] = release
    with pytest.raises(ValueError):
        Loop(fit)


def test_dummy_sits_on_its_floor_under_the_presets_and_at_a_held_node():
    loop = Loop(dummy_fit(30e-15, floor=0.12))
    loop.step(3, 1, 0)
    assert loop.dummies == [(0.12, 0.0), (0.12, 0.0)]
    loop.hold(vc1=0.5)
    loop.step(3, 0, 0)
    assert loop.dummies == [(0.5, 0.0), (0.12, 0.0)]


@pytest.mark.parametrize("dummy", [
    {"share": -1e-15, "frequency": 1e8, "damping": 0.2, "floor": 0.1},
    {"share": 3e-14, "frequency": 1e8, "damping": 1.2, "floor": 0.1},
    {"share": 3e-14, "frequency": 0.0, "damping": 0.2, "floor": 0.1},
    {"share": 3e-14, "frequency": 1e8, "damping": 0.2},
    {"share": float("nan"), "frequency": 1e8, "damping": 0.2, "floor": 0.1},
])
def test_garbled_dummy_fails(dummy):
    fit = linear_fit()
    fit["pump1"]["dummy"] = dummy
    with pytest.raises(ValueError):
        Loop(fit)


@pytest.mark.parametrize("frequency, damping", [(1.3e8, 0.13), (0.8e8, 0.6)])
def test_dummy_follows_a_step_as_a_second_order_follower(frequency, damping):
    pump = Loop(dummy_fit(30e-15, frequency, damping)).tables.pumps[0]
    times = np.array([1e-9, 5e-9, 20e-9, 60e-9])
    expected = 0.7 + fitting.follower_step(times, frequency, damping, 0.02)
    got = [pump.follow((0.7, 0.0), 0.72, t)[0] for t in times]
    assert got == pytest.approx(expected, abs=1e-9)
    steps = [pump.follow((0.7, 0.0), 0.72, 2e-9)]
    for _ in range(9):
        steps.append(pump.follow(steps[-1], 0.72, 2e-9))
    assert steps[-1][0] == pytest.approx(pump.follow((0.7, 0.0), 0.72, 20e-9)[0], abs=1e-12)
    assert pump.follow((0.7, 0.0), 0.72, 1e-5)[0] == pytest.approx(0.72, abs=1e-9)


def test_switch_nodes_pull_vc_towards_the_dummy():
    pump = Loop(dummy_fit(30e-15)).tables.pumps[0]
    assert pump.sharing(0.8, (0.82, 0.0)) == pytest.approx(0.6e-15)
    assert pump.sharing(0.82, (0.8, 0.0)) == pytest.approx(-0.6e-15)


def test_lagging_dummy_climbs_slower_and_locks_alike():
    start = vc_for(-150e-12)
    plain = run_from(linear_fit(), FREF, 3, 0.0, 0.0, 4e-9, 200)
    idle = run_from(dummy_fit(0.0), FREF, 3, 0.0, 0.0, 4e-9, 200)
    lagging = run_from(dummy_fit(100e-15, floor=0.0), FREF, 3, 0.0, 0.0, 4e-9, 200)
    assert idle["error"] == pytest.approx(plain["error"], abs=1e-15)
    assert lagging["vc1"][10] < plain["vc1"][10] - 0.02
    assert lagging["error"][-1] == pytest.approx(plain["error"][-1], abs=1e-12)
    held = run_from(dummy_fit(100e-15), FREF, 3, start, start, 4e-9, 2)
    assert held["error"][:2] == pytest.approx(run_from(linear_fit(), FREF, 3, start, start, 4e-9, 2)["error"][:2],
                                              abs=1e-15)


# DUMMY FIT

def step_record(frequency, damping, share, size=0.02):
    """Dummy trace and charges a cycle of a held step, with the resistor-fed charge in the
    first cycles."""
    step = fitting.STEP_AT * fitting.PERIOD + fitting.PERIOD / 2
    time = np.arange(0, (fitting.STEP_AT + fitting.STEP_AFTER + 1.5) * fitting.PERIOD, 20e-12)
    dummy = fitting.follower_step(time - step, frequency, damping, size) * (time >= step)
    edges = (fitting.STEP_AT + np.arange(fitting.STEP_AFTER + 1)) * fitting.PERIOD
    lag = np.interp(edges, time, dummy) - np.where(edges > step, size, 0.0)
    charges = share * lag
    charges[1:3] -= [1e-15, 0.4e-15]
    return time, dummy, charges, step


@pytest.mark.parametrize("frequency, damping, share", [(1.27e8, 0.13, 27e-15), (1.0e8, 0.22, 35e-15)])
def test_dummy_fit_of_a_known_step(frequency, damping, share):
    time, dummy, charges, step = step_record(frequency, damping, share)
    fitted = fitting.fit_dummy(time, dummy, charges, step, 0.02)
    assert fitted["frequency"] == pytest.approx(frequency, rel=1e-3)
    assert fitted["damping"] == pytest.approx(damping, rel=1e-3)
    assert fitted["share"] == pytest.approx(share, rel=1e-6)


def two_followers(fast_share, fast, slow, size=0.02):
    """A held step whose dummy trace is the sum of two followers, which leaves two minima."""
    time, _, charges, step = step_record(1e8, 0.3, 0.0, size)
    after = time - step
    dummy = (fast_share * fitting.follower_step(after, *fast, size)
             + (1 - fast_share) * fitting.follower_step(after, *slow, size)) * (time >= step)
    return time, dummy, charges, step


def test_dummy_fit_of_a_response_with_two_minima_finds_the_better_one():
    # From the old single start (1e8 rad/s, 0.3) this trace ends on the damping bound at
    # 2.5e8 rad/s; the better minimum is the fast follower's.
    time, dummy, charges, step = two_followers(0.6, (1e9, 0.05), (6e7, 0.6))
    fitted = fitting.fit_dummy(time, dummy, charges, step, 0.02)
    assert fitted["frequency"] == pytest.approx(1e9, rel=0.05)
    assert 0.05 < fitted["damping"] < 0.2
    assert fitted["follow_misfit"] < 0.3 * 0.02


def test_dummy_fit_on_a_bound_fails():
    time, dummy, charges, step = two_followers(0.5, (3e8, 0.1), (4e7, 0.8))
    with pytest.raises(fitting.FollowerRefused, match="bound"):
        fitting.fit_dummy(time, dummy, charges, step, 0.02)


def test_dummy_fit_that_misses_the_trace_fails():
    time, dummy, charges, step = step_record(1.27e8, 0.13, 27e-15)
    after = time >= step
    dummy[after] += 0.015 * np.sign(np.sin(2 * np.pi * time[after] / 3e-9))
    with pytest.raises(fitting.FollowerRefused, match="misses"):
        fitting.fit_dummy(time, dummy, charges, step, 0.02)


def test_dummy_fit_fails_on_short_or_garbled_records():
    # A garbled record is an error of its own, never a follower that the fit refused, which the
    # rates bench reports and goes on from.
    time, dummy, charges, step = step_record(1.27e8, 0.13, 27e-15)
    bad = dummy.copy()
    bad[300] = np.nan
    for args in ((time, dummy[:-1], charges, step, 0.02), (time, dummy, charges[:5], step, 0.02),
                 (time, dummy, charges, step, 0.0), (time, bad, charges, step, 0.02)):
        with pytest.raises(ValueError) as caught:
            fitting.fit_dummy(*args)
        assert not isinstance(caught.value, fitting.FollowerRefused)


def test_step_charges_of_known_pulses():
    # 3 fC a cycle, with one cycle of 5 fC two cycles after the step
    time = np.arange(0, (fitting.STEP_AT + fitting.STEP_AFTER + 1.5) * fitting.PERIOD, 10e-12)
    current = np.zeros_like(time)
    for k in range(1, fitting.STEP_AT + fitting.STEP_AFTER + 1):
        width = 50e-12 if k == fitting.STEP_AT + 2 else 30e-12
        current[(time >= k * fitting.PERIOD) & (time < k * fitting.PERIOD + width)] = 100e-6
    charges = fitting.step_charges(time, current)
    assert charges.size == fitting.STEP_AFTER + 2
    assert charges[0] == pytest.approx(3e-15, rel=0.02)
    assert charges[3] == pytest.approx(5e-15, rel=0.02)
    with pytest.raises(ValueError):
        fitting.step_charges(time[:1000], current[:1000])


# STEP BENCH SETTINGS

def test_step_deck_drives_wide_only_when_asked():
    lock = fitting.step_deck("* header", "* cells", 1.8)
    wide = fitting.step_deck("* header", "* cells", 1.8, wide=1)
    assert "\nvwide wide 0 0\n" in lock
    assert "\nvwide wide 0 1.8\n" in wide
    assert lock.replace("vwide wide 0 0\n", "vwide wide 0 1.8\n") == wide


@pytest.mark.parametrize("wide, level", [(0, "0"), (1, "1.71")])
def test_pump_step_runs_the_deck_of_its_setting(tmp_path, monkeypatch, wide, level):
    decks = []

    def run(deck, work, name):
        decks.append(deck)
        raise spice.SpiceError("stop")

    monkeypatch.setattr(fitting.spice, "run", run)
    with pytest.raises(spice.SpiceError):
        fitting.pump_step("* header", "* cells", tmp_path, 1.71, 0.9, wide=wide)
    assert f"\nvwide wide 0 {level}\n" in decks[0]


def test_pump_two_climbs_at_half_the_error_within_the_limit():
    assert fitting.CLIMB_SCALES == {1: 1.0, 2: 0.5}
    schedule = np.linspace(-1500e-12, -20e-12, 30)
    full, half = fitting.climb_errors(schedule), fitting.climb_errors(schedule, 0.5)
    assert full[0] == pytest.approx(-fitting.CLIMB_LIMIT) and full[-1] == pytest.approx(-20e-12)
    assert half[-1] == pytest.approx(-10e-12) and half[5] == pytest.approx(schedule[5] / 2)
    for bad in (schedule[:4], [np.nan] * 30, np.zeros((2, 15))):
        with pytest.raises(ValueError):
            fitting.climb_errors(bad)


def test_climb_schedule_is_the_models_own_climb():
    fit = dummy_fit(30e-15, release={"charge": 40e-15, "end": 20e-9, "width": 2e-9, "rise": 0.0})
    band = 3
    schedule = fitting.loop_climb(fit, band)
    assert schedule.shape == (fitting.CLIMB_CYCLES,)
    bare = linear_fit()
    expected = run_from(bare, FREF, band, 0.0, 0.0, fitting.CLIMB_RELEASE, fitting.CLIMB_CYCLES + 1)["error"]
    assert schedule == pytest.approx(expected[:fitting.CLIMB_CYCLES], abs=1e-15)
    assert schedule[0] < schedule[-1] < 0


def test_committed_fit_is_refused_when_stale_or_of_another_corner(tmp_path):
    fit = fitting.committed_fit("tt")
    assert fit["corner"] == "tt"
    data = json.loads((spice.ROOT / "model" / "fits" / "tt.json").read_text())
    data["sources"] = dict(data["sources"], **{"cells/cpump.spice": "0" * 64})
    (tmp_path / "tt.json").write_text(json.dumps(data))
    with pytest.raises(spice.SpiceError, match="older"):
        fitting.committed_fit("tt", tmp_path)
    (tmp_path / "ss_hot.json").write_text(json.dumps(dict(data, corner="tt")))
    with pytest.raises(spice.SpiceError, match="holds the fit"):
        fitting.committed_fit("ss_hot", tmp_path)
