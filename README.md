# sirdll

sirdll is the forwarded-clock receive DLL of a SKY130 die-to-die link. It takes a 400 to 600 MHz
differential forwarded clock, delays it by exactly one period through an eight-cell voltage-controlled
line and hands the link a clean, deskewed copy (clk_out) together with a divided clock for its
controller. It runs from 1.8 V ±5% between -40 and 125 °C. The loop is a second-order Butterworth DLL
after "Low Jitter Butterworth Delay-Locked Loops" (Section II): the line is split into two halves of
four cells, loop one aligns the line output with the reference and steers the first half through vc1,
and loop two aligns the output with the inverted midpoint and steers the second half through vc2.
With the node totals C1 = 2·C2 the loop has Q = 1/√2, so a disturbance of the second half below the
natural frequency is rejected at 40 dB per decade, and one of the first half at 20 dB per decade.

Every analog block is hand-written SPICE on the kit's transistors, resistors and MIM capacitors, one
block a file in cells/. The delay line is drawn by a short gdstk script (layout/vcdl.py), checked in
Magic and netgen, and simulated as extracted in every bench that holds it. The closed loop of all
twelve blocks starts on transistors from the start-up's own state (presets closed, so both control
voltages at vss) and locks at every corner. The pumps have two settings, after the dynamic
bandwidth-adjusting scheme of the same paper (Section IV): the controller doubles their reference
current until lock and drops it at lock. The controller is synthesisable SystemVerilog in rtl/, taken
through the stock OpenROAD flow on sky130hd by flow/run.sh, and its cocotb bench in tb/ closes it
around the edge-by-edge phase model in model/, which is fitted to the block benches and the extracted
line at each corner. doc/datasheet.md is the datasheet, and doc/design_review.rst holds the reviews of
the plan and of the first loop.

## Block diagram

```
 clk_p, clk_n
     |
  [clkrx] ref --+-----------------------------------------------+
     |          |                                               |
     |      [dcell x4] -- mid --+-- [dcell x4] -- out --+-------+-- [outbuf] -- clk_out (100 fF)
     |        ^ vc1             |     ^ vc2             |       |
     |        |            [tapmatch]  restoring pairs: refr, midr, outr
     |        |              midpoint inverter: midb   transmission gate: outm
     |        |                 |          |
     |   [cpump1] <- [pfd1] <- refr, outr          [lksamp] <- refr, outr, midr
     |    cfilt x4   [pfd2] <- midb, outm
     |   [cpump2] <-----'
     |    cfilt x1
     |
  [div8] clk_div --> [wincmp] (vc1, vc2)    [clkmon] (ref) --> miss
  [bias] beta multiplier, replica-inverter leg, wide leg --> pump and monitor currents
                  band[2:0], pre, arm, wide <-- controller (rtl/, on clk_div)
```

## Results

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

Each figure comes from the run named above the table, and its source column says what was simulated:
the extracted line with every other block as its schematic, the schematic of one block, the phase
model fitted to those benches, or the routed controller. The loop rows are measured in the band that
the start-up ends in at each corner (band 3 at tt, 1 at ss_hot and 5 at ff_cold at 500 MHz), on decks
that go on from the settled state of make locks. Every deck that rests on charges of a few fC runs
with ngspice's chgtol at 0.1 fC, and the convergence of each long transient under a halved step and
under reltol 1e-4 is recorded in doc/notes/convergence.md. The model's Q and fn rows and the rates
bench's loop numbers are taken at the fit's lock point nearest the window's centre.

SIGNOFF OPEN is the verdict of a run in which every item that failed is on signoff/pending, which CI
prints before the run. Those items are the pump's own budgets, loop two's static error, the kick
responses' distance from one pole and the model's rates and lock points against the transistors, each
with its figure and the runs behind it. The same list names what is missed outside the rows and the
parts not built yet. Stretch rows gate nothing. The flow rows sit in the tt column because the flow
bench runs once and times its slow and fast corners itself. The CPU that each bench takes is in
doc/notes/cpu.md.

## Set-up

A new user needs two commands, run from the repository root on a machine of the project's kind (the
sky130A kit under PDK_ROOT and `signoff` on the PATH):

- `make lock` runs the closed loop on transistors at the typical corner (the step from the presets
  beside the lock deck from the committed state), prints its figures and writes doc/plots/lock_tt.png
  with the model's run beside it.
- `make test` is the test command, which runs pytest on the measurement code, the model and the logic
  bench's checks, then `signoff run` whole on each configuration in signoff/.

Both run `make setup` first, so the packages and tools that the project imports are installed on a
fresh clone. The other targets are:

| Command | What it does |
|---|---|
| `make setup` | installs the Python packages that the project imports (numpy, scipy, matplotlib, pytest, cocotb, gdstk, klayout) with pip, and Debian's ngspice, Icarus Verilog or patch (apt-get, as root) only where that tool is not on the PATH; it takes a few seconds when everything is already there |
| `make layout` | draws the delay line into build/layout/vcdl.gds |
| `make implant` | checks the implant enclosure of the drawn line's diffusion and taps, nsd.5a and psd.5a (drc/implant.py with KLayout's Python module), which neither Magic's rules nor the kit's KLayout deck reports; pytest runs the same check on a fresh drawing |
| `make extract` | extracts the drawn line with Magic and adds the varactor wells' sidewall junctions (build/layout/vcdl.extracted.spice), the netlist that every bench of the line simulates |
| `make layout-plot` | writes doc/plots/vcdl_layout.png from the built GDS |
| `make fits` | fits the phase model at tt_cold, tt, ss_hot and ff_cold and writes model/fits/, which the logic bench closes around and the loop, model, dummy and ripple benches read (each refuses a fit older than the cells, top or layout; a change to the fit's own decks needs this run by hand) |
| `make locks` | runs the locked transistor loop for 200 cycles at tt, ss_hot and ff_cold, in the band that the start-up ends in, and commits every circuit node at its end to model/locks/, the settled state that the loop bench's lock and kicked decks go on from (the bench refuses a state made on another circuit or in another band; run after make fits or any change to the cells, top or layout) |
| `make logic` | the controller's cocotb bench around the committed fits, and its Icarus reset test |
| `make crossings` | each block's shortest bench at the four crossings of the ranges, outside CI; writes the table of doc/notes/crossings.md |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, into build/flow |
| `make coldstart CORNER=tt` | the whole start-up on transistors at tt, ss_hot or ff_cold, with the SystemVerilog controller in the deck through d_cosim, beside the model's run, outside CI |
| `make ripple-check CORNER=tt RIPPLE_HZ=2e6` | one supply-ripple point on transistors beside the model's, outside CI |
| `make convergence CORNER=tt SETTING=step` | the loop bench at one corner as signed off (SETTING=base), with the largest step halved (step) or with reltol 1e-4 (reltol), into build/convergence/loop/CORNER/SETTING; `make convergence-report` prints every figure's move against the base run |
| `make noise-step CORNER=tt` | the random-jitter estimate at the model bench's kick step and at half of it, side by side |

`bash .ci/run` is what CI runs on a clean clone. It gives pip and matplotlib a writable home, runs
`make setup`, checks that ngspice, iverilog, patch, signoff and make are on the PATH and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command, on the PATH; the project does not ship it. It runs
the project's benches at the typical, slow-hot and fast-cold corners (and, where a row says so, at the
crossings of temperature and supply) and holds every figure to the specification's limits
(signoff/sirdll.limits.toml and, for the drawn line alone, signoff/vcdl.limits.toml, locked copies that
are never edited). signoff/vcdl.toml also runs Magic's and KLayout's DRC, the netgen LVS and the
extraction of the line. The implant enclosure rules nsd.5a and psd.5a are in neither DRC, so the
project's own check, drc/implant.py, runs them on the drawn line under pytest. The last line that
`signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every item that failed is on the pending list, signoff/pending, which also names each part of the
specification that is not built yet. The locked files of the third-order variant and of the pump,
detector and tap matching blocks are copied into signoff/ as well, and no configuration includes them
yet, so they judge nothing.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE with the reason for each size beside the device; vcdl.spice is the drawn line's schematic, eight delay cells |
| top/ | the analog top (sirdll.spice), instances and filter units only |
| layout/ | the gdstk script of the delay line and the repair of Magic's extraction |
| drc/ | the implant enclosure check of the drawn line (nsd.5a, psd.5a), which the kit's DRC decks leave out |
| bench/ | benches: ngspice decks and the command benches run by signoff; bench/behavioural/ holds the stand-ins |
| sim/ | Python shared by the benches: ngspice runs, netlist assembly, measurement code, the closed-loop deck and the start-up's band (closedloop.py) and each block's decks and measures; no bench loads another |
| model/ | the edge-by-edge phase model, its fit benches, the random-jitter estimate and the committed fits |
| rtl/, tb/ | the controller in SystemVerilog, its cocotb bench closed around the model and its Icarus reset test |
| sizing/ | gm/ID and inverter-delay sweeps out of ngspice and the tables they write |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| flow/ | the OpenROAD flow's configuration, constraints and script for the controller |
| doc/ | datasheet, design review, design notes, plots and the scripts that write them |
| tests/ | pytest for the measurement code; tests/cases, tests/fixtures, tests/faults |
