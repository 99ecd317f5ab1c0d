#!/usr/bin/env python3
import argparse
import csv
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.fit import committed_fit, load_fit  # noqa: E402
from model.loop import output_offsets, settle_in_lock, supply_jitter  # noqa: E402
from sim import closedloop as closed_loop  # noqa: E402
from sim import measure, spice  # noqa: E402


FREF = 500e6
ARMED_SHORT = 60e-12
SETTLE_CYCLES = 60
RIPPLE_PP = 0.02
RIPPLE_HZ = 10e6
PERIODS = 4                  # measured ripple periods, after the first
HARMONICS = 3


# MEASUREMENT

def offset_pp(times, offsets, start, ripple_period, periods):
    """Peak-to-peak of the per-cycle output offsets whose reference edges lie in the whole
    ripple periods 2 to periods + 1 after start. The run must reach the end of the last one."""
    times = measure._increasing(measure._vector(times, "times"), "times")
    offsets = measure._vector(offsets, "offsets")
    measure._same_length(times=times, offsets=offsets)
    if not (np.isfinite(start) and np.isfinite(ripple_period)) or ripple_period <= 0:
        raise ValueError(f"start {start}, ripple period {ripple_period}")
    if periods < 1:
        raise ValueError(f"periods: {periods}")
    begin = start + ripple_period
    end = start + (periods + 1) * ripple_period
    spacing = float(np.median(np.diff(times))) if times.size > 1 else np.inf
    if times[0] > begin or times[-1] < end - 1.5 * spacing:
        raise ValueError(f"edges from {times[0]:.4g} to {times[-1]:.4g} s do not cover {begin:.4g} to {end:.4g} s")
    inside = offsets[(times >= begin) & (times < end)]
    return float(inside.max() - inside.min())


def sine_component(times, values, frequency):
    """Amplitude and phase (rad, of a sine starting at t = 0) of the frequency component, with
    the mean, from a least-squares fit; the residual's peak-to-peak comes with them."""
    times = measure._vector(times, "times")
    values = measure._vector(values, "values")
    measure._same_length(times=times, values=values)
    if times.size < 4:
        raise ValueError(f"{times.size} samples, four at least")
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"frequency: {frequency}")
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(times)])
    (a, b, mean), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ np.array([a, b, mean])
    return {"amplitude": float(np.hypot(a, b)), "phase": float(np.arctan2(b, a)), "mean": float(mean),
            "residual_pp": float(residual.max() - residual.min())}


def harmonic_component(times, values, frequency, harmonics=HARMONICS):
    """Peak-to-peak of the fundamental at frequency from a least-squares fit of the mean, a
    straight line and the first harmonics, over a window that holds at least one period.

    The line takes up the loop's last settling, which would otherwise leak into the
    fundamental of a window only one ripple period long."""
    times = measure._vector(times, "times")
    values = measure._vector(values, "values")
    measure._same_length(times=times, values=values)
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"frequency: {frequency}")
    if harmonics < 1:
        raise ValueError(f"harmonics: {harmonics}")
    if np.ptp(times) * frequency < 0.95:
        raise ValueError(f"{np.ptp(times):.4g} s of samples hold less than one period of {frequency:.4g} Hz")
    columns = [np.ones_like(times), times - times.mean()]
    for k in range(1, harmonics + 1):
        angle = 2 * np.pi * k * frequency * times
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)
    if times.size <= basis.shape[1]:
        raise ValueError(f"{times.size} samples for {basis.shape[1]} terms")
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ weights
    return {"pp": float(2 * np.hypot(weights[2], weights[3])), "phase": float(np.arctan2(weights[3], weights[2])),
            "mean": float(weights[0]), "slope": float(weights[1]),
            "residual_pp": float(residual.max() - residual.min())}


def quiet_difference(refs, offsets, quiet_refs, quiet_offsets, start, ripple_period, periods, frequency):
    """Figures of the rippled run less the quiet run, edge by edge, over the whole ripple periods
    2 to periods + 1 after start: the difference's peak-to-peak (the supply-jitter quantity with
    the loop's own disturbances taken out), its part at frequency, and the peak-to-peak of each
    run alone over the same window. Both runs share the reference clock, so each rippled edge
    must have a quiet edge within a twentieth of the median spacing."""
    refs = measure._increasing(measure._vector(refs, "refs"), "refs")
    quiet_refs = measure._increasing(measure._vector(quiet_refs, "quiet refs"), "quiet refs")
    offsets = measure._vector(offsets, "offsets")
    quiet_offsets = measure._vector(quiet_offsets, "quiet offsets")
    measure._same_length(refs=refs, offsets=offsets)
    measure._same_length(quiet_refs=quiet_refs, quiet_offsets=quiet_offsets)
    begin = start + ripple_period
    end = start + (periods + 1) * ripple_period
    inside = (refs >= begin) & (refs < end)
    if quiet_refs.size < 2:
        raise ValueError("the quiet run has fewer than two reference edges")
    spacing = float(np.median(np.diff(refs))) if refs.size > 1 else np.inf
    nearest = np.clip(np.searchsorted(quiet_refs, refs[inside]), 1, quiet_refs.size - 1)
    left, right = quiet_refs[nearest - 1], quiet_refs[nearest]
    pick = np.where(np.abs(refs[inside] - left) <= np.abs(refs[inside] - right), nearest - 1, nearest)
    if np.any(np.abs(quiet_refs[pick] - refs[inside]) > spacing / 20):
        raise ValueError("a reference edge of the rippled run has no edge of the quiet run beside it")
    # the window must be covered by both runs
    offset_pp(refs, offsets, start, ripple_period, periods)
    offset_pp(quiet_refs, quiet_offsets, start, ripple_period, periods)
    difference = offsets[inside] - quiet_offsets[pick]
    part = harmonic_component(refs[inside] - start, difference, frequency)
    return {"pp": float(np.ptp(difference)), "fundamental_pp": part["pp"],
            "rippled_pp": float(np.ptp(offsets[inside])), "quiet_pp": float(np.ptp(quiet_offsets[pick])),
            "times": refs[inside], "difference": difference}


# DECK

def deck(header, cells, corner, band, period, start_vc, ripple_start, stop, operating_point=False,
         frequency=RIPPLE_HZ, ripple_pp=RIPPLE_PP):
    """The loop deck from near lock with ripple_pp peak-to-peak at frequency on vddl from
    ripple_start; ripple_pp = 0 gives the quiet run, the same deck with a flat vddl."""
    vdd = corner["vdd"]
    cycles = int(np.ceil((stop - closed_loop.START_AT) / period))
    base = closed_loop.deck(header, cells, corner, band, period, cycles, closed_loop.STEP,
                            operating_point=operating_point, start_vc=start_vc)
    supply = {"vddl": f"vddl vddl 0 dc {vdd} sin({vdd} {ripple_pp / 2:.6g} {frequency:.6g} {ripple_start:.6g})"}
    if operating_point:
        return closed_loop.rework(base, supply)
    saved = ("xdll.refr", "xdll.outr", "xdll.midb", "xdll.outm", "xdll.vc1", "xdll.vc2", "vddl", "early", "late")
    control = ["set wr_singlescale",
               "set wr_vecnames",
               "save " + " ".join(saved),
               f"tran {closed_loop.STEP} {stop}",
               "wrdata ripple.dat " + " ".join(f"v({name})" for name in saved),
               "rusage time"]
    return closed_loop.rework(base, supply, control)


def model_offsets(fit, fref, band, periods, frequency=RIPPLE_HZ, duration=None):
    """The model's run of supply_jitter in the lock setting and band, its offsets and reference
    times measured from the start of the ripple. duration, where given, replaces periods + 1
    ripple periods."""
    loop, band = settle_in_lock(fit, fref, band=band)
    start = loop.time
    nominal = float(loop.vdd)
    loop.vddl = lambda t: nominal + RIPPLE_PP / 2 * np.sin(2 * np.pi * frequency * (t - start))
    if duration is None:
        duration = (periods + 1) / frequency
    # Two reference edges past the duration, so that the last edges inside it have their output
    # edges whatever phase the settled run starts at (at ff_cold the last one fell 4 ns short).
    loop.run_edges(int(round(duration * fref)) + 2, band, 0, 1, 0)
    times, offsets = output_offsets(loop, start)
    return times - start, offsets


def edge_offsets(data, vdd, period):
    """Reference edge times and each output edge's offset from one period of delay."""
    t = data["time"]
    refs = measure.rising_edges(t, data["v(xdll.refr)"], vdd / 2)
    outs = measure.rising_edges(t, data["v(xdll.outr)"], vdd / 2)
    refs, delays = measure.line_delays(refs, outs)
    keep = refs + period < t[-1]
    refs, offsets = refs[keep], delays[keep] - period
    if np.any(np.abs(offsets) > period / 4):
        raise SystemExit("an output edge lies more than a quarter period from one period of delay")
    return refs, offsets


def run_deck(text, work, name, progress=None):
    """One transient in its own folder work/name, its simulated time printed as it runs where
    progress, a spice.Progress, is given."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(text, folder, "ripple", progress=progress)
    return folder


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--frequency", type=float, default=RIPPLE_HZ, help="ripple frequency in Hz")
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES, help="reference cycles before the ripple")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help="whole ripple periods measured after the first, which is left out")
    parser.add_argument("--skip", type=float, default=None,
                        help="seconds of ripple left out before the window, default one ripple period")
    parser.add_argument("--span", type=float, default=None,
                        help="seconds of the measured window, default --periods ripple periods")
    parser.add_argument("--quiet", action="store_true",
                        help="also run the same deck without the ripple, side by side, and measure the difference")
    parser.add_argument("--fit", type=Path, default=None, help="default model/fits/CORNER.json")
    parser.add_argument("--reuse", action="store_true", help="measure the last run's data again")
    args = parser.parse_args()

    os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.run_corner()
    frequency = args.frequency
    label = f"{frequency / 1e6:g}MHz"
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ripple_check" / args.corner / label)
    work.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    period = 1 / FREF
    # The committed fit, refused when older than the cells, top or layout; --fit names another.
    fit = load_fit(args.fit) if args.fit else committed_fit(args.corner)
    ripple_period = 1 / frequency
    periods = args.periods
    skip = ripple_period if args.skip is None else args.skip
    span = periods * ripple_period if args.span is None else args.span
    whole_periods = args.skip is None and args.span is None
    if args.quiet and not whole_periods:
        raise SystemExit("--quiet measures whole ripple periods; leave out --skip and --span")

    # BAND OF THE START-UP AND START FROM THE FITTED LINE
    fit_path = work / "fit.json"
    fit_path.write_text(json.dumps(fit, indent=1) + "\n")
    band = closed_loop.start_band(fit_path, FREF, work / "start")
    table = closed_loop.line_table(fit)
    lock_vc = closed_loop.lock_vc(table, band, period)
    start_vc = float(np.interp(period - ARMED_SHORT, table["out"][band], table["vcs"]))
    ripple_start = closed_loop.START_AT + args.settle * period
    stop = ripple_start + skip + span + period
    print(f"# {args.corner}: band {band}, lock near vc {lock_vc:.3f} V; start {ARMED_SHORT * 1e12:.0f} ps short at vc "
          f"{start_vc:.3f} V, armed at {closed_loop.START_AT * 1e9:.0f} ns; {RIPPLE_PP * 1e3:.0f} mV p-p "
          f"{frequency / 1e6:g} MHz on vddl from {ripple_start * 1e9:.0f} ns to {stop * 1e9:.0f} ns "
          f"({int(np.ceil(stop * FREF))} cycles), measured from {(ripple_start + skip) * 1e9:.0f} ns"
          + (", beside a quiet run without the ripple" if args.quiet else ""))

    # TRANSISTORS
    runs = {"rippled": RIPPLE_PP, "quiet": 0.0} if args.quiet else {"rippled": RIPPLE_PP}
    folders = {name: work / name for name in runs}
    if not args.reuse:
        header = spice.run_header()
        cells = spice.cells_netlist()
        spice.run(deck(header, cells, corner, band, period, start_vc, ripple_start, stop, operating_point=True),
                  work, "op")
        closed_loop.check_operating_point(work / "op.txt", vdd)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            futures = [pool.submit(run_deck, deck(header, cells, corner, band, period, start_vc, ripple_start, stop,
                                                  frequency=frequency, ripple_pp=pp), work, name,
                                   spice.Progress(f"ripple {args.corner} {label} {name}", stop))
                       for name, pp in runs.items()]
            for future in futures:
                future.result()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        (work / "cpu.txt").write_text(f"{cpu:.1f}\n")
    cpu = float((work / "cpu.txt").read_text())
    data = spice.read_wrdata(folders["rippled"] / "ripple.dat")
    t = data["time"]
    print(f"# transistor runs: {len(runs)} of {t[-1] * 1e9:.1f} ns, {len(t)} time points in the rippled one, "
          f"{cpu:.1f} s CPU in all ({cpu / len(runs) / (t[-1] * FREF):.2f} s a reference cycle a run)")

    refs, offsets = edge_offsets(data, vdd, period)
    supply = measure.sample_at(t, data["v(vddl)"], refs)
    vc1 = measure.sample_at(t, data["v(xdll.vc1)"], refs)
    vc2 = measure.sample_at(t, data["v(xdll.vc2)"], refs)
    with open(work / "ripple_cycles.csv", "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["time_ns", "offset_ps", "vddl_v", "vc1_v", "vc2_v"])
        for row in zip(refs * 1e9, offsets * 1e12, supply, vc1, vc2):
            writer.writerow([f"{v:.6g}" for v in row])

    # SETTLED BEFORE THE RIPPLE
    settled = (refs >= ripple_start - 16 * period) & (refs < ripple_start)
    print(f"# last 16 cycles before the ripple: offset {offsets[settled].mean() * 1e12:+.2f} ps mean, "
          f"{np.ptp(offsets[settled]) * 1e12:.2f} ps p-p; vc1 {vc1[settled].mean():.3f} V, "
          f"vc2 {vc2[settled].mean():.3f} V")

    # JITTER
    model_times, model_offsets_s = model_offsets(fit, FREF, band, periods, frequency, skip + span)
    window = (refs >= ripple_start + skip) & (refs < ripple_start + skip + span)
    inside = (model_times >= skip) & (model_times < skip + span)
    row = supply_jitter(fit, FREF, RIPPLE_PP, frequency, setting="lock", band=band)
    if whole_periods:
        measured = offset_pp(refs, offsets, ripple_start, ripple_period, periods)
        modelled = offset_pp(model_times, model_offsets_s, 0.0, ripple_period, periods)
        if periods == PERIODS:
            if abs(row - modelled) > 1e-15:
                raise SystemExit(f"the model's offsets give {modelled * 1e12:.3f} ps, supply_jitter {row * 1e12:.3f} ps")
    else:
        if refs[0] > ripple_start + skip or refs[-1] < ripple_start + skip + span - 1.5 * period:
            raise SystemExit("the run does not cover the measured window")
        measured = float(np.ptp(offsets[window]))
        modelled = float(np.ptp(model_offsets_s[inside]))
    parts = {"transistors": harmonic_component(refs[window] - ripple_start, offsets[window], frequency),
             "model": harmonic_component(model_times[inside], model_offsets_s[inside], frequency)}
    for name, part in parts.items():
        print(f"# {name}: {frequency / 1e6:g} MHz part {part['pp'] * 1e12:.2f} ps p-p at "
              f"{np.degrees(part['phase']):+.0f} deg to the ripple, mean {part['mean'] * 1e12:+.2f} ps, "
              f"drift {part['slope'] * 1e12 * 1e-6:+.3f} ps/us, residual {part['residual_pp'] * 1e12:.2f} ps p-p")
    print(f"# output offset p-p over the window: transistors {measured * 1e12:.2f} ps, "
          f"model {modelled * 1e12:.2f} ps ({(modelled - measured) / measured * 100:+.1f}%)")
    print(f"# model's supply-jitter figure (four periods after the first): {row * 1e12:.3f} ps")
    print(f"ripple_jitter_ps = {measured * 1e12:.3f}")
    print(f"model_ripple_jitter_ps = {modelled * 1e12:.3f}")
    reference = parts["transistors"]["pp"]

    # LESS THE QUIET RUN
    if args.quiet:
        quiet = spice.read_wrdata(folders["quiet"] / "ripple.dat")
        quiet_refs, quiet_offsets = edge_offsets(quiet, vdd, period)
        less = quiet_difference(refs, offsets, quiet_refs, quiet_offsets, ripple_start, ripple_period, periods,
                                frequency)
        with open(work / "difference_cycles.csv", "w", newline="") as f:
            writer = csv.writer(f)
            writer.writerow(["time_ns", "difference_ps"])
            for row_values in zip(less["times"] * 1e9, less["difference"] * 1e12):
                writer.writerow([f"{v:.6g}" for v in row_values])
        print(f"# rippled less quiet over periods 2 to {periods + 1}: {less['pp'] * 1e12:.2f} ps p-p, its "
              f"{frequency / 1e6:g} MHz part {less['fundamental_pp'] * 1e12:.2f} ps; the quiet run alone "
              f"{less['quiet_pp'] * 1e12:.2f} ps p-p, the rippled run alone {less['rippled_pp'] * 1e12:.2f} ps p-p")
        print(f"difference_jitter_ps = {less['pp'] * 1e12:.3f}")
        print(f"difference_fundamental_ps = {less['fundamental_pp'] * 1e12:.3f}")
        print(f"quiet_pp_ps = {less['quiet_pp'] * 1e12:.3f}")
        reference = less["fundamental_pp"]
    fundamental = (parts["model"]["pp"] - reference) / reference * 100
    print(f"fundamental_ps = {parts['transistors']['pp'] * 1e12:.3f}")
    print(f"model_fundamental_ps = {parts['model']['pp'] * 1e12:.3f}")
    print(f"fundamental_error_pct = {abs(fundamental):.2f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
