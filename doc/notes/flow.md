# Controller through the OpenROAD flow

The controller (rtl/, top module sirdll_ctrl) is taken through the stock OpenROAD flow on sky130hd by one script, flow/run.sh. It runs synthesis with the slang front end, floorplan, placement, clock tree synthesis, global and detailed routing and the flow's final report on OpenRCX parasitics. Every result, log, report and object of the run is written under build/flow, which the script empties first, and nothing is written into the flow's own installation. `make flow` runs the script, and the bench `flow` runs it and prints the four figures that the flow rows judge.

| File | Holds |
|---|---|
| flow/config.mk | the flow's design configuration |
| flow/sirdll_ctrl.sdc | clock, derates, drivers, loads and port budgets |
| flow/post_cts.tcl | timing repair once the clock tree is built |
| flow/padding.tcl | the tie cell's placement padding, before each legalisation |
| flow/corners.tcl | each corner's worst setup and hold slack, after the final report |
| flow/run.sh | the run, on 2 threads |
| bench/flow.py | the bench command, which reads the run's reports |

## Constraints

The controller runs on clk_div, which is at most 75 MHz (13.3 ns) with a 600 MHz reference. We constrain it at 10 ns, so every path keeps a quarter of the period in hand.

| Setting | Value |
|---|---|
| clk_div period | 10 ns |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| derate | 0.95 early and 1.05 late, on cell and net delays |
| input delay (wincmp, lksamp, rst_n, register port) | 3.0 ns max, 0.2 ns min |
| output delay (every output) | 3.0 ns max, 0.0 ns min |
| input driver | sky130_fd_sc_hd__buf_2 |
| output load | 10 fF, a kit buffer's input and its wire into the analog block |

The comparator outputs, the released reset and the register port all change on clk_div, and the outputs are read on clk_div or drive kit buffers into the analog blocks. The port delays therefore count from the mean clock arrival at the registers (at_mean_arrival of the sign-off SDC helper), which is the plain clock before the tree and a reference pin after it. Note that reg_rdata follows reg_addr without a register, so the read path has to fit between the two budgets.

clkmon's miss is asynchronous. It clears the core while clk_div is stopped and is released through the two-register synchroniser, so it gets a 5 ns bound on its path (set_max_delay with -ignore_clock_latency) and no hold check. It also gets an input delay of 0 on clk_div, which only anchors the bound and keeps check_setup clean.

## Flow settings

- CORNERS = slow fast. Fast is ff_n40C_1v95, 0.06 V above the highest supply at -40 °C. The kit has no view at 125 °C, so slow is ss_100C_1v60, its hottest slow view, and we take its supply 0.11 V below the lowest to cover the last 25 °C. Synthesis maps on the platform's typical view.
- Repair works to SETUP_SLACK_MARGIN and HOLD_SLACK_MARGIN of 0.1 ns, with TNS_END_PERCENT 100.
- SKIP_CTS_REPAIR_TIMING = 1. The hook after the tree sets clock_tree_built, reads the SDC again so that the port budgets take their reference pin, then runs repair_timing_helper and detailed_placement. The flow unsets SDC_FILE before that stage, so the hook takes the path from SIRDLL_SDC.
- conb_1 gets one site of padding on each side before every legalisation (detailed placement, post-placement repair, CTS and global route), because it breaks npc.2 beside some cells.
- CORE_UTILIZATION 55 with a square core, a 2 um margin and PLACE_DENSITY 0.65. This gives an 80 by 80 um die.
- The stock final report gives only the worst slack of both corners, and report_worst_slack in this OpenROAD has no corner option (corners are scenes). flow/corners.tcl therefore writes 6_corners.rpt from sta::worst_slack_scene, one `corner` line followed by the max and min worst slack for each corner, with each corner's path summary below.

## Figures

Run: `signoff sim signoff/sirdll.toml flow` on the tree of the commit that adds the flow, 2 threads.

| Figure | slow | fast | Printed | Row |
|---|---|---|---|---|
| worst setup slack, 5% derate | 1.052 ns | 2.875 ns | setup_slack_ns = 1.052 | at least 0 |
| worst hold slack, 5% derate | 0.149 ns | 0.158 ns | hold_slack_ns = 0.149 | at least 0 |
| detailed router violations | | | route_violations = 0 | at most 0 |
| antenna violations (nets) | | | antenna_violations = 0 | at most 0 |

The worst setup path is reg_addr[1] to reg_rdata[2] through the read multiplexer at the slow corner. The worst hold check is the removal of rst_n at registers.loss_count[0], also at the slow corner, because the input budget counts from the mean arrival and the slow tree is the longest. Without the derate the same layout gives 1.183 ns and 0.271 ns at the slow corner, so the derate is in force in the final timing.

| Result | Value |
|---|---|
| cells after synthesis | 322, with 57 registers (52 dfrtp, 5 dfstp) |
| latches, yosys check problems | 0, 0 |
| cell area | 3,999 um², 72% of the core after routing |
| router iterations | 141, 117, 138 and then 0 violations |
| slew, capacitance and fanout violations | 0 |
| wall time of the flow | 123 s, and 125 s in an earlier run of the same tree (103 s in the flow's steps, 59 s of it detailed routing) |

The only warning from the design is RSZ-0104 on a dangling net, which is the unused sum output of a half adder that synthesis left. The flow shows no latch, no multiple driver and no unconstrained path in the RTL.

## The bench

bench/flow.py runs flow/run.sh with its output in build/flow/flow.log, then reads the run. `python3 bench/flow.py build/flow` reads a finished run without running the flow again.

- setup_slack_ns and hold_slack_ns are the lower of the slow and fast corners' max and min slack in reports/sky130hd/sirdll_ctrl/base/6_corners.rpt.
- route_violations is the last DRT-0199 count in logs/sky130hd/sirdll_ctrl/base/5_2_route.log, and must be followed by the router's DRT-0198 end line.
- antenna_violations is the last ANT-0002 net count in the same log, from check_antennas at the end of the route step.

A missing report, a missing corner or count, an INF slack or a line it cannot read gives no figure for that name, a reason on stderr and a non-zero exit. A flow that stops gives no figure at all. The readers are tested in tests/test_flow.py on excerpts in tests/cases/flow.

## Limits of the figures

- The final report extracts one nominal set of parasitics with OpenRCX and uses it at both corners, so the slack has no RC spread between slow and fast.
- The flow's `make lvs` fails as installed, so the routed block has no LVS here, and its GDS stays in build/flow.

## Attempts

- The first run used CORE_UTILIZATION 40, a 93 um die. It routed clean after four iterations (78, 32, 45 and 0 violations) with 0.972 ns setup and 0.133 ns hold slack, with the SDC before the miss input delay. check_setup then warned that miss had no input delay, which the anchoring input delay mended.
- A run at 65% with PLACE_DENSITY 0.75 also routed clean on a 74 um die (272, 107, 99 and 0 violations), with 0.891 ns setup and 0.139 ns hold slack. We keep 55% to leave the router some room when the RTL grows.
