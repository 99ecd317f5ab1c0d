.subckt clkrx clk_p clk_n ref vdd vss

* INPUT COUPLING
* The inputs are AC coupled and re-biased at the amplifiers' own trip point, so the
* common mode of clk_p and clk_n never moves the operating point (tau about 10 ns).
xcp clk_p ip sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, 4x the gates on ip
xcn clk_n in sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcp
xrp ip vbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=15 $ about 100 kOhm
xrn in vbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=15 $ matches xrp

* TRIP POINT REPLICA
* One amplifier half at a third of the width with gate, drain and tails tied.
xnr vbias vbias tnr vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ xn1a over 3
xpr vbias vbias tpr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xp1a over 3
xntr tnr vbias vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ xnta over 3
xptr tpr vbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xpta over 3

* AMPLIFIER A, OA IN PHASE WITH CLK_P
xn1a vba ip tna vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 57 uA a tail at rest, area for offset
xn2a oa in tna vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched pair
xp1a vba ip tpa vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x nfet, trip near vdd/2
xp2a oa in tpa vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched pair
xnta tna vba vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ self-biased tail
xpta tpa vba vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ self-biased tail

* AMPLIFIER B, OB IN PHASE WITH CLK_N
xn1b vbb in tnb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of amplifier A
xn2b ob ip tnb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xn2a
xp1b vbb in tpb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xp1a
xp2b ob ip tpb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xp2a
xntb tnb vbb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xnta
xptb tpb vbb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xpta

* RESTORING INVERTERS
* Each single-ended output has unequal rise and fall, but oa and ob cross symmetrically.
* The cross-coupled pair holds xa and xb complementary, so ref keeps that crossing.
xnia xa oa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores oa to full swing
xpia xa oa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced at 5 fF, invdelay
xnib xb ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xnia
xpib xb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xpia
xnca xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as strong as the inverters
xpca xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stronger costs current on slow edges
xncb xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnca
xpcb xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xpca

* REF DRIVER AND ITS TWIN ON XB
xnd ref xa vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 20 fF load, invdelay
xpd ref xa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ratio trimmed for equal rise and fall
xndd xbload xb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ equal load on xa and xb
xpdd xbload xb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xpd

cwip ip vss 1f $ wire load
cwin in vss 1f $ wire load
cwvba vba vss 1f $ wire load
cwvbb vbb vss 1f $ wire load
cwoa oa vss 1f $ wire load
cwob ob vss 1f $ wire load
cwxa xa vss 1.5f $ wire load
cwxb xb vss 1.5f $ wire load
.ends clkrx
