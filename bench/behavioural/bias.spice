.subckt bias ip1 ip2 imon vdd vss

* OUTPUT SINKS
* The sinks fade below 50 mV so that an unloaded pin settles at vss.
bip1 ip1 vss i = 24u*tanh(v(ip1,vss)/0.05) $ pump reference, mirrored ten times
bip2 ip2 vss i = 24u*tanh(v(ip2,vss)/0.05)
bimon imon vss i = 5u*tanh(v(imon,vss)/0.05)

* CORE AND START-UP LEGS
bcore vdd vss i = 40u

.ends bias
