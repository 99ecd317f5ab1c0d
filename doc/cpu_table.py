#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGET = ROOT / "doc" / "notes" / "cpu.md"
BEGIN = "<!-- cpu table: written by doc/cpu_table.py; do not edit by hand -->"
END = "<!-- end of cpu table -->"
CORNERS = ("tt", "ss_hot", "ff_cold")
COLUMNS = CORNERS + ("crossings", "samples")


# What the decks of each bench run, at one corner
PURPOSE = {
    "loop": "operating point, then a step from the presets (80 cycles at 10 ps) beside decks from the committed "
            "settled state: before, one lock deck of 40 cycles at 10 ps; after, the lock deck and one kicked with "
            "20 fC on each of vc1 and vc2, 69 cycles at 5 ps, the lock deck serving as the kicks' quiet run",
    "kick": "a quiet deck and one kicked with 20 fC on each of vc1 and vc2, 69 cycles at 5 ps from the committed "
            "settled state, side by side",
    "model": "the random jitter estimate: the delay cell's charge kicks (most of the bench) and .noise of the cells "
             "and pumps",
    "rates": "line table and receiver duty, then the pump table and the node totals at the lock point; before, also "
             "the wide setting's pump table and the floor and step decks of the four dummy steps",
    "dummy": "the floor and step decks of the four dummy steps, both nodes in both settings, at the committed fit's "
             "lock point, side by side",
    "logic": "no ngspice deck: the controller in Icarus with cocotb, closed around the committed fits",
    "flow": "no ngspice deck: the controller through OpenROAD on sky130hd",
    "tuning": "one deck of 8 bands by 11 control voltages on the extracted line",
    "duty": "the line table for the band, then receiver, line and output buffer at the lock point, also in 20 "
            "mismatch samples at tt",
    "pumpbudget": "a DC sweep deck, then a gain, a lone-pulse and a dummy deck, each with both settings",
    "rail": "signoff's own deck: pump one from 100 mV above the supply with a 200 ps late feedback edge",
    "railrate": "a reference deck and 8 cases from above the window in each setting; before, one after another, "
                "after, side by side",
    "pfdrace": "the detector at a reference lag of 160 ps, then its arm race at lags of 0, 10, 20 and -20 ps",
    "wincmpheld": "signoff's own deck: 17 held pairs of vc1 and vc2 into the window comparator",
    "line": "the extracted line's delay table at 8 bands by 5 control voltages",
}

# sim.spice.run() ends every deck log with this line, and sim.spice.cpu_report() ends with the total
CPU_LINE = re.compile(r"\* ngspice CPU (\d+(?:\.\d+)?) s")
REPORT_TOTAL = re.compile(r"^#\s+total\s+(\d+(?:\.\d+)?) s$", re.M)

# /usr/bin/time -v
TIME_FIELDS = {"user": "User time (seconds)", "system": "System time (seconds)",
               "elapsed": "Elapsed (wall clock) time (h:mm:ss or m:ss)", "status": "Exit status"}


class TableError(RuntimeError):
    pass


# RUN RECORD

@dataclass
class Point:
    """One run of a bench: a corner, a crossing or a mismatch sample."""
    name: str
    decks: dict  # deck path in the point's folder: ngspice CPU in s, None where ngspice gave none
    start: float
    end: float

    @property
    def cpu(self):
        return sum(cpu for cpu in self.decks.values() if cpu is not None)

    @property
    def unprinted(self):
        return sum(cpu is None for cpu in self.decks.values())

    @property
    def wall(self):
        return self.end - self.start


@dataclass
class Bench:
    name: str
    configuration: str
    points: list
    once: bool = False  # no_corners in its configuration, so it runs at one corner

    def column(self, name):
        return [point for point in self.points if column_of(point.name) == name]

    @property
    def cpu(self):
        return sum(point.cpu for point in self.points)

    @property
    def decks(self):
        return sum(len(point.decks) for point in self.points)

    @property
    def unprinted(self):
        return sum(point.unprinted for point in self.points)

    @property
    def span(self):
        return max(point.end for point in self.points) - min(point.start for point in self.points)


@dataclass
class Fault:
    name: str
    configuration: str
    checks: dict  # check rerun: its seconds in the fault's own report
    points: list  # (bench, point) of every bench that the fault reran
    start: float
    end: float

    @property
    def cpu(self):
        return sum(point.cpu for _, point in self.points)

    @property
    def decks(self):
        return sum(len(point.decks) for _, point in self.points)

    @property
    def unprinted(self):
        return sum(point.unprinted for _, point in self.points)

    @property
    def wall(self):
        return self.end - self.start


@dataclass
class Configuration:
    name: str
    stages: dict  # check: seconds, as report.json gives them
    benches: list
    faults: list


@dataclass
class Machine:
    cores: int
    processor: str

    def __str__(self):
        return f"{self.cores} cores, {self.processor}"


@dataclass
class Run:
    label: str
    machine: Machine
    configurations: list
    whole: dict = None  # user, system, elapsed in s and exit status of .ci/run

    @property
    def benches(self):
        return [bench for configuration in self.configurations for bench in configuration.benches]

    @property
    def faults(self):
        return [fault for configuration in self.configurations for fault in configuration.faults]


# FILE TIMES
# A log is created when signoff starts its run, which is after the run's wait for a core, and is
# last written when the run ends. The .cmd file beside it is written before that wait, so its
# time is not the start. A copy of a folder takes new creation times, so it is refused.

def file_times(paths):
    """(created, last written) of each file, in seconds since the epoch."""
    paths = [Path(path) for path in paths]
    if not paths:
        return {}
    done = subprocess.run(["stat", "--format=%.9W %.9Y", "--", *map(str, paths)], capture_output=True, text=True)
    if done.returncode:
        raise TableError(f"stat: {done.stderr.strip()}")
    times = {}
    for path, line in zip(paths, done.stdout.splitlines()):
        try:
            created, written = (float(word) for word in line.split())
        except ValueError:
            raise TableError(f"{path}: stat gave {line!r}") from None
        if created <= 0:
            raise TableError(f"{path}: the file system keeps no creation time, so no wall time can be read")
        if created > written:
            raise TableError(f"{path}: created after its last write, so this is a copy of the run; "
                             "read the run's own folder")
        times[path] = (created, written)
    return times


# DECKS

def deck_cpu(log):
    """ngspice CPU of a deck that sim.spice.run() ran, from the last line of its log."""
    lines = Path(log).read_text(errors="replace").rstrip().splitlines()
    marked = [line for line in lines if line.startswith("* ngspice CPU")]
    if not marked:
        raise TableError(f"{log}: no '* ngspice CPU' line")
    match = CPU_LINE.fullmatch(lines[-1].strip())
    if len(marked) > 1 or not match:
        raise TableError(f"{log}: the ngspice CPU line is garbled or not last: {marked[-1]!r}")
    return float(match[1])


def command_decks(folder):
    decks = {}
    for deck in sorted(folder.rglob("*.sp")):
        log = deck.with_suffix(".log")
        if not log.is_file():
            raise TableError(f"{deck} has no log, so its run did not finish")
        decks[str(deck.relative_to(folder).with_suffix(""))] = deck_cpu(log)
    return decks


def signoff_deck(folder):
    """signoff's own run of a bench's deck. Its ngspice runs the deck from a .control section and
    prints no time figure, so the deck is counted without a CPU."""
    if not (folder / "run.sp").is_file():
        raise TableError(f"{folder}: run.log without the run.sp that signoff writes beside it")
    return {"run": None}


def read_point(folder):
    command = folder / "command.log"
    if command.is_file():
        times = file_times([command])
        point = Point(folder.name, command_decks(folder), *times[command])

        # A deck run twice under one name keeps only its last log, so the logs must hold at least
        # the total that the bench printed for its own decks, less their rounding.
        printed = sum(float(total) for total in REPORT_TOTAL.findall(command.read_text(errors="replace")))
        if printed > point.cpu + 0.05 + 0.005 * len(point.decks):
            raise TableError(f"{command}: the bench printed {printed:.1f} s of ngspice CPU and its deck logs hold "
                             f"{point.cpu:.1f} s, so a deck's log was lost or overwritten")
        return point
    run = folder / "run.log"
    if run.is_file():
        last = folder / "post.log" if (folder / "post.log").is_file() else run
        times = file_times([run, last])
        return Point(folder.name, signoff_deck(folder), times[run][0], times[last][1])
    raise TableError(f"{folder}: neither command.log nor run.log, so the bench never ran")


def column_of(name):
    """Column of a run folder: its corner, or crossings (a corner with `at`), or samples."""
    for corner in CORNERS:
        if name == corner:
            return corner
        if re.fullmatch(rf"{corner}(_.+)?_sample_\d+", name):
            return "samples"
        if name.startswith(corner + "_"):
            return "crossings"
    raise TableError(f"run folder {name!r} is at no corner of {', '.join(CORNERS)}")


def read_benches(folder, configuration):
    benches = []
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        points = [read_point(point) for point in sorted(path for path in bench.iterdir() if path.is_dir())]
        if not points:
            raise TableError(f"{bench}: no run folder")
        for point in points:
            column_of(point.name)
        benches.append(Bench(bench.name, configuration, points))
    return benches


# FAULTS

def read_fault(folder, configuration):
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise TableError(f"{folder}: no log of the fault's steps")
    times = file_times(logs)
    run, checks, points = folder / "run", {}, []
    if run.is_dir():
        report = run / "report.json"
        if not report.is_file():
            raise TableError(f"{report} is missing, so the fault's run did not finish")
        checks = {name: check["seconds"] for name, check in json.loads(report.read_text())["checks"].items()
                  if check.get("status") != "n/a"}
        if (run / "spec").is_dir():
            points = [(bench.name, point) for bench in read_benches(run / "spec", configuration)
                      for point in bench.points]
    return Fault(folder.name, configuration, checks, points,
                 min(created for created, _ in times.values()), max(written for _, written in times.values()))


# WHOLE RUN

def clock(text):
    """Seconds of h:mm:ss or m:ss."""
    try:
        parts = [float(part) for part in text.split(":")]
    except ValueError:
        raise TableError(f"elapsed time {text!r} is not h:mm:ss or m:ss") from None
    if not 2 <= len(parts) <= 3:
        raise TableError(f"elapsed time {text!r} is not h:mm:ss or m:ss")
    total = 0.0
    for part in parts:
        total = 60 * total + part
    return total


def whole_run(path):
    """User and system CPU, elapsed time and exit status of the last /usr/bin/time -v in the file."""
    text = Path(path).read_text(errors="replace")
    if "Command being timed:" not in text:
        raise TableError(f"{path}: no output of /usr/bin/time -v")
    block = text.rsplit("Command being timed:", 1)[1]
    found = {}
    for key, label in TIME_FIELDS.items():
        match = re.search(rf"^\s*{re.escape(label)}: *(\S+)\s*$", block, re.M)
        if not match:
            raise TableError(f"{path}: no '{label}' line")
        found[key] = match[1]
    try:
        return {"user": float(found["user"]), "system": float(found["system"]),
                "elapsed": clock(found["elapsed"]), "status": int(found["status"])}
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None


# MACHINE
# A run folder is read only where it was made, since a copy is refused, so the machine of every
# run is the one that reads it.

def this_machine():
    cores = len(os.sched_getaffinity(0))
    models = re.findall(r"^model name\s*:\s*(.+?)\s*$", Path("/proc/cpuinfo").read_text(), re.M)
    if not models:
        raise TableError("/proc/cpuinfo names no processor model")
    return Machine(cores, " and ".join(dict.fromkeys(models)))


# RUN FOLDERS

def read_configuration(folder):
    """A configuration's run folder, with signoff/NAME.toml of the clone that made the run."""
    checks = json.loads((folder / "report.json").read_text())["checks"]
    stages = {name: checks[name]["seconds"] for name in ("spec", "faults")
              if checks.get(name, {}).get("status", "n/a") != "n/a"}
    source = folder.parents[2] / "signoff" / f"{folder.name}.toml"
    if not source.is_file():
        raise TableError(f"{source} is missing, so the benches that run at one corner are not known")
    with open(source, "rb") as f:
        once = {bench["name"] for bench in tomllib.load(f).get("bench", []) if bench.get("no_corners")}
    benches = read_benches(folder / "spec", folder.name) if (folder / "spec").is_dir() else []
    for bench in benches:
        bench.once = bench.name in once
    faults = [read_fault(path, folder.name) for path in sorted((folder / "faults").glob("*")) if path.is_dir()]
    return Configuration(folder.name, stages, benches, faults)


def read_run(label, folder, time_log=None, machine=None):
    """One .ci/run from its build/signoff folder. Folders of signoff sim and extract runs carry a
    dot in their names and are left out."""
    folder = Path(folder)
    machine = machine or this_machine()
    if not folder.is_dir():
        raise TableError(f"{folder} is not a folder")
    found = sorted(path for path in folder.iterdir() if (path / "report.json").is_file() and "." not in path.name)
    if not found:
        raise TableError(f"{folder}: no configuration's report.json")
    configurations = [read_configuration(path) for path in found]
    for bench in (bench for configuration in configurations for bench in configuration.benches):
        if bench.name not in PURPOSE:
            raise TableError(f"bench {bench.name} has no entry in PURPOSE")
    return Run(label, machine, configurations, whole_run(time_log) if time_log else None)


# PICKS

def longest(points):
    """The run of the longest wall time."""
    if not points:
        raise TableError("no run to pick the longest from")
    return max(points, key=lambda point: point.wall)


def by_cpu(benches):
    """Benches by ngspice CPU, most first, and by name where equal."""
    return sorted(benches, key=lambda bench: (-bench.cpu, bench.name))


# TABLES

def seconds(value):
    return "-" if value is None else f"{value:,.0f}" if abs(value) >= 10 else f"{value:.1f}"


def minutes(value):
    return f"{seconds(value)} s ({value / 60:.1f} min)"


def cpu_text(points):
    decks = sum(len(point.decks) for point in points)
    unprinted = sum(point.unprinted for point in points)
    if not decks:
        return "no deck"
    if unprinted == decks:
        return "not printed"
    cpu = seconds(sum(point.cpu for point in points))
    return f"{cpu} and {unprinted} not printed" if unprinted else cpu


def cell(bench, name):
    points = bench.column(name)
    if not points:
        return "missing" if name in CORNERS and not bench.once else "-"
    return cpu_text(points)


def totals_table(runs):
    lines = ["| | " + " | ".join(run.label for run in runs) + " |", "|---" * (len(runs) + 1) + "|"]

    def row(name, values):
        lines.append(f"| {name} | " + " | ".join(values) + " |")

    row("Machine", [str(run.machine) for run in runs])
    row("Exit status of .ci/run", [str(run.whole["status"]) if run.whole else "-" for run in runs])
    row("Whole run, CPU (user + sys)",
        [f"{seconds(run.whole['user'] + run.whole['system'])} s" if run.whole else "-" for run in runs])
    row("Whole run, elapsed", [minutes(run.whole["elapsed"]) if run.whole else "-" for run in runs])
    row("ngspice CPU of the benches", [f"{seconds(sum(b.cpu for b in run.benches))} s" for run in runs])
    row("ngspice CPU of the faults", [f"{seconds(sum(f.cpu for f in run.faults))} s" for run in runs])
    shares = []
    for run in runs:
        total = sum(b.cpu for b in run.benches) + sum(f.cpu for f in run.faults)
        whole = run.whole["user"] + run.whole["system"] if run.whole else None
        shares.append(f"{seconds(total)} s" + (f" ({100 * total / whole:.0f}% of the whole run)" if whole else ""))
    row("ngspice CPU in all", shares)
    row("Decks whose ngspice printed no CPU",
        [str(sum(b.unprinted for b in run.benches) + sum(f.unprinted for f in run.faults)) for run in runs])
    names = list(dict.fromkeys(configuration.name for run in runs for configuration in run.configurations))
    for name in names:
        for stage in ("spec", "faults"):
            values = []
            for run in runs:
                found = [c.stages.get(stage) for c in run.configurations if c.name == name]
                values.append(minutes(found[0]) if found and found[0] is not None else "-")
            row(f"{name}, {stage} stage, wall", values)
    return lines


def bench_table(runs):
    lines = ["| Bench | Run | tt | ss_hot | ff_cold | Crossings | Samples | Total | Decks | Longest run, wall | "
             "Span, wall |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    order = list(dict.fromkeys(bench.name for run in runs for bench in by_cpu(run.benches)))
    for name in order:
        for run in runs:
            for bench in (bench for bench in run.benches if bench.name == name):
                worst = longest(bench.points)
                cells = [cell(bench, column) for column in COLUMNS]
                lines.append(f"| {name} | {run.label} | " + " | ".join(cells)
                             + f" | {cpu_text(bench.points)} | {bench.decks} | {seconds(worst.wall)} ({worst.name}) | "
                             f"{seconds(bench.span)} |")
    return lines


def fault_table(runs):
    lines = ["| Fault | Run | Checks rerun | Benches rerun | ngspice CPU | Decks | Wall |",
             "|---|---|---|---|---|---|---|"]
    names = list(dict.fromkeys(fault.name for run in runs for fault in run.faults))
    for name in names:
        for run in runs:
            for fault in (fault for fault in run.faults if fault.name == name):
                benches = ", ".join(dict.fromkeys(bench for bench, _ in fault.points)) or "-"
                checks = ", ".join(fault.checks) or "-"
                lines.append(f"| {name} | {run.label} | {checks} | {benches} | "
                             f"{cpu_text([point for _, point in fault.points])} | "
                             f"{fault.decks} | {seconds(fault.wall)} |")
    return lines


def deck_counts(bench):
    counts = sorted({len(point.decks) for point in bench.points})
    return str(counts[0]) if len(counts) == 1 else f"{counts[0]} to {counts[-1]}"


def purpose_table(runs):
    lines = ["| Bench | Configuration | Decks a run | What they are for |", "|---|---|---|---|"]
    seen = {}
    for run in runs:
        for bench in by_cpu(run.benches):
            seen.setdefault(bench.name, []).append((run, bench))
    for name, found in seen.items():
        counts = ", ".join(deck_counts(bench) + (f" ({run.label})" if len(runs) > 1 else "") for run, bench in found)
        lines.append(f"| {name} | {found[0][1].configuration} | {counts} | {PURPOSE[name]} |")
    return lines


def tables(runs):
    lines = ["CPU is user and system time and wall is elapsed time, both in seconds.", ""]
    lines += totals_table(runs)
    lines += ["", "ngspice CPU of each bench by where it ran. A corner without a run reads 'missing', a point "
              "that the bench does not have reads '-', a run without ngspice reads 'no deck' and signoff's own deck "
              "runs, whose ngspice prints no CPU, read 'not printed'. The longest run names its point, and the span "
              "runs from the first start to the last end of the bench's runs.", ""]
    lines += bench_table(runs)
    lines += ["", "Planted faults, each rerunning the checks it is aimed at in a copy of the project.", ""]
    lines += fault_table(runs)
    lines += ["", "What each bench's decks run. A run is one corner, crossing or sample.", ""]
    lines += purpose_table(runs)
    return "\n".join(lines)


def write(text, target=TARGET):
    target = Path(target)
    old = target.read_text() if target.is_file() else ""
    if BEGIN not in old or END not in old:
        raise TableError(f"{target} has no cpu table markers")
    target.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: f"{BEGIN}\n{text}\n{END}", old,
                             flags=re.S))


def main(argv=None):
    parser = argparse.ArgumentParser(usage="cpu_table.py --run LABEL FOLDER [TIME_LOG] [--run ...] [--out NOTE]",
                                     description="Tables of ngspice CPU and wall time of sign-off runs in "
                                                 "doc/notes/cpu.md")
    parser.add_argument("--run", action="append", nargs="+", required=True, metavar="VALUE",
                        help="a run's label, its build/signoff folder and the /usr/bin/time -v output of its "
                             ".ci/run; repeat for each run")
    parser.add_argument("--out", type=Path, default=TARGET, metavar="NOTE", help="the note to write, doc/notes/cpu.md by default")
    args = parser.parse_args(argv)
    machine = this_machine()
    runs = []
    for given in args.run:
        if len(given) not in (2, 3):
            parser.error(f"--run takes LABEL FOLDER [TIME_LOG], not {len(given)} values")
        runs.append(read_run(*given, machine=machine))
    if len({run.label for run in runs}) < len(runs):
        parser.error("each --run needs a label of its own")
    write(tables(runs), args.out)


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        raise SystemExit(f"cpu_table: {error}")
