.subckt sirdll clk_p clk_n clk_out clk_div b0 b1 b2 pre arm wide early late rng mhi mcen mlo v1hi v1lo v2hi v2lo
+ miss vdd vddl vss

* RECEIVER AND LINE
xrx clk_p clk_n ref vdd vss clkrx
xline ref mid out vc1 vc2 b0 b1 b2 vddl vss vcdl
xtap ref mid out refr midr midb outm outr vddl vss tapmatch
xout out clk_out vdd vss outbuf

* LOOP ONE
* Delay rises with vc, so a leading reference (up) must lower vc: up and dn cross here.
xpfd1 refr outr arm up1 dn1 vdd vss pfd
xcp1 dn1 up1 pre ip1 vc1 vdd vss cpump
* Four units on vc1 and one on vc2 set the node totals near 2:1 over the window, with the
* varactors, pump and comparator inputs adding about 340 fF to each node.
xc1a vc1 vss cfilt
xc1b vc1 vss cfilt
xc1c vc1 vss cfilt
xc1d vc1 vss cfilt

* LOOP TWO
xpfd2 midb outm arm up2 dn2 vdd vss pfd
xcp2 dn2 up2 pre ip2 vc2 vdd vss cpump
xc2a vc2 vss cfilt

* BIAS, DIVIDER AND MONITORS
xbias ip1 ip2 imon wide vdd vss bias
xdiv ref clk_div vdd vss div8
xwin vc1 vc2 clk_div mhi mcen mlo v1hi v1lo v2hi v2lo vdd vss wincmp
xlk refr outr midr early late rng vdd vss lksamp
xmon ref imon miss vdd vss clkmon

.ends sirdll
