def clock_leg(name, node, sign, period, edge=50e-12, common_mode=0.9, swing=0.15, start=0.2e-9, periodic=False):
    """One leg of the forwarded clock, held at its midpoint until start, so that the receiver's
    input coupling starts centred and ref needs no settling time. A periodic leg holds the level
    that the running wave has before start instead, as a deck that goes on from a settled run's
    state at a whole period needs (sim.lockstate)."""
    high = common_mode + sign * swing
    low = common_mode - sign * swing
    half = edge / 2
    if periodic:
        if not half < start < period / 2 - half:
            raise ValueError(f"a periodic leg's first edge at {start} s lies outside its {period} s period's first half")
        first = [(0, low), (start - half, low)]
    else:
        first = [(0, common_mode), (start, common_mode)]
    points = first + [(start + half, high),
              (start + period / 2 - half, high), (start + period / 2 + half, low),
              (start + period - half, low), (start + period + half, high)]
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"{name} {node} 0 pwl({text} r={start + half:.6g})"


def forwarded_clock(period, resistance=50, **leg):
    """Differential clock behind the source resistance, into nodes clk_p and clk_n."""
    return "\n".join([clock_leg("vclkp", "sp", +1, period, **leg),
                      clock_leg("vclkn", "sn", -1, period, **leg),
                      f"rsp sp clk_p {resistance}",
                      f"rsn sn clk_n {resistance}"])
