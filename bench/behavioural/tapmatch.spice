.subckt tapmatch ref mid out refr midr midb outm outr vddl vss

* Every stage has the same 15 ps time constant, so the pairs match and the midpoint
* inverter and the transmission gate have equal delay.

* INPUT LOADS
cinref ref vss 2f $ gate load
cinmid mid vss 4f $ pair and midpoint inverter
cinout out vss 4f $ pair and transmission gate

* REFERENCE PAIR
bpu_refa vddl refa i = (0.5 - 0.499*tanh(40*(v(ref,vss) - 0.5*v(vddl,vss))))*v(vddl,refa)*0.27m
bpd_refa refa vss i = (0.5 + 0.499*tanh(40*(v(ref,vss) - 0.5*v(vddl,vss))))*v(refa,vss)*0.27m
c_refa refa vss 4f
bpu_refr vddl refr i = (0.5 - 0.499*tanh(40*(v(refa,vss) - 0.5*v(vddl,vss))))*v(vddl,refr)*0.27m
bpd_refr refr vss i = (0.5 + 0.499*tanh(40*(v(refa,vss) - 0.5*v(vddl,vss))))*v(refr,vss)*0.27m
c_refr refr vss 4f

* MIDPOINT PAIR
bpu_mida vddl mida i = (0.5 - 0.499*tanh(40*(v(mid,vss) - 0.5*v(vddl,vss))))*v(vddl,mida)*0.27m
bpd_mida mida vss i = (0.5 + 0.499*tanh(40*(v(mid,vss) - 0.5*v(vddl,vss))))*v(mida,vss)*0.27m
c_mida mida vss 4f
bpu_midr vddl midr i = (0.5 - 0.499*tanh(40*(v(mida,vss) - 0.5*v(vddl,vss))))*v(vddl,midr)*0.27m
bpd_midr midr vss i = (0.5 + 0.499*tanh(40*(v(mida,vss) - 0.5*v(vddl,vss))))*v(midr,vss)*0.27m
c_midr midr vss 4f

* OUTPUT PAIR
bpu_outa vddl outa i = (0.5 - 0.499*tanh(40*(v(out,vss) - 0.5*v(vddl,vss))))*v(vddl,outa)*0.27m
bpd_outa outa vss i = (0.5 + 0.499*tanh(40*(v(out,vss) - 0.5*v(vddl,vss))))*v(outa,vss)*0.27m
c_outa outa vss 4f
bpu_outr vddl outr i = (0.5 - 0.499*tanh(40*(v(outa,vss) - 0.5*v(vddl,vss))))*v(vddl,outr)*0.27m
bpd_outr outr vss i = (0.5 + 0.499*tanh(40*(v(outa,vss) - 0.5*v(vddl,vss))))*v(outr,vss)*0.27m
c_outr outr vss 4f

* MIDPOINT INVERTER AND PAIR
bpu_midn vddl midn i = (0.5 - 0.499*tanh(40*(v(mid,vss) - 0.5*v(vddl,vss))))*v(vddl,midn)*0.27m
bpd_midn midn vss i = (0.5 + 0.499*tanh(40*(v(mid,vss) - 0.5*v(vddl,vss))))*v(midn,vss)*0.27m
c_midn midn vss 4f
bpu_midba vddl midba i = (0.5 - 0.499*tanh(40*(v(midn,vss) - 0.5*v(vddl,vss))))*v(vddl,midba)*0.27m
bpd_midba midba vss i = (0.5 + 0.499*tanh(40*(v(midn,vss) - 0.5*v(vddl,vss))))*v(midba,vss)*0.27m
c_midba midba vss 4f
bpu_midb vddl midb i = (0.5 - 0.499*tanh(40*(v(midba,vss) - 0.5*v(vddl,vss))))*v(vddl,midb)*0.27m
bpd_midb midb vss i = (0.5 + 0.499*tanh(40*(v(midba,vss) - 0.5*v(vddl,vss))))*v(midb,vss)*0.27m
c_midb midb vss 4f

* TRANSMISSION GATE AND PAIR
bpu_outg vddl outg i = (0.5 + 0.499*tanh(40*(v(out,vss) - 0.5*v(vddl,vss))))*v(vddl,outg)*0.27m
bpd_outg outg vss i = (0.5 - 0.499*tanh(40*(v(out,vss) - 0.5*v(vddl,vss))))*v(outg,vss)*0.27m
c_outg outg vss 4f
bpu_outma vddl outma i = (0.5 - 0.499*tanh(40*(v(outg,vss) - 0.5*v(vddl,vss))))*v(vddl,outma)*0.27m
bpd_outma outma vss i = (0.5 + 0.499*tanh(40*(v(outg,vss) - 0.5*v(vddl,vss))))*v(outma,vss)*0.27m
c_outma outma vss 4f
bpu_outm vddl outm i = (0.5 - 0.499*tanh(40*(v(outma,vss) - 0.5*v(vddl,vss))))*v(vddl,outm)*0.27m
bpd_outm outm vss i = (0.5 + 0.499*tanh(40*(v(outma,vss) - 0.5*v(vddl,vss))))*v(outm,vss)*0.27m
c_outm outm vss 4f

.ends tapmatch
