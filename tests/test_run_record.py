import os
import sys

import pytest

from sim import spice

# A stand-in for ngspice that spins a fixed count of loops and prints its own CPU time
BUSY = """#!{python}
import sys, time
total = 0
for i in range({count}):
    total += i * i
print(f"own_cpu = {{time.process_time():.4f}}")
sys.exit({code})
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def make(count=2_000_000, code=0):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        tool = folder / "ngspice"
        tool.write_text(BUSY.format(python=sys.executable, count=count, code=code))
        tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "RUNS", [])
    return make


def test_run_records_the_deck_cpu(fake_ngspice, tmp_path):
    fake_ngspice()
    log = spice.run("* deck\n.end\n", tmp_path / "work", "busy")
    own = spice.measures(log)["own_cpu"]
    assert len(spice.RUNS) == 1
    folder, name, seconds = spice.RUNS[0]
    assert name == "busy" and folder == str(tmp_path / "work")
    # the child's own figure leaves out its start-up, which is far shorter than the loop
    assert own <= seconds <= 1.5 * own + 0.2
    assert "ngspice CPU" in (tmp_path / "work" / "busy.log").read_text()


def test_longer_run_records_more_cpu(fake_ngspice, tmp_path):
    fake_ngspice(count=500_000)
    spice.run("* deck\n.end\n", tmp_path / "short", "short")
    fake_ngspice(count=4_000_000)
    spice.run("* deck\n.end\n", tmp_path / "long", "long")
    (_, _, short), (_, _, long) = spice.RUNS
    assert long > 2 * short


def test_failed_run_is_not_recorded(fake_ngspice, tmp_path):
    fake_ngspice(count=1000, code=1)
    with pytest.raises(spice.SpiceError):
        spice.run("* deck\n.end\n", tmp_path / "work", "broken")
    assert spice.RUNS == []


def test_cpu_report_longest_first_with_total():
    runs = [("a/fit/line", "line", 12.3), ("a/fit/pump", "pump", 40.0), ("a/nodes", "nodes", 2.5)]
    rows = spice.cpu_report(runs)
    assert [row.split()[0] for row in rows] == ["pump/pump", "line/line", "nodes/nodes", "total"]
    assert rows[-1].split()[1] == "54.8"


def test_cpu_report_from_a_point_in_the_record(monkeypatch):
    monkeypatch.setattr(spice, "RUNS", [("x", "first", 5.0), ("y", "second", 1.0)])
    assert spice.cpu_report(since=1)[-1].split()[1] == "1.0"


def test_cpu_report_without_runs_fails(monkeypatch):
    monkeypatch.setattr(spice, "RUNS", [])
    with pytest.raises(spice.SpiceError):
        spice.cpu_report()


def test_cpu_seconds_of_one_deck_among_others(monkeypatch, tmp_path):
    # decks of the same name in other folders, and a later one in this folder, side by side
    monkeypatch.setattr(spice, "RUNS", [(str(tmp_path / "a"), "deck", 10.0), (str(tmp_path / "b"), "deck", 99.0),
                                        (str(tmp_path / "a"), "other", 5.0), (str(tmp_path / "a"), "deck", 12.5)])
    assert spice.cpu_seconds(tmp_path / "a", "deck") == 12.5
    assert spice.cpu_seconds(tmp_path / "b", "deck") == 99.0
    with pytest.raises(spice.SpiceError):
        spice.cpu_seconds(tmp_path / "c", "deck")
