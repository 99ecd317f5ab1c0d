* cpump static currents into vc with up on, with dn on and idle, against vc
* Run in a folder beside header.spice, the corner header of sim/spice.py:
*   ngspice -b ../../../bench/cpump_dc.sp

.include header.spice
.options method=trap
.include ../cells/cpump.spice

vsup vdd 0 {vdd}
vup up 0 0
vdn dn 0 0
vpre pre 0 0
iref ibias 0 5u
vvc vc 0 0.9
xdut up dn pre ibias vc vdd 0 cpump

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let level = @vsup[dc]

* UP ON
alter vup dc = $&level
dc vvc 0 1.5 0.05
let isup = -i(vsup)
let ivc = i(vvc)
wrdata up.txt ivc isup

* DN ON
alter vup dc = 0
alter vdn dc = $&level
dc vvc 0 1.5 0.05
let isup = -i(vsup)
let ivc = -i(vvc)
wrdata dn.txt ivc isup

* IDLE
alter vdn dc = 0
dc vvc 0 1.5 0.05
let isup = -i(vsup)
let ivc = i(vvc)
wrdata idle.txt ivc isup
.endc

.end
