#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import spice  # noqa: E402

WORK = ROOT / "build" / "convergence"
SETTINGS = ("base", "step", "reltol")
CORNERS = ("tt", "ss_hot", "ff_cold")
LIMIT = 0.05                 # of the figure
STATIC_LIMIT = 1.0           # ps, for a static timing offset

# BENCHES AND THEIR LONG-TRANSIENT FIGURES
# Each figure is (name, kind): "share" moves by at most LIMIT of the base figure, "ps" by at most
# STATIC_LIMIT. The split of the halves is a static offset of the line's taps, so it is held
# to the static errors' ps.
BENCHES = {
    "loop": dict(command=["bench/loop.py"],
                 figures=[("static_phase_error_ps", "ps"), ("pfd2_error_ps", "ps"), ("split_ps", "ps"),
                          ("power_mw", "share"), ("lock_margin_v", "share"), ("settling_ns", "share"),
                          ("model_settling_ns", "share"), ("wn1", "share"), ("wn2", "share"), ("q", "share"),
                          ("fn_mhz", "share"), ("residual_pct", "share"), ("undershoot_pct", "share"),
                          ("model_rate_error_pct", "share"), ("model_lock_mv", "share")]),
    "coldstart": dict(command=["bench/coldstart.py"], trace=True,
                      figures=[("reset_to_lock_us", "share")]),
    "ripple": dict(command=["bench/ripple_check.py", "--frequency", "2e6", "--settle", "20", "--periods", "2",
                            "--quiet"],
                   figures=[("difference_jitter_ps", "share"), ("difference_fundamental_ps", "share"),
                            ("quiet_pp_ps", "ps")]),
}


# FIGURES

def move(base, other, kind):
    """How far other lies from base, and whether that is inside the check's limit."""
    if kind not in ("share", "ps"):
        raise ValueError(f"figure kind {kind!r}")
    values = (base, other)
    if any(v is None or not isinstance(v, (int, float)) or v != v or abs(v) == float("inf") for v in values):
        raise ValueError(f"figures {base!r} and {other!r}")
    if kind == "ps":
        distance = abs(other - base)
        return distance, distance < STATIC_LIMIT
    if base == 0:
        # a zero figure (no undershoot) holds only where the other run gives zero too
        return (0.0, True) if other == 0 else (float("inf"), False)
    distance = abs(other - base) / abs(base)
    return distance, distance < LIMIT


def table(results, bench):
    """Rows of one bench's figures at each corner and setting, with the largest move of each and
    its verdict. results maps (corner, setting) to that run's figures; a figure missing from any
    run of a corner fails."""
    rows, failed = [], []
    for corner in CORNERS:
        runs = {setting: results.get((corner, setting)) for setting in SETTINGS}
        for name, kind in BENCHES[bench]["figures"]:
            values = {setting: (run or {}).get(name) for setting, run in runs.items()}
            try:
                moves = [move(values["base"], values[setting], kind) for setting in SETTINGS[1:]]
            except ValueError:
                rows.append((corner, name, values, None, False))
                failed.append(f"{corner} {name}")
                continue
            worst = max(moves, key=lambda m: m[0])
            passed = all(m[1] for m in moves)
            rows.append((corner, name, values, (worst[0], kind), passed))
            if not passed:
                failed.append(f"{corner} {name}")
    return rows, failed


def format_rows(rows):
    lines = [f"{'corner':<8} {'figure':<22} {'base':>10} {'step/2':>10} {'reltol':>10} {'moved':>9}"]
    for corner, name, values, worst, passed in rows:
        cells = [f"{values[s]:10.4g}" if isinstance(values[s], float) else f"{'-':>10}" for s in SETTINGS]
        if worst is None:
            moved = "missing"
        else:
            moved = f"{worst[0]:.2f} ps" if worst[1] == "ps" else f"{worst[0] * 100:.1f}%"
        lines.append(f"{corner:<8} {name:<22} {' '.join(cells)} {moved:>9} {'ok' if passed else 'MOVED'}")
    return lines


# RUNS

def folder(bench, corner, setting):
    return WORK / bench / corner / setting


def run(bench, corner, setting):
    """One bench at one corner and setting in its own folder, its output in run.log and its
    progress lines on the terminal as well."""
    work = folder(bench, corner, setting)
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(work))
    environment.pop("CONVERGENCE", None)
    if setting != "base":
        environment["CONVERGENCE"] = setting
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        environment.pop(name, None)
    steps = []
    if BENCHES[bench].get("trace"):
        trace_dir = work / "model"
        steps.append(([sys.executable, "tb/run.py", "reset-to-lock", f"model/fits/{corner}.json"],
                      dict(environment, SIGNOFF_DIR=str(trace_dir))))
    command = [sys.executable] + BENCHES[bench]["command"] + ["--corner", corner]
    steps.append((command, environment))
    with open(work / "run.log", "wb") as log:
        for command, env in steps:
            log.write(("$ " + " ".join(command) + "\n").encode())
            log.flush()
            child = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
            with child.stdout:
                for line in child.stdout:
                    log.write(line)
                    log.flush()
                    text = line.decode(errors="replace").rstrip("\n")
                    if spice.PROGRESS_LINE.match(text):
                        print(text, flush=True)
            if child.wait() != 0:
                return child.returncode
    return 0


def report(benches):
    failed = []
    for bench in benches:
        results = {}
        for corner in CORNERS:
            for setting in SETTINGS:
                path = folder(bench, corner, setting) / "run.log"
                if path.is_file():
                    results[(corner, setting)] = spice.measures(path.read_text())
        rows, misses = table(results, bench)
        print(f"## {bench}")
        print("\n".join(format_rows(rows)))
        failed += [f"{bench}: {m}" for m in misses]
    print(f"{len(failed)} figures moved or missing" + (": " + "; ".join(failed) if failed else ""))
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=("run", "report"))
    parser.add_argument("--bench", choices=sorted(BENCHES), action="append")
    parser.add_argument("--corner", choices=CORNERS)
    parser.add_argument("--setting", choices=SETTINGS)
    args = parser.parse_args()
    benches = args.bench or sorted(BENCHES)
    if args.action == "report":
        return report(benches)
    if len(benches) != 1 or not args.corner or not args.setting:
        raise SystemExit("run takes one --bench, --corner and --setting")
    return run(benches[0], args.corner, args.setting)


if __name__ == "__main__":
    sys.exit(main())
