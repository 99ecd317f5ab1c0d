* wincmp outputs for 17 held pairs of vc1 and vc2
* The corner's models and cells/wincmp.spice are supplied by signoff, or placed below the title by
* bench/wincmp.py.

* KIT INVERTER
* Copied from the kit's standard-cell netlist (sky130_fd_sc_hd__inv_1).
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* SUPPLY AND CLOCK
* clk_div at 500 MHz, one comparison every 16 ns
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 10n 100p 100p 7.9n 16n)
rsrc src clk 50

* DEVICE UNDER TEST AND CONTROLLER INPUTS
xdut vc1 vc2 clk mhi mcen mlo v1hi v1lo v2hi v2lo vdd 0 wincmp
xldmhi mhi 0 0 vdd vdd ldmhi sky130_fd_sc_hd__inv_1
xldmcen mcen 0 0 vdd vdd ldmcen sky130_fd_sc_hd__inv_1
xldmlo mlo 0 0 vdd vdd ldmlo sky130_fd_sc_hd__inv_1
xldv1hi v1hi 0 0 vdd vdd ldv1hi sky130_fd_sc_hd__inv_1
xldv1lo v1lo 0 0 vdd vdd ldv1lo sky130_fd_sc_hd__inv_1
xldv2hi v2hi 0 0 vdd vdd ldv2hi sky130_fd_sc_hd__inv_1
xldv2lo v2lo 0 0 vdd vdd ldv2lo sky130_fd_sc_hd__inv_1

* FILTER NODES
* Each pair is held for three comparisons. The levels are given at vdd = 1.8 V and scale with
* the corner's vdd, since the ladder taps track it. The order is that of CASES in bench/wincmp.py.
.param scale={vdd/1.8}
vvc1 s1 0 pwl(0 {1.5*scale}
+ 1n {1.5*scale} 48n {1.5*scale}
+ 49n {0.9*scale} 96n {0.9*scale}
+ 97n {1.8*scale} 144n {1.8*scale}
+ 145n 0 192n 0
+ 193n {1.8*scale} 240n {1.8*scale}
+ 241n 0 288n 0
+ 289n {0.9*scale} 336n {0.9*scale}
+ 337n {0.3*scale} 384n {0.3*scale}
+ 385n {1.2*scale} 432n {1.2*scale}
+ 433n {1.7*scale} 480n {1.7*scale}
+ 481n {0.7*scale} 528n {0.7*scale}
+ 529n {1.35*scale} 576n {1.35*scale}
+ 577n {0.95*scale} 624n {0.95*scale}
+ 625n {1.35*scale} 672n {1.35*scale}
+ 673n {0.7*scale} 720n {0.7*scale}
+ 721n {1.3*scale} 768n {1.3*scale}
+ 769n {1*scale} 816n {1*scale})
vvc2 s2 0 pwl(0 {0.9*scale}
+ 1n {0.9*scale} 48n {0.9*scale}
+ 49n {1.5*scale} 96n {1.5*scale}
+ 97n 0 144n 0
+ 145n {1.8*scale} 192n {1.8*scale}
+ 193n {1.8*scale} 240n {1.8*scale}
+ 241n 0 288n 0
+ 289n {0.9*scale} 336n {0.9*scale}
+ 337n {0.6*scale} 384n {0.6*scale}
+ 385n {1.5*scale} 432n {1.5*scale}
+ 433n {0.7*scale} 480n {0.7*scale}
+ 481n {1.7*scale} 528n {1.7*scale}
+ 529n {0.95*scale} 576n {0.95*scale}
+ 577n {1.35*scale} 624n {1.35*scale}
+ 625n {0.7*scale} 672n {0.7*scale}
+ 673n {1.35*scale} 720n {1.35*scale}
+ 721n {1*scale} 768n {1*scale}
+ 769n {1.3*scale} 816n {1.3*scale})
rvc1 s1 vc1 1k
rvc2 s2 vc2 1k
cvc1 vc1 0 0.4p
cvc2 vc2 0 0.4p

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 836n 0 20p
wrdata cases.dat v(clk) v(vc1) v(vc2) v(mhi) v(mcen) v(mlo) v(v1hi) v(v1lo) v(v2hi) v(v2lo)
.endc

.end
