import itertools
import os
import sys
from pathlib import Path

import pytest

from scripts import load
from sim import spice

convergence = load("convergence")


class Clock:
    def __init__(self, now=0.0):
        self.now = now

    def __call__(self):
        return self.now


def progress(label="loop tt lock", stop=1380e-9, clock=None):
    lines = []
    return spice.Progress(label, stop, clock=clock or Clock(), write=lines.append), lines


# READING NGSPICE'S REFERENCE VALUES

def test_reference_value_is_read_in_seconds_and_printed_in_ns():
    assert spice.simulated_time(" Reference value :  4.12000e-07\r") == pytest.approx(412e-9)
    clock = Clock()
    reporter, lines = progress(clock=clock)
    clock.now = 360.0
    assert reporter.take(" Reference value :  4.12000e-07\r") == ""
    assert lines == ["loop tt lock: 412.0 of 1380.0 ns simulated, 6 min"]


def test_last_of_several_values_in_one_piece_is_taken():
    text = " Reference value :  1.00000e-09\r Reference value :  2.50000e-09\r\n"
    assert spice.simulated_time(text) == pytest.approx(2.5e-9)
    assert spice.REFERENCE.sub("", text) == "\n"


@pytest.mark.parametrize("text", ["", "\n", "No. of Data Rows : 4952\n", " Reference value :  4.1x2e-07\r",
                                  " Reference value : \r", " Reference value :  nan\r", " Reference val",
                                  " Reference value :  4.12000e-07", "Reference value = 4.12e-07\n",
                                  "\x00\ufffd\r"])
def test_garbled_or_missing_value_prints_nothing(text):
    clock = Clock()
    reporter, lines = progress(clock=clock)
    clock.now = 600.0
    reporter.take(text)
    assert lines == []
    assert spice.simulated_time(text) is None


def test_one_line_a_minute_at_most():
    clock = Clock(1000.0)
    reporter, lines = progress(stop=4e-7, clock=clock)
    for now, value in ((10, 1e-9), (59.9, 2e-9), (60.0, 3e-9), (61, 4e-9), (119.9, 5e-9), (120.5, 6e-9),
                       (300, 7e-9)):
        clock.now = 1000.0 + now
        reporter.take(f" Reference value : {value: 12.5e}\r")
    assert lines == ["loop tt lock: 3.0 of 400.0 ns simulated, 1 min",
                     "loop tt lock: 6.0 of 400.0 ns simulated, 2 min",
                     "loop tt lock: 7.0 of 400.0 ns simulated, 5 min"]


def test_progress_line_is_told_from_a_bench_line():
    reporter, lines = progress()
    reporter.clock.now = 60.0
    reporter.take(" Reference value :  4.12000e-07\r")
    assert spice.PROGRESS_LINE.match(lines[0])
    for other in ("q = 0.8012", "# band 2", "# lock deck vc1: 1.1000 V at the start", ""):
        assert not spice.PROGRESS_LINE.match(other)


# RUNS WITH AND WITHOUT PROGRESS

# A stand-in for ngspice that prints reference values, as ngspice does, unless its start-up
# file sets norefvalue
REPORTING = """#!{python}
import os, sys
init = os.path.join(os.environ["SPICE_USERINIT_DIR"], ".spiceinit")
lines = open(init).read().splitlines() if os.path.exists(init) else []
open("init_folder.txt", "w").write(os.environ["SPICE_USERINIT_DIR"])
print("Circuit: * deck")
print()
sys.stdout.flush()
if "set norefvalue" not in lines:
    for t in (1e-9, 2e-9, 3.5e-9):
        sys.stdout.write(f" Reference value : {{t: 12.5e}}\\r")
        sys.stdout.flush()
print("\\nNo. of Data Rows : 3")
print(f"numdgt_kept = {{int('set numdgt=10' in lines)}}")
"""


@pytest.fixture
def reporting_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "ngspice"
    tool.write_text(REPORTING.format(python=sys.executable))
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(spice, "RUNS", [])


def test_run_with_progress_gives_the_same_log_and_output(reporting_ngspice, tmp_path):
    plain = spice.run("* deck\n.end\n", tmp_path / "plain", "deck")
    lines = []
    reporter = spice.Progress("deck tt", 4e-9, clock=itertools.count(0, 70).__next__, write=lines.append)
    shown = spice.run("* deck\n.end\n", tmp_path / "shown", "deck", progress=reporter)
    assert shown == plain and "No. of Data Rows : 3" in shown
    assert "Reference" not in (tmp_path / "shown" / "deck.log").read_text()
    assert spice.measures(shown)["numdgt_kept"] == 1
    assert [line.split(":")[1].strip() for line in lines] == ["1.0 of 4.0 ns simulated, 1 min",
                                                              "2.0 of 4.0 ns simulated, 2 min",
                                                              "3.5 of 4.0 ns simulated, 4 min"]
    assert [folder for folder, _, _ in spice.RUNS] == [str(tmp_path / "plain"), str(tmp_path / "shown")]


def test_start_up_folder_changes_only_for_a_run_with_progress(reporting_ngspice, tmp_path):
    spice.run("* deck\n.end\n", tmp_path / "plain", "deck")
    assert (tmp_path / "plain" / "init_folder.txt").read_text() == str(spice.USERINIT)
    spice.run("* deck\n.end\n", tmp_path / "shown", "deck", progress=spice.Progress("deck", 4e-9, write=print))
    scratch = Path((tmp_path / "shown" / "init_folder.txt").read_text())
    assert scratch != spice.USERINIT and not scratch.exists()


# CONVERGENCE RUNS

PROBE = """
import sys
print("# band 2")
print("loop tt lock: 412.0 of 1380.0 ns simulated, 6 min", flush=True)
print("q = 0.8012")
sys.exit(int(sys.argv[-1] == "ss_hot"))
"""


def test_convergence_run_shows_progress_and_logs_everything(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(convergence, "WORK", tmp_path)
    monkeypatch.setitem(convergence.BENCHES, "probe", dict(command=["-c", PROBE], figures=[]))
    assert convergence.run("probe", "tt", "base") == 0
    assert capsys.readouterr().out == "loop tt lock: 412.0 of 1380.0 ns simulated, 6 min\n"
    log = (tmp_path / "probe" / "tt" / "base" / "run.log").read_text()
    assert log.splitlines()[-3:] == ["# band 2", "loop tt lock: 412.0 of 1380.0 ns simulated, 6 min", "q = 0.8012"]
    assert spice.measures(log) == {"q": 0.8012}
    assert convergence.run("probe", "ss_hot", "base") == 1
