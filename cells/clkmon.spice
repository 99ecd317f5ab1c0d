.subckt clkmon ref imon miss vdd vss

* RAMP CURRENT
xpdio imon imon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, about 0.2 V overdrive at 5 uA
xpmir ramp imon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror
cwimon imon vss 1f $ wire load

* RAMP CAPACITOR
* 5 uA into about 104 fF reaches the detector threshold in about 20 ns, inside 50 ns at 3.5 uA and far beyond 1.25 ns at 7 uA.
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 $ about 104 fF
cwramp ramp vss 1f $ wire load

* EDGE DELAY CHAIN
xpe1 rb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on ref
xne1 rb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xpe2 r rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
xne2 r rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xpe3 d1b r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets pulse width
xne3 d1b r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets pulse width
xpe4 d2 d1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets pulse width
xne4 d2 d1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets pulse width
xpe5 d3b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets pulse width
xne5 d3b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets pulse width
cwrb rb vss 1f $ wire load
cwr r vss 1f $ wire load
cwd1b d1b vss 0.5f $ wire load
cwd2 d2 vss 1f $ wire load
cwd3b d3b vss 1f $ wire load

* EDGE RESET
* Each series pair conducts only between one ref edge and the end of the delay chain, so a stopped clock leaves both open.
xnra ramp r ra vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rising edge
xnrb ra d3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rising edge
xnfa ramp rb fa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falling edge
xnfb fa d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falling edge
cwra ra vss 0.5f $ wire load
cwfa fa vss 0.5f $ wire load

* DETECTOR
xpt missb ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ threshold near vdd/2
xnt missb ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold near vdd/2
xpo miss missb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the controller
xno miss missb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the controller
cwmissb missb vss 0.5f $ wire load
cwmiss miss vss 1.5f $ wire load

.ends clkmon
