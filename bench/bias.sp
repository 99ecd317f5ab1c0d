* bias operating point with wide low and wide high
* Run in a folder beside header.spice, the corner header of sim/spice.py:
*   ngspice -b ../../../bench/bias.sp

.include header.spice
.include ../cells/bias.spice

* One bias cell for each wide setting, each on its own supply, with its outputs loaded as the
* pumps and clkmon load them, each behind a 0 V meter.
.subckt biasbench wide
vsup vdd 0 {vdd}
vmip1 vdd mip1 0
xlip1 ip1 ip1 mip1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
vmip2 vdd mip2 0
xlip2 ip2 ip2 mip2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
vmimon vdd mimon 0
xlimon imon imon mimon vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias ip1 ip2 imon wide vdd 0 bias
.ends biasbench

vhigh high 0 {vdd}
xlow 0 biasbench
xhigh high biasbench

.control
set num_threads=1
op

* OUTPUT CURRENTS AND OWN SUPPLY CURRENT
let ip1_low = i(v.xlow.vmip1)
let ip2_low = i(v.xlow.vmip2)
let imon_low = i(v.xlow.vmimon)
let own_low = -i(v.xlow.vsup) - ip1_low - ip2_low - imon_low
let ip1_high = i(v.xhigh.vmip1)
let ip2_high = i(v.xhigh.vmip2)
let imon_high = i(v.xhigh.vmimon)
let own_high = -i(v.xhigh.vsup) - ip1_high - ip2_high - imon_high
print ip1_low ip2_low imon_low own_low
print ip1_high ip2_high imon_high own_high
.endc

.end
