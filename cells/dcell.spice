.subckt dcell in out vc b0 b1 b2 vddl vss

* INVERTERS
xn1 x in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ band 0 under 208 ps at ss_hot
xp1 x in vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xn2 out x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1, both nodes alike
xp2 out x vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xp1, both nodes alike

* VARACTORS
* NMOS in inversion, gate on vc and channel on the node. A PMOS with its bulk on vddl
* inverts only below vc - 0.9 V, which left the lower half of the control range with almost no gain.
xvx x vc x vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 95 ps fine range at tt
xvout out vc out vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xvx

* BAND BANK ON X
xcx1 x sx0 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ unit, step 0.53 of fine range at ss_hot
xsx0 sx0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um a unit
xcx2 x sx1 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xcx3 x sx1 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xsx1 sx1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, twice xsx0
xcx4 x sx2 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xcx5 x sx2 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xcx6 x sx2 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xcx7 x sx2 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xsx2 sx2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four units, four times xsx0

* BAND BANK ON OUT
xco1 out so0 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xso0 so0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsx0
xco2 out so1 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xco3 out so1 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xso1 so1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsx1
xco4 out so2 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xco5 out so2 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xco6 out so2 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xco7 out so2 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ bank unit
xso2 so2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xsx2

cwx x vss 1.5f $ wire load
cwout out vss 1.5f $ wire load
.ends dcell
