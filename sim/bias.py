import numpy as np

from sim import deck, spice

RAMPS_US = (0.1, 10.0)
SETTINGS = ("low", "high")  # wide
FIGURES = ("ip1", "ip2", "imon", "own")

# loads as the pumps and clkmon present them, each behind a 0 V meter
LOADS = """vmip1 vdd mip1 0
xlip1 ip1 ip1 mip1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
vmip2 vdd mip2 0
xlip2 ip2 ip2 mip2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
vmimon vdd mimon 0
xlimon imon imon mimon vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def cell():
    return (spice.ROOT / "cells" / "bias.spice").read_text()


def op_figures(values):
    """Output currents and own supply current (A) for each wide setting, from the measures of
    bench/bias.sp."""
    out = {}
    for setting in SETTINGS:
        out[setting] = {}
        for name in FIGURES:
            value = values.get(f"{name}_{setting}")
            if value is None or not np.isfinite(value):
                raise ValueError(f"bias.sp gave no {name}_{setting}")
            out[setting][name] = float(value)
    return out


def operating_point(corner, work):
    return op_figures(spice.measures(deck.run("bias", corner, work)))


def ramp_deck(corner, ramp):
    # every node starts at 0 V and the supply ramps up, with wide low
    stop = ramp + 3e-6
    return f"""* bias start-up, {corner}, {ramp} s ramp
{spice.corner_header(corner)}
.options method=trap
{cell()}
vsup vdd 0 pwl(0 0 {ramp} {{vdd}})
{LOADS}
xbias ip1 ip2 imon 0 vdd 0 bias
.control
set num_threads=1
tran {ramp / 2000} {stop} uic
meas tran i_end find i(vmip1) at={stop - 0.1e-6}
meas tran t_up when i(vmip1)=2e-6 rise=1
.endc
.end
"""


def start_up(corner, work):
    """ip1 at the end of each ramp and the time it reaches 2 uA, keyed by the ramp time in us."""
    ramps = {}
    for ramp in RAMPS_US:
        m = spice.measures(spice.run(ramp_deck(corner, ramp * 1e-6), work, f"ramp_{ramp}"))
        ramps[ramp] = (m.get("i_end"), m.get("t_up"))
    return ramps
