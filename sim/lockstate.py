"""A whole-state start for the closed-loop decks.

A deck armed at the transistors' lock from a few node voltages loses a reference edge: the
detectors' arm latch counts a feedback edge first, and in lock the reference leads by a few ps
(doc/notes/loop-lock-start.md). Instead a settled run writes every circuit node at a whole clock
period, and a deck starts from .ic on all of them with the detectors already armed and the
clock legs at the same phase, so that it goes on from the settled run's state.
"""
import hashlib
import json
import re
from pathlib import Path

import numpy as np

from sim import spice

LOCKS = spice.ROOT / "model" / "locks"   # one committed state a corner, written by make locks
STATE_FILE = "state.dat"
WINDOW = 4e-12          # the settled run stores its last 4 ps alone; its last point is the state
PER_LINE = 16           # node voltages on one .ic line


def snapshot_time(after, period):
    """The first whole clock period at or after `after`: there the clock legs of
    sim.stimulus.forwarded_clock stand where a periodic leg stands at t = 0."""
    if not (period > 0 and np.isfinite(after)):
        raise ValueError(f"snapshot after {after} s of a {period} s period")
    return float(np.ceil(after / period - 1e-9) * period)


def snapshot_control(stop, step, window=WINDOW):
    """.control lines of a settled run that stores only its last `window` and writes every
    vector then; tmax is given, since without it ngspice takes (stop - tstart)/50 as tmax."""
    if not 0 < window < stop:
        raise ValueError(f"window {window} s of a run to {stop} s")
    return ["set wr_singlescale",
            "set wr_vecnames",
            f"tran {step} {stop:.12g} {stop - window:.12g} {step}",
            f"wrdata {STATE_FILE} all",
            "rusage time"]


def driven_nodes(deck):
    """Nodes of the deck's top level set by an independent voltage source, which an .ic must
    not also set."""
    nodes, depth = set(), 0
    for row in deck.splitlines():
        word = row.split(" ", 1)[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word.startswith("v") and not word.startswith("."):
            parts = row.split()
            if len(parts) >= 3:
                nodes.update(parts[1:3])
    nodes.discard("0")
    return nodes


def node_name(vector):
    """The circuit node of a wrdata vector name, or None for a device's own node or a branch
    current, which no .ic can set."""
    match = re.fullmatch(r"v\((.+)\)", vector)
    name = match.group(1) if match else vector
    if name == "time" or "#" in name or "(" in name or name.endswith("branch"):
        return None
    return name


def read_state(path, driven=()):
    """Every circuit node at the settled run's last point, with that time, less the nodes that
    a source drives. A run that stored no point or left a node undefined fails."""
    data = spice.read_wrdata(path)
    times = data.get("time")
    if times is None or len(times) == 0:
        raise spice.SpiceError(f"{path}: no time point")
    state = {}
    for vector, values in data.items():
        name = node_name(vector)
        if name is None or name in driven:
            continue
        value = float(values[-1])
        if not np.isfinite(value):
            raise spice.SpiceError(f"{path}: {name} is {value}")
        state[name] = value
    if not state:
        raise spice.SpiceError(f"{path}: no circuit node")
    return float(times[-1]), state


def ic_lines(state, driven=()):
    """.ic lines setting every node of the state that no source drives."""
    items = [f"v({node})={value:.6f}" for node, value in sorted(state.items()) if node not in driven]
    if not items:
        raise ValueError("an empty state")
    return [".ic " + " ".join(items[i:i + PER_LINE]) for i in range(0, len(items), PER_LINE)]


def circuit_key(deck, sources=("varm_src", "vpre_src", "vclkp", "vclkn"), kicks=("ikick_", "rkick_")):
    """A hash of a deck's circuit: its lines less comments, options, .ic lines, the .control
    block, the arm, preset and clock sources (which a deck from a state sets its own way) and the
    kick sources (a 1 Gohm load), and comments after $. The header, cells and extracted line
    are in it."""
    rows, control = [], False
    for row in deck.splitlines():
        word = row.split(" ", 1)[0].lower()
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if not row.strip() or word.startswith("*") or word in (".options", ".ic", ".end"):
            continue
        if word in sources or word.startswith(kicks):
            continue
        rows.append(" ".join(row.split("$", 1)[0].split()))
    if not rows:
        raise ValueError("a deck with no circuit")
    # sorted, since signoff writes the same cells in another order
    return hashlib.sha256("\n".join(sorted(rows)).encode()).hexdigest()


def digest(state):
    """A short hash of a state's node names, which changes when the netlist's nodes do."""
    return hashlib.sha256("\n".join(sorted(state)).encode()).hexdigest()[:16]


# COMMITTED STATES

def record(generator, corner, fref, band, time, state, circuit, cpu, summary):
    """The committed state of a corner, as make locks writes it."""
    return {"generator": generator, "corner": corner, "fref": fref, "band": band, "time": time,
            "circuit": circuit, "cpu_s": round(cpu, 1), "summary": summary, "nodes": digest(state),
            "state": {node: round(value, 6) for node, value in sorted(state.items())}}


def committed(path, corner, fref, band, circuit):
    """The state of a corner, refused when missing, garbled, made at another corner, frequency
    or band, or on another circuit (circuit_key of the deck that is to start from it: the cells,
    top, extracted line and corner header are in it)."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"no state {path}: run make locks")
    data = json.loads(path.read_text())
    for key in ("generator", "corner", "fref", "band", "circuit", "nodes", "state"):
        if key not in data:
            raise ValueError(f"{path}: no {key}")
    if data["corner"] != corner:
        raise spice.SpiceError(f"{path} holds the state of {data['corner']}")
    if data["fref"] != fref or data["band"] != band:
        raise spice.SpiceError(f"{path} was run at {data['fref']:.6g} Hz in band {data['band']}, "
                               f"not {fref:.6g} Hz in band {band}")
    state = data["state"]
    if not isinstance(state, dict) or not state:
        raise ValueError(f"{path}: no node in its state")
    for node, value in state.items():
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"{path}: {node} is {value!r}")
    if digest(state) != data["nodes"]:
        raise ValueError(f"{path}: its state's nodes do not match their digest")
    if data["circuit"] != circuit:
        raise spice.SpiceError(f"{path} was run on another circuit (cells, top, layout or corner header): "
                               f"run make locks")
    return {node: float(value) for node, value in state.items()}
