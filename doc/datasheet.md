# sirdll datasheet

sirdll is a forwarded-clock receive DLL for a die-to-die link on SKY130. It takes a 400 to 600 MHz
differential forwarded clock, delays it by exactly one period and drives a deskewed copy (clk_out) into
100 fF, with a divided clock (clk_div) for its own controller and the link's logic. It runs from 1.8 V
±5% between -40 and 125 °C.

The delay line has eight cells in two halves of four. Loop one compares ref with the line output and
steers the first half through vc1. Loop two compares the inverted midpoint with the output and steers
the second half through vc2. With the node totals C1 = 2·C2 this is the second-order Butterworth DLL of
"Low Jitter Butterworth Delay-Locked Loops" (Section II), with Q near 1/√2. Each cell is two inverters
loaded by PMOS varactors on vc and a 3-bit bank of MIM units, so the band code sets the coarse delay and
the control voltages trim it. A controller on clk_div brings the loop up from reset, picks the band,
raises lock and switches the pumps from their acquisition setting to their lock setting.

Every figure below names the run that made it and its source:

- extracted: the drawn delay line as Magic extracts it, with the varactor wells' sidewall junctions
  added, and every other block as schematic;
- schematic: ngspice on the netlists of cells/ and top/, with junction areas and estimated wire loads;
- model: the edge-by-edge phase model, fitted at that corner to the block benches and the extracted line.

Random jitter is an estimate from .noise and is labelled so. All offsets are untrimmed.

## Block diagram

```
 clk_p, clk_n
     |
  [clkrx] ref --+-----------------------------------------------+
     |          |                                               |
     |      [dcell x4] -- mid --+-- [dcell x4] -- out --+-------+-- [outbuf] -- clk_out (100 fF)
     |        ^ vc1             |     ^ vc2             |
     |        |            [tapmatch]  refr, midr, outr, midb, outm
     |   [cpump1] <- [pfd1] <- refr, outr          [lksamp] <- refr, outr, midr
     |    4 cfilt    [pfd2] <- midb, outm
     |   [cpump2] <-----'
     |    1 cfilt
     |
  [div8] clk_div --> [wincmp] (vc1, vc2)      [clkmon] (ref) --> miss
  [bias] beta multiplier, replica leg, wide leg --> pump and monitor currents
                band[2:0], pre, arm, wide <-- controller (rtl/, on clk_div)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| clk_p, clk_n | in | forwarded clock, differential, 400 to 600 MHz |
| clk_out | out | deskewed clock, one period behind ref, into 100 fF |
| clk_div | out | ref divided by 8, clocks the controller and the register port |
| lock | out | lock flag |
| out_of_band_low, out_of_band_high | out | clock below every band, clock above the band in use or above every band |
| rst_n | in | reset, asserted low, released on clk_div; held low for at least 2 us after vdd and vddl are within their range (Start-up and calibration) |
| reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0] | in, in, in, out | register port, synchronous to clk_div; reg_rdata follows reg_addr without a register |
| vdd | supply | receiver, pumps, bias, comparators, divider, output buffer and the controller's buffers |
| vddl | supply | the delay line and tapmatch alone |
| vss | supply | ground |

Inside the IP the analog top (top/sirdll.spice) and the controller (rtl/sirdll_ctrl.sv) are joined by
these signals. The controller's outputs reach the analog blocks through kit buffers
(sky130_fd_sc_hd__buf_2 in every transistor bench).

| Signal | From | To | Meaning |
|---|---|---|---|
| band[2:0] | controller | line | band code of all eight cells |
| pre | controller | both pumps | presets closed, vc1 and vc2 at vss (shortest delay) |
| arm | controller | both PFDs | detectors armed |
| wide | controller | bias | acquisition setting, both pump references doubled |
| early, late, rng | lksamp | controller | lock window and range check |
| mhi, mcen, mlo, v1hi, v1lo, v2hi, v2lo | wincmp | controller | control voltages against the window, centring threshold and node range |
| miss | clkmon | controller | clock missing, resets the controller at once |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply (vdd, vddl) | 1.8 V ±5% |
| Temperature | -40 to 125 °C |
| Input clock | 400 to 600 MHz, differential, common mode 0.6 to 1.2 V, at least 150 mV a leg, 50 ps edges in the benches |
| Output load | 100 fF |
| Corners judged | tt (1.8 V, 25 °C), ss_hot (ss, 1.71 V, 125 °C, res and cap high), ff_cold (ff, 1.89 V, -40 °C, res and cap low) |
| Crossings, outside CI | ss_cold (ss, 1.71 V, -40 °C), ff_hot (ff, 1.71 V, 125 °C), ss_rclow and ff_rchigh (passives against transistors) |

## Start-up and calibration

rst_n must stay low for at least 2 us after vdd and vddl are within their range, while wincmp's
reference ladder settles. From a 20 ns supply ramp every tap comes within 10 mV of its settled value
1.61 us after the ramp ends at ss_hot and at the ss_cold crossing, 1.26 us at tt and 0.95 us at
ff_cold (schematic, `python3 bench/wincmp.py --part powerup`). On an earlier release the search can
end in a band that cannot reach one period, and lock then stays low with neither out-of-band flag
raised.

After reset the controller holds band 0 with both presets closed and both detectors disarmed, and
drives wide high. lksamp samples ref at the midpoint's rising edge. A low sample means that even the
shortest half is longer than ref's high time, so the clock lies above every band: out_of_band_high rises
and the detectors are never armed, because an armed loop would lock at 2T. Otherwise the presets open and
both detectors arm on one clk_div edge with the line shorter than one period, so the loop meets T
before 2T.

Every six clk_div cycles the band search reads wincmp. It steps the band up while the mean of vc1 and vc2
lies past the window's long-delay edge (1.3 V at 1.8 V) or above the centring threshold (11/18 of vdd).
Past the short-delay edge (0.5 V) after a step it keeps the band that left the mean nearer the centre.
The search ends on the second read in a row that finds the mean inside the window and under the centring
threshold, so a read taken while the loop still settles from a step cannot end it one band low. The band
is then frozen. A later move of supply or temperature that takes vc1 or vc2 outside the lock range drops
lock, and with auto-relock set the start-up runs again from band 0.

Lock rises after 16 consecutive good lksamp samples, each in the lock window with vc1 and vc2 inside 4/18
to 14/18 of vdd (0.4 to 1.4 V at 1.8 V). At lock wide falls and the pumps drop to their lock setting. Four consecutive bad samples drop
lock, and with auto-relock set the start-up runs again from band 0 with wide high. A stopped clock trips
clkmon, which resets the controller at once and drops lock. A band override still starts and locks in
band 0 and then steps one band at a time towards the override value, so it can never lock the line at
2T or 3T. A clock below every band ends in band 7 with out_of_band_low high and lock low.

The worst case is 400 MHz at ff_cold, which needs band 7. The register block keeps its settings through
a clock miss and is reset by rst_n alone.

## Registers

Unused bits read 0. Writes to unused addresses and to read-only fields are ignored.

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x0 | control | 0 | enable; low holds band 0, presets closed and the PFDs disarmed | rw | 1 |
| | | 1 | auto-relock after loss of lock | rw | 1 |
| | | 2 | band override enable | rw | 0 |
| | | 3 | restart from the range check (reads 0) | w | 0 |
| | | 4 | force the loop setting | rw | 0 |
| | | 5 | forced setting, 1 for the wide (acquisition) setting | rw | 0 |
| 0x1 | band | 2:0 | override value | rw | 0 |
| | | 6:4 | band in use | r | 0 |
| 0x2 | status | 0 | lock | r | 0 |
| | | 1 | searching (start-up or band search) | r | 0 |
| | | 2 | out of band low | r | 0 |
| | | 3 | out of band high | r | 0 |
| | | 4 | clock missing since last cleared | r, write 1 to clear | 0 |
| | | 5 | lock lost since last cleared | r, write 1 to clear | 0 |
| | | 6 | armed (presets open) | r | 0 |
| | | 7 | wide setting in use | r | 1 |
| 0x3 | lock thresholds | 4:0 | lock count, 0 for 32 | rw | 16 |
| | | 7:5 | loss count, 0 for 8 | rw | 4 |

With bit 4 clear, the wide setting is in use from release until lock. doc/notes/logic-controller.md
gives every decision of the sequencer.

## Specification rows

Every row of the specification at each corner it is judged at, from the sign-off run named with the
table. The source column says whether a figure is extracted, schematic or model. Stretch rows gate
nothing.

<!-- results table: written by doc/results_table.py; do not edit by hand -->
Figures of the sign-off run of commit a3e845c (signoff run signoff/sirdll.toml and signoff/vcdl.toml side by side, from .ci/run on a clean clone, 2026-12-24, 2,178 s in all and the spec stage 1,821 s on 8 cores, shared throughout with one cold-start deck). Where a row's bench printed no figure at a corner, the cell reads "not measured", and a blank cell is a corner at which the row is not run.

| Row | Limit | tt | ss_hot | ff_cold | Unit | Source |
|---|---|---|---|---|---|---|
| Closed loop on transistors reaches and holds lock at 500 MHz, typical corner | at least 1 | 1 |  |  |  | extracted line, other blocks schematic |
| Closed loop on transistors reaches and holds lock at 500 MHz | at least 1 | 1 | 1 | 1 |  | extracted line, other blocks schematic |
| Static phase error at loop one's detector inputs, locked at 500 MHz | at most 50 | 3.829 | 4.162 | 4.493 | ps | extracted line, other blocks schematic |
| Supply power of the analog blocks, locked at 500 MHz | at most 5 | 4.936 |  |  | mW | extracted line, other blocks schematic |
| Model against transistors, settling time of the same phase step | at most 20 | 4.17 | 14.6 | 1.19 | % | model against transistors, extracted line |
| Lowest reference frequency at which some band reaches one period of delay | at most 400 | 278.8 | 201 | 383.7 | MHz | extracted line, other blocks schematic |
| Highest reference frequency at which some band reaches one period of delay | at least 600 | 860.4 | 690.5 | 1060 | MHz | extracted line, other blocks schematic |
| Least overlap of adjacent bands, as a share of the control range | at least 10 | 37.3 | 22.92 | 47.11 | % | extracted line, other blocks schematic |
| Output duty cycle for a 50% input with 50 ps edges, under mismatch | 47 to 53 | 47.52 to 52.04 (20 samples) |  |  | % | extracted line, other blocks schematic |
| Output duty cycle for a 50% input with 50 ps edges, nominal devices | 47 to 53 | 50.48 | 50.62 | 50.84 | % | extracted line, other blocks schematic |
| Butterworth quality factor at 500 MHz, sqrt(WN1/WN2) | 0.6 to 0.85 | 0.6958 | 0.6989 | 0.7326 |  | model fitted on the extracted line |
| Natural frequency at 500 MHz, sqrt(WN1*WN2)/2pi | 5 to 20 | 8.522 | 8.19 | 9.109 | MHz | model fitted on the extracted line |
| Line-induced random jitter, 10 kHz to 250 MHz, noiseless reference (estimate from .noise) | at most 3 | 0.4984 | 0.6671 | 0.4587 | ps | model fitted on the extracted line |
| Line-induced random jitter, stretch target (estimate from .noise) | at most 2 (stretch) | 0.4984 | 0.6671 | 0.4587 | ps | model fitted on the extracted line |
| Jitter for a 20 mV peak-to-peak 2 MHz sine on the line supply | at most 10 | 7.565 | 8.181 | 4.689 | ps | model fitted on the extracted line |
| Supply-induced jitter, stretch target | at most 6 (stretch) | 7.565 | 8.181 | 4.689 | ps | model fitted on the extracted line |
| Reset to lock flag with band search, worst of 400, 500 and 600 MHz | at most 2 | 0.88 | 0.64 | 1.24 | us | model fitted on the extracted line |
| Failed checks of the self-checking logic bench closed around the model | at most 0 | 0 |  |  |  | logic bench around the model |
| Cases run by the logic bench | at least 6 | 17 |  |  |  | logic bench around the model |
| A clock outside every band is flagged | at least 1 | 1 |  |  |  | logic bench around the model |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  |  |  | logic bench around the model |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 0.68 |  |  | ns | routed controller, OpenROAD on sky130hd |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.071 |  |  | ns | routed controller, OpenROAD on sky130hd |
| Router violations of the routed logic | at most 0 | 0 |  |  |  | routed controller, OpenROAD on sky130hd |
| Antenna violations of the routed logic | at most 0 | 0 |  |  |  | routed controller, OpenROAD on sky130hd |
| Highest reference frequency at which some band of the extracted line reaches one period of delay | at least 600 | 860.4 | 690.5 | 1060 | MHz | extracted line |

Rows of the project's own configurations, in the same run (crossings reached with `at`).

| Row | Limit | Where: figure | Unit | Source |
|---|---|---|---|---|
| Static phase error at loop one's detector inputs, locked at 500 MHz, the project's own budget | at most 10 | tt: 3.829, ss_hot: 4.162, ff_cold: 4.493 | ps | extracted line, other blocks schematic |
| Static phase error at loop two's detector inputs, midb against outm, locked at 500 MHz | at most 5 | tt: 5.96, ss_hot: 3.969, ff_cold: 6.34 | ps | extracted line, other blocks schematic |
| Split of the halves, D2 less D1 on the line's own nodes, locked at 500 MHz | at most 36 | tt: 10.82, ss_hot: 6.616, ff_cold: 6.868 | ps | extracted line, other blocks schematic |
| Least distance of either control node's lock point (cycle mean) from 0.4 and 1.4 V, locked at 500 MHz | at least 0.1 | tt: 0.1536, ss_hot: 0.487, ff_cold: 0.4105 | V | extracted line, other blocks schematic |
| sqrt(WN1/WN2) of the transistor loop from a 20 fC kick on each node, locked at 500 MHz | 0.6 to 0.85 | tt: 0.7619, ss_hot: 0.7156, ff_cold: 0.756 |  | extracted line, other blocks schematic |
| sqrt(WN1 WN2)/2pi of the transistor loop from the same kicks | 5 to 20 | tt: 7.494, ss_hot: 8.722, ff_cold: 7.589 | MHz | extracted line, other blocks schematic |
| Largest distance of either node's response from one pole at its measured rate, as a share of its step | at most 10 | tt: 19.83, ss_hot: 12.63, ff_cold: 29.24 | % | extracted line, other blocks schematic |
| Largest excursion of either node's response past zero, as a share of its step | at most 10 | tt: 0, ss_hot: 0, ff_cold: 0 | % | extracted line, other blocks schematic |
| The model's WN1 and WN2 from the same kicks against the transistors', with the committed fit | at most 20 | tt: 19.71, ss_hot: 3.41, ff_cold: 25.24 | % | model against transistors, extracted line |
| The model's lock point on either node against the transistors' cycle mean, with the committed fit | at most 30 | tt: 32.4, ss_hot: 49.8, ff_cold: 36 | mV | model against transistors, extracted line |
| Pump two's node from 1.45 V and from 100 mV above the supply, feedback edge 20 to 200 ps late, both settings: least rate to 1.2 V as a share of Ip times error times Fref over C | at least 0.4 | tt: -0.1326, ss_hot: -0.0594, ff_cold: 0.0112 |  | schematic |
| Each pump's charge per ps over +-10 ps at vc 0.5 to 1.3 V against its DC current at 0.9 V, both settings | at most 10 | tt: 15.79, ss_hot: 25.17, ff_cold: 7.401 | % | schematic |
| Spread of that charge gain over vc 0.5 to 1.3 V and both pumps, within one setting | at most 5 | tt: 19.13, ss_hot: 32.61, ff_cold: 9.48 | % | schematic |
| Cycle mean of dummy less vc at the lock width, vc 0.3 to 1.4 V, both settings | at most 10 | tt: 5.118, ss_hot: 8.414, ff_cold: 2.864 | mV | schematic |
| Points within 0.1 V of either rail (vss and vdd +-0.1 V) where dummy lies beyond vc, away from the window | at most 0 | tt: 0, ss_hot: 0, ff_cold: 0 |  | schematic |
| DC up against dn current of each pump on its bias output, vc 0.4 to 1.4 V, both settings | at most 5 | tt: 2.306, ss_hot: 3.839, ff_cold: 1.576 | % | schematic |
| Charge of a lone 20 or 40 ps up pulse against a lone dn pulse on top of the lock width, vc 0.4, 0.9 and 1.4 V, both settings | at most 5 | tt: 4.389, ss_hot: 5.468, ff_cold: 3.071 | % | schematic |
| Shortfall of each pump's DC up current at vc 1.4 V against its value at 0.9 V, signed (a rise is negative), both settings | at most 2 | tt: 28.13, ss_hot: 41.06, ff_cold: 16.4 | % | schematic |
| Magnitude of each pump's steady charge a cycle into vc with up and dn both at the lock width, vc 0.4, 0.9 and 1.4 V, both settings | at most 1 | tt: 6.797, ss_hot: 6.19, ff_cold: 6.262 | fC | schematic |
| Peak-to-peak of ps and of ns over the last cycle at the lock width, vc 0.4, 0.9 and 1.4 V, both pumps and settings | at most 20 | tt: 289.9, ss_hot: 220.3, ff_cold: 365.8 | mV | schematic |
| Butterworth quality factor at 500 MHz, sqrt(WN1/WN2), loop numbers alone | 0.6 to 0.85 | tt: 0.6958, ss_hot: 0.6989, ff_cold: 0.7323 |  | model fitted on the extracted line |
| Natural frequency at 500 MHz, sqrt(WN1*WN2)/2pi, loop numbers alone | 5 to 20 | tt: 8.522, ss_hot: 8.19, ff_cold: 9.105 | MHz | model fitted on the extracted line |
| Charge share of each pump's dummy at its node's lock point, share*Fref/(C*WN), worst of both nodes and settings | at most 0.1 | tt: not measured, ss_hot: 1.832, ff_cold: 0.3942 |  | pump step decks on the schematic pumps, at the committed fit's lock point |
| Dummy follower's natural frequency over the lock setting's WN2, least of both nodes and settings | at least 2 | tt: not measured, ss_hot: 2.106, ff_cold: 3.124 |  | pump step decks on the schematic pumps, at the committed fit's lock point |
| Damping of the dummy follower, least of both nodes and settings | at least 0.5 | tt: not measured, ss_hot: 0.4812, ff_cold: 0.3806 |  | pump step decks on the schematic pumps, at the committed fit's lock point |
| Pump one from 100 mV above the supply with a 200 ps late feedback edge, wide setting: supply less vc after 16 cycles | at least 150 | tt: 407.4, ss_hot: 303.1, ff_cold: 703.1 | mV | schematic |
| Pump one from 100 mV above the supply, wide setting: charge of the first four cycles as a share of Ip times the 200 ps error | at least 0.4 | tt: 0.5614, ss_hot: 0.702, ff_cold: 0.4652 |  | schematic |
| Highest reference frequency at which some band reaches one period of delay, slow and cold | at least 600 | ss_cold: 626.7 | MHz | extracted line, other blocks schematic |
| Least overlap of adjacent bands, as a share of the control range, slow and cold | at least 10 | ss_cold: 25.95 | % | extracted line, other blocks schematic |
| Lowest reference frequency at which some band reaches one period of delay, fast and hot | at most 400 | ff_hot: 338.7 | MHz | extracted line, other blocks schematic |
| Least overlap of adjacent bands, as a share of the control range, fast and hot | at least 10 | ff_hot: 49.01 | % | extracted line, other blocks schematic |
| Arm race cases of the detector (lags 0, 10, 20 and -20 ps) whose first pulses fail their checks | at most 0 | tt: 0, ss_hot: 0, ff_cold: 0 |  | schematic |
| Worst first pulse after arm against the steady one, same race cases | at most 10 | tt: 2.33, ss_hot: 3.73, ff_cold: 1.52 | ps | schematic |
| Arm race cases of the detector whose first pulses fail their checks, ss_cold crossing | at most 0 | ss_cold: 0 |  | schematic |
| Worst first pulse after arm against the steady one, ss_cold crossing | at most 10 | ss_cold: 3.62 | ps | schematic |
| Held pairs of vc1 and vc2 (17, scaled with vdd) on which a window comparator output is wrong | at most 0 | tt: 0, ss_hot: 0, ff_cold: 0 |  | schematic |
| Held pairs of vc1 and vc2 on which a window comparator output is wrong, ss_cold crossing | at most 0 | ss_cold: 0 |  | schematic |
| Highest reference frequency at which some band of the extracted line reaches one period of delay, slow and cold | at least 600 | ss_cold: 626.7 | MHz | extracted line |
<!-- end of results table -->

## Loop settings

The committed fit of each corner (make fits, which the model bench reads) holds both pump settings and
gives the loop numbers at the 500 MHz lock point. Model, from the sign-off run of commit ef3d0ae (the lvt line as extracted, every other block
schematic). The Q and fn rows judge the lock setting.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lock point: band, vc1, vc2 | 2, 1.12, 1.07 V | 1, 0.91, 0.85 V | 5, 0.86, 0.76 V | |
| K1, K2 | 268, 287 ps/V | 354, 352 ps/V | 217, 215 ps/V | |
| C1, C2 | 920, 485 fF | 994, 495 fF | 832, 449 fF | |
| Ip1, Ip2, lock setting | 258, 260 µA | 226, 225 µA | 312, 311 µA | |
| WN1, WN2, lock setting | 3.76e7, 7.68e7 rad/s | 4.03e7, 7.99e7 rad/s | 4.06e7, 7.44e7 rad/s | |
| Q, lock setting | 0.700 | 0.711 | 0.739 | 0.6 to 0.85 |
| fn, lock setting | 8.55 MHz | 9.04 MHz | 8.75 MHz | 5 to 20 MHz |
| Q at the window edges (mean 0.5 and 1.3 V) | 0.715, 0.694 | 0.689, 0.695 | 0.727, 0.705 | |
| fn at the window edges | 7.33, 7.56 MHz | 6.39, 8.62 MHz | 7.75, 7.00 MHz | |
| Ip1, Ip2, wide setting | 458, 467 µA | 404, 409 µA | 591, 596 µA | |
| Q, wide setting | 0.695 | 0.703 | 0.736 | |
| fn, wide setting | 15.30 MHz | 16.29 MHz | 16.67 MHz | |

Both WN1 and WN2 scale with the pump reference, so Q hardly moves between the settings. The wide
setting can be forced for lock from the control register. The rates bench (bench/rates.py) gives the
same Q and fn from the nominal line, the pump at the lock point and the node totals alone, and is the
bench that the planted filter fault is aimed at.

The loop bench (bench/loop.py, below) also puts 20 fC on each node of the locked transistor loop, each
in a deck of its own that goes on from every node of a settled run at that corner (make locks), and
subtracts its lock deck, which is the same deck without the kick. Each rate is the step over the area
under the response. Every deck of the loop rests on charges of a few fC a cycle, so it runs with
ngspice's chgtol at 0.1 fC (doc/notes/convergence.md), on KLU, and the decks from the settled state at
a 5 ps largest step. In the band that the start-up ends in, the transistor loop gives Q 0.762, 0.716
and 0.756 and fn 7.49, 8.72 and 7.59 MHz at tt (band 3), ss_hot and ff_cold (CI's sign-off run of
commit a3e845c, schematic blocks with the extracted line). At 2.5 ps every figure at ss_hot moves by
under 5% (doc/notes/convergence.md); the other corners were not rerun on this pump. The responses are
not one pole (12.6 to 29.2% of the step off it). The model's rates are within 20% of the transistors'
at tt (19.7%) and ss_hot (3.4%) and 25.2% off at ff_cold, and its lock points are 32 to 50 mV off. The Q and fn above are the model's
at the lock point nearest the window's centre, which is band 2 at tt (signoff/pending).

## Pump budgets

Each pump is held to budgets of its own at every corner and in both settings, on the bias cell's
outputs and driven by pulse sources with real edges, so that the figures are the pump's and not its
detector's (bench/pump_budget.py, bench/dummy.py at the committed fit's lock point, bench/cpump_rail_rate.py). Schematic,
from CI's sign-off run of commit a3e845c, on the second round of the pump note.

| Figure | Budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Small-signal charge gain over ±10 ps against the DC current, worst of vc 0.5 to 1.3 V | within 10% | 15.8% | 25.2% | 7.4% |
| Spread of that gain over vc and both pumps | within 5% | 19.1% | 32.6% | 9.5% |
| Dummy less vc, cycle mean, vc 0.3 to 1.4 V | within 10 mV | 5.1 mV | 8.4 mV | 2.9 mV |
| Points near either rail with the dummy beyond vc | none | 0 | 0 | 0 |
| DC up against dn current, vc 0.4 to 1.4 V | within 5% | 2.3% | 3.8% | 1.6% |
| Lone 20 and 40 ps pulses, up against dn | within 5% | 4.4% | 5.5% | 3.1% |
| Up current at vc 1.4 V short of its value at 0.9 V | within 2% | 28.1% | 41.1% | 16.4% |
| Charge a cycle at zero error, both pulses at the lock width | within 1 fC | 6.8 fC | 6.2 fC | 6.3 fC |
| Swing of ps and ns over a locked cycle | within 20 mV | 290 mV | 220 mV | 366 mV |
| Switch-node share at the lock point, share·Fref/C over WN | under 0.1 | not measured | 1.83 | 0.39 |
| Dummy follower over WN2 | at least 2 | not measured | 2.11 | 3.12 |
| Dummy follower damping | at least 0.5 | not measured | 0.48 | 0.38 |
| Rate to 1.2 V from above the window, share of Ip·error·Fref/C | at least 0.4 | −0.13 | −0.06 | 0.01 |

The gain error and spread, the headroom and the charge at zero error are worst in the wide setting,
where twice the current flows through the same fingers; in the lock setting the gain stays within 3%
over 0.5 to 1.3 V at tt, the up current is 6.2, 15.4 and 4.4% short at 1.4 V and the charge at zero
error within 0.81 fC at tt. The switch nodes move because the steering switches conduct in triode
between vc and the dummy; the pump that holds them still was sized and not built, since it would put
the loop at about 4.99 mW at tt (the pump's sizing note). At tt the dummy bench's wide-setting fit of
node 2 ends on its damping bound and is refused, so its three rows print nothing there. The rate from
above the window is worst from 1.45 V in the wide setting at 20 ps, where the node still rises. Each
miss is on signoff/pending, and the note on the pump budgets gives the attempts.

## Closed loop on transistors

The loop bench (bench/loop.py) runs four decks side by side, in the lock setting at 500 MHz and in
the band that the start-up ends in at that corner: the controller of rtl/ closed around the corner's
fit from reset (sim/closedloop.py, doc/notes/loop-start-band.md). The step starts as the start-up
does: both presets closed, presets opened and both detectors armed at 4 ns, then 80 reference cycles
at a 10 ps largest step; it gives the settling and the model's comparison. The lock deck goes on for 69
cycles at 5 ps from every node of a settled run at that corner (make locks, sim/lockstate.py), with the
detectors armed and the clock running from t = 0, and gives the static figures over its last 32
cycles; the step settles to its mean error. The two kicked decks are the lock deck with 20 fC on one
node. Where no state is committed (a crossing, another frequency), one 150-cycle deck from the
presets gives the lock figures. Extracted line with every other block as schematic, from
CI's sign-off run of commit a3e845c (committed fits and settled states).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, one-period vc | 3, 0.62 V | 1, 0.88 V | 5, 0.81 V |
| Locked | 1 | 1 | 1 |
| Static phase error at pfd1 (mean) | +3.83 ps | −4.16 ps | +4.49 ps |
| Error peak to peak, last 32 cycles | 0.68 ps | 1.97 ps | 1.37 ps |
| Static phase error at pfd2, midb against outm (mean) | −5.96 ps | +3.97 ps | −6.34 ps |
| Split of the halves, D2 − D1 | −10.82 ps | +6.62 ps | +6.87 ps |
| vc1, vc2 at lock (cycle means) | 0.711, 0.554 V | 0.913, 0.890 V | 0.894, 0.811 V |
| Least margin of a lock point to 0.4 and 1.4 V | 0.154 V | 0.487 V | 0.411 V |
| Power of the analog blocks (row at tt only) | 4.94 mW | 3.94 mW | 6.20 mW |
| Settling to 10% of the step, transistors | 64.7 ns | 62.8 ns | 48.6 ns |
| Settling from the same start, model | 62.0 ns | 72.0 ns | 48.0 ns |
| Model against transistors | 4.2% | 14.6% | 1.2% |
| ngspice CPU of the step, lock and two kicked decks | 440, 474, 480, 483 s | 361, 438, 447, 443 s | 526, 500, 489, 492 s |

Loop one's static error stays within the project's own 10 ps at every corner. Loop two's meets its
5 ps at ss_hot only, which matters because it counts twice in the split of the halves, and it is open
(signoff/pending). The split itself stays within its 36 ps budget. At tt the start-up's band 3 leaves
vc2 0.154 V over 0.4 V and takes 4.94 mW; the note on the start-up's band gives why the search is not
changed yet. The model's settling is inside the 20% row at every corner and outside the 10% target at
ss_hot.

The control nodes carry an in-cycle kick of 70 to 140 mV from the line's edges (the note on the cold
start), so the table gives each node's cycle mean, which lies some mV off its value at refr's rising
edge.

doc/plots/lock_tt.png shows the step from the presets at tt in band 3, from CI's sign-off run of commit a3e845c (extracted line, other blocks schematic), with the model's run from the same start.

![Lock transient at tt on the extracted line](plots/lock_tt.png)

## Cold start on transistors

The whole start-up runs on transistors at 500 MHz (`make coldstart CORNER=X`, outside CI; tt and
ss_hot on commit 55fce1b, the second-round pump, and ff_cold on commit 8194ad3, the first-round pump,
not rerun). The runs start with both supplies settled (the operating point), not from a supply ramp.
They hold the extracted line, every other block as schematic, and the SystemVerilog controller of rtl/
inside the ngspice deck through d_cosim with Icarus. The controller reads the transistors' own wincmp,
lksamp and clkmon flags on the transistor clk_div and drives band, pre, arm and wide through kit
buffers, so every decision comes from the transistors. The model runs beside it from the same fit.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| rst_n released to lock flag, transistors | 0.608 us, band 3 | 0.416 us, band 1 | 0.832 us, band 5 |
| The same, model | 0.608 us, band 3 | 0.416 us, band 1 | 0.800 us, band 5 |
| Highest vc1 during the search (clk_div cycle mean) | 1.77 V | 1.33 V | 1.89 V |
| Lock held through the drop of wide | yes | yes | yes |
| Dip of the pfd1 error at the drop | -39.7 ps | -51.9 ps | -20.3 ps |
| Reference cycles outside ±60 ps after the drop | 0 of 79 | 0 of 79 | 0 of 79 |
| vc1, vc2 at the end (cycle means) | 0.71, 0.55 V | 0.91, 0.89 V | 0.96, 0.73 V |
| Supply power at the end | 4.94 mW | 3.95 mW | 6.18 mW |
| ngspice CPU | 4,722 s | 3,218 s | 1,691 s |

The search ends in the same band on transistors and in the model at every corner. The second-round
pump's runs at tt and ss_hot took 3.5 and 2.7 times the CPU of the earlier ones, on the shared charge options and beside other runs. At ff_cold vc1
reaches the supply while the early bands are too short, and the pump's fixed sink pulls it back once
the band passes the lock point. At tt band 2's lock point lies 30 mV over the centring threshold, so the
search ends in band 3, whose mean lies about as far under the window's centre as band 2's lies over it,
and the power there is 4.94 mW. In band 2 vc1 also stalls at 1.43 to 1.50 V for about 90 ns, the pump's
slow return from above the window that the rail-rate row still misses. Both are open items. The note on the cold start gives the runs edge by
edge.

![Cold start at tt, transistors beside the model](plots/coldstart_tt.png)

![Cold start at ff_cold, transistors beside the model](plots/coldstart_ff_cold.png)

## Jitter

Random jitter is an estimate: .noise of the delay cell at its switching bias points inside the extracted
line and of each pump at its output, shaped by the loop's transfers and integrated from 10 kHz to
250 MHz with a noiseless reference. The pumps dominate below about 60 MHz and the delay cells above.

![Jitter by source at tt, with the loop's transfers](plots/jitter_sources.png)

The plot is the noise run at tt with the loop numbers of the fits of commit cd78e79 (extracted line,
33 charge kicks a transition; the bench uses 17, which gives the same figure within 0.3%).

Supply-induced jitter is the model's peak-to-peak output jitter for a 20 mV peak-to-peak sine on vddl,
over whole ripple periods in lock. Below fn the first half's share falls at 20 dB per decade, because
loop one alone corrects it, and the second half's share at 40 dB per decade, which the right-hand panel
shows. Below about 1 MHz the figure flattens at 0.3 to 2.4 ps. The model gives no jitter without the
ripple, and we have not traced this floor; a static phase error that moves with vc, through the pumps'
up/down mismatch, would give it. The first-order loop is the lock setting with vc2 held where it
settled.

![Supply-induced jitter against ripple frequency](plots/ripple.png)

The sweep is doc/plot_ripple.py on the committed fits of commit cd78e79 (model; the table is
doc/plots/ripple.csv). One point was checked on transistors (`make ripple-check`, outside CI,
commit cd78e79, extracted line, lock setting): 10 MHz gives 31.48 ps p-p on transistors against 31.11 ps
in the model, the star in the left-hand panel.

| Setting, 2 MHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| Lock setting | 3.45 ps | 5.95 ps | 4.09 ps |
| Wide setting | 1.82 ps | 4.14 ps | 2.16 ps |
| First-order loop (vc2 held) | 7.65 ps | 14.50 ps | 8.23 ps |

Model, committed fits of commit cd78e79. The row's own figures come from the model bench in the
sign-off run, on the committed fits of that commit, and are in the table of rows.

## Delay line and output

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lowest frequency that some band reaches | 279 MHz | 201 MHz | 384 MHz | at most 400 MHz |
| Highest frequency that some band reaches | 860 MHz | 691 MHz | 1060 MHz | at least 600 MHz |
| Largest band step, against a 0.8 V window | 0.59 V | 0.73 V | 0.51 V | |
| Least overlap of adjacent bands | 37.3% | 22.9% | 47.1% | at least 10% |
| clk_out duty cycle, nominal devices | 50.48% | 50.62% | 50.84% | 47 to 53% |
| clk_out duty cycle, 20 mismatch samples | 47.52 to 52.04% | | | 47 to 53% |

The range and overlap rows take the control range as 0.4 to 1.4 V, and the overlap as the delay span
that two adjacent bands share over the wider band's span.

Extracted line, tuning and duty benches of the sign-off run of commit e13cf5b; the band steps are those of the note on the delay cell with lvt NMOS. The line's own
configuration (signoff/vcdl.toml) gives the same highest frequency on the line alone.
doc/plots/tuning.png shows the delay a cell against vc in every band at the three corners.

![Delay a cell against vc in every band](plots/tuning.png)

## Controller

The controller is 322 kit cells with 57 registers after synthesis. flow/run.sh takes it through the
stock OpenROAD flow on sky130hd with the slow and fast corners and a 5% derate, clk_div constrained at
10 ns (75 MHz at most in use). In the sign-off run of commit 1f41ed6 the worst setup slack was
1.052 ns and the worst hold slack 0.149 ns, both at the slow corner, with no router and no antenna
violation. The kit has no slow view at 125 °C, so the slow corner is its ss_100C_1v60 view, whose
supply 0.11 V below the lowest is taken to cover the last 25 °C (an assumption the note on the flow
records). The fast corner is ff_n40C_1v95.

| Result | Value |
|---|---|
| Die, core utilisation after routing | 80 x 80 um, 72% |
| Cell area | 3,999 um² |
| Worst setup path | reg_addr to reg_rdata through the read multiplexer, slow corner |
| Worst hold check | removal of rst_n at the loss count register, slow corner |

Integration notes:

- reg_rdata follows reg_addr without a register, so a read is a combinational path through the block.
- The port budgets are 3 ns of the 10 ns clk_div period on each side, counted from the registers'
  mean clock arrival.
- clkmon's miss is asynchronous and reaches the sequencer and lock counter through their reset. Its
  release is synchronised to clk_div.

## Layout

The delay line is the one drawn block. layout/vcdl.py draws the delay cell once and places it eight
times at a 13.6 um pitch, with the control rail broken between cells 4 and 5 and the midpoint brought
out. The NMOS row sits under an lvtn layer for the nfet_01v8_lvt devices. Magic's full DRC and the
kit's KLayout deck find no violation and netgen matches 208 devices and 10 ports (the note on the drawn
delay line, `signoff run signoff/vcdl.toml --only drc,lvs`). The implant enclosure rules nsd.5a and
psd.5a (0.125 um of nsdm or psdm around diffusion and tap), which neither of those decks holds, find no
violation either (`make implant`, drc/implant.py with KLayout's Python module); the implant rows of
the tap strips go on 0.125 um past both ends of the line.

| Figure | Value |
|---|---|
| Delay cell | 13.6 x 29.88 um (406.4 um²) |
| Line with its end spines | 115.65 x 29.88 um, 3455.6 um² |
| Extracted wiring on x and out (Magic, cells two to seven) | 7.53 and 7.37 fF |
| Varactor well junction | 1.17 fF area term (Magic) and 7.04 fF sidewall term (added) |
| Extracted control rails vc1, vc2 (Magic) | 24.3 and 25.0 fF of wiring |

![The drawn delay line](plots/vcdl_layout.png)

Antenna and density rules are not run on the line. The other eleven blocks are not drawn, so their
area, wiring and the line's placement beside them are still to be done by the chip team. Keep vddl a
separate, quiet supply for the line and tapmatch, and keep vc1 and vc2 short and shielded from clocks.

## Crossings and open items

Each block's shortest bench was run at the four crossings on the final cells (`python3
bench/crossings.py --crossing X` for each crossing on commit 11feb6e, table in doc/notes/crossings.md).
The line, tapmatch and the receive path were run on the extracted line and the other blocks on the
schematic. Every block works at every crossing, and one case misses a block budget:

| Crossing | Block | Figure | Budget |
|---|---|---|---|
| ff_hot | tapmatch | inverter path 9.6 ps faster than the gate path at the 500 MHz lock point (extracted line) | ±8 ps |

The crossings that signoff can reach by temperature and supply are rows of signoff/sirdll.toml and
signoff/vcdl.toml, judged in CI: the line's range and band overlap at ss_cold and ff_hot, the
detector's arm race and the comparator's held cases at ss_cold. f_high at ss_cold is 626.7 MHz on the
drawn line, which holds the specification's 600 MHz there with 4.5% to spare, short of the 5% that the
margin work aimed at. The passives crossings (ss_rclow, ff_rchigh) stay in the recorded run.

## Block figures

Schematic unless marked, block benches in bench/, at tt / ss_hot / ff_cold, outside CI. The line's rows
are `python3 bench/tuning.py --lock` at each corner (tt on commit 55daf26, ss_hot and ff_cold on
6b91388, which differ only in the ramp deck's reltol). The bias rows are bench/bias.py on commit
1f41ed6. The others were run on the commits named in the notes of each block, and the blocks have not
changed since.

| Block | Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| clkrx | ref duty cycle, 50% input | 49.92% | 49.89% | 50.00% | bench/clkrx.sp |
| clkrx | power at 500 MHz | 315 µW | 277 µW | 406 µW | bench/clkrx.sp |
| vcdl (extracted) | delay gain of each half at the 500 MHz lock point | 310, 318 ps/V | 390, 405 ps/V | 257, 267 ps/V | bench/tuning.py --lock |
| vcdl (extracted) | load on each control node, vc 0.4 to 1.4 V | 235 to 317 fF | 199 to 306 fF | 244 to 322 fF | bench/tuning.py --lock |
| bias | pump reference ip1, ip2, wide low and high | 5.00, 9.96 µA | 4.08, 8.11 µA | 6.07, 12.09 µA | bench/bias.py |
| cpump | up current at vc 0.9 V | 224 µA | 224 µA | 224 µA | bench/cpump.py |
| cpump | worst DC up/down mismatch, vc 0.4 to 1.4 V, both settings on the bias cell | 2.31% | 3.83% | 1.60% | bench/pump_budget.py, sign-off run of ef3d0ae |
| cpump | idle power at vc 0.9 V | 466 µW | not rerun | not rerun | a short deck of the cell alone |
| pfd | charge gain through zero error with its pump | −0.239 fC/ps | −0.246 fC/ps | −0.229 fC/ps | bench/pfd.py |
| wincmp | centring threshold (mcen) | 1.104 V | 1.047 V | 1.157 V | bench/wincmp.py |
| wincmp | trip points mlo, mhi | 0.499, 1.303 V | 0.475, 1.236 V | 0.523, 1.368 V | bench/wincmp.py |
| wincmp | ladder within 10 mV of its taps after a 20 ns supply ramp | 1.26 us | 1.61 us | 0.95 us | bench/wincmp.py --part powerup |
| lksamp | early and late window edges | −71, +61 ps | −111, +71 ps | −44, +54 ps | bench/lksamp.py |
| clkmon | trip after the last edge | 22.5 ns | 26.3 ns | 19.6 ns | bench/clkmon.py |

The pump's power at lock was 508 µW at tt before its dummy buffer took 6.7 µW more, against a 500 µW budget. The whole analog part stays inside the 5 mW row (4.93 mW at tt in band 3, the start-up's band). The
wincmp trip points of mlo and mhi at ss_hot and ff_cold come from sweeps before the centring comparator
was added; at tt they were swept again and agree within 1 mV.

## Open items

Every row of the specification is met at every corner in the run above, and every planted fault is
caught. signoff/pending, which CI prints, holds the items below:

- The pump's own budgets. Its small-signal gain and the gain's spread in the wide setting near the top
  of the window, the dummy's offset at 1.4 V, the lone-pulse mismatch at ss_hot (15.1%), the switch
  nodes' share (0.66 to 0.92 of WN against 0.1), the dummy follower's speed at ss_hot and its damping,
  the rate down from above the window, and the charge after a control-voltage move (20.9 to 54.6% off
  its own 10% target).
- The loop on transistors. Loop two's static error (8.3 to 21.1 ps against 5 ps), which the switch
  nodes' share against the line's kick on vc2 sets, band 3 at tt with vc2 0.141 V over 0.4 V, the
  model's rows still read at band 2 there, the 630 MHz margin at ss_cold (626.7 MHz), tapmatch at ff_hot
  (-9.6 ps) and the lightly damped pair at the ss_cold crossing (Q 0.82 by kicks, a 120 ns swing of the
  pfd1 error, the split at 92 ps).
- The small-signal rows on transistors. Q by kicks at ff_cold (0.788, 0.817 with the step halved, WN2
  6.0% off, not converged), no response one pole (14.6 to 26.4% of the step off it), the model's rates
  at tt and ff_cold (25.0 and 31.5% off) and its lock points (57 to 115 mV off) against their 20% and
  30 mV.
- The model against the transistors. Settling within 10% at tt and ff_cold (15.6 and 13.1%, inside the 20% row), the
  dummy follower's miss of the dip at the start of its step, the model's 2 MHz ripple at ff_cold (4.36
  ps against the transistors' 7.58 ps, 42.4% under; all three corners hold the row on transistors, 9.10,
  7.20 and 7.71 ps of rippled less quiet output offset, doc/notes/ripple-transistors.md), and the
  supply-jitter stretch target at tt (stretch rows gate nothing, doc/notes/stretch-rows.md).
- Parts not built yet. The third-order variant and its drawn line, and the drawn pump, detector and
  tap matching blocks, whose locked limits no configuration includes yet.
