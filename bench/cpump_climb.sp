* cpump climb of vc from the preset under a steady 100 ps phase error
* Run in a folder beside header.spice, the corner header of sim/spice.py:
*   ngspice -b ../../../bench/cpump_climb.sp

.include header.spice
.options method=trap
.include ../cells/cpump.spice

* SUPPLY, REFERENCE AND PRESET
* The preset holds vc at vss for 20 ns and then opens.
vsup vdd 0 {vdd}
iref ibias 0 5u
vpres pres 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpre pres pre 50

* DETECTOR OUTPUTS
* Lock width of 150 ps on both, with 100 ps more on up, from 20.5 ns on. Edges of 30 ps behind
* 50 Ohm, as the detector drives them.
vup ups 0 pulse(0 {vdd} 20.5n 30p 30p 250p 2n)
rup ups up 50
vdn dns 0 pulse(0 {vdd} 20.5n 30p 30p 150p 2n)
rdn dns dn 50

* PUMP AND LOOP-ONE NODE
xdut up dn pre ibias vc vdd 0 cpump
vmeter vc load 0
cload load 0 1.2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 68.25n 0 10p
let ivc = i(vmeter)
wrdata climb.txt ivc v(vc) v(xdut.nbias) v(xdut.dummy)
.endc

.end
