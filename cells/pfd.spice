.subckt pfd ref fb arm up dn vdd vss

* REFERENCE SIDE
* Precharged flop with D tied high, clocked by refg. refset charges while refg is
* low, refeval falls on the rising edge and refq keeps the state through the low
* phase. Only the clock is gated by enb, so the set node is already precharged
* when the first feedback edge releases this side.
xprefset1 refs1 refg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge while input low
xprefset2 refs2 rst refs1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ open during reset
xprefset3 refset vss refs2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, matches xpfbset3
xnrefset1 refset rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the set node against the latch load
xnrefset2 refset vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, matches xnfbset2
xprefeval1 refeval refg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
xprefeval2 refeval refset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores eval on reset
xnrefeval1 refeval refg refm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack, double width
xnrefeval2 refm refset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack, double width
xprefq1 refq refeval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the state
xnrefq1 refq refg refn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down
xnrefq2 refn refeval vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down
xnrefq3 refq rst vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ reset, clears refq with ref low
xnrefq4 refq eng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold
xnrefload vss refq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equals xnoai6 on fbq
xprefload vdd refq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equals xpoai6 on fbq
xnrefout1 refqb refq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xprefout1 refqb refq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnrefout2 up refqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one pump input
xprefout2 up refqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives one pump input

* REFERENCE CLOCK GATE
* The flop's clock runs through eight inverters more than the arm latch's view of ref,
* so the latch has settled before the edge it decided on reaches the gate. The feedback
* side repeats the chain to keep the two paths equal. Four inverters were enough at tt,
* but at ss_cold with both edges together the latch took about 360 ps after fb to settle,
* and the reference edge reached the gate first and was counted late.
xnrefb refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow fall, sets where the arm latch decides
xprefb refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice xnrefb
xnrefbi refbi refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xprefbi refbi refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnrefbj refbj refbi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xprefbj refbj refbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnrefbk refbk refbj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xprefbk refbk refbj vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnrefbl refbl refbk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xprefbl refbl refbk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnrefbm refbm refbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xprefbm refbm refbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnrefbn refbn refbm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xprefbn refbn refbm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnrefbo refbo refbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xprefbo refbo refbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnrefbd refbd refbo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the gate and the arm latch
xprefbd refbd refbo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice xnrefbd
xprefg1 refgp eng vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR pull-up, enable side
xprefg2 refg refbd refgp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR pull-up, clock side
xnrefg1 refg refbd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down
xnrefg2 refg eng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the clock low
xnrefdum vss ref vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ equals xnoai1 on fb
xprefdum vdd ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equals xpoai3 on fb
xnsetdum vss refset vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ equals xnoai2 on fbset
xpsetdum vdd refset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equals xpoai4 on fbset
cwrefg refg vss 1f $ wire load
cwrefbd refbd vss 1f $ wire load

* FEEDBACK SIDE
* Same flop, clocked by fbg and held by armb.
xpfbset1 fbs1 fbg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge while input low
xpfbset2 fbs2 rst fbs1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ open during reset
xpfbset3 fbset armb fbs2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ open while held
xnfbset1 fbset rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the set node against the latch load
xnfbset2 fbset armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the set node low
xpfbeval1 fbeval fbg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
xpfbeval2 fbeval fbset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores eval on reset
xnfbeval1 fbeval fbg fbm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack, double width
xnfbeval2 fbm fbset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack, double width
xpfbq1 fbq fbeval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the state
xnfbq1 fbq fbg fbn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down
xnfbq2 fbn fbeval vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down
xnfbq3 fbq rst vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ reset, clears fbq with fb low
xnfbq4 fbq armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold
xnfbout1 fbqb fbq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpfbout1 fbqb fbq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnfbout2 dn fbqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one pump input
xpfbout2 dn fbqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives one pump input

* FEEDBACK CLOCK GATE
xnfbb fbb fb vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ equals xnrefb
xpfbb fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice xnfbb
xnfbbdum2 vss fbb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ equals xnoai7 on refb
xpfbbdum2 vdd fbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equals xpoai7 on refb
xnfbbi fbbi fbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xpfbbi fbbi fbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnfbbj fbbj fbbi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xpfbbj fbbj fbbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnfbbk fbbk fbbj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xpfbbk fbbk fbbj vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnfbbl fbbl fbbk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xpfbbl fbbl fbbk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnfbbm fbbm fbbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xpfbbm fbbm fbbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnfbbn fbbn fbbm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xpfbbn fbbn fbbm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnfbbo fbbo fbbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock delay, minimum
xpfbbo fbbo fbbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock delay, minimum
xnfbbd fbbd fbbo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equals xnrefbd
xpfbbd fbbd fbbo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equals xprefbd
xpfbg1 fbgp armb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR pull-up, arm side
xpfbg2 fbg fbbd fbgp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR pull-up, clock side
xnfbg1 fbg fbbd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down
xnfbg2 fbg armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the clock low
xnfbbdum vss fbbd vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ equals xnoai3 on refbd
xpfbbdum vdd fbbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equals xpoai5 on refbd
cwfbg fbg vss 1f $ wire load
cwfbbd fbbd vss 1f $ wire load

* RESET
xnnand1 rstb refq rstn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the 130 ps pulse with xndelay
xnnand2 rstn fbq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ with xnnand1
xpnand1 rstb refq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up
xpnand2 rstb fbq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up
xndelay rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives eight gates
xpdelay rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice xndelay
cwrst rst vss 1.5f $ wire load

* ARM
* enb = not((fb.fbset.refb + fbq).refbd + en.arm). fbset is high only once the feedback
* flop has precharged after arm, so a feedback level present at arm does not count
* as an edge. refb decides which came first. The latch sets on a feedback edge only
* while refb is still high, so a reference edge 20 ps or more before the feedback edge
* is ignored and one at the same time or later is counted. The fall of refb (xnrefb)
* puts the decision between 10 and 20 ps before at tt, ss_hot and ff_cold and about 6 ps
* before at ss_cold. refbd, the reference as the gate sees it, keeps the latch from
* releasing the clock while the gate's ref is high, and fbq holds the request until ref
* falls when ref leads.
xnarm armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xparm armb arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice xnarm
xnoai1 enb fb enn1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ set stack, fb at the output
xnoai2 enn1 fbset enn4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ set stack
xnoai7 enn4 refb enn2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ set stack, early ref
xnoai3 enn2 refbd vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ set stack
xnoai6 enb fbq enn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held request, minimum
xnoai4 enb en enn3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ hold, finishes a short set pulse
xnoai5 enn3 arm vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ hold, with xnoai4
xpoai1 enp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, loses quickly to the hold
xpoai2 enp arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, only restores enb at disarm
xpoai3 enq fb enp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up
xpoai4 enq fbset enp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up
xpoai7 enq refb enp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up
xpoai6 enb fbq enq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up
xpoai5 enb refbd enp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up
xnen en enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter, drives the hold stack
xpen en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice xnen
* The gate and the hold on refq take a buffered copy of enb. Near the decision enb can
* linger at mid-rail, and it would then slow the clock edge that it lets through.
xneng eng en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the reference gate
xpeng eng en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice xneng
cwenb enb vss 1f $ wire load
cweng eng vss 1f $ wire load

.ends pfd
