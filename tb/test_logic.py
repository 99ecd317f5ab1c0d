import traceback

import cocotb
from cocotb.triggers import Timer

from closed_loop import (NODE_HIGH, NODE_LOW, READ_CYCLES, Case, ClosedLoop, check_band_steps, check_lock,
                         check_start, corner_fit, line_delay, lock_from_reset, preset_range)
from model.fit import stale

CONTROL, BAND, STATUS = 0, 1, 2
HOLD = 64


async def run(dut, name, setting, body):
    """Run one case; an exception in the bench counts as a failed check, never a skip."""
    case = Case(name, setting)
    try:
        await body(dut, case)
    except Exception as error:
        case.check("case ran to its end", False, f"{type(error).__name__}: {error}")
        dut._log.error(traceback.format_exc())
    case.save()
    for check in case.failures:
        dut._log.error("%s: %s (%s)", name, check["what"], check["detail"])
    assert not case.failures, f"{len(case.failures)} failed checks"


def nodes_in_range(sample):
    return NODE_LOW <= sample.vc1 <= NODE_HIGH and NODE_LOW <= sample.vc2 <= NODE_HIGH


# FIT FRESHNESS

@cocotb.test()
async def fits_current(dut):
    async def body(dut, case):
        for corner in ("tt", "ss_hot", "ff_cold", "tt_cold"):
            fit = corner_fit(corner)
            changed = stale(fit)
            case.check(f"{corner} fit made from the current cells", not changed,
                       "changed since the fit: " + ", ".join(changed) if changed else fit["generator"])
    await run(dut, "fits_current", "model/fits", body)


# LOCK ACROSS THE RANGE

async def lock_case(dut, name, corner, fref):
    async def body(dut, case):
        bench = ClosedLoop(dut, corner_fit(corner), fref)
        await lock_from_reset(case, bench, HOLD)
    await run(dut, name, f"{corner}, {fref / 1e6:.0f} MHz", body)


@cocotb.test()
async def lock_400(dut):
    await lock_case(dut, "lock_400", "tt", 400e6)


@cocotb.test()
async def lock_500(dut):
    await lock_case(dut, "lock_500", "tt", 500e6)


@cocotb.test()
async def lock_600(dut):
    await lock_case(dut, "lock_600", "tt", 600e6)


@cocotb.test()
async def lock_400_ff_cold(dut):
    await lock_case(dut, "lock_400_ff_cold", "ff_cold", 400e6)


@cocotb.test()
async def lock_600_ss_hot(dut):
    await lock_case(dut, "lock_600_ss_hot", "ss_hot", 600e6)


# CLOCKS OUTSIDE EVERY BAND

@cocotb.test()
async def above_every_band(dut):
    async def body(dut, case):
        fit = corner_fit("tt")
        probe = ClosedLoop(dut, fit, 500e6).loop
        duty = float(fit["line"].get("duty", 0.5))
        fref = 1.15 * duty / probe.tables.line.half(1, 0, 0.0, probe.vddl)
        case.setting = f"tt, {fref / 1e6:.0f} MHz (1.15 times the rng edge)"
        case.check("the model reads the clock as above every band", preset_range(fit, fref) == 0)
        bench = ClosedLoop(dut, fit, fref)
        await bench.reset()
        start = bench.released_at
        await bench.cycles(200)
        samples = bench.trace.since(start)
        flagged = bench.trace.first(start, lambda s: s.high)
        case.check("out-of-band high within four cycles of release",
                   flagged is not None and flagged.cycle - start <= 4,
                   "never" if flagged is None else f"cycle {flagged.cycle - start}")
        case.check("never armed, presets held closed", all(s.pre and not s.arm for s in samples))
        case.check("lock never rises", not any(s.lock for s in samples))
        case.check("band held at 0", all(s.band == 0 for s in samples))
    await run(dut, "above_every_band", "tt", body)


@cocotb.test()
async def below_every_band(dut):
    async def body(dut, case):
        fit = corner_fit("tt")
        probe = ClosedLoop(dut, fit, 500e6).loop
        vdd = probe.vdd
        fref = 0.85 / line_delay(probe, 7, vdd, vdd)
        case.setting = f"tt, {fref / 1e6:.0f} MHz (0.85 times band 7 at full vc)"
        bench = ClosedLoop(dut, fit, fref)
        await bench.reset()
        start = bench.released_at
        await bench.cycles(200)
        samples = bench.trace.since(start)
        flagged = bench.trace.first(start, lambda s: s.low)
        limit = 2 + 8 * READ_CYCLES + 4
        case.check(f"out-of-band low within {limit} cycles, in band 7",
                   flagged is not None and flagged.cycle - start <= limit and flagged.band == 7,
                   "never" if flagged is None else f"cycle {flagged.cycle - start}, band {flagged.band}")
        case.check("lock never rises", not any(s.lock for s in samples))
        case.check("out-of-band high stays low", not any(s.high for s in samples))
        check_start(case, bench.trace, start)
        check_band_steps(case, bench.trace, start)
    await run(dut, "below_every_band", "tt", body)


@cocotb.test()
async def just_above_band_0(dut):
    async def body(dut, case):
        fit = corner_fit("tt")
        probe = ClosedLoop(dut, fit, 500e6).loop
        fref = 1 / line_delay(probe, 0, 0.2, 0.2)
        case.setting = f"tt, {fref / 1e6:.0f} MHz (band 0 at 0.2 V)"
        case.check("the model passes the range check", preset_range(fit, fref) == 1)
        bench = ClosedLoop(dut, fit, fref)
        await bench.reset()
        start = bench.released_at
        await bench.cycles(150)
        samples = bench.trace.since(start)
        flagged = bench.trace.first(start, lambda s: s.high)
        case.check("out-of-band high in band 0", flagged is not None and flagged.band == 0,
                   "never" if flagged is None else f"cycle {flagged.cycle - start}, band {flagged.band}")
        case.check("lock never rises", not any(s.lock for s in samples))
        if check_start(case, bench.trace, start):
            # The first read comes six cycles after arm. With the mean past the short-delay
            # edge and a node out of range it must flag there, else within 16 more samples.
            armed = bench.trace.first(start, lambda s: s.arm)
            read = bench.trace[armed.cycle + READ_CYCLES]
            inputs = read.inputs
            at_once = inputs["mlo"] and (inputs["v1hi"] or inputs["v1lo"] or inputs["v2hi"] or inputs["v2lo"])
            latest = read.cycle if at_once else read.cycle + 17
            case.check("flag at the first read when it shows the mean and a node low, else within 16 samples",
                       flagged is not None and flagged.cycle <= latest,
                       f"first read at cycle {read.cycle - start}, mlo {inputs['mlo']}, "
                       f"flag at cycle {'never' if flagged is None else flagged.cycle - start}")
    await run(dut, "just_above_band_0", "tt", body)


# CLOCK STOP AND RESET

@cocotb.test()
async def clock_stop(dut):
    async def body(dut, case):
        bench = ClosedLoop(dut, corner_fit("tt"), 500e6)
        locked = await lock_from_reset(case, bench, 16)
        case.check("locked before the stop", locked is not None)
        bench.loop.stop_clock(1e-6)
        inputs = bench.drive_inputs()
        await bench.settle()
        pins = bench.read()
        case.check("clkmon reports the stop", inputs["miss"] == 1)
        case.check("lock falls and both detectors disarm with clk_div stopped",
                   not pins["lock"] and not pins["arm"] and pins["pre"], str(pins))
        await Timer(1, "us")
        pins = bench.read()
        case.check("lock stays low through the stop", not pins["lock"] and not pins["arm"], str(pins))
        back = len(bench.trace)
        await bench.cycles(200, until=lambda s: s.lock)
        await bench.cycles(HOLD)
        check_start(case, bench.trace, back)
        check_lock(case, bench.trace, back, HOLD)
        status = await bench.read_register(STATUS)
        case.check("status records the missing clock", status & 0x10, f"status 0x{status:02x}")
    await run(dut, "clock_stop", "tt, 500 MHz, 1 us stop", body)


@cocotb.test()
async def reset_while_locked(dut):
    async def body(dut, case):
        bench = ClosedLoop(dut, corner_fit("tt"), 500e6)
        locked = await lock_from_reset(case, bench, 16)
        case.check("locked before the reset", locked is not None)
        dut.rst_n.value = 0
        await bench.settle()
        pins = bench.read()
        case.check("reset clears lock, arm and band at once",
                   not pins["lock"] and not pins["arm"] and pins["pre"] and pins["band"] == 0, str(pins))
        bench.rst_n = 0
        await bench.cycles(3)
        bench.rst_n = 1
        start = len(bench.trace)
        await bench.cycles(200, until=lambda s: s.lock)
        await bench.cycles(HOLD)
        check_start(case, bench.trace, start)
        check_lock(case, bench.trace, start, HOLD)
    await run(dut, "reset_while_locked", "tt, 500 MHz", body)


# LOOP SETTING FORCED BY THE CONTROL REGISTER

@cocotb.test()
async def loop_setting_forced(dut):
    async def body(dut, case):
        bench = ClosedLoop(dut, corner_fit("tt"), 500e6)
        await bench.reset()
        await bench.write(CONTROL, 0x13)
        start = len(bench.trace)
        locked = await bench.cycles(200, until=lambda s: s.lock)
        case.check("locks in the lock setting forced from release", locked is not None)
        wide = [s.cycle for s in bench.trace.since(start) if s.wide]
        case.check("wide stays low while forced low", not wide, f"wide at cycle {wide[0]}" if wide else "")
        if locked is not None:
            took = locked.time - bench.trace[start].time
            case.check("lock within 2 us in the lock setting", took <= 2e-6, f"{took * 1e6:.3f} us")

        await bench.write(CONTROL, 0x33)
        start = len(bench.trace)
        await bench.cycles(HOLD)
        samples = bench.trace.since(start)
        case.check("wide high while forced high", all(s.wide for s in samples))
        dropped = [s.cycle for s in samples if not s.lock]
        case.check("lock held with wide forced high", not dropped, f"dropped at cycle {dropped[0]}" if dropped else "")

        await bench.write(CONTROL, 0x03)
        start = len(bench.trace)
        await bench.cycles(HOLD)
        samples = bench.trace.since(start)
        case.check("force released: lock setting while locked", all(s.lock and not s.wide for s in samples))
        control = await bench.read_register(CONTROL)
        case.check("control reads back with the force bits clear", control & 0x30 == 0, f"0x{control:02x}")
    await run(dut, "loop_setting_forced", "tt, 500 MHz, control register forces lock then wide", body)


# BAND OVERRIDE

@cocotb.test()
async def override_6(dut):
    async def body(dut, case):
        bench = ClosedLoop(dut, corner_fit("ss_hot"), 500e6)
        await bench.reset()
        await bench.write(BAND, 6)
        await bench.write(CONTROL, 0x0F)    # enable, auto-relock, override, restart
        start = len(bench.trace)
        await bench.cycles(250)
        samples = bench.trace.since(start)
        check_start(case, bench.trace, start)
        check_band_steps(case, bench.trace, start)
        bad = [s.cycle for s in samples if s.lock and abs(s.delay / s.period - 1) >= 0.1]
        case.check("lock never rises with the line away from one period", not bad,
                   f"cycles {bad[:5]}" if bad else "")
        short = bench.trace.first(start, lambda s: s.arm and s.band > 0 and s.inputs["mlo"])
        final = samples[-1]
        if short is None:
            case.check("override band reached and locked", final.band == 6 and final.lock,
                       f"band {final.band}, lock {final.lock}")
        else:
            flagged = bench.trace.first(short.cycle, lambda s: s.high)
            case.check("out-of-band high within a read of the mean passing the short-delay edge",
                       flagged is not None and flagged.cycle - short.cycle <= READ_CYCLES,
                       f"mlo in band {short.band} at cycle {short.cycle - start}")
            higher = [s.band for s in bench.trace.since(short.cycle) if s.band > short.band]
            case.check("no band past the one where the mean passed the edge", not higher)
            case.check("lock stays low once flagged", not any(s.lock for s in bench.trace.since(short.cycle)))
        case.check("line ends at one period", abs(final.delay / final.period - 1) < 0.1,
                   f"delay/T {final.delay / final.period:.3f}, band {final.band}")
    await run(dut, "override_6", "ss_hot, 500 MHz, override band 6", body)


# DRIFT AFTER LOCK

@cocotb.test()
async def supply_and_cooling(dut):
    async def body(dut, case):
        fit = corner_fit("tt")
        case.check("tt fit carries tt_cold for the cooling", bool(fit.get("cold")))
        bench = ClosedLoop(dut, fit, 533e6)
        locked = await lock_from_reset(case, bench, 16)
        if locked is None:
            return
        ramp = 150
        start = len(bench.trace)
        for index in range(1, ramp + 1):
            bench.loop.vddl = 1.8 + 0.09 * index / ramp
            bench.loop.temperature_blend = index / ramp
            await bench.cycle()
        await bench.cycles(HOLD)
        samples = bench.trace.since(start)
        dropped = [s.cycle - start for s in samples if not s.lock]
        case.check("lock held through 1.8 to 1.89 V and cooling", not dropped,
                   f"dropped at cycle {dropped[0]}" if dropped else "")
        case.check("band held", all(s.band == locked.band for s in samples))
        final = samples[-1]
        case.check("both nodes inside 0.4 to 1.4 V after the drift", nodes_in_range(final),
                   f"vc1 {final.vc1:.3f} V, vc2 {final.vc2:.3f} V, from mean "
                   f"{(locked.vc1 + locked.vc2) / 2:.3f} V")
    await run(dut, "supply_and_cooling", "tt to tt_cold, 533 MHz, vddl 1.8 to 1.89 V", body)


# COMPARATOR OFFSET AT THE FAST EDGE OF BAND 0

async def offset_case(dut, name, offset):
    async def body(dut, case):
        bench = ClosedLoop(dut, corner_fit("ss_hot"), 600e6)
        bench.loop.comparator_offset = offset
        await bench.reset()
        start = bench.released_at
        await bench.cycles(250)
        samples = bench.trace.since(start)
        bad = [s.cycle - start for s in samples if s.lock and not (nodes_in_range(s) and abs(s.delay / s.period - 1) < 0.1)]
        case.check("lock never rises with a node out of range or the line away from one period", not bad,
                   f"cycles {bad[:5]}" if bad else "")
        final = samples[-1]
        locked = bench.trace.first(start, lambda s: s.lock)
        flagged = bench.trace.first(start, lambda s: s.high)
        case.check("ends either locked or flagged out-of-band high",
                   (final.lock and not final.high) or (final.high and locked is None),
                   f"lock {final.lock}, high {final.high}, band {final.band}, "
                   f"vc1 {final.vc1:.3f} V, vc2 {final.vc2:.3f} V")
        if locked is not None:
            took = locked.time - samples[0].time
            case.check("lock within 2 us", took <= 2e-6, f"{took * 1e6:.3f} us")
        if final.band == 0 and not nodes_in_range(final):
            case.check("band 0 with a node out of range is flagged", flagged is not None)
        case.check("no out-of-band low", not any(s.low for s in samples))
    await run(dut, name, f"ss_hot, 600 MHz, {offset * 1e3:+.0f} mV on the mean comparators", body)


@cocotb.test()
async def offset_plus_50mv(dut):
    await offset_case(dut, "offset_plus_50mv", 0.05)


@cocotb.test()
async def offset_minus_50mv(dut):
    await offset_case(dut, "offset_minus_50mv", -0.05)


# HELD CONTROL VOLTAGES

async def hold_at(bench, vc1, vc2):
    """Force both nodes and retime the clock so that the line stays at one period."""
    bench.loop.hold(vc1, vc2)
    for _ in range(2):
        await bench.cycle()
        bench.loop.set_fref(1 / (bench.loop.period + bench.loop.error))


@cocotb.test()
async def mean_past_window(dut):
    async def body(dut, case):
        bench = ClosedLoop(dut, corner_fit("tt"), 500e6)
        locked = await lock_from_reset(case, bench, 16)
        if locked is None:
            return
        start = len(bench.trace)
        await hold_at(bench, 1.29, 1.29)
        await bench.cycles(8)
        below = bench.trace[-1]
        for index in range(1, 21):
            level = 1.29 + 0.001 * index
            bench.loop.hold(level, level)
            await bench.cycle()
        await bench.cycles(HOLD)
        above = bench.trace[-1]
        samples = bench.trace.since(start)
        case.check("mean reads inside the window at 1.29 V and past it at 1.31 V",
                   not below.inputs["mhi"] and above.inputs["mhi"],
                   f"mhi {below.inputs['mhi']} then {above.inputs['mhi']}")
        case.check("lock sampler in window at 1.31 V", not above.inputs["early"] and not above.inputs["late"])
        dropped = [s.cycle - start for s in samples if not s.lock]
        case.check("lock held with the mean past 1.3 V and both nodes under 1.4 V", not dropped,
                   f"dropped at cycle {dropped[0]}" if dropped else "")
        case.check("band held", all(s.band == locked.band for s in samples))
        bench.loop.hold()
    await run(dut, "mean_past_window", "tt, 500 MHz, vc1 = vc2 held from 1.29 to 1.31 V", body)


@cocotb.test()
async def node_out_of_range(dut):
    async def body(dut, case):
        bench = ClosedLoop(dut, corner_fit("tt"), 500e6)
        await bench.reset()
        # Without auto-relock the band and the retimed clock stay put after lock falls,
        # so lksamp stays in window and only the per-node flags can keep lock low.
        await bench.write(CONTROL, 0x01)
        start = len(bench.trace)
        await bench.cycles(200, until=lambda s: s.lock)
        await bench.cycles(16)
        check_lock(case, bench.trace, start, 16)
        if bench.trace.first(start, lambda s: s.lock) is None:
            return
        held = len(bench.trace)
        await hold_at(bench, 1.5, 0.9)
        await bench.cycles(150)
        samples = bench.trace.since(held)
        settled = samples[3:]
        in_window = [s for s in settled if not s.inputs["early"] and not s.inputs["late"]
                     and not s.inputs["mhi"] and not s.inputs["mlo"]]
        case.check("lock sampler and mean window read in range while vc1 is held at 1.5 V",
                   len(in_window) == len(settled), f"{len(in_window)} of {len(settled)} samples")
        fell = bench.trace.first(held, lambda s: not s.lock)
        case.check("lock falls within five cycles", fell is not None and fell.cycle - held <= 5,
                   "never" if fell is None else f"cycle {fell.cycle - held}")
        again = [s.cycle - held for s in samples if fell is not None and s.cycle > fell.cycle and s.lock]
        case.check("lock never rises again while vc1 is at 1.5 V", not again,
                   f"rose at cycle {again[0]}" if again else "")
        bench.loop.hold()
    await run(dut, "node_out_of_range", "tt, 500 MHz, auto-relock off, vc1 held at 1.5 V, vc2 at 0.9 V", body)
