* outbuf duty distortion and supply power into 100 fF
* Run in build/ob/<corner> beside header.spice, the corner header of model/spice.py:
*   ngspice -b ../../../bench/outbuf.sp

.include header.spice
.include ../cells/outbuf.spice
.include ../cells/dcell.spice
.include ../cells/tapmatch.spice
.options method=trap num_threads=1

.param period=2n edge=50p

* SUPPLIES AND CONTROLS
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vbuf vbuf 0 {vdd}
vvc vc 0 0.9
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0

* CLOCK BEHIND 50 OHM AND A BUFFER
vsrc src 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
rsrc src drv 50
xdn ref drv 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdp ref drv vddl vddl sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* LAST TWO LINE CELLS, TAPMATCH AND THE BUFFER
xcell7 ref n7 vc b0 b1 b2 vddl 0 dcell
xcell8 n7 line vc b0 b1 b2 vddl 0 dcell
xtap ref n7 line refr midr midb outm outr vddl 0 tapmatch
xbuf line clk_out vbuf 0 outbuf
cload clk_out 0 100f

.tran 1p 20.2n 0 2p

* DUTY AT THE LINE END AND AT THE OUTPUT, AND BUFFER POWER
.meas tran high_line trig v(line) val='vdd/2' rise=8 targ v(line) val='vdd/2' fall=8
.meas tran per_line trig v(line) val='vdd/2' rise=8 targ v(line) val='vdd/2' rise=9
.meas tran high_out trig v(clk_out) val='vdd/2' rise=8 targ v(clk_out) val='vdd/2' fall=8
.meas tran per_out trig v(clk_out) val='vdd/2' rise=8 targ v(clk_out) val='vdd/2' rise=9
.meas tran rise_delay trig v(line) val='vdd/2' rise=8 targ v(clk_out) val='vdd/2' rise=8
.meas tran slew_out trig v(clk_out) val='0.1*vdd' rise=8 targ v(clk_out) val='0.9*vdd' rise=8
.meas tran i_buf avg i(vbuf) from=12.2n to=20.2n
.meas tran duty_line param='100*(high_line < 0 ? high_line + per_line : high_line)/per_line'
.meas tran duty_out param='100*(high_out < 0 ? high_out + per_out : high_out)/per_out'
.meas tran duty_shift param='duty_out - duty_line'
.meas tran power_uw param='-1e6*vdd*i_buf'

.end
