import pytest

from scripts import load

convergence = load("convergence")


def test_share_of_a_figure_tells_five_percent():
    assert convergence.move(0.80, 0.83, "share") == (pytest.approx(0.0375), True)
    assert convergence.move(0.80, 0.85, "share") == (pytest.approx(0.0625), False)
    assert convergence.move(-20.0, -20.9, "share")[1] is True


def test_static_error_moves_by_its_ps():
    assert convergence.move(6.8, 7.7, "ps") == (pytest.approx(0.9), True)
    assert convergence.move(6.8, 5.7, "ps") == (pytest.approx(1.1), False)


def test_move_is_the_same_in_both_orders_for_ps_and_tells_a_factor_of_two_for_shares():
    assert convergence.move(3.0, 4.5, "ps")[0] == convergence.move(4.5, 3.0, "ps")[0]
    assert convergence.move(0.626, 1.163, "share")[1] is False
    assert convergence.move(1.163, 0.626, "share")[1] is False


def test_a_zero_figure_holds_only_at_zero():
    assert convergence.move(0.0, 0.0, "share") == (0.0, True)
    assert convergence.move(0.0, 0.3, "share")[1] is False
    assert convergence.move(0.3, 0.0, "share")[1] is False


@pytest.mark.parametrize("base, other, kind", [(None, 1.0, "share"), (1.0, float("nan"), "share"),
                                                (1.0, 1.0, "percent"), (1.0, "1", "ps")])
def test_missing_or_garbled_figures_fail(base, other, kind):
    with pytest.raises(ValueError):
        convergence.move(base, other, kind)


def results(changes=None):
    figures = {name: 1.0 for name, _ in convergence.BENCHES["loop"]["figures"]}
    figures.update(static_phase_error_ps=5.0, pfd2_error_ps=7.0, split_ps=3.0, settling_ns=58.0, model_settling_ns=60.0)
    out = {}
    for corner in convergence.CORNERS:
        for setting in convergence.SETTINGS:
            out[(corner, setting)] = dict(figures)
    for (corner, setting, name), value in (changes or {}).items():
        if value is None:
            del out[(corner, setting)][name]
        else:
            out[(corner, setting)][name] = value
    return out


def test_table_picks_the_worse_of_the_two_settings_in_either_order():
    first = results({("tt", "step", "settling_ns"): 60.0, ("tt", "reltol", "settling_ns"): 62.0})
    second = results({("tt", "step", "settling_ns"): 62.0, ("tt", "reltol", "settling_ns"): 60.0})
    for table in (first, second):
        rows, failed = convergence.table(table, "loop")
        row = next(r for r in rows if r[0] == "tt" and r[1] == "settling_ns")
        assert row[3][0] == pytest.approx(4 / 58)
        assert failed == ["tt settling_ns"]


def test_table_fails_a_missing_run_or_figure():
    data = results({("ff_cold", "reltol", "split_ps"): None})
    del data[("ss_hot", "step")]
    rows, failed = convergence.table(data, "loop")
    assert "ff_cold split_ps" in failed
    assert all(f"ss_hot {name}" in failed for name, _ in convergence.BENCHES["loop"]["figures"])
    assert not any(name.startswith("tt") for name in failed)
    assert any("missing" in line for line in convergence.format_rows(rows))


def test_figures_are_read_from_a_bench_log():
    log = "# band 2\nq = 0.8012\nfn_mhz = 7.9\nwn1 = 4.2e7\n"
    assert convergence.spice.measures(log) == {"q": 0.8012, "fn_mhz": 7.9, "wn1": 4.2e7}
