.subckt wincmp vc1 vc2 clk mhi mcen mlo v1hi v1lo v2hi v2lo vdd vss

* MODELS
* The bridge delay is off the picosecond grid. Delays on it let an event land a rounding
* error away from a source breakpoint, and the run stopped with timestep too small.
.model tobit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1.37e-12 fall_delay=1.37e-12)
.model tolevel dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)
.model flop d_dff(clk_delay=100e-12 set_delay=100e-12 reset_delay=100e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)

* COMPARISONS
cinvc1 vc1 vss 5f $ input pair gates
cinvc2 vc2 vss 5f $ input pair gates
cinclk clk vss 2f $ gate load
* Window edges in volts, as the ladder taps would give them.
bmhi mhin 0 v = 0.5 + 0.5*tanh(100*(v(vc1,vss) + v(vc2,vss) - 2.6))
bmcen mcenn 0 v = 0.5 + 0.5*tanh(100*(v(vc1,vss) + v(vc2,vss) - 2.2))
bmlo mlon 0 v = 0.5 + 0.5*tanh(100*(1.0 - v(vc1,vss) - v(vc2,vss)))
bv1hi v1hin 0 v = 0.5 + 0.5*tanh(100*(v(vc1,vss) - 1.4))
bv1lo v1lon 0 v = 0.5 + 0.5*tanh(100*(0.4 - v(vc1,vss)))
bv2hi v2hin 0 v = 0.5 + 0.5*tanh(100*(v(vc2,vss) - 1.4))
bv2lo v2lon 0 v = 0.5 + 0.5*tanh(100*(0.4 - v(vc2,vss)))
bclk clkn 0 v = v(clk,vss)/max(v(vdd,vss), 0.1)
ain [mhin mcenn mlon v1hin v1lon v2hin v2lon clkn] [dmhi dmcen dmlo dv1hi dv1lo dv2hi dv2lo dclk] tobit

* LATCHES
amhi dmhi dclk NULL NULL qmhi NULL flop
amcen dmcen dclk NULL NULL qmcen NULL flop
amlo dmlo dclk NULL NULL qmlo NULL flop
av1hi dv1hi dclk NULL NULL qv1hi NULL flop
av1lo dv1lo dclk NULL NULL qv1lo NULL flop
av2hi dv2hi dclk NULL NULL qv2hi NULL flop
av2lo dv2lo dclk NULL NULL qv2lo NULL flop

* OUTPUT DRIVERS
aout [qmhi qmcen qmlo qv1hi qv1lo qv2hi qv2lo] [lmhi lmcen lmlo lv1hi lv1lo lv2hi lv2lo] tolevel
bpumhi vdd mhi i = (0.001 + 0.998*v(lmhi))*v(vdd,mhi)*1m
bpdmhi mhi vss i = (0.999 - 0.998*v(lmhi))*v(mhi,vss)*1m
cmhi mhi vss 2f
bpumcen vdd mcen i = (0.001 + 0.998*v(lmcen))*v(vdd,mcen)*1m
bpdmcen mcen vss i = (0.999 - 0.998*v(lmcen))*v(mcen,vss)*1m
cmcen mcen vss 2f
bpumlo vdd mlo i = (0.001 + 0.998*v(lmlo))*v(vdd,mlo)*1m
bpdmlo mlo vss i = (0.999 - 0.998*v(lmlo))*v(mlo,vss)*1m
cmlo mlo vss 2f
bpuv1hi vdd v1hi i = (0.001 + 0.998*v(lv1hi))*v(vdd,v1hi)*1m
bpdv1hi v1hi vss i = (0.999 - 0.998*v(lv1hi))*v(v1hi,vss)*1m
cv1hi v1hi vss 2f
bpuv1lo vdd v1lo i = (0.001 + 0.998*v(lv1lo))*v(vdd,v1lo)*1m
bpdv1lo v1lo vss i = (0.999 - 0.998*v(lv1lo))*v(v1lo,vss)*1m
cv1lo v1lo vss 2f
bpuv2hi vdd v2hi i = (0.001 + 0.998*v(lv2hi))*v(vdd,v2hi)*1m
bpdv2hi v2hi vss i = (0.999 - 0.998*v(lv2hi))*v(v2hi,vss)*1m
cv2hi v2hi vss 2f
bpuv2lo vdd v2lo i = (0.001 + 0.998*v(lv2lo))*v(vdd,v2lo)*1m
bpdv2lo v2lo vss i = (0.999 - 0.998*v(lv2lo))*v(v2lo,vss)*1m
cv2lo v2lo vss 2f

.ends wincmp
