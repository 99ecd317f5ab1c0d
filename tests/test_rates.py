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


# WHOLE BENCH ON THE LINEAR FIT

def test_bench_runs_the_lock_pump_alone_and_prints_q_and_fn(monkeypatch, tmp_path, capsys):
    fit = linear_fit(wn1=4.4e7, wn2=8.9e7)
    pumps = []

    def pump_table(header, cells, work, vdd, wide=0, vcs=None):
        pumps.append(wide)
        return fit["pump1"]

    def no_step(*args):
        raise AssertionError("the rates bench ran a dummy step")

    def node_totals(log, names, vcs):
        return (np.full(len(vcs), fit["nodes"]["c1"][0]), np.full(len(vcs), fit["nodes"]["c2"][0]))

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.spice, "run_header", lambda: ".param vdd=1.8\n")
    monkeypatch.setattr(bench.spice, "cells_netlist", lambda: "")
    monkeypatch.setattr(bench.spice, "run", lambda deck, work, name: "")
    monkeypatch.setattr(bench.spice, "cpu_report", lambda: ["total  0.0 s"])
    monkeypatch.setattr(bench.fitting, "line_tables", lambda *args: dict(fit["line"]))
    monkeypatch.setattr(bench.fitting, "receiver_duty", lambda *args: 0.5)
    monkeypatch.setattr(bench.fitting, "pump_table", pump_table)
    monkeypatch.setattr(bench.fitting, "pump_step", no_step)
    monkeypatch.setattr(bench.fitting, "node_deck", lambda *args: ("", []))
    monkeypatch.setattr(bench.fitting, "node_totals", node_totals)
    assert bench.main() == 0
    assert pumps == [0]
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if not line.startswith("#"))
    assert sorted(figures) == ["fn_mhz", "q"]
    assert float(figures["q"]) == pytest.approx(np.sqrt(4.4 / 8.9), rel=1e-3)
    assert float(figures["fn_mhz"]) == pytest.approx(np.sqrt(4.4e7 * 8.9e7) / (2 * np.pi) / 1e6, rel=1e-3)
