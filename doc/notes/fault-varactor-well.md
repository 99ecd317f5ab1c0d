# Planted varactor-well fault after the line was drawn

The fault varactor_well_on_supply ties the output varactor's n-well to vddl in cells/dcell.spice, the slip of drawing the varactor as an ordinary PMOS. On the schematic line it collapsed the fine range and the tuning bench's band_overlap row caught it.

Since the line is drawn, every bench simulates the netlist extracted from layout/vcdl.py, so a change to the schematic alone no longer reaches the simulated line. signoff then checks the project's extraction against the changed schematic, refuses it, and the tuning bench cannot run. That is an error, not a failed row, so the fault is not caught. It stays in signoff/sirdll.toml, applied to the current cell, and is listed on signoff/pending.

The same slip made in the schematic alone fails LVS of the line, which compares the drawing with the schematic (`signoff run signoff/vcdl.toml --only lvs` on a copy with the patch applied: the pfet count and the body connections of mid, out and vddl differ). To catch it as a designer would make it, drawn and netlisted together, the fault would have to change layout/vcdl.py so that the output varactor's well tie reaches vddl, which crosses the vc rail and the vddl well spacing, and was not attempted.

A second circuit fault was added in its place among the caught ones: outbuf_pmos_as_nmos draws outbuf's output PMOS at the NMOS width (3.36 um instead of 8.4 um). The duty bench then gives 44.7% at tt on nominal devices (`python3 bench/duty.py` on the extracted line, against 50.6% without the fault), and duty_cycle_corners catches it.
