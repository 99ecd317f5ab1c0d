.subckt lksamp refr outr midr early late rng vdd vss

* MODELS
* The bridge delay is off the picosecond grid. Delays on it let an event land a rounding
* error away from a source breakpoint, and the run stopped with timestep too small.
.model tobit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1.37e-12 fall_delay=1.37e-12)
.model tolevel dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)
.model flop d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model window d_buffer(rise_delay=60e-12 fall_delay=60e-12) $ lock window
.model gateinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* INPUTS
cinrefr refr vss 2f $ gate load
cinoutr outr vss 2f $ gate load
cinmidr midr vss 2f $ gate load
brefr refrn 0 v = v(refr,vss)/max(v(vdd,vss), 0.1)
boutr outrn 0 v = v(outr,vss)/max(v(vdd,vss), 0.1)
bmidr midrn 0 v = v(midr,vss)/max(v(vdd,vss), 0.1)
ain [refrn outrn midrn] [drefr doutr dmidr] tobit

* SAMPLERS
* Early: outr is already high 60 ps after its own edge when refr rises.
* Late: outr is still low 60 ps after refr rises.
aoutd doutr outdelayed window
arefd drefr refdelayed window
aoutinv doutr outlow gateinv
aearly outdelayed drefr NULL NULL qearly NULL flop
alate outlow refdelayed NULL NULL qlate NULL flop
arng drefr dmidr NULL NULL qrng NULL flop

* OUTPUT DRIVERS
aout [qearly qlate qrng] [earlylevel latelevel rnglevel] tolevel
bpuearly vdd early i = (0.001 + 0.998*v(earlylevel))*v(vdd,early)*1m
bpdearly early vss i = (0.999 - 0.998*v(earlylevel))*v(early,vss)*1m
cearly early vss 2f
bpulate vdd late i = (0.001 + 0.998*v(latelevel))*v(vdd,late)*1m
bpdlate late vss i = (0.999 - 0.998*v(latelevel))*v(late,vss)*1m
clate late vss 2f
bpurng vdd rng i = (0.001 + 0.998*v(rnglevel))*v(vdd,rng)*1m
bpdrng rng vss i = (0.999 - 0.998*v(rnglevel))*v(rng,vss)*1m
crng rng vss 2f

.ends lksamp
