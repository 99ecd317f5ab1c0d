# Pump: the second DC state at ss_rclow

The DC sweep of bench/cpump_dc.sp at the ss_rclow crossing (ss, 1.71 V, 125 °C, res and cap low)
gave 1.6 to 2.7 mA of down current with the pump of commits 2de17ad to f6b1de5, against 224 µA up,
while every transient run of the same pump at that crossing behaved normally.

## The state

We printed every node of the dn sweep at vc 0.9 V (bench/cpump_dc.sp with the cell of commit
f6b1de5):

| Node | Normal state | Second state |
|---|---|---|
| nbias | 0.760 V | 1.246 V |
| vcf | 0.900 V | 2.27e6 V |
| rep | 0.903 V | 0.324 V |
| dummy | 1.616 V | 1.616 V |
| down current into vc | 223 µA | 2,605 µA |

vcf, the amplifier's copy of vc behind xrtievc, sat at about 2 MV. That is possible only because
the kit's xhigh_po model turns its resistance negative with a large voltage across it, the fault
that the note on the nulling resistor describes. With vcf there the amplifier's vcf inputs are cut
off, the amplifier drives nbias to its top, and the sink runs at ten times its current. No circuit
reaches such a state.

## Power-up and preset

`python3 bench/cpump.py --second-state PUMP --corner ss_rclow` runs the pump with dn held and vc at
0.9 V through supply ramps of 0.1 and 10 µs on its bias, and through DC sweeps of vc up and down, on
its bias and on a forced 5 µA, once with the dn sweep starting from the end of an up sweep as in
bench/cpump_dc.sp. With the cell of commit f6b1de5 every case settled at 216 to 224 µA with nbias
at 0.757 to 0.760 V. Only the netlist of bench/cpump_dc.sp, in its own order of devices, took the
solver to the second state, so the state belongs to the solver's path and not to a power-up or a
preset.

## Fix

xrtie and xrtievc are now res_high_po_0p35 units of 147 µm, 147 kΩ at tt like the xhigh_po units
they replace. The cell of commit f6b1de5 with only these two units changed gives 223 µA in the same
sweep of bench/cpump_dc.sp. With the cells of commit 37dbc2a the second-state cases give 217 to
224 µA, and `python3 bench/crossings.py --crossing ss_rclow --block cpump` passes (224/223 µA at
0.9 V, worst mismatch 1.92% at 0.40 V).

The bias cell keeps a 1.2 µm xhigh_po unit (xrpoly), the short kind of unit that the nulling
resistor note warns about. The bias bench reaches its operating point on both supply ramps at every
crossing, and no DC sweep of it was run for a second state.
