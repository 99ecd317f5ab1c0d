# Extracted delay line

Every bench that holds the delay line now simulates the drawn line as extracted. The netlist is Magic's capacitance-only extraction of build/layout/vcdl.gds with two repairs made by layout/junction.py (`make extract`), and signoff reads it as the line's own extraction after matching it against the schematic. The repairs are described in the note on the drawn delay line, section Checks and extracted loads. In short, Magic gives each varactor well an area term only (1.51 fF for the first drawing's 12.58 um² well, at 120 aF/um² and no bias dependence) where the estimate it replaces was 9.0 fF at ss_hot, mostly sidewall, so the kit's ps2nw sidewall term is added on each well (8.17 fF on the first drawing, 8.01 fF on the second). Magic also puts the whole of vss's p+ diffusion on one varactor, which is undone.

## Line figures

The schematic column is the sign-off run of commit b455ef9, with the estimated wire and well loads of the delay cell floor plan note. The first and second drawings are `signoff sim signoff/sirdll.toml tuning` on the first drawing and `signoff sim signoff/vcdl.toml line` on the second, both on the extracted line. Delays are a cell's share of the line's rising-edge delay, band 0 at vc 0.4 and 1.4 V.

| Corner | Netlist | Band 0 at 0.4 V (ps) | Band 0 at 1.4 V (ps) | Largest band step (V) | Smallest overlap (%) | f_high (MHz) | f_low (MHz) |
|---|---|---|---|---|---|---|---|
| tt | schematic | 154.8 | 234.2 | 0.383 | 59.5 | 807.2 | 275.4 |
| tt | first drawing | 166.7 | 246.1 | 0.405 | 57.0 | 750.1 | 268.0 |
| tt | second drawing | 161.5 | 235.1 | 0.453 | 52.1 | 774.0 | 270.1 |
| ss_hot | schematic | 187.5 | 285.1 | 0.446 | 50.5 | 666.7 | 203.8 |
| ss_hot | first drawing | 202.5 | 300.1 | 0.471 | 47.8 | 617.4 | 198.7 |
| ss_hot | second drawing | 197.4 | 287.7 | 0.546 | 41.3 | 633.1 | 198.4 |
| ff_cold | schematic | 124.6 | 186.3 | 0.332 | 66.0 | 1003.4 | 379.5 |
| ff_cold | first drawing | 133.8 | 195.6 | 0.354 | 63.7 | 934.0 | 368.3 |
| ff_cold | second drawing | 133.1 | 191.9 | 0.389 | 59.8 | 939.3 | 364.0 |

The bare schematic, with no wire or well load at all, reaches 915 MHz at ss_hot (`signoff sim signoff/vcdl.toml line --schematic`), so the drawn parasitics cost about a third of the line's speed.

## Attempts

1. First drawing (cell 13.6 x 34.21 um, single-finger inverters, 1.6 um varactors). Every range row held, with f_high 617 MHz at ss_hot. At 600 MHz and ss_hot, though, band 0 reaches one period at vc 0.483 V, only 8 mV above the window's lower edge (0.475 V at 1.71 V). The controller's lock_600_ss_hot case never raised lock, and the model bench's reset-to-lock found no lock at 600 MHz there. Slower parasitics were the cause, not the range row, so we cut node capacitance rather than add drive, which would have raised the power at lock.
2. Second drawing (cell 13.6 x 29.795 um). Each inverter transistor is two fingers about a shared drain, which halves the drain junction on x and out, and the varactors are 1.44 um wide. A netlist experiment on the first extraction predicted 656 MHz at ss_hot. The drawn cell gives 633 MHz, because a 1.365 um nfet finger drives less per micron than the 2.73 um device in the kit's width bins. The 600 MHz point at ss_hot moves to about 0.56 V, and lock_600_ss_hot passes on fits made from this line.

The narrower varactor costs fine range, so the largest band step at ss_hot grew from 0.471 to 0.546 V against the 0.8 V window, and the smallest overlap fell to 41%.

## Loop on the extracted line

The committed fits were made again from the second drawing (the four corners of `make fits`, run side by side), and the logic bench passes all 16 cases around them, lock_600_ss_hot among them. On the second drawing the preset-start loop runs and the model bench give the following (`signoff sim signoff/sirdll.toml loop` at each corner on commit a906c6b, and `model` on commit 2c9bfd4, which only moves the noise estimate to the extracted line).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Half gains at the lock point (ps/V) | 313, 311 | 390, 405 | 254, 265 |
| Q | 0.732 | 0.708 | 0.732 |
| fn (MHz) | 8.82 | 9.57 | 10.02 |
| Locked from the presets | 1 | 1 | 1 |
| Static phase error (ps) | 6.27 | 5.20 | 3.84 |
| Power (mW, row at tt) | 4.82 | 3.80 | 6.07 |
| Model against transistors (%) | 2.8 | 8.8 | 19.2 |

The half gains fell by 3 to 11% against the schematic fits, so fn fell from 9.6 to 10.4 MHz to 8.8 to 10.0 MHz, and Q stays between 0.70 and 0.74. No pump or filter change was needed. Magic's own area term for the second drawing's 11.56 um² well is 1.39 fF, beside 8.01 fF of added sidewall, against the 9.0 fF estimate of the floor plan.
