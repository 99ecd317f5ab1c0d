import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import cpump  # noqa: E402
from sim import pump  # noqa: E402

PERIOD = pump.PERIOD


def pulse_train(charges, start=0.25e-9, width=200e-12, step=1e-12):
    """Current into vc with one square pulse of a known charge in each period."""
    t = np.arange(0, start + len(charges) * PERIOD + step / 2, step)
    i = np.zeros_like(t)
    for k, q in enumerate(charges):
        a = start + k * PERIOD + 0.5e-9
        i[(t >= a) & (t < a + width)] = q / width
    return t, i


# CHARGE PER CYCLE
def test_per_cycle_known_charges_and_sign():
    charges = [45e-15, -20e-15, 5e-15, -45e-15]
    q = pump.per_cycle(*pulse_train(charges))
    assert q == pytest.approx(charges, rel=0.01, abs=0.05e-15)


def test_per_cycle_uneven_time_steps():
    t, i = pulse_train([30e-15, 30e-15])
    keep = np.ones_like(t, bool)
    keep[1::3] = False
    q = pump.per_cycle(t[keep], i[keep])
    assert q == pytest.approx([30e-15, 30e-15], rel=0.02)


def test_per_cycle_rejects_bad_input():
    t, i = pulse_train([10e-15, 10e-15])
    with pytest.raises(ValueError):
        pump.per_cycle(t, i[:-1])
    with pytest.raises(ValueError):
        pump.per_cycle(t[::-1], i)
    bad = i.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        pump.per_cycle(t, bad)
    with pytest.raises(ValueError):
        pump.per_cycle(t[:100], i[:100])


# STEADY CHARGE
def test_steady_mean_and_spread_of_the_last_cycles():
    q = [-80e-15, -60e-15] + [-42e-15, -48e-15] * 4
    mean, spread = pump.steady(q, last=8)
    assert mean == pytest.approx(-45e-15)
    assert spread == pytest.approx(6e-15)


def test_steady_refuses_an_unsettled_record():
    q = [-45e-15] * 4 + [-30e-15, -60e-15] * 4
    with pytest.raises(ValueError):
        pump.steady(q, last=8)
    with pytest.raises(ValueError):
        pump.steady(q[::-1][:-4] + [-45e-15] * 4, last=8)


def test_steady_needs_enough_finite_cycles():
    with pytest.raises(ValueError):
        pump.steady([1e-15] * 8, last=8)
    with pytest.raises(ValueError):
        pump.steady([1e-15] * 8 + [np.nan], last=8)


# PULSE WIDTHS AND FRACTION
def test_widths_follow_the_error_sign():
    assert pump.widths(20e-12, lock=150e-12) == pytest.approx((170e-12, 150e-12))
    assert pump.widths(-20e-12, lock=150e-12) == pytest.approx((150e-12, 170e-12))
    assert pump.widths(0.0, lock=150e-12) == pytest.approx((150e-12, 150e-12))


def test_fraction_keeps_sign_and_size():
    assert cpump.fraction(4.48e-15, 20e-12, 224e-6) == pytest.approx(1.0)
    assert cpump.fraction(-2.24e-15, -20e-12, 224e-6) == pytest.approx(0.5)
    assert cpump.fraction(2.24e-15, -20e-12, 224e-6) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        cpump.fraction(1e-15, 0.0, 224e-6)
    with pytest.raises(ValueError):
        cpump.fraction(1e-15, 20e-12, 0.0)


# TABLE FILE
def test_write_table_rows(tmp_path):
    path = tmp_path / "table.csv"
    q = np.array([[1e-15, 2e-15], [-3e-15, 4e-15]])
    spread = np.array([[0.1e-15, 0.0], [0.0, 0.5e-15]])
    cpump.write_table(path, (0.0, 0.1), (-20e-12, 10e-12), q, spread)
    lines = path.read_text().splitlines()
    assert lines[0] == "vc_v,up_ps,dn_ps,charge_fc,spread_fc"
    assert lines[1:] == ["0.00,150,170,1.000,0.100", "0.00,160,150,2.000,0.000",
                         "0.10,150,170,-3.000,0.000", "0.10,160,150,4.000,0.500"]


# SETTLING
def test_settling_picks_the_last_excursion():
    t = np.arange(10) * 1e-9
    assert cpump.settling(t, np.array([5, 1, 0, 3, 0, 0, 0, 0, 0, 0.0]), 2) == pytest.approx(3.0)
    assert cpump.settling(t, np.array([0, 3, 0, 1, 0, 0, 0, 0, 0, 0.0]), 2) == pytest.approx(1.0)
    assert np.isnan(cpump.settling(t, np.array([0, 0, 0, 0, 0, 0, 0, 0, 0, 3.0]), 2))


# MOVE SUMMARY
def _row(v0, v1, error):
    return (v0, v1, -45.0, 0, np.array(error, float))


def test_move_worst_windows_and_sign():
    small = [50.0, -12.0] + [3.0] * 9
    large = [90.0] * 9 + [-7.0, 4.0]
    rows = [_row(0.9, 1.0, small), _row(0.9, 1.4, large)]
    assert cpump.move_worst(rows) == pytest.approx((12.0, 7.0))


def test_move_worst_takes_the_worse_move_in_either_order():
    a = _row(0.9, 1.0, [0.0, 4.0] + [0.0] * 9)
    b = _row(1.0, 0.9, [0.0, -9.0] + [0.0] * 9)
    big = _row(0.9, 0.4, [0.0] * 11)
    assert cpump.move_worst([a, b, big])[0] == pytest.approx(9.0)
    assert cpump.move_worst([b, a, big])[0] == pytest.approx(9.0)


def test_move_worst_refuses_odd_or_missing_moves():
    with pytest.raises(ValueError):
        cpump.move_worst([_row(0.9, 1.2, [0.0] * 11)])
    with pytest.raises(ValueError):
        cpump.move_worst([_row(0.9, 1.0, [0.0] * 11)])


# PRESET

def test_preset_fall_time_from_the_edge():
    assert pump.fall_time({"t_fall": 12.3e-9, "v_before": 1.4}) == pytest.approx(10.3e-9)


@pytest.mark.parametrize("measures", [{"v_before": 1.4}, {"t_fall": float("nan")}, {"t_fall": 1.5e-9}])
def test_preset_without_a_fall_gives_no_time(measures):
    assert np.isnan(pump.fall_time(measures))


# TOP RAIL
RAIL_LOG = (ROOT / "tests" / "cases" / "cpump" / "rail.log").read_text()


def test_rail_figures_read_the_printed_values():
    figures = cpump.rail_figures(RAIL_LOG)
    assert figures["rail_drop_mv"] == pytest.approx(402.0)
    assert figures["rail_share"] == pytest.approx(0.5667)
    assert figures["ip_ua"] == pytest.approx(421.3)
    assert figures["vc_start"] > figures["vc_4"] > figures["vc_16"]


def test_rail_figures_fail_on_a_missing_or_garbled_figure():
    missing = RAIL_LOG.replace("rail_share = 5.667000e-01\n", "")
    with pytest.raises(cpump.spice.SpiceError):
        cpump.rail_figures(missing)
    garbled = RAIL_LOG.replace("rail_drop_mv = 4.020000e+02", "rail_drop_mv = nan")
    with pytest.raises(cpump.spice.SpiceError):
        cpump.rail_figures(garbled)
    with pytest.raises(cpump.spice.SpiceError):
        cpump.rail_figures("")


def test_rail_figures_refuse_a_reference_pump_that_sources():
    wrong = RAIL_LOG.replace("ip_ua = 4.213000e+02", "ip_ua = -4.213000e+02")
    with pytest.raises(cpump.spice.SpiceError):
        cpump.rail_figures(wrong)


def test_rail_deck_puts_the_header_first_and_swaps_only_the_pump(tmp_path):
    cell = tmp_path / "old_cpump.spice"
    cell.write_text(".subckt cpump up dn pre ibias vc vdd vss\n.ends cpump\n")
    deck = cpump.rail_deck("* corner header", cell)
    lines = deck.splitlines()
    assert lines[0].startswith("* cpump")
    assert lines[1] == "* corner header"
    assert f".include {cell.resolve()}" in deck
    assert f".include {ROOT}/cells/bias.spice" in deck
    assert "../cells/" not in deck
    plain = cpump.rail_deck("* header")
    assert f".include {ROOT}/cells/cpump.spice" in plain


# CURRENTS TO THE RAILS
def rail_sweep(vdd=1.8):
    vc = np.round(np.arange(0, vdd + 0.2001, 0.05), 3)
    iup = np.where(vc < vdd - 0.2, 224e-6, 0.0)
    idn = np.where(vc < 0.2, 100e-6, 220e-6)
    idn = np.where(vc > vdd - 0.2, 110e-6, idn)
    return vc, iup, idn


def test_rail_row_known_currents():
    vc, iup, idn = rail_sweep()
    row = pump.rail_row(vc, iup, idn, 1.8)
    assert row["up_09_ua"] == pytest.approx(224)
    assert row["dn_09_ua"] == pytest.approx(220)
    assert row["dn_vdd_ua"] == pytest.approx(110)
    assert row["dn_past_ua"] == pytest.approx(110)
    assert row["dn_least_ua"] == pytest.approx(110)
    assert row["mismatch_pct"] == pytest.approx(100 * 4 / 222, rel=1e-3)


def test_rail_row_finds_the_worst_mismatch_in_either_order():
    vc, iup, idn = rail_sweep()
    low = idn.copy()
    low[np.isclose(vc, 0.5)] = 200e-6
    assert pump.rail_row(vc, iup, low, 1.8)["mismatch_vc"] == pytest.approx(0.5)
    high = idn.copy()
    high[np.isclose(vc, 1.3)] = 250e-6
    row = pump.rail_row(vc, iup, high, 1.8)
    assert row["mismatch_vc"] == pytest.approx(1.3)
    assert row["mismatch_pct"] == pytest.approx(100 * 26 / 237, rel=1e-3)


def test_rail_row_fails_on_a_short_or_garbled_sweep():
    vc, iup, idn = rail_sweep()
    with pytest.raises(ValueError):
        pump.rail_row(vc[vc <= 1.8], iup[vc <= 1.8], idn[vc <= 1.8], 1.8)
    with pytest.raises(ValueError):
        pump.rail_row(vc[::-1], iup, idn, 1.8)
    with pytest.raises(ValueError):
        pump.rail_row(vc, iup[:-1], idn, 1.8)
