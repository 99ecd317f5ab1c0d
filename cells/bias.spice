.subckt bias ip1 ip2 imon wide vdd vss

* BETA MULTIPLIER
xnref ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for output matching
xnmul pg ng rs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times xnref
xpref ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unity mirror
xpmul pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unity mirror
cwng ng vss 2f $ wire load
cwpg pg vss 2f $ wire load

* DEGENERATION
* Eight copies of the delay inverter's NMOS, held on, in series with a poly
* resistor. The stack makes the current rise with the inverter's drive, and the
* resistor trims that rise to match the fall of the line's gain over corners.
xrpoly rs rm vss sky130_fd_pr__res_xhigh_po_0p35 l=1.2 $ sets the tracking slope
xnrep1 rm vdd rep1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay inverter NMOS
xnrep2 rep1 vdd rep2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnrep1
xnrep3 rep2 vdd rep3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnrep1
xnrep4 rep3 vdd rep4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnrep1
xnrep5 rep4 vdd rep5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnrep1
xnrep6 rep5 vdd rep6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnrep1
xnrep7 rep6 vdd rep7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnrep1
xnrep8 rep7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnrep1

* START-UP
* xpstart lifts start while no current flows, and xnkick then pulls pg low.
xpstart start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, about 1 uA
xnstart start ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides xpstart when running
xnkick pg start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, no leakage into pg

* OUTPUTS
xnip1 ip1 ng vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.4756 as=0.4756 pd=3.86 ps=3.86 $ 5 uA at tt
xnip2 ip2 ng vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.4756 as=0.4756 pd=3.86 ps=3.86 $ 5 uA at tt
xnimon imon ng vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.4756 as=0.4756 pd=3.86 ps=3.86 $ 5 uA at tt

* WIDE SETTING
* A second, equal leg on each pump reference doubles both pump currents while wide is
* high. WN1 and WN2 double together, so Q stays and fn doubles.
xnsw1 ip1 wide w1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, about 10 mV at 5 uA
xnip1w w1 ng vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.4756 as=0.4756 pd=3.86 ps=3.86 $ as xnip1
xnsw2 ip2 wide w2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnsw1
xnip2w w2 ng vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.4756 as=0.4756 pd=3.86 ps=3.86 $ as xnip2
cww1 w1 vss 1f $ wire load
cww2 w2 vss 1f $ wire load

.ends bias
