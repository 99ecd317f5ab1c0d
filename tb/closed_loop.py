import json
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cocotb.triggers import Timer

# The simulator's Python path holds tb/ alone, and the model is a package at the root.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.fit import load_fit  # noqa: E402
from model.loop import Loop  # noqa: E402

INPUTS = ("miss", "mhi", "mcen", "mlo", "v1hi", "v1lo", "v2hi", "v2lo", "early", "late", "rng")
NODE_LOW, NODE_HIGH = 0.4, 1.4
LOCK_BUDGET = 2e-6
READ_CYCLES = 6


def fit_path(corner):
    return Path(os.environ.get("LOGIC_FITS", ROOT / "model" / "fits")) / f"{corner}.json"


def corner_fit(corner):
    """A committed fit by corner name; tt carries tt_cold for the cooling case."""
    fit = load_fit(fit_path(corner))
    if corner == "tt" and not fit.get("cold") and fit_path("tt_cold").is_file():
        fit = dict(fit, cold=load_fit(fit_path("tt_cold")))
    return fit


def line_delay(loop, band, vc1, vc2):
    """Whole line delay from the model's own tables, for judging one period against 2T."""
    vddl = loop.vddl(loop.time) if callable(loop.vddl) else loop.vddl
    line = loop.tables.line
    return line.half(1, band, vc1, vddl) + line.half(2, band, vc2, vddl)


def preset_range(fit, fref):
    """rng as the model gives it with the presets closed in band 0."""
    loop = Loop(fit, fref)
    loop.step(0, 1, 0)
    loop.step(0, 1, 0)
    return loop.outputs()["rng"]


@dataclass
class Sample:
    cycle: int
    time: float
    inputs: dict
    band: int
    pre: int
    arm: int
    lock: int
    low: int
    high: int
    vc1: float
    vc2: float
    error: float
    delay: float
    period: float
    rst_n: int
    wide: int = 0


class Trace(list):
    """Samples of a run, one per clk_div cycle, indexed by cycle."""

    def since(self, start):
        return self[start:]

    def first(self, start, test):
        for sample in self[start:]:
            if test(sample):
                return sample
        return None


@dataclass
class Case:
    name: str
    setting: str
    checks: list = field(default_factory=list)

    def check(self, what, ok, detail=""):
        self.checks.append({"what": what, "ok": bool(ok), "detail": detail})
        return bool(ok)

    @property
    def failures(self):
        return [c for c in self.checks if not c["ok"]]

    def save(self):
        path = os.environ.get("LOGIC_RESULT")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps({"name": self.name, "setting": self.setting,
                                         "checks": self.checks}) + "\n")


class ClosedLoop:
    """The controller in Icarus closed around the phase model, one clk_div cycle a call."""

    def __init__(self, dut, fit, fref):
        self.dut = dut
        self.loop = Loop(fit, fref)
        self.trace = Trace()
        self.rst_n = 0
        self.released_at = None

    # CONTROLLER PINS

    def drive_inputs(self):
        outputs = self.loop.outputs()
        for name in INPUTS:
            getattr(self.dut, name).value = int(outputs[name])
        return outputs

    def read(self):
        dut = self.dut
        return {
            "band": int(dut.band.value), "pre": int(dut.pre.value), "arm": int(dut.arm.value),
            "lock": int(dut.lock.value), "low": int(dut.out_of_band_low.value),
            "high": int(dut.out_of_band_high.value), "wide": int(dut.wide.value),
        }

    async def settle(self):
        await Timer(10, "ps")

    def half_period_ps(self):
        return max(20, round(4e12 * self.loop.period))

    # ONE CLK_DIV CYCLE

    async def cycle(self):
        dut = self.dut
        inputs = self.drive_inputs()
        dut.rst_n.value = self.rst_n
        await Timer(self.half_period_ps(), "ps")
        dut.clk_div.value = 1
        await self.settle()
        pins = self.read()
        loop = self.loop
        self.trace.append(Sample(len(self.trace), loop.time, inputs, pins["band"], pins["pre"],
                                 pins["arm"], pins["lock"], pins["low"], pins["high"], loop.vc1,
                                 loop.vc2, loop.error, line_delay(loop, pins["band"], loop.vc1, loop.vc2),
                                 loop.period, self.rst_n, pins["wide"]))
        loop.step(pins["band"], pins["pre"], pins["arm"], pins["wide"])
        await Timer(self.half_period_ps(), "ps")
        dut.clk_div.value = 0
        return self.trace[-1]

    async def cycles(self, count, until=None):
        for _ in range(count):
            sample = await self.cycle()
            if until is not None and until(sample):
                return sample
        return None

    # RESET AND REGISTERS

    async def reset(self, cycles=3):
        dut = self.dut
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.clk_div.value = 0
        self.rst_n = 0
        dut.rst_n.value = 0
        await self.cycles(cycles)
        self.rst_n = 1
        self.released_at = len(self.trace)

    async def write(self, address, value):
        """Register write at the next clk_div edge, the loop stepping as usual."""
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await self.cycle()
        dut.reg_we.value = 0
        dut.reg_wdata.value = 0

    async def read_register(self, address):
        self.dut.reg_addr.value = address
        await self.settle()
        return int(self.dut.reg_rdata.value)


# CHECKS SHARED BY THE CASES

def check_start(case, trace, start):
    """Presets closed and the detectors disarmed in band 0 before arm; arm and preset never together."""
    samples = trace.since(start)
    both = [s.cycle for s in samples if s.arm and s.pre]
    case.check("arm and preset never together", not both, f"cycles {both[:5]}" if both else "")
    armed = trace.first(start, lambda s: s.arm)
    if armed is None:
        return case.check("detectors armed after the range check", False, "arm never rose")
    closed = [s for s in samples if s.cycle < armed.cycle and s.rst_n]
    ok = len(closed) >= 2 and all(s.pre and not s.arm and s.band == 0 for s in closed)
    return case.check("band 0 with presets closed for two cycles before arm", ok and armed.band == 0,
                      f"{len(closed)} cycles, arm in band {armed.band}")


def check_band_steps(case, trace, start, end=None):
    """One band at a time, with at least a read interval between moves."""
    samples = trace.since(start)[: None if end is None else end - start]
    moves = [(b.cycle, a.band, b.band) for a, b in zip(samples, samples[1:]) if a.band != b.band and b.arm]
    jumps = [m for m in moves if abs(m[2] - m[1]) != 1]
    close = [(m, n) for m, n in zip(moves, moves[1:]) if n[0] - m[0] < READ_CYCLES]
    return case.check("band moves one step at a time, six cycles apart", not jumps and not close,
                      f"moves {[(m[1], m[2]) for m in moves]}")


def check_lock(case, trace, start, hold_cycles):
    """Lock within the budget, at one period with both nodes in range, held afterwards."""
    locked = trace.first(start, lambda s: s.lock)
    if locked is None:
        case.check("lock rises", False, f"no lock in {len(trace) - start} cycles")
        return None
    took = locked.time - trace[start].time
    case.check("lock within 2 us of release", took <= LOCK_BUDGET, f"{took * 1e6:.3f} us")
    nodes_ok = NODE_LOW <= locked.vc1 <= NODE_HIGH and NODE_LOW <= locked.vc2 <= NODE_HIGH
    case.check("both nodes inside 0.4 to 1.4 V at lock", nodes_ok,
               f"vc1 {locked.vc1:.3f} V, vc2 {locked.vc2:.3f} V")
    ratio = locked.delay / locked.period
    case.check("line delay of one period at lock", abs(ratio - 1) < 0.1, f"delay/T {ratio:.3f}")
    # The mean may stay above the centring threshold only in band 7, or after the band above
    # was tried and left the mean past the short-delay edge.
    inputs = locked.inputs
    tried_above = any(s.band == locked.band + 1 for s in trace.since(start) if s.cycle < locked.cycle)
    centred = not inputs["mhi"] and (not inputs["mcen"] or locked.band == 7 or tried_above)
    case.check("band search left the mean inside the window, below the centring threshold", centred,
               f"band {locked.band}, mean {(locked.vc1 + locked.vc2) / 2:.3f} V, mhi {inputs['mhi']}, "
               f"mcen {inputs['mcen']}, mlo {inputs['mlo']}")
    after = [s for s in trace.since(locked.cycle) if s.cycle < locked.cycle + hold_cycles]
    dropped = [s.cycle for s in after if not s.lock]
    case.check(f"lock held for {hold_cycles} cycles", not dropped and len(after) == hold_cycles,
               f"dropped at cycle {dropped[0]}" if dropped else f"{len(after)} cycles")
    acquiring = [s.cycle for s in trace.since(start) if s.cycle < locked.cycle and s.rst_n and not s.wide]
    case.check("wide setting held from release until lock", not acquiring,
               f"wide low at cycle {acquiring[0]}" if acquiring else "")
    narrow = [s.cycle for s in after if s.lock and s.wide]
    case.check("lock setting while locked", not narrow, f"wide high at cycle {narrow[0]}" if narrow else "")
    flags = [s.cycle for s in trace.since(start) if s.low or s.high]
    case.check("no out-of-band flag", not flags, f"flag at cycle {flags[0]}" if flags else "")
    return locked


async def lock_from_reset(case, bench, hold_cycles=64, limit=200):
    await bench.reset()
    start = bench.released_at
    await bench.cycles(limit, until=lambda s: s.lock)
    await bench.cycles(hold_cycles)
    check_start(case, bench.trace, start)
    locked = bench.trace.first(start, lambda s: s.lock)
    check_band_steps(case, bench.trace, start, None if locked is None else locked.cycle)
    return check_lock(case, bench.trace, start, hold_cycles)
