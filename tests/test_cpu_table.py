import importlib.util
import json
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "cpu_table.py"
spec = importlib.util.spec_from_file_location("cpu_table", SCRIPT)
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)

MACHINE = cpu_table.Machine(8, "Test processor")

TIME_OUTPUT = """pip: a warning on stderr
\tCommand being timed: ".ci/run"
\tUser time (seconds): 1000.50
\tSystem time (seconds): 20.25
\tPercent of CPU this job got: 27%
\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03.5
\tMaximum resident set size (kbytes): 1234
\tExit status: 0
"""


# FIXTURES

def deck(folder, name, cpu=None, log=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("* deck\n.end\n")
    (folder / f"{name}.log").write_text(log if log is not None else f"No. of Data Rows : 649\nngspice-45 done\n\n"
                                                                       f"* ngspice CPU {cpu:.2f} s\n")


def finish(log, wall):
    """Set the log's last write to wall seconds after its creation."""
    created, _ = cpu_table.file_times([log])[log]
    os.utime(log, ns=(int((created + wall) * 1e9),) * 2)


def command_run(folder, decks, wall):
    for name, cpu in decks.items():
        deck(folder / Path(name).parent, Path(name).name, cpu)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "command.log"
    log.write_text("figure = 1\n")
    finish(log, wall)


def deck_run(folder, wall, post=False):
    """signoff's own run of a bench's deck, whose ngspice prints no CPU, and its post script."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* run at tt\n.end\n")
    log = folder / "run.log"
    log.write_text("rail_share = 5.6e-01\nNote: Simulation executed from .control section\n")
    if not post:
        finish(log, wall)
        return
    created, _ = cpu_table.file_times([log])[log]
    (folder / "post.log").write_text("wrong_cases = 0\n")
    os.utime(folder / "post.log", ns=(int((created + wall) * 1e9),) * 2)


def report(folder, spec=100.0, faults=None):
    checks = {"spec": {"status": "pass", "seconds": spec}}
    checks["faults"] = {"status": "pass", "seconds": faults} if faults is not None else {"status": "n/a", "seconds": 0}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"checks": checks}))


CONFIGURATION = """
[[bench]]
name = "loop"
command = "python3 bench/loop.py"

[[bench]]
name = "logic"
command = "python3 tb/run.py logic"
no_corners = "logic on clk_div"
"""


@pytest.fixture
def run_folder(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sirdll.toml").write_text(CONFIGURATION)
    signoff = tmp_path / "build" / "signoff"
    sirdll = signoff / "sirdll"
    report(sirdll, spec=900.0, faults=600.0)
    spec = sirdll / "spec"
    command_run(spec / "loop" / "tt", {"loop": 12.5, "op": 30.0}, 300)
    command_run(spec / "loop" / "ss_hot", {"step/loop": 100.0, "lock/loop": 7.0}, 450)
    command_run(spec / "loop" / "ff_cold", {"step/loop": 20.0, "lock/loop": 22.25}, 120)
    command_run(spec / "tuning" / "tt", {"line": 40.0}, 60)
    command_run(spec / "tuning" / "ff_cold", {"line": 44.0}, 70)
    command_run(spec / "tuning" / "ss_hot_temp_-40_vdd_1.71", {"line": 50.0}, 80)
    command_run(spec / "duty" / "tt_sample_1", {"duty": 3.0, "line/line": 5.0}, 20)
    command_run(spec / "duty" / "tt_sample_2", {"duty": 4.0, "line/line": 6.0}, 25)
    command_run(spec / "logic" / "tt", {}, 7)
    command_run(spec / "flow" / "tt", {}, 9)
    for corner, wall in zip(cpu_table.CORNERS, (38, 1.5, 3)):
        deck_run(spec / "rail" / corner, wall)
    deck_run(spec / "wincmpheld" / "tt", 30, post=True)

    fault = sirdll / "faults" / "filters_swapped"
    fault.mkdir(parents=True)
    (fault / "patch.log").write_text("patching file cells/cfilt.spice\n")
    report(fault / "run")
    command_run(fault / "run" / "spec" / "rates" / "tt", {"line": 60.0, "pump/lock": 15.5}, 200)
    (fault / "run.log").write_text("SIGNOFF FAIL\n")
    finish(fault / "run.log", 210)
    return signoff


# KNOWN ANSWER

def test_decks_sum_by_bench_and_corner(run_folder):
    run = cpu_table.read_run("before", run_folder, machine=MACHINE)
    loop = next(bench for bench in run.benches if bench.name == "loop")
    assert [sum(p.cpu for p in loop.column(c)) for c in cpu_table.CORNERS] == [42.5, 107.0, 42.25]
    assert loop.cpu == pytest.approx(191.75)
    assert loop.decks == 6
    walls = {point.name: point.wall for point in loop.points}
    assert walls == pytest.approx({"tt": 300, "ss_hot": 450, "ff_cold": 120}, abs=1e-3)
    assert 450 <= loop.span < 455


def test_table_rows_of_a_known_run(run_folder):
    run = cpu_table.read_run("before", run_folder, machine=MACHINE)
    text = cpu_table.tables([run])
    assert "| loop | before | 42 | 107 | 42 | - | - | 192 | 6 | 450 (ss_hot) |" in text
    assert "| duty | before | missing | missing | missing | - | 18 | 18 | 4 | 25 (tt_sample_2) |" in text
    assert "| logic | before | no deck | - | - | - | - | no deck | 0 | 7.0 (tt) |" in text
    assert "| flow | before | no deck | missing | missing | - | - | no deck | 0 | 9.0 (tt) |" in text
    assert ("| rail | before | not printed | not printed | not printed | - | - | not printed | 3 | 38 (tt) |"
            in text)
    assert "| wincmpheld | before | not printed | missing | missing | - | - | not printed | 1 | 30 (tt) |" in text
    assert "| Decks whose ngspice printed no CPU | 4 |" in text
    assert "| filters_swapped | before | spec | rates | 76 | 2 | 210 |" in text
    assert "| ngspice CPU of the benches | 344 s |" in text
    assert "| ngspice CPU of the faults | 76 s |" in text
    assert "| sirdll, spec stage, wall | 900 s (15.0 min) |" in text


def test_benches_ordered_by_cpu(run_folder):
    run = cpu_table.read_run("before", run_folder, machine=MACHINE)
    text = cpu_table.tables([run])
    rows = [line.split(" | ") for line in text.splitlines()]
    assert [row[0][2:] for row in rows if len(row) == 11 and row[1] == "before"] == ["loop", "tuning", "duty", "flow", "logic", "rail",
                                                                          "wincmpheld"]


def test_whole_run_from_time_output(run_folder, tmp_path):
    time_log = tmp_path / "time.log"
    time_log.write_text(TIME_OUTPUT)
    run = cpu_table.read_run("before", run_folder, time_log, machine=MACHINE)
    assert run.whole == {"user": 1000.5, "system": 20.25, "elapsed": 3723.5, "status": 0}
    text = cpu_table.tables([run])
    assert "| Whole run, CPU (user + sys) | 1,021 s |" in text
    assert "| Whole run, elapsed | 3,724 s (62.1 min) |" in text
    assert "| ngspice CPU in all | 419 s (41% of the whole run) |" in text


def test_clock_forms():
    assert cpu_table.clock("5:03.21") == pytest.approx(303.21)
    assert cpu_table.clock("2:00:00") == 7200
    with pytest.raises(cpu_table.TableError):
        cpu_table.clock("303.21")


# MISSING CORNER

def test_missing_corner_is_not_zero(run_folder):
    run = cpu_table.read_run("before", run_folder, machine=MACHINE)
    tuning = next(bench for bench in run.benches if bench.name == "tuning")
    assert tuning.column("ss_hot") == []
    assert [cpu_table.cell(tuning, c) for c in cpu_table.COLUMNS] == ["40", "missing", "44", "50", "-"]


def test_crossing_and_sample_columns():
    assert cpu_table.column_of("ss_hot_temp_-40_vdd_1.71") == "crossings"
    assert cpu_table.column_of("tt_sample_12") == "samples"
    assert cpu_table.column_of("ff_cold") == "ff_cold"
    with pytest.raises(cpu_table.TableError):
        cpu_table.column_of("sf_cold")


# GARBLED OR MISSING INPUT

@pytest.mark.parametrize("log", ["ngspice-45 done\n",
                                 "ngspice-45 done\n* ngspice CPU 1,5 s\n",
                                 "* ngspice CPU 4.00 s\nngspice-45 done\n",
                                 "* ngspice CPU 4.00 s\n* ngspice CPU 4.00 s\n",
                                 ""])
def test_garbled_or_missing_cpu_line_fails(tmp_path, log):
    deck(tmp_path / "loop" / "tt", "loop", log=log)
    (tmp_path / "loop" / "tt" / "command.log").write_text("figure = 1\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.read_point(tmp_path / "loop" / "tt")


@pytest.mark.parametrize("printed, fails", [(42.5, False), (20.0, False), (42.7, True), (50.0, True)])
def test_printed_total_against_the_logs(tmp_path, printed, fails):
    command_run(tmp_path / "loop" / "tt", {"loop": 12.5, "op": 30.0}, 100)
    log = tmp_path / "loop" / "tt" / "command.log"
    log.write_text(f"# ngspice CPU by deck:\n#   loop/loop  12.5 s\n#   total      {printed:.1f} s\nfigure = 1\n")
    if fails:
        with pytest.raises(cpu_table.TableError, match="lost or overwritten"):
            cpu_table.read_point(log.parent)
    else:
        assert cpu_table.read_point(log.parent).cpu == 42.5


def test_deck_without_log_fails(run_folder):
    (run_folder / "sirdll" / "spec" / "loop" / "tt" / "loop.log").unlink()
    with pytest.raises(cpu_table.TableError, match="has no log"):
        cpu_table.read_run("before", run_folder, machine=MACHINE)


def test_run_folder_without_its_log_fails(run_folder):
    (run_folder / "sirdll" / "spec" / "tuning" / "tt" / "command.log").unlink()
    with pytest.raises(cpu_table.TableError, match="never ran"):
        cpu_table.read_run("before", run_folder, machine=MACHINE)


def test_copied_run_is_refused(run_folder):
    log = run_folder / "sirdll" / "spec" / "loop" / "tt" / "command.log"
    finish(log, -60)
    with pytest.raises(cpu_table.TableError, match="copy"):
        cpu_table.read_run("before", run_folder, machine=MACHINE)


def test_time_output_without_user_time_fails(tmp_path):
    path = tmp_path / "time.log"
    path.write_text(TIME_OUTPUT.replace("User time", "User"))
    with pytest.raises(cpu_table.TableError, match="User time"):
        cpu_table.whole_run(path)
    path.write_text("pip: a warning on stderr\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.whole_run(path)


def test_bench_without_purpose_fails(run_folder):
    command_run(run_folder / "sirdll" / "spec" / "newbench" / "tt", {"deck": 1.0}, 5)
    with pytest.raises(cpu_table.TableError, match="newbench"):
        cpu_table.read_run("before", run_folder, machine=MACHINE)


def test_run_without_its_configuration_fails(run_folder):
    (run_folder.parents[1] / "signoff" / "sirdll.toml").unlink()
    with pytest.raises(cpu_table.TableError, match="sirdll.toml"):
        cpu_table.read_run("before", run_folder, machine=MACHINE)


def test_folder_without_report_fails(tmp_path):
    (tmp_path / "sirdll").mkdir()
    with pytest.raises(cpu_table.TableError, match="report.json"):
        cpu_table.read_run("before", tmp_path, machine=MACHINE)


# PICKS IN BOTH ORDERS

def point(name, wall):
    return cpu_table.Point(name, {}, 1000.0, 1000.0 + wall)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_run_in_both_orders(order):
    points = [point("tt", 300.0), point("ss_hot", 450.0), point("ff_cold", 120.0)][::order]
    assert cpu_table.longest(points).name == "ss_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_benches_by_cpu_in_both_orders(order):
    small = cpu_table.Bench("tuning", "sirdll", [cpu_table.Point("tt", {"line": 40.0}, 0.0, 1.0)])
    large = cpu_table.Bench("kick", "sirdll", [cpu_table.Point("tt", {"quiet": 30.0, "vc1": 30.0}, 0.0, 1.0)])
    assert [bench.name for bench in cpu_table.by_cpu([small, large][::order])] == ["kick", "tuning"]


def test_longest_of_nothing_fails():
    with pytest.raises(cpu_table.TableError):
        cpu_table.longest([])


# TWO RUNS AND THE NOTE

def test_two_runs_share_the_tables(run_folder, tmp_path):
    before = cpu_table.read_run("before", run_folder, machine=MACHINE)
    after = cpu_table.read_run("after", run_folder, machine=MACHINE)
    loop = next(bench for bench in after.benches if bench.name == "loop")
    loop.points[-1].decks["loop"] = 2.5
    text = cpu_table.tables([before, after])
    assert "| | before | after |" in text
    assert "| loop | before | 42 | 107 | 42 |" in text
    assert "| loop | after | 32 | 107 | 42 |" in text
    note = tmp_path / "cpu.md"
    note.write_text(f"# CPU\n\n{cpu_table.BEGIN}\nstale rows\n{cpu_table.END}\n\nWritten by hand.\n")
    cpu_table.write(text, note)
    written = note.read_text()
    assert "stale rows" not in written and "| loop | after |" in written and written.endswith("Written by hand.\n")


def test_command_line_writes_the_note(run_folder, tmp_path):
    time_log = tmp_path / "time.log"
    time_log.write_text(TIME_OUTPUT)
    note = tmp_path / "cpu.md"
    note.write_text(f"{cpu_table.BEGIN}\n{cpu_table.END}\n")
    cpu_table.main(["--run", "before", str(run_folder), str(time_log), "--run", "after", str(run_folder),
                    "--out", str(note)])
    written = note.read_text()
    assert "| Whole run, CPU (user + sys) | 1,021 s | - |" in written
    assert "| loop | after | 42 | 107 | 42 |" in written


def test_command_line_refuses_a_repeated_label(run_folder, tmp_path):
    note = tmp_path / "cpu.md"
    note.write_text(f"{cpu_table.BEGIN}\n{cpu_table.END}\n")
    with pytest.raises(SystemExit):
        cpu_table.main(["--run", "before", str(run_folder), "--run", "before", str(run_folder), "--out", str(note)])


def test_note_without_markers_fails(tmp_path):
    note = tmp_path / "cpu.md"
    note.write_text("# CPU\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.write("table", note)
