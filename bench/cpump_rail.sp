* cpump pulling loop one's node down from the top rail with the line too long, wide setting
* signoff supplies the models and cells. By hand, python3 bench/cpump.py --rail puts the
* corner's header in front.

.options method=trap chgtol=1e-16 gminsteps=0
.include ../cells/bias.spice
.include ../cells/cpump.spice
.include ../cells/pfd.spice
.include ../cells/tapmatch.spice
.include ../cells/cfilt.spice

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vwide wide 0 {vdd}
xbias ip1 ip2 imon wide vdd 0 bias
xlimon imon imon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCKS
* 500 MHz with 50 ps edges behind 50 Ohm. The feedback edge comes 200 ps after the reference
* edge in every cycle, as from a line that is far too long.
vref refs 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
rref refs refi 50
vfb fbs 0 pulse(0 {vdd} 1.2n 50p 50p 950p 2n)
rfb fbs fbi 50
* The detector is armed at 4.5 ns, with both clocks low, so that the pump idles at the rail
* until then.
varm arms 0 pwl(0 0 4.5n 0 4.55n {vdd})
rarm arms arm 50

* LOOP ONE
* The midpoint input of tapmatch takes the reference, so that its pairs see the load they see
* in the top.
xtap refi refi fbi refr midr midb outm outr vdd 0 tapmatch
xpfd refr outr arm up dn vdd 0 pfd
xcp dn up 0 ip1 vc vdd 0 cpump

* NODE LOAD
* The four filter units of vc1, and a MIM capacitor for the line's varactors and the window
* comparator's inputs (about 270 fF).
vmeter vc load 0
xunit1 load 0 cfilt
xunit2 load 0 cfilt
xunit3 load 0 cfilt
xunit4 load 0 cfilt
xlineload load 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4

* REFERENCE PUMP
* Pump two's bias output into an equal pump with dn held on and its node held at 0.9 V, which
* gives the wide current at the centre of the range.
vhold hold 0 0.9
xref 0 vdd 0 ip2 hold vdd 0 cpump

* START PAST THE RAIL
* The node starts 100 mV above the supply, the top of the line's kick.
.ic v(vc)={vdd + 0.1} v(load)={vdd + 0.1}

.control
set num_threads=1
tran 5p 41n 0 10p

* FIGURES
* Node voltages are read just before a reference edge, the charge over the first four cycles
* after arm.
meas tran i_hold avg i(vhold) from=1n to=9n
meas tran vc_start find v(vc) at=4.9n
meas tran vc_4 find v(vc) at=12.9n
meas tran vc_8 find v(vc) at=20.9n
meas tran vc_16 find v(vc) at=36.9n
meas tran q_4 integ i(vmeter) from=4.9n to=12.9n
let level = @vsup[dc]
let ip_ua = -i_hold * 1e6
let rail_share = -q_4 / (4 * ip_ua * 1e-6 * 200e-12)
let rail_drop_mv = (level - vc_16) * 1000
let fall_mv_per_cycle = (vc_start - vc_4) * 1000 / 4
print ip_ua vc_start vc_4 vc_8 vc_16 fall_mv_per_cycle rail_share rail_drop_mv
.endc

.end
