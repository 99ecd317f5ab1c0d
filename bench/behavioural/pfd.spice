.subckt pfd ref fb arm up dn vdd vss

* MODELS
* Every XSPICE delay is set, because the defaults are 1 ns.
* The bridge delay is off the picosecond grid. Delays on it let an event land a rounding
* error away from a source breakpoint, and the run stopped with timestep too small.
.model tobit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1.37e-12 fall_delay=1.37e-12)
.model tolevel dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model gateinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model gateor d_or(rise_delay=1e-12 fall_delay=1e-12)
.model resetand d_and(rise_delay=128e-12 fall_delay=1e-12) $ sets the 150 ps reset pulse
.model high d_pullup(load=0)

* INPUTS
cinref ref vss 2f $ gate load
cinfb fb vss 2f $ gate load
cinarm arm vss 2f $ gate load
bref refn 0 v = v(ref,vss)/max(v(vdd,vss), 0.1)
bfb fbn 0 v = v(fb,vss)/max(v(vdd,vss), 0.1)
barm armn 0 v = v(arm,vss)/max(v(vdd,vss), 0.1)
ain [refn fbn armn] [dref dfb darm] tobit
aone one high

* ARMING
* After arm rises the reference flop sees a low D until the first feedback edge.
adisarm darm disarm gateinv
aenable one dfb NULL disarm enable NULL flop

* FLOPS AND RESET
aup enable dref NULL clear qup NULL flop
adn one dfb NULL clear qdn NULL flop
aboth [qup qdn] both resetand
aclear [both disarm] clear gateor

* OUTPUT DRIVERS
aout [qup qdn] [uplevel dnlevel] tolevel
bpuup vdd up i = (0.001 + 0.998*v(uplevel))*v(vdd,up)*1m
bpdup up vss i = (0.999 - 0.998*v(uplevel))*v(up,vss)*1m
cup up vss 2f
bpudn vdd dn i = (0.001 + 0.998*v(dnlevel))*v(vdd,dn)*1m
bpddn dn vss i = (0.999 - 0.998*v(dnlevel))*v(dn,vss)*1m
cdn dn vss 2f

.ends pfd
