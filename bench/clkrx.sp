* clkrx duty cycle and supply power at input common mode 0.6, 0.9 and 1.2 V
* Run in a folder beside header.spice, the corner header of sim/spice.py:
*   ngspice -b ../../../bench/clkrx.sp

.include header.spice
.include ../cells/clkrx.spice
.include ../cells/dcell.spice
.options method=trap num_threads=1

.param swing=0.15 period=2n edge=50p

* SHARED CONTROLS
vvc vc 0 0.9
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0

* One receiver for each common mode, each on its own supply. The clock starts from its
* midpoint, because a start from one level leaves the input coupling about 30 ns to centre.
* The line cells have a supply of their own, so that power is the receiver's alone.
.subckt rxbench vc b0 b1 b2 cm=0.9
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vsp sp 0 pwl(0 {cm} 0.2n {cm} {0.2n+edge/2} {cm+swing} {0.2n+period/2-edge/2} {cm+swing}
+ {0.2n+period/2+edge/2} {cm-swing} {0.2n+period-edge/2} {cm-swing} {0.2n+period+edge/2} {cm+swing}
+ r={0.2n+edge/2})
vsn sn 0 pwl(0 {cm} 0.2n {cm} {0.2n+edge/2} {cm-swing} {0.2n+period/2-edge/2} {cm-swing}
+ {0.2n+period/2+edge/2} {cm+swing} {0.2n+period-edge/2} {cm+swing} {0.2n+period+edge/2} {cm-swing}
+ r={0.2n+edge/2})
rsp sp clk_p 50
rsn sn clk_n 50
xrx clk_p clk_n ref vdd 0 clkrx
xline ref line1 vc b0 b1 b2 vddl 0 dcell
xnext line1 line2 vc b0 b1 b2 vddl 0 dcell
cref ref 0 15f $ tapmatch, div8 and clkmon inputs and the route to them
.ends rxbench

xlow vc b0 b1 b2 rxbench cm=0.6
xmid vc b0 b1 b2 rxbench cm=0.9
xhigh vc b0 b1 b2 rxbench cm=1.2

.tran 1p 30.2n 0 2p

* DUTY AND POWER OVER THE LAST THREE PERIODS
* Edges are counted from 24 ns on, because ref starts high at some corners and low at others.
.param settle=24n
.meas tran high_low trig v(xlow.ref) val='vdd/2' td=settle rise=1 targ v(xlow.ref) val='vdd/2' td=settle fall=1
.meas tran per_low trig v(xlow.ref) val='vdd/2' td=settle rise=1 targ v(xlow.ref) val='vdd/2' td=settle rise=2
.meas tran i_low avg i(v.xlow.vvdd) from=26.2n to=30.2n
.meas tran duty_low param='100*(high_low < 0 ? high_low + per_low : high_low)/per_low'
.meas tran power_low_uw param='-1e6*vdd*i_low'

.meas tran high_mid trig v(xmid.ref) val='vdd/2' td=settle rise=1 targ v(xmid.ref) val='vdd/2' td=settle fall=1
.meas tran per_mid trig v(xmid.ref) val='vdd/2' td=settle rise=1 targ v(xmid.ref) val='vdd/2' td=settle rise=2
.meas tran i_mid avg i(v.xmid.vvdd) from=26.2n to=30.2n
.meas tran duty_mid param='100*(high_mid < 0 ? high_mid + per_mid : high_mid)/per_mid'
.meas tran power_mid_uw param='-1e6*vdd*i_mid'

.meas tran high_high trig v(xhigh.ref) val='vdd/2' td=settle rise=1 targ v(xhigh.ref) val='vdd/2' td=settle fall=1
.meas tran per_high trig v(xhigh.ref) val='vdd/2' td=settle rise=1 targ v(xhigh.ref) val='vdd/2' td=settle rise=2
.meas tran i_high avg i(v.xhigh.vvdd) from=26.2n to=30.2n
.meas tran duty_high param='100*(high_high < 0 ? high_high + per_high : high_high)/per_high'
.meas tran power_high_uw param='-1e6*vdd*i_high'

* REF EDGES, 10 TO 90%
* An edge under way at 24 ns gives a negative first span, so the next edge is taken instead.
.meas tran rise_a trig v(xmid.ref) val='0.1*vdd' td=settle rise=1 targ v(xmid.ref) val='0.9*vdd' td=settle rise=1
.meas tran rise_b trig v(xmid.ref) val='0.1*vdd' td=settle rise=2 targ v(xmid.ref) val='0.9*vdd' td=settle rise=2
.meas tran fall_a trig v(xmid.ref) val='0.9*vdd' td=settle fall=1 targ v(xmid.ref) val='0.1*vdd' td=settle fall=1
.meas tran fall_b trig v(xmid.ref) val='0.9*vdd' td=settle fall=2 targ v(xmid.ref) val='0.1*vdd' td=settle fall=2
.meas tran ref_rise_ps param='1e12*(rise_a > 0 ? rise_a : rise_b)'
.meas tran ref_fall_ps param='1e12*(fall_a > 0 ? fall_a : fall_b)'

.end
