import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from sim import pfd  # noqa: E402

T = 2e-9
VDD = 1.8
ARM = 3.5e-9
t = np.arange(0, 16e-9, 1e-12)


def pulse_train(starts, widths):
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        v[(t >= start) & (t < start + width)] = VDD
    return v


def clock(first):
    starts = first + T * np.arange(-3, 8)
    return pulse_train(starts, [T / 2] * len(starts))


def detector(fb_first, lag, reset=130e-12, offset=8e-12, first=None):
    """Detector outputs after arm with each feedback edge paired to the next reference edge
    (lag >= 0), or with the reference edge before it after the first cycle (lag < 0)."""
    cycles = 5
    fb = fb_first + T * np.arange(cycles)
    if lag >= 0:
        dn_start, dn_width = fb, [lag + reset + offset] * cycles
        up_start, up_width = fb + lag, [reset] * cycles
    else:
        # the first dn runs to the next reference edge; the feedback edge after it falls inside
        # the reset pulse, and the reference leads from then on
        up_start = np.concatenate(([fb[0] + T + lag], fb[2:] + lag))
        up_width = [reset] + [-lag + reset] * (cycles - 2)
        dn_start = np.concatenate(([fb[0]], fb[2:]))
        dn_width = [T + lag + reset + offset] + [reset] * (cycles - 2)
    if first is not None:
        dn_width = [first] + list(dn_width[1:])
    return pulse_train(up_start, up_width), pulse_train(dn_start, dn_width), clock(fb_first), clock(fb_first + lag)


REFERENCE = {"offset": 8e-12, "up": 130e-12}


# FEEDBACK FIRST

def test_steady_first_pulse_passes():
    up, dn, fb, ref = detector(4e-9, 40e-12)
    f = pfd.race_figures(t, up, dn, fb, ref, VDD / 2, ARM)
    assert f["first"] == "dn"
    assert f["dn_first"] == pytest.approx(178e-12, abs=2e-12)
    assert f["interval"] == pytest.approx(40e-12, abs=2e-12)
    assert pfd.race_verdict(f, 40, REFERENCE) == []


def test_lost_reference_edge_fails():
    up, dn, fb, ref = detector(4e-9, 40e-12, first=T + 178e-12)
    f = pfd.race_figures(t, up, dn, fb, ref, VDD / 2, ARM)
    assert "dn" in pfd.race_verdict(f, 40, REFERENCE)


def test_late_first_pulse_by_a_tolerance_and_a_half_fails():
    up, dn, fb, ref = detector(4e-9, 0.0, first=138e-12 + 15e-12)
    f = pfd.race_figures(t, up, dn, fb, ref, VDD / 2, ARM)
    assert pfd.race_verdict(f, 0, REFERENCE) == ["dn"]


def test_up_before_dn_fails():
    up, dn, fb, ref = detector(4e-9, 40e-12)
    f = pfd.race_figures(t, dn, up, fb, ref, VDD / 2, ARM)
    assert "first" in pfd.race_verdict(f, 40, REFERENCE)


# REFERENCE FIRST

def test_ignored_reference_edge_passes():
    up, dn, fb, ref = detector(4e-9, -40e-12)
    f = pfd.race_figures(t, up, dn, fb, ref, VDD / 2, ARM)
    assert f["interval"] == pytest.approx(T - 40e-12, abs=2e-12)
    assert pfd.race_verdict(f, -40, REFERENCE) == []


def test_late_reference_edge_after_a_reference_first_start_fails():
    up, dn, fb, ref = detector(4e-9, -40e-12, first=T - 40e-12 + 138e-12 + 30e-12)
    f = pfd.race_figures(t, up, dn, fb, ref, VDD / 2, ARM)
    assert "charge" in pfd.race_verdict(f, -40, REFERENCE)


def test_counted_reference_edge_fails():
    # the reference edge before the first feedback edge is taken: up leads from the start
    up, dn, fb, ref = detector(4e-9 + T, -40e-12)
    ref_edge = 4e-9 + T - 40e-12 - T
    up = np.maximum(up, pulse_train([ref_edge], [170e-12]))
    dn = np.maximum(dn, pulse_train([ref_edge + 40e-12], [130e-12]))
    f = pfd.race_figures(t, up, dn, fb, ref, VDD / 2, ARM)
    assert "first" in pfd.race_verdict(f, -40, REFERENCE)


# REFERENCE CASE AND BAD INPUT

def test_reference_reads_offset_and_reset():
    up, dn, fb, ref = detector(4e-9, 160e-12)
    r = pfd.race_reference(pfd.race_figures(t, up, dn, fb, ref, VDD / 2, ARM))
    assert r["offset"] == pytest.approx(8e-12, abs=2e-12)
    assert r["up"] == pytest.approx(130e-12, abs=2e-12)


def test_reference_with_up_leading_fails():
    up, dn, fb, ref = detector(4e-9, 160e-12)
    with pytest.raises(ValueError):
        pfd.race_reference(pfd.race_figures(t, dn, up, fb, ref, VDD / 2, ARM))


def test_too_few_pulses_fail():
    up, dn, fb, ref = detector(4e-9, 40e-12)
    with pytest.raises(ValueError):
        pfd.race_figures(t, up, np.zeros_like(t), fb, ref, VDD / 2, ARM)


def test_no_feedback_edge_after_arm_fails():
    up, dn, fb, ref = detector(4e-9, 40e-12)
    with pytest.raises(ValueError):
        pfd.race_figures(t, up, dn, np.zeros_like(t), ref, VDD / 2, ARM)


# DEVIATION AND THE ROW'S SUMMARY

def figures(dn_first, dn_steady, up_first, up_steady, interval, first="dn"):
    return {"dn_first": dn_first, "dn_steady": dn_steady, "up_first": up_first, "up_steady": up_steady,
            "interval": interval, "first": first}


def test_deviation_of_a_late_first_pulse():
    up, dn, fb, ref = detector(4e-9, 0.0, first=138e-12 + 15e-12)
    f = pfd.race_figures(t, up, dn, fb, ref, VDD / 2, ARM)
    assert pfd.race_deviation(f, 0, REFERENCE) == pytest.approx(15e-12, abs=1e-12)


def test_deviation_takes_the_worse_output_in_either_order():
    up_worse = figures(150e-12, 145e-12, 142e-12, 130e-12, 10e-12)
    dn_worse = figures(157e-12, 145e-12, 135e-12, 130e-12, 10e-12)
    assert pfd.race_deviation(up_worse, 10, REFERENCE) == pytest.approx(12e-12)
    assert pfd.race_deviation(dn_worse, 10, REFERENCE) == pytest.approx(12e-12)


def test_deviation_of_a_reference_first_case():
    up, dn, fb, ref = detector(4e-9, -40e-12, first=T - 40e-12 + 138e-12 + 30e-12)
    f = pfd.race_figures(t, up, dn, fb, ref, VDD / 2, ARM)
    assert pfd.race_deviation(f, -40, REFERENCE) == pytest.approx(30e-12, abs=1e-12)
    good = pfd.race_figures(t, *detector(4e-9, -40e-12), VDD / 2, ARM)
    assert pfd.race_deviation(good, -40, REFERENCE) < 2e-12


def test_deviation_of_a_missing_width_fails():
    with pytest.raises(ValueError):
        pfd.race_deviation(figures(float("nan"), 145e-12, 130e-12, 130e-12, 10e-12), 10, REFERENCE)
    with pytest.raises(KeyError):
        pfd.race_deviation({"dn_first": 1e-10}, 10, REFERENCE)


def test_row_summary_counts_and_takes_the_worst():
    import pfd_race
    clean = figures(145e-12, 145e-12, 130e-12, 130e-12, 10e-12)
    late = figures(190e-12, 145e-12, 130e-12, 130e-12, 10e-12)
    slightly = figures(150e-12, 145e-12, 130e-12, 130e-12, 10e-12)
    for cases in ([(0, late), (10, slightly), (20, clean)], [(20, clean), (10, slightly), (0, late)]):
        worst, failed = pfd_race.summary(cases, REFERENCE)
        assert worst == pytest.approx(45e-12)
        assert failed == 1
    up_first = figures(145e-12, 145e-12, 130e-12, 130e-12, 10e-12, first="up")
    assert pfd_race.summary([(0, up_first)], REFERENCE) == (0.0, 1)
    with pytest.raises(ValueError):
        pfd_race.summary([], REFERENCE)


def test_signoff_setting_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(pfd.spice.SpiceError):
        pfd.signoff_setting()


def test_signoff_setting_reads_header_netlist_and_supply(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n.temp -40\n.param vdd=1.71\n")
    (tmp_path / "netlist.spice").write_text(".subckt pfd ref fb arm up dn vdd vss\n.ends pfd\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    run = pfd.signoff_setting()
    assert run.vdd == pytest.approx(1.71)
    assert ".temp -40" in run.header
    deck = pfd.deck(run, tmp_path, "race", 0.0, T, ARM)
    assert ".subckt pfd" in deck and ".temp -40" in deck and "ss_hot" in deck.splitlines()[0]
