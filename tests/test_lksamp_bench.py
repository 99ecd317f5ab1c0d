import numpy as np
import pytest

from sim import lksamp

VDD = 1.8
PERIOD = lksamp.PERIOD
EDGE = 50e-12


def clock(t, rises):
    points = [(0.0, 0.0)]
    for r in rises:
        points += [(r, 0.0), (r + EDGE, VDD), (r + PERIOD / 2 - EDGE, VDD), (r + PERIOD / 2, 0.0)]
    times, levels = zip(*points)
    return np.interp(t, times, levels)


def record(step=lksamp.STEP, cycles=None, mid_skew=30e-12):
    """refr, outr and midr as the deck drives them, with early set below -71 ps, late above
    +61 ps and rng below -6 ps, and the cell drawing 100 uA."""
    offsets = lksamp.offsets()
    n = len(offsets) if cycles is None else cycles
    swept = -lksamp.SPAN + step * np.arange(n)
    refs = 4e-9 + PERIOD * np.arange(n + 2)
    out_rises = refs[1:-1] + swept
    mid_rises = refs[1:-1] + PERIOD / 2 - EDGE + swept + mid_skew
    t = np.arange(0, refs[-1] + PERIOD, 1e-12)
    data = {"time": t, "v(refr)": clock(t, refs), "v(outr)": clock(t, out_rises), "v(midr)": clock(t, mid_rises),
            "i(vdut)": np.full(t.size, -100e-6)}
    cycle = np.clip(((t - refs[1] - 0.2e-9) // PERIOD).astype(int), 0, n - 1)
    mid_off = swept + mid_skew
    for name, bits in (("early", swept < -71e-12), ("late", swept > 61e-12), ("rng", mid_off < -6e-12)):
        data[f"v({name})"] = VDD * bits[cycle]
    return data


def test_flag_edges_and_power_known_answer():
    r = lksamp.measure(record(), VDD)
    assert r["early_ps"] == pytest.approx(-71.25, abs=0.2)
    assert r["late_ps"] == pytest.approx(61.25, abs=0.2)
    assert r["rng_ps"] == pytest.approx(-6.25, abs=0.2)
    assert r["polarity_ok"]
    assert r["power_uw"] == pytest.approx(180.0, rel=1e-3)


def test_deck_with_another_step_fails():
    with pytest.raises(ValueError, match="step"):
        lksamp.measure(record(step=3.5e-12), VDD)


def test_short_record_fails():
    with pytest.raises(ValueError):
        lksamp.measure(record(cycles=100), VDD)
