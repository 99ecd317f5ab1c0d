# Delay cell floor plan and estimated loads

The estimated loads that cells/dcell.spice carried before the line was drawn came from the floor plan below. They were schematic estimates only and have left the netlist, because the drawn line is now simulated as extracted (notes on the drawn delay line and on the extracted delay line). The drawing departs from this plan in its pitch (13.6 um), its two-finger inverters and its 1.44 um varactors.

## Floor plan

The cell is drawn once and placed eight times in a row, input on the left and output on the right, at a pitch of 12.6 um. Every device is a single finger, as in the netlist. From top to bottom the cell holds:

| Row | Contents | Height (um) |
|---|---|---|
| bank x | seven 2.39 x 2.39 um MIM units in a 2 x 4 grid; the upper row shares the bit 2 plate, the lower row holds the bit 1 plate (two units) and the bit 0 plate | 6.6 |
| switches x | xsx0 to xsx2 beside their plates, local vss strap, b0 to b2 rails on met2 | 2.0 |
| varactor x | xvx in its own n-well (1.96 x 6.42 um), vc rail on met1 beside it | 3.2 |
| PMOS | xp1 and xp2 (5.46 um) in the vddl well, vddl rail | 6.5 |
| NMOS | xn1 and xn2 (2.73 um), vss rail | 3.5 |
| varactor out | xvout in its own n-well, second vc rail | 3.2 |
| switches out | xso0 to xso2, local vss strap, b0 to b2 rails | 2.0 |
| bank out | as bank x | 6.6 |

The cell is about 12.6 x 34 um, so the line is about 101 um long. Inverter one sits at the left of the device rows and inverter two in the middle. The bank's width (4 x 2.39 um plus three 0.84 um gaps and the met3 margins) sets the pitch.

Each MIM unit has its top plate (capm, reached through met4) on the node and its met3 bottom plate on the switch. Units on one plate are 0.84 um apart, and different plates are 1.48 um apart (1.34 um from met3 to another plate's capm, plus the 0.14 um margin). The top plates of a bank are joined by two met4 straps along the rows and a spine between them.

The varactor well holds the p+ diffusion of the 1.6 x 4.8 um device and an n-tap at its far end, 0.27 um from the diffusion. With 0.18 um of well around both, it is 1.96 x 6.42 um (12.6 um², 16.8 um of perimeter).

## Wire loads

Each node's wiring is listed below with its length. The capacitance uses the area and fringe coefficients of the kit's Magic extraction style (metal1 25.78 aF/um² and 40.57 aF/um an edge, metal2 17.5 and 37.76, metal4 8.42 and 36.68, local interconnect 36.99 and 40.70, poly over field 106.13 and 55.27), minimum widths except the 0.3 um vc rails and met4 straps, plus 0.1 fF of vias. Coupling to neighbouring wires adds 10%.

| Node | Wiring | Estimate (fF) |
|---|---|---|
| x | met1 5.1 um drain to drain, 1.5 um to inverter two's gate, 5.0 um up to the varactor tap; poly 2 um; li 1 um; met4 2.5 um to the bank and 8 um of strap outside the capm plates | 2.44 |
| out | met1 5.1 um drain to drain, 3.5 um down to the varactor tap; met2 8 um to the next cell's inverter one; poly 2 um; li 1 um; met4 10.5 um as on x | 2.85 |
| vc | two met1 rails of 12.6 um at 0.3 um; poly 2 um to the gates | 2.85 |
| sx0, so0 | met3 plate of one unit (2.67 x 2.67 um), 1.5 um of met1 and a via stack to the switch | 0.71 |
| sx1, so1 | plate of two units (5.90 x 2.67 um) and the same wiring | 1.08 |
| sx2, so2 | plate of four units (12.37 x 2.67 um) and the same wiring | 1.82 |

The kit's MIM model (sky130_fd_pr__cap_mim_m3_1) holds only the plate-to-plate capacitance, so the bottom plate's capacitance to the substrate (metal3 12.37 aF/um² and 40.99 aF/um an edge) is added on the switch nodes. The top plate is shielded by the bottom plate except where the met4 straps leave it, and that part is counted on x and out. The met4 strap over the 0.14 um met3 margins couples the node to its switch node by about 7 aF a unit, which is left out.

## Varactor well junction

Each varactor well forms a junction with the substrate, and the pfet model leaves it out. The kit gives it as sky130_fd_pr__model__parasitic__diode_ps2nw with an area term of 91.55 aF/um² (mj 0.4509) and a perimeter term of 582.2 aF/um (mjsw 0.2433), both with pb 0.5348 V. The well sits on the node, so its mean reverse bias is half of vddl. The table gives the junction of one 12.6 um², 16.8 um well at each corner, with the corner multipliers and the model's temperature terms.

| Corner | Bias (V) | Area part (fF) | Perimeter part (fF) | Total (fF) |
|---|---|---|---|---|
| tt | 0.90 | 0.72 | 7.58 | 8.31 |
| ss_hot | 0.855 | 0.83 | 8.19 | 9.02 |
| ff_cold | 0.945 | 0.59 | 6.95 | 7.54 |

The netlist carries 9.0 fF on x and on out, the ss_hot figure, because ss_hot sets the highest frequency. It overstates the load by about 1.5 fF at ff_cold, where range_low is judged, which is under 1% of band 7's load there. The junction is a plain capacitor because Magic extracts no well diode, and a kit diode in the schematic would have no counterpart in the layout for LVS.
