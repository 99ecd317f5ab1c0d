.subckt outbuf in out vdd vss

* INPUT STAGE
* The line end has slow edges, so this stage's threshold sets the duty shift, and its
* mismatch sets the spread. 0.84/1.68 is the smallest stage whose spread stays near 0.3%.
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3 fF on the line end
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ threshold near vdd/2

* OUTPUT STAGE
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ invdelay, 100 fF
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ equal rise and fall at 100 fF

cwmid mid vss 1f $ wire load
cwout out vss 2f $ wire load
.ends outbuf
