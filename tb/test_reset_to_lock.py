import csv
import json
import os

import cocotb

from closed_loop import ClosedLoop
from model.fit import load_fit

FREQUENCIES = (400e6, 500e6, 600e6)
LIMIT = 400


def frequencies():
    """The reference frequencies of this run: LOGIC_FREQUENCIES (Hz, comma-separated) where set."""
    text = os.environ.get("LOGIC_FREQUENCIES", "")
    if not text:
        return FREQUENCIES
    return tuple(float(word) for word in text.split(","))


def write_trace(trace, name):
    """The controller's outputs and the model's nodes, one row a clk_div cycle, beside the result."""
    path = os.path.join(os.path.dirname(os.environ["LOGIC_RESULT"]), name)
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cycle", "time_s", "rst_n", "band", "pre", "arm", "wide", "lock", "vc1", "vc2", "error_s"])
        for s in trace:
            out.writerow([s.cycle, f"{s.time:.6e}", s.rst_n, s.band, s.pre, s.arm, s.wide, s.lock,
                          f"{s.vc1:.5f}", f"{s.vc2:.5f}", f"{s.error:.4e}"])


@cocotb.test()
async def reset_to_lock(dut):
    """Reset to lock flag through the model at 400, 500 and 600 MHz."""
    fit = load_fit(os.environ["LOGIC_FIT"])
    rows = []
    for fref in frequencies():
        bench = ClosedLoop(dut, fit, fref)
        await bench.reset()
        start = bench.released_at
        locked = await bench.cycles(LIMIT, until=lambda s: s.lock)
        row = {"fref": fref, "cycles": None, "us": None, "band": None}
        if locked is not None:
            row.update(cycles=locked.cycle - start, us=(locked.time - bench.trace[start].time) * 1e6,
                       band=locked.band)
        rows.append(row)
        write_trace(bench.trace, f"trace_{fref / 1e6:.0f}.csv")
    with open(os.environ["LOGIC_RESULT"], "w") as handle:
        json.dump(rows, handle)
