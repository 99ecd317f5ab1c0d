.subckt dcell in out vc b0 b1 b2 vddl vss

* INVERTERS
xn1 x in vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.3045 as=0.609 pd=2.68 ps=5.36 $ lvt because band 0 at ss_cold needs it: the tt drive of 2.73 um of nfet_01v8 for less gate; two fingers about a shared drain
xp1 x in vddl vddl sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=0.7917 as=1.5834 pd=6.04 ps=12.08 $ 2:1, faster than 2.5:1 for the same width
xn2 out x vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.3045 as=0.609 pd=2.68 ps=5.36 $ as xn1, lvt for ss_cold, both nodes alike
xp2 out x vddl vddl sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=0.7917 as=1.5834 pd=6.04 ps=12.08 $ as xp1, both nodes alike

* VARACTORS
* PMOS in accumulation: gate on vc, n-well on the node, source and drain on vss. The channel
* cannot invert, so C rises with vc at every node level. Each well sits alone on its node.
xvx vss vc vss x sky130_fd_pr__pfet_01v8 w=1.44 l=3.8 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ long L, less S/D junction for its area; 3.8 trades band 0's load at ss_cold against the band step
xvout vss vc vss out sky130_fd_pr__pfet_01v8 w=1.44 l=3.8 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ as xvx

* BAND BANK ON X
* Top plates on the node, met3 bottom plates on the switches.
xcx1 x sx0 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ unit, band 7 long enough for 400 MHz at ff_cold
xsx0 sx0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width: its drain junction loads band 0 through the off units
xcx2 x sx1 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xcx3 x sx1 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xsx1 sx1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, twice xsx0
xcx4 x sx2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xcx5 x sx2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xcx6 x sx2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xcx7 x sx2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xsx2 sx2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four units, four times xsx0

* BAND BANK ON OUT
xco1 out so0 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xso0 so0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsx0
xco2 out so1 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xco3 out so1 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xso1 so1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsx1
xco4 out so2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xco5 out so2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xco6 out so2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xco7 out so2 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.49 $ bank unit
xso2 so2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xsx2

.ends dcell
