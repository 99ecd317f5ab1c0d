import json
import os

import cocotb

from closed_loop import ClosedLoop
from model.fit import load_fit

FREQUENCIES = (400e6, 500e6, 600e6)
LIMIT = 400


@cocotb.test()
async def reset_to_lock(dut):
    """Reset to lock flag through the model at 400, 500 and 600 MHz."""
    fit = load_fit(os.environ["LOGIC_FIT"])
    rows = []
    for fref in FREQUENCIES:
        bench = ClosedLoop(dut, fit, fref)
        await bench.reset()
        start = bench.released_at
        locked = await bench.cycles(LIMIT, until=lambda s: s.lock)
        row = {"fref": fref, "cycles": None, "us": None, "band": None}
        if locked is not None:
            row.update(cycles=locked.cycle - start, us=(locked.time - bench.trace[start].time) * 1e6,
                       band=locked.band)
        rows.append(row)
    with open(os.environ["LOGIC_RESULT"], "w") as handle:
        json.dump(rows, handle)
