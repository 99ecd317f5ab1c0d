import importlib.util

import numpy as np
import pytest

from model import fit as fitting
from model.tables import linear_fit
from sim import spice

spec = importlib.util.spec_from_file_location("rates_bench", spice.ROOT / "bench" / "rates.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

GRID = np.round(np.arange(0.0, 1.801, 0.2), 3)


# POINTS READ BY INTERPOLATION

def test_touched_known_answer():
    assert bench.touched(GRID, [0.85]).tolist() == pytest.approx([0.8, 1.0])
    assert bench.touched(GRID, [0.85], reach=0.1).tolist() == pytest.approx([0.6, 0.8, 1.0])


@pytest.mark.parametrize("vcs", [(0.85, 1.23), (1.23, 0.85)])
def test_touched_takes_every_vc_in_either_order(vcs):
    assert bench.touched(GRID, vcs).tolist() == pytest.approx([0.8, 1.0, 1.2, 1.4])


def test_touched_keeps_both_neighbours_of_a_grid_point():
    assert bench.touched(GRID, [1.0]).tolist() == pytest.approx([0.8, 1.0, 1.2])


def test_touched_at_the_ends_of_the_grid():
    assert bench.touched(GRID, [0.0]).tolist() == pytest.approx([0.0, 0.2])
    assert bench.touched(GRID, [1.8]).tolist() == pytest.approx([1.6, 1.8])


@pytest.mark.parametrize("vcs", [(1.9,), (-0.05,), (float("nan"),)])
def test_touched_outside_the_grid_fails(vcs):
    with pytest.raises(ValueError):
        bench.touched(GRID, vcs)


def test_touched_garbled_grid_fails():
    with pytest.raises(ValueError):
        bench.touched([0.0, 0.4, 0.2], [0.3])


# LOOP NUMBERS FROM PART OF THE TABLES

def vc_dependent(fit):
    """Pump current and node totals that change with vc, so that a wrong row shows."""
    pump = fit["pump1"]
    vcs = np.asarray(pump["vcs"])
    errors = np.asarray(pump["errors"])
    charge = -240e-6 * (0.5 + vcs[:, None]) * errors[None, :]
    for name in ("pump1", "pump2"):
        fit[name] = dict(pump, charge=charge.tolist())
    fit["nodes"] = {"vcs": [0.0, 0.45, 0.9, 1.35, 1.8], "c1": [1.2e-12, 1.0e-12, 0.9e-12, 0.85e-12, 0.8e-12],
                    "c2": [0.6e-12, 0.5e-12, 0.45e-12, 0.42e-12, 0.4e-12]}
    return fit


def subset(table, vcs, keys):
    rows = [list(np.round(table["vcs"], 6)).index(round(v, 6)) for v in vcs]
    return {**table, "vcs": list(vcs), **{k: np.asarray(table[k])[rows].tolist() for k in keys}}


def test_rates_of_the_linear_fit_known_answer():
    fit = linear_fit(wn1=4.4e7, wn2=8.9e7)
    band, vc1, vc2 = bench.lock_of_line(fit["line"], fit["vdd"])
    numbers = bench.loop_figures(fit["line"], fit["pump1"], fit["nodes"], band, vc1, vc2)
    assert band == 3
    assert numbers["wn1"] == pytest.approx(4.4e7, rel=1e-6)
    assert numbers["wn2"] == pytest.approx(8.9e7, rel=1e-6)
    assert numbers["q"] == pytest.approx(np.sqrt(4.4 / 8.9), rel=1e-6)
    assert numbers["fn"] == pytest.approx(np.sqrt(4.4e7 * 8.9e7) / (2 * np.pi), rel=1e-6)


def test_rates_with_the_rates_swapped():
    fit = linear_fit(wn1=8.9e7, wn2=4.4e7)
    band, vc1, vc2 = bench.lock_of_line(fit["line"], fit["vdd"])
    numbers = bench.loop_figures(fit["line"], fit["pump1"], fit["nodes"], band, vc1, vc2)
    assert numbers["q"] == pytest.approx(np.sqrt(8.9 / 4.4), rel=1e-6)


def test_rates_from_the_touched_points_match_the_whole_fit():
    fit = vc_dependent(linear_fit())
    whole = fitting.figures(fit)
    band, vc1, vc2 = bench.lock_of_line(fit["line"], fit["vdd"])
    assert (band, vc1, vc2) == (whole["band"], whole["vc1"], whole["vc2"])
    pump = subset(fit["pump1"], bench.touched(fit["pump1"]["vcs"], (vc1, vc2)), ("charge", "leak"))
    nodes = subset(fit["nodes"], bench.touched(fit["nodes"]["vcs"], (vc1, vc2)), ("c1", "c2"))
    assert len(pump["vcs"]) < len(fit["pump1"]["vcs"])
    numbers = bench.loop_figures(fit["line"], pump, nodes, band, vc1, vc2)
    for key in ("k1", "k2", "ip1", "ip2", "c1", "c2", "wn1", "wn2", "fn", "q"):
        assert numbers[key] == pytest.approx(whole[key], rel=1e-12)


def test_rates_from_the_wrong_pump_rows_differ():
    fit = vc_dependent(linear_fit())
    whole = fitting.figures(fit)
    band, vc1, vc2 = bench.lock_of_line(fit["line"], fit["vdd"])
    pump = subset(fit["pump1"], [0.0, 0.1], ("charge", "leak"))
    numbers = bench.loop_figures(fit["line"], pump, fit["nodes"], band, vc1, vc2)
    assert numbers["ip1"] != pytest.approx(whole["ip1"], rel=0.05)


def test_lock_of_a_line_that_never_locks_fails():
    fit = linear_fit()
    with pytest.raises(ValueError):
        bench.lock_of_line(fit["line"], fit["vdd"], fref=100e6)


# DUMMY COUPLING AND FOLLOWER

def loop_numbers(c1=1.0e-12, c2=0.5e-12, wn1=4e7, wn2=8e7, scale=1.0):
    return {"c1": c1, "c2": c2, "wn1": wn1 * scale, "wn2": wn2 * scale}


def dummy(share=10e-15, frequency=1.6e8, damping=0.6):
    return {"share": share, "frequency": frequency, "damping": damping}


def dummies():
    return {(setting, which): dummy() for setting in bench.SETTINGS for which in (1, 2)}


def test_dummy_figures_known_answer():
    numbers = {"lock": loop_numbers(), "wide": loop_numbers(scale=2.0)}
    figures = bench.dummy_figures(numbers, dummies())
    # 10 fF at 500 MHz on 0.5 pF against 8e7 rad/s
    assert figures["coupling_ratio"] == pytest.approx(10e-15 * 500e6 / (0.5e-12 * 8e7))
    assert figures["rows"][("wide", 2)]["coupling"] == pytest.approx(10e-15 * 500e6 / (0.5e-12 * 16e7))
    assert figures["follower_ratio"] == pytest.approx(2.0)
    assert figures["follower_damping"] == pytest.approx(0.6)


def test_dummy_figures_hold_the_follower_to_the_lock_setting_wn2():
    numbers = {"lock": loop_numbers(), "wide": loop_numbers(scale=2.0)}
    figures = bench.dummy_figures(numbers, dummies())
    assert figures["rows"][("wide", 1)]["follower"] == pytest.approx(1.6e8 / 8e7)
    assert figures["rows"][("wide", 1)]["wn"] == pytest.approx(8e7)


@pytest.mark.parametrize("worse, better", [(("lock", 1), ("wide", 2)), (("wide", 2), ("lock", 1))])
def test_dummy_figures_pick_the_worst_in_either_order(worse, better):
    numbers = {"lock": loop_numbers(c1=0.5e-12), "wide": loop_numbers(c1=0.5e-12)}
    changes = {worse: {"share": -60e-15, "frequency": 1.2e8, "damping": 0.3},
               better: {"share": 20e-15, "frequency": 1.4e8, "damping": 0.4}}
    found = dummies()
    found.update({key: dummy(**value) for key, value in changes.items()})
    figures = bench.dummy_figures(numbers, found)
    wn = {1: 4e7, 2: 8e7}[worse[1]]
    assert figures["coupling_ratio"] == pytest.approx(60e-15 * 500e6 / (0.5e-12 * wn))
    assert figures["follower_ratio"] == pytest.approx(1.2e8 / 8e7)
    assert figures["follower_damping"] == pytest.approx(0.3)


@pytest.mark.parametrize("garble", ["missing", "setting", "nan", "wn", "damping"])
def test_dummy_figures_fail_on_missing_or_garbled_input(garble):
    numbers = {"lock": loop_numbers(), "wide": loop_numbers(scale=2.0)}
    found = dummies()
    if garble == "missing":
        del found[("wide", 2)]
    elif garble == "setting":
        del numbers["wide"]
    elif garble == "nan":
        found[("lock", 1)]["share"] = float("nan")
    elif garble == "wn":
        numbers["wide"]["wn1"] = 0.0
    else:
        found[("lock", 2)]["damping"] = -0.1
    with pytest.raises(ValueError):
        bench.dummy_figures(numbers, found)


def test_dummy_table_marks_a_damping_on_the_fit_bounds():
    numbers = {"lock": loop_numbers(), "wide": loop_numbers(scale=2.0)}
    found = dummies()
    found[("lock", 2)] = dict(dummy(damping=bench.DAMPING_BOUNDS[0]), follow_misfit=2.5e-3)
    found[("wide", 1)] = dummy(damping=bench.DAMPING_BOUNDS[1])
    lines = bench.dummy_table(bench.dummy_figures(numbers, found), (1.118, 1.066))
    assert all(line.startswith("#") for line in lines)
    rows = [line for line in lines if line.startswith("# lock ") or line.startswith("# wide ")]
    assert len(rows) == 4
    assert "1.066" in rows[1] and "2.50" in rows[1]
    floor = [line for line in lines if "floor" in line]
    assert len(floor) == 1 and "node 2, lock setting" in floor[0]
    ceiling = [line for line in lines if "ceiling" in line]
    assert len(ceiling) == 1 and "node 1, wide setting" in ceiling[0]


def test_dummy_report_prints_the_three_figures():
    numbers = {"lock": loop_numbers(), "wide": loop_numbers(scale=2.0)}
    lines = bench.dummy_report(numbers, dummies(), (1.0, 0.9))
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["coupling_ratio"]) == pytest.approx(10e-15 * 500e6 / (0.5e-12 * 8e7), rel=1e-3)
    assert float(figures["follower_ratio"]) == pytest.approx(2.0, rel=1e-3)
    assert float(figures["follower_damping"]) == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("key", [("lock", 1), ("wide", 2)])
def test_dummy_report_of_a_refused_fit_prints_no_figure(key):
    numbers = {"lock": loop_numbers(), "wide": loop_numbers(scale=2.0)}
    found = dummies()
    found[key] = bench.fitting.FollowerRefused("dummy follower fit misses the trace by 12.25 mV rms")
    lines = bench.dummy_report(numbers, found, (1.0, 0.9))
    assert all(line.startswith("#") for line in lines)
    assert any(f"node {key[1]}, {key[0]} setting" in line and "12.25" in line for line in lines)


def test_a_step_error_other_than_a_refusal_ends_the_bench(monkeypatch):
    def garbled(*args):
        raise ValueError("no samples in the cycle at 16.0 ns")
    monkeypatch.setattr(bench.fitting, "pump_step", garbled)
    with pytest.raises(ValueError, match="no samples"):
        bench.step_or_refusal()

    def refused(*args):
        raise bench.fitting.FollowerRefused("on a bound")
    monkeypatch.setattr(bench.fitting, "pump_step", refused)
    assert isinstance(bench.step_or_refusal(), bench.fitting.FollowerRefused)
