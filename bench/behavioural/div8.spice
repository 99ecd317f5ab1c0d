.subckt div8 clk div vdd vss

* MODELS
* The bridge delay is off the picosecond grid. Delays on it let an event land a rounding
* error away from a source breakpoint, and the run stopped with timestep too small.
.model tobit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1.37e-12 fall_delay=1.37e-12)
.model tolevel dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)
.model divider d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=60e-12 fall_delay=60e-12)

* DIVIDER
cinclk clk vss 2f $ gate load
bclk clkn 0 v = v(clk,vss)/max(v(vdd,vss), 0.1)
ain [clkn] [dclk] tobit
adiv dclk ddiv divider
aout [ddiv] [divlevel] tolevel

* OUTPUT DRIVER
bpu vdd div i = (0.001 + 0.998*v(divlevel))*v(vdd,div)*1m
bpd div vss i = (0.999 - 0.998*v(divlevel))*v(div,vss)*1m
cdiv div vss 2f
bstatic vdd vss i = 10u $ stand-in for the TSPC stages

.ends div8
