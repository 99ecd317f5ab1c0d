# Planted varactor-well fault, drawn and netlisted

The fault varactor_well_on_supply ties the n-well of the output varactor (xvout) to vddl instead of to out, the slip of drawing the varactor as an ordinary PMOS. Since every bench simulates the line as extracted from its layout, the slip is made in both views at once, as a designer would make it:

- cells/dcell.spice puts the bulk of xvout on vddl.
- layout/vcdl.py draws the output half with its well tap taken off the node's via stack, which then starts at via2, so the tap's li has no contact to out. The tap is carried on met1 to a riser 1.2 um right of the out column, and on met3 across the NMOS row and the core to the vddl rail, where a via stack lands on the met1 rail.

The cell is drawn once, so every cell of the line carries the slip. The varactor well stays an n-well of its own, and layout/junction.py still finds all 16 varactor wells. The sidewall junction of each output well now hangs from vddl to vss.

The faulted line passes DRC (Magic's full sky130 rules and the kit's KLayout deck, antenna and density rules aside) and LVS against its own faulted schematic, with `signoff run signoff/vcdl.toml --only drc,lvs` on a copy with the patch applied. Against the unchanged schematic the same drawing fails LVS (netgen counts 26 pfets in the layout against 32 with parallel devices merged, and the bodies on mid, out and vddl differ).

The [[fault]] entry has `build = "make extract"`, so the copy redraws the line, extracts it and simulates its own extraction. With the earlier patch, which changed the schematic alone, signoff refused the project's extraction against the changed schematic. That was an error and no catch.

## Result

The output node loses its varactor, the only load on out that vc tunes, and the junction of the varactor's well. The line gets faster, the fine range of each band shrinks to what xvx gives, and the bands stop overlapping. The tuning bench on the faulted extracted line gives:

| Corner | Cell delay (ps) | f_low (MHz) | f_high (MHz) | Least band overlap (%) | Overlap without the fault (%) |
|---|---|---|---|---|---|
| tt | 113.6 to 370.2 | 337.7 | 1100.1 | -24.6 | 52.1 |
| ss_hot | 146.5 to 524.0 | 238.5 | 853.4 | -49.7 | 41.3 |
| ff_cold | 89.9 to 263.4 | 474.5 | 1391.2 | -10.4 | 59.8 |

Without the fault the cell delay at tt spans 161.5 to 462.7 ps. band_overlap fails at every corner, so the fault stays aimed at that row. At ff_cold f_low also rises past the 400 MHz of range_low, which the fault does not need.

The figures come from one run of the faults check on a clean tree of the repository with the fault entry and its patch. signoff has no switch to plant one fault of a configuration, and without a spec run beside it the faults check runs every bench on the clean copy. We therefore ran `signoff run CONFIG --only spec,faults` on a copy of signoff/sirdll.toml that holds only the tuning bench and this fault, placed under build/. The check planted the patch, ran `make extract` in the copy and simulated band_overlap at tt, ss_hot and ff_cold. It reported the fault caught by spec:band_overlap (-49.7% at ss_hot), and the pending row for the fault as having nothing under it.

## Output buffer fault

outbuf_pmos_as_nmos stays as a second circuit fault. It draws the output PMOS of outbuf at the NMOS width (3.36 um instead of 8.4 um). The duty bench then gives 44.7% at tt on nominal devices (`python3 bench/duty.py` on the extracted line, against 50.6% without the fault), and duty_cycle_corners catches it.
