.subckt dcell in out vc b0 b1 b2 vddl vss

* INVERTERS
xn1 x in vss vss sky130_fd_pr__nfet_01v8 w=2.73 l=0.15 ad=0.3958 as=0.7917 pd=3.31 ps=6.62 $ band 0 at 197 ps at ss_hot, extracted; two fingers about a shared drain halve the drain junction
xp1 x in vddl vddl sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=0.7917 as=1.5834 pd=6.04 ps=12.08 $ 2:1, faster than 2.5:1 for the same width
xn2 out x vss vss sky130_fd_pr__nfet_01v8 w=2.73 l=0.15 ad=0.3958 as=0.7917 pd=3.31 ps=6.62 $ as xn1, both nodes alike
xp2 out x vddl vddl sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=0.7917 as=1.5834 pd=6.04 ps=12.08 $ as xp1, both nodes alike

* VARACTORS
* PMOS in accumulation: gate on vc, n-well on the node, source and drain on vss. The channel
* cannot invert, so C rises with vc at every node level. Each well sits alone on its node.
xvx vss vc vss x sky130_fd_pr__pfet_01v8 w=1.44 l=4.8 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ long L, less S/D junction for its area; 1.44 puts 600 MHz at ss_hot inside the window
xvout vss vc vss out sky130_fd_pr__pfet_01v8 w=1.44 l=4.8 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ as xvx

* BAND BANK ON X
* Top plates on the node, met3 bottom plates on the switches.
xcx1 x sx0 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ unit, step 0.56 of the window at ss_hot
xsx0 sx0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ small drain: its junction loads band 0
xcx2 x sx1 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xcx3 x sx1 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xsx1 sx1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22 $ two units, twice xsx0
xcx4 x sx2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xcx5 x sx2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xcx6 x sx2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xcx7 x sx2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xsx2 sx2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 ad=0.7656 as=0.7656 pd=5.86 ps=5.86 $ four units, four times xsx0

* BAND BANK ON OUT
xco1 out so0 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xso0 so0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xsx0
xco2 out so1 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xco3 out so1 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xso1 so1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22 $ as xsx1
xco4 out so2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xco5 out so2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xco6 out so2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xco7 out so2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ bank unit
xso2 so2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 ad=0.7656 as=0.7656 pd=5.86 ps=5.86 $ as xsx2

.ends dcell
