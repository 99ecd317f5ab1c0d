# Delay cell varactor

The first cell used a PMOS varactor with its gate on the node, source and drain on vc and bulk on vddl. A 1 MHz AC sweep of one 1 x 1 um device at tt showed that it inverts only while the node is below about vc - 0.9 V, because the bulk at vddl raises the threshold. At vc 0.9 V the capacitance stayed between 1.3 and 2.5 fF over the whole node swing, and only at vc 1.4 V did it reach 7.3 fF with the node at 0 V. The delay therefore rose with vc, but almost all of the gain sat above vc 0.9 V.

Tying the PMOS bulk to vc removes the body effect, but the device then accumulates whenever the node is above vc. At vc 0.4 V it showed 7.3 fF with the node at 0.9 V and 8.4 fF at 1.8 V, so falling edges would get faster as vc rises and cancel the gain of the rising ones.

We now use an NMOS in inversion with its gate on vc, source and drain on the node and bulk on vss. It inverts while the node is below about vc - 0.5 V, so the edge of the inverted region moves with vc over the whole control range. The same sweep gave, for the node at 0.3 V, 1.8 fF at vc 0.4 V, 7.1 fF at vc 0.9 V and 10.5 fF at vc 1.4 V (W 1 um, L 1 um). Delay rises with vc as the loops expect. The line delay table (bench/tuning.py) at tt gives a cell delay in band 3 of 255 ps at vc 0.4 V and 352 ps at vc 1.4 V.

Note that vc now sees the varactor gates rather than their channels, and that the cell's port list is unchanged.

The NMOS form was later replaced by a PMOS varactor in accumulation, which the specification names. The note on the PMOS varactor describes it.
