.subckt clkrx clk_p clk_n ref vdd vss

* INPUT COUPLING
* The inputs are AC coupled and re-biased at the amplifier's own trip point, so the
* common mode of clk_p and clk_n never moves the operating point (tau about 10 ns).
xcp clk_p ip sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, 4x the gates on ip
xcn clk_n in sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcp
xrp ip vbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=15 $ about 100 kOhm
xrn in vbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=15 $ matches xrp

* TRIP POINT REPLICA
* One side of the amplifier at a third of its width, gate tied to drain.
xnr vbias vbias tnr vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ xn1 over 3
xpr vbias vbias tpr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xp1 over 3
xntr tnr vdd vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 2/3 of xnt, below the pair's tail drop
xptr tpr vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/3 of xpt, as xntr

* AMPLIFIER
* Complementary pair with both outputs used, oa in phase with clk_p and ob with clk_n.
* The tails are held on from the rails and only degenerate the common mode. A tail biased
* from the amplifier itself left the four-high stack below threshold at ss_cold.
xn1 ob ip tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset
xn2 oa in tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched pair
xp1 ob ip tp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x nfet, trip near vdd/2
xp2 oa in tp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched pair
xnt tn vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, long to hold the current at fast corners
xpt tp vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triode, 3x xnt

* RESTORING INVERTERS
* Each single-ended output has unequal rise and fall, but oa and ob cross symmetrically.
* The cross-coupled pair holds xa and xb complementary, so they keep that crossing.
xnia xa oa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores oa to full swing
xpia xa oa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced at 5 fF
xnib xb ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xnia
xpib xb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xpia
xnca xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as strong as the inverters
xpca xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stronger costs current on slow edges
xncb xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnca
xpcb xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xpca

* REF DRIVER
* Two inverters of equal fanout, so the rise and fall skew of one cancels that of the other
* as the ratio of pfet to nfet strength moves with the corner. A single inverter on xa
* gave 47.9% at ss_cold. The twin on xa keeps xa and xb equally loaded.
xnb1 yb xb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 4 into xnd, xpd
xpb1 yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ ratio trimmed for 50% over corners
xnd ref yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first dcell, tapmatch, div8, clkmon, about 35 fF
xpd ref yb vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2.4x xnd
xna1 ya xa vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xnb1
xpa1 ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ as xpb1
xndd yaload ya vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnd, output open
xpdd yaload ya vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as xpd

* WIRE LOADS
cwip ip vss 1f
cwin in vss 1f
cwoa oa vss 1f
cwob ob vss 1f
cwxa xa vss 1.5f
cwxb xb vss 1.5f
cwya ya vss 1f
cwyb yb vss 1f
.ends clkrx
