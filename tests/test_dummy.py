import importlib.util

import numpy as np
import pytest

from model import fit as fitting
from model.tables import linear_fit
from sim import spice

spec = importlib.util.spec_from_file_location("dummy_bench", spice.ROOT / "bench" / "dummy.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# LOOP NUMBERS OF A FIT

def test_loop_settings_of_the_linear_fit_known_answer():
    (band, vc1, vc2), numbers = bench.loop_settings(linear_fit(wn1=4.4e7, wn2=8.9e7))
    assert band == 3
    assert numbers["lock"]["wn1"] == pytest.approx(4.4e7, rel=1e-6)
    assert numbers["lock"]["wn2"] == pytest.approx(8.9e7, rel=1e-6)
    # the linear fit's wide pumps give twice the charge
    assert numbers["wide"]["wn1"] == pytest.approx(8.8e7, rel=1e-6)
    assert numbers["wide"]["wn2"] == pytest.approx(17.8e7, rel=1e-6)
    assert numbers["wide"]["c1"] == numbers["lock"]["c1"]


def test_loop_settings_match_the_whole_fit_with_the_rates_swapped():
    fit = linear_fit(wn1=8.9e7, wn2=4.4e7)
    fit["pump2_wide"] = dict(fit["pump2_wide"], charge=(1.5 * np.asarray(fit["pump2_wide"]["charge"])).tolist())
    whole = fitting.figures(fit)
    (band, vc1, vc2), numbers = bench.loop_settings(fit)
    assert (band, vc1, vc2) == (whole["band"], whole["vc1"], whole["vc2"])
    for which in (1, 2):
        assert numbers["lock"][f"c{which}"] == pytest.approx(whole[f"c{which}"], rel=1e-12)
        assert numbers["lock"][f"wn{which}"] == pytest.approx(whole[f"wn{which}"], rel=1e-12)
        assert numbers["wide"][f"wn{which}"] == pytest.approx(whole[f"wn{which}_wide"], rel=1e-12)
    assert numbers["wide"]["wn2"] == pytest.approx(1.5 * 2 * 4.4e7, rel=1e-6)


@pytest.mark.parametrize("garble", ["no wide pump", "nan charge"])
def test_loop_settings_of_a_garbled_fit_fail(garble):
    fit = linear_fit()
    if garble == "no wide pump":
        del fit["pump1_wide"]
    else:
        charge = np.asarray(fit["pump2_wide"]["charge"])
        charge[9, 4] = np.nan
        fit["pump2_wide"] = dict(fit["pump2_wide"], charge=charge.tolist())
    with pytest.raises((KeyError, ValueError)):
        bench.loop_settings(fit)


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


# WHOLE BENCH ON THE LINEAR FIT

def run_bench(monkeypatch, tmp_path, step, fit=None):
    """main() on the linear fit as the committed fit, with no deck but the dummy steps allowed."""
    fit = fit or linear_fit(wn1=4.4e7, wn2=8.9e7)

    def no_deck(*args):
        raise AssertionError("the dummy bench ran a deck other than a dummy step")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.spice, "run_header", lambda: ".param vdd=1.8\n")
    monkeypatch.setattr(bench.spice, "cells_netlist", lambda: "")
    monkeypatch.setattr(bench.spice, "run", no_deck)
    monkeypatch.setattr(bench.spice, "cpu_report", lambda: ["total  0.0 s"])
    monkeypatch.setattr(bench.fitting, "committed_fit", lambda corner: fit)
    monkeypatch.setattr(bench.fitting, "pump_step", step)
    return bench.main()


def test_bench_steps_each_node_at_the_fit_lock_point_in_both_settings(monkeypatch, tmp_path, capsys):
    fit = linear_fit(wn1=4.4e7, wn2=8.9e7)
    steps = []

    def step(header, cells, work, vdd, vc, size, wide):
        steps.append((work.name, vc, size, wide))
        return dummy(frequency=2.0 * 8.9e7, damping=0.45 if wide else 0.55)

    assert run_bench(monkeypatch, tmp_path, step, fit) == 0
    whole = fitting.figures(fit)
    vc1, vc2 = whole["vc1"], whole["vc2"]
    assert sorted(steps) == sorted([("step1_lock", round(vc1, 3), fitting.STEP_SIZE, 0),
                                    ("step2_lock", round(vc2, 3), fitting.STEP_SIZE, 0),
                                    ("step1_wide", round(vc1, 3), fitting.STEP_SIZE, 1),
                                    ("step2_wide", round(vc2, 3), fitting.STEP_SIZE, 1)])
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if not line.startswith("#"))
    assert sorted(figures) == ["coupling_ratio", "follower_damping", "follower_ratio"]
    c2 = fit["nodes"]["c2"][0]
    assert float(figures["coupling_ratio"]) == pytest.approx(10e-15 * 500e6 / (c2 * 8.9e7), rel=1e-3)
    assert float(figures["follower_ratio"]) == pytest.approx(2.0, rel=1e-3)
    assert float(figures["follower_damping"]) == pytest.approx(0.45, rel=1e-3)


def test_bench_with_a_refused_fit_prints_no_figure(monkeypatch, tmp_path, capsys):
    def step(header, cells, work, vdd, vc, size, wide):
        if wide and work.name == "step1_wide":
            raise fitting.FollowerRefused("dummy follower fit on a bound: 1e+11 rad/s, damping 0.010")
        return dummy()

    assert run_bench(monkeypatch, tmp_path, step) == 0
    printed = capsys.readouterr().out
    assert all(line.startswith("#") for line in printed.splitlines())
    assert "node 1, wide setting: dummy follower fit on a bound" in printed


def test_bench_ends_on_a_failed_step(monkeypatch, tmp_path):
    def step(*args):
        raise spice.SpiceError("step.sp: timestep too small")

    with pytest.raises(spice.SpiceError):
        run_bench(monkeypatch, tmp_path, step)


def test_bench_ends_on_a_stale_fit(monkeypatch, tmp_path):
    def stale(corner):
        raise spice.SpiceError(f"model/fits/{corner}.json is older than top/sirdll.spice: run make fits")

    monkeypatch.setattr(bench.fitting, "committed_fit", stale)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.spice, "run_header", lambda: ".param vdd=1.8\n")
    monkeypatch.setattr(bench.spice, "cells_netlist", lambda: "")
    with pytest.raises(spice.SpiceError, match="older than"):
        bench.main()
