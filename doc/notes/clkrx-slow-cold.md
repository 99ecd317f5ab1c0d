# clkrx: the receiver at the slow, cold end

The receiver is a single complementary pair with AC-coupled inputs, re-biased at its own trip point by a
replica. Both outputs of the pair are used: oa follows clk_p and ob follows clk_n. Each drives a
restoring inverter, and a cross-coupled pair holds xa and xb complementary. ref is driven from xb through
two inverters, with a twin pair on xa so that both latch nodes carry the same load.

| Port | Direction | Use |
|---|---|---|
| clk_p, clk_n | in | forwarded clock, 150 mV a leg or more, common mode 0.6 to 1.2 V |
| ref | out | full-swing clock to the line, tapmatch, div8 and clkmon |
| vdd, vss | supply | |

## Why the earlier receiver stopped at ss_cold

The earlier cell had two self-biased (Bazes) amplifiers, each a stack of four devices: a pfet tail, the
pfet input, the nfet input and an nfet tail, with both tails driven from the amplifier's own output
node. At ss_cold the thresholds of a 4/12 um pair at 0.15 um are 0.79 V (nfet) and 0.93 V (pfet), which
add up to more than the 1.71 V supply. The whole stack then sits below threshold. A DC sweep of one
amplifier (build/clkrx/runs/ampdc_ss_cold) gave 3.8 uA at rest against 57 uA at tt. The self-biased
tails also cap the current the amplifier can put into its output at that rest value, since the
current falls as the input moves away from the trip point. With 3.8 uA, oa and ob could not charge their
own drain junctions within a half period and swung only from -0.06 to 0.70 V, so the restoring
inverters never flipped.

## The fix

- One complementary pair replaces the two amplifiers. Its tails (nfet 1/0.5 um, pfet 3/0.5 um) are held
  on from the rails and work in triode. They degenerate only the common mode, so a differential input
  can drive the output far beyond the rest current. Near ss_cold the pair still rests close to
  threshold, but 150 mV of input raises the current of the device being turned on many times over.
  The long tails limit the rest current at tt and at the fast corners, so that the receiver draws no more
  power than before.
- The replica is one side of the pair at a third of its width. Its tails are at two thirds of the
  pair's, so they drop less than the pair's tails. That moves only the rest level that oa and ob share.
- A single ref inverter on xa gave 47.9% at ss_cold (run c1), because its rise and fall skew moves with
  the ratio of pfet to nfet strength. ref is now driven through two inverters of similar fanout (1.2/2.9
  um into 2/4.8 um), so that the skew of the first cancels that of the second over the corners. The
  ratio of the first inverter sets the centre. A pfet of 3 times the nfet in the first stage gave 48.6 to
  49.6%, and 2.2 to 2.4 times gives 49.8 to 50.1%.
- The driver is stronger than before, for the larger line input of the PMOS-varactor delay cell.

No nfet_01v8_lvt was needed. The port list is unchanged.

## Load on ref

ref drives the first delay cell (8.19 um of gate), tapmatch (1.68 um), div8 (1.26 um) and clkmon
(1.26 um), about 35 fF with the route. bench/clkrx.sp loads ref with the first two delay cells and
15 fF for the rest. On that load at tt, the 10 to 90% edges of ref are:

| Receiver | Rise | Fall |
|---|---|---|
| earlier cell | 111 ps | 83 ps |
| this cell | 72 ps | 56 ps |

## The bench

bench/clkrx.sp now counts the edges from 24 ns on, so it finds a figure whether ref starts high (ff_hot)
or low. The line cells in the bench have their own supply, so power_*_uw is the receiver's alone,
including the charge it puts into ref's load. Before this change the figure also held the two delay
cells. The bench also prints ref_rise_ps and ref_fall_ps.

## Results

All figures are from the schematic netlists, at 500 MHz with 150 mV a leg and 50 ps input edges.
The three common modes give the same duty to two decimals, because the inputs are AC coupled.

bench/clkrx.sp, run in build/clkrx/bench_<corner> (sign-off corners) and by
`python3 bench/crossings.py --crossing C --block clkrx` (crossings):

| Corner | ref duty | Receiver power | ref rise / fall |
|---|---|---|---|
| tt | 49.92% | 315 uW | 72 / 56 ps |
| ss_hot | 49.89% | 277 uW | 87 / 78 ps |
| ff_cold | 50.00% | 406 uW | 60 / 44 ps |
| ss_cold | 50.07% | 285 uW | 90 / 59 ps |
| ff_hot | 50.09% | 353 uW | 71 / 62 ps |
| ss_rclow | 49.97% | 279 uW | 87 / 78 ps |
| ff_rchigh | 49.93% | 399 uW | 60 / 44 ps |

The earlier cell, on the same bench at tt (build/clkrx/runs/rx0_tt), gave 49.85% and 316 uW, so the
receiver's power at tt is unchanged. At ss_cold it gave no edge. The crossings table in crossings.md
holds the rows before and after.

Receive path, bench/duty.py (SIGNOFF_CORNER=C, SIGNOFF_DIR=build/clkrx/duty_C at the sign-off corners,
and `--block path` at the crossings):

| Corner | clk_out duty | ref duty |
|---|---|---|
| tt | 50.43% | 49.94% |
| ss_hot | 50.45% | 49.92% |
| ff_cold | 50.96% | 50.02% |
| ss_cold | 50.09% | |
| ff_hot | 50.72% | |
| ss_rclow | 50.54% | |
| ff_rchigh | 50.85% | |

At ss_cold and ff_rchigh the path did not run before. At ff_rchigh the operating point still goes
through gmin stepping, but it now completes without a singular matrix.

## Mismatch

`signoff sim signoff/sirdll.toml duty --corner tt --samples 20 --out build/clkrx/duty -j 2` gives a
clk_out duty of 48.10 to 52.64% over the 20 samples (standard deviation 1.00%), inside the 47 to 53% row
with 0.36% to spare at the top (sample 7). ref duty ranges from 48.08 to 51.21% (standard deviation
0.72%). The earlier receiver gave 49.4 to 50.8% on ref (clkrx-mismatch.md), on the smaller delay cell.
The single pair is half the device area of the two amplifiers, and oa and ob now swing from 0.08 to
1.65 V at tt, so the thresholds of the minimum-size restoring inverters and latch weigh more. With
those devices at twice the width (run v2) the nominal duty stays within 49.80 to 50.09% at tt, ss_hot,
ff_cold and ss_cold, but the receiver draws 419 uW at tt, so we kept the smaller devices. v2 was not run
under mismatch.

## Attempts

Each attempt was run on a copy of the bench in build/clkrx/runs/<cell>_<corner>.

| Run | Change | tt duty, power | ss_cold duty |
|---|---|---|---|
| rx1 | tails of both amplifiers held on from the rails, sizes unchanged | 49.91%, 725 uW | 48.70% |
| c1 | one pair, long triode tails, single ref inverter | 49.66%, 268 uW | 47.87% |
| c2d | as c1, two-inverter driver, 0.9/2.0 into 1.5/3.6 um | 50.00%, 294 uW | 50.04% |
| c2e (kept) | as c2d, 1.2/2.9 into 2/4.8 um for faster ref edges | 49.92%, 315 uW | 50.07% |
