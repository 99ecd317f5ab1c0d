# sirdll datasheet

sirdll delays a 400 to 600 MHz forwarded clock by exactly one period and hands the link a deskewed copy
(clk_out) into 100 fF. The delay line has eight cells in two halves of four. Loop one compares ref with
the line output and steers the first half through vc1. Loop two compares the inverted midpoint with the
output and steers the second half through vc2. Each cell is two inverters loaded by varactors on vc and a
3-bit bank of MIM units, so a band code sets the coarse delay and the control voltages trim it.

Every figure below is from ngspice on the schematic netlists of cells/ (no layout exists yet), and names
the bench that made it. No figure here comes from the phase model, which is not built yet, so the loop
dynamics rows (Q, fn, jitter, reset to lock) have no figure. Random jitter has no estimate yet.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply (vdd, vddl) | 1.8 V ±5% |
| Temperature | -40 to 125 °C |
| Input clock | 400 to 600 MHz, differential, common mode 0.6 to 1.2 V, at least 150 mV a leg |
| Output load | 100 fF |
| Corners simulated | tt (1.8 V, 25 °C), ss_hot (ss, 1.71 V, 125 °C, res and cap high), ff_cold (ff, 1.89 V, -40 °C, res and cap low) |

## Ports of the analog top

| Port | Direction | Description |
|---|---|---|
| clk_p, clk_n | in | forwarded clock |
| clk_out | out | deskewed clock, one period behind ref |
| clk_div | out | ref divided by 8, for the controller |
| b0, b1, b2 | in | band code, shared by all eight cells |
| pre | in | high: both pumps pull vc1 and vc2 to vss (shortest delay) |
| arm | in | high: both detectors run; the reference side waits for the first feedback edge |
| early, late | out | lock window flags of lksamp, updated every reference cycle |
| rng | out | ref sampled at the midpoint's rising edge (low: the clock lies above every band) |
| mhi, mlo | out | mean of vc1 and vc2 above 1.3 V or below 0.5 V, sampled on clk_div |
| v1hi, v1lo, v2hi, v2lo | out | vc1 or vc2 above 1.4 V or below 0.4 V, sampled on clk_div |
| miss | out | no ref edge for about 20 ns |
| vdd, vddl, vss | supply | vddl feeds the line and tapmatch only |

## Closed loop

The loop bench (bench/loop.py) picks the preset band from a line delay table at the corner, starts the
line about 180 ps short of one period with vc1 = vc2, arms both detectors at 4 ns and runs 150 reference
cycles at 500 MHz. The figures are over the last 32 cycles, on the schematic, from the sign-off run of
commit 809563e (signoff run signoff/sirdll.toml, from .ci/run on a clean clone). The power at ss_hot and
ff_cold is printed by the same runs, although the power row is judged at tt only.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Preset band, one-period voltage | 2, 0.88 V | 0, 0.99 V | 4, 1.11 V |
| Locked | 1 | 1 | 1 |
| Static phase error at pfd1 (mean) | −3.87 ps | −0.85 ps | −3.17 ps |
| Error peak to peak | 0.66 ps | 1.67 ps | 2.57 ps |
| vc1, vc2 at lock | 0.92, 0.80 V | 1.02, 0.95 V | 1.15, 1.04 V |
| Power of the analog blocks | 3.03 mW | 2.54 mW | 3.69 mW |
| CPU time of the 150-cycle transient | 1,210 s | 1,246 s | 1,279 s |

doc/plots/lock_tt.png shows the tt run of the same sign-off run. vc2 settles 0.07 to 0.12 V below vc1, because ref's sharp edge
at the line input makes the second half slower than the first.

Supply-induced and random jitter, Q, fn and reset to lock need the phase model, which is not built yet.

## Line and output

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency that some band reaches | 242 MHz | 162 MHz | 351 MHz | at most 400 MHz | sign-off run, tuning bench |
| Highest frequency that some band reaches | 915 MHz | 662 MHz | 1217 MHz | at least 600 MHz | sign-off run, tuning bench |
| Least overlap of adjacent bands | 56.9% | 47.2% | 65.7% | at least 10% | sign-off run, tuning bench |
| Worst band step, against a 0.8 V window | 0.35 V | 0.45 V | 0.27 V | | bench/tuning.py |
| clk_out duty cycle, nominal devices | 50.04% | 50.40% | 50.30% | 47 to 53% | sign-off run, duty bench |
| clk_out duty cycle, 20 mismatch samples | 47.78 to 52.75% | | | 47 to 53% | sign-off run, duty bench |

doc/plots/tuning.png shows the delay a cell against vc in every band at the three corners.

## Block figures

Schematic, from the block benches in bench/, at tt / ss_hot / ff_cold.

| Block | Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| clkrx | ref duty cycle, 50% input, common mode 0.6 to 1.2 V | 49.99% | 50.16% | 50.03% | bench/clkrx.sp |
| clkrx | power at 500 MHz with its load | 445 µW | 442 µW | 532 µW | bench/clkrx.sp |
| dcell | delay a cell over all bands and vc 0.4 to 1.4 V | 137 to 516 ps | 189 to 770 ps | 103 to 357 ps | bench/tuning.py |
| dcell | fine range a cell, vc 0.4 to 1.4 V | 95 ps | 125 ps | 75 ps | bench/tuning.py |
| tapmatch | midpoint inverter against transmission gate at the 500 MHz lock point | −6.3 to +5.6 ps | +3.8 ps | −3.0 to −2.3 ps | sim/line.py delay table |
| cpump | up and down current at vc 0.9 V | 224 µA | 224 µA | 224 µA | bench/cpump.py |
| cpump | worst DC up/down mismatch, vc 0.4 to 1.4 V | 0.84% | 1.01% | 0.81% | bench/cpump.py |
| pfd | up and dn pulse at zero error | 128 ps | 170 ps | 99 ps | bench/pfd.py |
| bias | pump reference current (ip1, ip2) | 5.00 µA | 4.08 µA | 6.07 µA | bench/bias.py |
| cfilt | one unit | 145 fF | 165 fF | 126 fF | bench/cpump.py |
| div8 | divides by 8 from 300 to 700 MHz, output duty | 49.4 to 49.7% | 49.2 to 49.6% | 49.5 to 49.8% | bench/div8.py |
| wincmp | trip points mlo, mhi (mean of vc1 and vc2) | 0.499, 1.302 V | 0.475, 1.236 V | 0.523, 1.368 V | bench/wincmp.py |
| wincmp | trip points v1lo, v1hi | 0.399, 1.402 V | 0.378, 1.332 V | 0.420, 1.471 V | bench/wincmp.py |
| lksamp | early and late window edges | −71, +61 ps | −111, +71 ps | −44, +54 ps | bench/lksamp.py |
| clkmon | trip after the last edge, 5 µA reference | 22.5 ns | 26.3 ns | 19.6 ns | bench/clkmon.py |
| outbuf | power and delay into 100 fF | 210 µW, 193 ps | 192 µW, 253 ps | 231 µW, 149 ps | bench/outbuf.sp |

Notes on these figures:

- The wincmp trip points at ss_hot and ff_cold were measured before its degeneration became high_po poly. At tt the sweeps were run again after the change and gave the same equal-input trip points.
- The wincmp window edges come from a kit-resistor ladder on vdd, so they scale with the supply (0.95 of nominal at ss_hot, 1.05 at ff_cold).
- The lksamp window is wider than ±60 ps at ss_hot. Lock is judged with the window closed, so this widens only the capture range of the lock counter.
- The varactors are NMOS devices in inversion (gate on vc). The requirement names PMOS varactors. The PMOS forms that were simulated are listed in the design notes, and this item stays open on the pending list.

The plots in doc/plots/ are written by doc/plot_lock.py and doc/plot_tuning.py (`make plots`) from the
sign-off run named above, and the README's results table by doc/results_table.py.
