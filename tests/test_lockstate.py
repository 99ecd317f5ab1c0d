import json

import pytest

from sim import lockstate, spice, stimulus

T = 2e-9


# SNAPSHOT

def test_snapshot_lies_on_the_first_whole_period_after():
    assert lockstate.snapshot_time(404e-9, T) == pytest.approx(404e-9)
    assert lockstate.snapshot_time(404.5e-9, T) == pytest.approx(406e-9)
    assert lockstate.snapshot_time(403.9e-9, T) == pytest.approx(404e-9)
    with pytest.raises(ValueError):
        lockstate.snapshot_time(float("nan"), T)
    with pytest.raises(ValueError):
        lockstate.snapshot_time(400e-9, 0)


def test_snapshot_control_stores_only_the_last_window_with_its_own_tmax():
    rows = lockstate.snapshot_control(404e-9, "1e-11")
    assert "tran 1e-11 4.04e-07 4.03996e-07 1e-11" in rows
    assert "wrdata state.dat all" in rows
    with pytest.raises(ValueError):
        lockstate.snapshot_control(2e-12, "1e-11")


def test_periodic_clock_leg_stands_where_the_running_wave_stands_at_a_whole_period():
    # the running leg's value at 5 periods, from its pwl, equals the periodic leg's at 0
    def level(row, t):
        values = [float(x) for x in row.split("pwl(")[1].split(" r=")[0].split()]
        times, volts = values[0::2], values[1::2]
        repeat = float(row.split(" r=")[1].rstrip(")"))
        if t > times[-1]:
            t = repeat + (t - repeat) % (times[-1] - repeat)
        for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
        raise AssertionError(t)

    for sign, node in ((+1, "sp"), (-1, "sn")):
        running = stimulus.clock_leg("v", node, sign, T)
        periodic = stimulus.clock_leg("v", node, sign, T, periodic=True)
        for offset in (0.0, 0.1e-9, 0.2e-9, 0.6e-9, 1.2e-9, 1.9e-9):
            assert level(periodic, offset) == pytest.approx(level(running, 5 * T + offset), abs=1e-9)
    with pytest.raises(ValueError):
        stimulus.clock_leg("v", "sp", +1, T, start=1.5e-9, periodic=True)


# NODES

def test_driven_nodes_are_the_top_level_voltage_sources_alone():
    deck = "\n".join(["* title", "vdd vdd 0 1.8", "vclkp sp 0 pwl(0 0.75)", ".subckt inv a y vdd",
                      "vinner a y 0", ".ends", "varm_src arm_src 0 pwl(0 0)", "ikick 0 xdll.vc1 pulse(0 1)",
                      "rsp sp clk_p 50"])
    assert lockstate.driven_nodes(deck) == {"vdd", "sp", "arm_src"}


@pytest.mark.parametrize("vector, node", [("v(xdll.vc1)", "xdll.vc1"), ("clk_div", "clk_div"),
                                          ("m.x1.msky130_fd_pr__nfet_01v8#dbody", None), ("vdd#branch", None),
                                          ("i(vdd)", None), ("time", None)])
def test_node_names_keep_circuit_nodes_alone(vector, node):
    assert lockstate.node_name(vector) == node


def write(path, rows):
    path.write_text("\n".join(" ".join(str(x) for x in row) for row in rows) + "\n")


def test_state_is_the_last_point_less_driven_nodes(tmp_path):
    write(tmp_path / "state.dat", [["time", "v(a)", "b", "vdd", "m.x#dbody"], [1e-9, 0.1, 0.2, 1.8, 0.0],
                                   [2e-9, 0.3, 0.4, 1.8, 0.0]])
    time, state = lockstate.read_state(tmp_path / "state.dat", driven={"vdd"})
    assert time == 2e-9 and state == {"a": 0.3, "b": 0.4}


def test_state_of_a_garbled_or_empty_run_fails(tmp_path):
    write(tmp_path / "nan.dat", [["time", "v(a)"], [1e-9, "nan"]])
    with pytest.raises(spice.SpiceError):
        lockstate.read_state(tmp_path / "nan.dat")
    write(tmp_path / "none.dat", [["time", "vdd#branch"], [1e-9, 0.1]])
    with pytest.raises(spice.SpiceError):
        lockstate.read_state(tmp_path / "none.dat")
    with pytest.raises(Exception):
        lockstate.read_state(tmp_path / "missing.dat")


def test_ic_lines_set_every_free_node_in_short_lines():
    state = {f"n{i:02d}": 0.01 * i for i in range(20)}
    rows = lockstate.ic_lines(state, driven={"n05"})
    assert len(rows) == 2 and all(row.startswith(".ic ") for row in rows)
    text = " ".join(rows)
    assert "v(n00)=0.000000" in text and "v(n19)=0.190000" in text and "n05" not in text
    with pytest.raises(ValueError):
        lockstate.ic_lines({"a": 1.0}, driven={"a"})


# CIRCUIT KEY

DECK = "\n".join(["* loop", ".include models.spice", "xdll a b sirdll", "r1 a 0 1k $ load",
                  "varm_src arm_src 0 pwl(0 0)", "vclkp sp 0 pwl(0 0.9)", ".options method=trap",
                  ".ic v(a)=0.5", ".control", "tran 1p 1n", ".endc", ".end"])


def test_circuit_key_leaves_out_what_a_start_sets_its_own_way():
    same = DECK.replace("pwl(0 0)", "pwl(0 1.8)").replace(".ic v(a)=0.5", ".ic v(a)=0.7 v(b)=0.1")
    same = same.replace("tran 1p 1n", "tran 1p 9n").replace("method=trap", "method=trap reltol=1e-4")
    same = same.replace("r1 a 0 1k $ load", "r1  a 0 1k") + "\nikick_vc1 0 a pulse(0 1)\nrkick_vc1 a 0 1e9"
    assert lockstate.circuit_key(same) == lockstate.circuit_key(DECK)
    # order does not count, since signoff writes the cells in its own order
    rows = DECK.splitlines()
    assert lockstate.circuit_key("\n".join([rows[0], rows[3], rows[1], rows[2]] + rows[4:])) == \
        lockstate.circuit_key(DECK)


@pytest.mark.parametrize("old, new", [("r1 a 0 1k", "r1 a 0 2k"), ("models.spice", "other.spice"),
                                      ("xdll a b sirdll", "xdll a c sirdll")])
def test_circuit_key_changes_with_the_circuit(old, new):
    assert lockstate.circuit_key(DECK.replace(old, new)) != lockstate.circuit_key(DECK)


# COMMITTED STATE

def commit(tmp_path, **changes):
    state = {"xdll.vc1": 1.17, "xdll.vc2": 1.08}
    record = lockstate.record("generator", "tt", 500e6, 2, 404e-9, state, "key", 12.3, {})
    record.update(changes)
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(record))
    return path


def test_committed_state_reads_back(tmp_path):
    assert lockstate.committed(commit(tmp_path), "tt", 500e6, 2, "key") == {"xdll.vc1": 1.17, "xdll.vc2": 1.08}


@pytest.mark.parametrize("corner, fref, band, key", [("ss_hot", 500e6, 2, "key"), ("tt", 400e6, 2, "key"),
                                                     ("tt", 500e6, 3, "key"), ("tt", 500e6, 2, "other")])
def test_committed_state_of_another_run_is_refused(tmp_path, corner, fref, band, key):
    path = commit(tmp_path)
    with pytest.raises(spice.SpiceError):
        lockstate.committed(path, corner, fref, band, key)


def test_committed_state_missing_or_garbled_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="make locks"):
        lockstate.committed(tmp_path / "tt.json", "tt", 500e6, 2, "key")
    path = commit(tmp_path, state={"xdll.vc1": "1.1"})
    with pytest.raises(ValueError):
        lockstate.committed(path, "tt", 500e6, 2, "key")
    path = commit(tmp_path, state={"xdll.vc1": 1.17, "xdll.vc3": 1.08})
    with pytest.raises(ValueError, match="digest"):
        lockstate.committed(path, "tt", 500e6, 2, "key")
    path = commit(tmp_path, state={})
    with pytest.raises(ValueError):
        lockstate.committed(path, "tt", 500e6, 2, "key")
    record = json.loads(commit(tmp_path).read_text())
    record.pop("circuit")
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        lockstate.committed(path, "tt", 500e6, 2, "key")
