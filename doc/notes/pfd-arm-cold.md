# Arm latch at the slow cold crossing

## Design

The arm latch (enb) decides on refb whether the first feedback edge after arm came before the reference edge, and the reference flop's clock reaches its gate through a chain of inverters behind refb. The chain gives the latch time to settle before the edge that it decided on arrives at the gate. The feedback clock runs through an equal chain, so the two paths stay matched. There are now eight inverters between refb and refbd in each chain, where there were four. The set stack, the hold stack and the widths of xnrefb and xnfbb (0.45 um) are unchanged.

## What was seen

At ss_cold (ss, 1.71 V, -40 °C, resistors and capacitors high) the race case at zero lag counted the reference edge late. The first dn pulse after arm was 261.4 ps against a steady 166.8 ps, while the cases at +20 and -20 ps passed, as did every case at the other crossings and corners (the crossings run of commit 2de17ad in the note "Block benches at the crossings"). The same figure came from the new row before the fix (`signoff sim -j 1 signoff/sirdll.toml pfdrace --corner ss_hot --at temp=-40 --at vdd=1.71` on the cells of commit f6b1de5): race_failed 1 and race_worst_ps 94.61.

## Cause

At ss_cold the decision point of the latch lies only about 6 ps before the feedback edge (between 5.1 and 6.5 ps, found after the change, which does not move it), against 10 to 20 ps at tt, ss_hot and ff_cold. The set stack (fb, fbset, refb and refbd in series) is slow there against the fall of refb. With both edges at the same time, the set stack closed when enb had reached only 0.50 V. Then enb stayed between 0.50 and 0.62 V for about 240 ps while the hold stack and the pull-up through refb fought, and eng fell about 80 ps after refbd. The gated reference clock rose late, and the first dn pulse was 95 ps too long.

## Fix

Both clock chains were made longer by four minimum inverters. With the reference edge at the same time as the feedback edge, the latch at ss_cold still settles slowly (eng falls 359 ps after fb), but refbd now falls 66 ps after eng. The decision point does not move, because the latch sees refb, which is ahead of the chain. The extra inverters are minimum size and switch on every reference and feedback edge. Their power was not measured. The reset path is not in the chain, so the reset pulse is unchanged.

## Attempts

The figures are from the race case of bench/pfd.py at the lags given, on the schematic, with the cell of each attempt uncommitted in the work tree. The decision points were found by halving the lag on the race deck cut short 0.9 ns after the first feedback edge, counting the edge as taken when eng fell within 900 ps of it (500 ps in attempts 2 and 3). That probe is not part of the repository.

1. Two more inverters in each chain (six). At ss_cold the zero-lag case gave a first dn pulse of 197.6 ps against 166.8 ps, late by 31 ps. The cases at -10 and -20 ps were ignored cleanly.
2. Six inverters and nfet_01v8_lvt in the four set-stack devices. At ss_cold the zero-lag case was clean (168.8 against 166.5 ps), but the decision point moved to about -19 ps there and -22 ps at ff_cold. At -20 ps ss_cold gave a first dn pulse of 444.3 ps (neither ignored nor counted cleanly), and ff_cold counted the edge, with up first.
3. As attempt 2 with xnrefb and xnfbb widened to move the decision back. At 0.64 um the decision lay at -2 ps at ss_cold and -14 ps at ff_cold, and at 0.52 um at -11 and -18 ps. The 0.52 um cell passed the 0, 20 and -20 ps cases at ss_cold and ff_cold, but at tt it counted the reference edge at -20 ps (first dn 153.6 ps, charge check failed), so the decision lay before -20 ps there. The lvt stack moved the decision point much more at tt than at ss_cold, and it was dropped.
4. Eight inverters in each chain with the committed latch (this cell). The figures are below.

## Result

Race case of bench/pfd.py, commit 8f2b243, schematic, 500 MHz, one pump as load (`python3 bench/pfd.py --race --corner ss_cold --corner tt --corner ss_hot --corner ff_cold`). Feedback edge first, first dn pulse / steady dn pulse in ps:

| lag (ps) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 0 | 138.9 / 136.5 | 181.7 / 178.0 | 108.7 / 107.4 | 170.4 / 166.8 |
| 20 | 152.8 / 153.4 | 195.5 / 194.2 | 123.2 / 124.7 | 184.5 / 184.5 |
| 40 | 169.9 / 172.2 | 211.6 / 212.5 | 141.5 / 144.0 | 201.5 / 203.4 |
| 60 | 188.6 / 191.7 | 229.2 / 231.6 | 161.1 / 163.8 | 219.9 / 222.8 |
| 80 | 208.2 / 211.5 | 247.7 / 251.0 | 181.2 / 183.7 | 239.1 / 242.6 |
| 120 | 248.7 / 251.4 | 286.4 / 290.5 | 221.5 / 223.6 | 278.8 / 282.5 |
| 160 | 289.1 / 291.3 | 326.8 / 330.4 | 261.5 / 263.7 | 319.2 / 322.6 |

The first up pulse was within 2.2 ps of the steady one in every case above.

Reference edge first, dn minus up less the interval from the first feedback edge to the next reference edge, against the offset of the 160 ps case (ps):

| lag (ps) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| -20 | 10.2 against 8.5 | 12.2 against 8.6 | 9.4 against 8.6 | 16.1 against 13.5 |
| -40 | 10.5 against 8.5 | 11.9 against 8.6 | 9.8 against 8.6 | 16.4 against 13.5 |
| -60 | 10.5 against 8.5 | 11.9 against 8.6 | 9.4 against 8.6 | 16.8 against 13.5 |
| -80 | 9.8 against 8.5 | 12.0 against 8.6 | 8.0 against 8.6 | 16.7 against 13.5 |

In these cases the first up pulse was within 6.8 ps of the reset pulse of the 160 ps case. Every one of the 44 cases passed the bench's checks (10 ps tolerance).

The crossings run (`python3 bench/crossings.py --block pfd`, commit 8f2b243, reduced transfer, arm case and the races at 0, 20 and -20 ps) passed at all four crossings:

| Crossing | up/dn at zero error (ps) | net charge (fC) | gain (fC/ps) | first/steady dn at 0, 20 and -20 ps (ps) |
|---|---|---|---|---|
| ss_cold | 160/167 | -1.26 | -0.232 | 170/167, 185/184, 2146/156 |
| ff_hot | 137/140 | -1.50 | -0.228 | 142/140, 155/155, 2115/131 |
| ss_rclow | 176/178 | -1.44 | -0.237 | 182/178, 196/194, 2156/167 |
| ff_rchigh | 102/107 | -1.18 | -0.230 | 109/107, 123/125, 2086/100 |

The transfer has no dead zone at any crossing, both outputs pulse at zero error, no pulse comes before arm and the first pulse after arm is dn. The widths and net charge at zero error and the gain are those of the cell before the change to within 1 ps, 0.01 fC and 0.001 fC/ps.

The row bench (bench/pfd_race.py, lags 0, 10, 20 and -20 ps) was run at ss_cold as signoff runs it (`signoff sim -j 1 signoff/sirdll.toml pfdrace --corner ss_hot --at temp=-40 --at vdd=1.71`, commit 8f2b243, schematic). It gave race_failed 0 and race_worst_ps 3.61 (first dn 170.4 ps against a steady 166.8 ps at zero lag), where the committed cell of f6b1de5 gave 1 and 94.61. The rows at tt, ss_hot and ff_cold were not run through signoff. The same cases at those corners are in the race table above, except the 10 ps lag.

A loop run armed with a small error was not repeated.
