import numpy as np
import pytest

from sim import line, spice

VCS = np.round(np.arange(0.4, 1.401, 0.1), 2)
PS = 1e-12


def linear_table(step_ps, base_ps=120.0, gain_ps=80.0):
    """Line delays of eight cells with cell delay base + sum of band steps + gain * (vc - 0.4)."""
    offsets = np.concatenate([[0.0], np.cumsum(step_ps)])
    cell = base_ps + offsets[:, None] + gain_ps * (VCS[None, :] - 0.4)
    return 8 * cell * PS


# KNOWN ANSWERS

def test_linear_table_figures():
    figures = line.tuning_figures(VCS, range(8), linear_table([40.0] * 7))
    assert figures["f_high_mhz"] == pytest.approx(1e6 / (8 * 120.0), rel=1e-6)
    assert figures["f_low_mhz"] == pytest.approx(1e6 / (8 * (120.0 + 280.0 + 80.0)), rel=1e-6)
    assert figures["overlap_min_pct"] == pytest.approx(50.0, rel=1e-6)
    assert figures["band_step_max_v"] == pytest.approx(0.5, rel=1e-6)
    assert figures["window_v"] == pytest.approx(0.8, rel=1e-9)


def test_band_step_uses_gain_where_vc_lands():
    # Gain of 40 ps/V up to 0.9 V and 120 ps/V above: a 60 ps step from 1.3 V lands at 0.6 V.
    gain = np.where(VCS <= 0.9, 40.0 * (VCS - 0.4), 20.0 + 120.0 * (VCS - 0.9))
    cell = 100.0 + 60.0 * np.arange(8)[:, None] + gain[None, :]
    figures = line.tuning_figures(VCS, range(8), 8 * cell * PS)
    assert figures["band_step_max_v"] == pytest.approx(0.7, rel=1e-6)
    assert figures["overlap_min_pct"] == pytest.approx(100 * (80.0 - 60.0) / 80.0, rel=1e-6)


def test_step_past_the_table_extends_the_end_gain():
    # A 100 ps step from 1.3 V needs vc 0.05 V at 80 ps/V, below the first point.
    figures = line.tuning_figures(VCS, range(8), linear_table([100.0] * 7, gain_ps=80.0))
    assert figures["band_step_max_v"] == pytest.approx(1.25, rel=1e-6)
    assert figures["overlap_min_pct"] == pytest.approx(-25.0, rel=1e-6)


# WORST OF UNEQUAL BANDS

@pytest.mark.parametrize("wide", [0, 6])
def test_worst_band_pair_in_either_position(wide):
    steps = [40.0] * 7
    steps[wide] = 60.0
    figures = line.tuning_figures(VCS, range(8), linear_table(steps))
    assert figures["overlap_min_pct"] == pytest.approx(25.0, rel=1e-6)
    assert figures["band_step_max_v"] == pytest.approx(0.75, rel=1e-6)
    assert np.argmin(figures["overlap_pct"]) == wide


@pytest.mark.parametrize("order", [1, -1])
def test_overlap_takes_the_wider_span(order):
    # Gains of 70 and 90 ps/V in alternate bands, in both orders.
    gains = [70.0, 90.0][::order] * 4
    cell = np.array([120.0 + 40.0 * b + gains[b] * (VCS - 0.4) for b in range(8)])
    figures = line.tuning_figures(VCS, range(8), 8 * cell * PS)
    worst = min((g0 - 40.0) / max(g0, g1) for g0, g1 in zip(gains[:-1], gains[1:]))
    assert figures["overlap_min_pct"] == pytest.approx(100 * worst, rel=1e-6)


# BAD INPUT

def test_delay_falling_with_vc_fails():
    with pytest.raises(ValueError, match="rise with vc"):
        line.tuning_figures(VCS, range(8), linear_table([40.0] * 7, base_ps=300.0, gain_ps=-80.0))


def test_band_order_swapped_fails():
    with pytest.raises(ValueError, match="band code"):
        line.tuning_figures(VCS, range(8), linear_table([40.0] * 7)[::-1])


def test_missing_value_fails():
    table = linear_table([40.0] * 7)
    table[3, 5] = np.nan
    with pytest.raises(ValueError, match="missing"):
        line.tuning_figures(VCS, range(8), table)


def test_short_table_fails():
    with pytest.raises(ValueError, match="shape"):
        line.tuning_figures(VCS, range(8), linear_table([40.0] * 7)[:7])


def test_control_edge_missing_fails():
    keep = VCS < 1.35
    with pytest.raises(ValueError, match="1.4"):
        line.tuning_figures(VCS[keep], range(8), linear_table([40.0] * 7)[:, keep])


def test_bands_other_than_eight_fail():
    with pytest.raises(ValueError, match="bands"):
        line.tuning_figures(VCS, range(1, 9), linear_table([40.0] * 7))


# EDGES FROM WAVEFORMS

def ramp_data(start, delays, rise=100e-12, stop=10e-9, vdd=1.8):
    """Piecewise-linear rising edges: ref at start, mid and out after their delays."""
    time = np.linspace(0, stop, 20001)

    def wave(at):
        return np.clip((time - at) / rise, 0, 1) * vdd

    return {"time": time, "v(ref)": wave(start), "v(mid)": wave(start + delays[0]),
            "v(out)": wave(start + delays[1])}


def test_edge_delays_known_answer():
    data = ramp_data(1e-9, (1.1e-9, 2.3e-9))
    mid, out = line.edge_delays(data, 0.9, 0)
    assert mid == pytest.approx(1.1e-9, abs=1e-13)
    assert out == pytest.approx(2.3e-9, abs=1e-13)


def test_edge_missing_at_the_output_fails():
    data = ramp_data(1e-9, (1.1e-9, 12e-9))
    with pytest.raises(spice.SpiceError, match="v\\(out\\)"):
        line.edge_delays(data, 0.9, 0)


def test_falling_edges_found_in_their_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert line.edges(time, wave, 0.9, rising=False) == pytest.approx([2.5])
    assert line.edges(time, wave, 0.9, rising=True) == pytest.approx([0.5])


def test_header_supply():
    assert line.header_vdd("* x\n.param vdd=1.71\n") == pytest.approx(1.71)


# LOCK SETTING

def lock_table(rows):
    return {"bands": np.arange(len(rows)), "vcs": np.array([0.0, 0.5, 1.0, 1.5]),
            "out": np.array(rows) * 1e-9}


def test_lock_setting_known_answer():
    table = lock_table([[1.5, 1.7, 1.9, 2.1], [2.1, 2.3, 2.5, 2.7]])
    band, lock_vc, start_vc = line.lock_setting(table, 2e-9, 200e-12)
    assert band == 0
    assert lock_vc == pytest.approx(1.25)
    assert start_vc == pytest.approx(0.75)


def test_lock_setting_prefers_centre_in_both_orders():
    near = [1.5, 1.8, 2.1, 2.4]      # one period at 0.83 V
    far = [1.2, 1.4, 1.6, 2.0]       # one period at 1.5 V
    assert line.lock_setting(lock_table([near, far]), 2e-9)[0] == 0
    assert line.lock_setting(lock_table([far, near]), 2e-9)[0] == 1


def test_lock_setting_prefers_a_band_that_reaches_the_start():
    centred = [1.9, 1.95, 2.0, 2.05]   # centred, but never 200 ps short
    reaching = [1.6, 1.7, 1.9, 2.1]
    assert line.lock_setting(lock_table([centred, reaching]), 2e-9, 200e-12)[0] == 1
    assert line.lock_setting(lock_table([reaching, centred]), 2e-9, 200e-12)[0] == 0


def test_lock_setting_fails_without_a_band():
    with pytest.raises(spice.SpiceError):
        line.lock_setting(lock_table([[1.0, 1.1, 1.2, 1.3]]), 2e-9)


# HALF GAINS

def gain_table(first_ps_per_v, second_ps_per_v, bands=(0, 1)):
    vcs = np.array([0.4, 0.6, 0.8, 1.0])
    mid = np.array([4 * 200.0 + first_ps_per_v * (vcs - 0.4) + 50 * b for b in bands]) * PS
    out = mid + np.array([4 * 210.0 + second_ps_per_v * (vcs - 0.4) for _ in bands]) * PS
    return {"bands": np.array(bands), "vcs": vcs, "mid": mid, "out": out}


@pytest.mark.parametrize("first, second", [(300.0, 450.0), (450.0, 300.0)])
def test_half_gains_known_answer_in_both_orders(first, second):
    k1, k2 = line.half_gains(gain_table(first, second), 1, 0.7)
    assert k1 == pytest.approx(first * PS, rel=1e-9)
    assert k2 == pytest.approx(second * PS, rel=1e-9)


def test_half_gains_follow_the_local_slope():
    table = gain_table(300.0, 300.0)
    table["mid"][0] += np.array([0.0, 0.0, 0.0, 40.0]) * PS   # steeper between 0.8 and 1.0 V
    low, _ = line.half_gains(table, 0, 0.5)
    high, _ = line.half_gains(table, 0, 1.0)
    assert low == pytest.approx(300.0 * PS, rel=1e-9)
    assert high == pytest.approx(500.0 * PS, rel=1e-9)


def test_half_gains_outside_the_table_fail():
    with pytest.raises(ValueError, match="outside"):
        line.half_gains(gain_table(300.0, 300.0), 0, 1.2)


def test_half_gains_missing_band_fails():
    with pytest.raises(ValueError, match="band 3"):
        line.half_gains(gain_table(300.0, 300.0), 3, 0.7)


def test_half_gains_missing_value_fails():
    table = gain_table(300.0, 300.0)
    table["out"][0, 2] = np.nan
    with pytest.raises(ValueError, match="missing"):
        line.half_gains(table, 0, 0.7)


# CONTROL NODE CAPACITANCE

def ramp_trace(farads, slope=1e7, period=2e-9, periods=20, kick=50e-6, steps=400):
    """A capacitor charged by a ramp, with a large kick current that repeats every period."""
    time = np.linspace(0, periods * period, periods * steps + 1)
    voltage = 0.2 + slope * time
    current = farads * slope + kick * np.sin(2 * np.pi * time / period) \
        + 0.5 * kick * np.sin(4 * np.pi * time / period + 1.0)
    return time, current, voltage


@pytest.mark.parametrize("farads", [40e-15, 120e-15])
def test_control_capacitance_known_answer(farads):
    time, current, voltage = ramp_trace(farads)
    volts, caps = line.control_capacitance(time, current, voltage, 2e-9, 0.0)
    assert len(caps) == 19
    assert caps == pytest.approx(np.full(19, farads), rel=1e-3)
    assert volts[0] == pytest.approx(0.2 + 1e7 * 2e-9, rel=1e-6)


def test_control_capacitance_ignores_drifting_kicks():
    # A 20 fC kick each period that comes 60 ps later every period, as the ramp slows the line
    period, farads, slope = 2e-9, 100e-15, 1e7
    time = np.linspace(0, 30 * period, 30 * 2000 + 1)
    current = np.full(time.size, farads * slope)
    for k in range(30):
        at = k * period + 0.3e-9 + 60e-12 * k
        current += 20e-15 / 20e-12 * (np.abs(time - at) < 10e-12)
        current -= 20e-15 / 20e-12 * (np.abs(time - at - 0.5e-9) < 10e-12)
    _, caps = line.control_capacitance(time, current, 0.1 + slope * time, period, 0.0)
    assert caps == pytest.approx(np.full(caps.size, farads), rel=0.02)


def test_control_capacitance_follows_the_voltage():
    # C rises from 50 to 150 fF along the ramp: q = 50f*v + 50f*v^2 for v from 0 to 1
    time = np.linspace(0, 40e-9, 40001)
    voltage = time / 40e-9
    current = (50e-15 + 100e-15 * voltage) / 40e-9
    volts, caps = line.control_capacitance(time, current, voltage, 2e-9, 0.0)
    assert caps == pytest.approx(50e-15 + 100e-15 * volts, rel=1e-3)


def test_control_capacitance_sign_of_the_current():
    time, current, voltage = ramp_trace(80e-15)
    _, caps = line.control_capacitance(time, -current, voltage, 2e-9, 0.0)
    assert np.all(caps < 0)


def test_control_capacitance_flat_voltage_fails():
    time, current, _ = ramp_trace(80e-15)
    with pytest.raises(ValueError, match="does not move"):
        line.control_capacitance(time, current, np.full(time.size, 0.9), 2e-9, 0.0)


def test_control_capacitance_short_trace_fails():
    time, current, voltage = ramp_trace(80e-15, periods=3)
    with pytest.raises(ValueError, match="three whole periods"):
        line.control_capacitance(time, current, voltage, 2e-9, 0.5e-9)


def test_control_capacitance_garbled_input_fails():
    time, current, voltage = ramp_trace(80e-15)
    with pytest.raises(ValueError):
        line.control_capacitance(time, current[:-1], voltage, 2e-9, 0.0)
    current[100] = np.nan
    with pytest.raises(ValueError):
        line.control_capacitance(time, current, voltage, 2e-9, 0.0)
    time[50], time[51] = time[51], time[50]
    with pytest.raises(ValueError):
        line.control_capacitance(time, ramp_trace(80e-15)[1], voltage, 2e-9, 0.0)
