import numpy as np
import pytest

from sim import wincmp

VDD = 1.8
PERIOD = wincmp.PERIOD


def sweep_data(start, stop, trips, comparisons=40, split=0.0):
    """A sweep of the mean from start to stop; each output goes high one clock after its
    trip is passed (None: never)."""
    t = np.linspace(0, (comparisons + 1) * PERIOD, (comparisons + 1) * 400 + 1)
    phase = np.mod(t - 1e-9, PERIOD)
    clk = VDD * ((phase > 0) & (phase < PERIOD / 2))
    mean = start + (stop - start) * t / t[-1]
    data = {"time": t, "v(clk)": clk, "v(vc1)": mean + split, "v(vc2)": mean - split}
    edges = 1e-9 + PERIOD * np.arange(comparisons + 1)
    for name in wincmp.OUTPUTS:
        trip = trips.get(name)
        out = np.zeros_like(t)
        if trip is not None:
            sampled = start + (stop - start) * edges / t[-1]
            above = sampled > trip if stop > start else sampled < trip
            for edge, flag in zip(edges, above):
                out[t > edge + 0.5e-9] = VDD * flag if stop > start else VDD * (not flag)
        data[f"v({name})"] = out
    return data


# TRIP POINTS

def test_trip_of_the_mean_rising():
    data = sweep_data(1.0, 1.2, {"mcen": 1.1}, split=0.2)
    trips = wincmp.trips(data, VDD, 0.2)
    assert trips["mcen"] == pytest.approx(1.1, abs=0.006)
    assert trips["mhi"] is None


def test_trip_of_a_single_input_uses_its_own_node():
    # the flag rises where the mean passes 1.15 V, so where vc1, 0.1 V above it, passes 1.25 V
    data = sweep_data(1.1, 1.3, {"v1hi": 1.15}, split=0.1)
    trips = wincmp.trips(data, VDD, 0.1)
    assert trips["v1hi"] == pytest.approx(1.25, abs=0.006)


def test_chatter_reads_as_nan():
    data = sweep_data(1.0, 1.2, {"mcen": 1.1})
    t = data["time"]
    data["v(mcen)"][(t > 5 * PERIOD) & (t < 6 * PERIOD)] = VDD
    assert np.isnan(wincmp.trips(data, VDD, 0.0)["mcen"])


def test_missing_output_fails():
    data = sweep_data(1.0, 1.2, {"mcen": 1.1})
    del data["v(mcen)"]
    with pytest.raises(KeyError):
        wincmp.trips(data, VDD, 0.0)


# THRESHOLD FIGURES

def sweeps(rising, falling, up, down):
    empty = {o: None for o in wincmp.OUTPUTS}
    return {"equal_centre": {**empty, "mcen": rising},
            "equal_centre_falling": {**empty, "mcen": falling},
            "split_up_centre": {**empty, "mcen": up},
            "split_down_centre": {**empty, "mcen": down},
            "equal_high": {**empty, "mhi": 1.3}}


def test_threshold_offset_and_hysteresis():
    f = wincmp.threshold_figures(sweeps(1.104, 1.096, 1.095, 1.098), "mcen", "centre", 1.1)
    assert f["threshold"] == pytest.approx(1.100)
    assert f["offset"] == pytest.approx(0.0, abs=1e-9)
    assert f["hysteresis"] == pytest.approx(0.008)


def test_split_shift_takes_the_worst_in_either_order():
    a = wincmp.threshold_figures(sweeps(1.104, 1.104, 1.090, 1.101), "mcen", "centre", 1.1)
    b = wincmp.threshold_figures(sweeps(1.104, 1.104, 1.101, 1.090), "mcen", "centre", 1.1)
    assert a["split_shift"] == pytest.approx(-0.014)
    assert b["split_shift"] == pytest.approx(-0.014)


def test_offset_sign_follows_the_trip():
    f = wincmp.threshold_figures(sweeps(1.13, 1.13, 1.13, 1.13), "mcen", "centre", 1.1)
    assert f["offset"] == pytest.approx(0.03)


def test_missing_trip_fails():
    with pytest.raises(ValueError):
        wincmp.threshold_figures(sweeps(1.104, None, 1.095, 1.098), "mcen", "centre", 1.1)
    with pytest.raises(ValueError):
        wincmp.threshold_figures(sweeps(1.104, 1.1, float("nan"), 1.098), "mcen", "centre", 1.1)
    with pytest.raises(KeyError):
        wincmp.threshold_figures({"equal_centre": {"mcen": 1.1}}, "mcen", "centre", 1.1)


# HELD CASES

def cases_data(vdd=VDD, cases=None, flip=None, stop=836e-9):
    """The held-case record: each case held for HOLD comparisons from 10 ns on with its expected
    outputs, or with one output of one case flipped."""
    cases = cases or wincmp.CASES
    scale = vdd / 1.8
    t = np.arange(0, stop, 0.1e-9)
    phase = np.mod(t - 10e-9, PERIOD)
    data = {"time": t, "v(clk)": vdd * ((t >= 10e-9) & (phase < PERIOD / 2))}
    index = np.minimum(((t - 10e-9) // (wincmp.HOLD * PERIOD)).astype(int), len(cases) - 1)
    index[t < 10e-9] = 0
    data["v(vc1)"] = np.array([cases[i][0] for i in index]) * scale
    data["v(vc2)"] = np.array([cases[i][1] for i in index]) * scale
    for n, name in enumerate(wincmp.OUTPUTS):
        bits = np.array([case[2][n] for case in cases])
        if flip and flip[1] == name:
            bits[flip[0]] ^= 1
        data[f"v({name})"] = vdd * bits[index]
    return data


def test_held_cases_read_at_their_last_comparison():
    results = wincmp.case_results(cases_data(), VDD)
    assert len(results) == len(wincmp.CASES)
    assert all(got == expected for _, _, expected, got in results)


def test_held_case_with_a_wrong_output_is_reported():
    results = wincmp.case_results(cases_data(1.71, flip=(4, "mcen")), 1.71)
    wrong = [(vc1, vc2) for vc1, vc2, expected, got in results if got != expected]
    assert wrong == [wincmp.CASES[4][:2]]


def test_held_cases_out_of_order_fail():
    cases = list(wincmp.CASES)
    cases[2], cases[3] = cases[3], cases[2]
    with pytest.raises(ValueError, match="case 3"):
        wincmp.case_results(cases_data(cases=cases), VDD)


def test_short_cases_record_fails():
    with pytest.raises(ValueError):
        wincmp.case_results(cases_data(stop=600e-9), VDD)


# LADDER FROM A SUPPLY RAMP

def ladder_data(taus, vdd=1.71, stop=4e-6, start=30e-9, above=()):
    """Taps that settle exponentially from 0 V after the ramp, each with its own time constant,
    read by a clock from `start` on; a tap in `above` settles from above instead."""
    t = np.arange(0, stop, 0.5e-9)
    phase = np.mod(t - start, PERIOD)
    data = {"time": t, "v(clk)": vdd * ((t >= start) & (phase < PERIOD / 2))}
    for tap, fraction in wincmp.TAPS.items():
        final = fraction * vdd / 18
        tau = taus.get(tap, 50e-9)
        shape = np.exp(-np.maximum(t - wincmp.RAMP, 0) / tau)
        data[f"v(xdut.{tap})"] = final * (1 + shape) if tap in above else final * (1 - shape)
    return data


def test_ladder_settling_of_an_exponential():
    # r11 at 1.045 V with tau 350 ns comes within 10 mV at 350 ns x ln(104.5) = 1.627 us
    taps = wincmp.ladder_settling(ladder_data({"r11": 350e-9}), 1.71)
    assert taps["r11"]["settled"] == pytest.approx(1.045, abs=1e-3)
    assert taps["r11"]["time"] == pytest.approx(350e-9 * np.log(104.5), abs=PERIOD)
    assert taps["r04"]["time"] < 0.4e-6


def test_ladder_settling_from_above_counts_the_same():
    below = wincmp.ladder_settling(ladder_data({"r13": 300e-9}), 1.71)
    above = wincmp.ladder_settling(ladder_data({"r13": 300e-9}, above=("r13",)), 1.71)
    assert above["r13"]["time"] == pytest.approx(below["r13"]["time"], abs=PERIOD)
    assert above["r13"]["settled"] == pytest.approx(13 * 1.71 / 18, abs=1e-3)


def test_ladder_settling_keeps_each_tap_apart_in_either_order():
    a = wincmp.ladder_settling(ladder_data({"r05": 400e-9, "r14": 200e-9}), 1.71)
    b = wincmp.ladder_settling(ladder_data({"r05": 200e-9, "r14": 400e-9}), 1.71)
    # within 10 mV at tau x ln(final / 10 mV), with r05 at 0.475 V and r14 at 1.33 V
    for taps, tau05, tau14 in ((a, 400e-9, 200e-9), (b, 200e-9, 400e-9)):
        assert taps["r05"]["time"] == pytest.approx(tau05 * np.log(47.5), abs=PERIOD)
        assert taps["r14"]["time"] == pytest.approx(tau14 * np.log(133), abs=PERIOD)


def test_ladder_still_moving_at_the_end_fails():
    with pytest.raises(ValueError, match="r11"):
        wincmp.ladder_settling(ladder_data({"r11": 2e-6}), 1.71)


def test_ladder_with_a_missing_tap_or_no_clock_fails():
    data = ladder_data({})
    del data["v(xdut.r13)"]
    with pytest.raises(KeyError):
        wincmp.ladder_settling(data, 1.71)
    data = ladder_data({})
    data["v(clk)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        wincmp.ladder_settling(data, 1.71)
    data = ladder_data({})
    data["v(xdut.r04)"][100] = np.nan
    with pytest.raises(ValueError):
        wincmp.ladder_settling(data, 1.71)
