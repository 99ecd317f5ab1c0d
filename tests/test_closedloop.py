import csv

import numpy as np
import pytest

from sim import closedloop as loop
from sim import lockstate, spice

T = 2e-9
VDD = 1.8
START = 0.5e-9
FIRST = 0.99e-9
SECOND = 1.03e-9


def clock(t, delay, high=0.5, edge=50e-12):
    phase = np.mod(t - delay, T)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high * T) / edge, 0, 1)
    return VDD * (rise - fall) * (t >= delay)


def locked_run(outm_late=7e-12, first=FIRST, second=SECOND, vc1=0.9, vc2=0.8):
    """Waveforms of a locked loop: refr and outr behind equal pairs, midb from mid's falling edge."""
    t = np.arange(0, 100e-9, 5e-12)
    pair = 50e-12
    out = START + first + second
    data = {"time": t,
            "v(xdll.ref)": clock(t, START),
            "v(xdll.mid)": clock(t, START + first),
            "v(xdll.out)": clock(t, out),
            "v(xdll.refr)": clock(t, START + pair),
            "v(xdll.outr)": clock(t, out + pair),
            "v(xdll.midb)": clock(t, START + first + T / 2 + pair),
            "v(xdll.vc1)": vc1 + 0.05 * np.sin(2 * np.pi * t / T),
            "v(xdll.vc2)": np.full(t.size, vc2)}
    data["v(xdll.outm)"] = clock(t, START + first + T / 2 + pair + outm_late)
    times = np.arange(START + pair + 2 * T, 95e-9, T)
    return data, times


def test_loop_two_known_answer():
    data, times = locked_run()
    figures, columns = loop.loop_two(data, VDD, T, times)
    assert figures["mean_pfd2_error_ps"] == pytest.approx(7.0, abs=0.01)
    assert figures["first_ps"] == pytest.approx(FIRST * 1e12, abs=0.01)
    assert figures["second_ps"] == pytest.approx(SECOND * 1e12, abs=0.01)
    assert figures["mean_split_ps"] == pytest.approx(40.0, abs=0.01)
    assert figures["mean_split_v"] == pytest.approx(0.1, abs=1e-4)
    assert figures["lock_margin_v"] == pytest.approx(0.4, abs=1e-4)
    assert np.isnan(columns["vc1_mean"][0])
    assert columns["error2"][-1] == pytest.approx(7e-12, abs=1e-14)


def test_loop_two_signs_follow_the_late_edge_and_the_longer_half():
    data, times = locked_run(outm_late=-9e-12, first=SECOND, second=FIRST, vc1=0.8, vc2=1.25)
    figures, _ = loop.loop_two(data, VDD, T, times)
    assert figures["mean_pfd2_error_ps"] == pytest.approx(-9.0, abs=0.01)
    assert figures["pfd2_error_ps"] == pytest.approx(9.0, abs=0.01)
    assert figures["mean_split_ps"] == pytest.approx(-40.0, abs=0.01)
    assert figures["mean_split_v"] == pytest.approx(-0.45, abs=1e-4)
    assert figures["lock_margin_v"] == pytest.approx(0.15, abs=1e-4)
    assert figures["lock_margin_node"] == "vc2"


@pytest.mark.parametrize("node", ["v(xdll.mid)", "v(xdll.outm)", "v(xdll.vc2)"])
def test_loop_two_fails_without_a_node(node):
    data, times = locked_run()
    del data[node]
    with pytest.raises(KeyError):
        loop.loop_two(data, VDD, T, times)


def test_loop_two_fails_on_a_stuck_node():
    data, times = locked_run()
    data["v(xdll.mid)"] = np.zeros(data["time"].size)
    with pytest.raises(ValueError):
        loop.loop_two(data, VDD, T, times)


def test_cycles_file_holds_loop_two_where_measured(tmp_path):
    data, times = locked_run()
    _, columns = loop.loop_two(data, VDD, T, times)
    series = {"time": times, "error": np.full(times.size, 3e-12), "vc1": np.full(times.size, 0.9),
              "vc2": np.full(times.size, 0.8), "error2": columns["error2"], "split": columns["split"]}
    loop.write_cycles(tmp_path / "loop.csv", series)
    with open(tmp_path / "loop.csv") as f:
        rows = list(csv.DictReader(f))
    assert list(rows[0]) == ["time_ns", "error_ps", "vc1_v", "vc2_v", "pfd2_error_ps", "split_ps"]
    assert float(rows[-1]["pfd2_error_ps"]) == pytest.approx(7.0, abs=0.01)
    assert float(rows[-1]["split_ps"]) == pytest.approx(40.0, abs=0.01)

    del series["error2"], series["split"]
    loop.write_cycles(tmp_path / "model.csv", series)
    with open(tmp_path / "model.csv") as f:
        assert next(csv.reader(f)) == ["time_ns", "error_ps", "vc1_v", "vc2_v"]


def test_deck_saves_the_line_nodes():
    deck = loop.deck("* header", "* cells", {"vdd": 1.8}, 2, T, 4, 10e-12)
    save = next(row for row in deck.splitlines() if row.startswith("save "))
    wrdata = next(row for row in deck.splitlines() if row.startswith("wrdata "))
    for node in ("ref", "mid", "out", "midb", "outm"):
        assert f"xdll.{node} " in save
        assert f"v(xdll.{node})" in wrdata


def test_cut_keeps_the_run_up_to_its_stop():
    data = {"time": np.linspace(0, 10e-9, 11), "v(a)": np.arange(11.0)}
    short = loop.cut(data, 4e-9)
    assert short["time"][-1] == pytest.approx(4e-9)
    assert short["v(a)"].tolist() == [0, 1, 2, 3, 4]
    assert loop.cut(data, 10e-9)["v(a)"].size == 11
    with pytest.raises(spice.SpiceError):
        loop.cut(data, 12e-9)


def test_deck_from_a_state_counts_its_cycles_from_zero():
    state = {"xdll.vc1": 1.17, "xdll.vc2": 1.08, "clk_div": 0.0, "sp": 0.75}
    deck = loop.deck("* header", "* cells", {"vdd": 1.8}, 2, T, 40, 10e-12, state=state)
    rows = deck.splitlines()
    assert f"tran 1e-11 {40 * T:g}" in rows
    assert "varm_src arm_src 0 pwl(0 1.8)" in rows and "vpre_src pre_src 0 pwl(0 0)" in rows
    ics = [row for row in rows if row.startswith(".ic ")]
    assert ics == [".ic v(clk_div)=0.000000 v(xdll.vc1)=1.170000 v(xdll.vc2)=1.080000"]
    # the deck from the presets arms at START_AT and runs past it
    presets = loop.deck("* header", "* cells", {"vdd": 1.8}, 2, T, 40, 10e-12).splitlines()
    assert f"tran 1e-11 {loop.START_AT + 40 * T:g}" in presets
    with pytest.raises(ValueError):
        loop.deck("* header", "* cells", {"vdd": 1.8}, 2, T, 40, 10e-12, start_vc=0.9, state=state)
    with pytest.raises(ValueError):
        loop.deck("* header", "* cells", {"vdd": 1.8}, 2, T, 40, 10e-12, operating_point=True, state=state)


def test_circuit_key_is_the_same_for_the_decks_that_share_a_state():
    key = loop.circuit("* header", "* cells", {"vdd": 1.8}, 2, T)
    state = {"xdll.vc1": 1.17}
    assert lockstate.circuit_key(loop.deck("* header", "* cells", {"vdd": 1.8}, 2, T, 40, 10e-12, state=state)) == key
    assert lockstate.circuit_key(loop.deck("* header", "* cells", {"vdd": 1.8}, 2, T, 80, 5e-12,
                                           start_vc=(0.8, 0.9))) == key
    # another band or supply is another circuit
    assert loop.circuit("* header", "* cells", {"vdd": 1.8}, 3, T) != key
    assert loop.circuit("* header", "* cells", {"vdd": 1.71}, 2, T) != key


def test_a_crossing_is_a_temperature_or_supply_off_the_corner_own(monkeypatch):
    # signoff sets SIGNOFF_TEMP and SIGNOFF_VDD at every corner, to the corner's own values there
    for name in ("tt", "ss_hot"):
        monkeypatch.setenv("SIGNOFF_CORNER", name)
        own = spice.corners()[name]
        monkeypatch.setenv("SIGNOFF_TEMP", str(own["temp"]))
        monkeypatch.setenv("SIGNOFF_VDD", str(own["vdd"]))
        assert not loop.at_crossing(name, spice.run_corner())
        monkeypatch.setenv("SIGNOFF_TEMP", "-40")
        assert loop.at_crossing(name, spice.run_corner())
        monkeypatch.setenv("SIGNOFF_TEMP", str(own["temp"]))
        monkeypatch.setenv("SIGNOFF_VDD", str(own["vdd"] * 0.95))
        assert loop.at_crossing(name, spice.run_corner())


# BAND OF THE START-UP

def test_band_is_read_from_the_start_up_run():
    assert loop.read_band("# 500 MHz: lock after 0.608 us (38 clk_div cycles)\nband = 3\n") == 3
    assert loop.read_band("band = 0\n") == 0


@pytest.mark.parametrize("output, code", [("band = 3\n", 1), ("500 MHz: no lock within the run\n", 1), ("", 0),
                                          ("band = 3\nband = 4\n", 0), ("band = three\n", 0), ("band = 8\n", 0),
                                          ("band = -1\n", 0)])
def test_a_failed_or_garbled_start_up_run_fails(output, code):
    with pytest.raises(spice.SpiceError):
        loop.read_band(output, code)


def test_lock_vc_of_a_band_and_its_ends():
    table = {"vcs": [0.4, 0.9, 1.4], "out": [[1.5e-9, 1.8e-9, 2.1e-9], [1.9e-9, 2.3e-9, 2.7e-9]]}
    assert loop.lock_vc(table, 0, 2e-9) == pytest.approx(1.2333, abs=1e-4)
    assert loop.lock_vc(table, 1, 2e-9) == pytest.approx(0.525, abs=1e-4)
    assert loop.lock_vc(table, 0, 2.2e-9) == np.inf
    assert loop.lock_vc(table, 1, 1.8e-9) == -np.inf


def test_line_table_adds_the_halves_at_nominal_vddl():
    fit = {"vdd": 1.8, "line": {"vddl": [1.7, 1.8], "vcs": [0.4, 1.4],
                                "first": [[[1e-9, 2e-9]], [[3e-9, 4e-9]]],
                                "second": [[[5e-9, 6e-9]], [[7e-9, 8e-9]]]}}
    table = loop.line_table(fit)
    assert np.asarray(table["out"]) == pytest.approx(np.array([[1e-8, 1.2e-8]]), rel=1e-12)
    with pytest.raises(ValueError):
        loop.line_table({**fit, "vdd": 1.9})


def test_lock_deck_saves_what_the_static_figures_read():
    state = {"xdll.vc1": 1.17, "xdll.vc2": 1.08}
    rows = loop.kick_deck("* header", "* cells", {"vdd": 1.8}, 3, T, state).splitlines()
    save = next(row for row in rows if row.startswith("save "))
    wrdata = next(row for row in rows if row.startswith("wrdata "))
    for node in ("refr", "outr", "midb", "outm", "ref", "mid", "out", "vc1", "vc2", "xcp1.dummy", "xcp2.rep"):
        assert f"xdll.{node} " in save + " " and f"v(xdll.{node})" in wrdata
    for vector in ("v(early)", "v(late)", "i(vdd)", "i(vddl)"):
        assert vector in wrdata
    assert wrdata.startswith("wrdata loop.dat ")
    # the lock deck and the kicked decks share the loop deck's circuit, and so its committed state
    key = loop.circuit("* header", "* cells", {"vdd": 1.8}, 3, T)
    assert lockstate.circuit_key("\n".join(rows)) == key
