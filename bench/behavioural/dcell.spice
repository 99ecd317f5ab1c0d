.subckt dcell in out vc b0 b1 b2 vddl vss

* DELAY LAW
* Cell delay in ps: 115 at band 0 and vc 0.4 V, 48 a band step, 80 across vc 0.4 to 1.4 V.
bband band 0 v = 0.5 + 0.5*tanh(40*(v(b0,vss) - 0.5*v(vddl,vss)))
+ + 1 + tanh(40*(v(b1,vss) - 0.5*v(vddl,vss)))
+ + 2 + 2*tanh(40*(v(b2,vss) - 0.5*v(vddl,vss)))

* Each inverter charges 10 fF, the next gate included, with a time constant of
* half the cell delay over ln 2.
.param drive = '10e-15*2*0.6931*1e12'

* FIRST INVERTER
bpu1 vddl mid i = (0.5 - 0.499*tanh(40*(v(in,vss) - 0.5*v(vddl,vss))))*v(vddl,mid)
+ *{drive}/max(115 + 48*v(band) + 80*(v(vc,vss) - 0.4), 20)
bpd1 mid vss i = (0.5 + 0.499*tanh(40*(v(in,vss) - 0.5*v(vddl,vss))))*v(mid,vss)
+ *{drive}/max(115 + 48*v(band) + 80*(v(vc,vss) - 0.4), 20)
cmid mid vss 10f

* SECOND INVERTER
bpu2 vddl out i = (0.5 - 0.499*tanh(40*(v(mid,vss) - 0.5*v(vddl,vss))))*v(vddl,out)
+ *{drive}/max(115 + 48*v(band) + 80*(v(vc,vss) - 0.4), 20)
bpd2 out vss i = (0.5 + 0.499*tanh(40*(v(mid,vss) - 0.5*v(vddl,vss))))*v(out,vss)
+ *{drive}/max(115 + 48*v(band) + 80*(v(vc,vss) - 0.4), 20)
cout out vss 8f $ the next stage adds 2 fF

* INPUT AND VARACTOR LOADS
cin in vss 2f $ gate load
cvar vc vss 50f $ two varactors, about 0.2 pF for four cells

.ends dcell
