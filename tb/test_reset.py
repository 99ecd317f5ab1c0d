import json
import os

import cocotb
from cocotb.triggers import Timer

OUTPUTS = ("band", "pre", "arm", "lock", "out_of_band_low", "out_of_band_high", "wide", "reg_rdata")
ANALOG_INPUTS = ("miss", "mhi", "mcen", "mlo", "v1hi", "v1lo", "v2hi", "v2lo", "early", "late")


def unknown(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


async def cycle(dut, count=1):
    for _ in range(count):
        await Timer(1, "ns")
        dut.clk_div.value = 1
        await Timer(1, "ns")
        dut.clk_div.value = 0


async def read_all(dut):
    found = set()
    for address in range(16):
        dut.reg_addr.value = address
        await Timer(100, "ps")
        if not dut.reg_rdata.value.is_resolvable:
            found.add("reg_rdata")
    dut.reg_addr.value = 0
    return found


@cocotb.test()
async def reset_outputs_known(dut):
    """No output is x or z in reset, with the analog inputs still floating, after release or after a clock miss."""
    found = {}

    def note(point, names):
        for name in names:
            points = found.setdefault(name, [])
            if point not in points:
                points.append(point)

    # RESET WITH THE ANALOG INPUTS FLOATING
    dut.clk_div.value = 0
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    await Timer(1, "ns")
    note("reset, no clock", unknown(dut))
    note("reset, no clock", await read_all(dut))
    await cycle(dut, 4)
    note("reset, clocked", unknown(dut))

    # RELEASE
    for name in ANALOG_INPUTS:
        getattr(dut, name).value = 0
    dut.rng.value = 1
    await cycle(dut, 1)
    dut.rst_n.value = 1
    await cycle(dut, 6)
    note("released", unknown(dut))
    note("released", await read_all(dut))

    # CLOCK MISS
    dut.miss.value = 1
    await Timer(1, "ns")
    note("miss, no clock", unknown(dut))
    note("miss, no clock", await read_all(dut))
    dut.miss.value = 0
    await cycle(dut, 6)
    note("after miss", unknown(dut))

    for name, points in found.items():
        dut._log.error("%s unknown at %s", name, ", ".join(points))
    result = {"unknown_outputs": len(found), "unknown": found}
    path = os.environ.get("LOGIC_RESULT")
    if path:
        with open(path, "w") as handle:
            json.dump(result, handle, indent=1)
    assert not found, f"unknown outputs: {sorted(found)}"
