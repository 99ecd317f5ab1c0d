.subckt outbuf in out vdd vss

* FIRST STAGE
cin in vss 2f $ gate load
bpu1 vdd mid i = (0.5 - 0.499*tanh(40*(v(in,vss) - 0.5*v(vdd,vss))))*v(vdd,mid)*0.5m
bpd1 mid vss i = (0.5 + 0.499*tanh(40*(v(in,vss) - 0.5*v(vdd,vss))))*v(mid,vss)*0.5m
cmid mid vss 5f

* OUTPUT STAGE
* 100 ohm each way, about 10 ps into 100 fF.
bpu2 vdd out i = (0.5 - 0.499*tanh(40*(v(mid,vss) - 0.5*v(vdd,vss))))*v(vdd,out)*10m
bpd2 out vss i = (0.5 + 0.499*tanh(40*(v(mid,vss) - 0.5*v(vdd,vss))))*v(out,vss)*10m
cout out vss 5f

.ends outbuf
