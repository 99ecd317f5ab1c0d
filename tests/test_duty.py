import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("duty", ROOT / "bench" / "duty.py")
duty = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(duty)

T = 2e-9


def clock(t, high_time, period=T, delay=0.3e-9, edge=50e-12, vdd=1.8):
    """Trapezoid clock whose high time, measured at vdd/2, is exactly high_time."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high_time) / edge, 0, 1)
    return vdd * (rise - fall)


def uneven_axis(t_end, count, seed=5):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps) * t_end / steps.sum()))


# KNOWN ANSWERS

@pytest.mark.parametrize("fraction", [0.3, 0.5, 0.53])
def test_known_duty(fraction):
    t = uneven_axis(24e-9, 20000)
    value = duty.duty_pct(t, clock(t, fraction * T), 0.9)
    assert value == pytest.approx(100 * fraction, abs=0.05)


def test_inverted_clock_gives_the_complement():
    t = uneven_axis(24e-9, 20000)
    value = duty.duty_pct(t, 1.8 - clock(t, 0.3 * T), 0.9)
    assert value == pytest.approx(70.0, abs=0.05)


def test_only_the_last_cycles_count():
    t = np.linspace(0, 30e-9, 30001)
    wave = np.where(t < 10e-9, clock(t, 0.2 * T), clock(t, 0.45 * T))
    assert duty.duty_pct(t, wave, 0.9, cycles=8) == pytest.approx(45.0, abs=0.05)


def test_level_is_honoured():
    t = np.linspace(0, 24e-9, 24001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * t / T)
    # A sine sampled above its midpoint is high for less than half the period
    assert duty.duty_pct(t, wave, 1.35) == pytest.approx(100 / 3, abs=0.1)


# BAD INPUT

def test_empty_trace_fails():
    with pytest.raises(ValueError):
        duty.duty_pct([], [], 0.9)


def test_unequal_lengths_fail():
    t = np.linspace(0, 24e-9, 1000)
    with pytest.raises(ValueError):
        duty.duty_pct(t, clock(t, T / 2)[:-1], 0.9)


def test_nan_fails():
    t = np.linspace(0, 24e-9, 1000)
    wave = clock(t, T / 2)
    wave[500] = np.nan
    with pytest.raises(ValueError):
        duty.duty_pct(t, wave, 0.9)


def test_time_going_back_fails():
    t = np.linspace(0, 24e-9, 1000)
    t[400], t[401] = t[401], t[400]
    with pytest.raises(ValueError):
        duty.duty_pct(t, clock(t, T / 2), 0.9)


def test_flat_wave_fails():
    t = np.linspace(0, 24e-9, 1000)
    with pytest.raises(ValueError):
        duty.duty_pct(t, np.full(t.size, 1.8), 0.9)


def test_too_few_cycles_fail():
    t = np.linspace(0, 8e-9, 8001)
    with pytest.raises(ValueError):
        duty.duty_pct(t, clock(t, T / 2), 0.9, cycles=8)


def test_glitch_fails():
    t = np.linspace(0, 24e-9, 24001)
    wave = clock(t, T / 2)
    wave[(t > 20.6e-9) & (t < 20.65e-9)] = 0.0
    with pytest.raises(ValueError):
        duty.duty_pct(t, wave, 0.9)
