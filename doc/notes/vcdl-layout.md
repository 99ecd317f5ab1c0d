# Drawn delay line

The line of cells/vcdl.spice is drawn by layout/vcdl.py (`make layout`, into build/layout/vcdl.gds). The delay cell is drawn once as the cell dcell and placed eight times in the top cell vcdl at a pitch of 13.6 um, input on the left. The top cell adds only the line's own wiring: the control rail bridges, the spines at the two ends that join the rails of the two halves, the end of the vddl well, the ends of the tap strips' implant rows and the port shapes.

| Figure | Value |
|---|---|
| Delay cell | 13.6 x 29.88 um (406.4 um²) |
| Eight cells | 108.8 x 29.88 um |
| Line with its end spines | 115.65 x 29.88 um (3455.6 um²) |

![Drawn line](../plots/vcdl_layout.png)

The plot is made by `make layout-plot` from the GDS that `make layout` builds. Implants and pin shapes are hidden.

## Cell

The cell has a core of two inverter rows with a mirrored half on either side. The half above the core loads x and the half below loads out. From top to bottom:

| Row | Contents | Height (um) |
|---|---|---|
| bank x | upper row with the four units of the bit 2 plate, lower row with the bit 1 plate (two units) and the bit 0 plate, b0 to b2 on met2 under the lower row | 6.76 |
| switches x | p-tap strip with its vss strap, then xsx1, xsx0 and xsx2 under their plates | 1.90 |
| varactor x | xvx in its own n-well, well tie at its left end under the x drain column | 1.80 |
| vc rail x | met1 rail over the varactor's gate contacts, n-well spacing to the vddl well | 1.30 |
| PMOS | xp1 and xp2, n-tap strip and vddl rail, vddl well | 4.09 |
| NMOS | xn1 and xn2 (nfet_01v8_lvt under an lvtn strip), p-tap strip and vss rail | 2.27 |
| vc rail out | as vc rail x | 1.30 |
| varactor out | xvout, turned so that its well tie sits under the out drain column | 1.80 |
| switches out | as switches x | 1.90 |
| bank out | as bank x | 6.76 |

Inverter one sits at the left of the core and inverter two half a pitch further on. Each transistor is drawn as two fingers (2.73 um in the PMOS row, 1.05 um in the NMOS row) on either side of a shared drain, with a source outside each finger on its rail. Source and drain are 0.29 um wide. Only the shared drain is on the node, so the node carries half the drain junction of a single finger. The two gate strips of an inverter are joined by a poly bar in the gap between the PMOS and NMOS rows, and the gate contact sits on the bar to the left of the first finger. The drain's li column runs from the NMOS drain to the PMOS drain across the bar. x runs on met1 in that gap from the drain of inverter one to the gate of inverter two. out leaves the drain of inverter two on met2 and meets the input stub of the next cell at the cell edge.

Each node climbs on met2 from the end of its drain column to the tie of its varactor well, and a via stack there takes it up to met4. Its met4 then runs beside the bank plates (past the left edge of the bank for x, through the gap between the bit 1 and bit 0 plates for out) to a strap in the 1.22 um gap between the two bank rows, and every unit is reached by a short stub from that strap to two via3 cuts at its edge. The switches' drains reach their met3 plates through via stacks, and the bit 2 plate comes down to its switch through a met3 strip at the right of the lower row.

Each varactor well is 1.80 x 5.42 um (9.76 um², 14.44 um of perimeter). It holds the 1.44 x 3.8 um device, with its n-tap 0.27 um from the diffusion and 0.18 um of well around both. The gate is contacted outside the well under the vc rail, and source and drain are tied to the p-tap strip of the switch row, so only the well tie touches the node.

## Rails and ports

| Net | Drawn as |
|---|---|
| vddl | met1 rail (0.49 um) over the n-tap strip of the PMOS row, which ties the vddl well. The well is continuous along the line |
| vss | met1 rail (0.49 um) over the p-tap strip under the NMOS row, and a met1 strap (0.48 um) over the p-tap strip of each switch row. The three are joined by met3 spines at both ends of the line |
| vc1, vc2 | met1 rail (0.3 um) in each half, bridged on met1 at every cell junction except between cells four and five. The two rails of vc1 are joined by a met3 spine at the left end, those of vc2 at the right end |
| b0, b1, b2 | three met2 rails (0.3 um) in each switch row, continuous along the line and joined by met3 spines beyond cell eight |
| in, mid, out | the met2 route of the line (0.14 um) at the left end, at the junction of cells four and five, and at the right end |

All ten ports are labelled on the pin datatype of their metal in the top cell: in, mid and out on met2, vddl on met1, and vc1, vc2, b0, b1, b2 and vss on their met3 spines. Only vss touches the substrate. The n-wells are on vddl, x and out.

## Differences from the floor plan

- The pitch is 13.6 um instead of 12.6 um. The bit 2 plate spans 12.08 um of capm, and Magic's capm.11 keeps the next cell's plate (unrelated met3) 1.34 um from it, so the pitch cannot be under 13.56 um.
- Different plates within a cell are 1.5 um apart in capm (1.22 um in met3), against 1.48 um in the floor plan, to keep a margin on the same rule.
- The node's met4 does not cross the units. Magic's extraction puts no shield between met4 and met3 under a capm, so met4 over a unit counts as coupling from the node to the switch node (84 aF/um² and 70.5 aF/um of edge). In the single-finger drawing a met4 strap along each row over the units put x at 11.5 fF, against 8.03 fF with the strap in the gap between the rows.
- The vc rail lies between the varactor and the core, and the b0 to b2 rails lie under the lower bank row, so the node's own met2 and met4 are the only wires that run from the core to the bank.
- Both halves keep the 1.3 um gap that the n-well spacing needs on the x side, so that one mirrored drawing serves both halves.
- The cell is 29.795 um tall against about 34 um, because the inverters are drawn as two fingers of half the width.

## Checks and extracted loads

`signoff run signoff/vcdl.toml --only drc,lvs` passes. DRC finds no violation in Magic's full sky130 rules or in the kit's KLayout deck (antenna and density rules are not run). Neither holds the implant enclosure rules nsd.5a and psd.5a (0.125 um of nsdm or psdm around diffusion and tap, 0 um at a butted junction), so drc/implant.py checks them with KLayout's Python module (`make implant`, and pytest on a fresh drawing) and finds no violation. LVS matches 208 devices and 10 ports. Magic extracts every finger as its own transistor, with half of the shared drain on each (0.152 um² for an NMOS finger), and netgen merges the two fingers into the schematic's single device before it compares the width.

The loads below are read from build/magic/vcdl.spice (`signoff extract signoff/vcdl.toml vcdl -D extracted= --to build/magic`, Magic with coupling capacitance and no wire resistance). The values are for cells two to seven. Cell one's x carries 7.54 fF. The line's out carries 6.59 fF, as no next cell hangs on it.

| Net | Total (fF) | To vss (fF) | Largest couplings (fF) |
|---|---|---|---|
| x | 7.53 | 3.53 | vddl 1.04, sx2 1.02, sx1 0.68, vc 0.35, sx0 0.23 |
| out | 7.37 | 3.66 | so2 1.00, vddl 0.76, so1 0.57, so0 0.37, vc 0.36 |
| vc1 | 24.3 | 17.7 | vddl 2.78 |
| vc2 | 25.0 | 18.4 | vddl 2.69 |

These are the figures of the drawing with lvt NMOS fingers of 1.05 um, 3.8 um varactors and 2.39 x 2.49 um units (the note on the lvt delay cell). The drawing before it, with 1.365 um fingers and 4.8 um varactors, extracted at 7.82 fF on x and 7.66 fF on out.

The single-finger drawing with the 1.6 um varactors extracted at 8.03 fF on x and 7.90 fF on out. x and out couple by 0.22 fF (0.17 fF before), mostly where the gate poly of inverter two runs beside and under its drain column. Counted twice for the opposite swing, the extra 0.05 fF costs each node about 0.1 fF, half of its saving.

Magic gives each varactor well only an area capacitance to the substrate, 120 aF/um², which is 1.17 fF for the 9.76 um² well and is part of the figure to vss above. It has no perimeter term and no bias dependence, while the kit's ps2nw junction of the well comes mostly from the perimeter (delay cell floor plan note, section Varactor well junction). Magic also puts the whole of the vss net's p+ diffusion (147.2 um², mostly the p-tap strips) on the source of one varactor and none on the other fifteen, which would hang about 150 fF of p+ junction on one node.

The netlist that every bench simulates is therefore Magic's with two repairs, written by layout/junction.py (`make extract`, into build/layout/vcdl.extracted.spice). Each varactor's source area and perimeter are set to its drain's (0.418 um², 3.46 um), as drawn. Each varactor well gets the kit's sidewall term from the well to vss, 0.4875 fF/um at ss_hot and half of vddl, which is 7.04 fF for the 14.44 um perimeter. signoff reads this file as the cell's own extraction, checks it against the schematic and against Magic's capacitance, and simulates it. `signoff extract signoff/vcdl.toml vcdl -D extracted=` gives Magic's own.
