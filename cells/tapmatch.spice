.subckt tapmatch ref mid out refr midr midb outm outr vddl vss

* REF PAIR
xnra ra ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold, less slope error
xpra ra ref vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1:1 with xnra
xnrb refr ra vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second stage, 2:1 for equal edges
xprb refr ra vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2:1, invdelay table

* MID PAIR
xnma ma mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the ref pair
xpma ma mid vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the ref pair
xnmb midr ma vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the ref pair
xpmb midr ma vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal to the ref pair

* OUT PAIR
xnoa oa out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the ref pair
xpoa oa out vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the ref pair
xnob outr oa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the ref pair
xpob outr oa vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal to the ref pair

* MIDPOINT INVERTER
* A high threshold makes it switch on the upper part of the falling mid edge, which the
* varactors do not slow. Its load is a MOS gate, because a MIM load moved with the capacitor
* corner alone and the gate path has no MIM to follow it.
xnmi mi mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak pull-down, high threshold
xpmi mi mid vddl vddl sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ threshold above mid-rail; 3.36 drifted 16 ps from ff_cold to ff_hot
xcmi vss mi vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1.1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ inverts earlier when hot, so the path slows with the gate path

* MIDB PAIR
xnba ba mi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the ref pair
xpba ba mi vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the ref pair
xnbb midb ba vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the ref pair
xpbb midb ba vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal to the ref pair

* TRANSMISSION GATE
xntg out vddl ot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, minimum width
xptg out vss ot vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for a flat on-resistance

* OUTM PAIR
xnca ca ot vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the ref pair
xpca ca ot vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the ref pair
xncb outm ca vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the ref pair
xpcb outm ca vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal to the ref pair
xcca vss ca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim that centres the match over the corners

cwmi mi vss 0.5f $ wire load
cwot ot vss 0.5f $ wire load
.ends tapmatch
