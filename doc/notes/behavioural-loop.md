# Behavioural loop

The behavioural cells in bench/behavioural stand in for the twelve transistor cells. Each file holds one subcircuit with the transistor cell's name and port list, so the analog top runs with any mix of the two. The cells are built from B-sources and capacitors, with XSPICE flops behind adc and dac bridges where a cell holds state. Every output is pulled up and down by B-sources from the cell's own supply, so supply current flows as in a real cell and logic levels follow the corner's supply.

## Cell models

| Cell | Model | Main numbers |
|---|---|---|
| clkrx | tanh differential stage and restoring inverter | 10 fF a leg, 150 uA static |
| dcell | two inverters charging 10 fF, conductance set by the delay law | 115 ps + 48 ps a band step + 80 ps/V above 0.4 V, 50 fF on vc |
| tapmatch | equal stages of 15 ps time constant, the transmission gate a non-inverting stage | inverter and gate paths equal by construction |
| pfd | two flops, an AND gate in the reset path, an enable flop for arm | 150 ps pulses at lock |
| cpump | square-law reference diode, 240 uA each way, preset of 1 mS to vss | 240 uA flows from vdd at all times |
| cfilt | capacitor | 0.2 pF |
| bias | current sinks | 24 uA on ip1 and ip2, 5 uA on imon, 40 uA static |
| div8 | XSPICE frequency divider | 60 ps clock to output |
| wincmp | six flops on the rising edge of clk | mean 1.3 and 0.5 V, each 1.4 and 0.4 V |
| lksamp | flops with 60 ps digital delays | lock window 60 ps each side |
| clkmon | mirrored imon into 110 fF, discharged on every ref edge | trips about 20 ns after the last edge |
| outbuf | two stages, 100 ohm output | about 10 ps into 100 fF |

Inputs carry 2 fF of gate load, 4 fF on tapmatch's mid and out and 5 fF on the wincmp control inputs. The dcell's output capacitor is 8 fF so that a node in the line holds 10 fF with the next cell's gate.

Some points matter when these cells are mixed with transistor cells:

- The pump current is held at 240 uA whenever its reference diode carries more than a few microamps. A transistor bias with another reference value can therefore be swapped in, and a bias that does not start stops the pump.
- The bridges see a crossing only at the next time point, so the step limit bounds the timing error of pfd and lksamp. We run at 2 ps. At 5 ps the loop check still gave 1.5 ps of error peak to peak (build/behavioural/loop_tt_5ps). bench/loop.py with all twelve stand-ins and a 10 ps step locked at tt, but with 7.9 ps peak to peak against the 10 ps lock limit (build/behavioural/lead_loop_tt). Runs with these cells must therefore set a maximum step of 5 ps or less.
- The varactor load is a 50 fF capacitor from vc to vss in each dcell, so the node totals come to 0.805 pF and 0.405 pF with the filter units of the top.

## Loop check

bench/behavioural/loop_check.py assembles top/sirdll.spice with all twelve cells. The clock is differential at 500 MHz with 0.9 V common mode, 0.2 V a leg and 50 ps edges, behind 50 ohm. Band 2, pre and arm come from PWL sources through sky130_fd_sc_hd__buf_2 on a supply of their own, and clk_out carries 100 fF. A first run times one edge through the line at vc 0.5 and 0.7 V, and vc1 and vc2 start (by .ic) where the line is 200 ps shorter than the period. arm rises at 4 ns and the run lasts 150 cycles. The figures come from sim/measure.py over the last 32 cycles.

| Corner | Locked | Static error (ps) | Error p-p (ps) | vc1 (V) | vc2 (V) | Settling (ns) | Power (mW) | Run folder |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.77 | 0.53 | 0.757 | 0.759 | 24.1 | 2.05 | build/behavioural/loop_tt_2ps |
| ss_hot | 1 | 0.27 | 0.64 | 0.755 | 0.759 | 22.1 | 1.92 | build/behavioural/loop_ss_hot_2ps |
| ff_cold | 1 | 0.15 | 0.75 | 0.755 | 0.759 | 22.1 | 2.19 | build/behavioural/loop_ff_cold_2ps |

The vc columns give the middle of each voltage's range over the last 32 cycles, which spanned at most 2 mV. The static error moved from 0.08 ps to 0.77 ps at tt between two runs that differed only in clkmon, so the bridges' sampling leaves about 1 ps of noise in this figure. The first compared edge after arm has an error of -207 ps at every corner. Settling is the time after arm at which the error last lies more than 10% of that step from its final value.

The settling agrees with a per-cycle model of the two loops. The line run gives 336 ps/V for a half, so the gains Ip K / C are 0.100 a cycle for loop one and 0.199 for loop two (WN1 5.0e7 and WN2 1.0e8 rad/s, fn 11.2 MHz, Q 0.709). From the same 200 ps start, the last error of that model outside the 10% band is its 11th. The detector ignores the first reference edge after arm, which adds one cycle, so the model predicts 22 ns against the bench's 22 to 24 ns. The bench samples once a cycle, so the figure moves in steps of 2 ns.

The ss_hot and ff_cold runs were made before the clkmon mirror lost most of its linear leak term. clkmon does not enter the loop, and miss stayed low in every run. Only the supply and the kit buffers change between corners, because the behavioural cells carry no process or temperature dependence. The corner runs therefore check the deck and the measurement, not the design. The power figure is made up of the cells' placeholder currents, mostly the two pumps (0.43 mW each) and clkrx (0.27 mW), and says nothing about the transistor cells.

## Cell check

`loop_check.py --cells` runs the cells that the closed loop does not exercise on their own and compares each figure with the numbers the loop is built on. At tt (build/behavioural/cells_tt_2ps) every check passed.

| Check | Result |
|---|---|
| pfd pulse at lock | 150 ps |
| pfd, feedback 100 ps late and early | up minus dn 98.6 ps and -101.4 ps |
| pfd, first pulse after arm | dn, at the first feedback edge |
| lksamp, outr 100 ps late, 100 ps early, 30 ps either side | late, early, neither |
| cpump, up and dn held | +240 uA and -240 uA into vc at 0.9 V |
| clkmon, 400 MHz running | never trips |
| clkmon, clock stopped high and low | trips after 20.1 ns and 18.9 ns |
| div8 | 16 ns period |
| wincmp, both inputs ramped from 0.2 to 1.6 V | 42 flags sampled, none wrong |
| dcell at band 0, 2, 7 and vc 0.4, 1.4 V | within 0.4 ps of the delay law (115.1 to 531.4 ps) |

The 1.4 ps difference between the two pfd cases is within the sampling error of the bridges at the 2 ps step.
