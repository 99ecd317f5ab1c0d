# sirdll

sirdll is the forwarded-clock receive DLL of a SKY130 die-to-die link. It takes a 400 to 600 MHz
differential forwarded clock, delays it by exactly one period through an eight-cell voltage-controlled
line and hands the link a clean, deskewed copy (clk_out) together with a divided clock for its
controller. It runs from 1.8 V ±5% between -40 and 125 °C. The loop is a second-order Butterworth DLL
after "Low Jitter Butterworth Delay-Locked Loops" (Section II): the line is split into two halves of
four cells, loop one aligns the line output with the reference and steers the first half through vc1,
and loop two aligns the output with the inverted midpoint and steers the second half through vc2.
With the node totals C1 = 2·C2 the loop has Q = 1/√2, so a line disturbance below the natural
frequency is rejected at 40 dB per decade.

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
     |    cfilt x5   [pfd2] <- midb, outm
     |   [cpump2] <-----'
     |    cfilt x2
     |
  [div8] clk_div --> [wincmp] (vc1, vc2)    [clkmon] (ref) --> miss
  [bias] beta multiplier, replica-inverter leg, wide leg --> pump and monitor currents
                  band[2:0], pre, arm, wide <-- controller (rtl/, on clk_div)
```

## Results

<!-- results table: written by doc/results_table.py; do not edit by hand -->
Figures of the sign-off run of commit e13cf5b (signoff run signoff/sirdll.toml and signoff/vcdl.toml, from .ci/run on a clean clone, 2026-12-21, 37.5 minutes on 8 cores). A corner column of '-' means the row was not measured in that run.

| Row | Limit | tt | ss_hot | ff_cold | Unit | Source |
|---|---|---|---|---|---|---|
| Closed loop on transistors reaches and holds lock at 500 MHz, typical corner | at least 1 | 1 | - | - |  | extracted line, other blocks schematic |
| Closed loop on transistors reaches and holds lock at 500 MHz | at least 1 | 1 | 1 | 1 |  | extracted line, other blocks schematic |
| Static phase error at loop one's detector inputs, locked at 500 MHz | at most 50 | 4.535 | 14.02 | 1.375 | ps | extracted line, other blocks schematic |
| Supply power of the analog blocks, locked at 500 MHz | at most 5 | 4.823 | - | - | mW | extracted line, other blocks schematic |
| Model against transistors, settling time of the same phase step | at most 20 | 14.81 | 1.21 | 18.63 | % | model against transistors, extracted line |
| Lowest reference frequency at which some band reaches one period of delay | at most 400 | 278.8 | 201 | 383.7 | MHz | extracted line, other blocks schematic |
| Highest reference frequency at which some band reaches one period of delay | at least 600 | 860.4 | 690.5 | 1060 | MHz | extracted line, other blocks schematic |
| Least overlap of adjacent bands, as a share of the control range | at least 10 | 37.3 | 22.92 | 47.11 | % | extracted line, other blocks schematic |
| Output duty cycle for a 50% input with 50 ps edges, under mismatch | 47 to 53 | 47.52 to 52.04 (20 samples) | - | - | % | extracted line, other blocks schematic |
| Output duty cycle for a 50% input with 50 ps edges, nominal devices | 47 to 53 | 50.48 | 50.62 | 50.84 | % | extracted line, other blocks schematic |
| Butterworth quality factor at 500 MHz, sqrt(WN1/WN2) | 0.6 to 0.85 | 0.6981 | 0.7061 | 0.7381 |  | model fitted on the extracted line |
| Natural frequency at 500 MHz, sqrt(WN1*WN2)/2pi | 5 to 20 | 8.638 | 9.314 | 8.536 | MHz | model fitted on the extracted line |
| Line-induced random jitter, 10 kHz to 250 MHz, noiseless reference (estimate from .noise) | at most 3 | 0.5001 | 0.5919 | 0.5388 | ps | model fitted on the extracted line |
| Line-induced random jitter, stretch target (estimate from .noise) | at most 2 (stretch) | 0.5001 | 0.5919 | 0.5388 | ps | model fitted on the extracted line |
| Jitter for a 20 mV peak-to-peak 2 MHz sine on the line supply | at most 10 | 7.314 | 4.601 | 5.653 | ps | model fitted on the extracted line |
| Supply-induced jitter, stretch target | at most 6 (stretch) | 7.314 | 4.601 | 5.653 | ps | model fitted on the extracted line |
| Reset to lock flag with band search, worst of 400, 500 and 600 MHz | at most 2 | 0.88 | 0.64 | 1.24 | us | model fitted on the extracted line |
| Failed checks of the self-checking logic bench closed around the model | at most 0 | 0 | - | - |  | logic bench around the model |
| Cases run by the logic bench | at least 6 | 17 | - | - |  | logic bench around the model |
| A clock outside every band is flagged | at least 1 | 1 | - | - |  | logic bench around the model |
| Outputs unknown after reset in Icarus | at most 0 | 0 | - | - |  | logic bench around the model |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 1.052 | - | - | ns | routed controller, OpenROAD on sky130hd |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.149 | - | - | ns | routed controller, OpenROAD on sky130hd |
| Router violations of the routed logic | at most 0 | 0 | - | - |  | routed controller, OpenROAD on sky130hd |
| Antenna violations of the routed logic | at most 0 | 0 | - | - |  | routed controller, OpenROAD on sky130hd |
| Highest reference frequency at which some band of the extracted line reaches one period of delay | at least 600 | 860.4 | 690.5 | 1060 | MHz | extracted line |

Rows of the project's own configurations, in the same run (crossings reached with `at`).

| Row | Limit | Where: figure | Unit | Source |
|---|---|---|---|---|
| Butterworth quality factor at 500 MHz, sqrt(WN1/WN2), loop numbers alone | 0.6 to 0.85 | tt: 0.6981, ss_hot: 0.7061, ff_cold: 0.7381 |  | model fitted on the extracted line |
| Natural frequency at 500 MHz, sqrt(WN1*WN2)/2pi, loop numbers alone | 5 to 20 | tt: 8.638, ss_hot: 9.314, ff_cold: 8.536 | MHz | model fitted on the extracted line |
| Pump one from 100 mV above the supply with a 200 ps late feedback edge, wide setting: supply less vc after 16 cycles | at least 150 | tt: 402.9, ss_hot: 335.7, ff_cold: 491.4 | mV | schematic |
| Pump one from 100 mV above the supply, wide setting: charge of the first four cycles as a share of Ip times the 200 ps error | at least 0.4 | tt: 0.5675, ss_hot: 0.7123, ff_cold: 0.4608 |  | schematic |
| Highest reference frequency at which some band reaches one period of delay, slow and cold | at least 600 | ss_cold: 626.7 | MHz | extracted line, other blocks schematic |
| Least overlap of adjacent bands, as a share of the control range, slow and cold | at least 10 | ss_cold: 25.95 | % | extracted line, other blocks schematic |
| Lowest reference frequency at which some band reaches one period of delay, fast and hot | at most 400 | ff_hot: 338.7 | MHz | extracted line, other blocks schematic |
| Least overlap of adjacent bands, as a share of the control range, fast and hot | at least 10 | ff_hot: 49.01 | % | extracted line, other blocks schematic |
| Arm race cases of the detector (lags 0, 10, 20 and -20 ps) whose first pulses fail their checks | at most 0 | tt: 0, ss_hot: 0, ff_cold: 0 |  | schematic |
| Worst first pulse after arm against the steady one, same race cases | at most 10 | tt: 2.33, ss_hot: 3.72, ff_cold: 1.51 | ps | schematic |
| Arm race cases of the detector whose first pulses fail their checks, ss_cold crossing | at most 0 | ss_cold: 0 |  | schematic |
| Worst first pulse after arm against the steady one, ss_cold crossing | at most 10 | ss_cold: 3.61 | ps | schematic |
| Held pairs of vc1 and vc2 (17, scaled with vdd) on which a window comparator output is wrong | at most 0 | tt: 0, ss_hot: 0, ff_cold: 0 |  | schematic |
| Held pairs of vc1 and vc2 on which a window comparator output is wrong, ss_cold crossing | at most 0 | ss_cold: 0 |  | schematic |
| Highest reference frequency at which some band of the extracted line reaches one period of delay, slow and cold | at least 600 | ss_cold: 626.7 | MHz | extracted line |
<!-- end of results table -->

Both configurations ended SIGNOFF PASS, and the whole of .ci/run took 37.5 minutes on 8 cores. Every
row is met at every corner it is judged at, the crossing rows included, all four planted faults of
signoff/sirdll.toml are caught (and the drawn line's own), and the flow rows sit in the tt column
because the flow bench runs once and times its slow and fast corners itself. The supply-jitter stretch
target (6 ps) is missed at tt with 7.31 ps; stretch rows gate nothing (doc/notes/stretch-rows.md). The
duty cycle under mismatch reaches 47.52%, 0.5% inside its row. signoff/pending, which CI prints, lists
what is still missed outside the rows, each with its figure: block targets of the pump, the 630 MHz
margin at ss_cold, tapmatch at ff_hot and the tt lock point on a band boundary; the model against the
transistors on settling within 10%, on the small-signal rates (the transistor loop's own Q is 1.10 at
ff_cold) and on 2 MHz supply ripple at ss_hot and ff_cold; and the parts not built yet (the
third-order variant and the drawn pump, detector and tap matching blocks).

## Set-up

On a fresh machine of the project's kind (ngspice, the sky130A kit under PDK_ROOT and `signoff` on
the PATH), from the repository root:

| Command | What it does |
|---|---|
| `make layout` | draws the delay line into build/layout/vcdl.gds |
| `make extract` | extracts the drawn line with Magic and adds the varactor wells' sidewall junctions (build/layout/vcdl.extracted.spice), the netlist that every bench of the line simulates |
| `make layout-plot` | writes doc/plots/vcdl_layout.png from the built GDS |
| `make lock` | runs the closed transistor loop at the typical corner from the presets, prints its figures and writes doc/plots/lock_tt.png with the model's run beside it |
| `make test` | the test command: pytest on the measurement code, the model and the logic bench's checks, then `signoff run` whole on each configuration in signoff/ |
| `make fits` | fits the phase model at tt_cold, tt, ss_hot and ff_cold and writes model/fits/, which the logic bench closes around |
| `make logic` | the controller's cocotb bench around the committed fits, and its Icarus reset test |
| `make crossings` | each block's shortest bench at the four crossings of the ranges, outside CI; writes the table of doc/notes/crossings.md |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, into build/flow |
| `make coldstart CORNER=tt` | the whole start-up on transistors at tt, ss_hot or ff_cold, with the SystemVerilog controller in the deck through d_cosim, beside the model's run, outside CI |
| `make ripple-check CORNER=tt RIPPLE_HZ=2e6` | one supply-ripple point on transistors beside the model's, outside CI |
| `make smallsignal CORNER=tt` | a 20 fC kick on each control node of the locked transistor loop, with the unkicked run subtracted, beside the model's response, outside CI |

`bash .ci/run` installs the Python packages the project imports (numpy, scipy, matplotlib, pytest, cocotb, gdstk),
falls back to Debian's ngspice and Icarus Verilog where the machine has none, and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command, on the PATH; the project does not ship it. It runs
the project's benches at the typical, slow-hot and fast-cold corners (and, where a row says so, at the
crossings of temperature and supply) and holds every figure to the specification's limits
(signoff/sirdll.limits.toml and, for the drawn line alone, signoff/vcdl.limits.toml, locked copies that
are never edited). signoff/vcdl.toml also runs Magic's and KLayout's DRC, the netgen LVS and the
extraction of the line. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every item that failed is on the pending list, signoff/pending,
which also names each part of the specification that is not built yet. The locked files of the
third-order variant and of the pump, detector and tap matching blocks are copied into signoff/ as well,
and no configuration includes them yet, so they judge nothing.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE with the reason for each size beside the device; vcdl.spice is the drawn line's schematic, eight delay cells |
| top/ | the analog top (sirdll.spice), instances and filter units only |
| layout/ | the gdstk script of the delay line and the repair of Magic's extraction |
| bench/ | benches: ngspice decks and the command benches run by signoff; bench/behavioural/ holds the stand-ins |
| sim/ | Python shared by the benches: ngspice runs, netlist assembly, measurement code |
| model/ | the edge-by-edge phase model, its fit benches, the random-jitter estimate and the committed fits |
| rtl/, tb/ | the controller in SystemVerilog, its cocotb bench closed around the model and its Icarus reset test |
| sizing/ | gm/ID and inverter-delay sweeps out of ngspice and the tables they write |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| flow/ | the OpenROAD flow's configuration, constraints and script for the controller |
| doc/ | datasheet, design review, design notes, plots and the scripts that write them |
| tests/ | pytest for the measurement code; tests/cases, tests/fixtures, tests/faults |
