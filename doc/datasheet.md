# sirdll datasheet

sirdll delays a 400 to 600 MHz forwarded clock by exactly one period and hands the link a deskewed copy
(clk_out) into 100 fF. The delay line has eight cells in two halves of four. Loop one compares ref with
the line output and steers the first half through vc1. Loop two compares the inverted midpoint with the
output and steers the second half through vc2, so with the node totals C1 = 2·C2 the loop is the
second-order Butterworth DLL of "Low Jitter Butterworth Delay-Locked Loops" (Section II). Each cell is two
inverters loaded by PMOS varactors on vc and a 3-bit bank of MIM units, so the band code sets the coarse
delay and the control voltages trim it. A controller on the divided clock brings the loop up from reset,
picks the band and raises lock.

Every figure below names the run that made it and its source: extracted (the drawn line as Magic
extracts it, with the varactor wells' sidewall junctions added, and every other block as schematic),
schematic (ngspice on the netlists of cells/ and top/, with junction areas), or model (the edge-by-edge
phase model fitted to block benches and the extracted line at that corner). Only the delay line is
drawn. Random jitter is an estimate from .noise and is labelled so.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply (vdd, vddl) | 1.8 V ±5% |
| Temperature | -40 to 125 °C |
| Input clock | 400 to 600 MHz, differential, common mode 0.6 to 1.2 V, at least 150 mV a leg |
| Output load | 100 fF |
| Corners simulated | tt (1.8 V, 25 °C), ss_hot (ss, 1.71 V, 125 °C, res and cap high), ff_cold (ff, 1.89 V, -40 °C, res and cap low) |
| Crossings, outside CI | ss_cold (ss, 1.71 V, -40 °C), ff_hot (ff, 1.71 V, 125 °C), ss_rclow and ff_rchigh (passives against transistors) |

## Ports

| Port | Direction | Description |
|---|---|---|
| clk_p, clk_n | in | forwarded clock |
| clk_out | out | deskewed clock, one period behind ref |
| clk_div | out | ref divided by 8, clocks the controller and the register port |
| lock | out | lock flag |
| out_of_band_low, out_of_band_high | out | clock below every band, clock above the band in use or above every band |
| rst_n | in | reset, asserted low, released on clk_div |
| reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0] | in, in, in, out | register port, synchronous to clk_div |
| vdd, vddl, vss | supply | vddl feeds the line and tapmatch alone |

Between the analog top (top/sirdll.spice) and the controller (rtl/sirdll_ctrl.sv) run band[2:0], pre and
arm one way, and early, late, rng (lksamp), mhi, mcen, mlo, v1hi, v1lo, v2hi, v2lo (wincmp, on clk_div) and
miss (clkmon) the other. The controller also has an output named wide for the pump's acquisition
current; the analog top has no input for it yet.

## Start-up and calibration

After reset the controller holds band 0 with both presets closed (vc1 and vc2 at vss, the shortest
delay) and both detectors disarmed. lksamp samples ref at the midpoint's rising edge. A low sample means
that even the shortest half is longer than ref's high time, so the clock lies above every band:
out_of_band_high rises and the detectors are never armed. Otherwise the presets open and both detectors
arm on one clk_div edge, with the line shorter than one period, so the loop meets T before 2T.

Every six clk_div cycles the band search reads wincmp and steps the band up while the mean of vc1 and
vc2 lies past the window's long-delay edge (1.3 V) or above the centring threshold (11/18 of vdd, 1.1 V at
1.8 V). Past the short-delay edge (0.5 V) after a step it keeps the band that left the mean nearer the
centre. Lock rises after 16 consecutive in-window lksamp samples with vc1 and vc2 each inside 0.4 to
1.4 V, and falls after 4 misses. A stopped clock trips clkmon, which resets the controller at once and
drops lock; the start-up runs again when the clock returns. A band override still starts and locks in
band 0 and then steps towards the override value. doc/notes/logic-controller.md gives every decision.

## Registers

| Address | Register | Fields |
|---|---|---|
| 0x0 | control | enable, auto-relock, band override enable, restart, pump setting force and value |
| 0x1 | band | override value (rw), band in use (r) |
| 0x2 | status | lock, searching, out of band low, out of band high, clock missing (sticky) |
| 0x3 | lock thresholds | lock count (default 16), loss count (default 4) |

Bit positions and reset values are in doc/notes/logic-controller.md.

## Closed loop on transistors

The loop bench (bench/loop.py) starts as the start-up does: both presets closed in the band that the
search ends in at that corner, presets opened and both detectors armed at 4 ns, then 150 reference cycles
at 500 MHz. Lock is judged over the last 32 cycles and needs a line delay of one period (edges counted from
the start of the run). Extracted line with the other blocks as schematic, from the sign-off run of commit 5152ffd (.ci/run on a clean clone, 2026-12-21).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, one-period vc | 2, 0.79 V | 0, 1.03 V | 4, 0.91 V |
| Locked | 1 | 1 | 1 |
| Static phase error at pfd1 (mean) | −6.27 ps | −5.20 ps | −3.84 ps |
| Error peak to peak, last 32 cycles | 2.19 ps | 4.66 ps | 1.69 ps |
| vc1, vc2 at lock | 0.81, 0.81 V | 1.04, 1.08 V | 0.92, 0.95 V |
| Power of the analog blocks (row at tt only) | 4.82 mW | 3.80 mW | 6.07 mW |
| Settling to 10% of the step, transistors | 46.7 ns | 58.8 ns | 38.6 ns |
| Settling from the same start, model | 48.0 ns | 64.0 ns | 46.0 ns |
| Model against transistors | 2.8% | 8.8% | 19.2% |
| CPU time of the 150-cycle transient | 548 s | 563 s | 561 s |

Every loop row holds at every corner, the model's agreement at ff_cold within a point of its 20% limit
(the note on model agreement keeps the open points of the pump's description). doc/plots/lock_tt.png
shows the tt run with the model's run from the same start. A run armed 60 ps short of the period (the
note on the loop armed short) locked at tt and ss_hot on the schematic line; it was not repeated on the
extracted line.

## Loop dynamics (model)

The model bench (bench/model.py) fits the model at each corner and measures WN1 and WN2 at the 500 MHz
lock point by WN_i = Fref·Ip_i·K_i/C_i, with K_i the half's delay gain, Ip_i the pump's charge slope and
C_i the measured node total. Model fed by block benches and the extracted line, from the sign-off run of commit 5152ffd (.ci/run on a clean clone, 2026-12-21).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lock point: band, vc1, vc2 | 2, 0.83, 0.75 V | 0, 1.02, 1.03 V | 4, 0.95, 0.87 V | |
| K1, K2 | 313, 311 ps/V | 390, 405 ps/V | 254, 265 ps/V | |
| Ip1, Ip2 | 241, 241 µA | 224, 223 µA | 315, 317 µA | |
| C1, C2 | 930, 495 fF | 1023, 532 fF | 867, 487 fF | |
| WN1, WN2 | 4.06e7, 7.57e7 rad/s | 4.26e7, 8.50e7 rad/s | 4.61e7, 8.60e7 rad/s | |
| Q = sqrt(WN1/WN2) | 0.732 | 0.708 | 0.732 | 0.6 to 0.85 |
| fn = sqrt(WN1·WN2)/2π | 8.82 MHz | 9.57 MHz | 10.02 MHz | 5 to 20 MHz |
| Supply jitter, 20 mV p-p at 2 MHz on vddl | 3.49 ps p-p | 6.26 ps p-p | 4.40 ps p-p | 10 ps (stretch 6) |
| Random jitter, 10 kHz to 250 MHz (estimate) | 0.56 ps rms | 0.63 ps rms | 0.60 ps rms | 3 ps (stretch 2) |
| Reset to lock, worst of 400, 500, 600 MHz | 0.88 µs | 0.64 µs | 1.24 µs | 2 µs |

The supply jitter at ss_hot misses the 6 ps stretch target, which gates nothing. Reset to lock is the
SystemVerilog controller closed around the model by cocotb; the worst case is ff_cold at 400 MHz. The
random-jitter estimate takes the delay cell's noise and charge sensitivity from the second cell of the
extracted line. Its split by source in doc/notes/noise-estimate.md and doc/plots/jitter_sources.png was
made on the schematic cell before the line was drawn: the pumps dominate below about 60 MHz and the
delay cells above.

## Line and output

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lowest frequency that some band reaches | 270 MHz | 198 MHz | 364 MHz | at most 400 MHz |
| Highest frequency that some band reaches | 774 MHz | 633 MHz | 939 MHz | at least 600 MHz |
| Least overlap of adjacent bands | 52.1% | 41.3% | 59.8% | at least 10% |
| clk_out duty cycle, nominal devices | 50.61% | 50.59% | 51.05% | 47 to 53% |
| clk_out duty cycle, 20 mismatch samples | 49.37 to 52.50% | | | 47 to 53% |

Extracted line, tuning and duty benches of the sign-off run of commit 5152ffd (.ci/run on a clean clone, 2026-12-21), and the line's own configuration
(signoff/vcdl.toml) for the highest frequency, which is the same figure on the line with its taps.
doc/plots/tuning.png shows the delay a cell against vc in every band at the three corners. The note on
the extracted delay line sets these beside the schematic figures with estimated loads: extraction took
f_high at ss_hot from 667 to 617 MHz on the first drawing, and the redrawn cell gives 633 MHz, which puts
the 600 MHz lock point at ss_hot back inside the window.

## Layout

The delay line is the one drawn block. layout/vcdl.py draws the delay cell once and places it eight
times at a 13.6 um pitch, with the control rail broken between cells 4 and 5 and the midpoint brought
out. Magic's full DRC and the kit's KLayout deck find no violation and netgen matches 208 devices and 10
ports (the sign-off run of commit 5152ffd (.ci/run on a clean clone, 2026-12-21), signoff/vcdl.toml).

| Figure | Value |
|---|---|
| Delay cell | 13.6 x 29.795 um |
| Line with its end spines | 115.65 x 29.795 um, 3445.8 um² |
| Extracted wiring on x and out (Magic) | 7.82 and 7.66 fF |
| Varactor well junction | 1.39 fF area term (Magic) and 8.01 fF sidewall term (added) |
| Extracted control rails vc1, vc2 (Magic) | 26.3 and 27.0 fF of wiring |

doc/plots/vcdl_layout.png shows the drawn line. Antenna and density rules are not run on it.

## Crossings

Each block's shortest bench was run once at the four crossings (`make crossings`, table in
doc/notes/crossings.md). The line, tapmatch and the receive path were run on the extracted line and the
other blocks on the schematic. Every block works at every crossing. These cases miss a row or a block
budget there and are on the pending list:

| Crossing | Block | Figure | Limit or budget |
|---|---|---|---|
| ss_cold | line | f_high 560.5 MHz (extracted) | at least 600 MHz |
| ss_cold | pfd | first dn pulse after arm at zero lag 261 ps, steady 167 ps | first pulse at the steady width |
| ss_cold | wincmp | 4 of 17 held cases wrong with split inputs | every case right |
| ff_rchigh | tapmatch | inverter path 11.5 ps slower than the gate path (extracted line) | ±8 ps |
| ff_hot | tapmatch | inverter path 9.3 ps faster than the gate path (extracted line) | ±8 ps |
| ss_rclow | cpump | DC sweep on a second operating point, 176% mismatch | 5% |

## Block figures

Schematic unless marked, block benches in bench/, at tt / ss_hot / ff_cold. The line's rows are `python3 bench/tuning.py --lock` at each corner, outside CI (tt on commit 55daf26, ss_hot and ff_cold on 6b91388, which differ only in the ramp deck's reltol).

| Block | Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| clkrx | ref duty cycle, 50% input | 49.92% | 49.89% | 50.00% | bench/clkrx.sp |
| clkrx | power at 500 MHz | 315 µW | 277 µW | 406 µW | bench/clkrx.sp |
| vcdl (extracted) | delay gain of each half at the 500 MHz lock point | 310, 318 ps/V | 390, 405 ps/V | 257, 267 ps/V | bench/tuning.py --lock |
| vcdl (extracted) | load on each control node, vc 0.4 to 1.4 V | 235 to 317 fF | 199 to 306 fF | 244 to 322 fF | bench/tuning.py --lock |
| cpump | up current at vc 0.9 V | 224 µA | 224 µA | 224 µA | bench/cpump.py |
| cpump | worst DC up/down mismatch, vc 0.4 to 1.4 V | 1.31% | 1.71% | 1.19% | bench/cpump.py |
| cpump | power at lock | 508 µW | 484 µW | 537 µW | bench/cpump.py |
| pfd | charge gain through zero error with its pump | −0.239 fC/ps | −0.246 fC/ps | −0.229 fC/ps | bench/pfd.py |
| wincmp | centring threshold (mcen) | 1.104 V | 1.047 V | 1.157 V | bench/wincmp.py |
| wincmp | trip points mlo, mhi | 0.499, 1.303 V | 0.475, 1.236 V | 0.523, 1.368 V | bench/wincmp.py |
| lksamp | early and late window edges | −71, +61 ps | −111, +71 ps | −44, +54 ps | bench/lksamp.py |
| clkmon | trip after the last edge | 22.5 ns | 26.3 ns | 19.6 ns | bench/clkmon.py |

Notes on these figures:

- The pump's charge after a control-voltage move is still 6 to 49% off its own 10% target, after three
  recorded attempts (doc/notes/cpump-dummy-tracking.md). The loop locks regardless.
- The pump is 8 µW over its 500 µW budget at tt. The whole analog part stays inside the 5 mW row.
- The wincmp trip points of mlo and mhi at ss_hot and ff_cold come from sweeps before the centring
  comparator was added; at tt they were swept again and agree within 1 mV.

The plots in doc/plots/ are written by doc/plot_lock.py, doc/plot_tuning.py and doc/plot_noise.py, and
the README's results table by doc/results_table.py.
