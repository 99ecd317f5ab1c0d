import io
import math
import os
import re
import subprocess
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sim import measure

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = KIT / "libs.tech" / "combined"
STDCELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
LIMITS = ROOT / "signoff" / "sirdll.limits.toml"
EXTRACTED = ROOT / "build" / "layout" / "vcdl.extracted.spice"
LINE_CELLS = ("vcdl", "dcell")

# ngspice prints these for problems that still let it exit 0
FATAL = re.compile(r"^(error|fatal)|could not find a valid modelname|"
                   r"timestep too small|singular matrix|no such vector|"
                   r"unknown subckt|unable to find definition", re.I | re.M)


# CORNERS OUTSIDE THE SIGN-OFF SET
# tt_cold is the end point of the model's cooling case. The crossings set the ends of the
# specification's ranges against each other, and run outside CI.
EXTRA_CORNERS = {
    "tt_cold": dict(process="tt", vdd=1.8, temp=-40),
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
    "ff_hot": dict(process="ff", vdd=1.71, temp=125, res="low", cap="low"),
    "ss_rclow": dict(process="ss", vdd=1.71, temp=125, res="low", cap="low"),
    "ff_rchigh": dict(process="ff", vdd=1.89, temp=-40, res="high", cap="high"),
}
CROSSINGS = ("ss_cold", "ff_hot", "ss_rclow", "ff_rchigh")


class SpiceError(RuntimeError):
    pass


# TRANSIENT OPTIONS OF CHARGE DECKS
# The loop deck and every bench built on it, the model's pump, climb and step decks and the pump
# benches rest on charges of a few fC a cycle. ngspice's chgtol, the charge floor of its
# truncation-error control, is 10 fC by default (about 45 ps of error at 224 uA), so those charges
# never held the step down and the loop's kick rates moved by two with the largest step. 0.1 fC
# holds every long-transient figure within the convergence note's 5%.
CHARGE_OPTIONS = "method=trap chgtol=1e-16"

# CONVERGENCE=step halves the largest step of every charge deck and CONVERGENCE=reltol sets
# reltol to 1e-4, for the convergence check. Unset, the decks run as signed off.
CONVERGENCE_SETTINGS = {"": "", "step": "", "reltol": "reltol=1e-4"}

# Hand runs read the same ngspice start-up lines that signoff gives its benches (hsa behaviour,
# ten digits in wrdata), so that a bench run by hand and the same bench in CI agree.
USERINIT = ROOT / "sim" / "ngspice"


def convergence_setting():
    value = os.environ.get("CONVERGENCE", "")
    if value not in CONVERGENCE_SETTINGS:
        raise SpiceError(f"CONVERGENCE={value!r}: one of step, reltol or unset")
    return value


def charge_options(*extra):
    """The .options line of a charge deck, with any deck-specific options after the shared ones."""
    words = [CHARGE_OPTIONS, CONVERGENCE_SETTINGS[convergence_setting()], *extra]
    return ".options " + " ".join(w for w in words if w)


def largest_step(step):
    """A charge deck's largest time step under the convergence setting of this run."""
    return step / 2 if convergence_setting() == "step" else step


# RUN RECORD
# ngspice CPU of every deck that run() finished in this process, in order (folder, name, seconds)
RUNS = []


def cpu_report(runs=None, since=0):
    """Lines of a per-deck CPU table, longest first, with the total."""
    runs = RUNS[since:] if runs is None else runs
    if not runs:
        raise SpiceError("no ngspice run to report")
    width = max(len(f"{Path(folder).name}/{name}") for folder, name, _ in runs)
    lines = [f"{Path(folder).name + '/' + name:<{width}}  {seconds:8.1f} s"
             for folder, name, seconds in sorted(runs, key=lambda run: -run[2])]
    lines.append(f"{'total':<{width}}  {sum(run[2] for run in runs):8.1f} s")
    return lines


def print_run_time():
    """A bench's closing lines: the ngspice CPU of its decks, longest first, and its own CPU."""
    print("# ngspice CPU by deck:")
    for row in cpu_report():
        print(f"#   {row}")
    print(f"# python CPU {time.process_time():.1f} s")


def corners():
    with open(LIMITS, "rb") as f:
        signoff = {c["name"]: c for c in tomllib.load(f)["corner"]}
    extra = {name: dict(corner, name=name) for name, corner in EXTRA_CORNERS.items()}
    return {**extra, **signoff}


def corner_header(name, seed=1, temp=None, vdd=None):
    """Model includes for one corner, in the order the kit's own library section uses. temp and vdd,
    where given, replace the corner's own, as at a crossing of the ranges."""
    c = dict(corners()[name])
    title = name
    if temp is not None or vdd is not None:
        c.update({key: f"{float(value):g}" for key, value in (("temp", temp), ("vdd", vdd)) if value is not None})
        title = f"{name} at {c['temp']} C, {c['vdd']} V"
    level = {"high": "high", "low": "low"}
    res, cap = (level.get(c.get(k), "nom") for k in ("res", "cap"))
    rescap = "res_{}__cap_{}".format(*("typical" if w == "nom" else w for w in (res, cap)))
    cont = COMBINED / "continuous"
    lines = [f"* {title}"]
    lines += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                       "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {cont}/parameters_fet_{c['process']}.spice",
              f".include {cont}/parameters_res_{res}.spice",
              f".include {cont}/parameters_cap_{cap}.spice"]
    lines += [f".include {cont}/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {COMBINED}/corners/{c['process']}.spice",
              f".include {COMBINED}/corners/{c['process']}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rescap}.spice",
              f".include {COMBINED}/rescap/{rescap}__lin.spice",
              f".option seed={seed}",
              f".temp {c['temp']}",
              f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def run_header():
    """The header of this run: signoff's where it set one, else the corner's own with the
    temperature and supply that SIGNOFF_TEMP and SIGNOFF_VDD set."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    name, temp, vdd = _run_setting()
    return corner_header(name, temp=temp, vdd=vdd)


def run_corner():
    """The corner of this run, with the temperature and supply that signoff set."""
    name, temp, vdd = _run_setting()
    c = dict(corners()[name])
    if temp is not None:
        c["temp"] = temp
    if vdd is not None:
        c["vdd"] = vdd
    return c


def _run_setting():
    """Corner, temperature and supply from signoff's variables, None where one is unset or empty."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    known = corners()
    if name not in known:
        raise SpiceError(f"SIGNOFF_CORNER={name!r} is not a corner: {', '.join(sorted(known))}")
    return name, _number("SIGNOFF_TEMP", -273.15), _number("SIGNOFF_VDD", 0.0)


def _number(variable, floor):
    text = os.environ.get(variable)
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{variable}={text!r} is not a number") from None
    if not np.isfinite(value) or value <= floor:
        raise SpiceError(f"{variable}={text!r} is outside the range a run can take")
    return value


def schematic_cells(names):
    """Schematic subcircuits of the named cells, from cells/."""
    return "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)


def cells_netlist():
    """The leaf cells: signoff's netlist where it gave one, else the extracted line of make extract
    with the schematics of the other cells."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    if not EXTRACTED.is_file():
        raise SpiceError(f"{EXTRACTED} is missing: run make extract")
    others = sorted(p.stem for p in (ROOT / "cells").glob("*.spice") if p.stem not in LINE_CELLS)
    return EXTRACTED.read_text() + "\n" + schematic_cells(others)


# PROGRESS OF LONG DECKS
# During a tran ngspice prints " Reference value :  4.12000e-07" and a carriage return about every
# quarter second of its CPU, but only at the time points that it stores, so a deck with a tstart
# (the lock run of make locks) reports nothing before its tstart. norefvalue, which
# sim/ngspice/.spiceinit sets, stops these lines and is never cleared once set, so a run with
# progress reads a copy of the start-up file without it.
REFERENCE = re.compile(r" Reference value : *([^\r\n]*)\r")
PROGRESS_LINE = re.compile(r"^\S.*: \d+\.\d of \d+\.\d ns simulated, \d+ min$")
PROGRESS_INTERVAL = 60.0


def simulated_time(text):
    """The last simulated time, in seconds, that a piece of ngspice's output reports, or None."""
    for value in reversed(REFERENCE.findall(text)):
        try:
            seconds = float(value)
        except ValueError:
            continue
        if math.isfinite(seconds):
            return seconds
    return None


def _print_flushed(line):
    print(line, flush=True)


class Progress:
    """Progress lines of one running deck, at most one an interval: its label, the simulated time
    against the tran's stop, and the minutes since the deck started."""

    def __init__(self, label, stop, interval=PROGRESS_INTERVAL, clock=time.monotonic, write=_print_flushed):
        self.label = label
        self.stop = stop
        self.interval = interval
        self.clock = clock
        self.write = write
        self.start()

    def start(self):
        self.started = self.printed = self.clock()

    def take(self, text):
        """A piece of ngspice's output less its reference values; prints a progress line when the
        piece reports a time and the interval has passed since the last line."""
        reached = simulated_time(text)
        if reached is not None:
            now = self.clock()
            if now - self.printed >= self.interval:
                self.printed = now
                self.write(f"{self.label}: {reached * 1e9:.1f} of {self.stop * 1e9:.1f} ns simulated, "
                           f"{(now - self.started) / 60:.0f} min")
        return REFERENCE.sub("", text)


def _reporting_init(folder, scratch):
    """A start-up folder in scratch whose .spiceinit is folder's without norefvalue."""
    source = Path(folder) / ".spiceinit"
    lines = source.read_text().splitlines(keepends=True) if source.is_file() else []
    kept = [line for line in lines if line.split() != ["set", "norefvalue"]]
    (Path(scratch) / ".spiceinit").write_text("".join(kept))
    return scratch


# BATCH RUNS

def run(deck, workdir, name, progress=None):
    """Run one deck in batch mode; raise SpiceError on any failure. progress, a Progress, prints
    the simulated time while the deck runs, and leaves the log and the output returned as they are
    without it."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ)
    environment.setdefault("SPICE_USERINIT_DIR", str(USERINIT))
    if progress is None:
        output, returncode, seconds = _batch(deck_path, environment)
    else:
        with tempfile.TemporaryDirectory(prefix="ngspice-init-") as scratch:
            environment["SPICE_USERINIT_DIR"] = _reporting_init(environment["SPICE_USERINIT_DIR"], scratch)
            output, returncode, seconds = _batch(deck_path, environment, progress)
    log_path.write_text(output + f"\n* ngspice CPU {seconds:.2f} s\n")
    bad = FATAL.search(output)
    if returncode != 0 or bad:
        why = bad.group(0) if bad else f"exit {returncode}"
        raise SpiceError(f"{deck_path}: {why}; see {log_path}")
    RUNS.append((str(workdir), name, seconds))
    return output


def _batch(deck_path, environment, progress=None):
    """ngspice's whole output for one deck, its exit code and its own CPU seconds."""
    # The child's own CPU, from wait4, so that decks run side by side in threads are timed apart
    proc = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=progress is None)
    if progress is None:
        output = proc.stdout.read()
        proc.stdout.close()
    else:
        # Read untranslated, so that a bare carriage return ends each reference value as it comes;
        # the newlines are then translated as a text-mode read does.
        progress.start()
        with io.TextIOWrapper(proc.stdout, newline="") as stream:
            output = "".join(progress.take(line) for line in stream)
        output = output.replace("\r\n", "\n").replace("\r", "\n")
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return output, proc.returncode, usage.ru_utime + usage.ru_stime


def cpu_seconds(workdir, name):
    """ngspice CPU of the last deck `name` that run() finished in workdir. Decks run side by side
    in threads are timed apart this way, where the process's children's usage would mix them."""
    for folder, run_name, seconds in reversed(RUNS):
        if folder == str(Path(workdir)) and run_name == name:
            return seconds
    raise SpiceError(f"no finished run of {name} in {workdir}")


def parallel(calls, workers=None):
    """Results of independent simulations run side by side, by name. calls maps a name to a
    function and its arguments; the first failure is raised. workers bounds the runs at a time
    (default: every call at once)."""
    with ThreadPoolExecutor(max_workers=max(1, min(len(calls), workers or len(calls)))) as pool:
        futures = {name: pool.submit(function, *args) for name, (function, *args) in calls.items()}
        return {name: future.result() for name, future in futures.items()}


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    with open(path) as f:
        names = f.readline().split()
    if not names:
        raise SpiceError(f"{path}: no header line")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != len(names):
        raise SpiceError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    columns = [data[:, i] for i in range(len(names))]
    if names[0] == "time":
        try:
            columns = measure.merge_repeated(*columns)
        except ValueError as error:
            raise SpiceError(f"{path}: {error}") from None
    return dict(zip(names, columns))


def measures(log):
    """'name = value' lines of a batch log."""
    out = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out
