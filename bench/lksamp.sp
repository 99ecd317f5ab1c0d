* lksamp flag edges against the offset of outr and midr, and supply power
* Run in a folder beside header.spice, the corner header of sim/spice.py:
*   ngspice -b ../../../bench/lksamp.sp

.include header.spice
.include ../cells/lksamp.spice
.options method=trap

* KIT INVERTER
* Copied from the kit's standard-cell netlist (sky130_fd_sc_hd__inv_1).
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* TAPMATCH STAND-IN
* Two inverters of kit devices, as in the tapmatch restoring pair, behind a 50 Ohm source.
.subckt driver in out vdd
rs in c 50
xpa b c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna b c 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb out b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends driver

* SUPPLIES AND SOURCES
* outr and midr run 2.5 ps a period slower than refr, so over 161 periods their offsets sweep
* from -200 to +200 ps, outr against the rising and midr against the falling edge of refr.
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vsref sref 0 pulse(0 {vdd} 4n 50p 50p 900p 2n 163)
vsout sout 0 pulse(0 {vdd} 5.8n 50p 50p 900p 2.0025n 161)
vsmid smid 0 pulse(0 {vdd} 6.8n 50p 50p 900p 2.0025n 161)
xdref sref refr vdd driver
xdout sout outr vdd driver
xdmid smid midr vdd driver
* pfd inputs on refr and outr
crefr refr 0 4f
coutr outr 0 4f

* DEVICE UNDER TEST AND CONTROLLER INPUTS
xdut refr outr midr early late rng vdut 0 lksamp
xlde early 0 0 vdd vdd lde sky130_fd_sc_hd__inv_1
xldl late 0 0 vdd vdd ldl sky130_fd_sc_hd__inv_1
xldr rng 0 0 vdd vdd ldr sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 330n 0 5p
wrdata lksamp.dat v(refr) v(outr) v(midr) v(early) v(late) v(rng) i(vdut)
.endc

.end
