import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import line, spice, stimulus  # noqa: E402

PERIOD = 2e-9
EDGE = 50e-12
COMMON_MODE = 0.9
SWING = 0.15
LOAD = 100e-15
TSTOP = 40.2e-9
CYCLES = 8
BAND_VCS = [0.4, 0.65, 0.9, 1.15, 1.4]


# DUTY CYCLE

def duty_pct(time, wave, level, cycles=CYCLES):
    """High time over period in percent, summed over the last `cycles` whole periods."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.ndim != 1 or time.size != wave.size:
        raise ValueError(f"time {time.shape} and wave {wave.shape} are not one trace")
    if time.size < 2:
        raise ValueError("a trace needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave)) and np.isfinite(level)):
        raise ValueError("NaN or inf in the trace or the level")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if cycles < 1:
        raise ValueError(f"cycles: {cycles}")

    above = wave > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])

    def crossing(i):
        return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])

    rises = crossing(rising)
    falls = crossing(falling)
    if rises.size < cycles + 1:
        raise ValueError(f"{rises.size} rising edges, {cycles + 1} needed")

    starts = rises[-cycles - 1:]
    periods = np.diff(starts)
    if np.any(np.abs(periods - np.median(periods)) > 0.05 * np.median(periods)):
        raise ValueError("the periods differ by more than 5%, so the trace has a glitch or a gap")

    high = 0.0
    for start, stop in zip(starts[:-1], starts[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the period from {start:.4g} s")
        high += inside[0] - start
    return 100.0 * high / (starts[-1] - starts[0])


# LINE SETTING

def lock_setting(header, cells, workdir):
    """Band and vc (vc1 = vc2) at which the line delays ref by one period."""
    table = line.delay_table(header, cells, workdir / "line", BAND_VCS, bands=range(8))
    band, vc, _ = line.lock_setting(table, PERIOD)
    return band, vc


# DECK

def deck(header, cells, vdd, band, vc):
    bits = [vdd * ((band >> bit) & 1) for bit in range(3)]
    return f"""* duty cycle of the receive path
{header}
* 1 Tohm from every node to ground: without it the ff_cold operating point with the PMOS-varactor
* line falls back to source stepping, which reports a singular matrix at the receiver's xrx.ip.
.options method=trap num_threads=1 rshunt=1e12
{cells}

* SUPPLIES AND CONTROLS
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvc vc 0 {vc:.4f}
vb0 b0 0 {bits[0]}
vb1 b1 0 {bits[1]}
vb2 b2 0 {bits[2]}

* CLOCK BEHIND 50 OHM
{stimulus.forwarded_clock(PERIOD, edge=EDGE, common_mode=COMMON_MODE, swing=SWING)}

* RECEIVE PATH
xrx clk_p clk_n ref vdd 0 clkrx
xline ref mid out vc vc b0 b1 b2 vddl 0 vcdl
xtap ref mid out refr midr midb outm outr vddl 0 tapmatch
xout out clk_out vdd 0 outbuf
cload clk_out 0 {LOAD}

* DIVIDER, MONITOR AND DETECTOR INPUTS
cref ref 0 12f
cpfd1 refr 0 3f
cpfd2 outr 0 3f
cpfd3 midb 0 3f
cpfd4 outm 0 3f
clk midr 0 3f

.control
set wr_singlescale
set wr_vecnames
tran 2p {TSTOP} 0 5p
wrdata duty.txt v(clk_out) v(ref) v(out)
.endc
.end
"""


def supply(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return line.header_vdd(header)


def seeded(header):
    """Signoff's seed goes in only where its header does not set one."""
    seed = os.environ.get("SIGNOFF_SEED")
    if seed and not re.search(r"^\s*\.option\S*\s+.*\bseed\s*=", header, re.I | re.M):
        return header + f".option seed={int(seed)}\n"
    return header


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "duty" / corner)
    header = seeded(spice.run_header())
    cells = spice.cells_netlist()
    vdd = supply(header)

    band, vc = lock_setting(header, cells, workdir)
    spice.run(deck(header, cells, vdd, band, vc), workdir, "duty")
    data = spice.read_wrdata(workdir / "duty.txt")
    value = duty_pct(data["time"], data["v(clk_out)"], vdd / 2)
    reference = duty_pct(data["time"], data["v(ref)"], vdd / 2)

    print(f"# corner {corner}, band {band}, vc1 and vc2 at {vc:.3f} V")
    print(f"# ref duty {reference:.2f}%, line out duty {duty_pct(data['time'], data['v(out)'], vdd / 2):.2f}%")
    print(f"duty_pct = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
