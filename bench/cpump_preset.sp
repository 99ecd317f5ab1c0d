* cpump preset pulling vc from 1.4 V on about the loop-one node total
* Run in a folder beside header.spice, the corner header of sim/spice.py:
*   ngspice -b ../../../bench/cpump_preset.sp

.include header.spice
.options method=trap
.include ../cells/cpump.spice

vsup vdd 0 {vdd}
vup up 0 0
vdn dn 0 0
vpres pres 0 pulse(0 {vdd} 2n 50p 50p 40n 100n)
rpre pres pre 50
iref ibias 0 5u
cload vc 0 1.2p
xdut up dn pre ibias vc vdd 0 cpump
.ic v(vc)=1.4

.control
set num_threads=1
tran 10p 40n uic
meas tran t_fall when v(vc)=0.1 fall=1
meas tran v_before find v(vc) at=1.9n
.endc

.end
