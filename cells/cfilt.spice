.subckt cfilt top bot
xcap top bot sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35 $ 145 fF, the parasitic of one control node
.ends cfilt
